# Sensor start-up and wake-up time

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wrdata.tcl]
source [file join $root lib settle.tcl]

# The start-up deck ends its supply ramp at 10 us; the wake-up deck releases PD at
# 20 us and passes that time and its files' prefix as arguments.
set ramp_end 10e-6
set prefix startup
if {$argc == 2} {
    lassign $argv ramp_end prefix
} elseif {$argc != 0} {
    puts stderr "usage: tclsh benches/startup_post.tcl ?EVENT_S PREFIX?"
    exit 2
}
if {![string is double -strict $ramp_end] || $ramp_end <= 0} {
    puts stderr "startup_post: event time '$ramp_end' is not a positive number"
    exit 2
}

# Quantities that must settle: name, operating point column, ramp column, the
# window that a conducting operating point must lie in, and the settling band.
# The bias cell draws 2.3 uA at tt (1.7 to 3.3 uA at the corners) and the DAC
# about 2.2 uA (255 units of 8.7 nA). A point outside its window is the off state
# or a false solution, and no settling time can be measured against it. The DAC
# and the OTA's OUT settle to half a code step: one unit of the DAC's total, and
# 4 mV at OUT, where one step is 7 to 9 mV ahead of the gain stage.
set quantities {
    bias bias_op_ua bias_ua 1.0 5.0 uA relative 0.02
    dac dac_op_ua dac_ua 1.0 4.0 uA relative 0.0039
    out out_op_v out_v 0.3 1.9 V absolute 0.004
}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "startup_post: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

# Read the operating point and the supply ramp
if {[catch {
    set point [wrdata::read [file join $folder ${prefix}_op.txt]]
    set ramp [wrdata::read [file join $folder ${prefix}_tran.txt]]
    set times [wrdata::vector $ramp time]
} message]} {
    puts stderr "startup_post: $message"
    exit 1
}
puts "startup_post: [llength $times] samples to [lindex $times end] s"

# Settle each quantity into its band around its operating point
set whole [expr {([lindex $times end] - $ramp_end) * 1e6}]
set worst 0.0
foreach {name op_column column low high unit kind width} $quantities {
    if {[catch {
        set target [lindex [wrdata::vector $point $op_column] 0]
        set values [wrdata::vector $ramp $column]
    } message]} {
        puts stderr "startup_post: $message"
        exit 1
    }
    puts "startup_post: $name operating point $target $unit"
    if {$target < $low || $target > $high} {
        puts "note: the $name operating point is $target $unit, outside $low to $high $unit, so settle_us is the simulated time after the ramp"
        set micro $whole
    } else {
        set band [expr {$kind eq "absolute" ? $width / abs($target) : $width}]
        if {[catch {settle::time $times $values $target $ramp_end $band} result]} {
            puts stderr "startup_post: $result"
            exit 1
        }
        set micro [expr {[dict get $result seconds] * 1e6}]
        if {![dict get $result settled]} {
            puts "note: $name never settled within its band around $target $unit (it ends at [lindex $values end]), so its time is the simulated time after the ramp, a lower bound"
        }
    }
    puts [format "%s_settle_us = %.3f" $name $micro]
    set worst [expr {max($worst, $micro)}]
}
puts [format "settle_us = %.3f" $worst]
