# the SDC again, now with the tree built, then the repair that the flow skipped
set ::clock_tree_built 1
source $::env(CONTROL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
