* tcurve: f_slow against temperature at 1.2 V, seven points from -20 to 85 C (the trim points 25
* and 85 among them). Each point wakes the macro from power-down (en edge at 20 ns), lets it
* settle to 2.2 us and reads f2 over 2.2 to 2.8 us (benches/post/tcurve.py, which also checks
* each point's state and that f_slow no longer moves). Figures: slope_min_mhz_per_c, err_max_c
* (after the two-point trim and the fixed K2 of trim/transfer.py), k2_fit.
* Run time at tt: about 28 min (1665 s, points read to 2.2 us; the 2.8 us points add about a quarter), one thread, with 8 to 14 runs sharing 8 cores (signoff run, 2026-12-23).
.include harness.spice
Ven en_s 0 pwl(0 0 20n 0 20.2n {vdd})
.control
set wr_singlescale
set wr_vecnames
save v(xana.f2) v(xana.vres) v(xana.vfast) v(xana.pg)
foreach tc -20 0 25 40 55 70 85
  option temp=$tc
  tran 0.1n 2.8u
  wrdata point_t{$tc}.txt v(xana.f2) v(xana.vres) v(xana.vfast) v(xana.pg)
  destroy all
end
.endc
.end
