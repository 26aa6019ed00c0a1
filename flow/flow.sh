#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
work=${SIGNOFF_DIR:-$root/build}/flow
design=satdsm_sequencer
platform=ihp-sg13g2

fail() {
  echo "flow.sh: $*" >&2
  exit 1
}

rm -rf "$work"
mkdir -p "$work"
export PROJECT_ROOT=$root WORK_HOME=$work NUM_CORES=${NUM_CORES:-1}
export TMPDIR=/tmp TERM=xterm

# ROUTE
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" finish >"$work/make.log" 2>&1 ||
  fail "the flow stopped, see $work/make.log"

results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [[ -f $file ]] || fail "missing $file"
done

# SLACK
export FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef
export SEQUENCER_SDC=$root/flow/$design.sdc CORNERS="slow fast"
export SLOW_LIB_FILES=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
openroad -no_init -no_splash -exit -threads 1 "$root/flow/report_slack.tcl" >"$work/slack.log" 2>&1 ||
  fail "timing failed, see $work/slack.log"

# VIOLATIONS
violations=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"])
PYTHON
) || fail "no violation count in $logs/5_2_route.json"

setup=$(awk '$1 == "RESULT" && $2 == "setup_slack_ns" { print $3 }' "$work/slack.log")
hold=$(awk '$1 == "RESULT" && $2 == "hold_slack_ns" { print $3 }' "$work/slack.log")
number='^-?[0-9]+(\.[0-9]+)?$'
[[ $setup =~ $number && $hold =~ $number ]] || fail "slack unreadable in $work/slack.log"
[[ $violations =~ ^[0-9]+$ ]] || fail "violation count unreadable: $violations"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
