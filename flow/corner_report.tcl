# ----------------------------------------------------------------------
# corner_report.tcl  worst paths of each corner after the final report
# ----------------------------------------------------------------------

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report w]
close $channel

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set channel [open $report a]
        puts $channel "corner $corner $delay"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
            -fields {slew cap fanout} -digits 4 >> $report
    }
}
