# Timing repair on the built tree, with the port budgets measured on it
set ::clock_tree_built 1
source $::env(PUDIX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
