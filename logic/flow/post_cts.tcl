# =============================================================================
# post_cts.tcl    timing repair after the clock tree, both corners
# =============================================================================

set ::clock_tree_built 1
source $::env(STROBE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
