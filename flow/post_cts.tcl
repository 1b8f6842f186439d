# ==============================================================================
# post_cts.tcl   Port budgets and timing repair after the clock tree
# ==============================================================================

# The SDC is read again once the tree exists, so that the port delays count
# from the mean clock arrival at the registers before timing is repaired.
set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
