* supply: f_slow at 1.08, 1.2 and 1.32 V at the corner's own temperature, and at the corner's own
* supply 5 C either side of its temperature (kept inside -20 to 85 C) for the local slope. The
* first point (the corner's supply, 5 C below its temperature) starts from the loop's settled state
* there, looked up in benches/states.ctl (state_key, state_lookup); with no entry it wakes the macro
* from power-down (en edge at 20 ns), settles to 2.2 us and is read over 2.2 to 2.8 us. Each point
* that starts near the correct state (the first from the table, each later one from the point
* before) has en high from t = 0, and vfast, vres, vslow set by .ic (without uic) to those means
* over the last 0.2 us, PG to its mean moved by the change of supply (PG follows VDD); it runs
* TCHAIN and is read over its last 0.6 us (benches/post/supply.py, which checks each point's state
* and that f_slow no longer moves, and prints start_off_mv from state_start.txt and
* state_end.txt). Figures: psrr_c_per_v (worst half-interval of the supply range, as temperature
* error per volt), slope_mhz_per_c.
* Run time at tt: see docs/design-notes.md (CI cost).
.include harness.spice
.include state_key.spice
.param chain=0 pg0={vdd} vf0=0 vr0=0 vs0=0 o10={vdd}
* en: low for 20 ns on the first point (a wake from power-down), high from t = 0 on the others
Ven en_s 0 pwl(0 {chain*vdd} 20n {chain*vdd} 20.2n {vdd})
* The .ic also sets four nodes of each ring
* alternately to its rails, as a running ring has them (all at 0 V on the first point), and the
* amplifier's first-stage output o1 and its Miller node z to o1's mean of the point before (VDD
* on the first point, where hold ties o1 to an unbiased PMOS diode); with o1 left free the
* amplifier left the operating point far from its balance and PG fell 90 mV in 30 ns. Left free,
* the operating point put RO2's nodes at about -0.3 V at ss, -10 C; at release vslow and vres
* jumped 0.2 V and (while ts_start had a runaway escape) the point ended out of its correct state.
.ic v(xana.pg)={pg0} v(xana.xo.vfast)={vf0} v(xana.xo.vres)={vr0} v(xana.xo.vslow)={vs0}
+ v(xana.xo.xamp.o1)={o10} v(xana.xo.xamp.z)={o10}
+ v(xana.xo.f1)=0 v(xana.xo.xcore.a2)={vf0} v(xana.xo.xcore.a3)=0 v(xana.xo.xcore.a4)={vf0}
+ v(xana.xo.f2)=0 v(xana.xo.xcore.b2)={vs0} v(xana.xo.xcore.b3)=0 v(xana.xo.xcore.b4)={vs0}
* the same values as the op's first guess, and 10 Gohm from every node to ground (at most 0.13 nA
* a node): at ss, -20 C the op of a point 0.24 V of supply away from the one before did not
* converge from .ic alone
.nodeset v(xana.pg)={pg0} v(xana.xo.vfast)={vf0} v(xana.xo.vres)={vr0} v(xana.xo.vslow)={vs0}
+ v(xana.xo.xamp.o1)={o10} v(xana.xo.xamp.z)={o10}
+ v(xana.xo.f1)=0 v(xana.xo.xcore.a2)={vf0} v(xana.xo.xcore.a3)=0 v(xana.xo.xcore.a4)={vf0}
+ v(xana.xo.f2)=0 v(xana.xo.xcore.b2)={vs0} v(xana.xo.xcore.b3)=0 v(xana.xo.xcore.b4)={vs0}
.option rshunt=1e10
* the corner's temperature, read back in the control block
Btc tcorner 0 V={temper}
Rtc tcorner 0 1k
.control
set wr_singlescale
set wr_vecnames
op
let tcorner = v(tcorner)
let vcorner = v(vdda_s)
let tlo = tcorner - 5
let thi = tcorner + 5
if tlo < -20
  let tlo = -20
  let thi = -10
end
if thi > 85
  let tlo = 75
  let thi = 85
end
set tlo = "$&tlo"
set thi = "$&thi"
set tc = "$&tcorner"
set vcorner = "$&vcorner"
echo "slope_t_lo = $tlo"
echo "slope_t_hi = $thi"
echo "$tlo $thi" > slope_temps.txt
let st_v = vcorner
let st_t = tlo
.include state_lookup.ctl
destroy all
set chained = $st_found
if $st_found = 1
  set pgraw = $st_pg
  set vfs = $st_vf
  set vrs = $st_vr
  set vss = $st_vs
  set o1s = $st_o1
  set vbefore = "$vcorner"
end
* the points, in this order: tlo and thi at the corner's own supply (the first wakes from
* power-down), then the three supplies at the corner's temperature, from the corner's own supply
* outwards, so that each point starts from a state near its own
if $vcorner < 1.14
  set n1 = v1.08
  set n2 = v1.2
  set n3 = v1.32
  set s1 = 1.08
  set s2 = 1.2
  set s3 = 1.32
else
  if $vcorner > 1.26
    set n1 = v1.32
    set n2 = v1.2
    set n3 = v1.08
    set s1 = 1.32
    set s2 = 1.2
    set s3 = 1.08
  else
    set n1 = v1.2
    set n2 = v1.08
    set n3 = v1.32
    set s1 = 1.2
    set s2 = 1.08
    set s3 = 1.32
  end
end
let vlist = vector(5)
let tlist = vector(5)
let vlist[0] = $vcorner
let vlist[1] = $vcorner
let vlist[2] = $s1
let vlist[3] = $s2
let vlist[4] = $s3
let tlist[0] = $tlo
let tlist[1] = $thi
let tlist[2] = $tc
let tlist[3] = $tc
let tlist[4] = $tc
set tchain = 1.4u
let k = 0
foreach name tlo thi $n1 $n2 $n3
  let vs = vlist[k]
  let ts = tlist[k]
  set vsup = "$&vs"
  set tsup = "$&ts"
  if $chained = 1
    let pgnext = $pgraw + $vsup - $vbefore
    set pgs = "$&pgnext"
    alterparam chain=1
    alterparam pg0=$pgs
    alterparam vf0=$vfs
    alterparam vr0=$vrs
    alterparam vs0=$vss
    alterparam o10=$o1s
    reset
  end
  alter vdda dc=$vsup
  alter vddl dc=$vsup
  option temp=$tsup
  save v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow) v(xana.xo.xamp.o1)
  if $chained = 0
    tran 0.1n 2.8u
    let tend = 2.8u
  else
    tran 0.1n $tchain
    let tend = $tchain
  end
  wrdata point_{$name}.txt v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow)
  let tfrom = tend - 0.2u
  meas tran pgm avg v(xana.pg) from=$&tfrom to=$&tend
  meas tran vfm avg v(xana.xo.vfast) from=$&tfrom to=$&tend
  meas tran vrm avg v(xana.xo.vres) from=$&tfrom to=$&tend
  meas tran vsm avg v(xana.xo.vslow) from=$&tfrom to=$&tend
  meas tran o1m avg v(xana.xo.xamp.o1) from=$&tfrom to=$&tend
  set pgraw = "$&pgm"
  set vfs = "$&vfm"
  set vrs = "$&vrm"
  set vss = "$&vsm"
  set o1s = "$&o1m"
  echo "point $name at $vsup V, $tsup C: pg $pgraw vfast $vfs vres $vrs vslow $vss"
  if k = 0
    echo "$st_key pg=$pgraw vfast=$vfs vres=$vrs vslow=$vss o1=$o1s" > state_end.txt
  end
  set chained = 1
  set vbefore = "$vsup"
  destroy all
  let k = k + 1
end
.endc
.end
