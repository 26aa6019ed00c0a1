# The SDC is read again with the tree built, so that timing is repaired with the propagated
# clock that the final report uses.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
