# the SDC again now that the tree is built, so that port budgets count from the mean clock arrival
set ::clock_tree_built 1
source $::env(LNA_CAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
