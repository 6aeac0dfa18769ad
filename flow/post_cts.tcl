# port delays count from the built tree's mean arrival
set ::clock_tree_built 1
source $::env(BIST_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
