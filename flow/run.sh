#!/usr/bin/env bash
# Controller through the stock OpenROAD flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:?usage: flow/run.sh WORK_FOLDER}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

: "${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/calibration_logic/base"

# Run synthesis to the final layout
echo "flow: running the stock flow in $work"
make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }

# Judge each corner with only its own Liberty loaded
for corner in slow fast; do
  case $corner in
    slow) liberty="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) liberty="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  echo "flow: timing at the $corner corner"
  CORNER="$corner" LIBERTY="$liberty" PLATFORM_DIR="$platform" \
    ODB="$results/6_final.odb" SDC="$root/flow/constraint.sdc" \
    openroad -exit -no_init "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
    || { tail -n 40 "$work/slack_$corner.log" >&2; exit 1; }
done
