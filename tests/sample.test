package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests sample]

# Run the cal bench outside signoff at one mismatch seed and return its figures.
# The header loads the kit's typical corner with mismatch, as a mismatch sample does.
proc cal_at_seed {seed} {
    global root work
    set folder [file join $work seed$seed]
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt_mm"
    puts $channel ".option seed=$seed"
    puts $channel ".temp 27"
    puts $channel ".param vdd=1.8"
    close $channel

    # Restore the .subckt lines that xschem comments out in its top cell
    set netlist [file join $folder cells.spice]
    set channel [open $netlist w]
    foreach cell {vr_pnp vr_mux vr_ota vr_dac vr_gain vr_comp vr_bias} {
        set source [open [file join $root build $cell.spice] r]
        set text [read $source]
        close $source
        regsub -all -line {^\*\*(\.subckt|\.ends)} $text {\1} text
        regsub -all -line {^\.end$} $text {} text
        puts $channel $text
    }
    close $channel

    puts "sample: cal at seed $seed"
    set output [exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
        SIGNOFF_VDD=1.8 SIGNOFF_DELTA_T=0 tclsh [file join $root benches cal.tcl] 2>@1]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test sample-1 {one cal run keeps one mismatch sample, and another seed is another sample} -body {
    set first [cal_at_seed 11]
    set second [cal_at_seed 12]
    set shifts [list [dict get $first sample_shift_uv] [dict get $second sample_shift_uv]]
    set apart [expr {1e6 * max(abs([dict get $first sample_er_v] - [dict get $second sample_er_v]),
                               abs([dict get $first sample_vbn_v] - [dict get $second sample_vbn_v]))}]
    puts "sample: shift within a run $shifts uV, between seeds [format %.1f $apart] uV"
    list [expr {[tcl::mathfunc::max {*}$shifts] < 20}] [expr {$apart > 100}]
} -result {1 1}

cleanupTests
