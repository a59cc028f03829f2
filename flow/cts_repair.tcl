# ============================================================================
# cts_repair.tcl      Timing repair on the built clock tree
# ============================================================================

# The port delays follow the mean clock arrival, so the SDC is read again on
# the built tree before repair. The flow has dropped SDC_FILE by this step.
set ::clock_tree_built 1
source $::env(QD_SDC_FILE)

repair_timing_helper

detailed_placement
check_placement -verbose
