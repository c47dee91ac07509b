# Pin settling after done, and after a load of the other pair's code

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sensorbench.tcl]
source [file join $root lib settle.tcl]
sensorbench::begin pin

set path [sensorbench::dtemp_path $netlist xq_hot]
set path2 [sensorbench::dtemp_path $netlist xq_hot2]
set done_at 10e-6

# Find pair 1's trim by a DC search, then read the held pin and the slope. Pair 2
# sits 5 C warmer, so that its code differs from pair 1's.
set warmer [expr {$delta_t + 5}]
set control [list "alter $path = $delta_t" "alter $path2 = $warmer" {*}[sensorbench::search_control $vdd $sensorbench::vref]]
lappend control {*}[sensorbench::vout_at $path [expr {$delta_t + 0.025}] vout_plus]
lappend control {*}[sensorbench::vout_at $path [expr {$delta_t - 0.025}] vout_minus]
lappend control {*}[sensorbench::vout_at $path $delta_t vout_held]

# Start the transient with done low and the pin discharged, then raise done
lappend control "alter @vdone\[pwl\] = \[ 0 0 [expr {$done_at * 1e6}]u 0 [expr {$done_at * 1e6 + 0.001}]u $vdd \]" \
    "tran 0.1u 70u" "set wr_singlescale" "set wr_vecnames" "wrdata pin.txt v(vout) v(done)"

# Find pair 2's trim and its held pin and slope
lappend control "alter vmsel = $vdd" "alter vdone = 0" {*}[sensorbench::search_control $vdd $sensorbench::vref trim2]
lappend control {*}[sensorbench::vout_at $path2 [expr {$warmer + 0.025}] vout2_plus]
lappend control {*}[sensorbench::vout_at $path2 [expr {$warmer - 0.025}] vout2_minus]
lappend control {*}[sensorbench::vout_at $path2 $warmer vout2_held]

set deck [sensorbench::hold_deck $settings 128 {} $control 0]
set log [spicerun::run [sensorbench::write $folder pin.sp $deck]]
set found [spicerun::results $log {trim vout_plus vout_minus vout_held trim2 vout2_plus vout2_minus vout2_held}]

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

# Hold pair 1's code with done high, then load pair 2's code and MSEL together,
# as the logic does on the edge that takes load. The bit sources get waveforms
# here only, because a DC alter of a source with a waveform does not reach a
# transient.
set trim [expr {int([dict get $found trim])}]
set trim2 [expr {int([dict get $found trim2])}]
set swap_at [expr {$done_at * 1e6}]
set control [list "alter $path = $delta_t" "alter $path2 = $warmer"]
foreach {source before after} [list vmsel 0 $vdd] {
    lappend control "alter @$source\[pwl\] = \[ 0 $before ${swap_at}u $before [expr {$swap_at + 0.001}]u $after \]"
}
for {set bit 7} {$bit >= 0} {incr bit -1} {
    set before [expr {(($trim >> $bit) & 1) ? $vdd : 0}]
    set after [expr {(($trim2 >> $bit) & 1) ? $vdd : 0}]
    lappend control "alter @vd$bit\[pwl\] = \[ 0 $before ${swap_at}u $before [expr {$swap_at + 0.001}]u $after \]"
}
lappend control "tran 0.1u 70u" "set wr_singlescale" "set wr_vecnames" "wrdata swap.txt v(vout) v(msel)"
set deck [sensorbench::hold_deck $settings $trim {} $control 1 0]
for {set bit 7} {$bit >= 0} {incr bit -1} {
    set level [expr {(($trim >> $bit) & 1) ? $vdd : 0}]
    set deck [string map [list "\nvd$bit d$bit 0 $level\n" "\nvd$bit d$bit 0 dc $level pwl(0 $level 1u $level)\n"] $deck]
}
if {[regexp -all {\nvd\d d\d 0 dc } $deck] != 8} {
    error "pin: the held deck's bit sources were not found"
}
spicerun::run [sensorbench::write $folder swap.sp $deck]

# Settle into 0.01 C of pair 2's held operating point
set sensitivity2 [measure::sens_v_per_c [dict get $found vout2_plus] [dict get $found vout2_minus] 0.025]
set held2 [dict get $found vout2_held]
set waves [wrdata::read [file join $folder swap.txt]]
set before [lindex [wrdata::vector $waves v(vout)] 0]
puts [format "pin: trim %d to %d, pin %.4f V before the load, %.4f V held after" $trim $trim2 $before $held2]
set band [expr {0.01 * $sensitivity2 / abs($held2)}]
set result [settle::time [wrdata::vector $waves time] [wrdata::vector $waves v(vout)] $held2 $done_at $band]
if {![dict get $result settled]} {
    puts "note: the pin never settled within 0.01 C of [format %.4f $held2] V, so pin_swap_us is the simulated time after the load"
}
puts [format "pin_swap_us = %.2f" [expr {[dict get $result seconds] * 1e6}]]
