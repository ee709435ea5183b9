# Drawing ts_amp

The two-stage Miller amplifier (design/xschem/ts_amp.sch, sizes unchanged) drawn in Magic from the
kit's generators by layout/ts_amp.tcl; DRC, LVS, extraction and its rows in signoff/ts_amp.toml.

**Floorplan** (76.8 x 56.4 um; bottom to top). Row A, NMOS: M9 M10 side by side, MBNC, the ib
stacks MB2 MB1 M0 M5 M7 MRN together (each stack one two-finger device, M0 in the middle).
Row B, NMOS: dummy, M1/M2 as A B B A (two 10/4 fingers each), dummy; M9C M10C side by side; the
hold NMOS, then RZ: ten 11 um rppd segments and a dummy at each end, below CC.
Row C, PMOS: MBP MBP MBN, MBPC, M3C M4C side by side, M6, MRP, the hold PMOS. Row D,
PMOS: M3/M4 as A B A B A B between two dummies. Each row sits on its own tie rail (substrate tie
under vss, n-well tie under vdd) and has a channel above it: pins rise on Metal2 to one Metal3
track a net; Metal4 spines at the left join the channels and end at the top edge as the ports
inn inp ib hold out; vdd and vss are Metal1 at the left edge. CC (28 x 28 um) lies over the right
of rows C and D (its Metal5 plate is out).

**Figures** (`signoff run signoff/ts_amp.toml`, 2026-12-24, SIGNOFF PASS): ts_amp.area_um2 = 4329.9
(4927.2 with RZ as five 22 um segments beside the block, the first cut), ts_amp.wiring_fF = 455.9
(per net: o1 32 fF, out 54, inp 27, inn 24, z 8; largest couplings vbp-vdd 28 fF, f1-f2 12 fF,
neighbouring spines 10 to 18 fF). Row amp_dc_supply_current (ib from ts_bias): 9.48 uA at tt, 7.43 at ss, 12.44 at ff
(limit 15); stretch amp_dc_offset: -0.065, -0.015, -0.169 mV.

**Schematic against extracted**, signoff/bobtherm.toml's bench amp_offset, 2026-12-24. Schematic:
the commit before the cells.toml entry (ts_core extracted, ts_amp schematic); extracted: after it.
`signoff sim signoff/bobtherm.toml amp_offset --corner tt,ss,ff --samples 0 -j 2 --out build/sim-amp_offset`
and `... --corner tt --samples 30 -j 2 --out build/sim-amp_offset-mc` (before: `-before0`, `-before`).

| figure | schematic | extracted | limit |
|---|---|---|---|
| offset_mv tt / ss / ff | -0.064 / -0.002 / -0.174 | -0.065 / -0.002 / -0.176 | - |
| i_amp_ua tt / ss / ff (ib 1 uA) | 9.480 / 9.836 / 9.245 | 9.480 / 9.835 / 9.245 | 15 (tt) |
| offset 3 sigma, 30 samples, tt | -2.71 / +2.50 mV (sigma 0.869) | -2.21 / +2.56 mV (sigma 0.796) | stretch |
| i_amp_ua worst of 30, tt | 10.20 | 10.05 | 15 |

The 30 draws move with the device list: the first cut (RZ in five segments, same transistors)
gave sigma 0.559 mV, this one 0.796; a sigma read from 30 samples is itself uncertain by about
13 %. The drawn units are separate instances, where the schematic's m=3 and m=2 share one draw.
No extracted figure misses a limit, so nothing was mended for it.

**Failures met in drawing**
1. LVS: M5's two stacks had separate inner nodes (only one of its two m5m columns was on the
   track). Fix: both columns to the m5m track.
2. DRC M1.d / M2.d: the contacts of the 0.15 to 0.5 um wide devices are under the minimum areas.
   Fix: Metal1 and Metal2 grown downwards on every column, over the poly end only (col_fill).
3. DRC V2.c1: the Metal2 risers ended 0.035 um past their Via2. Fix: 0.065 um (the endcap).
4. DRC M1.b: at 0.15 um wide (MB2) the generator's full-length gate contact comes 0.15 um from
   the columns' Metal1. Fix: gate contacts over half the gate length (polycov 50) on the stacks.
5. Area: RZ as five 22 um segments stood beside the block and made it 10 um wider (4927 um2).
   Fix: ten 11 um segments in row B below CC (4330 um2), at 2 % more RZ from the heads.
6. Bench: amp_dc under ts_amp.toml lacked ring5 (ts_core comes from design/ts_core.spice there,
   not from the drawn core). Fix: the deck includes build/xschem/ring5.spice.

**Ran**: make all; signoff extract and signoff run on signoff/ts_amp.toml (SIGNOFF PASS); signoff
sim of amp_dc (schematic, tt/ss/ff) and of amp_offset (above). **Not run**: the whole-macro benches
(settle, conv, wake, tcurve, supply, loop, model, brownout, ramp) and signoff run of bobtherm.toml:
the lead runs them. The loop's phase margin on the extraction is not known here (CC over rows C
and D, RZ's eighteen extra heads add about 2 %, 1.3 kohm, to its 57 kohm).
