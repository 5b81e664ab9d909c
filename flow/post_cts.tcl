# Timing repair on the built tree

# Read the SDC again, so that clocks are propagated from here on
set ::clock_tree_built 1
source $::env(TAHVEN_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
