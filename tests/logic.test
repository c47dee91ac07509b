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


# Run the reset test against a copy of the logic; return the count it prints.
proc reset_unknowns {source} {
    global root work
    set image [file join $work reset.vvp]
    exec iverilog -g2012 -o $image $source [file join $root benches vr_cal_reset_tb.sv]
    set output [exec vvp -n $image 2>@1]
    if {![regexp -line {^reset_unknowns = (\d+)$} $output -> count]} {
        error "no count of unknown bits"
    }
    return $count
}

test logic-2 {the reset test finds no unknown output of the logic} -body {
    reset_unknowns [file join $root rtl vr_cal.sv]
} -result 0

test logic-3 {without a reset of the search value, trim and code are unknown at both checks (32 bits)} -body {
    # Deliberate test bug: drop the reset of the search value in a copy.
    set channel [open [file join $root rtl vr_cal.sv] r]
    set text [read $channel]
    close $channel
    if {![regsub {value <= MIDSCALE;\s*trial <= 8'h00;\s*busy  <= 1'b0;} $text {trial <= 8'h00; busy <= 1'b0;} text]} {
        error "the reset branch of the logic was not found"
    }
    set copy [file join $work vr_cal_noreset.sv]
    set channel [open $copy w]
    puts $channel $text
    close $channel
    reset_unknowns $copy
} -result 32

test logic-4 {the logic bench fails when the reset test prints no count} -body {
    set copy [file join $work vr_cal_silent.sv]
    set channel [open $copy w]
    puts $channel "module vr_cal(input logic clk, rst_n, start, cmp, load, input logic \[7:0\] code_in, win_lo, win_hi,"
    puts $channel "    output logic \[7:0\] trim, code, output logic done, in_window); initial \$finish; endmodule"
    close $channel
    reset_unknowns $copy
} -returnCodes error -result {no count of unknown bits}

cleanupTests
