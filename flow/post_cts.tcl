# =============================================================================
# post_cts.tcl        timing repair after the clock tree
# =============================================================================

# The SDC is read again with the tree in place, and create_clock leaves the
# clock ideal, so it is propagated again before the repair.
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
