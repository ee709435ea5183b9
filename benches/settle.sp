* settle: start-up of the whole analog from enable, from three initial states.
* en is high from t = 0 (DC through 1 kohm and a kit buffer), so no power-down switch acts
* before the loop starts; the state `start` is set by .ic on the core's nodes, without uic:
*   0 zero        PG, vfast, vres, vslow at VSS
*   1 overdriven  PG at VSS, vfast, vres, vslow at VDD (the runaway side)
*   2 half        PG, vfast, vres, vslow at VDD/2
* The run is 5.5 us: the final value is the mean of the last 0.5 us, so settling up to 5 us shows.
* Figures (benches/post/settle.py): settle_us, right_state, and PG, vfast, vres, vslow at t = 0 (the start).
* Run time at tt: about 7 min a run (412 to 462 s), one thread, with 8 to 14 runs sharing 8 cores (signoff run, 2026-12-23).
.include harness.spice
.param start=0
Ven en_s 0 {vdd}
.ic v(xana.pg)={start == 2 ? vdd/2 : 0} v(xana.vfast)={start == 1 ? vdd : start == 2 ? vdd/2 : 0}
+ v(xana.vres)={start == 1 ? vdd : start == 2 ? vdd/2 : 0} v(xana.vslow)={start == 1 ? vdd : start == 2 ? vdd/2 : 0}
* the same values as the op's first guess, and 10 Gohm from every node to ground (at most 0.13 nA
* a node): at -20 C the op did not converge from .ic alone (tt, start 0) or with .nodeset (ss)
.option rshunt=1e10
.nodeset v(xana.pg)={start == 2 ? vdd/2 : 0} v(xana.vfast)={start == 1 ? vdd : start == 2 ? vdd/2 : 0}
+ v(xana.vres)={start == 1 ? vdd : start == 2 ? vdd/2 : 0} v(xana.vslow)={start == 1 ? vdd : start == 2 ? vdd/2 : 0}
.control
set wr_singlescale
set wr_vecnames
save v(xana.f2) v(xana.vres) v(xana.vfast) v(xana.pg) v(xana.vslow)
tran 0.1n 5.5u
wrdata settle_wave.txt v(xana.f2) v(xana.vres) v(xana.vfast) v(xana.pg) v(xana.vslow)
.endc
.end
