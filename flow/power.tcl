# ============================================================================
# power.tcl      Power of the routed block at the typical corner
# ============================================================================

# Two reports: one with the activity of the routed netlist's lock run
# (lock_tb.sv), which the power row takes, and one with OpenSTA's default
# guess, inputs toggling 0.1 times per cycle of fdiv (the faster clock) at a
# duty of 0.5, both clocks every cycle, and the flops and gates taking the
# activity propagated from these. Each report names its activity on its
# first line.
foreach library $::env(TYP_LIB_FILES) {
    read_liberty $library
}
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

proc write_power {name activity} {
    set path $::env(REPORTS_DIR)/$name
    set report [open $path w]
    puts $report "Activity: $activity"
    close $report
    report_power -digits 4 >> $path
}

# default guess
set input_activity 0.1
set input_duty     0.5
set_power_activity -input -activity $input_activity -duty $input_duty
write_power 6_power_typ_default.rpt \
    "inputs $input_activity toggles per fdiv cycle at duty $input_duty, clock inputs every cycle, propagated"

# lock run
read_vcd -scope lock_tb/dut $::env(LOCK_VCD)
write_power 6_power_typ.rpt "lock run of the routed netlist, 1024 clk_ctrl cycles in lock (flow/lock_tb.sv)"
report_activity_annotation >> $::env(REPORTS_DIR)/6_power_typ.rpt
