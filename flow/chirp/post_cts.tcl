# The SDC is read again once the tree exists, so that port budgets count
# from the registers' mean clock arrival before timing is repaired.
set ::clock_tree_built 1
source $::env(CHIRP_SDC)
repair_timing_helper
detailed_placement
