# OpenROAD flow report reader

package require Tcl 8.6
namespace eval flowreport {}

# Return the whole text of a report or log.
proc flowreport::text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "flowreport: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return a number printed in a report, or raise an error naming the line.
proc flowreport::number {value line} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "flowreport: '$value' is not a number in '[string trim $line]'"
    }
    return $value
}

# Split a report in the flow's metrics layout, where each section is a title
# line between a rule of '=' and a rule of '-', into a dict of title to body.
proc flowreport::sections {text} {
    set lines [split $text "\n"]
    set sections [dict create]
    set title ""
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        if {[regexp {^={20,}\s*$} $line]
                && [regexp {^-{20,}\s*$} [lindex $lines [expr {$index + 2}]]]} {
            set title [string trim [lindex $lines [expr {$index + 1}]]]
            if {[dict exists $sections $title]} {
                error "flowreport: section '$title' appears twice"
            }
            dict set sections $title ""
            incr index 3
            continue
        }
        if {$title ne ""} {
            dict append sections $title "$line\n"
        }
        incr index
    }
    if {![dict size $sections]} {
        error "flowreport: the text has no report sections"
    }
    return $sections
}

# Return the body of one section.
proc flowreport::section {sections title} {
    if {![dict exists $sections $title]} {
        error "flowreport: no section '$title'"
    }
    return [dict get $sections $title]
}

# Return the worst slack of the paths that report_checks printed for one
# corner and one kind of delay (max or min). Every path must name that corner
# and delay, and its MET or VIOLATED must agree with the sign of its slack.
proc flowreport::path_slack {body corner delay} {
    set paths [regexp -all -inline -indices -line {^Startpoint:} $body]
    if {![llength $paths]} {
        error "flowreport: no $delay path at corner $corner"
    }
    set starts [lmap range $paths {lindex $range 0}]
    lappend starts [string length $body]
    set worst ""
    foreach start [lrange $starts 0 end-1] end [lrange $starts 1 end] {
        set path [string range $body $start [expr {$end - 1}]]
        if {![regexp -line {^Corner:\s*(\S+)\s*$} $path -> found]} {
            error "flowreport: a $delay path at corner $corner names no corner"
        }
        if {$found ne $corner} {
            error "flowreport: a $delay path at corner $corner is timed at corner $found"
        }
        if {![regexp -line {^Path Type:\s*(\S+)\s*$} $path -> type] || $type ne $delay} {
            error "flowreport: a path at corner $corner is not a $delay path"
        }
        set lines [regexp -all -inline -line {^.*\mslack\M.*$} $path]
        if {[llength $lines] != 1} {
            error "flowreport: a $delay path at corner $corner has [llength $lines] slack lines, not 1"
        }
        set line [lindex $lines 0]
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]} {
            error "flowreport: cannot read the slack line '[string trim $line]'"
        }
        set value [number $value $line]
        if {($state eq "MET" && $value < 0) || ($state eq "VIOLATED" && $value > 0)} {
            error "flowreport: slack $value is marked $state at corner $corner"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# Return {CORNER {setup S hold H}} for each corner, in ns, from the report of
# the worst paths at each corner.
proc flowreport::corner_slacks {text corners} {
    set sections [sections $text]
    set result [dict create]
    foreach corner $corners {
        foreach {delay check} {max setup min hold} {
            set body [section $sections "$corner report_checks -path_delay $delay"]
            dict set result $corner $check [path_slack $body $corner $delay]
        }
    }
    return $result
}

# Return setup_slack_ns and hold_slack_ns, the worst over the corners, and
# setup_corner and hold_corner, where each was found.
proc flowreport::worst_slacks {slacks} {
    if {![dict size $slacks]} {
        error "flowreport: no corner to take the worst slack from"
    }
    set result [dict create]
    foreach check {setup hold} {
        set worst ""
        dict for {corner values} $slacks {
            set value [dict get $values $check]
            if {$worst eq "" || $value < $worst} {
                set worst $value
                set where $corner
            }
        }
        dict set result ${check}_slack_ns $worst
        dict set result ${check}_corner $where
    }
    return $result
}

# Return max_slew, max_cap and max_fanout, the violation counts in the final
# report.
proc flowreport::electrical {text} {
    set sections [sections $text]
    set result [dict create]
    foreach {key title words} {
        max_slew max_slew_violation_count "max slew violation count"
        max_cap max_cap_violation_count "max cap violation count"
        max_fanout max_fanout_violation_count "max fanout violation count"
    } {
        set body [string trim [section $sections "finish $title"]]
        if {![regexp "^$words (\\S+)\$" $body -> count] || ![string is digit -strict $count]} {
            error "flowreport: cannot read the count in '$body'"
        }
        dict set result $key [scan $count %d]
    }
    return $result
}

# Return the last count that a log prints in lines that carry a message
# identifier, taking the count from the pattern's one group.
proc flowreport::last_count {log identifier pattern what} {
    set lines [regexp -all -inline -line "^.*\\m$identifier\\M.*\$" $log]
    if {![llength $lines]} {
        error "flowreport: the route log gives no count of $what ($identifier)"
    }
    set line [lindex $lines end]
    if {![regexp $pattern $line -> count] || ![string is digit -strict $count]} {
        error "flowreport: cannot read the count of $what in '[string trim $line]'"
    }
    return [scan $count %d]
}

# Return drc and antenna, the routing violations left after detailed routing
# and the nets that break the antenna rule in the last check. The router's
# DRC report must list as many violations as its log counts last.
proc flowreport::route {drc log} {
    set drc_count [last_count $log DRT-0199 \
        {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$} "routing violations"]
    set listed [regexp -all -line {^violation type:} $drc]
    if {$listed != $drc_count} {
        error "flowreport: the DRC report lists $listed violations, the route log counts $drc_count"
    }
    set antenna [last_count $log ANT-0002 \
        {^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$} "antenna violations"]
    return [dict create drc $drc_count antenna $antenna]
}

# Return the figures of a finished run from its reports and logs folders:
# violations (routing DRC, antenna nets, max slew, max cap and max fanout),
# setup_slack_ns and hold_slack_ns (the worst over the corners), and each
# part of them.
proc flowreport::figures {reports logs corners} {
    set slacks [corner_slacks [text [file join $reports 6_corners.rpt]] $corners]
    set figures [worst_slacks $slacks]
    set figures [dict merge $figures \
        [route [text [file join $reports 5_route_drc.rpt]] [text [file join $logs 5_2_route.log]]] \
        [electrical [text [file join $reports 6_finish.rpt]]]]
    set violations 0
    foreach key {drc antenna max_slew max_cap max_fanout} {
        incr violations [dict get $figures $key]
    }
    dict set figures violations $violations
    dict set figures corners $slacks
    return $figures
}
