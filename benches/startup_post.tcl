# Bias start-up time

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wrdata.tcl]
source [file join $root lib settle.tcl]

set ramp_end 10e-6

# The cell draws 2.3 uA at tt (two 1 uA branches and the start-up pull-up) and
# 1.7 to 3.3 uA at the corners. An operating point outside 1 to 5 uA is the
# off state or a false solution, and no settling time can be measured against it.
set op_min_ua 1.0
set op_max_ua 5.0

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "startup_post: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

# Read the conducting operating point
if {[catch {
    set op_ua [lindex [wrdata::vector [wrdata::read [file join $folder startup_op.txt]] bias_op_ua] 0]
} message]} {
    puts stderr "startup_post: $message"
    exit 1
}
puts "startup_post: operating point $op_ua uA"
set op_good [expr {$op_ua >= $op_min_ua && $op_ua <= $op_max_ua}]

# Read the supply ramp
if {[catch {
    set data [wrdata::read [file join $folder startup_tran.txt]]
    set times [wrdata::vector $data time]
    set current [wrdata::vector $data bias_ua]
} message]} {
    puts stderr "startup_post: $message"
    exit 1
}
puts "startup_post: [llength $times] samples to [lindex $times end] s"

# Without a conducting state of the design current there is nothing to settle to,
# so the whole time after the ramp is printed and the row fails.
if {!$op_good} {
    set settle_us [expr {([lindex $times end] - $ramp_end) * 1e6}]
    puts "note: the conducting operating point draws $op_ua uA, outside $op_min_ua to $op_max_ua uA, so settle_us is the simulated time after the ramp"
} else {
    # Measure settling into 2 % of the operating point
    if {[catch {settle::time $times $current $op_ua $ramp_end} result]} {
        puts stderr "startup_post: $result"
        exit 1
    }
    set settle_us [expr {[dict get $result seconds] * 1e6}]
    if {![dict get $result settled]} {
        puts "note: the bias current never settled within 2 % of $op_ua uA (it ends at [lindex $current end] uA), so settle_us is the simulated time after the ramp, a lower bound"
    }
}
puts "bias_final_ua = [lindex $current end]"
puts [format "settle_us = %.3f" $settle_us]
