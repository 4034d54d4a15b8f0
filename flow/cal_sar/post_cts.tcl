# TIMING AFTER THE TREE
# The SDC is read again so that the port delays count from the built tree's mean arrival.
set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)
repair_timing_helper
detailed_placement
