#!/usr/bin/env bash
# laoris_cal through the stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2, config.mk here)
# into build/flow/, from the RTL as it is now; then flow/report.tcl at the slow and the fast corner.
# Leaves, in build/flow/: the ORFS tree (logs/ objects/ reports/ results/), and check/ with
#   drc.rpt                 the detailed router's violations (a copy of its last report)
#   slack_CORNER.txt        worst setup and hold slack, 5 % derate
#   setup_CORNER.rpt, hold_CORNER.rpt, check_setup_CORNER.rpt
# and laoris_cal_layout.png, the routed block (KLayout, from the final GDS).
# Timing reads the flow's own parasitics, 6_final.spef (OpenRCX on the routed block, the platform's
# rules), for both corners.
# Usage: flow/run.sh   (from anywhere; NUM_CORES=2 unless set). One run at a time per tree.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set (the ORFS flow folder)}"
cores=${NUM_CORES:-2}

# Every run starts afresh from the RTL as it is now: the ORFS make goes by time stamps, which an edit of
# this folder's files does not reach, and nothing of an older run may answer for this one.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/check" \
  "$work/laoris_cal_layout.png"
mkdir -p "$work/check"
cd "$work"   # ORFS and OpenRCX write some files into the working folder
make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" LAORIS_ROOT="$root" \
  WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$cores"

final=$work/results/ihp-sg13g2/laoris_cal/base
reports=$work/reports/ihp-sg13g2/laoris_cal/base
cp "$reports/5_route_drc.rpt" "$work/check/drc.rpt"
for corner in slow fast; do
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LAORIS_CORNER=$corner LAORIS_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/$lib" \
  LAORIS_ODB="$final/6_final.odb" LAORIS_SPEF="$final/6_final.spef" \
  LAORIS_SDC="$root/flow/constraint.sdc" LAORIS_OUT="$work/check" \
    openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/report.tcl" \
    > "$work/check/report_$corner.log" 2>&1 \
    || { echo "run.sh: the $corner report failed, see $work/check/report_$corner.log" >&2; exit 1; }
done

"${PYTHON_EXE:-python3}" "$root/flow/layout_png.py" "$final/6_final.gds" \
  "$FLOW_HOME/platforms/ihp-sg13g2/sg13g2.lyp" "$work/laoris_cal_layout.png" 600
echo "run.sh: done; results in $work/check"
