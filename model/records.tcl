# Model records over corners

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {sensorbench modelparams logicbench} {
    source [file join $root lib $library.tcl]
}
if {$argc != 3} {
    puts stderr "usage: tclsh model/records.tcl MODEL_RUN_FOLDER RECORD_FOLDER REPORT"
    exit 2
}
lassign $argv runs records report
set runs [file normalize $runs]
set records [file normalize $records]
file mkdir $records

set corners {tt ss_cold ff_hot}
set vref 0.9
set rth 0.12

# Hot block power from the reference paper's test modes (Section V)
set power_calibration 8.05
set power_steps {nominal 6.78 largest_drop 6.35 smallest_drop 7.15}

# Grid of the calibration sweep
set sweep_offsets {-0.030 -0.025 -0.020 -0.015 -0.010 -0.005 0 0.005 0.010 0.015 0.020 0.025 0.030}
set sweep_delta_ts {-5 -4 -3 -2 -1 0 1 2 3 4 5}

# Read the parameters that the model bench left at one corner
proc corner_run {corner} {
    global runs
    set path [file join $runs spec model $corner parameters.txt]
    if {![file readable $path]} {
        error "records: no parameters at $path; run the model bench at $corner first"
    }
    set channel [open $path r]
    set run [read $channel]
    close $channel
    foreach key {parameters vdd} {
        if {![dict exists $run $key]} {
            error "records: $path has no $key"
        }
    }
    return $run
}

# Opening lines of a model deck at one corner
proc model_lines {title osdi vdd parameters} {
    global vref rth
    return [modelparams::deck_head $title $osdi $vdd $vref $rth $parameters]
}

# Control lines of the search with done low, leaving done high and the trim on
# the bit sources
proc search_lines {vdd} {
    global vref
    return [list "alter vdone = 0" {*}[sensorbench::search_control $vdd $vref]]
}

# Compile the model once
set osdi [file join $records vr_sensor.osdi]
puts "records: compiling model/vr_sensor.va"
exec openvaf [file join $root model vr_sensor.va] -o $osdi >@ stdout 2>@ stderr

set summary {}
foreach corner $corners {
    set run [corner_run $corner]
    set parameters [dict get $run parameters]
    set vdd [dict get $run vdd]
    set folder [file join $records $corner]
    file mkdir $folder
    set slope [dict get $parameters slope_hot]
    set step [expr {0.01 / $rth}]
    set limit [expr {5.0 / $rth}]

    # Calibrate at no power, then sweep the temperature difference
    puts "records: transfer curve at $corner"
    set lines [model_lines "Varith model transfer curve at $corner" $osdi $vdd $parameters]
    lappend lines {*}[search_lines $vdd] \
        "dc vp -$limit $limit $step" "set wr_singlescale" "set wr_vecnames" \
        "wrdata transfer.txt v(th) v(vout)" ".endc" ".end"
    set log [spicerun::run [sensorbench::write $folder transfer.sp [join $lines "\n"]]]
    set transfer [wrdata::read [file join $folder transfer.txt]]
    set temperatures [wrdata::vector $transfer v(th)]
    set outputs [wrdata::vector $transfer v(vout)]
    set inside {}
    foreach temperature $temperatures output $outputs {
        if {$output >= [dict get $parameters vlin_lo] && $output <= [dict get $parameters vlin_hi]} {
            lappend inside $temperature
        }
    }
    if {[llength $inside] == 0} {
        error "records: VOUT never lies in its linear range at $corner"
    }
    set inside [lsort -real $inside]
    dict set summary $corner linear_low_c [lindex $inside 0]
    dict set summary $corner linear_high_c [lindex $inside end]
    dict set summary $corner transfer_trim [dict get [spicerun::results $log trim] trim]

    # Calibrate over a grid of offsets and temperature differences
    puts "records: calibration sweep at $corner"
    set lines [model_lines "Varith model calibration sweep at $corner" $osdi $vdd $parameters]
    foreach offset $sweep_offsets {
        lappend lines "alter @n.xsensor.nsensor\[offset\] = $offset"
        foreach delta_t $sweep_delta_ts {
            lappend lines "alter vp dc = [expr {$delta_t / $rth}]" {*}[search_lines $vdd] "op" \
                "let result = v(vout)" "echo POINT $offset $delta_t \$&trim \$&result"
        }
    }
    lappend lines ".endc" ".end"
    set log [spicerun::run [sensorbench::write $folder sweep.sp [join $lines "\n"]]]
    set points {}
    foreach line [split $log "\n"] {
        if {[regexp {^POINT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> offset delta_t trim vout]} {
            lappend points [list $offset $delta_t [expr {int($trim)}] $vout]
        }
    }
    set expected [expr {[llength $sweep_offsets] * [llength $sweep_delta_ts]}]
    if {[llength $points] != $expected} {
        error "records: the sweep at $corner gave [llength $points] points, not $expected"
    }
    set sensitivity [expr {[dict get $parameters gain] * $slope}]
    set channel [open [file join $folder sweep.txt] w]
    puts $channel "offset_mv delta_t_c code predicted_code residual_c"
    set worst 0.0
    set converged 0
    set mismatched 0
    foreach point $points {
        lassign $point offset delta_t trim vout
        set predicted [modelparams::predict_trim [expr {$slope * $delta_t - $offset}] [dict get $parameters lsb]]
        set residual [expr {abs($vout - $vref) / $sensitivity}]
        if {$trim != $predicted} {
            incr mismatched
        }
        if {$trim > 0 && $trim < 255} {
            incr converged
            set worst [expr {max($worst, $residual)}]
        }
        puts $channel [format "%.1f %d %d %d %.4f" [expr {1e3 * $offset}] $delta_t [expr {$trim - 128}] \
            [expr {$predicted - 128}] $residual]
    }
    close $channel
    dict set summary $corner sweep_points [llength $points]
    dict set summary $corner sweep_converged $converged
    dict set summary $corner sweep_worst_residual_c $worst
    dict set summary $corner sweep_mismatched $mismatched

    # Replay the power steps from a calibration at the nominal power
    puts "records: power-step replay at $corner"
    set points [list 0 $power_calibration]
    set time 20e-6
    set marks {}
    foreach {name power} $power_steps {
        lappend points $time $power_calibration [expr {$time + 10e-9}] $power \
            [expr {$time + 100e-6}] $power [expr {$time + 100e-6 + 10e-9}] $power_calibration
        lappend marks $name $power [expr {$time - 1e-6}] [expr {$time + 99e-6}]
        set time [expr {$time + 200e-6}]
    }
    set lines [model_lines "Varith model power-step replay at $corner" $osdi $vdd $parameters]
    lappend lines "alter vp dc = $power_calibration" {*}[search_lines $vdd] \
        "alter @vp\[pwl\] = \[ [join $points " "] \]" \
        "tran 0.1u $time 0 0.2u" "set wr_singlescale" "set wr_vecnames" \
        "wrdata replay.txt v(p) v(th) v(vout)" ".endc" ".end"
    spicerun::run [sensorbench::write $folder replay.sp [join $lines "\n"]]
    set replay [wrdata::read [file join $folder replay.txt]]
    set times [wrdata::vector $replay time]
    set outputs [wrdata::vector $replay v(vout)]
    foreach {name power before after} $marks {
        set start [logicbench::sample $times $outputs $before]
        set end [logicbench::sample $times $outputs $after]
        dict set summary $corner replay $name [dict create power $power \
            change_v [expr {$end - $start}] vout_v $end \
            margin_v [expr {$end - [dict get $parameters vlin_lo]}]]
    }
    dict set summary $corner parameters $parameters
}

# Keep the figures for the plots
set channel [open [file join $records summary.txt] w]
puts $channel $summary
close $channel

# Write the report
set lines [list "# Model records" "" \
    "This file is generated by `make records` (model/records.tcl), which runs the model bench at\
    tt, ss_cold and ff_hot (`signoff sim signoff/varith.toml model --corner tt,ss_cold,ff_hot\
    --samples 0`) and then the Verilog-A model with the parameters that each run took from the\
    block benches. The blocks are the extracted layouts of vr_pnp, vr_mux, vr_ota, vr_gain, vr_dac\
    and vr_bias, with nominal devices. Every figure below is the model's, on the first pair. The\
    second pair takes the same parameters, since its emitter sources and switches match the first's.\
    Written [clock format [clock seconds] -format %Y-%m-%d -gmt 1]." "" \
    "## Parameters" "" \
    "| Corner | Slope (mV/°C) | Chain gain | LSB (µV) | Half span (mV) | Pole (µs) | Output resistance (kΩ) | Linear range (V) |" \
    "|---|---|---|---|---|---|---|---|"]
foreach corner $corners {
    set parameters [dict get $summary $corner parameters]
    lappend lines [format "| %s | %.3f | %.0f | %.1f | %.2f | %.2f | %.0f | %.3f to %.3f |" $corner \
        [expr {1e3 * [dict get $parameters slope_hot]}] [dict get $parameters gain] \
        [expr {1e6 * [dict get $parameters lsb]}] [expr {127.5e3 * [dict get $parameters lsb]}] \
        [expr {1e6 * [dict get $parameters tau]}] [expr {1e-3 * [dict get $parameters r_out]}] \
        [dict get $parameters vlin_lo] [dict get $parameters vlin_hi]]
}
lappend lines "" "## Transfer curve" "" \
    "The model is calibrated at a temperature difference of 0 °C, and the hot pnp's temperature is then swept from -5 to +5 °C with the code held, in steps of 0.01 °C.\
    VOUT stays in its linear range only over the interval below, so a larger step needs a new calibration." "" \
    "| Corner | Code | Linear from (°C) | Linear to (°C) |" "|---|---|---|---|"
foreach corner $corners {
    lappend lines [format "| %s | %d | %+.2f | %+.2f |" $corner \
        [expr {int([dict get $summary $corner transfer_trim]) - 128}] \
        [dict get $summary $corner linear_low_c] [dict get $summary $corner linear_high_c]]
}
lappend lines "" "## Calibration sweep" "" \
    "The search runs at every pair of input offset (-30 to +30 mV in 5 mV steps) and temperature difference (-5 to +5 °C in 1 °C steps).\
    A search converges when its code is off both ends. The residual, |VOUT - VREF| over the model's sensitivity with the rounding unit on,\
    is taken over the converged points. The model has no comparator offset, so its residual is at most half a code step." "" \
    "| Corner | Points | Converged | Worst residual (°C) | Codes unlike the prediction |" "|---|---|---|---|---|"
foreach corner $corners {
    lappend lines [format "| %s | %d | %d | %.3f | %d |" $corner [dict get $summary $corner sweep_points] \
        [dict get $summary $corner sweep_converged] [dict get $summary $corner sweep_worst_residual_c] \
        [dict get $summary $corner sweep_mismatched]]
}
lappend lines "" "## Power-step replay" "" \
    "The hot block dissipates 8.05 mW while the search runs, as in mode DC-TS-CUT of the reference paper\
    (Testing RF Circuits With True Non-Intrusive Built-In Sensors, Section V). It then steps to each power below for 100 µs,\
    through the thermal RC (0.12 °C/mW, 15 µs). The paper's nominal RF step is 8.05 to 6.78 mW, and its good drops lie\
    between 0.9 and 1.7 mW. The margin is VOUT's distance above the low end of its linear range after 99 µs." "" \
    "| Corner | Step | Power (mW) | VOUT change (V) | VOUT (V) | Margin (V) |" "|---|---|---|---|---|---|"
foreach corner $corners {
    dict for {name step} [dict get $summary $corner replay] {
        lappend lines [format "| %s | %s | %.2f | %+.4f | %.4f | %+.4f |" $corner [string map {_ " "} $name] \
            [dict get $step power] [dict get $step change_v] [dict get $step vout_v] [dict get $step margin_v]]
    }
}
set channel [open $report w]
puts $channel [join $lines "\n"]
close $channel
puts "records: wrote $report"
