# DAC unit current spread

package require Tcl 8.6
namespace eval unitspread {}

# Read the lines "unit NAME INDEX CURRENT" of an ngspice log and return a
# dict of NAME to its currents in index order. Each name must hold exactly
# count samples, indices 0 to count - 1 once each, every current positive.
proc unitspread::read {path count} {
    if {![file readable $path]} {
        error "unitspread: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set table [dict create]
    foreach line [split $text "\n"] {
        if {![string match "unit *" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "unitspread: $path has a garbled line '$line'"
        }
        lassign $fields - name index current
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            error "unitspread: $path has index '$index' for $name, not 0 to [expr {$count - 1}]"
        }
        if {![string is double -strict $current] || [string match -nocase *nan* $current] || $current <= 0} {
            error "unitspread: $path has current '$current' for $name $index, not a positive number"
        }
        if {[dict exists $table $name $index]} {
            error "unitspread: $path has $name $index twice"
        }
        dict set table $name $index $current
    }
    if {![dict size $table]} {
        error "unitspread: $path holds no unit currents"
    }

    # Check every name's count and put its currents in index order
    set result [dict create]
    dict for {name currents} $table {
        if {[dict size $currents] != $count} {
            error "unitspread: $path holds [dict size $currents] samples of $name, not $count"
        }
        set values {}
        for {set index 0} {$index < $count} {incr index} {
            lappend values [dict get $currents $index]
        }
        dict set result $name $values
    }
    return $result
}

# Return mean_na and sigma_pct, the standard deviation over the mean in
# percent, of a list of currents in amperes.
proc unitspread::figures {currents} {
    set count [llength $currents]
    if {$count < 2} {
        error "unitspread: $count samples are too few for a spread"
    }
    set sum 0.0
    foreach current $currents {
        set sum [expr {$sum + $current}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach current $currents {
        set squares [expr {$squares + ($current - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create mean_na [expr {$mean * 1e9}] sigma_pct [expr {100 * $sigma / $mean}]]
}

# Return the spread of candidate over the spread of reference.
proc unitspread::ratio {reference candidate} {
    set base [dict get $reference sigma_pct]
    if {$base <= 0} {
        error "unitspread: the reference has no spread"
    }
    return [expr {[dict get $candidate sigma_pct] / $base}]
}
