# Drawing ts_bias

**Floorplan** (layout/ts_bias.tcl, 36.9 x 38.6 um): six rows, bottom to top N4 (MSD2, MENS MVD MND),
N1 (D R2 R2 R2 R2 R1 R2 R2 R2 R2 D, 4/1 units at 2.2 um), N2 (D MNO1..MNO5 MNK D at N1's pitch and
orientation, then MCAS MCB1 MCB2), N3 (MSD1, MSEN MST MKD MIN), P2 (MSP/MSO on one diffusion,
MPC2 MPC MIP MSU MPU MSK) and P1 (one diffusion of ten 1/2 fingers: D MPO1 MP1 MP2 MPO2 D, each
device two fingers about its own drain). RR: five 0.5 x 26 um rppd segments at 1.25 um, a
shorted dummy at each end, right of N1..N3. Gates rise and sources/drains fall on Metal2 to Metal3
lanes in the channels; nets in several channels join on Metal4 risers. A vss or vdd tie strip in
every channel; ports on Metal3 (ib ibv ibs ibk en) and Metal1 spines (vdd vss) at the left edge.

**Figures** (`signoff run signoff/ts_bias.toml`, 2026-12-24 14:30 UTC, on 3e37ddc): SIGNOFF PASS;
ts_bias.area_um2 = 1423.5, ts_bias.wiring_fF = 137.4; started 1 at all six points; start time
0.093/0.145 (tt -20/85 C), 0.393/0.332 (ss), 0.032/0.087 us (ff), limit 1 us.

**Schematic against extracted**: `signoff sim signoff/bobtherm.toml bias_start --corner tt,ss,ff
--samples 0 -j 2 --at temp=-20,85` and `--corner tt --samples 30 -j 2`, schematic at 198d73a
(13:38 UTC), extracted at 3e37ddc (14:11 UTC), 2026-12-24.

| point | t_start_us sch / ext | started | ib_ua sch / ext | i_vdd_ua sch / ext |
|---|---|---|---|---|
| tt -20 C | 0.038 / 0.093 | 1 / 1 | 0.854 / 0.844 | 4.96 / 4.88 |
| tt 85 C | 0.099 / 0.145 | 1 / 1 | 1.182 / 1.168 | 6.51 / 6.40 |
| ss -20 C | 0.208 / 0.393 | 1 / 1 | 0.747 / 0.739 | 3.80 / 3.74 |
| ss 85 C | 0.184 / 0.332 | 1 / 1 | 1.040 / 1.030 | 5.31 / 5.23 |
| ff -20 C | 0.014 / 0.032 | 1 / 1 | 0.980 / 0.966 | 6.72 / 6.61 |
| ff 85 C | 0.067 / 0.087 | 1 / 1 | 1.350 / 1.330 | 8.12 / 7.97 |
| tt, 30 samples | max 0.097 / 0.147 | 30 / 30 | sigma 0.036 / 0.042 | max 5.92 / 5.99 (limit 8) |

Every row still meets its limit. ib is 1 to 1.5 % lower extracted: RR's four inner joints add eight
heads (about 70 ohm each, the model's rzspec / w), +0.8 %; the rest is P1's 1 um fingers.

**Failures met in drawing**
1. EXTB.b (EXTBlock space 0.31 um) at a 1 um segment pitch: 1.25 um, five 26 um segments.
2. M1.d: the generators' column Metal1 on devices under 0.6 um wide is below 0.09 um2: lengthened.
3. V1.c, V1.c1, M2.c1 at my Via1 stubs over short gates: Metal1 now 0.26 um wide, Metal2 pad under.
4. M1.b: 0.005 um notch between resistor links (+-0.14 um) and the heads (+-0.145 um): +-0.145 um.
5. 26 um segments reached the PMOS rows' n-well: RR moved 1.2 um right (before any DRC).
6. Extracted start up to 4x slower (first cut: 0.150 against 0.038 us at tt -20 C, 0.495 against
   0.208 at ss -20 C): about 9 fF of wiring on kick, which MSK charges with a quarter of the start
   current (30 nA at ss), and its coupling to nb, np, en (kick's capacitors removed: 0.056 us at
   tt). Fix: risers 1.5 um apart, MSK over MST/MKD, N3 under the PMOS rows: 0.093 / 0.393 us.

**Ran**: `make all`; `signoff run signoff/ts_bias.toml` (full, PASS); the two `signoff sim` runs
above on schematic and extraction; ngspice by hand on copies of the extracted deck with chosen
nets' capacitors removed (item 6). **Not run**: the long whole-macro benches (settle, conv, wake,
tcurve, supply, loop, model, brownout, ramp), `signoff run signoff/bobtherm.toml`, CI's `.ci/run`.
