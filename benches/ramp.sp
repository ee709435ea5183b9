* ramp: power-up with en high from the start. Both supplies (the analog's and the logic's: one
* domain) rise from 0 to VDD in tramp (1 us here; `make ramp100`: 100 us) and then stay at VDD for
* tafter. en is the logic supply itself, through 1 kohm and the kit buffer as in harness.spice, so
* the macro is enabled all the way up and never passes through its power-down state: start-up
* rests on ts_bias's start-up branch, the kick and the loop itself alone. Every node starts at 0 V (the
* operating point at t = 0 has every source at 0).
* Figures (benches/post/startup.py --ramp): settle_us from the supply's return (the end of the
* ramp) as settle measures it, right_state (every node at 0 V at t = 0, and the one correct state
* at the end), as settle's right_state. The final value is the mean of the last 0.5 us, so
* settling up to tafter - 0.5 us after the ramp shows; a later one prints settle_us = 999.
* Run time: 137 s at ss on the drawn core (CI run of b9b7a7b); on the first cut's schematic 158 s
* at ss, 194 s at tt, 208 s at ff (signoff sim, 2026-12-23). make ramp100 (103.5 us at ss, first
* cut): 2547 s.
.include ../design/ts_core.spice
.include ../design/bobtherm_analog.spice
.param tramp=1u tafter=3.5u
Vdda vdda_s 0 pwl(0 0 {tramp} {vdd})
Rdda vdda_s vdda 0.5
Vddl vddl_s 0 pwl(0 0 {tramp} {vdd})
Rddl vddl_s vddl 0.5
* en tied high: to the logic supply through 1 kohm and the kit buffer (pins X A VDD VSS)
Ren vddl_s en_p 1k
XBENA en_a en_p vddl 0 sg13g2_buf_1
XANA vdda 0 en_a fslow bobtherm_analog
XBFS fslow_b fslow vddl 0 sg13g2_buf_1
Cfsb fslow_b 0 2f
.tran 0.1n {tramp+tafter}
.control
set wr_singlescale
set wr_vecnames
save v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow) v(vdda)
run
wrdata startup_wave.txt v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow) v(vdda)
.endc
.end
