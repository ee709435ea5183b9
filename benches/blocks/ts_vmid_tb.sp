* ts_vmid block bench (with its one ts_lshift on the output for the power-down check)
* 1) DC: vres = vfast swept 0.50..0.75 V, ibv sourced into the port at the corner's ibias (what
*    ts_bias gives there: 1, 0.75, 1.35 uA at tt, ss, ff), 1 uA load on vmid
*    (about the one tap's draw when fast and hot: 1.2 uA at ff, 85 C in the crossings; 0.5 uA at tt):
*    prints vmid - vfast and the VDD current; then vmid over VDD 1.08..1.32 V.
* 2) vres ripple: 45 mV peak to peak at 32 MHz on vres alone (RO2's ripple through R1 at ss, -20 C,
*    design review K3), vfast still, en high; prints vmid's peak to peak over whole periods
*    (0.25..0.5 us). Both replica gates sit on vfast, so vmid takes none of it.
* 3) Transient power-down: en low, ibv = 0, vres = vfast = 0, lshift input at 0; the idle current
*    is taken from a transient (not an .op), averaged over 0.5..1 us.
* Run by `make blocks` (plain ngspice, outside CI) at tt, ss and ff: corner.spice in the run folder
* (build/blocks/CORNER, written by the Makefile) holds the kit's corner libraries, vsup, the
* temperature and the leaf cells' netlists from build/xschem (ss: mos_ss res_wcs cap_wcs, -20 C,
* 1.08 V; ff: mos_ff res_bcs cap_bcs, 85 C, 1.32 V). ts_vmid with its real load, the f2 tap on the
* rings, is in the configuration's bench ring_tap.
* Run time at tt: about 1.5 s (1 thread).
.include corner.spice
.csparam vsup={vsup}
.option method=gear reltol=1e-4

Vdd vdd 0 {vsup}
Vdl vdl 0 {vsup}
Ven en 0 {vsup}
Vfa vfast 0 0.65
* vres = vfast at DC; its sine is switched on for part 2 only (alter below)
Vre vres vfast dc 0 sin(0 0 32meg)
Ibv 0 ibv {ibias}
Il vmid 0 1u
xvm vdd 0 en vfast vres ibv vmid ts_vmid
Vin in 0 0
xls vdl 0 en vmid in out ts_lshift
xb ob out vdl 0 sg13g2_buf_1

.control
set num_threads=1
* --- 1) converting, DC
dc Vfa 0.5 0.75 0.05
let dv_mv = 1000*(v(vmid) - v(vfast))
let ivdd_ua = -1e6*i(Vdd)
print v(vfast) dv_mv ivdd_ua
let dmax = vecmax(abs(dv_mv))
print dmax
* --- PSR of vmid at vfast = 0.65 V: VDD 1.08 .. 1.32
alter Vfa dc=0.65
dc Vdd 1.08 1.32 0.12
let vm_mv = 1000*v(vmid)
print v(vdd) vm_mv
* --- 2) vres ripple, 45 mV pp at 32 MHz on vres alone
alter Vdd dc=$&vsup
alter @Vre[sin] = [ 0 22.5m 32meg ]
tran 0.5n 0.5u
meas tran vm_max max v(vmid) from=0.25u to=0.5u
meas tran vm_min min v(vmid) from=0.25u to=0.5u
meas tran vr_max max v(vres) from=0.25u to=0.5u
meas tran vr_min min v(vres) from=0.25u to=0.5u
let vres_pp_mv = 1000*(vr_max - vr_min)
let vmid_pp_mv = 1000*(vm_max - vm_min)
print vres_pp_mv vmid_pp_mv
alter @Vre[sin] = [ 0 0 32meg ]
* --- 3) power-down
alter Ven dc=0
alter Vfa dc=0
alter Ibv dc=0
alter Il dc=0
tran 1n 1u
meas tran ipd_vmid avg i(Vdd) from=0.5u to=1u
meas tran ipd_ls avg i(Vdl) from=0.5u to=1u
meas tran vmid_pd avg v(vmid) from=0.5u to=1u
meas tran out_pd avg v(out) from=0.5u to=1u
let ipd_vmid_na = -1e9*ipd_vmid
let ipd_ls_na = -1e9*ipd_ls
print ipd_vmid_na ipd_ls_na vmid_pd out_pd
.endc
.end
