# The port delays count from the mean clock arrival, which is known only now.
set ::clock_tree_built 1
source $::env(ENGINE_SDC)
repair_timing_helper
detailed_placement
