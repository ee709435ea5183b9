* ts_vmid block bench (with one ts_lshift on its output for the power-down check)
* 1) DC: vres = vfast swept 0.50..0.75 V, ibv = 1 uA sourced into the port, 1 uA load on vmid
*    (about the average draw of the two ts_lshift): prints vmid - vfast and the VDD current.
* 2) Transient power-down: en low, ibv = 0, vres = vfast = 0, lshift input at 0; the idle current
*    is taken from a transient (not an .op), averaged over 0.5..1 us.
* Run by `make blocks` (plain ngspice, outside CI) at tt, ss and ff: corner.spice in the run folder
* (build/blocks/CORNER, written by the Makefile) holds the kit's corner libraries, vsup, the
* temperature and the leaf cells' netlists from build/xschem (ss: mos_ss res_wcs cap_wcs, -20 C,
* 1.08 V; ff: mos_ff res_bcs cap_bcs, 85 C, 1.32 V). ts_vmid with its real loads, the two taps on
* the rings, is in the configuration's bench ring_tap.
* Run time at tt: about 3 s (1 thread).
.include corner.spice
.csparam vsup={vsup}
.option method=gear reltol=1e-4

Vdd vdd 0 {vsup}
Vdl vdl 0 {vsup}
Ven en 0 {vsup}
Vfa vfast 0 0.65
Vre vres vfast 0
Ibv 0 ibv 1u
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
* --- 2) power-down
alter Vdd dc=$&vsup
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
