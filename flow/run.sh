#!/usr/bin/env bash
# dll_ctrl through the stock OpenROAD flow, then slow and fast timing of the routed design
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
design=ihp-sg13g2/dll_ctrl/base

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done

# Yosys's abc can hang under a long TMPDIR
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work/timing"

# Flow
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# Timing, one corner a session
results=$work/results/$design
platform=$FLOW_HOME/platforms/ihp-sg13g2
for corner in slow fast; do
  case $corner in
    slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib; rc_factor=1.11 ;;
    fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib; rc_factor=0.89 ;;
  esac
  if ! TIMING_RESULTS=$results TIMING_CORNER=$corner TIMING_LIBERTY=$platform/lib/$liberty \
      TIMING_RC_FACTOR=$rc_factor TIMING_RC_RULES=$platform/rcx_patterns.rules \
      TIMING_OUTPUT=$work/timing \
      openroad -no_splash -threads 1 -exit flow/timing.tcl > "$work/timing/$corner.log" 2>&1; then
    tail -n 20 "$work/timing/$corner.log" >&2
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

# Figures
python3 flow/figures.py \
  --drc-report "$work/reports/$design/5_route_drc.rpt" \
  --route-metrics "$work/logs/$design/5_2_route.json" \
  --slack "slow=$work/timing/slow_slack.rpt" "fast=$work/timing/fast_slack.rpt" \
  --check-setup "$work/timing/slow_check_setup.rpt" "$work/timing/fast_check_setup.rpt"
