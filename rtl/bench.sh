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

# Runs the testbench on one view of the sequencer and leaves its log in $work/NAME.log.
simulate() {
  local name=$1
  shift
  # The kit models draw "sorry" notes from Icarus about timing paths that zero-delay runs never use.
  iverilog -g2012 -s tb_satdsm_sequencer -o "$work/$name.vvp" \
    "$cell_models/sg13g2_udp.v" "$cell_models/sg13g2_stdcell.v" \
    model/satdsm_model.sv "$@" rtl/tb_satdsm_sequencer.sv \
    >"$work/$name.compile.log" 2>&1 || fail "iverilog failed on the $name view, see $work/$name.compile.log"
  vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1 || fail "vvp failed on the $name view, see $work/$name.log"
  grep -q '^RESULT checks ' "$work/$name.log" || fail "no results in $work/$name.log"
}

# RTL
simulate rtl rtl/satdsm_sequencer.sv

# GATE LEVEL
# The Yosys netlist of kit cells runs the same testbench, so the reset test also covers the
# cells' own start-up state.
bash rtl/synth.sh "$work/synth" >"$work/synth.out" 2>&1 || fail "synthesis failed, see $work/synth.out"
simulate gate "$work/synth/satdsm_sequencer.v"

# SUMMARY
for figure in failures checks unknown_outputs; do
  total=0
  for name in rtl gate; do
    value=$(awk -v key="$figure" '$1 == "RESULT" && $2 == key { print $3 }' "$work/$name.log")
    [[ $value =~ ^[0-9]+$ ]] || fail "figure $figure unreadable in $work/$name.log"
    total=$((total + value))
  done
  echo "$figure = $total"
done
grep -h '^FAIL' "$work/rtl.log" "$work/gate.log" >&2 || true
