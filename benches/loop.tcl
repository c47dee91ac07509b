# Loop gain of the DAC's reference loop

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {sensorbench loopgain} {
    source [file join $root lib $library.tcl]
}
sensorbench::begin loop

# Break the loop at the follower's gate in a copy of the netlist
set channel [open $netlist r]
set text [read $channel]
close $channel
set broken [loopgain::break_gate $text vr_dac sky130_fd_pr__nfet_01v8_lvt ref_drain loop_break]
set broken_settings [dict replace $settings netlist [sensorbench::write $folder broken.spice $broken]]

# Solve the closed loop's operating point at mid code, as after reset
set probes {unit_gate xsensor.xdac.unit_gate ref_drain xsensor.xdac.ref_drain}
set control {}
foreach {name node} $probes {
    lappend control "let result = v($node)" "echo RESULT $name \$&result"
}
set closed [spicerun::run [sensorbench::write $folder closed.sp \
    [sensorbench::hold_deck $settings 128 {} [list "op" {*}$control] 0 0 sparse]]]
set closed [spicerun::results $closed {unit_gate ref_drain}]

# Run the broken loop from the same point and sweep it
lappend control "ac dec 40 1 100meg" \
    "let loop = -v(xsensor.xdac.ref_drain)/v(xsensor.xdac.loop_break)" \
    "let loop_re = real(loop)" "let loop_im = imag(loop)" \
    "set wr_singlescale" "set wr_vecnames" "wrdata loop.txt loop_re loop_im"
set log [spicerun::run [sensorbench::write $folder broken.sp \
    [sensorbench::hold_deck $broken_settings 128 {} [list "op" {*}$control] 0 0 sparse]]]
set open_loop [spicerun::results $log {unit_gate ref_drain}]

# Refuse a broken loop that moved its operating point
foreach name {unit_gate ref_drain} {
    set shift [expr {abs([dict get $open_loop $name] - [dict get $closed $name])}]
    if {$shift > 1e-3} {
        error [format "loop: breaking the loop moved %s by %.2f mV" $name [expr {1e3 * $shift}]]
    }
}

set sweep [wrdata::read [file join $folder loop.txt]]
set margins [loopgain::margins [wrdata::vector $sweep frequency] \
    [wrdata::vector $sweep loop_re] [wrdata::vector $sweep loop_im]]

puts [format "unit_gate_v = %.4f" [dict get $closed unit_gate]]
puts [format "dc_gain_db = %.2f" [expr {20.0 * log10(hypot([lindex [wrdata::vector $sweep loop_re] 0], [lindex [wrdata::vector $sweep loop_im] 0]))}]]
puts [format "unity_gain_hz = %.4g" [dict get $margins unity_hz]]
puts [format "phase_margin_deg = %.2f" [dict get $margins phase_margin_deg]]
if {[dict exists $margins gain_margin_db]} {
    puts [format "crossover_hz = %.4g" [dict get $margins crossover_hz]]
    puts [format "gain_margin_db = %.2f" [dict get $margins gain_margin_db]]
} else {
    puts "loop: the phase stays above -180 deg up to 100 MHz, so the gain margin has no crossover"
}
