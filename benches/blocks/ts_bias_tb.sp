* ts_bias block bench: start-up from en and from a supply ramp, supply sweep, power-down current
* Run time at tt: about 5 s (ngspice 45, one thread); ss, ff about the same.
* Run by `make blocks` (plain ngspice, outside CI) at tt, ss and ff: corner.spice in the run folder
* (build/blocks/CORNER, written by the Makefile) holds the kit's corner libraries, vsup, the
* temperature and the leaf cells' netlists from build/xschem. ss = mos_ss res_wcs cap_wcs, 1.08 V,
* -20 C; ff = mos_ff res_bcs cap_bcs, 1.32 V, 85 C. The start from an en edge alone is the
* configuration's bench bias_start (rows bias_started, bias_start_time).
*
* Loads are NMOS diodes like the receivers': ib into ts_amp's diode (two-stack W=0.3u L=2u),
* ibv and ibs into W=1u L=2u diodes, ibk (sunk) from ts_start's PMOS diode (W=4u L=2u) on the same
* supply; a 0 V source in each measures the current.
* XA: vdd at vsup from t=0, en low (power-down state from the operating point), en rises at 1 us
*     from a source through 1 kohm with 200 ps edges. Power-down current is taken over 0.5-0.95 us.
* XR: all-zero start: its supply ramps 0 -> vsup in 1 us, en tied to that supply through 1 kohm.
* X108, X120, X132: en rises at 1 us, supplies 1.08 / 1.2 / 1.32 V: currents at 4-5 us.
* Everything is read from one transient (no .op state is trusted).
.include corner.spice
.option method=gear reltol=1e-4

.subckt rx ib ibs ibv ibk vdd vss
* receiver stand-ins: ts_amp diode, ts_vmid diode, ts_start diodes (ibs, ibk)
Vmib ib ib1 0
XD1A ib1 ib1 d1m vss sg13_lv_nmos w=0.3u l=2u
XD1B d1m ib1 vss vss sg13_lv_nmos w=0.3u l=2u
Vmibv ibv ibv1 0
XD2 ibv1 ibv1 vss vss sg13_lv_nmos w=1u l=2u
Vmibs ibs ibs1 0
XD3 ibs1 ibs1 vss vss sg13_lv_nmos w=1u l=2u
Vmibk ibk1 ibk 0
XD4 ibk1 ibk1 vdd vdd sg13_lv_pmos w=4u l=2u
.ends

* XA: en step at the corner's supply
Vda vda 0 {vsup}
Vea ensa 0 PWL(0 0 1u 0 1.0002u {vsup})
Rea ensa ena 1k
XA vda 0 ena iba ibsa ibva ibka ts_bias
XRA iba ibsa ibva ibka vda 0 rx
* XR: supply ramp from zero, en high
Vdr vdr 0 PWL(0 0 1u {vsup})
Rer vdr enr 1k
XR vdr 0 enr ibr ibsr ibvr ibkr ts_bias
XRR ibr ibsr ibvr ibkr vdr 0 rx
* supply sweep
Vd1 vd1 0 1.08
Ve1 ens1 0 PWL(0 0 1u 0 1.0002u 1.08)
Re1 ens1 en1 1k
X108 vd1 0 en1 ib1 ibs1 ibv1 ibk1 ts_bias
XR1 ib1 ibs1 ibv1 ibk1 vd1 0 rx
Vd2 vd2 0 1.2
Ve2 ens2 0 PWL(0 0 1u 0 1.0002u 1.2)
Re2 ens2 en2 1k
X120 vd2 0 en2 ib2 ibs2 ibv2 ibk2 ts_bias
XR2 ib2 ibs2 ibv2 ibk2 vd2 0 rx
Vd3 vd3 0 1.32
Ve3 ens3 0 PWL(0 0 1u 0 1.0002u 1.32)
Re3 ens3 en3 1k
X132 vd3 0 en3 ib3 ibs3 ibv3 ibk3 ts_bias
XR3 ib3 ibs3 ibv3 ibk3 vd3 0 rx

.control
set num_threads=1
tran 1n 5u 0 2n
meas tran vdd0 find v(vda) at=4u
* power-down (XA before en)
meas tran ipd avg i(vda) from=0.5u to=0.95u
meas tran ipd_ib avg i(v.xra.vmib) from=0.5u to=0.95u
meas tran ipd_ibv avg i(v.xra.vmibv) from=0.5u to=0.95u
meas tran ipd_ibs avg i(v.xra.vmibs) from=0.5u to=0.95u
let ipd_na = -ipd*1e9
let pib = ipd_ib*1e9
let pibv = ipd_ibv*1e9
let pibs = ipd_ibs*1e9
echo "PD vdd=$&vdd0 I_vdd_nA=$&ipd_na I_ib_nA=$&pib I_ibv_nA=$&pibv I_ibs_nA=$&pibs"
* start-up from en (XA)
meas tran iba_f avg i(v.xra.vmib) from=4u to=5u
meas tran ibva_f avg i(v.xra.vmibv) from=4u to=5u
meas tran ibsa_f avg i(v.xra.vmibs) from=4u to=5u
meas tran ia_f avg i(vda) from=4u to=5u
let i90 = 0.9*iba_f
meas tran t90 when i(v.xra.vmib)=$&i90 rise=1
let t90_ns = (t90 - 1u)*1e9
let a1 = iba_f*1e6
let a2 = ibva_f*1e6
let a3 = ibsa_f*1e6
let a4 = -ia_f*1e6
echo "START_EN ib_uA=$&a1 ibv_uA=$&a2 ibs_uA=$&a3 I_vdd_uA=$&a4 t_ib90_ns_after_en=$&t90_ns"
meas tran vkick find v(xa.kick) at=5u
meas tran vnp find v(xa.np) at=5u
meas tran vnb find v(xa.nb) at=5u
meas tran vsp find v(xa.sp) at=5u
meas tran vns find v(xa.ns) at=5u
meas tran vib find v(iba) at=5u
meas tran vibv find v(ibva) at=5u
meas tran vibs find v(ibsa) at=5u
echo "NODES kick=$&vkick np=$&vnp nb=$&vnb sp=$&vsp ns=$&vns ib=$&vib ibv=$&vibv ibs=$&vibs"
* all-zero start with a supply ramp (XR)
meas tran ibr_f avg i(v.xrr.vmib) from=4u to=5u
meas tran ibvr_f avg i(v.xrr.vmibv) from=4u to=5u
meas tran ibsr_f avg i(v.xrr.vmibs) from=4u to=5u
let r90 = 0.9*ibr_f
meas tran tr90 when i(v.xrr.vmib)=$&r90 rise=1
let tr90_us = tr90*1e6
let b1 = ibr_f*1e6
let b2 = ibvr_f*1e6
let b3 = ibsr_f*1e6
echo "START_RAMP ib_uA=$&b1 ibv_uA=$&b2 ibs_uA=$&b3 t_ib90_us=$&tr90_us (ramp ends at 1 us)"
* supply sweep
meas tran s1 avg i(v.xr1.vmib) from=4u to=5u
meas tran s2 avg i(v.xr2.vmib) from=4u to=5u
meas tran s3 avg i(v.xr3.vmib) from=4u to=5u
meas tran v1 avg i(v.xr1.vmibv) from=4u to=5u
meas tran v2 avg i(v.xr2.vmibv) from=4u to=5u
meas tran v3 avg i(v.xr3.vmibv) from=4u to=5u
meas tran t1 avg i(v.xr1.vmibs) from=4u to=5u
meas tran t2 avg i(v.xr2.vmibs) from=4u to=5u
meas tran t3 avg i(v.xr3.vmibs) from=4u to=5u
meas tran q1 avg i(vd1) from=4u to=5u
meas tran q2 avg i(vd2) from=4u to=5u
meas tran q3 avg i(vd3) from=4u to=5u
let c1 = s1*1e6
let c2 = s2*1e6
let c3 = s3*1e6
let spread = (s3 - s1)/s2*100
let e1 = v1*1e6
let e2 = v2*1e6
let e3 = v3*1e6
let f1 = t1*1e6
let f2 = t2*1e6
let f3 = t3*1e6
let g1 = -q1*1e6
let g2 = -q2*1e6
let g3 = -q3*1e6
echo "SUPPLY 1.08/1.2/1.32 V: ib_uA=$&c1 $&c2 $&c3 (spread_pct=$&spread)"
echo "SUPPLY 1.08/1.2/1.32 V: ibv_uA=$&e1 $&e2 $&e3"
echo "SUPPLY 1.08/1.2/1.32 V: ibs_uA=$&f1 $&f2 $&f3"
echo "SUPPLY 1.08/1.2/1.32 V: I_vdd_uA=$&g1 $&g2 $&g3"
.endc
.end
