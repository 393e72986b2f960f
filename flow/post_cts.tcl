# Port budgets against the built tree
# The SDC is read again once the tree is built, so that its ports count from the registers' mean
# clock arrival, and only then is timing repaired (the stock repair is skipped in CTS).
set ::clock_tree_built 1
source $::env(COPRAIL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
