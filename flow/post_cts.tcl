# =============================================================================
# post_cts.tcl        timing repair after the clock tree
# =============================================================================

# The port budgets count from the tree's mean arrival, so the SDC is read
# again once the tree exists.
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
repair_timing_helper
detailed_placement
