# Drawing ts_start

ts_start drawn in Magic from the kit's generators (layout/ts_start.tcl; signoff/ts_start.toml).
**Floorplan** (69.5 x 13.05 um): one strip, the vss rail and its substrate tie at the bottom, the NMOS
row, a channel of eight Metal3 tracks, the PMOS row in one n-well, the vdd rail and its n-well tie
at the top. Left: the detector, MPK/MPR as K R R K (four 2u/4u fingers, common centroid), MPA in
the same row and orientation, 2u/4u dummies at both ends; MS under them, MN0 and MN5 beside it.
Middle: MN5S, MTN, MPB, MTP, MPU. Right: the logic, one 2 um column a gate (PMOS over NMOS), then
MDF, MDR, MDS beside their ports vfast, vres, vslow at the right edge. The schematic's sizes are
kept, device for device. The inner net kick is labelled on its track.

**Figures** (`signoff run signoff/ts_start.toml`, 2026-12-24, SIGNOFF PASS): ts_start.area_um2 =
906.98, ts_start.wiring_fF = 83.1. Rows on the extraction (benches/start_detector.sp): release
0.429 / 0.451 / 0.411 V at tt / ss / ff (at most 0.49), re-arm 0.189 / 0.213 / 0.171 V (at least 0.15).

**Schematic against extraction**, bobtherm's detector rows (`signoff sim signoff/bobtherm.toml
detector --corner tt,ss,ff --samples 0`, and `--corner tt --samples 30`, each with and without
`--schematic`, 2026-12-24; only ts_start is extracted, ts_bias is its schematic):

| figure | limit | schematic tt / ss / ff | extracted tt / ss / ff |
|---|---|---|---|
| rel_max_v | <= 0.49 | 0.429 / 0.451 / 0.411 | 0.429 / 0.451 / 0.411 |
| arm_min_v | >= 0.15 | 0.193 / 0.217 / 0.175 | 0.189 / 0.213 / 0.171 |
| hyst_min_v | >= 0.1 | 0.144 / 0.144 / 0.140 | 0.146 / 0.146 / 0.144 |
| i_start_ua | <= 3 (tt) | 0.270 / 0.222 / 0.347 | 0.269 / 0.222 / 0.345 |
| rel_max_v, 30 samples tt | <= 0.49 | 0.413 to 0.445 (sigma 8.3 mV) | 0.411 to 0.445 (sigma 9.4 mV) |
| arm_min_v, 30 samples tt | >= 0.15 | 0.185 to 0.199 | 0.177 to 0.197 |
| hyst_min_v, 30 samples tt | | 0.138 to 0.154 | 0.138 to 0.156 |
| i_start_ua, 30 samples tt | <= 3 | 0.239 to 0.296 | 0.238 to 0.297 |

Every limit the schematic meets, the extraction meets; its re-arm reads 4 mV lower (cause not traced).

**Failures met in drawing**
1. `make` would stop on ts_start: layout/extblock.py exited 1 for a GDS with no rppd. Fix: it exits
   0 and still reports the count (a block that lost its resistors fails LVS).
2. LVS: vss lacked 8 NMOS and vdd 2 PMOS terminals. Cause: the rail straps began 0.3 um inside the
   diffusion, short of a 0.3 or 0.4 um device's contact. Fix: each strap starts at its contact's centre.
3. DRC M1.d (11 places): a narrow contact carrying only a Via1 is under Metal1's 0.09 um2. Fix: Metal1
   grown 0.35 um away from the gate side.
4. bobtherm kept simulating ts_start's schematic ("Schematic of ts_bias, ts_start") after its [[cell]]
   entry was added: the name stayed in cells.toml's [library] cells. Fix: removed from that list.

**Planted fault** kick_disconnected now edits layout/ts_start.tcl too (MTN's and MTP's drains on a
track of their own, off PG; DRC and LVS clean against the patched schematic); its build is `make
netlists layout`. Caught: quick_state 0 at tt, on the patched extraction (`signoff run
build/faultcheck/kick.toml --only faults`, a scratch copy of bobtherm.toml's quick bench, row and
fault alone, not committed, 2026-12-24). `signoff sim signoff/bobtherm.toml quick --corner tt`
on the clean extraction: ok = 1, fslow 45.32 MHz; its log lists xana.xo.xstart.kick.

**Not run**: settle, conv, wake, tcurve, supply, loop, model, brownout, ramp (the lead's);
`signoff run signoff/bobtherm.toml --only faults` as a whole (it would also run ro2_seven_rings's
model rows at three corners).
