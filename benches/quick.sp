* quick: a short whole-analog check from power-down at tt, for the planted circuit faults (each
* fault costs one run of this bench, not a whole conversion). en is low for 0.1 us (power-down,
* at rest), then rises through 1 kohm with a 200 ps edge; the run ends 2 us after the edge.
* Figures (benches/post/quick.py), over the last 0.5 us: ok = 1 only if the loop is in its one
* correct state (f2 in its band, vres = vfast within a few mV, PG in its band) and fslow, the
* level-shifted output at VDD as the controller's kit buffer sees it, swings rail to rail with as
* many rising edges as RO2's node f2 (within 1); fslow_mhz, f2_mhz, fslow_edges, f2_edges.
* Run time at tt: see docs/design-notes.md (CI cost).
.include harness.spice
Ven en_s 0 pwl(0 0 0.1u 0 0.1002u {vdd})
.control
set wr_singlescale
set wr_vecnames
save v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(fslow_b)
tran 0.1n 2.1u
wrdata quick_wave.txt v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(fslow_b)
.endc
.end
