# Loop gain of a feedback loop broken at a gate

package require Tcl 8.6
namespace eval loopgain {
    variable pi [expr {acos(-1.0)}]
}

# Break the loop at one device's gate inside a subcircuit of a netlist. The device
# is the only one of the model whose gate is on the named net. Its gate moves to a
# new node, which a 1 GH inductor ties to the net at DC and a 1 F capacitor feeds
# from a unit AC source, so the DC point and the net's other loads stay.
proc loopgain::break_gate {text subckt model gate node} {
    set lines [split $text "\n"]
    set inside 0
    set found {}
    set ends -1
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $fields 1] $subckt]} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            set ends $index
            break
        } elseif {$inside && [string match -nocase x* $first] && [llength $fields] >= 6
                && [string equal -nocase [lindex $fields 5] $model]
                && [string equal -nocase [lindex $fields 2] $gate]} {
            lappend found $index
        }
        incr index
    }
    if {$ends < 0} {
        error "loopgain: no subcircuit $subckt in the netlist"
    }
    if {[llength $found] != 1} {
        error "loopgain: [llength $found] devices of $model in $subckt have their gate on $gate, not one"
    }

    # Move the gate and add the break before the subcircuit's end
    set line [lindex $lines $found]
    set fields [regexp -all -inline {\S+} $line]
    lset fields 2 $node
    lset lines $found [join $fields " "]
    set added [list "lbreak $gate $node 1G" "cbreak $node ${node}_source 1" \
        "vbreak ${node}_source 0 dc 0 ac 1"]
    return [join [linsert $lines $ends {*}$added] "\n"]
}

# Phase of each point in degrees, unwrapped from the first point onward.
proc loopgain::unwrapped_phase {real imag} {
    variable pi
    set phases {}
    set previous {}
    foreach re $real im $imag {
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {set phase [expr {$phase - 360.0}]}
            while {$phase - $previous < -180.0} {set phase [expr {$phase + 360.0}]}
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

# Margins of a loop gain T given as real and imaginary parts over rising
# frequencies. T must be positive at the lowest frequency (negative feedback) and
# above one there. Returns a dict: unity_hz, phase_margin_deg, and where the phase
# reaches -180 degrees within the sweep, crossover_hz and gain_margin_db.
proc loopgain::margins {frequencies real imag} {
    set count [llength $frequencies]
    if {$count < 3 || [llength $real] != $count || [llength $imag] != $count} {
        error "loopgain: need three or more points with equal lists of frequency, real and imaginary parts"
    }
    foreach value [concat $frequencies $real $imag] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "loopgain: '$value' is not a number"
        }
    }
    set phases [loopgain::unwrapped_phase $real $imag]
    if {abs([lindex $phases 0]) > 45.0} {
        error [format "loopgain: the loop gain's phase is %.1f deg at the lowest frequency, not near 0, so the loop is not negative feedback there" [lindex $phases 0]]
    }
    set gains {}
    foreach re $real im $imag {
        lappend gains [expr {20.0 * log10(hypot($re, $im))}]
    }
    if {[lindex $gains 0] <= 0.0} {
        error "loopgain: the loop gain is below one at the lowest frequency"
    }

    # Find the first fall through 0 dB and the first fall through -180 degrees
    set result [dict create]
    for {set i 1} {$i < $count} {incr i} {
        set f0 [expr {log10([lindex $frequencies [expr {$i - 1}]])}]
        set f1 [expr {log10([lindex $frequencies $i])}]
        set g0 [lindex $gains [expr {$i - 1}]]
        set g1 [lindex $gains $i]
        set p0 [lindex $phases [expr {$i - 1}]]
        set p1 [lindex $phases $i]
        if {![dict exists $result unity_hz] && $g0 > 0.0 && $g1 <= 0.0} {
            set share [expr {$g0 / ($g0 - $g1)}]
            dict set result unity_hz [expr {10.0 ** ($f0 + $share * ($f1 - $f0))}]
            dict set result phase_margin_deg [expr {180.0 + $p0 + $share * ($p1 - $p0)}]
        }
        if {![dict exists $result crossover_hz] && $p0 > -180.0 && $p1 <= -180.0} {
            set share [expr {($p0 + 180.0) / ($p0 - $p1)}]
            dict set result crossover_hz [expr {10.0 ** ($f0 + $share * ($f1 - $f0))}]
            dict set result gain_margin_db [expr {-($g0 + $share * ($g1 - $g0))}]
        }
    }
    if {![dict exists $result unity_hz]} {
        error "loopgain: the loop gain never falls through one within the sweep"
    }
    return $result
}
