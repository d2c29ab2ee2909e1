# After the clock tree of gannet_sar (ORFS POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1):
# the SDC sourced again with the tree built, so that the clock is propagated through the
# tree and the two clock gates, then setup and hold repair at both corners and legalisation.
# ORFS has unset SDC_FILE by this step; the flow's configuration passes it as GANNET_SDC.
set ::clock_tree_built 1
source $::env(GANNET_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
