package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib flowreport.tcl]
set cases [file join $root tests cases]

# Read one case file
proc case_text {name} {
    global cases
    flowreport::text [file join $cases flowreport_$name.txt]
}

# Take the worst slacks of one corner case
proc case_worst {name} {
    flowreport::worst_slacks [flowreport::corner_slacks [case_text $name] {slow fast}]
}

# Lay out a finished run's reports and route log, leaving out the named file
proc run_folder {name {missing ""}} {
    global cases
    set folder [makeDirectory $name]
    file mkdir [file join $folder reports] [file join $folder logs]
    foreach {case target} {
        corners_known reports/6_corners.rpt
        finish_known reports/6_finish.rpt
        route_drc reports/5_route_drc.rpt
        route_log logs/5_2_route.log
    } {
        if {$target ne $missing} {
            file copy -force [file join $cases flowreport_$case.txt] [file join $folder $target]
        }
    }
    return $folder
}

set clean_log "\[INFO DRT-0199\]   Number of violations = 3.\n\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO ANT-0002\] Found 0 net violations.\n"

# Slack at each corner
test flowreport-1 {the known report gives each corner's worst setup and hold} -body {
    flowreport::corner_slacks [case_text corners_known] {slow fast}
} -result {slow {setup 2.6110 hold 0.5126} fast {setup 4.8704 hold 0.1376}}

test flowreport-2 {the known report's worst setup is slow and its worst hold fast} -body {
    case_worst corners_known
} -result {setup_slack_ns 2.6110 setup_corner slow hold_slack_ns 0.1376 hold_corner fast}

test flowreport-3 {a slow corner worse than the fast one in setup and hold} -body {
    case_worst corners_slow_worse
} -result {setup_slack_ns -0.2500 setup_corner slow hold_slack_ns 0.0200 hold_corner slow}

test flowreport-4 {a fast corner worse than the slow one in setup and hold} -body {
    case_worst corners_fast_worse
} -result {setup_slack_ns 0.5000 setup_corner fast hold_slack_ns -0.0400 hold_corner fast}

test flowreport-5 {the worst path group is taken whichever comes first} -body {
    flowreport::corner_slacks [case_text corners_group_order] {slow fast}
} -result {slow {setup 1.2500 hold 0.5126} fast {setup 4.8704 hold 0.0900}}

test flowreport-6 {a missing report fails} -body {
    case_text no_such_report
} -returnCodes error -match glob -result {flowreport: cannot read *flowreport_no_such_report.txt}

test flowreport-7 {a report without the fast hold section fails} -body {
    flowreport::corner_slacks [case_text corners_no_fast_hold] {slow fast}
} -returnCodes error -result {flowreport: no section 'fast report_checks -path_delay min'}

test flowreport-8 {a slack that does not parse fails} -body {
    flowreport::corner_slacks [case_text corners_garbled] {slow fast}
} -returnCodes error -result {flowreport: '0.13.76' is not a number in '0.13.76   slack (MET)'}

test flowreport-9 {a negative slack marked MET fails} -body {
    set text [string map {" 2.6110   slack (MET)" "-2.6110   slack (MET)"} [case_text corners_known]]
    flowreport::corner_slacks $text {slow fast}
} -returnCodes error -result {flowreport: slack -2.6110 is marked MET at corner slow}

test flowreport-10 {a fast section timed at the slow corner fails} -body {
    set text [string map {"Corner: fast" "Corner: slow"} [case_text corners_known]]
    flowreport::corner_slacks $text {slow fast}
} -returnCodes error -result {flowreport: a max path at corner fast is timed at corner slow}

test flowreport-11 {a setup path in a hold section fails} -body {
    set text [string map {"Path Type: min" "Path Type: max"} [case_text corners_known]]
    flowreport::corner_slacks $text {slow fast}
} -returnCodes error -result {flowreport: a path at corner slow is not a min path}

test flowreport-12 {a section without paths fails} -body {
    flowreport::path_slack "No paths found.\n" fast max
} -returnCodes error -result {flowreport: no max path at corner fast}

test flowreport-13 {a corner the report does not hold fails} -body {
    flowreport::corner_slacks [case_text corners_known] {slow fast nokit}
} -returnCodes error -result {flowreport: no section 'nokit report_checks -path_delay max'}

test flowreport-14 {a text without sections fails} -body {
    flowreport::corner_slacks "" {slow fast}
} -returnCodes error -result {flowreport: the text has no report sections}

# Electrical violations
test flowreport-15 {the final report's slew, cap and fanout counts} -body {
    flowreport::electrical [case_text finish_known]
} -result {max_slew 2 max_cap 1 max_fanout 0}

test flowreport-16 {a count that does not parse fails} -body {
    flowreport::electrical [case_text finish_garbled]
} -returnCodes error -result {flowreport: cannot read the count in 'max cap violation count one'}

test flowreport-17 {a final report without the fanout count fails} -body {
    flowreport::electrical [string map {max_fanout_violation_count max_fanout_check} [case_text finish_known]]
} -returnCodes error -result {flowreport: no section 'finish max_fanout_violation_count'}

# Routing and antenna violations
test flowreport-18 {the route log's last counts, matched by the DRC report} -body {
    flowreport::route [case_text route_drc] [case_text route_log]
} -result {drc 2 antenna 1}

test flowreport-19 {an empty DRC report with a last count of zero is clean} -body {
    flowreport::route "" $clean_log
} -result {drc 0 antenna 0}

test flowreport-20 {a DRC report that disagrees with the log fails} -body {
    flowreport::route [case_text route_drc] $clean_log
} -returnCodes error -result {flowreport: the DRC report lists 2 violations, the route log counts 0}

test flowreport-21 {a log without a routing count fails} -body {
    flowreport::route "" "\[INFO ANT-0002\] Found 0 net violations.\n"
} -returnCodes error -result {flowreport: the route log gives no count of routing violations (DRT-0199)}

test flowreport-22 {a routing count that does not parse fails} -body {
    flowreport::route "" [string map {"= 0." "= none."} $clean_log]
} -returnCodes error -result {flowreport: cannot read the count of routing violations in '[INFO DRT-0199]   Number of violations = none.'}

test flowreport-23 {a log without an antenna check fails} -body {
    flowreport::route "" [string map {"\[INFO ANT-0002\] Found 0 net violations.\n" ""} $clean_log]
} -returnCodes error -result {flowreport: the route log gives no count of antenna violations (ANT-0002)}

# Whole run
test flowreport-24 {a run's violations add up and its slacks are the worst} -body {
    set folder [run_folder run_known]
    set figures [flowreport::figures [file join $folder reports] [file join $folder logs] {slow fast}]
    lmap key {violations drc antenna max_slew max_cap max_fanout setup_slack_ns hold_slack_ns} {
        dict get $figures $key
    }
} -result {6 2 1 2 1 0 2.6110 0.1376}

test flowreport-25 {a run without its final report fails} -body {
    set folder [run_folder run_no_finish reports/6_finish.rpt]
    flowreport::figures [file join $folder reports] [file join $folder logs] {slow fast}
} -returnCodes error -match glob -result {flowreport: cannot read */run_no_finish/reports/6_finish.rpt}

test flowreport-26 {a run without its route log fails} -body {
    set folder [run_folder run_no_log logs/5_2_route.log]
    flowreport::figures [file join $folder reports] [file join $folder logs] {slow fast}
} -returnCodes error -match glob -result {flowreport: cannot read */run_no_log/logs/5_2_route.log}

cleanupTests
