# ngspice runs for the command benches

package require Tcl 8.6
namespace eval spicerun {}

# Run one deck in batch mode in its own folder and return its log.
# A non-zero exit, a simulator error or an aborted analysis raises an error.
proc spicerun::run {deck} {
    set folder [file dirname [file normalize $deck]]
    set log [file rootname $deck].log
    set started [clock milliseconds]
    puts "running [file tail $deck]"
    # Run from the deck's folder, because d_cosim finds its image by a relative path.
    set here [pwd]
    cd $folder
    set status [catch {
        exec ngspice -b [file tail $deck] >& [file tail $log] << ""
    } message]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "finished [file tail $deck] in %.1f s" $seconds]
    if {$status != 0 && ![string match {*child process exited normally*} $message]} {
        error "spicerun: ngspice failed on $deck: $message (log $log)"
    }
    foreach pattern {{^Error} {^ERROR} {[Ee]rror: } {[Tt]imestep too small} {doAnalyses: } {simulation\(s\) aborted}} {
        if {[regexp -line -- ".*$pattern.*" $text line]} {
            error "spicerun: $deck: [string trim $line] (log $log)"
        }
    }
    return $text
}

# Collect "RESULT name value" lines from a log into a dict.
# A repeated name, a garbled value or a missing expected name raises an error.
proc spicerun::results {text expected} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^RESULT\s+(\S+)\s*(.*)$} [string trim $line] -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "spicerun: result $name is '$value', not a number"
        }
        if {[dict exists $found $name]} {
            error "spicerun: result $name appears twice"
        }
        dict set found $name $value
    }
    foreach name $expected {
        if {![dict exists $found $name]} {
            error "spicerun: result $name is missing"
        }
    }
    return $found
}
