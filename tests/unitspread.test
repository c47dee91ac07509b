package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib unitspread.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# Read one case of four samples and return each name's figures, rounded.
proc case_figures {name} {
    global cases
    set samples [unitspread::read [file join $cases unitspread_$name.txt] 4]
    set result {}
    foreach candidate [lsort [dict keys $samples]] {
        set figures [unitspread::figures [dict get $samples $candidate]]
        lappend result $candidate [dict map {key value} $figures {format %.4f $value}]
    }
    return $result
}

test unitspread-1 {known currents give their mean and sample spread} -body {
    case_figures known
} -result {single {mean_na 5.5000 sigma_pct 23.4726} stack {mean_na 2.5000 sigma_pct 51.6398}}

test unitspread-2 {lines in any order are placed by index} -body {
    case_figures shuffled
} -result {single {mean_na 5.5000 sigma_pct 23.4726} stack {mean_na 2.5000 sigma_pct 51.6398}}

test unitspread-3 {the ratio divides the candidate's spread by the reference's} -body {
    set samples [unitspread::read [file join $cases unitspread_known.txt] 4]
    set stack [unitspread::figures [dict get $samples stack]]
    set single [unitspread::figures [dict get $samples single]]
    list [format %.4f [unitspread::ratio $stack $single]] [format %.4f [unitspread::ratio $single $stack]]
} -result {0.4545 2.2000}

test unitspread-4 {a missing log fails} -body {
    unitspread::read [file join $cases unitspread_no_such_file.txt] 4
} -returnCodes error -match glob -result {unitspread: cannot read*}

test unitspread-5 {a name with too few samples fails} -body {
    unitspread::read [file join $cases unitspread_short.txt] 4
} -returnCodes error -match glob -result {*3 samples of stack, not 4}

test unitspread-6 {a garbled current fails} -body {
    unitspread::read [file join $cases unitspread_garbled.txt] 4
} -returnCodes error -match glob -result {*current '2.0e-0x9'*}

test unitspread-7 {a repeated index fails} -body {
    unitspread::read [file join $cases unitspread_twice.txt] 4
} -returnCodes error -match glob -result {*stack 1 twice}

test unitspread-8 {a negative current fails} -body {
    unitspread::read [file join $cases unitspread_negative.txt] 4
} -returnCodes error -match glob -result {*'-2e-09'*not a positive number}

test unitspread-9 {a log without unit lines fails} -body {
    unitspread::read [file join $cases unitspread_empty.txt] 4
} -returnCodes error -match glob -result {*holds no unit currents}

test unitspread-10 {an index out of range fails} -body {
    unitspread::read [file join $cases unitspread_index.txt] 4
} -returnCodes error -match glob -result {*index '4' for stack*}

test unitspread-11 {one sample has no spread} -body {
    unitspread::figures {1e-9}
} -returnCodes error -match glob -result {*too few*}

cleanupTests
