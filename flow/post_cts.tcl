# Timing repair once the tree is built, with the constraints read again so that the APB budgets
# count from the tree. The flow no longer names its SDC here, so config.mk passes it as DLL_SDC.
set ::clock_tree_built 1
read_sdc $::env(DLL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
