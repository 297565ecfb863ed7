# laoris_cal: after the clock tree (ORFS's POST_CTS_TCL). The port budgets of constraint.sdc count from
# the tree's mean arrival, so the SDC is read again now that the tree exists, and the timing repair
# that flow/config.mk skips inside CTS (SKIP_CTS_REPAIR_TIMING) runs here against it.
set ::clock_tree_built 1
source $::env(LAORIS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
