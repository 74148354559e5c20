# After clock-tree synthesis (SKIP_CTS_REPAIR_TIMING = 1): the port budgets are set again from the
# built tree's mean arrival (the SDC sources /opt/signoff/sdc.tcl), then setup and hold are
# repaired at both corners and the placement legalised. SDC_FILE is unset by this step, so the
# SDC comes in under its own name, DUNSAR_SDC.
set ::clock_tree_built 1
source $::env(DUNSAR_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
