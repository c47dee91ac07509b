package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib modelparams.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set work [file join [file dirname [file normalize [info script]]] .. build tests modelparams]
file mkdir $work

# Read a case file as text
proc case_text {name} {
    global cases
    set channel [open [file join $cases modelparams_$name.txt] r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures of a made-up chain with round numbers, as the block decks print them
proc round_figures {} {
    set figures [modelparams::printed [case_text blocks] {slope_mv_per_c offset_mv chain_gain
        input_uv_per_na settle_us vout_low vout_high switch_kohm_max emitter_ua rout_kohm}]
    dict set figures span_ua 5.1
    return $figures
}

# Parameters rounded to a fixed number of digits
proc rounded {parameters} {
    dict map {name value} $parameters {format %.6g $value}
}

test modelparams-1 {print and meas lines are both read} -body {
    modelparams::printed [case_text blocks] {chain_gain vout_high settle_us}
} -result {chain_gain 7.0000000000e+02 settle_us 4.6051701860e+00 vout_high 1.450000e+00}

test modelparams-2 {a missing figure fails} -body {
    modelparams::printed [case_text blocks] {chain_gain span_ua}
} -returnCodes error -result {modelparams: span_ua is missing}

test modelparams-3 {a garbled figure fails} -body {
    modelparams::printed [case_text garbled] {offset_mv chain_gain}
} -returnCodes error -result {modelparams: chain_gain is '7.0e+02x', not a number}

test modelparams-4 {a figure printed twice with two values fails} -body {
    modelparams::printed [case_text twice] {chain_gain}
} -returnCodes error -match glob -result {*printed twice*}

test modelparams-5 {round figures give the known parameters} -body {
    rounded [modelparams::derive [round_figures]]
} -result {slope_hot 0.0018 slope_ref 0.0018 offset -0.0005 slope_hot2 0.0018 slope_ref2 0.0018 offset2 -0.0005 gain 700 tau 1e-06 r_out 200000 lsb 0.0002 vlin_lo 0.35 vlin_hi 1.45 r_on 1500}

test modelparams-5a {a negative OTA offset gives both pairs a positive model offset} -body {
    set figures [round_figures]
    dict set figures offset_mv -0.75
    set parameters [modelparams::derive $figures]
    format "%.6g %.6g" [dict get $parameters offset] [dict get $parameters offset2]
} -result {0.00075 0.00075}

test modelparams-5b {an emitter current e times the bench's lowers the slope by k/q} -body {
    set figures [round_figures]
    dict set figures emitter_ua [expr {4.0 * exp(1)}]
    set parameters [modelparams::derive $figures]
    lmap name {slope_hot slope_ref slope_hot2 slope_ref2} {
        format %.6g [expr {1e6 * (0.0018 - [dict get $parameters $name])}]
    }
} -result {86.1733 86.1733 86.1733 86.1733}

test modelparams-6 {twice the DAC span gives twice the LSB} -body {
    set figures [round_figures]
    dict set figures span_ua 10.2
    format %.6g [dict get [modelparams::derive $figures] lsb]
} -result 0.0004

test modelparams-7 {a falling DAC current fails, since its sense is swapped} -body {
    set figures [round_figures]
    dict set figures span_ua -5.1
    modelparams::derive $figures
} -returnCodes error -result {modelparams: span_ua is -5.1, but it must be positive}

test modelparams-8 {a negative chain gain fails} -body {
    set figures [round_figures]
    dict set figures chain_gain -700
    modelparams::derive $figures
} -returnCodes error -result {modelparams: chain_gain is -700, but it must be positive}

test modelparams-9 {a reversed linear range fails} -body {
    set figures [round_figures]
    dict set figures vout_low 1.45
    dict set figures vout_high 0.35
    modelparams::derive $figures
} -returnCodes error -match glob -result {*empty or reversed}

test modelparams-10 {a figure missing from the blocks fails} -body {
    set figures [round_figures]
    dict unset figures input_uv_per_na
    modelparams::derive $figures
} -returnCodes error -result {modelparams: the ota figure input_uv_per_na is missing}

test modelparams-11 {the threshold half a code above 127 gives 127, just above 128 gives 128} -body {
    list [modelparams::predict_trim 0 2e-4] [modelparams::predict_trim 1.0001e-4 2e-4] \
        [modelparams::predict_trim -0.9999e-4 2e-4]
} -result {127 128 127}

test modelparams-12 {a large difference keeps every bit, a large negative one none} -body {
    list [modelparams::predict_trim 0.1 2e-4] [modelparams::predict_trim -0.1 2e-4]
} -result {255 0}

test modelparams-13 {a positive difference raises the trim by x over the LSB} -body {
    list [modelparams::predict_trim 5.05e-3 2e-4] [modelparams::predict_trim -5.05e-3 2e-4]
} -result {152 102}

test modelparams-14 {a zero LSB or a garbled difference fails} -body {
    list [catch {modelparams::predict_trim 0 0}] [catch {modelparams::predict_trim abc 2e-4}]
} -result {1 1}

test modelparams-15 {a block deck keeps its title first and includes the corner, then the cells} -body {
    set path [file join $::work block.sp]
    set channel [open $path w]
    puts -nonewline $channel "Block title\nvdd vdd 0 {vdd}\n.end"
    close $channel
    split [modelparams::block_deck $path /corner.spice /cells.spice] "\n"
} -result {{Block title} {.include /corner.spice} {.include /cells.spice} {vdd vdd 0 {vdd}} .end}

test modelparams-16 {instance parameters are written as name=value} -body {
    modelparams::instance {gain 700 lsb 0.0002}
} -result {gain=700 lsb=0.0002}

test modelparams-17 {a model deck loads the OSDI library ahead of its netlist and passes the parameters} -body {
    set lines [modelparams::deck_head "Model title" /run/model.osdi 1.62 0.9 0.12 {gain 700 lsb 0.0002}]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 5] \
        [string match "*rth=0.12 rth2=0.12 gain=700 lsb=0.0002" [lsearch -inline $lines xsensor*]] [lindex $lines end]
} -result {{Model title} {pre_osdi /run/model.osdi} {vdd vdd 0 1.62} 1 {set num_threads=1}}

test modelparams-18 {a model deck starts on the first pair with no power on either hot block} -body {
    set lines [modelparams::deck_head "Model title" /run/model.osdi 1.8 0.9 0.12 {gain 700}]
    list [lsearch -inline $lines {vp *}] [lsearch -inline $lines {vp2 *}] [lsearch -inline $lines {vmsel *}] \
        [lrange [regexp -inline -all {\S+} [lsearch -inline $lines xsensor*]] 14 19]
} -result {{vp p 0 dc 0 pwl(0 0 1u 0)} {vp2 p2 0 dc 0 pwl(0 0 1u 0)} {vmsel msel 0 dc 0} {vout p th msel p2 th2}}

test modelparams-19 {the model's error is taken against the transistors' figure, in both orders} -body {
    lmap pair {{1.1 1.0} {0.9 1.0} {1.0 0.9} {1.25 1.25}} {
        format %.4f [modelparams::error_pct {*}$pair]
    }
} -result {10.0000 10.0000 11.1111 0.0000}

test modelparams-20 {a garbled or missing figure fails the error} -body {
    lmap pair {{abc 1.0} {1.0 nan} {1.0 {}} {1.0 inf}} {
        catch {modelparams::error_pct {*}$pair}
    }
} -result {1 1 1 1}

test modelparams-21 {a zero or negative transistors' figure fails the error} -body {
    list [catch {modelparams::error_pct 1.0 0} message] $message [catch {modelparams::error_pct -1.2 -1.2}]
} -result {1 {modelparams: the transistors' figure 0 must be positive} 1}

cleanupTests
