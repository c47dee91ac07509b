# Calibration logic flow bench

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {flowreport measure} {
    source [file join $root lib $library.tcl]
}
set folder [file normalize [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""
    ? $env(SIGNOFF_DIR) : [file join $root build flow]}]]
file mkdir $folder

# Route the logic through the stock flow
puts "flow: running the flow into $folder"
flush stdout
if {[catch {exec tclsh [file join $root flow run.tcl] $folder >@ stdout 2>@ stderr}]} {
    puts stderr "flow: the flow failed"
    exit 1
}

# Read the figures from the final reports. The violations add up the routing
# DRC left after detailed routing and the antenna nets of the last check (both
# from the route log and the DRC report), and the max slew, max cap and max
# fanout violations of the final report.
set reports [file join $folder reports sky130hd vr_cal base]
set logs [file join $folder logs sky130hd vr_cal base]
if {[catch {flowreport::figures $reports $logs {slow fast}} figures]} {
    puts stderr "flow: $figures"
    exit 1
}
puts [format "flow: %d routing, %d antenna, %d slew, %d cap and %d fanout violations" \
    {*}[lmap key {drc antenna max_slew max_cap max_fanout} {dict get $figures $key}]]
puts "flow: worst setup at the [dict get $figures setup_corner] corner, worst hold at the [dict get $figures hold_corner] corner"
puts "violations = [dict get $figures violations]"
puts [format "setup_slack_ns = %.4f" [dict get $figures setup_slack_ns]]
puts [format "hold_slack_ns = %.4f" [dict get $figures hold_slack_ns]]

# Report the CPU time of the flow, whose tools this process waited for
puts [format "cpu_s = %.1f" [measure::cpu_s]]
