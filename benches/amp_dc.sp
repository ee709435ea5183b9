* amp_dc: ts_amp alone in its loop at a DC point, its supply current and its offset at the corner.
* As benches/amp_offset.sp: ts_amp drives ts_core's PG (MA and MB gates, C_pg) and the loop closes
* through MB and R1 (vres to (+), vfast to (-)); the rings' supplies are bench sources through
* 10 ohm at the converting state's voltages at tt (vfast ~ 0.68 V, vslow ~ 0.45 V), so the loop
* has one DC state (ts_core is design/ts_core.spice, its rings ring5 netlists). Here ib comes from ts_bias itself (en high), so that it follows the corner
* (about 0.75 uA at ss, 1 at tt, 1.35 at ff: bias_start); a .nodeset starts its reference in its
* conducting state, and the bench prints ib_ua to show that it is there. hold is low.
* Figures: i_amp_ua (ts_amp's own supply current, ib not included; its I conv budget is 15 uA,
* architecture section 4), offset_mv (vres - vfast), ib_ua, pg_v.
* Run time at tt: about 2 s, one thread.
.include ../design/ts_core.spice
.include ../build/xschem/ts_bias.spice
.include ../build/xschem/ring5.spice
.param vfast0=0.68 vslow0=0.45
Vdd vdd 0 {vdd}
Vda vda 0 {vdd}
Vhold hold 0 0
XB vdd 0 vdd ibo ibs ibv ibk ts_bias
* ib into ts_amp through a 0 V meter
Vmib ibo ib 0
* ts_bias's other outputs into diode loads like their receivers' (benches/bias_start.sp)
XLV ibv ibv 0 0 sg13_lv_nmos w=2u l=2u
XLS ibs ibs 0 0 sg13_lv_nmos w=1u l=2u
XLK ibk ibk vdd vdd sg13_lv_pmos w=4u l=2u
XA vda 0 vres vfast pg ib hold ts_amp
Xc vdd 0 pg vfast vres vslow f1 f2 ts_core
Vf vf_s 0 {vfast0}
Rf vf_s vfast 10
Vs vs_s 0 {vslow0}
Rs vs_s vslow 10
.nodeset v(ib)=0.45 v(xb.np)=0.6 v(xb.nb)=0.45
.control
set num_threads=1
op
let offset_mv = (v(vres) - v(vfast))*1e3
let pg_v = v(pg)
let i_amp_ua = -i(vda)*1e6
let ib_ua = i(vmib)*1e6
echo "i_amp_ua = $&i_amp_ua"
echo "offset_mv = $&offset_mv"
echo "ib_ua = $&ib_ua"
echo "pg_v = $&pg_v"
.endc
.end
