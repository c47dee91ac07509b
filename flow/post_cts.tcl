# Timing repair after the clock tree

# Read the constraints again, so that the port budgets follow the built tree
set ::clock_tree_built 1
read_sdc $::env(VR_CAL_SDC)

# Repair setup and hold at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
