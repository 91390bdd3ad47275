# Timing repair after the clock tree

# Read the constraints again with the tree built; SDC_FILE is unset by now
set ::clock_tree_built 1
source $::env(ONELAC_SDC)
repair_timing_helper
detailed_placement
