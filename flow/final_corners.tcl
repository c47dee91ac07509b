# Worst paths at each corner

set corner_report [file join $::env(REPORTS_DIR) 6_corners.rpt]
close [open $corner_report w]
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        # Head each section as the flow's own reports do
        set channel [open $corner_report a]
        puts $channel "\n[string repeat = 74]\n$corner report_checks -path_delay $delay\n[string repeat - 74]"
        close $channel

        report_checks -corner $corner -path_delay $delay -format full_clock_expanded \
            -digits 4 >> $corner_report
    }
}
