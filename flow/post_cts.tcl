# ============================================================================
# post_cts.tcl   port budgets and timing repair on the built tree
# ============================================================================
# The stock step repairs before the budgets have moved to the tree, so
# SKIP_CTS_REPAIR_TIMING is set and the repair runs here instead.
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
