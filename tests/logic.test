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


source [file join $root lib logicbench.tcl]

# Run the reset test against a copy of the logic; return the counts it prints.
proc reset_counts {source} {
    global root work
    set image [file join $work reset.vvp]
    exec iverilog -g2012 -o $image $source [file join $root benches vr_cal_reset_tb.sv]
    set output [exec vvp -n $image 2>@1]
    puts [join [lsearch -all -inline -regexp [split $output "\n"] {FAILED|= }] "\n"]
    return [logicbench::reset_counts $output]
}

# Write a copy of the logic with one change; the change must apply.
proc mutant {name pattern replacement} {
    global root work
    set channel [open [file join $root rtl vr_cal.sv] r]
    set text [read $channel]
    close $channel
    if {![regsub $pattern $text $replacement text]} {
        error "the pattern of $name was not found in the logic"
    }
    set copy [file join $work vr_cal_$name.sv]
    set channel [open $copy w]
    puts $channel $text
    close $channel
    return $copy
}

test logic-2 {the reset test finds no unknown output and no failed wake-up or select check} -body {
    reset_counts [file join $root rtl vr_cal.sv]
} -result {reset_unknowns 0 wake_failures 0 select_failures 0}

test logic-3 {without a reset of the search value, trim and code are unknown at both reset checks (32 bits)} -body {
    # Deliberate test bug: drop the reset of the search value in a copy.
    dict get [reset_counts [mutant noreset {value <= MIDSCALE;\s*trial <= 8'h00;\s*busy  <= 1'b0;} \
        {trial <= 8'h00; busy <= 1'b0;}]] reset_unknowns
} -result 32

test logic-4 {the reset test's counts are missing when the logic stops the test} -body {
    set copy [file join $work vr_cal_silent.sv]
    set channel [open $copy w]
    puts $channel "module vr_cal(input logic clk, rst_n, pd, start, cmp, load, sel, input logic \[7:0\] code_in, win_lo, win_hi,"
    puts $channel "    output logic \[7:0\] trim, code, output logic done, in_window, msel); initial \$finish; endmodule"
    close $channel
    reset_counts $copy
} -returnCodes error -result {logicbench: the reset test printed 0 lines of reset_unknowns}

test logic-5 {with pd left out of the reset, outputs are unknown after power-down (12 bits, 3 wake-up and 4 select checks)} -body {
    # Deliberate test bug: the search ignores pd.
    reset_counts [mutant pd_ignored {assign reset_n = rst_n & ~pd;} {assign reset_n = rst_n;}]
} -result {reset_unknowns 12 wake_failures 3 select_failures 4}

test logic-6 {without the wake-up time, start and load are taken at once (8 wake-up and 8 select checks)} -body {
    # Deliberate test bug: the logic is always awake.
    reset_counts [mutant always_awake {assign awake = [^;]*;} {assign awake = 1'b1;}]
} -result {reset_unknowns 0 wake_failures 8 select_failures 8}

test logic-7 {a wake-up time of 5 or 7 periods fails 2 wake-up and 2 select checks each} -body {
    # Deliberate test bug: one period short, then one long.
    lmap periods {5 7} {
        set counts [reset_counts [mutant wake_$periods {WAKE_PERIODS = 3'd6;} "WAKE_PERIODS = 3'd$periods;"]]
        list [dict get $counts wake_failures] [dict get $counts select_failures]
    }
} -result {{2 2} {2 2}}

test logic-8 {a reset that ends inside power-down keeps the wake-up time} -body {
    # Deliberate test bug: pd marks the power-down on its rising edge only, and
    # a reset inside power-down clears the mark.
    set copy [mutant pd_edge {always_ff @\(posedge rst_n or posedge pd\) begin\s*if \(pd\) begin\s*slept <= 1'b1;\s*end else begin\s*slept <= 1'b0;\s*end\s*end} \
        {always_ff @(posedge pd or negedge rst_n) slept <= rst_n;}]
    dict get [reset_counts $copy] wake_failures
} -result 6

# Pattern of the pair select's register in the logic
set select_register {always_ff @\(posedge clk or negedge reset_n\) begin\s*if \(!reset_n\) begin\s*msel <= 1'b0;\s*end else if \(\(start \|\| load\) && awake\) begin\s*msel <= sel;\s*end\s*end}

test logic-9 {a select that follows SEL without a register fails 14 select checks} -body {
    # Deliberate test bug: SEL drives the pair select directly.
    reset_counts [mutant select_through $select_register {assign msel = sel;}]
} -result {reset_unknowns 2 wake_failures 0 select_failures 14}

test logic-10 {a select taken in the wake-up time fails 8 select checks} -body {
    # Deliberate test bug: start and load take SEL while the search ignores them.
    reset_counts [mutant select_unawake $select_register \
        {always_ff @(posedge clk or negedge reset_n) msel <= !reset_n ? 1'b0 : (start || load) ? sel : msel;}]
} -result {reset_unknowns 0 wake_failures 0 select_failures 8}

test logic-11 {a select without a reset is unknown at both reset checks and fails 14 select checks} -body {
    # Deliberate test bug: the select's register has no reset.
    reset_counts [mutant select_unreset $select_register \
        {always_ff @(posedge clk) if ((start || load) \&\& awake) msel <= sel;}]
} -result {reset_unknowns 2 wake_failures 0 select_failures 14}

cleanupTests
