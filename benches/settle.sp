* settle: start-up of the whole analog from enable, from three initial states.
* en is high from t = 0 (DC through 1 kohm and a kit buffer), so no power-down switch acts
* before the loop starts; the state `start` is set by .ic on the core's nodes, without uic:
*   0 zero        PG, vfast, vres, vslow at VSS
*   1 overdriven  PG at VSS, vfast, vres, vslow at VDD (the runaway side)
*   2 half        PG, vfast, vres, vslow at VDD/2
* The run is 3.5 us: the final value is the mean of the last 0.5 us, so settling up to 3 us shows
* (a later one prints 999, a failure, never a pass). The longest settle seen is 2.74 us (ss, -20 C,
* overdriven start, mismatch sample 2: the amplifier's first stage slews o1 from the runaway
* state). At ss, -20 C, runs to 10 us gave the same settle_us within 0.03 us when cut at 3 us as at
* 10 us, against up to 0.19 us at the former 4 us: f_slow's 0.5 us mean wanders by about +-0.02 %
* over microseconds there (RO1 beating RO2), whatever the length (docs/design-notes.md, CI cost).
* Figures (benches/post/settle.py): settle_us, right_state, and PG, vfast, vres, vslow at t = 0 (the start).
* Run time: see docs/design-notes.md (CI cost); about 110 to 125 s a run at 3 us, one thread (signoff sim, 2026-12-24).
.include harness.spice
.param start=0
Ven en_s 0 {vdd}
.ic v(xana.pg)={start == 2 ? vdd/2 : 0} v(xana.xo.vfast)={start == 1 ? vdd : start == 2 ? vdd/2 : 0}
+ v(xana.xo.vres)={start == 1 ? vdd : start == 2 ? vdd/2 : 0} v(xana.xo.vslow)={start == 1 ? vdd : start == 2 ? vdd/2 : 0}
* the same values as the op's first guess, and 10 Gohm from every node to ground (at most 0.13 nA
* a node): at -20 C the op did not converge from .ic alone (tt, start 0) or with .nodeset (ss)
.option rshunt=1e10
.nodeset v(xana.pg)={start == 2 ? vdd/2 : 0} v(xana.xo.vfast)={start == 1 ? vdd : start == 2 ? vdd/2 : 0}
+ v(xana.xo.vres)={start == 1 ? vdd : start == 2 ? vdd/2 : 0} v(xana.xo.vslow)={start == 1 ? vdd : start == 2 ? vdd/2 : 0}
.control
set wr_singlescale
set wr_vecnames
save v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow) v(xana.xo.xstart.kick) v(xana.xo.hold)
tran 0.1n 3.5u
wrdata settle_wave.txt v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow) v(xana.xo.xstart.kick) v(xana.xo.hold)
.endc
.end
