* loop: the regulation loop's gain by Middlebrook injection at PG, in transient.
* The blocks are design/bobtherm_analog.spice's bobtherm_open, with the amplifier's output (pgo)
* reaching PG through two 0 V probes (Vma, Vmb) and a chain of eleven tone sources between them.
* Run 1 injects a voltage of eleven tones (0.5 to 24 MHz, whole multiples of 0.5 MHz, fixed
* phases) in series: Tv = -V(pg_a)/V(pg). It starts from the loop's settled state at the corner,
* looked up in benches/states.ctl (state_key, state_lookup: en high from t = 0; PG, vfast, vres,
* vslow and the amplifier's o1 and z set by .ic, without uic, the rings' nodes alternately at their
* rails, as tcurve's chained points), runs 2.5 us and is read over 0.5 to 2.5 us; with no entry it
* wakes the macro from power-down (en edge at 10 ns), runs 3.5 us and is read over 1.5 to 3.5 us.
* Run 2 starts in the same way from run 1's means over its last 0.2 us and injects the same tones
* as a current into node x: Ti = -I(Vma)/I(Vmb); 2.5 us, read over 0.5 to 2.5 us
* (benches/post/loop.py, which also prints start_off_mv; the record of this lever against two
* woken runs is in docs/design-notes.md, CI cost). The post demodulates each tone
* over its run's whole-period window, combines T = (Tv Ti - 1)/(Tv + Ti + 2), checks the loop's
* state first, and prints pm_deg and ugf_mhz (failing when no crossover is found) and amp_ib_ua,
* the amplifier's bias current (its tail mirrors it 1:1).
* Run time: see docs/design-notes.md (CI cost).
.include ../design/ts_core.spice
.include ../design/bobtherm_analog.spice
.param av=0.5m ai=0 chain=0 pg0={vdd} vf0=0 vr0=0 vs0=0 o10={vdd}
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.5
Vddl vddl_s 0 {vdd}
Rddl vddl_s vddl 0.5
* en: low for 10 ns in a woken run 1 (from power-down), high from t = 0 in a run from a settled state
Ven en_s 0 pwl(0 {chain*vdd} 10n {chain*vdd} 10.2n {vdd})
Ren en_s en_p 1k
XBENA en_a en_p vddl 0 sg13g2_buf_1

* The blocks as design/bobtherm_analog.spice wires them (bobtherm_open), with its two ties broken
* here: the amplifier's output pgo reaches PG through the probes and the tone sources, and the
* bias output ibo reaches the amplifier's bias input through Vib, which reads its current.
XO vdda 0 en_a fslow pgo pg ibo iba bobtherm_open
Vib ibo iba 0
XBFS fslow_b fslow vddl 0 sg13g2_buf_1
Cfsb fslow_b 0 2f

Vma pgo pg_a 0
Vt1 pg_a vi1 sin(0 {av} 500000 0 0 116.6)
Vt2 vi1 vi2 sin(0 {av} 1e+06 0 0 54.3)
Vt3 vi2 vi3 sin(0 {av} 1.5e+06 0 0 234.3)
Vt4 vi3 vi4 sin(0 {av} 2e+06 0 0 26.1)
Vt5 vi4 vi5 sin(0 {av} 3e+06 0 0 192.9)
Vt6 vi5 vi6 sin(0 {av} 4e+06 0 0 131.6)
Vt7 vi6 vi7 sin(0 {av} 6e+06 0 0 20.9)
Vt8 vi7 vi8 sin(0 {av} 8e+06 0 0 182.7)
Vt9 vi8 vi9 sin(0 {av} 1.2e+07 0 0 13.5)
Vt10 vi9 vi10 sin(0 {av} 1.6e+07 0 0 156.1)
Vt11 vi10 x sin(0 {av} 2.4e+07 0 0 25.1)
It1 0 x sin(0 {ai} 500000 0 0 32.7)
It2 0 x sin(0 {ai} 1e+06 0 0 152.8)
It3 0 x sin(0 {ai} 1.5e+06 0 0 297.7)
It4 0 x sin(0 {ai} 2e+06 0 0 44.6)
It5 0 x sin(0 {ai} 3e+06 0 0 80.4)
It6 0 x sin(0 {ai} 4e+06 0 0 225.9)
It7 0 x sin(0 {ai} 6e+06 0 0 341.2)
It8 0 x sin(0 {ai} 8e+06 0 0 207.8)
It9 0 x sin(0 {ai} 1.2e+07 0 0 142.8)
It10 0 x sin(0 {ai} 1.6e+07 0 0 351.5)
It11 0 x sin(0 {ai} 2.4e+07 0 0 16.8)
Vmb x pg 0
.include state_key.spice
* the corner's temperature, read back in the control block for the table's key
Btc tcorner 0 V={temper}
Rtc tcorner 0 1k

* A settled start (a woken run 1: every node from the power-down operating point, as these values
* give there), and 10 Gohm from every node to ground, as tcurve's chained points, whose operating
* point did not converge from .ic alone at one supply step.
.ic v(pg)={pg0} v(xo.vfast)={vf0} v(xo.vres)={vr0} v(xo.vslow)={vs0}
+ v(xo.xamp.o1)={o10} v(xo.xamp.z)={o10}
+ v(xo.f1)=0 v(xo.xcore.a2)={vf0} v(xo.xcore.a3)=0 v(xo.xcore.a4)={vf0}
+ v(xo.f2)=0 v(xo.xcore.b2)={vs0} v(xo.xcore.b3)=0 v(xo.xcore.b4)={vs0}
.nodeset v(pg)={pg0} v(xo.vfast)={vf0} v(xo.vres)={vr0} v(xo.vslow)={vs0}
+ v(xo.xamp.o1)={o10} v(xo.xamp.z)={o10}
+ v(xo.f1)=0 v(xo.xcore.a2)={vf0} v(xo.xcore.a3)=0 v(xo.xcore.a4)={vf0}
+ v(xo.f2)=0 v(xo.xcore.b2)={vs0} v(xo.xcore.b3)=0 v(xo.xcore.b4)={vs0}
.option rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
op
let st_v = v(vdda_s)
let st_t = v(tcorner)
.include state_lookup.ctl
destroy all
if $st_found = 1
  alterparam chain=1
  alterparam pg0=$st_pg
  alterparam vf0=$st_vf
  alterparam vr0=$st_vr
  alterparam vs0=$st_vs
  alterparam o10=$st_o1
  reset
end
save v(pg_a) v(pg) i(vma) i(vmb) i(vib) v(xo.vres) v(xo.vfast) v(xo.f2) v(xo.vslow) v(xo.xamp.o1)
if $st_found = 1
  tran 0.1n 2.5u
  let tend = 2.5u
else
  tran 0.1n 3.5u
  let tend = 3.5u
end
wrdata loop_v.txt v(pg_a) v(pg) i(vma) i(vmb) i(vib) v(xo.vres) v(xo.vfast) v(xo.f2)
let tfrom = tend - 0.2u
meas tran pgm avg v(pg) from=$&tfrom to=$&tend
meas tran vfm avg v(xo.vfast) from=$&tfrom to=$&tend
meas tran vrm avg v(xo.vres) from=$&tfrom to=$&tend
meas tran vsm avg v(xo.vslow) from=$&tfrom to=$&tend
meas tran o1m avg v(xo.xamp.o1) from=$&tfrom to=$&tend
set pgs = "$&pgm"
set vfs = "$&vfm"
set vrs = "$&vrm"
set vss = "$&vsm"
set o1s = "$&o1m"
echo "run 1 end: pg $pgs vfast $vfs vres $vrs vslow $vss o1 $o1s"
echo "$st_key pg=$pgs vfast=$vfs vres=$vrs vslow=$vss o1=$o1s" > state_end.txt
destroy all
alterparam av=0
alterparam ai=20n
alterparam chain=1
alterparam pg0=$pgs
alterparam vf0=$vfs
alterparam vr0=$vrs
alterparam vs0=$vss
alterparam o10=$o1s
reset
save v(pg_a) v(pg) i(vma) i(vmb) i(vib) v(xo.vres) v(xo.vfast) v(xo.f2)
tran 0.1n 2.5u
wrdata loop_i.txt v(pg_a) v(pg) i(vma) i(vmb) i(vib) v(xo.vres) v(xo.vfast) v(xo.f2)
.endc
.end
