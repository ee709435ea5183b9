# Drawing ts_start

Drawn in Magic from the kit's generators (layout/ts_start.tcl); checked by signoff/ts_start.toml.

**Floorplan** (63.3 x 12.25 um): one strip, vss rail and substrate tie at the bottom, the NMOS row, a
channel of eight Metal3 tracks, the PMOS row in one n-well, vdd rail and n-well tie at the top.
Left: the detector, MPK/MPR as K R R K (four 2u/4u fingers), MPA in the same row and orientation,
2u/4u dummies at both ends; MS under them, MN0 and MN5 beside it (MN5 reaches under the vss rail,
which crosses it on Metal2). Middle: MN5S, MTN, MPB, MTP, MPU; MDF, MDR, MDS under the right dummy
with vfast, vres, vslow at the bottom edge. Right: the logic, a 2 um column a gate. Sizes are the
schematic's, device for device; the inner net kick is labelled on its track.

**Figures** (`signoff run signoff/ts_start.toml` on 8056adc, 2026-12-24, SIGNOFF PASS): area_um2 =
775.4, wiring_fF = 77.0. Rows on the extraction (benches/start_detector.sp): release 0.429 / 0.451 /
0.411 V at tt / ss / ff (at most 0.49), re-arm 0.189 / 0.213 / 0.171 V (at least 0.15).

**Schematic against extraction** (`signoff sim signoff/bobtherm.toml detector --corner tt,ss,ff
--samples 0 -j 2`, then `--corner tt --samples 30`, with `--schematic` and on 8056adc, 2026-12-24;
ts_bias is its schematic in both; the samples draw differently on the two netlists):

| figure | limit | schematic tt / ss / ff | extracted tt / ss / ff |
|---|---|---|---|
| rel_max_v | <= 0.49 | 0.429 / 0.451 / 0.411 | 0.429 / 0.451 / 0.411 |
| arm_min_v | >= 0.15 | 0.193 / 0.217 / 0.175 | 0.189 / 0.213 / 0.171 |
| hyst_min_v | >= 0.1 | 0.144 / 0.144 / 0.140 | 0.146 / 0.146 / 0.144 |
| i_start_ua | <= 3 (tt) | 0.270 / 0.222 / 0.347 | 0.269 / 0.222 / 0.345 |
| rel_max_v, 30 samples tt | <= 0.49 | 0.413 to 0.445 (sigma 8.3 mV) | 0.413 to 0.447 (sigma 8.8 mV) |
| arm_min_v, 30 samples tt | >= 0.15 | 0.185 to 0.199 | 0.183 to 0.199 |
| hyst_min_v, 30 samples tt | >= 0.1 | 0.138 to 0.154 | 0.140 to 0.154 |
| i_start_ua, 30 samples tt | <= 3 | 0.239 to 0.296 | 0.238 to 0.295 |

No limit met by the schematic is missed by the extraction; its re-arm reads 4 mV lower.

**Failures met** (cause; fix)
1. make stopped: layout/extblock.py exited 1 on a GDS with no rppd; it exits 0.
2. LVS, 10 terminals off the rails: straps began short of a 0.3/0.4 um contact; they start at its centre.
3. DRC M1.d (11): a narrow contact with only a Via1 is under 0.09 um2; Metal1 grown 0.35 um off the gate.
4. bobtherm simulated ts_start's schematic: the name stayed in cells.toml's [library] cells; removed.
5. MN5 as two 1.2u fingers gave i_kick_ua 1.84 against 2.04 at tt; one 2.4u finger again (775 um2, not 750).

**Fault** kick_disconnected now edits layout/ts_start.tcl too (MTN's and MTP's drains joined on
Metal4, off PG; DRC and LVS clean against the patched schematic); build `make netlists layout`.
Caught: quick_state 0 at tt on the patched extraction (`signoff run build/faultcheck/kick.toml
--only faults`: a scratch copy of bobtherm.toml's quick bench, row and fault alone, uncommitted).
`signoff sim signoff/bobtherm.toml quick --corner tt` on the clean extraction: ok = 1 (as on the
schematics); its log lists xana.xo.xstart.kick.

**Not run**: settle, conv, wake, tcurve, supply, loop, model, brownout, ramp; bobtherm's whole
`--only faults` (it would run ro2_seven_rings's model rows at three corners too).
