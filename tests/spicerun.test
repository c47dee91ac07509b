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

test dtemp-4 {finds pair 2's hot pnp, and refuses a pnp that is not hot} -body {
    list [sensorbench::dtemp_path [file join $cases netlist_schematic.spice] xq_hot2] \
        [catch {sensorbench::dtemp_path [file join $cases netlist_schematic.spice] xq_ref}]
} -result {{@q.xsensor.xq_hot2.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]} 1}

test clock-1 {a clock rises in ten 0.1 ns pieces and falls 1 ns after its high time} -body {
    set points [sensorbench::clock_points 1.8 5e-6 10e-6 0.5e-6 20u]
    list [llength $points] [lrange $points 2 5] [lrange $points 20 21] [lrange $points 22 25] [lrange $points 26 27]
} -result {54 {5e-06 0 5.0001e-06 0.18} {5.0009e-06 1.62} {5.001e-06 1.8 5.501e-06 1.8} {5.502e-06 0}}

test clock-2 {one rise for each period before the end, the next at one period} -body {
    set points [sensorbench::clock_points 1.8 5e-6 10e-6 0.5e-6 178u]
    set rises [lmap {time level} $points {if {$level == 0.18} {set time} else continue}]
    list [llength $rises] [lindex $rises 1] [lindex $rises end]
} -result {18 1.50001e-05 0.0001750001}

test clock-3 {a high time that fills the period fails} -body {
    sensorbench::clock_points 1.8 5e-6 10e-6 10e-6 178u
} -returnCodes error -match glob -result {*does not fit*}

test clock-4 {a garbled end time fails} -body {
    sensorbench::clock_points 1.8 5e-6 10e-6 0.5e-6 178x
} -returnCodes error -match glob -result {*not a time}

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
