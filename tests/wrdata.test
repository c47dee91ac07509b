package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib wrdata.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test wrdata-1 {reads a header and two columns} -body {
    set data [wrdata::read [file join $cases wrdata_good.txt]]
    list [wrdata::vector $data time] [wrdata::vector $data v(out)]
} -result {{0.0 1e-6 2e-6} {0.5 0.75 1.0}}

test wrdata-2 {a missing file fails} -body {
    wrdata::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {wrdata: cannot read*}

test wrdata-3 {a garbled number fails} -body {
    wrdata::read [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test wrdata-4 {a file without header fails} -body {
    wrdata::read [file join $cases wrdata_noheader.txt]
} -returnCodes error -match glob -result {*no header*}

test wrdata-5 {an unknown vector fails} -body {
    wrdata::vector [wrdata::read [file join $cases wrdata_good.txt]] v(in)
} -returnCodes error -match glob -result {*no vector*}

cleanupTests
