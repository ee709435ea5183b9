* ts_core: the sensing core of bobtherm.
* MA and MB, a matched PMOS pair on PG, feed equal currents to RO1 (one ring5, supply vfast) and to
* RO2 (eight ring5 instances with corresponding nodes tied, supply vslow) through R1 (rppd, from vres
* to vslow). With vres held equal to vfast by ts_amp, I = (vfast - vslow)/R1 and
* f_slow = I/(8 C_r vslow): the bandgap-like loop with rings in place of the BJTs.
* Ports: vdd vss pg vfast vres vslow f1 f2 (f1: a node of RO1, f2: a node of RO2).
* Operating point at tt, 1.2 V, 27 C, the drawn core extracted in benches/core.sp's loop (averages
* over 1.5..2 us): about 17.9 uA a branch (R1 13.4 kohm), vfast = vres ~ 0.69 V, vslow ~ 0.45 V,
* PG ~ 0.62 V, f_slow ~ 44.6 MHz, f1 ~ 198 MHz. (The schematic design with 0.3u/0.6u rings, 4x
* smaller devices and 4x R1, had about 4.3 uA a branch at the same voltages, f_slow ~ 58 MHz with
* no wiring: run core_ideal in docs/design-notes.md.)
.subckt ts_core vdd vss pg vfast vres vslow f1 f2
* W/L 16/2 (4x the first cut's 4/2, with the rings and 1/R1): the same Vgs and saturation margin
* (Vsd >= 0.3 V at 1.08 V supply, vfast 0.75 V cold) at 4x the current; L = 2u for output
* resistance (the loop gain's R1 + r2 - r1 term needs rds >> R1, about 13 kohm) and for matching.
* Two fingers of 8u each, interdigitated A B B A with dummies (layout/ts_core.tcl).
XMA vfast pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=1
XMB vres pg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=1
* RO1: one ring; f1 is its node n1.
XRO1 vfast vss f1 a2 a3 a4 a5 ring5
* RO2: eight rings, nodes tied (eight mismatch draws, not m = 8); f2 is the tied node n1.
XRO2a vslow vss f2 b2 b3 b4 b5 ring5
XRO2b vslow vss f2 b2 b3 b4 b5 ring5
XRO2c vslow vss f2 b2 b3 b4 b5 ring5
XRO2d vslow vss f2 b2 b3 b4 b5 ring5
XRO2e vslow vss f2 b2 b3 b4 b5 ring5
XRO2f vslow vss f2 b2 b3 b4 b5 ring5
XRO2g vslow vss f2 b2 b3 b4 b5 ring5
XRO2h vslow vss f2 b2 b3 b4 b5 ring5
* R1: rppd 0.5u x 25u in all, about 13 kohm (261 ohm/sq with heads); sets I ~ (vfast - vslow)/R1.
* A quarter of the schematic design's 0.5u x 100u (52 kohm, f_slow ~ 58 MHz with 0.3u/0.6u rings and
* no wiring; the first drawn cut had 50u against the wiring): with the 4x wider rings and MA/MB,
* 4x the current at the same node voltages, against about the same tie wiring.
* Drawn as five straight 5u segments in series joined on Metal1 (layout/ts_core.tcl), so the
* schematic has the same five, heads included.
XR1a vres r1a vss rppd w=0.5u l=5u m=1 b=0
XR1b r1a r1b vss rppd w=0.5u l=5u m=1 b=0
XR1c r1b r1c vss rppd w=0.5u l=5u m=1 b=0
XR1d r1c r1d vss rppd w=0.5u l=5u m=1 b=0
XR1e r1d vslow vss rppd w=0.5u l=5u m=1 b=0
* Decoupling on cap_cmim (about 1.5 fF/um^2), top plate first; layout/ts_core.tcl draws the same
* plates inside the first cut's outline (design review K3).
* C_fast ~200 fF: holds vfast against RO1's edges (one ring, about 10 fC an edge); vfast ripple
* 14 mV p-p at ss, -20 C, the reference that vres is held to.
XCF vfast vss cap_cmim w=11.6u l=11.6u m=1
* C_slow ~0.4 pF (four times the first cut's 0.1 pF), sized against RO2's edge charge (about 80 fC
* an edge, eight rings): vslow also has about 0.4 pF of its own (n-wells, the high nodes through
* their on PMOS), read from settle at ss, -20 C: 54 mV p-p with 0.1 pF, 27 mV with 0.6 pF, 19 mV
* with 1.0 pF. Target: one edge moves vslow by no more than ~33 mV p-p (0.6 of the first cut's).
* Not larger: the loop's start slows with it. At ss, -20 C the core bench (whose .ic leaves RO2 at
* its metastable point) settled at 1.2 us with 0.1 pF, 1.35 with 0.4, 1.7 with 0.62 and 1.8 with
* 1.16 pF, and it reads f_slow from 1.5 us; with 1.16 pF settle from the overdriven start went
* through the escape (2.2 us against 0.6).
XCS vslow vss cap_cmim w=12.4u l=21.5u m=1
* C_vres ~130 fF: with R1 (13.4 kohm) and vres's own ~45 fF a pole near 65 MHz against RO2's
* supply ripple at 5 f_slow (160 MHz at ss, -20 C), so that vres's ripple comes down to vfast's
* (about 14 mV p-p) and the amplifier's weak-inversion pair sees equal ripple to rectify (K3).
* Not larger: the loop takes vres - vfast, a small difference of two large impedances, so a lag
* on vres alone comes out about three times larger in the loop's phase: at ff 0.2 pF cost 10 deg
* of phase margin (47 deg), 0.1 pF about 5 (53 deg). The first cut had none: vres 45 mV p-p.
XCV vres vss cap_cmim w=9.2u l=9.2u m=1
* C_pg ~200 fF to VDD, as before: with the amplifier's output it sets PG's pole, and it holds PG
* against VDD's steps.
XCPG vdd pg cap_cmim w=11.5u l=11.5u m=1
* Estimated wire loads for the schematic-level benches (the drawn core's extraction replaces them;
* the LVS schematic build/core/ts_core.spice is this file without them, see the Makefile): the
* extraction of the drawn core (layout/ts_core.tcl; each net's C lines summed, couplings to the
* other ring nodes included) gives 46 to 51 fF on each of RO2's tied nodes (M4 row ties and M5
* verticals over the 3 x 3 array, with the vss shield over row 2 and the ring round RO1) and about
* 4 fF on RO1's local nodes (9 fF on f1 with its exit on TopMetal1).
* Lumped to vss they are optimistic: benches/core.sp at tt gave f_slow 54.1 MHz on this schematic
* against 44.6 MHz on the extraction (couplings between ring nodes that switch in opposite
* directions, and the drawn junctions). Sign off on the extraction.
CW2a f2 vss 46f
CW2b b2 vss 50f
CW2c b3 vss 47f
CW2d b4 vss 51f
CW2e b5 vss 49f
CW1a f1 vss 9f
CW1b a2 vss 4f
CW1c a3 vss 4f
CW1d a4 vss 4f
CW1e a5 vss 4f
.ends ts_core
