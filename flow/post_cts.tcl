# Timing repair on the built tree

# The SDC is read again so that its port budgets count from the tree's mean clock arrival.
set ::clock_tree_built 1
source $::env(KHOMET_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
