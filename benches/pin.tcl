# Pin settling after done

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sensorbench.tcl]
source [file join $root lib settle.tcl]
sensorbench::begin pin

set path [sensorbench::dtemp_path $netlist]
set done_at 10e-6

# Find the calibrated trim by a DC search, then read the held pin and the slope
set control [list "alter $path = $delta_t" {*}[sensorbench::search_control $vdd $sensorbench::vref]]
lappend control {*}[sensorbench::vout_at $path [expr {$delta_t + 0.025}] vout_plus]
lappend control {*}[sensorbench::vout_at $path [expr {$delta_t - 0.025}] vout_minus]
lappend control {*}[sensorbench::vout_at $path $delta_t vout_held]

# Start the transient with done low and the pin discharged, then raise done
lappend control "alter @vdone\[pwl\] = \[ 0 0 [expr {$done_at * 1e6}]u 0 [expr {$done_at * 1e6 + 0.001}]u $vdd \]" \
    "tran 0.1u 70u" "set wr_singlescale" "set wr_vecnames" "wrdata pin.txt v(vout) v(done)"

set deck [sensorbench::hold_deck $settings 128 {} $control 0]
set log [spicerun::run [sensorbench::write $folder pin.sp $deck]]
set found [spicerun::results $log {trim vout_plus vout_minus vout_held}]

set sensitivity [measure::sens_v_per_c [dict get $found vout_plus] [dict get $found vout_minus] 0.025]
set held [dict get $found vout_held]
set waves [wrdata::read [file join $folder pin.txt]]
set start [lindex [wrdata::vector $waves v(vout)] 0]
puts [format "pin: trim %d, held pin %.4f V, pin at %.4f V before done" [expr {int([dict get $found trim])}] $held $start]

# Settle into 0.01 C of the held operating point
set band [expr {0.01 * $sensitivity / abs($held)}]
set result [settle::time [wrdata::vector $waves time] [wrdata::vector $waves v(vout)] $held $done_at $band]
if {![dict get $result settled]} {
    puts "note: the pin never settled within 0.01 C of [format %.4f $held] V, so pin_settle_us is the simulated time after done"
}
puts [format "pin_start_v = %.4f" $start]
puts [format "pin_settle_us = %.2f" [expr {[dict get $result seconds] * 1e6}]]
