* pair_ratio: the current ratio of ts_core's matched pair MA/MB, through ts_core's ports, at DC.
* PG is driven from a bench source through 10 kohm at the PG that ts_amp holds at tt (amp_offset:
* 0.633 V, about 4.4 uA a branch); vfast and vres are held at 0.68 V, equal, by two bench sources,
* so MA and MB see the same Vds as in regulation. Each source also feeds its ring load (RO1 on
* vfast; R1 and RO2 on vres), which sits at its trip point in an operating point, so each pair
* current is read as the change of its source's current between two operating points: PG at VDD
* (MA and MB off) and PG at its bias. The node voltages are held, so the loads draw the same in
* both.
* Figures: i_ma_ua, i_mb_ua, ratio_pct = (I_MB / I_MA - 1) x 100.
* Run time at tt: about 1 s, one thread.
.include ../design/ts_core.spice
.param vbus=0.68 pgbias=0.633
.csparam pgbias={pgbias}
Vdd vdd 0 {vdd}
Vpg pg_s 0 {vdd}
Rpg pg_s pg 10k
Vf vfast 0 {vbus}
Vr vres 0 {vbus}
Xc vdd 0 pg vfast vres vslow f1 f2 ts_core
.control
op
alter vpg dc = $&pgbias
op
let i_ma_ua = (op2.i(vf) - op1.i(vf))*1e6
let i_mb_ua = (op2.i(vr) - op1.i(vr))*1e6
let ratio_pct = (i_mb_ua/i_ma_ua - 1)*100
echo "i_ma_ua = $&i_ma_ua"
echo "i_mb_ua = $&i_mb_ua"
echo "ratio_pct = $&ratio_pct"
.endc
.end
