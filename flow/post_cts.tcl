# the stock repair after the tree still sees ideal clocks, so repair here with the tree's latencies
set ::clock_tree_built 1
source $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
