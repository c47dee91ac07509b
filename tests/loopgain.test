package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib loopgain.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc text_of {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Loop gain A0 over real poles, sampled at 40 points a decade from 1 Hz
proc poles {a0 poles {sign 1}} {
    set frequencies {}
    set real {}
    set imag {}
    for {set k 0} {$k <= 360} {incr k} {
        set f [expr {10.0 ** ($k / 40.0)}]
        set re [expr {$sign * $a0}]
        set im 0.0
        foreach pole $poles {
            # Divide by 1 + j f / pole
            set b [expr {$f / $pole}]
            set d [expr {1.0 + $b * $b}]
            set next_re [expr {($re + $im * $b) / $d}]
            set next_im [expr {($im - $re * $b) / $d}]
            set re $next_re
            set im $next_im
        }
        lappend frequencies $f
        lappend real $re
        lappend imag $im
    }
    return [list $frequencies $real $imag]
}

test loopgain-1 {one pole: unity at A0 times the pole, 90 degrees} -body {
    set margins [loopgain::margins {*}[poles 1000 100.0]]
    list [expr {abs([dict get $margins unity_hz] / 1e5 - 1) < 0.01}] \
        [format %.1f [dict get $margins phase_margin_deg]] [dict exists $margins crossover_hz]
} -result {1 90.1 0}

test loopgain-2 {two poles: unity at 78.6 kHz, 51.9 degrees} -body {
    set margins [loopgain::margins {*}[poles 1000 {100.0 1e5}]]
    list [expr {abs([dict get $margins unity_hz] / 78615 - 1) < 0.01}] \
        [expr {abs([dict get $margins phase_margin_deg] - 51.9) < 0.3}]
} -result {1 1}

test loopgain-3 {three poles: crossover at 316 kHz, 20.8 dB of gain margin} -body {
    set margins [loopgain::margins {*}[poles 1000 {100.0 1e5 1e6}]]
    list [expr {abs([dict get $margins crossover_hz] / 316228 - 1) < 0.01}] \
        [expr {abs([dict get $margins gain_margin_db] - 20.8) < 0.2}] \
        [expr {[dict get $margins phase_margin_deg] < 51.9}]
} -result {1 1 1}

test loopgain-4 {the pole order does not matter} -body {
    set a [loopgain::margins {*}[poles 1000 {1e5 100.0}]]
    set b [loopgain::margins {*}[poles 1000 {100.0 1e5}]]
    expr {abs([dict get $a phase_margin_deg] - [dict get $b phase_margin_deg]) < 1e-6}
} -result 1

test loopgain-5 {a loop gain of the wrong sign fails} -body {
    loopgain::margins {*}[poles 1000 {100.0 1e5} -1]
} -returnCodes error -match glob -result {*not negative feedback*}

test loopgain-6 {a loop gain that never reaches one fails} -body {
    loopgain::margins {*}[poles 1000 {1e9 2e9}]
} -returnCodes error -match glob -result {*never falls through one*}

test loopgain-7 {a garbled point fails} -body {
    lassign [poles 1000 100.0] frequencies real imag
    lset real 5 nan
    loopgain::margins $frequencies $real $imag
} -returnCodes error -match glob -result {*is not a number}

test loopgain-8 {unequal lists fail} -body {
    lassign [poles 1000 100.0] frequencies real imag
    loopgain::margins $frequencies [lrange $real 1 end] $imag
} -returnCodes error -match glob -result {*equal lists*}

test loopgain-9 {the follower's gate moves to the break and the break closes the subcircuit} -body {
    set text [loopgain::break_gate [text_of loopgain_netlist.spice] vr_dac sky130_fd_pr__nfet_01v8_lvt ref_drain loop_break]
    set lines [split $text "\n"]
    list [lindex $lines 2] [lrange $lines 6 9] [lindex $lines 11]
} -result {{XM1 unit_gate loop_break VDD VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1} {{lbreak ref_drain loop_break 1G} {cbreak loop_break loop_break_source 1} {vbreak loop_break_source 0 dc 0 ac 1} .ends} {XM1 a ref_drain VDD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1}}

test loopgain-10 {a missing subcircuit fails} -body {
    loopgain::break_gate [text_of loopgain_netlist.spice] vr_nothing sky130_fd_pr__nfet_01v8_lvt ref_drain loop_break
} -returnCodes error -match glob -result {*no subcircuit vr_nothing*}

test loopgain-11 {two devices on the net fail} -body {
    loopgain::break_gate [text_of loopgain_twice.spice] vr_dac sky130_fd_pr__nfet_01v8_lvt ref_drain loop_break
} -returnCodes error -match glob -result {*2 devices*}

test loopgain-12 {no device on the net fails} -body {
    loopgain::break_gate [text_of loopgain_netlist.spice] vr_dac sky130_fd_pr__nfet_01v8_lvt unit_gate loop_break
} -returnCodes error -match glob -result {*0 devices*}

cleanupTests
