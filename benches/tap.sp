* tap: ts_lshift alone on a ring-like input, its supply current and its output's duty cycle
* ts_lshift's input is driven as RO2's node drives it: a 50 MHz square wave (about f_slow at tt)
* from 0 V to the corner's vslow with 2 ns edges through 2 kohm. vmid comes from a ts_vmid (its
* schematic netlist) fed as in the converting state (vfast = vres = the corner's vfast through
* 10 ohm each, ibv a bench current of 1 uA). The corner's vfast and vslow are the loop's settled
* state at its process, passives, supply and temperature, looked up in benches/states.ctl
* (state_key, state_lookup; with no entry the deck prints no figure, and the row fails): at tt's
* 0.65/0.45 V the tap did not toggle at ss, where the loop sits at 0.70/0.51 V. The tap draws its vmid through a 0 V
* source, so that its current on vmid is counted with its VDD current. en is high; out loads one
* kit buffer. 120 ns: x, biased by the bias gate at vt at the operating point, follows the input
* within its first periods; the figures are read over the last two whole periods (80 to 120 ns).
* Prints: i_tap_ua (ts_lshift's VDD and vmid current; budget 8 uA in the architecture's block
* table), duty_pct (out's high time over its period, rising edge to falling edge at VDD/2).
* Run time at tt: about 10 s, one thread, signoff sim, 2026-12-24.
.include ../build/xschem/ts_vmid.spice
.include state_key.spice
.param vf0=0.65 vs0=0.45
Bt tc 0 V=temper
Rt tc 0 1k
Vdd vdd 0 {vdd}
Vdv vdv 0 {vdd}
Vdb vdb 0 {vdd}
Ven en 0 {vdd}
Vf vf_s 0 {vf0}
Rf vf_s vfast 10
Rr vf_s vres 10
Ibv 0 ibv 1u
xvm vdv 0 en vfast vres ibv vmid ts_vmid
Vmi vmid vmid_t 0
Vin in_s 0 pulse(0 {vs0} 0 2n 2n 8n 20n)
Rin in_s in 2k
xls vdd 0 en vmid_t in out ts_lshift
xb ob out vdb 0 sg13g2_buf_1
.control
set num_threads=1
op
let st_v = v(vdd)
let st_t = v(tc)
.include state_lookup.ctl
if $st_found = 0
  echo "tap: no settled state in benches/states.ctl for this corner; no figure"
  quit 1
end
alterparam vf0=$st_vf
alterparam vs0=$st_vs
reset
tran 0.01n 120n
meas tran idd avg i(Vdd) from=80n to=120n
meas tran imid avg i(Vmi) from=80n to=120n
let i_tap_ua = 1e6*(-idd + imid)
let vh = 0.5*mean(v(vdd))
meas tran tr1 when v(out)=$&vh rise=last
meas tran tf1 when v(out)=$&vh fall=last
let per = 20n
let thigh = tf1 - tr1
if thigh < 0
  let thigh = thigh + per
end
let duty_pct = 100*thigh/per
echo "i_tap_ua = $&i_tap_ua"
echo "duty_pct = $&duty_pct"
.endc
.end
