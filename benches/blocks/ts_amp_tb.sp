* ts_amp block bench: open-loop gain and phase into the PG load, hold release, idle current
* Run time at tt: about 11 s (ngspice 45, one thread); ss, ff about the same.
* Corner lines are marked "corner:"; ss = mos_ss res_wcs cap_wcs, vsup 1.08, temp -20;
* ff = mos_ff res_bcs cap_bcs, vsup 1.32, temp 85. ibias: the ib ts_bias gives there (1u tt, 0.75u ss, 1.35u ff).
* Netlist first: xschem -n -s -q -x ... design/xschem/ts_amp.sch, giving ts_amp.spice beside the deck.
*
* 1. AC: inp = vcm + ac; inn follows out - (vo - vcm) through a 1 GH / 1 F DC servo, so out sits
*    at vo and the loop is open above microhertz. Load = the core's PG: two PMOS W=4u L=2u gates and
*    a 200 fF cap_cmim to vdd. Swept: vo = vdd-0.8, vdd-0.55, vdd-0.35 at vcm 0.65; vcm 0.5 and 0.8.
* 2. Transient: hold high, a bench driver holds out at vdd-0.25 through 10 kohm; hold falls at 1 us
*    and the driver lets go; the amplifier closes a unity-gain stand-in of the core loop
*    (inp = vcm - (out - vpg0), 50 MHz pole) and settles out to vpg0.
* 3. Idle: ib = 0, hold low and high, inputs at 0 V (ts_start grounds the ring supplies) and
*    at vcm, out held at vdd (ts_start pulls PG up): supply current from a transient.
.include ts_amp.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt  $ corner:
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ   $ corner:
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ   $ corner:
.param vsup=1.2                                                          $ corner:
.param ibias=1u                                                          $ corner: ts_bias gives 0.75u at ss, 1.35u at ff
.option temp=27                                                           $ corner:
.option method=gear reltol=1e-4

* ---------------- AC circuit ----------------
Vdd vdd 0 {vsup}
Vbb vbb 0 {vsup}
Iib vbb ib {ibias}
Vhold hold 0 0
Vinp inp 0 dc 0.65 ac 1
Efb nfb 0 out 0 1
Vsh nfb nfb2 dc 0
Lfb nfb2 inn 1G
Cfb inn 0 1
Xa vdd 0 inp inn out ib hold ts_amp
* PG load: MA, MB gates and C_pg
Vdl vdl 0 {vsup}
XLA dla out vdl vdl sg13_lv_pmos w=4u l=2u
XLB dlb out vdl vdl sg13_lv_pmos w=4u l=2u
Vdla dla 0 0.65
Vdlb dlb 0 0.65
XCpg out vdl cap_cmim w=11.5u l=11.5u


* ---------------- transient: hold release ----------------
.param vpg0={vsup-0.55}
Vddb vddb 0 {vsup}
Iibb vbb ibb {ibias}
Vhs hsrc 0 PWL(0 {vsup} 1u {vsup} 1.0002u 0)
Rhs hsrc holdb 1k
* core stand-in: PG up -> vres - vfast down, gain 1, pole at 50 MHz
Ecore ecore 0 value={0.65 - (v(outb) - vpg0)}
Rcore ecore inpb 1k
Ccore inpb 0 3.18p
Vinnb innb 0 0.65
Xb vddb 0 inpb innb outb ibb holdb ts_amp
* ts_start stand-in: holds PG at vdd-0.25 through 10 kohm while hold is high
Vdrv drvs 0 {vsup-0.25}
Rdrv drvs drv 10k
Sdrv drv drvm holdb 0 swdrv
.model swdrv sw vt={vsup/2} vh=0.01 ron=1 roff=1e12
Vmo drvm outb 0
XLC dlc outb vdl vdl sg13_lv_pmos w=4u l=2u
XLD dlc outb vdl vdl sg13_lv_pmos w=4u l=2u
Vdlc dlc 0 0.65
XCpgb outb vdl cap_cmim w=11.5u l=11.5u

* ---------------- idle: ib = 0, out pulled to vdd ----------------
* c1: hold low, inputs 0; c2: hold high, inputs 0; c3: hold low, inputs at 0.65 V.
* Their supplies ramp up in the transient only (0 V in the .op/.ac above: no high-impedance
* pA nodes in the AC operating point).
Vddc1 vddc1 0 PWL(0 0 0.1u {vsup})
Vpu1 outc1 0 PWL(0 0 0.1u {vsup})
Xc1 vddc1 0 0 0 outc1 ibc1 0 ts_amp
Vddc2 vddc2 0 PWL(0 0 0.1u {vsup})
Vpu2 outc2 0 PWL(0 0 0.1u {vsup})
Xc2 vddc2 0 0 0 outc2 ibc2 vddc2 ts_amp
Vddc3 vddc3 0 PWL(0 0 0.1u {vsup})
Vpu3 outc3 0 PWL(0 0 0.1u {vsup})
Vic3 ic3 0 PWL(0 0 0.1u 0.65)
Xc3 vddc3 0 ic3 ic3 outc3 ibc3 0 ts_amp
* ib off: ts_bias's output PMOS is off; 1 Gohm stands in for its leakage path
Rlk1 ibc1 0 1G
Rlk2 ibc2 0 1G
Rlk3 ibc3 0 1G

.control
set num_threads=1
set units=degrees
op
setplot const
let vdd0 = op1.v(vdd)
let vcms = vector(5)
let dvs = vector(5)
compose vcms values 0.65 0.65 0.65 0.5 0.8
compose dvs values 0.8 0.55 0.35 0.55 0.55
let k = 0
while k < 5
  setplot const
  let vcm = vcms[k]
  let sh = vdd0 - dvs[k] - vcm
  alter vinp dc = $&vcm
  alter vsh dc = $&sh
  alter vdla dc = $&vcm
  alter vdlb dc = $&vcm
  op
  let iamp = -i(vdd)*1e6
  let itail = @n.xa.xm5a.nsg13_lv_nmos[ids]*1e6
  echo "OP vcm=$&vcm out_V=$&v(out) I_amp_uA=$&iamp I_tail_uA=$&itail"
  ac dec 20 1 1g
  meas ac a0 find vdb(out) at=10
  meas ac ugf when vdb(out)=0
  meas ac ph find vp(out) at=ugf
  let pm = 180 + ph
  let ugfm = ugf/1e6
  echo "AC vdd=$&vdd0 vcm=$&vcm A0_dB=$&a0 UGF_MHz=$&ugfm PM_deg=$&pm"
  let const.k = const.k + 1
end

* hold release and idle current
tran 2n 5u 0 5n
meas tran iout_hold avg i(vmo) from=0.6u to=0.95u
meas tran i_hold avg i(vddb) from=0.6u to=0.95u
meas tran pg_hold find v(outb) at=0.95u
meas tran pg_final find v(outb) at=5u
meas tran vin_final find v(inpb) at=5u
let err = abs(v(outb) - pg_final)
meas tran t_settle when err=5m fall=last
meas tran pg_min min v(outb) from=1u to=5u
let tset_us = (t_settle - 1u)*1e6
let iouth_na = iout_hold*1e9
let ihold_ua = -i_hold*1e6
let offs_mv = (vin_final - 0.65)*1e3
echo "HOLD vdd=$&vdd0 PG_held_V=$&pg_hold I_into_out_held_nA=$&iouth_na I_amp_held_uA=$&ihold_ua"
let under_mv = (pg_final - pg_min)*1e3
echo "RELEASE PG_final_V=$&pg_final settle_5mV_us=$&tset_us undershoot_mV=$&under_mv inp_minus_inn_mV=$&offs_mv"
meas tran i1 avg i(vddc1) from=3u to=5u
meas tran o1 avg i(vpu1) from=3u to=5u
meas tran i2 avg i(vddc2) from=3u to=5u
meas tran o2 avg i(vpu2) from=3u to=5u
meas tran i3 avg i(vddc3) from=3u to=5u
meas tran o3 avg i(vpu3) from=3u to=5u
let ipd1 = -(i1 + o1)*1e9
let ipd2 = -(i2 + o2)*1e9
let ipd3 = -(i3 + o3)*1e9
echo "IDLE ib=0: hold_low_in0_nA=$&ipd1 hold_high_in0_nA=$&ipd2 hold_low_in065_nA=$&ipd3"
.endc
.end
