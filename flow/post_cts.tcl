# Timing repair once the clock tree is built, on the propagated clock

set ::clock_tree_built 1
source $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
