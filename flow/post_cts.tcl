# ============================================================================
# post_cts.tcl  timing repair against the built clock tree
# ============================================================================

# The port budgets follow the tree's mean arrival, so the SDC is read again
# here and the loads it sets are estimated once more before repair.
set ::clock_tree_built 1
source $::env(SLICE_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
