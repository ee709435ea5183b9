* pulling: the whole analog at one temperature, started near its correct state, for the pulling
* check of RO1 and RO2 (benches/pulling.py, `make pulling`; design review F6, G4). DC supplies and
* en high as harness.spice; the state by .ic: PG, vfast = vres and vslow from pg0, vf0, vs0 (a
* settled run's values, which the script interpolates in temperature), and four nodes of each ring
* set alternately to its rails, so that both rings run from t = 0 (an operating point leaves a ring
* at its trip point for hundreds of ns). The script sets the temperature, the state and tstop, and
* reads f1 and f2 after the loop has settled.
* Run time: make pulling, tt, ss and ff one after another, 7 or 8 runs of 2.5 or 5 us a corner:
* 2940 s in all (one thread, with 1 to 5 other ngspice runs on 8 cores, 2026-12-23).
.include harness.spice
Ven en_s 0 {vdd}
.param pg0={vdd-0.592} vf0=0.692 vs0=0.505 tstop=2.5u
.ic v(xana.pg)={pg0} v(xana.xo.vfast)={vf0} v(xana.xo.vres)={vf0} v(xana.xo.vslow)={vs0}
+ v(xana.xo.f1)=0 v(xana.xo.xcore.a2)={vf0} v(xana.xo.xcore.a3)=0 v(xana.xo.xcore.a4)={vf0}
+ v(xana.xo.f2)=0 v(xana.xo.xcore.b2)={vs0} v(xana.xo.xcore.b3)=0 v(xana.xo.xcore.b4)={vs0}
.nodeset v(xana.pg)={pg0} v(xana.xo.vfast)={vf0} v(xana.xo.vres)={vf0} v(xana.xo.vslow)={vs0}
+ v(xana.xo.f1)=0 v(xana.xo.xcore.a2)={vf0} v(xana.xo.xcore.a3)=0 v(xana.xo.xcore.a4)={vf0}
+ v(xana.xo.f2)=0 v(xana.xo.xcore.b2)={vs0} v(xana.xo.xcore.b3)=0 v(xana.xo.xcore.b4)={vs0}
* 10 Gohm from every node to ground (at most 0.13 nA a node), as settle, for the operating point
.option rshunt=1e10
.tran 0.1n {tstop}
.control
set wr_singlescale
set wr_vecnames
save v(xana.xo.f1) v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow)
run
wrdata pulling_wave.txt v(xana.xo.f1) v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow)
.endc
.end
