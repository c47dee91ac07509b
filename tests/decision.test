package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib decision.tcl]

# VO settles at 0.90 V on the trim and 0.86 V one code up: a step of 40 mV
test decision-1 {errors in steps: 4 mV after the floor, 10 mV after the ceiling} -body {
    set e [decision::errors 0.90 0.86 0.896 0.87]
    list [format %.3f [dict get $e step]] [format %.3f [dict get $e floor]] \
        [format %.3f [dict get $e ceiling]] [format %.3f [dict get $e worst]]
} -result {0.040 0.100 0.250 0.250}

test decision-2 {the worst is the floor's when it is the larger, and signs do not matter} -body {
    set e [decision::errors 0.90 0.86 0.92 0.855]
    list [format %.3f [dict get $e floor]] [format %.3f [dict get $e ceiling]] [format %.3f [dict get $e worst]]
} -result {0.500 0.125 0.500}

test decision-3 {each error is taken against its own trial's settled value} -body {
    # VO after the ceiling at the trim's value is a whole step off
    format %.3f [dict get [decision::errors 0.90 0.86 0.90 0.90] ceiling]
} -result {1.000}

test decision-4 {a code up that raises VO is refused} -body {
    decision::errors 0.86 0.90 0.86 0.90
} -returnCodes error -match glob -result {decision: one code up raised VO*}

test decision-5 {a garbled or missing value is refused} -body {
    list [catch {decision::errors 0.90 0.86 {} 0.87} a] [catch {decision::errors 0.90 0.86 0.9 nan} b] \
        [catch {decision::errors 0.90 0.86 0.9 0.9x} c] $a
} -result {1 1 1 {decision: vo_after_floor is not a number: ""}}

# CLK rises at 30 and 70 us and falls one pulse width later; LCLK follows the fall by 2 ns
test decision-6 {margin: the lesser time from CMP to LCLK, in both orders} -body {
    set a [decision::margin {30e-6 30.02e-6 30.502e-6 70e-6 70.01e-6 70.502e-6} 0.5e-6]
    set b [decision::margin {30e-6 30.01e-6 30.502e-6 70e-6 70.02e-6 70.502e-6} 0.5e-6]
    list [format %.1f [expr {1e9 * $a}]] [format %.1f [expr {1e9 * $b}]]
} -result {482.0 482.0}

test decision-7 {margin follows the pulse width: 0.2 and 1 us} -body {
    set short [decision::margin {30e-6 30.01e-6 30.202e-6 70e-6 70.02e-6 70.202e-6} 0.2e-6]
    set long [decision::margin {30e-6 30.01e-6 31.002e-6 70e-6 70.02e-6 71.002e-6} 1e-6]
    list [format %.1f [expr {1e9 * $short}]] [format %.1f [expr {1e9 * $long}]]
} -result {182.0 982.0}

test decision-8 {a decision later than 100 ns after its edge is refused} -body {
    decision::margin {30e-6 30.2e-6 30.502e-6} 0.5e-6
} -returnCodes error -match glob -result {decision: at the 30.000 us edge CMP changed at 30.2000 us*}

test decision-9 {LCLK rising before CMP changes is refused: the logic took the old decision} -body {
    decision::margin {30e-6 30.05e-6 30.04e-6} 0.5e-6
} -returnCodes error -match glob -result {decision: at the 30.000 us edge*LCLK rose at 30.0400 us*}

test decision-10 {LCLK on CLK's rise, not its fall, is refused} -body {
    decision::margin {30e-6 30.01e-6 30.02e-6} 1e-6
} -returnCodes error -match glob -result {decision: at the 30.000 us edge*LCLK rose at 30.0200 us, with CLK falling at 31.0000 us}

test decision-11 {LCLK more than 100 ns after CLK's fall is refused, at either width} -body {
    list [catch {decision::margin {30e-6 30.05e-6 30.65e-6} 0.5e-6}] \
        [catch {decision::margin {30e-6 30.05e-6 31.15e-6} 1e-6}] \
        [catch {decision::margin {30e-6 30.05e-6 30.502e-6 70e-6 70.05e-6 70.8e-6} 0.5e-6}]
} -result {1 1 1}

test decision-12 {a 1 us pulse judged as a 0.5 us pulse is refused} -body {
    decision::margin {30e-6 30.01e-6 31.002e-6} 0.5e-6
} -returnCodes error -match glob -result {decision: at the 30.000 us edge*with CLK falling at 30.5000 us}

test decision-13 {a missing time, a garbled list or a bad width is refused} -body {
    list [catch {decision::margin {30e-6 30.05e-6} 0.5e-6}] [catch {decision::margin {} 0.5e-6}] \
        [catch {decision::margin {30e-6 x 30.502e-6} 0.5e-6}] [catch {decision::margin {30e-6 30.05e-6 30.502e-6} {}}] \
        [catch {decision::margin {30e-6 30.05e-6 30.502e-6} -0.5e-6}] [catch {decision::margin {30e-6 30.05e-6 30.502e-6}}]
} -result {1 1 1 1 1 1}

test decision-14 {pulse width: microseconds to seconds, 0.5 us when unset} -body {
    list [decision::pulse_width 0.2] [decision::pulse_width 1] [decision::pulse_width {}] [decision::pulse_width " "]
} -result {2e-7 1e-6 0.5e-6 0.5e-6}

test decision-15 {pulse width: garbled or out of range is refused} -body {
    list [catch {decision::pulse_width 1us}] [catch {decision::pulse_width 0}] \
        [catch {decision::pulse_width -0.2}] [catch {decision::pulse_width 5}] [catch {decision::pulse_width nan}]
} -result {1 1 1 1 1}

cleanupTests
