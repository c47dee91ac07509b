package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests logic]
file mkdir $work

# Compile and run one Icarus testbench; return its last line.
proc run_bench {bench sources} {
    global root work
    set image [file join $work $bench.vvp]
    set files [lmap source $sources {file join $root $source}]
    exec iverilog -g2012 -o $image {*}$files
    set output [exec vvp -n $image 2>@1]
    puts $output
    return [lindex [lsearch -all -inline -regexp [split $output "\n"] {^(PASS|FAIL) }] end]
}

test logic-1 {search, code mapping, window and reset in Icarus} -body {
    run_bench vr_cal_tb {rtl/vr_cal.sv tests/logic/vr_cal_tb.sv}
} -result {PASS vr_cal_tb}

cleanupTests
