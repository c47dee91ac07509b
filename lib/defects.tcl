# Single defects of the extracted cells

package require Tcl 8.6
namespace eval defects {
    variable short_ohm 1
    variable open_ohm 1e9
    # Bridges between neighbouring wires are taken where extraction found at
    # least this much coupling between two nets of a cell
    variable bridge_farad 1e-15
}

# Terminal roles of a kit device, in netlist order.
proc defects::roles {model} {
    switch -glob -- [string tolower $model] {
        sky130_fd_pr__nfet_* - sky130_fd_pr__pfet_* {return {d g s b}}
        sky130_fd_pr__pnp_* {return {c b e}}
        sky130_fd_pr__res_* {return {r1 r2 body}}
        sky130_fd_pr__cap_mim_* {return {c1 c2}}
        default {error "defects: no terminal roles for model '$model'"}
    }
}

# Read the subcircuits of an extracted netlist into a dict by cell name:
# ports, devices (name, model, nets, w, l) and couplings (nets, farads).
proc defects::parse {text} {
    set cells [dict create]
    set cell ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            error "defects: line $number continues a line, which this reader does not join"
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                error "defects: line $number opens [lindex $words 1] inside $cell"
            }
            if {[llength $words] < 2} {
                error "defects: line $number: a subcircuit without a name"
            }
            set cell [lindex $words 1]
            dict set cells $cell [dict create ports [lrange $words 2 end] devices {} couplings {} lines {}]
            continue
        }
        if {$cell eq ""} {
            continue
        }
        if {$first eq ".ends"} {
            set cell ""
            continue
        }
        dict with cells $cell {lappend lines $line}
        switch -glob -- $first {
            x* {
                set index [lsearch -glob [string tolower $words] sky130_fd_pr__*]
                if {$index < 2} {
                    error "defects: line $number: no kit device in '$line'"
                }
                set model [lindex $words $index]
                set nets [lrange $words 1 [expr {$index - 1}]]
                if {[llength $nets] != [llength [defects::roles $model]]} {
                    error "defects: line $number: $model needs [llength [defects::roles $model]] nets, has [llength $nets]"
                }
                set sizes [dict create w "" l ""]
                foreach word [lrange $words [expr {$index + 1}] end] {
                    if {[regexp -nocase {^([wl])=(.*)$} $word -> key value]} {
                        dict set sizes [string tolower $key] $value
                    }
                }
                dict with cells $cell {
                    lappend devices [dict create name [lindex $words 0] model $model nets $nets \
                        w [dict get $sizes w] l [dict get $sizes l]]
                }
            }
            c* {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                    error "defects: line $number: garbled capacitor '$line'"
                }
                dict with cells $cell {
                    lappend couplings [list [lindex $words 1] [lindex $words 2] [lindex $words 3]]
                }
            }
            default {
                error "defects: line $number: unknown element '$line'"
            }
        }
    }
    if {$cell ne ""} {
        error "defects: $cell has no .ends"
    }
    return $cells
}

# Instances of the analog cells at the top level: name, cell and the top-level
# net of each port.
proc defects::instances {text cells} {
    set found {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string trim $line]]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set cell [lindex $words end]
        if {![dict exists $cells $cell]} {
            continue
        }
        set ports [dict get $cells $cell ports]
        set nets [lrange $words 1 end-1]
        if {[llength $nets] != [llength $ports]} {
            error "defects: [lindex $words 0] gives [llength $nets] nets to $cell's [llength $ports] ports"
        }
        set map [dict create]
        foreach port $ports net $nets {
            dict set map [string tolower $port] [string tolower $net]
        }
        lappend found [dict create name [string tolower [lindex $words 0]] cell $cell map $map]
    }
    return $found
}

# Top-level name of a net of an instance: a port maps to its outside net, and an
# inner net is named after the instance.
proc defects::global {instance net} {
    set net [string tolower $net]
    set map [dict get $instance map]
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return "[dict get $instance name].$net"
}

# Devices of the DAC's unit and reference stacks other than one stack for each
# net that the stacks end on, and the stack of every member as a dict. A stack
# is a chain of unit-gate devices joined through nets that only its own devices touch.
proc defects::spare_stack_devices {cell} {
    set members {}
    dict for {index device} [dict create {*}[defects::numbered [dict get $cell devices]]] {
        lassign [dict get $device nets] drain gate source bulk
        if {[string tolower $gate] eq "unit_gate" && $drain ne $source
                && [string match -nocase sky130_fd_pr__pfet_01v8 [dict get $device model]]} {
            lappend members $index
        }
    }
    set devices [dict get $cell devices]

    # Count every terminal on each net, then find the nets inside a stack
    set touches [dict create]
    foreach device $devices {
        foreach net [dict get $device nets] {
            dict incr touches [string tolower $net]
        }
    }
    foreach coupling [dict get $cell couplings] {
        foreach net [lrange $coupling 0 1] {
            dict incr touches [string tolower $net] 0
        }
    }
    set ends [dict create]
    foreach index $members {
        foreach net [lrange [dict get [lindex $devices $index] nets] 0 2] {
            set net [string tolower $net]
            if {$net eq "unit_gate"} continue
            dict lappend ends $net $index
        }
    }
    set ports [lmap port [dict get $cell ports] {string tolower $port}]
    set inner {}
    dict for {net users} $ends {
        if {[llength $users] == 2 && [dict get $touches $net] == 2 && $net ni $ports} {
            lappend inner $net
        }
    }

    # Join members into stacks through their inner nets
    set stack [dict create]
    foreach index $members {
        dict set stack $index $index
    }
    foreach net $inner {
        set stack [defects::relabel $stack {*}[dict get $ends $net]]
    }

    # Keep a stack unless every outer net of it, other than VDD, ends a stack kept before
    set outer [dict create]
    foreach index $members {
        set label [dict get $stack $index]
        dict lappend outer $label
        foreach net [lrange [dict get [lindex $devices $index] nets] 0 2] {
            set net [string tolower $net]
            if {$net ni [concat $inner unit_gate vdd]} {
                dict lappend outer $label $net
            }
        }
    }
    set kept {}
    set seen {}
    dict for {label nets} $outer {
        if {![llength $nets] || [llength [lmap net $nets {expr {$net in $seen ? [continue] : $net}}]]} {
            lappend kept $label
            lappend seen {*}$nets
        }
    }
    set spare {}
    foreach index $members {
        if {[dict get $stack $index] ni $kept} {
            lappend spare $index
        }
    }
    return [list $spare $stack]
}

# Pairs of index and item, for dict iteration in order
proc defects::numbered {items} {
    set pairs {}
    set index 0
    foreach item $items {
        lappend pairs $index $item
        incr index
    }
    return $pairs
}

# Chains of equal resistor segments joined through nets that touch nothing else:
# a dict from device index to the chain's first index.
proc defects::resistor_chains {cell} {
    set devices [dict get $cell devices]
    set ports [lmap port [dict get $cell ports] {string tolower $port}]
    set touches [dict create]
    foreach device $devices {
        foreach net [dict get $device nets] {
            dict incr touches [string tolower $net]
        }
    }
    set chain [dict create]
    set ends [dict create]
    dict for {index device} [dict create {*}[defects::numbered $devices]] {
        if {![string match -nocase sky130_fd_pr__res_* [dict get $device model]]} continue
        dict set chain $index $index
        foreach net [lrange [dict get $device nets] 0 1] {
            dict lappend ends [string tolower $net] $index
        }
    }
    dict for {net users} $ends {
        if {[llength $users] != 2 || [dict get $touches $net] != 2 || $net in $ports} continue
        lassign $users first second
        set one [lindex $devices $first]
        set two [lindex $devices $second]
        if {[dict get $one model] ne [dict get $two model] || [dict get $one w] ne [dict get $two w]
                || [dict get $one l] ne [dict get $two l]} continue
        set chain [defects::relabel $chain $first $second]
    }
    return $chain
}

# Give every member of one item's group the label of another item's group.
proc defects::relabel {labels first second} {
    set from [dict get $labels $first]
    set to [dict get $labels $second]
    dict for {index label} $labels {
        if {$label == $from} {
            dict set labels $index $to
        }
    }
    return $labels
}

# The defect list of the analog instances. Each defect is a dict: name, instance,
# cell, kind (short, bridge or open), the nets or the device and terminal it
# acts on, and the number of sites that it stands for.
proc defects::list_all {cells instances {dac vr_dac}} {
    variable bridge_farad
    set shorts [dict create]
    set opens [dict create]
    foreach instance $instances {
        set name [dict get $instance name]
        set cellname [dict get $instance cell]
        set cell [dict get $cells $cellname]
        set devices [dict get $cell devices]
        set skip {}
        set stacks {}
        if {$cellname eq $dac} {
            lassign [defects::spare_stack_devices $cell] skip stacks
        }
        set chains [defects::resistor_chains $cell]

        dict for {index device} [dict create {*}[defects::numbered $devices]] {
            if {$index in $skip} continue
            set nets [lmap net [dict get $device nets] {string tolower $net}]
            if {[llength [lsort -unique $nets]] == 1} continue
            set roles [defects::roles [dict get $device model]]

            # Shorts across every pair of terminals, once per pair of top-level nets
            for {set i 0} {$i < [llength $nets]} {incr i} {
                for {set j [expr {$i + 1}]} {$j < [llength $nets]} {incr j} {
                    set a [defects::global $instance [lindex $nets $i]]
                    set b [defects::global $instance [lindex $nets $j]]
                    if {$a eq $b} continue
                    set key [lsort [list $a $b]]
                    if {![dict exists $shorts $key]} {
                        dict set shorts $key [dict create kind short instance $name cell $cellname \
                            nets [list [lindex $nets $i] [lindex $nets $j]] sites 0 \
                            where "[dict get $device name] [lindex $roles $i]-[lindex $roles $j]"]
                    }
                    dict set shorts $key sites [expr {[dict get $shorts $key sites] + 1}]
                }
            }

            # Opens at every terminal but the body, once per class of parallel devices
            set model [string tolower [dict get $device model]]
            set size "[dict get $device w] [dict get $device l]"
            foreach role $roles net $nets {
                if {$role in {b body}} continue
                if {$role eq "c" && [string match sky130_fd_pr__pnp_* $model]} continue
                set own [defects::global $instance $net]
                set where "[dict get $device name] $role"
                switch -- $role {
                    d - s {
                        set other [defects::global $instance [lindex $nets [expr {$role eq "d" ? 2 : 0}]]]
                        set key [list $name $model $size ds $own $other \
                            [defects::global $instance [lindex $nets 1]] [defects::global $instance [lindex $nets 3]]]

                        # A cut anywhere along a stack stops the same current
                        if {[dict exists $stacks $index]} {
                            set key [list $name stack [dict get $stacks $index]]
                            set where "stack of [dict get $device name]"
                        }
                    }
                    g {
                        set key [list $name $model $size g $own \
                            [lsort [list [defects::global $instance [lindex $nets 0]] [defects::global $instance [lindex $nets 2]]]] \
                            [defects::global $instance [lindex $nets 3]]]
                    }
                    r1 - r2 {
                        set key [list $name $model $size chain [dict get $chains $index]]
                    }
                    default {
                        set key [list $name $model $size $role [lmap net $nets {defects::global $instance $net}]]
                    }
                }
                if {![dict exists $opens $key]} {
                    dict set opens $key [dict create kind open instance $name cell $cellname \
                        device [dict get $device name] role $role sites 0 where $where]
                }
                dict set opens $key sites [expr {[dict get $opens $key sites] + 1}]
            }
        }

        # Bridges between coupled nets that no device terminal pair joins
        foreach coupling [dict get $cell couplings] {
            lassign $coupling one two farads
            if {$farads < $bridge_farad} continue
            set a [defects::global $instance $one]
            set b [defects::global $instance $two]
            if {$a eq $b} continue
            set key [lsort [list $a $b]]
            if {[dict exists $shorts $key]} continue
            dict set shorts $key [dict create kind bridge instance $name cell $cellname \
                nets [list [string tolower $one] [string tolower $two]] sites 1 \
                where [format "%.1f fF" [expr {$farads * 1e15}]]]
        }
    }

    # Name every defect after its instance, kind and a running number
    set list {}
    set count [dict create]
    foreach entry [concat [dict values $shorts] [dict values $opens]] {
        set stem "[string map {. _} [dict get $entry instance]]_[dict get $entry kind]"
        dict incr count $stem
        dict set entry name [format "%s%03d" $stem [dict get $count $stem]]
        lappend list $entry
    }
    return $list
}

# Text of the defective copy of a cell, named cell_defect, and of the top level
# with the defect's instance pointed at it.
proc defects::apply {cells sensor defect} {
    variable short_ohm
    variable open_ohm
    set cellname [dict get $defect cell]
    set cell [dict get $cells $cellname]
    set copy "${cellname}_defect"
    set lines [dict get $cell lines]
    switch -- [dict get $defect kind] {
        short - bridge {
            lappend lines "Rdefect [join [dict get $defect nets]] $short_ohm"
        }
        open {
            set device [dict get $defect device]
            set index [lsearch -exact [lmap line $lines {lindex [regexp -all -inline {\S+} $line] 0}] $device]
            if {$index < 0} {
                error "defects: no device $device in $cellname"
            }
            set words [regexp -all -inline {\S+} [lindex $lines $index]]
            set model [lindex $words [lsearch -glob [string tolower $words] sky130_fd_pr__*]]
            set roles [defects::roles $model]
            set position [lsearch -exact $roles [dict get $defect role]]
            if {$position < 0} {
                error "defects: $model has no terminal [dict get $defect role]"
            }
            set nets [lrange $words 1 [llength $roles]]
            set net [lindex $nets $position]

            # Hold the cut terminal between its net and the device's body, so that
            # the node keeps a path to ground and a floating gate sits between them
            switch -- [lindex $roles end] {
                b - body {set body [lindex $nets end]}
                e {set body [lindex $nets 0]}
                c2 {set body [lindex $nets [expr {1 - $position}]]}
            }
            lset words [expr {1 + $position}] defect_open
            lset lines $index [join $words]
            lappend lines "Rdefect_series defect_open $net $open_ohm" "Rdefect_body defect_open $body $open_ohm"
        }
        default {
            error "defects: unknown kind '[dict get $defect kind]'"
        }
    }
    set text [join [concat [list ".subckt $copy [join [dict get $cell ports]]"] $lines [list ".ends $copy"]] "\n"]

    # Point the one instance at the copy
    set top {}
    set changed 0
    foreach line [split $sensor "\n"] {
        set words [regexp -all -inline {\S+} [string trim $line]]
        if {[string tolower [lindex $words 0]] eq [dict get $defect instance] && [lindex $words end] eq $cellname} {
            set line "[join [lrange $words 0 end-1]] $copy"
            incr changed
        }
        lappend top $line
    }
    if {$changed != 1} {
        error "defects: instance [dict get $defect instance] of $cellname found $changed times in the top level"
    }
    return [list $text [join $top "\n"]]
}

# Flags and harm of one defect's figures against the limits. Figures missing
# from the dict (noise, a transient's code) are not judged.
proc defects::classify {figures limits} {
    foreach name {code vout_error code_step selftest_step idd_ua sensitivity residual_c power_uw ground_c} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "defects: figure $name is missing or not a number"
        }
    }
    dict with figures {}
    dict with limits {}
    set flags {}
    if {$code < $code_low || $code > $code_high || abs($vout_error) > $vout_window} {
        lappend flags DC-TS
    }
    if {[dict exists $figures transient_code]} {
        set transient_code [dict get $figures transient_code]
        set transient_error [dict get $figures transient_error]
        if {$transient_code < $code_low || $transient_code > $code_high || abs($transient_error) > $vout_window} {
            if {"DC-TS" ni $flags} {lappend flags DC-TS}
        }
    }
    if {$code_step < $step_low || $code_step > $step_high} {
        lappend flags DC-TS-CUT
    }
    if {$selftest_step < $selftest_low || $selftest_step > $selftest_high} {
        lappend flags self-test
    }
    if {$idd_ua < $idd_low || $idd_ua > $idd_high} {
        lappend flags IDD
    }

    set harm {}
    if {$sensitivity < $sensitivity_low} {lappend harm sensitivity}
    if {$sensitivity > $sensitivity_high} {lappend harm sensitivity_high}
    set residual $residual_c
    if {[dict exists $figures transient_residual_c]} {
        set residual [tcl::mathfunc::max $residual [dict get $figures transient_residual_c]]
    }
    if {$residual > $residual_max} {lappend harm residual}
    if {[dict exists $figures noise_c] && $noise_c > $noise_max} {lappend harm noise}
    if {$power_uw > $power_max} {lappend harm power}
    if {$ground_c > $ground_max} {lappend harm ground}

    if {[llength $flags]} {
        set class "flagged by [lindex $flags 0]"
    } elseif {[llength $harm]} {
        set class "unflagged, harmful"
    } else {
        set class "unflagged, harmless"
    }
    return [dict create flags $flags harm $harm class $class]
}

# Test modes in the order that the tester runs them
proc defects::modes {} {
    return {DC-TS DC-TS-CUT self-test IDD}
}

# Class of a judged defect: the first mode that flags it, else harmful or harmless.
proc defects::class_of {flags harm} {
    foreach mode [defects::modes] {
        if {$mode in $flags} {
            return $mode
        }
    }
    foreach flag $flags {
        error "defects: unknown flag '$flag'"
    }
    return [expr {[llength $harm] ? "unflagged, harmful" : "unflagged, harmless"}]
}

# Counts of defects and of the sites that they stand for, by class and by cell.
proc defects::summary {rows failures} {
    set classes [concat [defects::modes] [list "unflagged, harmless" "unflagged, harmful" "run failure"]]
    set byclass [dict create]
    foreach class $classes {
        dict set byclass $class {0 0}
    }
    set bycell [dict create]
    foreach row $rows {
        if {[dict get $row name] eq "good"} continue
        set class [defects::class_of [dict get $row flags] [dict get $row harm]]
        lassign [dict get $byclass $class] count sites
        dict set byclass $class [list [incr count] [incr sites [dict get $row sites]]]
        dict update bycell [dict get $row cell] counts {
            dict incr counts $class
        }
    }
    foreach row $failures {
        lassign [dict get $byclass "run failure"] count sites
        dict set byclass "run failure" [list [incr count] [incr sites [dict get $row sites]]]
        dict update bycell [dict get $row cell] counts {
            dict incr counts "run failure"
        }
    }
    return [dict create classes $byclass cells $bycell]
}

# One line a defect and pair with its figures, flags and harm
proc defects::write_csv {path rows} {
    set names {code code_step selftest_step vout_error idd_ua sensitivity residual_c noise_c power_uw ground_c transient_code transient_error}
    set channel [open $path w]
    puts $channel [join [concat {name cell instance kind where sites pair} $names {flags harm}] ,]
    foreach row $rows {
        foreach {pair figures} [dict get $row result] {
            set line [list [dict get $row name] [dict get $row cell] [dict get $row instance] \
                [dict get $row kind] [dict get $row where] [dict get $row sites] $pair]
            foreach name $names {
                lappend line [expr {[dict exists $figures $name] ? [format %.6g [dict get $figures $name]] : ""}]
            }
            lappend line [join [dict get $row flags] " "] [join [dict get $row harm] " "]
            puts $channel [join $line ,]
        }
    }
    close $channel
}

# A number as the documents print it, with a minus sign
proc defects::shown {value {format %g}} {
    return [string map {- −} [format $format $value]]
}

# The record in Markdown
proc defects::write_record {path rows failures total limits} {
    set summary [defects::summary $rows $failures]
    set good [lindex $rows 0]
    set lines [list "# Defect coverage" "" \
        "<!-- Generated by benches/defects.tcl (make defects); edit the generator, not this file. -->" ""]
    dict with limits {}
    variable short_ohm
    variable open_ohm
    variable bridge_farad
    lappend lines "This record comes from `make defects`. It puts one single defect at a time into the\
        extracted cells of the sensor (every analog cell, with one stack of each binary group and of the reference\
        in vr_dac), simulates the whole sensor at tt with nominal devices, and judges what the tester sees.\
        A short is $short_ohm Ω across a pair of device terminals, a resistor or a capacitor, or across two nets\
        that extraction couples by at least [format %g [expr {$bridge_farad * 1e15}]] fF (a bridge). An open moves\
        one device terminal onto its own node, held by [format %g [expr {$open_ohm / 1e9}]] GΩ to its net and as\
        much to the device's body, so that every node keeps a DC path and a floating gate sits between its net\
        and the body. Parallel fingers share their opens, and so do the segments of a resistor chain and the\
        devices of a DAC stack. Shorts are counted once for each pair of nets, and the sites column gives how\
        many device terminal pairs, fingers or segments each defect stands for." ""
    lappend lines "Each defect runs in its own folder. The DC mode searches the code of pair 1 (pair 2 for\
        pair 2's pnps, both pairs for vr_mux) with the hot block off, reads VOUT, the self-test, the slope over\
        0.025 °C and VOUT for 0.71 mA of hot-block ground current, then searches again with the hot block on\
        (4.47 mA and 0.97 °C). Defects of vr_comp, vr_bias and vr_gain and opens of a capacitor that the DC mode\
        does not flag also calibrate pair 1 in a transient from the supply ramp with the logic, which decides a\
        latch or a start-up, and their VOUT error follows from the transient's code. The noise from 10 Hz to\
        100 kHz is taken only for defects that no mode flags." ""
    lappend lines "| Test | Flags a defect when |" "|---|---|" \
        "| Mode DC-TS | code outside [defects::shown $code_low] to [defects::shown $code_high], or VOUT after calibration more than $vout_window V from VREF |" \
        "| Mode DC-TS-CUT | code step for the hot block on outside $step_low to $step_high codes |" \
        "| Self-test | step outside [defects::shown $selftest_low %.2f] to [defects::shown $selftest_high %.2f] V |" \
        "| IDD | supply current with the code held outside $idd_low to $idd_high µA |" ""
    lappend lines "The supply current is read at an operating point, where the comparator's SR latch can\
        settle at its metastable point and add about 40 to 90 µA (in one run of the `sense` bench, fast and\
        cold at 1.98 V, the good part read 40 µA for pair 1 and 133 µA for pair 2). The window's top, [expr {$idd_high * 1.8 / 1000.0}] mW at\
        1.8 V, lies below the specification's $power_max µW and above every good part's reading at the corners\
        and crossings." ""
    lappend lines "A defect is harmful when it moves a figure outside the specification: the sensitivity below\
        $sensitivity_low or above $sensitivity_high V/°C (mode RF's linear range), the residual above $residual_max °C,\
        the noise above $noise_max °C rms, the supply power above $power_max µW, or the hot block's ground error\
        above $ground_max °C." ""
    lappend lines "The campaign listed $total defects. The good part, run the same way, gives code\
        [defects::shown [dict get $good result 1 code]], a self-test step of [defects::shown [dict get $good result 1 selftest_step] %.3f] V,\
        a code step of [dict get $good result 1 code_step] codes for the hot block on and\
        [format %.1f [dict get $good result 1 idd_ua]] µA. Each defect is counted under the first test in the\
        tester's order that flags it." ""
    lappend lines "| Class | Defects | Sites |" "|---|---|---|"
    dict for {class counts} [dict get $summary classes] {
        set label [expr {$class in [defects::modes] ? "flagged first by $class" : $class}]
        lappend lines "| $label | [lindex $counts 0] | [lindex $counts 1] |"
    }
    lappend lines "" "| Cell | [join [dict keys [dict get $summary classes]] { | }] |" \
        "|---[string repeat {|---} [dict size [dict get $summary classes]]]|"
    dict for {cell counts} [dict get $summary cells] {
        set line "| $cell"
        foreach class [dict keys [dict get $summary classes]] {
            append line " | [expr {[dict exists $counts $class] ? [dict get $counts $class] : 0}]"
        }
        lappend lines "$line |"
    }
    foreach {title test} {
        "Harmful defects that no mode flags" {[llength $harm] && ![llength $flags]}
        "Defects that only the self-test flags" {$flags eq "self-test"}
        "Harmful defects that only the supply current flags" {[llength $harm] && $flags eq "IDD"}
    } {
        lappend lines "" "## $title" ""
        set found 0
        foreach row [lrange $rows 1 end] {
            set flags [dict get $row flags]
            set harm [dict get $row harm]
            if {![expr $test]} continue
            if {!$found} {
                lappend lines "| Defect | Where | Harm | Code | Code step | Self-test step, V | Sensitivity, V/°C | IDD, µA |" \
                    "|---|---|---|---|---|---|---|---|"
            }
            incr found
            set figures [lindex [dict get $row result] 1]
            lappend lines [format "| %s | %s %s | %s | %s | %s | %s | %s | %s |" [dict get $row name] \
                [dict get $row instance] [dict get $row where] [expr {[llength $harm] ? [join $harm ", "] : "none"}] \
                [defects::shown [dict get $figures code]] [defects::shown [dict get $figures code_step]] \
                [defects::shown [dict get $figures selftest_step] %.3f] [defects::shown [dict get $figures sensitivity] %.3f] \
                [defects::shown [dict get $figures idd_ua] %.0f]]
        }
        if {!$found} {
            lappend lines "None."
        }
    }
    lappend lines "" "## Run failures" ""
    if {[llength $failures]} {
        lappend lines "| Defect | Where | Reason |" "|---|---|---|"
        foreach row $failures {
            lappend lines "| [dict get $row name] | [dict get $row instance] [dict get $row where] | [dict get $row reason] |"
        }
    } else {
        lappend lines "None."
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}
