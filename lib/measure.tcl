# Sensor measurements

package require Tcl 8.6
namespace eval measure {}

# Raise an error unless every argument is a finite number.
proc measure::require_numbers {what args} {
    foreach value $args {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$what: '$value' is not a number"
        }
    }
}

# Mean of a sampled waveform between two times, by the trapezoid rule.
proc measure::mean_between {times values from to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "mean_between: need two equal lists of at least two samples"
    }
    if {$to <= $from} {
        error "mean_between: window $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "mean_between: window $from to $to lies outside the waveform"
    }
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 <= $from || $t0 >= $to || $t1 <= $t0} {
            continue
        }
        # Clip the segment to the window by linear interpolation.
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + $slope * ($a - $t0)}]
        set vb [expr {$v0 + $slope * ($b - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Offset-binary trim value from the bit voltages, most significant first.
# A bit between 20 % and 80 % of the supply is undecided and raises an error.
proc measure::trim_value {bits vdd} {
    if {[llength $bits] != 8} {
        error "trim_value: need 8 bits, got [llength $bits]"
    }
    measure::require_numbers trim_value $vdd {*}$bits
    set value 0
    foreach bit $bits {
        set level [expr {$bit / $vdd}]
        if {$level > 0.2 && $level < 0.8} {
            error "trim_value: bit at $bit V is neither low nor high"
        }
        set value [expr {2 * $value + ($level >= 0.8)}]
    }
    return $value
}

# Two's-complement code that the tester reads for a trim value.
proc measure::code {trim} {
    if {![string is integer -strict $trim] || $trim < 0 || $trim > 255} {
        error "code: trim value '$trim' is outside 0 to 255"
    }
    return [expr {$trim - 128}]
}

# Codes between the trim value and the nearer end of its range.
proc measure::code_margin {trim} {
    if {![string is integer -strict $trim] || $trim < 0 || $trim > 255} {
        error "code_margin: trim value '$trim' is outside 0 to 255"
    }
    return [expr {min($trim, 255 - $trim)}]
}

# Slope of VOUT from two operating points at delta_t + step and delta_t - step,
# with its sign
proc measure::slope_v_per_c {vout_plus vout_minus step} {
    measure::require_numbers slope_v_per_c $vout_plus $vout_minus $step
    if {$step <= 0} {
        error "slope_v_per_c: step $step must be positive"
    }
    return [expr {($vout_plus - $vout_minus) / (2.0 * $step)}]
}

# Sensitivity from the same two points. VOUT must rise with the hot side's
# temperature, so a falling output is an error.
proc measure::sens_v_per_c {vout_plus vout_minus step} {
    set sensitivity [measure::slope_v_per_c $vout_plus $vout_minus $step]
    if {$sensitivity <= 0} {
        error "sens_v_per_c: VOUT does not rise with temperature ($sensitivity V/C)"
    }
    return $sensitivity
}

# Calibration residual in degrees, |VOUT - VREF| over the sensitivity.
proc measure::residual_c {vout vref sensitivity} {
    measure::require_numbers residual_c $vout $vref $sensitivity
    if {$sensitivity <= 0} {
        error "residual_c: sensitivity $sensitivity must be positive"
    }
    return [expr {abs($vout - $vref) / $sensitivity}]
}

# Gain error of a large step against the small-signal sensitivity, in percent.
proc measure::drop_error_pct {vout_start vout_end step sensitivity} {
    measure::require_numbers drop_error_pct $vout_start $vout_end $step $sensitivity
    if {$step == 0 || $sensitivity <= 0} {
        error "drop_error_pct: step $step or sensitivity $sensitivity unusable"
    }
    set gain [expr {($vout_end - $vout_start) / $step}]
    return [expr {100.0 * abs($gain / $sensitivity - 1.0)}]
}

# Rms noise in degrees: the output noise density (V/sqrt(Hz)) integrated
# between two frequencies, divided by the DC sensitivity (V/degree).
proc measure::noise_c_rms {frequencies densities from to sensitivity} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "noise_c_rms: need two equal lists of at least two points"
    }
    measure::require_numbers noise_c_rms $from $to $sensitivity {*}$frequencies {*}$densities
    if {$sensitivity <= 0} {
        error "noise_c_rms: sensitivity $sensitivity must be positive"
    }
    if {[lindex $frequencies 0] > $from * 1.0001 || [lindex $frequencies end] < $to * 0.9999} {
        error "noise_c_rms: spectrum does not cover $from to $to Hz"
    }
    set power [lmap density $densities {expr {$density * $density}}]
    set frequencies [lmap frequency $frequencies {expr {double($frequency)}}]
    set mean [measure::mean_between $frequencies $power $from $to]
    return [expr {sqrt($mean * ($to - $from)) / $sensitivity}]
}

# Error in degrees of a VOUT shift, over the sensitivity
proc measure::shift_c {vout_quiet vout_moved sensitivity} {
    measure::require_numbers shift_c $vout_quiet $vout_moved $sensitivity
    if {$sensitivity <= 0} {
        error "shift_c: sensitivity $sensitivity must be positive"
    }
    return [expr {abs($vout_moved - $vout_quiet) / $sensitivity}]
}

# Largest of a list of figures, for a worst case over several points.
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    measure::require_numbers worst {*}$values
    return [tcl::mathfunc::max {*}$values]
}

# CPU time of this process and of the children it has waited for, in seconds,
# from the kernel's counters (user, system, children's user and system)
proc measure::cpu_s {} {
    set channel [open /proc/[pid]/stat r]
    set fields [lrange [split [string trim [read $channel]] " "] 13 16]
    close $channel
    measure::require_numbers cpu_s {*}$fields
    return [expr {[tcl::mathop::+ {*}$fields] / 100.0}]
}
