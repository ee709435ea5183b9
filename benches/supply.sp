* supply: f_slow at 1.08, 1.2 and 1.32 V at the corner's own temperature, and at the corner's own
* supply 5 C either side of its temperature (kept inside -20 to 85 C) for the local slope. Each
* point wakes the macro from power-down (en edge at 20 ns), settles to 2.2 us and reads f2 over
* 2.2 to 2.8 us (benches/post/supply.py). Figures: psrr_c_per_v (worst half-interval of the
* supply range, as temperature error per volt), slope_mhz_per_c.
* Run time at tt: about 19 min (1161 s, points to 2.2 us; the 2.8 us points add about a quarter), one thread, with 8 to 14 runs sharing 8 cores (signoff run, 2026-12-23).
.include harness.spice
Ven en_s 0 pwl(0 0 20n 0 20.2n {vdd})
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
set vcorner = "$&vcorner"
echo "slope_t_lo = $tlo"
echo "slope_t_hi = $thi"
echo "$tlo $thi" > slope_temps.txt
destroy all
save v(xana.f2) v(xana.vres) v(xana.vfast) v(xana.pg)
foreach vs 1.08 1.2 1.32
  alter vdda dc=$vs
  alter vddl dc=$vs
  tran 0.1n 2.8u
  wrdata point_v{$vs}.txt v(xana.f2) v(xana.vres) v(xana.vfast) v(xana.pg)
  destroy all
end
alter vdda dc=$vcorner
alter vddl dc=$vcorner
option temp = $tlo
tran 0.1n 2.8u
wrdata point_tlo.txt v(xana.f2) v(xana.vres) v(xana.vfast) v(xana.pg)
destroy all
option temp = $thi
tran 0.1n 2.8u
wrdata point_thi.txt v(xana.f2) v(xana.vres) v(xana.vfast) v(xana.pg)
.endc
.end
