# Sensitivity, output step, noise and isolation at each pair's calibrated point

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sensorbench.tcl]
sensorbench::begin sense

set paths [dict create 1 [sensorbench::dtemp_path $netlist xq_hot] 2 [sensorbench::dtemp_path $netlist xq_hot2]]

# For each pair, find the calibrated trim by a DC search at delta_t, step around
# it, read the supply and the self-test, warm the other pair's hot pnp by 10 C,
# and integrate the output noise from 10 Hz to 100 kHz
# Make the reading before the warming a vector of the constant plot, which every
# operating point's plot can see
set control [list "let cool = 0" "alter [dict get $paths 1] = $delta_t" "alter [dict get $paths 2] = $delta_t"]
foreach {pair other suffix select} [list 1 2 "" 0 2 1 2 $vdd] {
    set path [dict get $paths $pair]
    set warm [dict get $paths $other]
    lappend control "alter vmsel = $select" "alter vdone = 0" \
        {*}[sensorbench::search_control $vdd $sensorbench::vref trim$suffix]
    lappend control {*}[sensorbench::vout_at $path [expr {$delta_t + 0.025}] vout${suffix}_plus]
    lappend control {*}[sensorbench::vout_at $path [expr {$delta_t - 0.025}] vout${suffix}_minus]
    lappend control {*}[sensorbench::vout_at $path $delta_t vout${suffix}_trim] "let cool = v(vout)" \
        "let result = -i(vdd)" "echo RESULT idd${suffix} \$&result" \
        "let result = v(xsensor.eh$other)" "echo RESULT emitter${suffix}_cool \$&result"
    lappend control "let trial = trim + 1" {*}[sensorbench::set_bits trial] \
        "op" "let result = v(vout)" "echo RESULT vout${suffix}_next \$&result" \
        {*}[sensorbench::set_bits trim]
    lappend control {*}[sensorbench::selftest_control $suffix]
    lappend control "alter $warm = [expr {$delta_t + 10}]" "op" \
        "let result = v(vout) - cool" "echo RESULT vout${suffix}_moved \$&result" \
        "let result = v(xsensor.eh$other)" "echo RESULT emitter${suffix}_warm \$&result" "alter $warm = $delta_t"
    lappend control "noise v(vout) vref dec 20 10 100k" \
        "let result = onoise_total" "echo RESULT onoise${suffix}_total \$&result" "setplot previous" \
        "set wr_singlescale" "set wr_vecnames" "wrdata noise$suffix.txt onoise_spectrum"
}

set deck [sensorbench::hold_deck $settings 128 {} $control 0 0 sparse]
set log [spicerun::run [sensorbench::write $folder sense.sp $deck]]

# Report each pair, pair 2 under the suffix 2, and the worse isolation
set isolation {}
foreach suffix {"" 2} {
    set found [spicerun::results $log [list trim$suffix vout${suffix}_plus vout${suffix}_minus \
        vout${suffix}_trim vout${suffix}_next vout${suffix}_moved onoise${suffix}_total \
        emitter${suffix}_cool emitter${suffix}_warm vout${suffix}_above vout${suffix}_below idd$suffix]]
    set trim [expr {int([dict get $found trim$suffix])}]
    set sensitivity [measure::slope_v_per_c [dict get $found vout${suffix}_plus] [dict get $found vout${suffix}_minus] 0.025]
    puts "code$suffix = [measure::code $trim]"
    puts [format "sens${suffix}_v_per_c = %.4f" $sensitivity]
    puts [format "lsb_step${suffix}_v = %.6f" [expr {[dict get $found vout${suffix}_next] - [dict get $found vout${suffix}_trim]}]]
    puts [format "idd${suffix}_ua = %.2f" [expr {1e6 * [dict get $found idd$suffix]}]]
    if {[sensorbench::selftest_room $trim]} {
        puts [format "selftest_step${suffix}_v = %.4f" [sensorbench::selftest_step $found $suffix $trim]]
    } else {
        puts "note: trim $trim of pair [expr {$suffix eq "" ? 1 : 2}] leaves no room for the self-test"
    }

    # Print no input-referred figure for a pair whose VOUT does not rise, so
    # that their rows fail for want of a value and its sensitivity by its own
    if {$sensitivity <= 0} {
        puts "note: VOUT does not rise with the hot pnp of pair [expr {$suffix eq "" ? 1 : 2}], so its noise and the isolation are not given"
        lappend isolation none
        continue
    }
    set spectrum [wrdata::read [file join $folder noise$suffix.txt]]
    set noise [measure::noise_c_rms [wrdata::vector $spectrum frequency] \
        [wrdata::vector $spectrum onoise_spectrum] 10 100e3 $sensitivity]

    # Check the integral against ngspice's own total over the same band
    set total [expr {$noise * $sensitivity}]
    if {abs($total / [dict get $found onoise${suffix}_total] - 1.0) > 0.1} {
        error "sense: integrated noise $total V differs from ngspice's [dict get $found onoise${suffix}_total] V"
    }
    # Refuse a run in which the other pair's hot emitter did not fall with its 10 C
    set fall [expr {[dict get $found emitter${suffix}_cool] - [dict get $found emitter${suffix}_warm]}]
    if {$fall < 0.010} {
        error [format "sense: the unselected hot emitter fell by %.1f mV for 10 C" [expr {1e3 * $fall}]]
    }
    lappend isolation [measure::shift_c 0 [dict get $found vout${suffix}_moved] $sensitivity]
    puts [format "noise${suffix}_c_rms = %.5f" $noise]
}
if {"none" ni $isolation} {
    puts [format "isolation_c = %.3g" [measure::worst $isolation]]
}
