# ---------------------------------------------------------------------------
# post_cts.tcl : timing repair against the built clock tree
# ---------------------------------------------------------------------------

# The stock repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING), so
# the constraints are read again with propagated clocks before repairing.
set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
