# Port budgets count from the tree's mean arrival, so the SDC is read again
# once the tree is built, and timing is repaired against it here
# (SKIP_CTS_REPAIR_TIMING = 1). SDC_FILE is unset by now: COUNTER_SDC names it.
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
