#!/usr/bin/env bash
# bobtherm_ctrl through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2,
# sg13g2_stdcell), then each library corner timed alone. The bench `flow` (signoff/bobtherm.toml).
#
#   flow/run.sh        prints exactly: slack_slow_ns, slack_fast_ns, drc_count, leakage_nw,
#                      leakage_typ_nw
#
# Steps: `make finish` of $FLOW_HOME/Makefile with flow/config.mk (rtl/bobtherm_ctrl.sv as it
# stands, NREF = 1000, NSETTLE = 250; CORNERS = slow fast; flow/constraint.sdc), every output
# under build/flow (WORK_HOME, emptied first: no result of an earlier run is reused). Then
# flow/sta.tcl in openroad once for each library, that library alone: the routed 6_final.odb, the
# flow's OpenRCX extraction (6_final.spef: the platform's one set of rules, so one RC corner for
# both libraries; no max-RC or min-RC extraction), the committed SDC with its 5 % derate early and
# late; worst setup and hold slack (recovery and removal included), the constraint check,
# Liberty's slew, capacitance and fanout violators, and the power, whose leakage the slow library
# (1.08 V, 125 C) gives; then the typical library alone for its leakage (1.2 V, 25 C: the macro's
# standby current at the typical corner is the analog's power-down current plus this). Then flow/report.py reads the two reports and the detailed router's log;
# a warning, a constraint complaint or an electrical violator in a report refuses the figures.
#   slow: sg13g2_stdcell_slow_1p08V_125C    fast: sg13g2_stdcell_fast_1p32V_m40C
#   typ:  sg13g2_stdcell_typ_1p20V_25C (leakage only; its slack is not a figure)
#
# Not run: the flow's `make lvs` fails as installed, so this script never calls it (signoff judges
# what it judges); nor the flow's KLayout DRC (`make drc`). The figure drc_count is the detailed
# router's own count.
#
# Exits non-zero, printing no figure, when a step fails or a report is missing or not understood.
# Run time on this machine (NUM_CORES = 2): 270 s wall for the controller with its trim arithmetic
# (1854 cells; `signoff sim` of the bench, 2026-12-23; 349 s in the CI run of 82c10c4, the machine
# shared); about 1.5 minutes before MATH (231 cells).
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=$ROOT/build/flow
DESIGN=ihp-sg13g2/bobtherm_ctrl/base

fail() { echo "flow: FAILED: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib
OPENROAD=$FLOW_HOME/../tools/install/OpenROAD/bin/openroad
[ -x "$OPENROAD" ] || OPENROAD=$(command -v openroad) || fail "no openroad"

rm -rf "$WORK"
mkdir -p "$WORK"
start=$(date +%s)

# The flow runs in WORK, so that nothing it writes lands in FLOW_HOME.
echo "flow: synthesis to routed GDS, log build/flow/flow.log" >&2
( cd "$WORK" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
    WORK_HOME="$WORK" BOBTHERM_ROOT="$ROOT" finish ) > "$WORK/flow.log" 2>&1 \
  || { tail -n 20 "$WORK/flow.log" >&2; fail "the stock flow stopped (build/flow/flow.log)"; }

RESULTS=$WORK/results/$DESIGN
for f in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$RESULTS/$f" ] || fail "the flow left no $f"
done

for corner in slow fast typ; do
  case $corner in
    slow) lib=$LIB/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$LIB/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ) lib=$LIB/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  echo "flow: timing at the $corner library alone" >&2
  STA_LIB=$lib STA_ODB=$RESULTS/6_final.odb STA_SPEF=$RESULTS/6_final.spef \
    STA_SDC=$ROOT/flow/constraint.sdc \
    "$OPENROAD" -exit -no_init -threads 2 "$ROOT/flow/sta.tcl" > "$WORK/sta_$corner.rpt" 2>&1 \
    || { tail -n 20 "$WORK/sta_$corner.rpt" >&2; fail "timing at $corner (build/flow/sta_$corner.rpt)"; }
done

echo "flow: done in $(( $(date +%s) - start )) s" >&2
python3 "$ROOT/flow/report.py" --slow "$WORK/sta_slow.rpt" --fast "$WORK/sta_fast.rpt" --typ "$WORK/sta_typ.rpt" \
  --route-log "$WORK/logs/$DESIGN/5_2_route.log" || fail "reports not understood"
