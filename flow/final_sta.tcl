# one corner: CONTROL_LIB, CONTROL_ODB, CONTROL_SPEF and CONTROL_SDC from the environment
read_liberty $::env(CONTROL_LIB)
read_db $::env(CONTROL_ODB)
set ::clock_tree_built 1
source $::env(CONTROL_SDC)
read_spef $::env(CONTROL_SPEF)
set sta_recovery_removal_checks_enabled 1

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_design_area
