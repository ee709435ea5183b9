# Drawing ts_core: RO1's wiring apart from RO2's (design review K4, N2)

**Coupled** (Magic, side halo 8 um; 9f7271d): RO1's Metal5 exits (f1 x 16.0, vfast x 18.3) over
row 2's six Metal4 ties, about 1.0 fF; RO1's own wires, n-well and rail against the n-wells, vslow
rails and node wires of the rings round it, 2 to 8 um away across the gaps, about 0.9 fF.
**Changed** (layout/ts_core.tcl; devices, sizes, outline kept): the exits rise on Metal5 inside
RO1 only, to TopVia1 in the row 1/2 gap (y 25.6), and cross row 2 on TopMetal1 (f1 x 14.5, vfast
18.3; vfast back to Metal4 at y 40.1, f1's port label on TopMetal1 at (14.5, 39.6)) over a vss
Metal5 shield x 5..28, y 26.7..39 (8.6 um past each exit); a vss ring round RO1, 0.4 um, Metal1
to Metal4 (Metal5 at sides and bottom). core_tie_open.patch: hunk header moved to line 191.
**Sums** RO1 (f1 a2..a5 vfast) to RO2 (f2 b2..b5 vslow) without vfast-vslow: 1.845 fF before,
0.052 after (largest f1-vslow 0.0094, others < 0.005); vfast-vslow 1.258 -> 0.602 fF. Steps:
exits on TopMetal1, 9.6 um shield 1.114; + ring Metal1-4 0.236; + Metal5 ring, shield 11.6..25
0.160; shield 5..28 0.052. Cost: RO2's nodes 43.3-48.4 -> 46.1-50.5 fF, f1 6.2 -> 9.3 fF.
**Figures** (2026-12-24, 15:04-15:31 UTC; settle p-p = 8-period f_slow, last 0.5 us of 3.5 us):
- `make layout; signoff run signoff/core.toml`: SIGNOFF PASS (DRC, LVS, pex, core_fslow, fault
  core_tie_open caught by LVS); area_um2 4168.6 (unchanged), wiring_fF 253.0.
- `signoff sim signoff/bobtherm.toml settle --corner ss --at temp=-20 --at start=1 --samples 0
  --out build/sim-settle`: settle_us 1.017 (was 999), fslow_mhz 31.414, p-p 0.0024 % (was 0.12).
- same, `--at start=0,2 -j 2`: settle_us 1.460 / 1.953, fslow_mhz 31.415 / 31.415.
- same, `--corner tt,ff --at temp=-20,85 --at start=1 -j 3`: settle_us tt 0.755 / 0.705, ff
  0.614 / 0.560; fslow_mhz 37.900 / 53.327, 46.438 / 64.562; p-p 0.003 to 0.008 %.
- `signoff sim signoff/core.toml core --corner tt,ss,ff -j 3`: f_slow 44.727 / 31.627 / 64.916
  MHz; on 9f7271d 45.331 / 32.061 / 65.759 (-1.3 / -1.4 / -1.3 %, the shield's and ring's C).
**Failures met**
1. Exits on TopMetal1 over a narrow shield left 1.11 fF. Cause: the rest was RO1's own wiring seen
   across the gaps within the 8 um halo, not the exits. Fix: the vss ring round RO1.
2. Shield 11.6..25 left f1-vslow 0.06 fF. Cause: TopMetal1's fringe past the shield's edges onto
   row 2's side cells. Fix: shield 8.6 um past each exit (a full-row one: +5 fF a node, same sum).
**Not run**: settle at sf/fs, settle_mismatch_time, make pulling, bobtherm's whole sign-off.
