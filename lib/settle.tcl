# Settling time of a waveform

package require Tcl 8.6
namespace eval settle {}

# Return a dict with the keys settled (0 or 1) and seconds, the time after start
# at which values last enter the band of ±band·|target| around target and stay there.
# Where the waveform never stays in the band, or its last value lies more than
# final·|target| from target, seconds is the time from start to the last sample,
# which is only a lower bound, and settled is 0.
proc settle::time {times values target start {band 0.02} {final 0.05}} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "settle: $count times but [llength $values] values"
    }
    if {$count < 2} {
        error "settle: a waveform needs at least two samples"
    }
    foreach number [list $target $start $band $final {*}$times {*}$values] {
        if {![string is double -strict $number]} {
            error "settle: '$number' is not a number"
        }
    }
    if {$target == 0} {
        error "settle: the target is zero, so no relative band exists"
    }
    set last [lindex $times end]
    if {$last <= $start} {
        error "settle: the waveform ends at $last s, before its start at $start s"
    }
    set previous -Inf
    foreach moment $times {
        if {$moment < $previous} {
            error "settle: time runs backwards at $moment s"
        }
        set previous $moment
    }

    # Find the last sample outside the band
    set width [expr {$band * abs($target)}]
    set outside -1
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $target) > $width} {
            set outside $index
            break
        }
    }

    # Report a lower bound when the end is outside either band
    set lower [dict create settled 0 seconds [expr {$last - $start}]]
    if {abs([lindex $values end] - $target) > $final * abs($target)} {
        return $lower
    }
    if {$outside == $count - 1} {
        return $lower
    }
    if {$outside < 0} {
        return [dict create settled 1 seconds 0.0]
    }

    # Interpolate the last entry into the band
    set time0 [lindex $times $outside]
    set time1 [lindex $times $outside+1]
    set value0 [lindex $values $outside]
    set value1 [lindex $values $outside+1]
    set edge [expr {$value0 > $target ? $target + $width : $target - $width}]
    set entry $time1
    if {$value1 != $value0} {
        set entry [expr {$time0 + ($edge - $value0) / ($value1 - $value0) * ($time1 - $time0)}]
    }
    return [dict create settled 1 seconds [expr {max(0.0, $entry - $start)}]]
}
