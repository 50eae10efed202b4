# Timing repair with the built tree

# The SDC is read again with the tree built, so that the clock turns propagated and repair
# works from the tree's real latency. SDC_FILE is no longer set at this stage.
set ::clock_tree_built 1
source $::env(SAR_SDC)

repair_timing_helper
detailed_placement
