# ---------------------------------------------------------------------------
# corner_slack.tcl : worst slack of each corner after routing
# ---------------------------------------------------------------------------

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set handle [open $report a]
        puts $handle "corner $corner $delay"
        close $handle
        report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report
    }
}
