# Repair after clock tree synthesis

# Read the port budgets again against the built tree
set ::clock_tree_built 1
read_sdc $::env(KAVOS_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners, then legalize
repair_timing_helper
detailed_placement
check_placement -verbose
