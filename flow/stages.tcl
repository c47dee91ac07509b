# Flow stages under time-outs

package require Tcl 8.6
namespace eval flowstage {}

# Make a private temporary folder under /tmp, readable by its owner alone.
# The path stays short because ABC inside Yosys hangs when TMPDIR is long.
proc flowstage::private_folder {} {
    if {[catch {exec mktemp -d /tmp/vr_flow.XXXXXX} folder]} {
        error "flow: no private folder under /tmp: $folder"
    }
    file attributes $folder -permissions 0700
    return $folder
}

# Run one stage's command with its output appended to a log. A stage that
# outlives its time-out is stopped with its process group, and one that fails
# or times out raises an error that names it.
proc flowstage::run {stage seconds log command} {
    if {![string is integer -strict $seconds] || $seconds <= 0} {
        error "flow: $stage has no valid time-out ('$seconds')"
    }
    set started [clock milliseconds]
    set status [catch {exec timeout --kill-after=10 $seconds {*}$command >>& $log} message options]
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] in {124 137}} {
            error [format "flow: %s timed out after %d s, see %s" $stage $seconds $log]
        }
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error [format "flow: %s failed with exit status %d after %.1f s, see %s" \
                $stage [lindex $code 2] $elapsed $log]
        }
        if {[lindex $code 0] eq "CHILDKILLED"} {
            error [format "flow: %s was killed by %s after %.1f s, see %s" \
                $stage [lindex $code 2] $elapsed $log]
        }
        error "flow: $stage failed to run: $message"
    }
    return $elapsed
}
