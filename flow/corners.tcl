# ----------------------------------------------------------------------------
# corners.tcl    worst setup and hold path of each corner
# ----------------------------------------------------------------------------
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
close [open $report w]

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set stream [open $report a]
        puts $stream "==== corner $corner path_delay $delay"
        close $stream
        report_checks -path_delay $delay -scenes $corner -digits 4 \
            -format full_clock_expanded >> $report
    }
}
