# ============================================================================
# final_reports.tcl      Slack at each corner and cell usage
# ============================================================================

set report $::env(REPORTS_DIR)/6_corners.rpt
set file [open $report w]
close $file

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set file [open $report a]
        puts $file "\n=========================================================================="
        puts $file "$corner $check report_checks -path_delay $delay -format slack_only"
        puts $file "--------------------------------------------------------------------------"
        close $file
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
    }
}

report_cell_usage -file $::env(REPORTS_DIR)/6_cell_usage.rpt
