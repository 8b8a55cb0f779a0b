# After the clock tree: the SDC again, so that the port budgets count from the tree's mean arrival
# (at_mean_arrival), then timing repair at both corners and legalisation.
set ::clock_tree_built 1
source $::env(DQ_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
