* wake: start-up from the power-down state that every conversion starts from. en is low for
* 0.3 us (PG at VDD, ring supplies at VSS, bias off, all at rest), then rises through 1 kohm with
* a 200 ps edge. Figures (benches/post/settle.py --wake): settle_us from the edge, right_state
* (the power-down state at the edge and the correct state at the end), as settle.
* Run time at tt: about 11 min a run (653, 766 s), one thread, with 8 to 14 runs sharing 8 cores (signoff run, 2026-12-23).
.include harness.spice
Ven en_s 0 pwl(0 0 0.3u 0 0.3002u {vdd})
.control
set wr_singlescale
set wr_vecnames
save v(xana.f2) v(xana.vres) v(xana.vfast) v(xana.pg) v(xana.vslow)
tran 0.1n 5.8u
wrdata settle_wave.txt v(xana.f2) v(xana.vres) v(xana.vfast) v(xana.pg) v(xana.vslow)
.endc
.end
