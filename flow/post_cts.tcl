#=============================================================================
# post_cts.tcl   timing repair at both corners after the clock tree
#=============================================================================

set ::clock_tree_built 1
source $::env(RR_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
