# After the clock tree: time with propagated clocks, repair, legalise.
set ::clock_tree_built 1
source $::env(GOAVA_SDC)
repair_timing_helper
detailed_placement
