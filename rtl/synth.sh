#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
cell_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cell_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cell_spice=$cell_dir/spice/sg13g2_stdcell.spice
out=${1:-$root/build/rtl}
top=satdsm_sequencer

for file in "$liberty" "$cell_spice" "$root/rtl/$top.sv"; do
  [[ -f $file ]] || { echo "synth.sh: missing $file" >&2; exit 1; }
done
mkdir -p "$out"
rm -f "$out/$top.json" "$out/$top.v" "$out/$top.spice"

# Yosys's abc can hang with a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp TERM=${TERM:-xterm}
[[ $TERM == dumb ]] && export TERM=xterm

yosys -q -l "$out/synth.log" -p "
  read_liberty -lib $liberty
  read_slang $root/rtl/$top.sv --top $top
  hierarchy -check -top $top
  synth -top $top -flatten
  dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
  abc -liberty $liberty -dont_use sg13g2_dfrbp_2
  opt_clean -purge
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  insbuf -buf sg13g2_buf_1 A X
  check -assert
  tee -o $out/synth_stat.txt stat -liberty $liberty
  write_json $out/$top.json
  write_verilog -noattr -noexpr $out/$top.v
"

python3 "$root/rtl/netlist_spice.py" --top "$top" "$out/$top.json" "$cell_spice" "$out/$top.spice"
