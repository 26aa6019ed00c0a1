#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
cell_models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=${SIGNOFF_DIR:-$root/build}/sequencer
mkdir -p "$work"

fail() {
  echo "bench.sh: $*" >&2
  exit 1
}

for file in "$cell_models/sg13g2_udp.v" "$cell_models/sg13g2_stdcell.v"; do
  [[ -f $file ]] || fail "missing $file"
done

# Runs the testbench on one view of the sequencer and leaves its log in $work/NAME.log. A second
# run of each view powers up in power-down.
simulate() {
  local name=$1
  shift
  local start
  for start in 0 1; do
    local run=$name
    (( start )) && run=${name}_pd_start
    # The kit models draw "sorry" notes from Icarus about timing paths that zero-delay runs never use.
    iverilog -g2012 -s tb_satdsm_sequencer -P tb_satdsm_sequencer.START_IN_PD=$start -o "$work/$run.vvp" \
      "$cell_models/sg13g2_udp.v" "$cell_models/sg13g2_stdcell.v" \
      model/satdsm_model.sv "$@" rtl/tb_satdsm_sequencer.sv \
      >"$work/$run.compile.log" 2>&1 || fail "iverilog failed on run $run, see $work/$run.compile.log"
    vvp -n "$work/$run.vvp" >"$work/$run.log" 2>&1 || fail "vvp failed on run $run, see $work/$run.log"
    grep -q '^RESULT checks ' "$work/$run.log" || fail "no results in $work/$run.log"
  done
}

# RTL
simulate rtl rtl/satdsm_sequencer.sv

# GATE LEVEL
# The Yosys netlist of kit cells runs the same testbench, so the reset test also covers the
# cells' own start-up state.
bash rtl/synth.sh "$work/synth" >"$work/synth.out" 2>&1 || fail "synthesis failed, see $work/synth.out"
simulate gate "$work/synth/satdsm_sequencer.v"

# SUMMARY
runs=(rtl rtl_pd_start gate gate_pd_start)
for figure in failures checks unknown_outputs; do
  total=0
  for name in "${runs[@]}"; do
    value=$(awk -v key="$figure" '$1 == "RESULT" && $2 == key { print $3 }' "$work/$name.log")
    [[ $value =~ ^[0-9]+$ ]] || fail "figure $figure unreadable in $work/$name.log"
    total=$((total + value))
  done
  echo "$figure = $total"
done
for name in "${runs[@]}"; do
  grep -h '^FAIL' "$work/$name.log" | sed "s/^/$name: /" >&2 || true
done
