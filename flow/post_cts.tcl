# TIMING REPAIR ON THE BUILT TREE
set ::clock_tree_built 1
read_sdc $::env(NARIX_SDC)
estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
