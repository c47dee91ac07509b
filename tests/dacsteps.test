package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib dacsteps.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# Read one case and return its figures rounded to six decimals.
proc case_figures {name} {
    global cases
    set figures [dacsteps::figures [dacsteps::read [file join $cases dacsteps_$name.txt]]]
    dict map {key value} $figures {format %.6f $value}
}

test dacsteps-1 {an ideal DAC has every step equal to the mean} -body {
    case_figures ideal
} -result {min_step_lsb 1.000000 max_step_lsb 1.000000 span_ua 6.120000 unit_na 12.000000}

test dacsteps-2 {a mid-scale step of -0.5 units is found} -body {
    set figures [case_figures nonmonotonic]
    list [dict get $figures min_step_lsb] [dict get $figures max_step_lsb]
} -result [list [format %.6f [expr {-0.5 * 255 / 253.5}]] [format %.6f [expr {255 / 253.5}]]]

test dacsteps-3 {the narrow step before the wide one} -body {
    set figures [case_figures narrow_first]
    list [dict get $figures min_step_lsb] [dict get $figures max_step_lsb]
} -result {0.500000 1.500000}

test dacsteps-4 {the wide step before the narrow one} -body {
    set figures [case_figures wide_first]
    list [dict get $figures min_step_lsb] [dict get $figures max_step_lsb]
} -result {0.500000 1.500000}

test dacsteps-5 {a current that falls with u gives negative steps and span} -body {
    set figures [case_figures reversed]
    list [dict get $figures min_step_lsb] [dict get $figures max_step_lsb] [dict get $figures span_ua]
} -result {-1.000000 -1.000000 -6.120000}

test dacsteps-6 {codes in any row order are sorted} -body {
    case_figures shuffled
} -result {min_step_lsb 1.000000 max_step_lsb 1.000000 span_ua 6.120000 unit_na 12.000000}

test dacsteps-7 {a missing file fails} -body {
    dacsteps::read [file join $cases dacsteps_no_such_file.txt]
} -returnCodes error -match glob -result {wrdata: cannot read*}

test dacsteps-8 {a file with 255 codes fails} -body {
    dacsteps::read [file join $cases dacsteps_short.txt]
} -returnCodes error -match glob -result {*holds 255 codes, not 256}

test dacsteps-9 {a garbled number fails} -body {
    dacsteps::read [file join $cases dacsteps_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test dacsteps-10 {a repeated code fails} -body {
    dacsteps::read [file join $cases dacsteps_duplicate.txt]
} -returnCodes error -match glob -result {*code 4 twice}

test dacsteps-11 {a file without the difference vector fails} -body {
    dacsteps::read [file join $cases wrdata_good.txt]
} -returnCodes error -match glob -result {*no vector 'code'*}

test dacsteps-12 {a flat DAC fails} -body {
    dacsteps::figures [lrepeat 256 1e-6]
} -returnCodes error -match glob -result {*does not change*}

cleanupTests
