# Readings of the logic's outputs in the logic bench

package require Tcl 8.6
namespace eval logicbench {}

# Value of a waveform at a time: the last sample at or before it.
# A time outside the waveform or lists of unequal length raise an error.
proc logicbench::sample {times values at} {
    if {[llength $times] != [llength $values] || [llength $times] == 0} {
        error "logicbench: need two equal, non-empty lists"
    }
    if {![string is double -strict $at] || $at < [lindex $times 0] || $at > [lindex $times end]} {
        error "logicbench: time '$at' lies outside the waveform"
    }
    set found [lindex $values 0]
    foreach time $times value $values {
        if {$time > $at} {
            break
        }
        set found $value
    }
    return $found
}

# Logic level of a bridge output: 0 below 20 % of the supply, 1 above 80 %,
# x between, where the bridge puts an unknown.
proc logicbench::level {voltage vdd} {
    foreach value [list $voltage $vdd] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "logicbench: '$value' is not a number"
        }
    }
    if {$vdd <= 0} {
        error "logicbench: supply $vdd V is not positive"
    }
    set share [expr {$voltage / $vdd}]
    if {$share < 0.2} {
        return 0
    }
    if {$share > 0.8} {
        return 1
    }
    return x
}

# Bits of a word, most significant first, as a string of 0, 1 and x.
proc logicbench::word {voltages vdd} {
    if {[llength $voltages] != 8} {
        error "logicbench: need 8 bits, got [llength $voltages]"
    }
    return [join [lmap voltage $voltages {logicbench::level $voltage $vdd}] ""]
}

# Bits of an 8-bit value, most significant first.
proc logicbench::bits {value} {
    if {![string is integer -strict $value] || $value < -128 || $value > 255} {
        error "logicbench: '$value' is not an 8-bit value"
    }
    set text ""
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        append text [expr {(($value & 0xff) >> $bit) & 1}]
    }
    return $text
}

# Compare a read word with the expected one over the bits that a mask marks
# with 1. Returns an empty string when they agree, else what differs.
proc logicbench::compare {read expected {mask 11111111}} {
    foreach text [list $read $expected $mask] {
        if {![regexp {^[01x]{8}$} $text]} {
            error "logicbench: '$text' is not a word of 8 bits"
        }
    }
    foreach got [split $read ""] want [split $expected ""] care [split $mask ""] {
        if {$care eq "1" && $got ne $want} {
            return "read $read, expected $expected (mask $mask)"
        }
    }
    return ""
}

# Counts that the reset test prints: unknown output bits, failed wake-up checks
# and failed checks of the pair select. A count that is missing, garbled or
# printed twice raises an error.
proc logicbench::reset_counts {output} {
    set counts [dict create]
    foreach name {reset_unknowns wake_failures select_failures} {
        set lines [regexp -all -inline -line "^$name = .*\$" $output]
        if {[llength $lines] != 1} {
            error "logicbench: the reset test printed [llength $lines] lines of $name"
        }
        if {![regexp "^$name = (\\d+)\$" [lindex $lines 0] -> count]} {
            error "logicbench: garbled count '[lindex $lines 0]'"
        }
        dict set counts $name $count
    }
    return $counts
}

# Value of a word that must hold still over a window, from each bit's lowest
# and highest voltage, most significant first. A bit is 1 when its lowest
# voltage lies above 80 % of the supply and 0 when its highest lies below 20 %.
# A bit between or moving, a garbled voltage or a word of other than 8 bits
# raises an error.
proc logicbench::held_value {lowest highest vdd} {
    if {[llength $lowest] != 8 || [llength $highest] != 8} {
        error "logicbench: need 8 bits, got [llength $lowest] and [llength $highest]"
    }
    set value 0
    set bit 7
    foreach low $lowest high $highest {
        if {[logicbench::level $low $vdd] eq "1"} {
            set value [expr {$value | (1 << $bit)}]
        } elseif {[logicbench::level $high $vdd] ne "0"} {
            error [format "logicbench: bit %d lies between %.3f and %.3f V" $bit $low $high]
        }
        incr bit -1
    }
    return $value
}
