# Port budgets on the built tree

# reread the constraints against the tree, then repair as the stock CTS step would
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
repair_timing_helper
detailed_placement
