* brownout: a supply dip with en held high, after the macro has started. The loop starts near its
* correct state (.ic as settle's start 2, with the values of a settled run at ss) and converts at
* VDD for tpre; then both supplies (the analog's and the logic's: one domain) fall to vlow = 0.5 V
* in tedge (1 us), stay there for tlow (1 us) and return to VDD in tedge. en is the logic supply
* itself, through 1 kohm and the kit buffer as in harness.spice: it follows the dip and stays high,
* so no power-down resets the loop, and only the kick and the loop itself (R1 keeps runaway
* unstable: architecture, decision 2) can bring it back.
* Figures (benches/post/startup.py --brownout): settle_us from the supply's return, right_state
* (the correct state before the dip, the supply down to vlow, and the one correct state at the
* end), as settle's right_state. The final value is the mean of the last 0.5 us, so settling up
* to tafter - 0.5 us after the return shows; a later one prints settle_us = 999. The run is 6.6 us,
* over the 5 us aimed at: the dip itself takes 3 us, and settling after it at ss 1.6 us.
* Run time: 189 s at ss on the drawn core (CI run of b9b7a7b); on the first cut's schematic 207 s
* at ss, 252 s at tt, 284 s at ff (signoff sim, 2026-12-23).
.include ../design/ts_core.spice
.include ../design/bobtherm_analog.spice
.param tpre=0.6u tedge=1u tlow=1u vlow=0.5 tafter=3u
.param t1={tpre} t2={tpre+tedge} t3={tpre+tedge+tlow} t4={tpre+2*tedge+tlow}
Vdda vdda_s 0 pwl(0 {vdd} {t1} {vdd} {t2} {vlow} {t3} {vlow} {t4} {vdd})
Rdda vdda_s vdda 0.5
Vddl vddl_s 0 pwl(0 {vdd} {t1} {vdd} {t2} {vlow} {t3} {vlow} {t4} {vdd})
Rddl vddl_s vddl 0.5
* en held high: the logic supply through 1 kohm and the kit buffer (pins X A VDD VSS)
Ren vddl_s en_p 1k
XBENA en_a en_p vddl 0 sg13g2_buf_1
XANA vdda 0 en_a fslow bobtherm_analog
XBFS fslow_b fslow vddl 0 sg13g2_buf_1
Cfsb fslow_b 0 2f
* near the correct state: the means of a settled run of the first cut at ss (its last 0.5 us: PG
* 0.488 V = VDD - 0.592 V, vfast = vres = 0.692 V, vslow = 0.505 V; the drawn core settles at ss
* within 11 mV of these: PG 0.480, vfast 0.703, vslow 0.504 V, conv), and four nodes of each ring
* set alternately to its rails, so that both rings run from t = 0: an operating point leaves a ring
* at its trip point, where it stays for hundreds of ns and draws another current (the loop then
* wanders for 0.6 us). As .nodeset too, with 10 Gohm from every node to ground, as settle does.
.ic v(xana.pg)={vdd-0.592} v(xana.xo.vfast)=0.692 v(xana.xo.vres)=0.692 v(xana.xo.vslow)=0.505
+ v(xana.xo.f1)=0 v(xana.xo.xcore.a2)=0.692 v(xana.xo.xcore.a3)=0 v(xana.xo.xcore.a4)=0.692
+ v(xana.xo.f2)=0 v(xana.xo.xcore.b2)=0.505 v(xana.xo.xcore.b3)=0 v(xana.xo.xcore.b4)=0.505
.nodeset v(xana.pg)={vdd-0.592} v(xana.xo.vfast)=0.692 v(xana.xo.vres)=0.692 v(xana.xo.vslow)=0.505
+ v(xana.xo.f1)=0 v(xana.xo.xcore.a2)=0.692 v(xana.xo.xcore.a3)=0 v(xana.xo.xcore.a4)=0.692
+ v(xana.xo.f2)=0 v(xana.xo.xcore.b2)=0.505 v(xana.xo.xcore.b3)=0 v(xana.xo.xcore.b4)=0.505
.option rshunt=1e10
.tran 0.1n {t4+tafter}
.control
set wr_singlescale
set wr_vecnames
save v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow) v(vdda)
run
wrdata startup_wave.txt v(xana.xo.f2) v(xana.xo.vres) v(xana.xo.vfast) v(xana.pg) v(xana.xo.vslow) v(vdda)
.endc
.end
