* ts_amp block bench: open-loop gain and phase into the PG load, idle current
* Run time at tt: about 11 s (ngspice 45, one thread); ss, ff about the same.
* Run by `make blocks` (plain ngspice, outside CI) at tt, ss and ff: corner.spice in the run folder
* (build/blocks/CORNER, written by the Makefile) holds the kit's corner libraries, vsup, the
* temperature, ibias (the ib that ts_bias gives there, bias_start: 1u tt, 0.75u ss, 1.35u ff) and
* the leaf cells' netlists from build/xschem. ss = mos_ss res_wcs cap_wcs, 1.08 V, -20 C;
* ff = mos_ff res_bcs cap_bcs, 1.32 V, 85 C.
* The first cut's hold-release transient, which closed the loop through ideal stand-ins of ts_core
* and ts_start (a controlled source and a switch), is gone: the hold release is run on the real
* circuit by settle and wake, and the loop's stability by loop.
*
* 1. AC: inp = vcm + ac; inn follows out - (vo - vcm) through a 1 GH / 1 F DC servo, so out sits
*    at vo and the loop is open above microhertz. Load = ts_core's PG, through its ports. Swept: vo = vdd-0.8, vdd-0.55, vdd-0.35 at vcm 0.65; vcm 0.5 and 0.8.
*    (The servo is bench equipment around the one block: a unity controlled source and a 1 GH choke
*    hold its DC point only.)
* 2. Idle: ib = 0, hold low and high, inputs at 0 V (ts_start grounds the ring supplies) and
*    at vcm, out held at vdd (ts_start pulls PG up): supply current from a transient.
*
* Offset sizing (second cut): the whole analog at ss, -20 C under mismatch held vres - vfast at
* -4.8 / +5.6 / -4.3 mV against the loop's 5 mV correct-state check; amp_offset at tt gave 3 sigma
* -9.7 / +8.8 mV (sigma 3.08 mV). The kit's Pelgrom terms (sigma dVT = 3.9 mV um / sqrt(WL) NMOS,
* 2.2 PMOS) with the nominal gm's gave sigma 2.8 mV: pair 1.95, fold sources 1.32, mirror bottom
* 1.50 (gm3/gm1 0.84, gm9/gm1 0.54). Second cut: tail 2 uA (gm1 x2), pair 20/4, fold sources
* 2/8 m=3 (1.5 uA), mirror bottom 0.5/8, Cc 28 x 28 um, output stage 4.5 uA with M6 3/1:
* sigma 0.87 mV at tt (3 sigma -2.7 / +2.5 mV), 0.85 at ss. Failures on the way (this bench, AC):
* a. Mirror bottom 1.5/20 (30 um2) for its VT: PM fell about 20 deg (44 at tt, 41 at ff). Cause: its
*    gates are node a, the mirror's signal path; 0.45 pF there put the mirror doublet at 1.6 MHz,
*    below the 3.5 MHz UGF. Fix: strong inversion on a small area (0.5/8, 4 um2, doublet ~9 MHz);
*    its share is then cut by doubling gm1 (tail 2 uA), not by area.
* b. Fold sources 2/8 in strong inversion: 75 dB at ff, M4C in triode (Vsd 0.06 V). Cause: M3's
*    larger Vdsat raised the fold's drop, and o1 sits high at ff (Vsg6 0.35 V). Fix: M6 narrower
*    (9/1 -> 3/1) at more current (3 -> 4.5 uA, gm6 kept near 50 uS): o1 0.83 V at ff, M4C Vsd 0.19 V.
* c. With gm1 doubled and Cc only doubled, PM at ff 51 deg (UGF 4.2 MHz). Fix: Cc 28 x 28 um
*    (2.4x the first cut): UGF 3.2 MHz tt, 3.6 ff; PM back to the first cut's.
* d. Bias line MBN left at 1/2 while MBP went to 2/8: 2 uA instead of 0.5 uA in the vbnc branch.
*    Fix: MBN, MBP, M3, M4 are m = 1, 2, 3, 3 of one 2/8 unit.
* e. OPEN: settle at ss, -20 C, start 1, mismatch sample 2: wrong state (f_slow not settled by the
*    run's end, 3 us). Cause: the overdriven start leaves o1 high (0.91 V, M6 off) with the inputs at
*    1.0 V; M2 takes the whole 2 uA tail, and o1 falls only on the mirror's 0.5 uA into Cc (1.2 pF):
*    about 0.4 V/us, and M6 (3/1) needs o1 near 0.6 V before it lifts PG. PG left 0 V after ~1 us,
*    the loop reached its correct state at ~2.4 us (vres - vfast +1.49 mV, within 5 mV). Not fixed
*    in this cut; candidates: more mirror current (slew) or a smaller Cc at the same PM.
.include corner.spice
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
* PG load: ts_core through its ports (MA and MB gates, C_pg); MA's and MB's drains and the ring
* supplies held by bench sources, MA/MB drains at the input common mode as in regulation
Vdl vdl 0 {vsup}
Xcore vdl 0 out vcf vcr vcs cf1 cf2 ts_core
Vdla vcf 0 0.65
Vdlb vcr 0 0.65
Vcs vcs 0 0.45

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

* idle current; the AC load's ring supplies go to 0 V first, so that ts_core's rings do not run
alter vdla dc = 0
alter vdlb dc = 0
alter vcs dc = 0
tran 2n 5u 0 5n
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
