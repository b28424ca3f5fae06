# Timing repair after the clock tree

# read the constraints with the tree built
set ::clock_tree_built 1
read_sdc $::env(REFOSC_SDC)
estimate_parasitics -placement

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
