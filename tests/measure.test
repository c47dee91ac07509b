package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]

# Compare within a relative tolerance
proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

test residual-1 {known residual: 2 mV at 1.25 V/C is 1.6 mC} -body {
    near [measure::residual_c 0.902 0.900 1.25] 0.0016
} -result 1

test residual-2 {a VOUT below VREF gives the same magnitude} -body {
    near [measure::residual_c 0.898 0.900 1.25] 0.0016
} -result 1

test residual-3 {a factor of 2 in sensitivity shows} -body {
    near [measure::residual_c 0.902 0.900 2.5] 0.0016 0.1
} -result 0

test residual-4 {a garbled VOUT fails} -body {
    measure::residual_c nan 0.9 1.25
} -returnCodes error -match glob -result {*not a number}

test residual-5 {a negative sensitivity fails} -body {
    measure::residual_c 0.902 0.9 -1.25
} -returnCodes error -match glob -result {*must be positive}

test margin-1 {known margins at both ends and mid-scale} -body {
    list [measure::code_margin 0] [measure::code_margin 255] [measure::code_margin 128] \
        [measure::code_margin 3] [measure::code_margin 250]
} -result {0 0 127 3 5}

test margin-2 {a trim outside 0 to 255 fails} -body {
    measure::code_margin 256
} -returnCodes error -match glob -result {*outside 0 to 255}

test margin-3 {a missing trim fails} -body {
    measure::code_margin {}
} -returnCodes error -match glob -result {*outside 0 to 255}

test code-1 {codes -128, 0 and +127 for trims 0, 128 and 255} -body {
    list [measure::code 0] [measure::code 128] [measure::code 255]
} -result {-128 0 127}

test trim-1 {bit voltages MSB first give the trim} -body {
    measure::trim_value {1.8 0 1.79 0 0 0.01 0 1.8} 1.8
} -result 161

test trim-2 {a reversed bit order gives another trim} -body {
    measure::trim_value {1.8 0 0 0 0 1.8 0 1.8} 1.8
} -result 133

test trim-3 {an undecided bit fails} -body {
    measure::trim_value {1.8 0 0.9 0 0 0 0 0} 1.8
} -returnCodes error -match glob -result {*neither low nor high}

test trim-4 {seven bits fail} -body {
    measure::trim_value {1.8 0 0 0 0 0 0} 1.8
} -returnCodes error -match glob -result {*need 8 bits*}

test sens-1 {known sensitivity: 65 mV over 0.05 C is 1.3 V/C} -body {
    near [measure::sens_v_per_c 0.9325 0.8675 0.025] 1.3
} -result 1

test sens-2 {a falling VOUT (swapped sign) fails} -body {
    measure::sens_v_per_c 0.8675 0.9325 0.025
} -returnCodes error -match glob -result {*does not rise*}

test sens-3 {a missing point fails} -body {
    measure::sens_v_per_c {} 0.8675 0.025
} -returnCodes error -match glob -result {*not a number}

test slope-1 {a falling VOUT gives the same slope with its sign} -body {
    list [near [measure::slope_v_per_c 0.9325 0.8675 0.025] 1.3] [near [measure::slope_v_per_c 0.8675 0.9325 0.025] -1.3]
} -result {1 1}

test slope-2 {a zero step or a garbled point fails} -body {
    list [catch {measure::slope_v_per_c 0.9325 0.8675 0}] [catch {measure::slope_v_per_c 0.9x 0.8675 0.025}]
} -result {1 1}

test drop-1 {an exactly linear drop has no error} -body {
    expr {[measure::drop_error_pct 0.9 0.575 -0.25 1.3] < 1e-9}
} -result 1

test drop-2 {a drop 10 % short reads 10 %} -body {
    near [measure::drop_error_pct 0.9 0.6075 -0.25 1.3] 10.0
} -result 1

test drop-3 {a drop in the wrong direction reads 200 %} -body {
    near [measure::drop_error_pct 0.9 1.225 -0.25 1.3] 200.0
} -result 1

test mean-1 {mean of a ramp over part of it} -body {
    near [measure::mean_between {0 1 2 3} {0 1 2 3} 1.0 3.0] 2.0
} -result 1

test mean-2 {a window outside the waveform fails} -body {
    measure::mean_between {0 1 2} {0 1 2} 1 5
} -returnCodes error -match glob -result {*outside the waveform}

test noise-1 {white 1 uV/sqrt(Hz) from 10 Hz to 100 kHz over 1.25 V/C} -body {
    set frequencies {1 10 100 1000 10000 100000 1000000}
    set densities [lrepeat 7 1e-6]
    near [measure::noise_c_rms $frequencies $densities 10 100e3 1.25] [expr {1e-6 * sqrt(99990.0) / 1.25}]
} -result 1

test noise-2 {a factor of 2 in density shows as a factor of 2} -body {
    set frequencies {10 100000}
    set single [measure::noise_c_rms $frequencies {1e-6 1e-6} 10 100e3 1.0]
    set double [measure::noise_c_rms $frequencies {2e-6 2e-6} 10 100e3 1.0]
    near [expr {$double / $single}] 2.0
} -result 1

test noise-3 {a spectrum that stops at 10 kHz fails} -body {
    measure::noise_c_rms {10 100 1000 10000} {1e-6 1e-6 1e-6 1e-6} 10 100e3 1.25
} -returnCodes error -match glob -result {*does not cover*}

test noise-4 {a garbled density fails} -body {
    measure::noise_c_rms {10 100000} {1e-6 x} 10 100e3 1.25
} -returnCodes error -match glob -result {*not a number}

test shift-1 {known shift: 0.65 mV at 1.3 V/C is 0.5 mC} -body {
    near [measure::shift_c 0.9 0.90065 1.3] 0.0005
} -result 1

test shift-2 {a fall and a rise of 0.65 mV read alike} -body {
    list [near [measure::shift_c 0.90065 0.9 1.3] 0.0005] [near [measure::shift_c 0.9 0.89935 1.3] 0.0005]
} -result {1 1}

test shift-3 {a negative sensitivity fails} -body {
    measure::shift_c 0.9 0.90065 -1.3
} -returnCodes error -match glob -result {*must be positive}

test shift-4 {a garbled VOUT fails} -body {
    measure::shift_c 0.9 0.9x 1.3
} -returnCodes error -match glob -result {*not a number}

test worst-1 {the worst of two errors in both orders} -body {
    list [measure::worst {0.002 0.011}] [measure::worst {0.011 0.002}]
} -result {0.011 0.011}

test worst-2 {no values fail} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*no values}

test measure-cpu-1 {the CPU time grows by what a waited-for child spends} -body {
    set before [measure::cpu_s]
    set started [clock milliseconds]
    exec sh -c {i=0; while [ $i -lt 400000 ]; do i=$((i+1)); done}
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set spent [expr {[measure::cpu_s] - $before}]
    list [expr {$spent > 0.3 * $wall}] [expr {$spent < 1.5 * $wall + 0.05}]
} -result {1 1}

cleanupTests
