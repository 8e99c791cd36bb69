# The flow skips its own repair after the tree (SKIP_CTS_REPAIR_TIMING), so
# that the SDC is read again with the clock propagated before timing repair.
set ::clock_tree_built 1
source $::env(TSENSE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
