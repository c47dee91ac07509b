# DAC code steps

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
namespace eval dacsteps {
    variable codes 256
}

# Read the differential current of every code from a wrdata file with the
# vectors code and difference, and return it as a list in rising code order.
proc dacsteps::read {path} {
    variable codes
    set data [wrdata::read $path]
    set code [wrdata::vector $data code]
    set difference [wrdata::vector $data difference]
    if {[llength $code] != $codes} {
        error "dacsteps: $path holds [llength $code] codes, not $codes"
    }

    # Place each value at its code; every code must appear exactly once.
    set table [dict create]
    foreach value $code current $difference {
        set index [expr {round($value)}]
        if {abs($value - $index) > 1e-6 || $index < 0 || $index >= $codes} {
            error "dacsteps: $path has code '$value', not an integer from 0 to [expr {$codes - 1}]"
        }
        if {[dict exists $table $index]} {
            error "dacsteps: $path has code $index twice"
        }
        dict set table $index $current
    }
    set result {}
    for {set index 0} {$index < $codes} {incr index} {
        lappend result [dict get $table $index]
    }
    return $result
}

# Return min_step_lsb, max_step_lsb, span_ua and unit_na of the currents
# I_IA - I_IB (amperes) listed in rising code order.
# Steps are taken towards rising u and divided by the size of the mean step,
# so a DAC whose current falls with u gives negative steps and fails.
proc dacsteps::figures {currents} {
    variable codes
    if {[llength $currents] != $codes} {
        error "dacsteps: [llength $currents] codes, not $codes"
    }
    set span [expr {[lindex $currents end] - [lindex $currents 0]}]
    if {$span == 0} {
        error "dacsteps: the current does not change from code 0 to code [expr {$codes - 1}]"
    }
    set mean [expr {abs($span) / ($codes - 1)}]

    # Compare every step with the mean step
    set smallest Inf
    set widest -Inf
    foreach previous [lrange $currents 0 end-1] next [lrange $currents 1 end] {
        set step [expr {($next - $previous) / $mean}]
        set smallest [expr {min($smallest, $step)}]
        set widest [expr {max($widest, $step)}]
    }

    # The span is 2 * 255 units, from -255 to +255 I_unit.
    return [dict create \
        min_step_lsb $smallest \
        max_step_lsb $widest \
        span_ua [expr {$span * 1e6}] \
        unit_na [expr {$span / (2.0 * ($codes - 1)) * 1e9}]]
}
