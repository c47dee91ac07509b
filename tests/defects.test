package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib defects.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# List the defects of the two small cells, the unit array taken as the DAC
proc case_list {} {
    set cells [defects::parse [case_text defects_cells.spice]]
    set instances [defects::instances [case_text defects_top.spice] $cells]
    return [defects::list_all $cells $instances dac]
}

proc count {list instance kind} {
    llength [lmap defect $list {
        expr {[dict get $defect instance] eq $instance && [dict get $defect kind] eq $kind ? 1 : [continue]}
    }]
}

proc find {list instance kind nets} {
    foreach defect $list {
        if {[dict get $defect instance] eq $instance && [dict get $defect kind] eq $kind
                && [lsort [dict get $defect nets]] eq [lsort $nets]} {
            return $defect
        }
    }
    return {}
}

# Good figures of a part, and the windows that judge them
set good [dict create code 2 vout_error -0.03 code_step 9 selftest_step -0.55 idd_ua 45 \
    sensitivity 1.24 residual_c 0.02 noise_c 0.0064 power_uw 80 ground_c 0.0003]
set limits [dict create code_low -24 code_high 24 vout_window 0.15 step_low 5 step_high 13 \
    selftest_low -0.80 selftest_high -0.38 idd_low 20 idd_high 100 \
    sensitivity_low 0.5 sensitivity_high 2.0 residual_max 0.2 noise_max 0.02 power_max 350 ground_max 0.015]

proc judge {changes} {
    defects::classify [dict merge $::good $changes] $::limits
}

test defects-1 {parallel fingers share their shorts, the dummy has none, a bridge is added} -body {
    set list [case_list]
    list [count $list xamp short] [count $list xamp bridge] [count $list xamp open] \
        [dict get [find $list xamp short {out in}] sites] [dict get [find $list xamp bridge {in vdd}] nets]
} -result {9 1 6 2 {in vdd}}

test defects-2 {a short takes the top-level nets of the ports and the instance's inner nets} -body {
    set list [case_list]
    list [expr {[find $list xamp short {out tail}] ne ""}] [expr {[find $list xamp short {vss mid}] ne ""}] \
        [expr {[find $list xamp bridge {out tail}] ne ""}] [expr {[find $list xamp bridge {in mid}] ne ""}]
} -result {1 1 0 0}

test defects-3 {the resistor chain has one open for four cut ends, the fingers share theirs} -body {
    set sites {}
    foreach defect [case_list] {
        if {[dict get $defect instance] eq "xamp" && [dict get $defect kind] eq "open"} {
            lappend sites [dict get $defect where] [dict get $defect sites]
        }
    }
    set sites
} -result {{X0 d} 2 {X0 g} 2 {X0 s} 2 {X3 r1} 4 {X5 c1} 1 {X5 c2} 1}

test defects-4 {the unit array keeps one stack per end net and the gate diode} -body {
    set list [case_list]
    set devices [lsort -unique [lmap defect $list {
        expr {[dict get $defect instance] eq "xdac" && [dict exists $defect device] ? [dict get $defect device] : [continue]}
    }]]
    list [count $list xdac short] [count $list xdac open] $devices
} -result {11 8 {X0 X1 X4 X5 X6}}

test defects-5 {an instance of a cell outside the netlist carries no defect} -body {
    lsort -unique [lmap defect [case_list] {dict get $defect instance}]
} -result {xamp xdac}

test defects-6 {a short becomes a 1 Ohm resistor in a renamed copy, and only its instance moves} -body {
    set cells [defects::parse [case_text defects_cells.spice]]
    set defect [find [case_list] xamp short {out in}]
    lassign [defects::apply $cells [case_text defects_top.spice] $defect] cell top
    set lines [split $cell "\n"]
    list [lindex $lines 0] [lindex $lines end-1] [lindex $lines end] [lindex [split $top "\n"] 1] [lindex [split $top "\n"] 2]
} -result {{.subckt amp_defect VDD VSS IN OUT} {Rdefect out in 1} {.ends amp_defect} {xamp vdd vss a b amp_defect} {xdac vdd o1 o2 dac}}

test defects-7 {an open gate moves onto its own node, held by 1 GOhm to its net and to the body} -body {
    set cells [defects::parse [case_text defects_cells.spice]]
    set list [case_list]
    set defect [lindex $list [lsearch -glob [lmap defect $list {dict get $defect where}] {X0 g}]]
    lassign [defects::apply $cells [case_text defects_top.spice] $defect] cell top
    set lines [split $cell "\n"]
    list [lrange [lindex $lines 1] 0 4] [lindex $lines end-2] [lindex $lines end-1]
} -result {{X0 OUT defect_open tail VSS} {Rdefect_series defect_open IN 1e9} {Rdefect_body defect_open VSS 1e9}}

test defects-8 {an open emitter is held towards the collector} -body {
    set cells [defects::parse ".subckt vr_pnp E B VSS\nX0 VSS B E sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends vr_pnp"]
    set defect [dict create kind open instance xq_hot cell vr_pnp device X0 role e]
    lassign [defects::apply $cells "xq_hot EH1 BH VSS_HOT vr_pnp\nxq_ref ER1 BR VSS vr_pnp" $defect] cell top
    list [lindex [split $cell "\n"] end-1] [split $top "\n"]
} -result {{Rdefect_body defect_open VSS 1e9} {{xq_hot EH1 BH VSS_HOT vr_pnp_defect} {xq_ref ER1 BR VSS vr_pnp}}}

test defects-9 {a defect of an instance missing from the top level fails} -body {
    set cells [defects::parse [case_text defects_cells.spice]]
    defects::apply $cells "xnone vdd vss a b amp" [find [case_list] xamp short {out in}]
} -returnCodes error -match glob -result {*instance xamp of amp found 0 times*}

test defects-10 {a model outside the kit, a MOSFET with three nets, a garbled capacitor and a missing end fail} -body {
    lmap name {defects_unknown_model.spice defects_short_device.spice defects_garbled_capacitor.spice defects_no_ends.spice} {
        list [catch {defects::parse [case_text $name]} message] [string range $message 0 30]
    }
} -result {{1 {defects: line 3: no kit device }} {1 {defects: line 3: sky130_fd_pr__}} {1 {defects: line 4: garbled capaci}} {1 {defects: amp has no .ends}}}

test defects-11 {the good part is neither flagged nor harmed} -body {
    judge {}
} -result {flags {} harm {} class {unflagged, harmless}}

test defects-12 {each mode flags on its own side of its window} -body {
    list [dict get [judge {code 25}] flags] [dict get [judge {code -25}] flags] \
        [dict get [judge {vout_error 0.16}] flags] [dict get [judge {vout_error -0.16}] flags] \
        [dict get [judge {code_step 4}] flags] [dict get [judge {code_step 14}] flags] \
        [dict get [judge {selftest_step -0.37}] flags] [dict get [judge {selftest_step -0.81}] flags] \
        [dict get [judge {idd_ua 1.8e6}] flags] [dict get [judge {code_step 13 selftest_step -0.38}] flags]
} -result {DC-TS DC-TS DC-TS DC-TS DC-TS-CUT DC-TS-CUT self-test self-test IDD {}}

test defects-13 {each figure of the specification judges harm, with the transient's worse residual} -body {
    list [dict get [judge {sensitivity 0.49}] harm] [dict get [judge {sensitivity 2.01}] harm] \
        [dict get [judge {residual_c 0.21}] harm] [dict get [judge {noise_c 0.021}] harm] \
        [dict get [judge {power_uw 351}] harm] [dict get [judge {ground_c 0.016}] harm] \
        [dict get [judge {transient_code 3 transient_error 0.01 transient_residual_c 0.3}] harm] \
        [dict get [judge {transient_code 3 transient_error 0.01 transient_residual_c 0.01 residual_c 0.3}] harm]
} -result {sensitivity sensitivity_high residual noise power ground residual residual}

test defects-14 {a transient code outside the window flags mode DC-TS once} -body {
    list [dict get [judge {transient_code 40 transient_error 0 transient_residual_c 0}] flags] \
        [dict get [judge {code 30 transient_code 40 transient_error 0 transient_residual_c 0}] flags]
} -result {DC-TS DC-TS}

test defects-15 {the class is the first mode in test order, then the harm} -body {
    list [dict get [judge {selftest_step -0.2 code_step 20}] class] [dict get [judge {sensitivity 0.3}] class] \
        [defects::class_of {self-test DC-TS} {}] [defects::class_of {} {noise}]
} -result {{flagged by DC-TS-CUT} {unflagged, harmful} DC-TS {unflagged, harmful}}

test defects-16 {a missing or garbled figure fails} -body {
    list [catch {defects::classify [dict remove $good noise_c sensitivity] $limits} message] $message \
        [catch {defects::classify [dict merge $good {code_step nine}] $limits} message] $message
} -result {1 {defects: figure sensitivity is missing or not a number} 1 {defects: figure code_step is missing or not a number}}

test defects-17 {the summary counts defects and sites by class and by cell} -body {
    set rows [list [dict create name good cell none flags {} harm {} sites 0] \
        [dict create name a cell amp flags {DC-TS IDD} harm {} sites 2] \
        [dict create name b cell amp flags {self-test} harm {} sites 1] \
        [dict create name c cell dac flags {} harm {noise} sites 3] \
        [dict create name d cell dac flags {} harm {} sites 1]]
    set summary [defects::summary $rows [list [dict create name e cell dac sites 4]]]
    list [dict get $summary classes] [dict get $summary cells]
} -result {{DC-TS {1 2} DC-TS-CUT {0 0} self-test {1 1} IDD {0 0} {unflagged, harmless} {1 1} {unflagged, harmful} {1 3} {run failure} {1 4}} {amp {DC-TS 1 self-test 1} dac {{unflagged, harmful} 1 {unflagged, harmless} 1 {run failure} 1}}}

cleanupTests
