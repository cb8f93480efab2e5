# ------------------------------------------------------------------------------------------------
# post_cts.tcl: timing repair with the built tree
# ------------------------------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(CHALBIT_SDC)
repair_timing_helper
detailed_placement
