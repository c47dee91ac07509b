package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib logicbench.tcl]

test logicbench-1 {a sample is the last one at or before the time} -body {
    list [logicbench::sample {0 1 2} {0.0 1.8 0.9} 1.5] [logicbench::sample {0 1 2} {0.0 1.8 0.9} 2] \
        [logicbench::sample {0 1 2} {0.0 1.8 0.9} 0]
} -result {1.8 0.9 0.0}

test logicbench-2 {a time outside the waveform or unequal lists fail} -body {
    list [catch {logicbench::sample {0 1 2} {0 1 2} 3}] [catch {logicbench::sample {0 1 2} {0 1} 1}] \
        [catch {logicbench::sample {} {} 0}]
} -result {1 1 1}

test logicbench-3 {levels below 20 % and above 80 % of the supply, unknown between} -body {
    list [logicbench::level 0.35 1.8] [logicbench::level 1.45 1.8] [logicbench::level 0.9 1.8] \
        [logicbench::level 0.37 1.8]
} -result {0 1 x x}

test logicbench-4 {a garbled level fails} -body {
    logicbench::level 1.8v 1.8
} -returnCodes error -result {logicbench: '1.8v' is not a number}

test logicbench-5 {a word reads most significant first} -body {
    logicbench::word {1.8 0 1.8 0.9 1.8 1.8 0 0} 1.8
} -result 101x1100

test logicbench-6 {a word of seven bits fails} -body {
    logicbench::word {1.8 0 1.8 0 1.8 1.8 0} 1.8
} -returnCodes error -result {logicbench: need 8 bits, got 7}

test logicbench-7 {two's-complement and offset-binary values as bits} -body {
    list [logicbench::bits 172] [logicbench::bits -20] [logicbench::bits -128] [logicbench::bits 127]
} -result {10101100 11101100 10000000 01111111}

test logicbench-8 {a value outside 8 bits fails} -body {
    list [catch {logicbench::bits 256}] [catch {logicbench::bits -129}] [catch {logicbench::bits 1.5}]
} -result {1 1 1}

test logicbench-9 {a difference in a bit that counts is reported, one outside the mask is not} -body {
    list [logicbench::compare 10x11100 10101100 11000000] [logicbench::compare 10x11100 10101100]
} -result {{} {read 10x11100, expected 10101100 (mask 11111111)}}

test logicbench-10 {the lowest bit differing is found too} -body {
    logicbench::compare 10101101 10101100
} -result {read 10101101, expected 10101100 (mask 11111111)}

test logicbench-11 {a garbled word fails} -body {
    logicbench::compare 1010110 10101100
} -returnCodes error -result {logicbench: '1010110' is not a word of 8 bits}

# Counts of the reset test
set reset_output "reset, inputs unknown: msel 0 in_window 0 done 0\nselect_failures = 2\nwake_failures = 3\nreset_unknowns = 12\n"

test logicbench-12 {the reset test's counts are read by name, in any order} -body {
    logicbench::reset_counts $reset_output
} -result {reset_unknowns 12 wake_failures 3 select_failures 2}

test logicbench-13 {a missing count of failed wake-up checks fails} -body {
    logicbench::reset_counts "reset_unknowns = 0\nselect_failures = 0\n"
} -returnCodes error -result {logicbench: the reset test printed 0 lines of wake_failures}

test logicbench-14 {a garbled count fails} -body {
    logicbench::reset_counts "reset_unknowns = 0\nwake_failures = x\nselect_failures = 0\n"
} -returnCodes error -result {logicbench: garbled count 'wake_failures = x'}

test logicbench-15 {a count printed twice fails} -body {
    logicbench::reset_counts "reset_unknowns = 0\nwake_failures = 0\nselect_failures = 0\nreset_unknowns = 0\n"
} -returnCodes error -result {logicbench: the reset test printed 2 lines of reset_unknowns}

# Held words
test logicbench-16 {a held word reads most significant first} -body {
    list [logicbench::held_value {1.79 0 0 0 0 0 0 0} {1.8 0.01 0 0 0 0 0 0.02} 1.8] \
        [logicbench::held_value {0 0 0 0 0 0 0 1.79} {0 0 0 0 0 0 0 1.8} 1.8] \
        [logicbench::held_value {1.5 0 1.5 0 0 0 0 1.5} {1.8 0 1.8 0 0 0 0.3 1.8} 1.8]
} -result {128 1 161}

test logicbench-17 {a bit that moves across the window fails} -body {
    logicbench::held_value {1.79 0 0 0 0 0 0 0} {1.8 0 0 0 0 1.8 0 0} 1.8
} -returnCodes error -result {logicbench: bit 2 lies between 0.000 and 1.800 V}

test logicbench-18 {a bit held at mid-supply fails} -body {
    logicbench::held_value {0.9 0 0 0 0 0 0 0} {0.9 0 0 0 0 0 0 0} 1.8
} -returnCodes error -result {logicbench: bit 7 lies between 0.900 and 0.900 V}

test logicbench-19 {a garbled voltage or a short word fails} -body {
    list [catch {logicbench::held_value {1.8 0 0 0 0 0 0 0} {1.8 0 0 0 nan 0 0 0} 1.8} message] $message \
        [catch {logicbench::held_value {1.8 0 0 0 0 0 0} {1.8 0 0 0 0 0 0} 1.8} message] $message
} -result {1 {logicbench: 'nan' is not a number} 1 {logicbench: need 8 bits, got 7 and 7}}

test logicbench-20 {a missing count of failed select checks fails} -body {
    logicbench::reset_counts "reset_unknowns = 0\nwake_failures = 0\n"
} -returnCodes error -result {logicbench: the reset test printed 0 lines of select_failures}

cleanupTests
