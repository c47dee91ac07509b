package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib spicerun.tcl]
source [file join $here .. lib sensorbench.tcl]
set cases [file join $here cases]

test results-1 {reads RESULT lines among others} -body {
    spicerun::results "Circuit: x\nRESULT vout_0 9.000000e-01\nnoise\nRESULT trim 137" {vout_0 trim}
} -result {vout_0 9.000000e-01 trim 137}

test results-2 {a missing result fails} -body {
    spicerun::results "RESULT vout_0 0.9" {vout_0 vout_1}
} -returnCodes error -match glob -result {*vout_1 is missing}

test results-3 {a garbled result fails} -body {
    spicerun::results "RESULT vout_0 0.9V" {vout_0}
} -returnCodes error -match glob -result {*not a number}

test results-4 {a repeated result fails} -body {
    spicerun::results "RESULT trim 1\nRESULT trim 2" {trim}
} -returnCodes error -match glob -result {*appears twice}

test dtemp-1 {finds the hot pnp in a schematic netlist} -body {
    sensorbench::dtemp_path [file join $cases netlist_schematic.spice]
} -result {@q.xsensor.xq_hot.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]}

test dtemp-2 {finds it under another instance name in an extracted netlist} -body {
    sensorbench::dtemp_path [file join $cases netlist_extracted.spice]
} -result {@q.xsensor.xq_hot.x0.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]}

test dtemp-3 {a netlist without vr_pnp fails} -body {
    sensorbench::dtemp_path [file join $cases netlist_nopnp.spice]
} -returnCodes error -match glob -result {*no kit pnp*}

test levels-1 {window and code levels, most significant bit first} -body {
    sensorbench::levels -100 100 1
} -result {low high high low low high low low high low low high high high low low low low low low low low low high}

# Write a small deck into a scratch folder and return its path.
proc scratch_deck {name body} {
    set folder [makeDirectory spicerun_$name]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel "spicerun $name\nv1 a 0 1\nr1 a 0 1k\n.control\n$body\n.endc\n.end"
    close $channel
    return $path
}

test run-1 {a clean run returns its log with the results} -body {
    set log [spicerun::run [scratch_deck clean "op\nlet result = v(a)\necho RESULT va \$&result"]]
    expr {[dict get [spicerun::results $log {va}] va] == 1.0}
} -result 1

test run-2 {a simulator error in the log fails the run} -body {
    spicerun::run [scratch_deck broken "op\nlet result = v(nowhere)\necho RESULT va \$&result"]
} -returnCodes error -match glob -result {spicerun: *rror*}

cleanupTests
