* ts_lshift block bench: two taps on one ts_vmid, as in the macro
* tap 2 (fslow): one five-stage ring of the core's ring inverters on vslow (RO2-like tap, 45-65 MHz)
* tap 1 (f1):    the same ring on vfast (RO1-like tap, 250-400 MHz); vmid from ts_vmid, vres = vfast
* out of each tap loads one sg13g2_buf_1 (pins X A VDD VSS). en rises at 20 ns.
* duty2 and duty1: high time over period of out2 / out1; duty2_avg: mean(out2)/VDD.
* Prints: ring frequencies (loaded by the tap), duty cycle of out2 and out1, in->out delay, currents (VDD and vmid per tap,
* averaged over whole cycles), vmid - vfast.  Corner lines below: tt 27 C 1.2 V (ss: mos_ss, -20 C,
* 1.08 V, vfast 0.75, vslow 0.40; ff: mos_ff, 85 C, 1.32 V, vfast 0.55, vslow 0.50).
* Run time at tt: about 75 s (1 thread).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ts_vmid.spice
.include ts_lshift.spice
.param vsup=1.2 vf=0.65 vsl=0.45
.temp 27
.csparam vsup={vsup}
.csparam vf={vf}
.csparam vsl={vsl}
.option method=gear reltol=1e-4

* core ring inverter and five-stage ring (as in ts_core)
.subckt rinv a y vs vss
XMn y a vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp y a vs vs sg13_lv_pmos w=0.6u l=0.5u ng=1
.ends
.subckt ring5 vs vss n1 n2 n3 n4 n5
x1 n1 n2 vs vss rinv
x2 n2 n3 vs vss rinv
x3 n3 n4 vs vss rinv
x4 n4 n5 vs vss rinv
x5 n5 n1 vs vss rinv
.ends

Vdd vdd 0 {vsup}
Vdd2 vdd2 0 {vsup}
Vdd1 vdd1 0 {vsup}
Ven en 0 pwl(0 0 20n 0 20.2n {vsup})
Vfa vfast 0 {vf}
Vre vres vfast 0
Ibv 0 ibv 1u
Vsl vslow 0 {vsl}

xvm vdd 0 en vfast vres ibv vmid ts_vmid
Vm2 vmid vmid2 0
Vm1 vmid vmid1 0
xr2 vslow 0 f2 r2b r2c r2d r2e ring5
xr1 vfast 0 f1 r1b r1c r1d r1e ring5
xls2 vdd2 0 en vmid2 f2 out2 ts_lshift
xls1 vdd1 0 en vmid1 f1 out1 ts_lshift
Vddb vddb 0 {vsup}
xb2 o2b out2 vddb 0 sg13g2_buf_1
xb1 o1b out1 vddb 0 sg13g2_buf_1
.ic v(f2)=0 v(r2b)={vsl} v(r2c)=0 v(f1)=0 v(r1b)={vf} v(r1c)=0

.control
set num_threads=1
save f2 f1 out2 out1 vmid i(Vdd2) i(Vdd1) i(Vm2) i(Vm1) i(Vdd)
tran 0.1n 2u 0 50p
let hv = vsup/2
let hsl = vsl/2
* tap 2: ten cycles after 1.6 us
meas tran t2a when v(out2)=$&hv rise=1 from=1.6u
meas tran t2b when v(out2)=$&hv rise=11 from=1.6u
meas tran t2f when v(out2)=$&hv fall=1 from=t2a
let f2_mhz = 10/(t2b-t2a)/1e6
let duty2 = (t2f-t2a)*f2_mhz*1e6
meas tran d2high avg v(out2) from=t2a to=t2b
meas tran i2dd avg i(Vdd2) from=t2a to=t2b
meas tran i2m avg i(Vm2) from=t2a to=t2b
meas tran tin2 when v(f2)=$&hsl rise=1 from=t2a
meas tran tout2 when v(out2)=$&hv from=tin2 cross=1
let dly2_ns = (tout2-tin2)*1e9
let duty2_avg = d2high/vsup
let i2_ua = (-i2dd + i2m)*1e6
* tap 1
meas tran t1a when v(out1)=$&hv rise=1 from=1.6u
meas tran t1b when v(out1)=$&hv rise=21 from=1.6u
meas tran t1f when v(out1)=$&hv fall=1 from=t1a
let f1_mhz = 20/(t1b-t1a)/1e6
let duty1 = (t1f-t1a)*f1_mhz*1e6
meas tran i1dd avg i(Vdd1) from=t1a to=t1b
meas tran i1m avg i(Vm1) from=t1a to=t1b
let i1_ua = (-i1dd + i1m)*1e6
meas tran vmidav avg v(vmid) from=t2a to=t2b
meas tran vmidpp pp v(vmid) from=t2a to=t2b
meas tran ivm avg i(Vdd) from=t2a to=t2b
let dvmid_mv = (vmidav - vf)*1000
let ivmid_ua = -ivm*1e6
print f2_mhz duty2 duty2_avg dly2_ns i2_ua f1_mhz duty1 i1_ua dvmid_mv vmidpp ivmid_ua
.endc
.end
