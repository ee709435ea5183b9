* amp_offset: the input offset of ts_amp, as the vres - vfast that it holds in its own loop,
* at a DC point. ts_amp drives its real load, ts_core's PG (MA and MB gates, C_pg), and closes the
* loop through MB and R1 as in the macro: vres to its (+) input, vfast to (-). The rings are replaced
* by bench sources on the ring supplies (vfast and vslow through 10 ohm each) at the converting
* state's voltages at tt (vfast = vres ~ 0.68 V, vslow ~ 0.45 V: design/ts_core.spice), so the
* loop has one DC state and an operating point is enough: ts_amp sets PG so that MB drives
* (vfast - vslow)/R1 through R1, and vres - vfast is then its offset (systematic + mismatch).
* ib is a bench current of 1 uA, the ib that ts_bias gives at tt, 27 C (bias_start); hold is low.
* ts_start's small devices on PG (a 0.3u/6u gate, a switch and a pull-up, all off here) are left
* out. The rings sit at their trip points in the operating point and draw from the bench sources,
* which the figures do not read.
* Figures: offset_mv (vres - vfast), pg_v, i_amp_ua (ts_amp's own supply current, ib not included;
* its I conv budget is 15 uA).
* Run time at tt: about 1 s, one thread.
.include ../design/ts_core.spice
.param vfast0=0.68 vslow0=0.45 ib0=1u
Vdd vdd 0 {vdd}
Vda vda 0 {vdd}
Iib vdd ib {ib0}
Vhold hold 0 0
XA vda 0 vres vfast pg ib hold ts_amp
Xc vdd 0 pg vfast vres vslow f1 f2 ts_core
Vf vf_s 0 {vfast0}
Rf vf_s vfast 10
Vs vs_s 0 {vslow0}
Rs vs_s vslow 10
.control
op
let offset_mv = (v(vres) - v(vfast))*1e3
let pg_v = v(pg)
let i_amp_ua = -i(vda)*1e6
echo "offset_mv = $&offset_mv"
echo "pg_v = $&pg_v"
echo "i_amp_ua = $&i_amp_ua"
.endc
.end
