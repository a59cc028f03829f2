# ============================================================================
# power.tcl      Power of the routed block at the typical corner
# ============================================================================

# Inputs toggle 0.1 times per cycle of fdiv, the faster clock, with a duty
# of 0.5 (OpenSTA's default, stated outright), and both clocks toggle every
# cycle. The flops and gates take the activity propagated from these.
foreach library $::env(TYP_LIB_FILES) {
    read_liberty $library
}
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set input_activity 0.1
set input_duty     0.5
set_power_activity -input -activity $input_activity -duty $input_duty

# The report names the activity that it assumes on its first line.
set report [open $::env(REPORTS_DIR)/6_power_typ.rpt w]
puts $report "Activity: inputs $input_activity toggles per fdiv cycle at duty $input_duty, clock inputs every cycle, propagated"
close $report
report_power -digits 4 >> $::env(REPORTS_DIR)/6_power_typ.rpt
