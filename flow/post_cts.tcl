# The port budgets count from the CLK port through the built tree, so the
# constraints are read again with propagated clocks before timing repair.
source $::env(OURIF_ROOT)/flow/keep_clock_gates.tcl
set ::clock_tree_built 1
source $::env(OURIF_SDC)
repair_timing_helper
detailed_placement
