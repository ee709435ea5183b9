* bias_start: start-up of ts_bias alone (stacked-diode start-up branch and the constant-gm
* reference it starts, R2 and F5), from a power-down rest: en is low for 0.5 us (from an
* operating point with en low), then rises through 1 kohm with a 200 ps edge.
* Each output is loaded as its receiver loads it: the receiver's diode-connected input device
* (current measured by a 0 V source in its drain) and that block's mirror gates on the same net,
* whose drains sit on a bench supply of their own so that the ts_bias current is read alone.
*   ib  -> ts_amp:   diode M0A/M0B (two-stack 0.3u/2u); gates of M5, MB1, MB2, M7, MRN
*   ibv -> ts_vmid:  diode MNB 2u/2u (the en-low pull-down MNE is off while en is high); gates MNT, MNP
*   ibs -> ts_start: diode MN0 1u/2u; gate of MN5 (the kick's pre-bias sink)
*   ibk -> ts_start (sunk by ts_bias): PMOS diode MPK 4u/2u on VDD, so that ibk is counted in
*          i(vdd) as the other outputs are; gates of MPR and MPA (the kick detector's pull-ups)
* Junction areas: the kit's sg13_lv_* subcircuits compute as/ad/ps/pd from w and ng when none is
* given, as here.
* Figures (benches/post/bias_start.py, from bias_start.txt): t_start_us (en edge to ib at 90 % of
* its final value), started (1: ib settled within 3 % of its final value from 1 us after the edge
* on, and the final value in the reference's band), ib_ua, ibv_ua, ibs_ua, ibk_ua, i_vdd_ua (final),
* i_pd_na (supply current at rest before the edge).
* Run time at tt: about 4 s, one thread.
Vdd vdd 0 {vdd}
Vld vld 0 {vdd}
Ven en_s 0 pwl(0 0 0.5u 0 0.5002u {vdd})
Ren en_s en 1k
XB vdd 0 en ib ibs ibv ibk ts_bias

* ts_amp's ib input
Vmib ib ib1 0
XA0A ib1 ib1 a0m 0 sg13_lv_nmos w=0.3u l=2u
XA0B a0m ib1 0 0 sg13_lv_nmos w=0.3u l=2u
XA5A vld ib1 a5m 0 sg13_lv_nmos w=0.3u l=2u
XA5B a5m ib1 0 0 sg13_lv_nmos w=0.3u l=2u
XAB1A vld ib1 ab1m 0 sg13_lv_nmos w=0.3u l=2u
XAB1B ab1m ib1 0 0 sg13_lv_nmos w=0.3u l=2u
XAB2A vld ib1 ab2m 0 sg13_lv_nmos w=0.15u l=2u
XAB2B ab2m ib1 0 0 sg13_lv_nmos w=0.15u l=2u
XA7A vld ib1 a7m 0 sg13_lv_nmos w=0.9u l=2u
XA7B a7m ib1 0 0 sg13_lv_nmos w=0.9u l=2u
XARNA vld ib1 arnm 0 sg13_lv_nmos w=0.3u l=2u
XARNB arnm ib1 0 0 sg13_lv_nmos w=0.3u l=2u

* ts_vmid's ibv input
Vmibv ibv ibv1 0
XVNB ibv1 ibv1 0 0 sg13_lv_nmos w=2u l=2u
XVNT vld ibv1 0 0 sg13_lv_nmos w=2u l=2u
XVNP vld ibv1 0 0 sg13_lv_nmos w=1u l=2u

* ts_start's ibs input
Vmibs ibs ibs1 0
XSN0 ibs1 ibs1 0 0 sg13_lv_nmos w=1u l=2u
XSN5 vld ibs1 0 0 sg13_lv_nmos w=2.4u l=2u

* ts_start's ibk input (the drains of MPR and MPA on the bench supply vld, at VDD: no current)
Vmibk ibk1 ibk 0
XSPK ibk1 ibk1 vdd vdd sg13_lv_pmos w=4u l=2u
XSPR vld ibk1 vdd vdd sg13_lv_pmos w=4u l=2u
XSPA vld ibk1 vdd vdd sg13_lv_pmos w=0.3u l=2u

.control
set wr_singlescale
set wr_vecnames
save i(vmib) i(vmibv) i(vmibs) i(vmibk) i(vdd)
tran 0.2n 2.5u
wrdata bias_start.txt i(vmib) i(vmibv) i(vmibs) i(vmibk) i(vdd)
.endc
.end
