* state: the loop's settled state at one supply and temperature, for the settled-state table
* (benches/states.ctl, made by `make states` with benches/post/states.py; outside CI). The macro
* wakes from power-down (en edge at 20 ns) and runs 2.8 us, as tcurve's and supply's first point
* did before the table; state_end.txt holds the key and the means of PG, vfast, vres, vslow and the
* amplifier's o1 over the last 0.2 us. benches/post/points.py checks the state and that f_slow no
* longer moves over the last 0.6 us (fslow_mhz).
* Run time: about 130 s a run, one thread (signoff sim, 2026-12-24).
.include harness.spice
.include state_key.spice
Ven en_s 0 pwl(0 0 20n 0 20.2n {vdd})
Btc tcorner 0 V={temper}
Rtc tcorner 0 1k
.control
set wr_singlescale
set wr_vecnames
op
let st_v = v(vdda_s)
let st_t = v(tcorner)
.include state_lookup.ctl
destroy all
save v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow) v(xana.xo.xamp.o1)
tran 0.1n 2.8u
wrdata point_state.txt v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg)
meas tran pgm avg v(xana.pg) from=2.6u to=2.8u
meas tran vfm avg v(xana.xo.vfast) from=2.6u to=2.8u
meas tran vrm avg v(xana.xo.vres) from=2.6u to=2.8u
meas tran vsm avg v(xana.xo.vslow) from=2.6u to=2.8u
meas tran o1m avg v(xana.xo.xamp.o1) from=2.6u to=2.8u
echo "$st_key pg=$&pgm vfast=$&vfm vres=$&vrm vslow=$&vsm o1=$&o1m" > state_end.txt
.endc
.end
