# ngspice wrdata reader

package require Tcl 8.6
namespace eval wrdata {}

# Read a file written with wr_singlescale and wr_vecnames set.
# Returns a dict of vector name to list of numbers; the scale comes first.
# Raise an error on a missing file, a missing header or a garbled number.
proc wrdata::read {path} {
    if {![file readable $path]} {
        error "wrdata: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "wrdata: $path has no header of vector names"
    }
    set result [dict create]
    foreach name $names {
        dict set result $name {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "wrdata: $path line $number has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]} {
                error "wrdata: $path line $number: '$field' is not a number"
            }
            dict lappend result $name $field
        }
    }
    if {$number < 2} {
        error "wrdata: $path holds no data"
    }
    return $result
}

# Return the named vector, or raise an error that names what is there.
proc wrdata::vector {data name} {
    if {![dict exists $data $name]} {
        error "wrdata: no vector '$name' (found: [dict keys $data])"
    }
    return [dict get $data $name]
}
