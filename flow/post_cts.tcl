# After clock tree synthesis of icefall_sense_rx (POST_CTS_TCL; SKIP_CTS_REPAIR_TIMING = 1).
# The SDC's port delays count from the mean clock arrival at the registers; before the tree
# that is the ideal clock, so the SDC is read again now that the tree is built, and at_mean_arrival
# gives each port delay a -reference_pin at the register nearest the mean, at every corner.
# Then the repair that the flow skipped, and legalisation of what it inserted.
set ::clock_tree_built 1
source $::env(ICEFALL_RX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
