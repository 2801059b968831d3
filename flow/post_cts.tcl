# The stock CTS step times with the pre-tree budgets, so the SDC is read again
# against the built tree before the repair.
set ::clock_tree_built 1
source $::env(SAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
