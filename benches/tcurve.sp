* tcurve: f_slow against temperature at 1.2 V, seven points from -20 to 85 C (the trim points 25
* and 85 among them). The first point (-20 C) starts from the loop's settled state there, looked
* up in benches/states.ctl by the corner's process, passives, supply and temperature (state_key,
* state_lookup); with no entry it wakes the macro from power-down (en edge at 20 ns), settles to
* 2.2 us and is read over 2.2 to 2.8 us. Each point that starts near the correct state (the first
* from the table, each later one from the point before, 15 to 25 C away) has en high from t = 0
* and PG, vfast, vres, vslow set by .ic (without uic) to those means over the last 0.2 us; it runs
* TCHAIN (1.0 us) and is read over its last 0.6 us (at ss, 1.0 us against 1.4 us: every point
* within 0.006 %, err_max 0.612 against 0.591 C; docs/design-notes.md, CI cost). The first point
* writes state_start.txt and state_end.txt (benches/post/states.py: start_off_mv). benches/post/tcurve.py checks each point's state and that f_slow no longer moves
* (the two halves of the read window agree within 0.05 %). Figures: slope_min_mhz_per_c,
* err_max_c (after the two-point trim and the fixed K2 of trim/transfer.py), k2_fit.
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
* a node), as in supply, where one chained op did not converge from .ic alone
.nodeset v(xana.pg)={pg0} v(xana.xo.vfast)={vf0} v(xana.xo.vres)={vr0} v(xana.xo.vslow)={vs0}
+ v(xana.xo.xamp.o1)={o10} v(xana.xo.xamp.z)={o10}
+ v(xana.xo.f1)=0 v(xana.xo.xcore.a2)={vf0} v(xana.xo.xcore.a3)=0 v(xana.xo.xcore.a4)={vf0}
+ v(xana.xo.f2)=0 v(xana.xo.xcore.b2)={vs0} v(xana.xo.xcore.b3)=0 v(xana.xo.xcore.b4)={vs0}
.option rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
set tchain = 1.0u
op
let st_v = v(vdda_s)
let st_t = -20
.include state_lookup.ctl
destroy all
set chained = $st_found
if $st_found = 1
  set pgs = $st_pg
  set vfs = $st_vf
  set vrs = $st_vr
  set vss = $st_vs
  set o1s = $st_o1
end
set first = 1
foreach tc -20 0 25 40 55 70 85
  if $chained = 1
    alterparam chain=1
    alterparam pg0=$pgs
    alterparam vf0=$vfs
    alterparam vr0=$vrs
    alterparam vs0=$vss
    alterparam o10=$o1s
    reset
  end
  option temp=$tc
  save v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow) v(xana.xo.xamp.o1)
  if $chained = 0
    tran 0.1n 2.8u
    let tend = 2.8u
  else
    tran 0.1n $tchain
    let tend = $tchain
  end
  wrdata point_t{$tc}.txt v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow)
  let tfrom = tend - 0.2u
  meas tran pgm avg v(xana.pg) from=$&tfrom to=$&tend
  meas tran vfm avg v(xana.xo.vfast) from=$&tfrom to=$&tend
  meas tran vrm avg v(xana.xo.vres) from=$&tfrom to=$&tend
  meas tran vsm avg v(xana.xo.vslow) from=$&tfrom to=$&tend
  meas tran o1m avg v(xana.xo.xamp.o1) from=$&tfrom to=$&tend
  set pgs = "$&pgm"
  set vfs = "$&vfm"
  set vrs = "$&vrm"
  set vss = "$&vsm"
  set o1s = "$&o1m"
  echo "point $tc: pg $pgs vfast $vfs vres $vrs vslow $vss"
  if $first = 1
    echo "$st_key pg=$pgs vfast=$vfs vres=$vrs vslow=$vss o1=$o1s" > state_end.txt
  end
  set first = 0
  set chained = 1
  destroy all
end
.endc
.end
