# constraints again with the tree built (propagated clock), then the repair that the flow skipped
set ::clock_tree_built 1
source $::env(VOUST_CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
