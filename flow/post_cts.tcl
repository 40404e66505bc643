# ============================================================================
# post_cts.tcl  --  port budgets and repair on the built tree
# ============================================================================

set ::clock_tree_built 1
source $::env(THOREL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
