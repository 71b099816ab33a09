# Constraints again with the built trees, then setup and hold repair at both corners
set ::clock_tree_built 1
read_sdc $::env(GOPAR_FLOW)/constraint.sdc
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
