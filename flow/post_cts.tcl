# ==============================================================================
# post_cts.tcl  timing repair once the clock tree is built
# ==============================================================================

# constraints with propagated clocks
set ::clock_tree_built 1
source $::env(SELF_TEST_SDC)

# setup and hold repair
repair_timing_helper
detailed_placement
check_placement -verbose
