* wake: start-up from the power-down state that every conversion starts from. en is low for
* 0.3 us (PG at VDD, ring supplies at VSS, bias off, all at rest), then rises through 1 kohm with
* a 200 ps edge. Figures (benches/post/settle.py --wake): settle_us from the edge, right_state
* (the power-down state at the edge and the correct state at the end), as settle.
* The run ends 3 us after the edge, as settle (the recorded 10 us runs in docs/design-notes.md).
* Run time: see docs/design-notes.md (CI cost).
.include harness.spice
Ven en_s 0 pwl(0 0 0.3u 0 0.3002u {vdd})
.control
set wr_singlescale
set wr_vecnames
save v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow) v(xana.xo.xstart.kick) v(xana.xo.hold)
tran 0.1n 3.3u
wrdata settle_wave.txt v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow) v(xana.xo.xstart.kick) v(xana.xo.hold)
.endc
.end
