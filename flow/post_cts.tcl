# After clock tree synthesis (the flow's POST_CTS_TCL; SKIP_CTS_REPAIR_TIMING = 1): read the
# SDC again with the tree built, so that its port budgets count from the tree's mean arrival
# (at_mean_arrival), then repair setup and hold at both corners and legalise.
set ::clock_tree_built 1
source $::env(GAIN_SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
