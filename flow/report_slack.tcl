# SESSION
foreach corner $::env(CORNERS) {
  lappend corner_list $corner
}
define_corners {*}$corner_list
foreach corner $corner_list {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(FINAL_ODB)
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(FINAL_SPEF)

# SLACK
# Slack is in ns. Every path group counts, so recovery and clock-gating checks are judged with setup and hold.
proc worst {min_max} {
  set worst ""
  foreach corner $::corner_list {
    set slack [sta::worst_slack -$min_max -corner $corner]
    puts "corner $corner $min_max slack [format %.4f $slack] ns"
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  return $worst
}

set setup [worst max]
set hold [worst min]
foreach {name slack} [list setup $setup hold $hold] {
  if {abs($slack) > 1e6} {
    puts stderr "report_slack: no constrained $name path"
    exit 1
  }
}

# REPORTS
check_setup -verbose
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
report_check_types -violators

puts "RESULT setup_slack_ns [format %.4f $setup]"
puts "RESULT hold_slack_ns [format %.4f $hold]"
exit 0
