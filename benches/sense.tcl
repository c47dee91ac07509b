# Sensitivity, output step and noise at the calibrated point

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sensorbench.tcl]
sensorbench::begin sense

set path [sensorbench::dtemp_path $netlist]

# Find the calibrated trim by a DC search at delta_t, then step around it
set control [list "alter $path = $delta_t" {*}[sensorbench::search_control $vdd $sensorbench::vref]]
lappend control {*}[sensorbench::vout_at $path [expr {$delta_t + 0.025}] vout_plus]
lappend control {*}[sensorbench::vout_at $path [expr {$delta_t - 0.025}] vout_minus]
lappend control {*}[sensorbench::vout_at $path $delta_t vout_trim]
lappend control "let trial = trim + 1" {*}[sensorbench::set_bits trial] \
    "op" "let result = v(vout)" "echo RESULT vout_next \$&result" \
    {*}[sensorbench::set_bits trim]

# Integrate the output noise from 10 Hz to 100 kHz at the calibrated point
lappend control "noise v(vout) vref dec 20 10 100k" \
    "let result = onoise_total" "echo RESULT onoise_total \$&result" "setplot previous" \
    "set wr_singlescale" "set wr_vecnames" "wrdata noise.txt onoise_spectrum"

set deck [sensorbench::hold_deck $settings 128 {} $control 0 sparse]
set log [spicerun::run [sensorbench::write $folder sense.sp $deck]]
set found [spicerun::results $log {trim vout_plus vout_minus vout_trim vout_next onoise_total}]

set trim [expr {int([dict get $found trim])}]
set sensitivity [measure::sens_v_per_c [dict get $found vout_plus] [dict get $found vout_minus] 0.025]
set spectrum [wrdata::read [file join $folder noise.txt]]
set noise [measure::noise_c_rms [wrdata::vector $spectrum frequency] \
    [wrdata::vector $spectrum onoise_spectrum] 10 100e3 $sensitivity]

# Check the integral against ngspice's own total over the same band
set total [expr {$noise * $sensitivity}]
if {abs($total / [dict get $found onoise_total] - 1.0) > 0.1} {
    error "sense: integrated noise $total V differs from ngspice's [dict get $found onoise_total] V"
}

puts "code = [measure::code $trim]"
puts [format "sens_v_per_c = %.4f" $sensitivity]
puts [format "lsb_step_v = %.6f" [expr {[dict get $found vout_next] - [dict get $found vout_trim]}]]
puts [format "noise_c_rms = %.5f" $noise]
