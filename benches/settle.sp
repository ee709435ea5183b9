* settle: start-up of the whole analog from enable, from three initial states.
* en is high from t = 0 (DC through 1 kohm and a kit buffer), so no power-down switch acts
* before the loop starts; the state `start` is set by .ic on the core's nodes, without uic:
*   0 zero        PG, vfast, vres, vslow at VSS
*   1 overdriven  PG at VSS, vfast, vres, vslow at VDD (the runaway side)
*   2 half        PG, vfast, vres, vslow at VDD/2
* Figures (benches/post/settle.py): settle_us, right_state, and PG, vfast, vres at 1 ns.
* Run time at tt: see docs/design-notes.md (bench run times).
.include ../design/ts_core.spice
.include ../design/bobtherm_analog.spice
.param start=0
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.5
Vddl vddl_s 0 {vdd}
Rddl vddl_s vddl 0.5
Ven en_s 0 {vdd}
Ren en_s en_p 1k
XBENA en_a en_p vddl 0 sg13g2_buf_1
XANA vdda 0 en_a fslow bobtherm_analog
XBFS fslow_b fslow vddl 0 sg13g2_buf_1
Cfsb fslow_b 0 2f
.ic v(xana.pg)={start == 2 ? vdd/2 : 0} v(xana.vfast)={start == 1 ? vdd : start == 2 ? vdd/2 : 0}
+ v(xana.vres)={start == 1 ? vdd : start == 2 ? vdd/2 : 0} v(xana.vslow)={start == 1 ? vdd : start == 2 ? vdd/2 : 0}
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xana.f2) v(xana.vres) v(xana.vfast) v(xana.pg)
tran 0.1n 7u
wrdata settle_wave.txt v(xana.f2) v(xana.vres) v(xana.vfast) v(xana.pg)
.endc
.end
