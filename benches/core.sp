* core: the drawn ts_core (extracted, supplied by signoff) in its loop, a short check that the
* extraction still runs as a sensor: f_slow at each corner, within the architecture's band.
* The other blocks are this deck's own subcircuits (design/bobtherm_analog.spice and the xschem
* netlists); en_a is held high from t = 0 through 1 kohm and a kit buffer, as benches/harness.spice
* does. The run starts near the correct state (.ic at tt values, without uic; benches/settle.sp),
* lasts 2 us, and reads f2 over whole periods of its last 0.5 us.
* Prints: fslow_mhz.
* Run time at tt: 83 s (extracted core) and 94 s (schematic), one thread, signoff sim, 2026-12-23.
.include ../design/bobtherm_analog.spice
.include ../build/xschem/ts_amp.spice
.include ../build/xschem/ts_bias.spice
.include ../build/xschem/ts_start.spice
.include ../build/xschem/ts_vmid.spice
.include ../build/xschem/ts_lshift.spice
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.5
Vddl vddl_s 0 {vdd}
Rddl vddl_s vddl 0.5
Ven en_s 0 {vdd}
Ren en_s en_p 1k
XBENA en_a en_p vddl 0 sg13g2_buf_1
XANA vdda 0 en_a fslow bobtherm_analog
XBFS fslow_b fslow vddl 0 sg13g2_buf_1
Cfsb fslow_b 0 2f
* near the correct state at tt: PG ~ 0.6 V, vfast = vres ~ 0.65 V, vslow ~ 0.42 V, and four nodes
* of each ring alternately at its rails, as a running ring has them (as tcurve's chained points):
* left at the operating point's trip points, RO2 with its 0.4 pF C_slow took 1.35 us to start at
* ss and came within 0.15 us of the read window.
.ic v(xana.pg)=0.6 v(xana.xo.vfast)=0.65 v(xana.xo.vres)=0.65 v(xana.xo.vslow)=0.42
+ v(xana.xo.f1)=0 v(xana.xo.xcore.a2)=0.65 v(xana.xo.xcore.a3)=0 v(xana.xo.xcore.a4)=0.65
+ v(xana.xo.f2)=0 v(xana.xo.xcore.b2)=0.42 v(xana.xo.xcore.b3)=0 v(xana.xo.xcore.b4)=0.42
.control
set num_threads=1
save v(xana.xo.f2) v(xana.xo.vslow)
tran 0.1n 2u
* threshold: half of vslow (RO2's swing) over the read window
meas tran vsl avg v(xana.xo.vslow) from=1.5u to=2u
let vth = 0.5 * vsl
let d2 = v(xana.xo.f2) - vth
* the first and last rising edges in the window, and the first period to count whole periods
meas tran ta when d2=0 rise=1 td=1.5u
meas tran tb when d2=0 rise=2 td=1.5u
meas tran tz when d2=0 rise=last
let nper = floor((tz - ta) / (tb - ta) + 0.5)
let fslow_mhz = nper / (tz - ta) / 1e6
echo "fslow_mhz = $&fslow_mhz"
echo "periods = $&nper"
.endc
.end
