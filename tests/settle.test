package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib wrdata.tcl]
source [file join $root lib settle.tcl]
set cases [file join $root tests cases]

# Settle one case file against a target, starting at 10 us
proc settle_case {name target} {
    global cases
    set data [wrdata::read [file join $cases $name]]
    set result [settle::time [wrdata::vector $data time] [wrdata::vector $data bias_ua] $target 10e-6]
    return [list [dict get $result settled] [format %.3f [expr {[dict get $result seconds] * 1e6}]]]
}

# Run the start-up post script on an operating point and a ramp
proc run_post {op tran} {
    global root cases
    set folder [makeDirectory post_[file rootname $op]_[file rootname $tran]]
    file copy -force [file join $cases $op] [file join $folder startup_op.txt]
    file copy -force [file join $cases $tran] [file join $folder startup_tran.txt]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches startup_post.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status $output]
}

test settle-1 {an exponential with tau 2 us settles to 2 % in tau ln 50} -body {
    lassign [settle_case settle_exponential.txt 2.0] settled micro
    list $settled [expr {abs($micro - 2.0 * log(50)) < 0.02}]
} -result {1 1}

test settle-2 {the last entry into the band counts, not the first} -body {
    settle_case settle_ringing.txt 2.0
} -result {1 9.200}

test settle-3 {a current that never starts gives the lower bound} -body {
    settle_case settle_never.txt 2.0
} -result {0 70.000}

test settle-4 {a final value 10 % off gives the lower bound} -body {
    settle_case settle_offset.txt 2.0
} -result {0 70.000}

test settle-5 {a waveform already in the band settles at once} -body {
    settle::time {0 1e-6 2e-6} {2.0 2.01 2.0} 2.0 0
} -result {settled 1 seconds 0.0}

test settle-6 {a garbled file fails} -body {
    settle_case settle_garbled.txt 2.0
} -returnCodes error -match glob -result {*is not a number}

test settle-7 {a missing file fails} -body {
    settle_case settle_missing.txt 2.0
} -returnCodes error -match glob -result {wrdata: cannot read*}

test settle-8 {unequal vectors fail} -body {
    settle::time {0 1e-6 2e-6} {1 2} 2.0 0
} -returnCodes error -match glob -result {*3 times but 2 values}

test settle-9 {a zero target fails} -body {
    settle::time {0 1e-6} {0 0} 0 0
} -returnCodes error -match glob -result {*target is zero*}

test settle-10 {the post script measures a good ramp} -body {
    lassign [run_post settle_op_good.txt settle_ringing.txt] status output
    list $status [regexp -line {^bias_settle_us = 9\.200$} $output]
} -result {0 1}

test settle-11 {the post script flags a bias that never starts} -body {
    lassign [run_post settle_op_good.txt settle_never.txt] status output
    list $status [regexp -line {^note: .*lower bound} $output] [regexp -line {^settle_us = 70\.000$} $output]
} -result {0 1 1}

test settle-12 {an operating point in the off state prints the whole time after the ramp} -body {
    lassign [run_post settle_op_off.txt settle_exponential.txt] status output
    list $status [string match {*outside 1.0 to 5.0 uA*} $output] [regexp -line {^settle_us = 50\.000$} $output]
} -result {0 1 1}

test settle-13 {the post script fails on a garbled ramp} -body {
    lassign [run_post settle_op_good.txt settle_garbled.txt] status output
    list $status [string match {*is not a number*} $output]
} -result {1 1}

test settle-14 {the worst of three picks the DAC when it settles last} -body {
    lassign [run_post settle_op_good.txt settle_dac_last.txt] status output
    regexp -line {^dac_settle_us = (\S+)$} $output -> dac
    regexp -line {^out_settle_us = (\S+)$} $output -> out
    regexp -line {^settle_us = (\S+)$} $output -> worst
    list $status [expr {abs($dac - 5.0 * log(1 / 0.0039)) < 0.05}] [expr {$out < $dac}] [expr {$worst == $dac}]
} -result {0 1 1 1}

test settle-15 {the worst of three picks the OTA output when it settles last} -body {
    lassign [run_post settle_op_good.txt settle_out_last.txt] status output
    regexp -line {^dac_settle_us = (\S+)$} $output -> dac
    regexp -line {^out_settle_us = (\S+)$} $output -> out
    regexp -line {^settle_us = (\S+)$} $output -> worst
    list $status [expr {abs($out - 5.0 * log(1.3 / 0.004)) < 0.05}] [expr {$dac < $out}] [expr {$worst == $out}]
} -result {0 1 1 1}

test settle-16 {an operating point without the DAC's current fails} -body {
    lassign [run_post settle_op_bias_only.txt settle_ringing.txt] status output
    list $status [string match {*dac_op_ua*} $output]
} -result {1 1}

cleanupTests
