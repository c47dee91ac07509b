# vr_dac layout

# Counts and sizes
set groups 8
set ref_count 17
set sink_count 6
set follower_sinks 4
set cap_size 33
set unit_w 0.42
set unit_l 20
set columns 3
set switch_w 2
set switch_l 0.35
set driver_pw 0.84
set driver_nw 0.42
set driver_l 0.15
set bias_w 4
set bias_l 4
set sink_w 2
set sink_l 4
set follower_w 4
set follower_l 1
set gate_clamp_w 1
set gate_clamp_l 0.15
set drain_clamp_w 0.42
set drain_clamp_l 1
set output_clamp_w 0.42
set output_clamp_l 1

# Array pitches
set row_pitch 1.25
set device_pitch [expr {$unit_l + 1.83}]
set stack_length [expr {2 * $device_pitch + $unit_l + 0.58}]
set gap 1.25
set stack_pitch [expr {$stack_length + $gap}]
set track_pitch 0.6
set channel_pitch 0.8
set output build/layout/vr_dac.gds

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y {m1 v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    if {$m1 eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    box [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

proc via3 {x y} {
    box [grid [expr {$x - 0.16}]]um [grid [expr {$y - 0.16}]]um [grid [expr {$x + 0.16}]]um [grid [expr {$y + 0.16}]]um
    sky130::via3_draw
}

# Tap strip with its contacts and metal1, long side along x or y
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}subdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect ${kind}subdiffcont [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect li [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect m1 [expr {$x1 + 0.14}] [expr {$yc - 0.145}] [expr {$x2 - 0.14}] [expr {$yc + 0.145}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect ${kind}subdiffcont [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect li [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect m1 [expr {$xc - 0.145}] [expr {$y1 + 0.14}] [expr {$xc + 0.145}] [expr {$y2 - 0.14}]
    }
}

# Tap column between the devices of a stack, joined on li to the ends' taps,
# because the stack's metal1 joints cross it
proc inner_tap {x1 y1 x2 y2} {
    set xc [expr {($x1 + $x2) / 2.0}]
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsubdiffcont [expr {$xc - 0.085}] [expr {$y1 + 0.45}] [expr {$xc + 0.085}] [expr {$y2 - 0.45}]
    rect li [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
}

# Draw one kit device in a cell of its own, with the gate contact on top
proc make_device {name kind w l} {
    global devices
    load $name -silent
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l guard 0 topc 1 botc 0]]
    sky130::sky130_fd_pr__${kind}_draw $parameters
    set devices($name) [list $kind $w $l]
}

proc put {cell x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

drc off

# Device cells
make_device vr_dac_unit_fet pfet_01v8 $unit_w $unit_l
make_device vr_dac_switch pfet_01v8_lvt $switch_w $switch_l
make_device vr_dac_driver_p pfet_01v8 $driver_pw $driver_l
make_device vr_dac_driver_n nfet_01v8 $driver_nw $driver_l
make_device vr_dac_bias pfet_01v8 $bias_w $bias_l
make_device vr_dac_sink nfet_01v8 $sink_w $sink_l
make_device vr_dac_follower nfet_01v8_lvt $follower_w $follower_l
make_device vr_dac_gate_clamp pfet_01v8 $gate_clamp_w $gate_clamp_l
make_device vr_dac_drain_clamp nfet_01v8 $drain_clamp_w $drain_clamp_l
make_device vr_dac_output_clamp pfet_01v8 $output_clamp_w $output_clamp_l
load vr_dac_cap -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $cap_size l $cap_size]]

# Unit and dummy stacks, devices joined across a diffusion gap
# The side columns of the dummy ring hold only the device next to the array,
# because three devices in each would add 372 devices to every simulation of
# the extracted cell and only the nearest one shapes the outer units' edges.
foreach {cell plate kept} {vr_dac_unit 0 {0 1 2} vr_dac_dummy 1 {0 1 2} vr_dac_dummy_left 1 {2} vr_dac_dummy_right 1 {0}} {
    load $cell -silent
    for {set device 0} {$device < 3} {incr device} {
        set x [expr {$device * $device_pitch}]
        if {$device in $kept} {
            put vr_dac_unit_fet $x 0
        }
        if {$device > 0 && !$plate} {
            rect m1 [expr {$x - $device_pitch + $unit_l / 2.0 + 0.03}] -0.39 [expr {$x - $unit_l / 2.0 - 0.03}] 0.03
        }
    }
    set right [expr {2 * $device_pitch + $unit_l / 2.0 + 0.29}]
    if {$plate} {
        rect m1 [expr {-$unit_l / 2.0 - 0.26}] -0.39 [expr {$right - 0.03}] 0.50
    } else {
        rect m1 [expr {-$unit_l / 2.0 + 0.02}] 0.20 [expr {$right - 0.31}] 0.50
    }
}
load vr_dac -silent
puts "vr_dac: stacks drawn"

# Place units, references and spares about the array's centre
set rows [expr {int(ceil((pow(2, $groups) + $ref_count) / double($columns)))}]
set positions {}
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set dx [expr {($column - ($columns - 1) / 2.0) * $stack_pitch}]
        set dy [expr {($row - ($rows - 1) / 2.0) * $row_pitch}]
        lappend positions [list [expr {hypot($dx, $dy)}] $column $row]
    }
}
set singles {}
set pairs {}
foreach position [lsort -real -index 0 $positions] {
    lassign $position distance column row
    if {[info exists taken($column,$row)]} continue
    set partner [list [expr {$columns - 1 - $column}] [expr {$rows - 1 - $row}]]
    set taken($column,$row) 1
    set taken([join $partner ,]) 1
    if {$partner eq [list $column $row]} {
        lappend singles [list $column $row]
    } else {
        lappend pairs [list [list $column $row] $partner]
    }
}
foreach single $singles {
    set slot([join $single ,]) [expr {$ref_count % 2 ? "ref_drain" : "spare"}]
}
set order {}
for {set pair 0} {$pair < $ref_count / 2} {incr pair} {
    lappend order ref_drain ref_drain
}
lappend order group0 group_round
for {set step 1} {$step < 2 ** ($groups - 1)} {incr step} {
    set zeros 0
    while {!($step >> $zeros & 1)} {incr zeros}
    set group group[expr {$groups - 1 - $zeros}]
    lappend order $group $group
}
if {[llength $order] > 2 * [llength $pairs]} {
    puts "vr_dac: $rows rows of $columns stacks are too few"
    exit 1
}
foreach pair $pairs {
    foreach position $pair {
        set order [lassign $order net]
        set slot([join $position ,]) [expr {$net eq "" ? "spare" : $net}]
    }
}

# Check each group's count and centroid
set members {}
foreach {key net} [array get slot] {
    lassign [split $key ,] column row
    dict lappend members $net [list $column $row]
}
foreach net [lsort [dict keys $members]] {
    set sum_x 0.0
    set sum_y 0.0
    foreach member [dict get $members $net] {
        lassign $member column row
        set sum_x [expr {$sum_x + $column - ($columns - 1) / 2.0}]
        set sum_y [expr {$sum_y + $row - ($rows - 1) / 2.0}]
    }
    set count [llength [dict get $members $net]]
    puts [format "vr_dac: %-12s %3d stacks, centroid %+.2f columns %+.2f rows" \
        $net $count [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# Array frame: one ring of dummy stacks
set stacks [expr {$columns + 2}]
set array_rows [expr {$rows + 2}]
set left 1.5
proc stack_left {stack} {
    global left stack_pitch
    return [expr {$left + $stack * $stack_pitch}]
}
set top_row [expr {($array_rows - 1) * $row_pitch}]
set bottom_bus -1.3
set top_bus [expr {$top_row + 1.3}]

# Draw the stacks
set assignment {}
set bundles {}
set drops {}
for {set stack 0} {$stack < $stacks} {incr stack} {
    set edge [stack_left $stack]
    set origin [expr {$edge + $unit_l / 2.0 + 0.29}]
    set right [expr {$edge + $stack_length}]
    set column [expr {$stack - 1}]
    set nets {}
    for {set row 0} {$row < $array_rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        set net spare
        if {$column >= 0 && $column < $columns && $row > 0 && $row <= $rows} {
            set net $slot($column,[expr {$row - 1}])
        }
        lappend assignment [list $net $edge [expr {$y - 0.5}] $right [expr {$y + 0.5}]]
        if {$net eq "spare"} {
            set dummy vr_dac_dummy
            if {$stack == 0} {
                set dummy vr_dac_dummy_left
            } elseif {$stack == $stacks - 1} {
                set dummy vr_dac_dummy_right
            }
            put $dummy $origin $y
            rect m1 [expr {$right - 0.26}] [expr {$y - 0.39}] [expr {$right + 0.40}] [expr {$y + 0.03}]
        } else {
            put vr_dac_unit $origin $y
            dict lappend nets $net $y
        }
        rect m1 [expr {$edge - 0.40}] [expr {$y - 0.39}] [expr {$edge + 0.26}] [expr {$y + 0.03}]
    }
    if {![dict size $nets]} continue

    # Unit gate line over the middle gate
    set gate_x [expr {$origin + $device_pitch}]
    set highest 0
    foreach {net ys} $nets {
        foreach y $ys {
            via1 $gate_x [expr {$y + 0.35}] h
            set highest [expr {max($highest, $y)}]
        }
    }
    rect m2 [expr {$gate_x - 0.2}] 0 [expr {$gate_x + 0.2}] [expr {$highest + 0.53}]
    lappend drops unit_gate $gate_x 0.4 0
    lappend bundles [expr {$gate_x - 1.0}] [expr {$gate_x + 1.0}]

    # Drain tracks over the last gate
    set drain_x [expr {$right - 0.145}]
    set track [expr {$right - 1.3}]
    foreach net [lsort [dict keys $nets]] {
        set highest 0
        foreach y [dict get $nets $net] {
            rect m1 [expr {$track - 0.2}] [expr {$y - 0.39}] [expr {$drain_x + 0.115}] [expr {$y + 0.03}]
            via1 $track [expr {$y - 0.18}]
            set highest [expr {max($highest, $y)}]
        }
        rect m2 [expr {$track - 0.15}] 0 [expr {$track + 0.15}] $highest
        lappend drops $net $track 0.3 0
        set track [expr {$track - $track_pitch}]
    }
    lappend bundles [expr {$track - 0.2}] [expr {$right - 0.7}]
}

# Well taps and supply lines between the stacks, and taps inside them within
# the 15 um that latch-up allows
for {set stack 0} {$stack <= $stacks} {incr stack} {
    set edge [stack_left $stack]
    for {set device 1} {$device < 3 && $stack < $stacks} {incr device} {
        set x [expr {$edge + $device * $device_pitch}]
        inner_tap [expr {$x - 0.85}] $bottom_bus [expr {$x - 0.40}] $top_bus
    }
    tap n [expr {$edge - 0.85}] [expr {$bottom_bus + 0.225}] [expr {$edge - 0.40}] [expr {$top_bus - 0.225}]
    rect m1 [expr {$edge - 0.90}] [expr {$bottom_bus - 0.275}] [expr {$edge - 0.35}] [expr {$top_bus + 0.275}]
}
set array_left [expr {$left - 0.85}]
set array_right [expr {[stack_left $stacks] - 0.40}]
foreach y [list $bottom_bus $top_bus] {
    tap n $array_left [expr {$y - 0.225}] $array_right [expr {$y + 0.225}]
    rect m1 $array_left [expr {$y - 0.275}] $array_right [expr {$y + 0.275}]
}
rect nwell [expr {$array_left - 0.6}] [expr {$bottom_bus - 0.9}] [expr {$array_right + 0.6}] [expr {$top_bus + 0.9}]
foreach x [list [expr {$left - 0.625}] [expr {[stack_left $stacks] - 0.625}]] {
    via1 $x $bottom_bus h
    lappend drops VDD $x 0.26 $bottom_bus
    lappend bundles [expr {$x - 1.0}] [expr {$x + 1.0}]
}
puts "vr_dac: array of $stacks by $array_rows stacks drawn"

# List each stack's group and outline for the layout picture
set channel [open [file rootname $output]_groups.txt w]
foreach stack $assignment {
    puts $channel [join [lmap value $stack {expr {[string is double -strict $value] ? [format %.3f $value] : $value}}]]
}
close $channel

# Channel tracks below the array
set nets [list unit_gate ref_drain group_round]
for {set group 0} {$group < $groups} {incr group} {
    lappend nets group$group
}
lappend nets VDD IA IB VSS mirror VBP
for {set sink 1} {$sink < $sink_count} {incr sink} {
    lappend nets ref_sink$sink
}
lappend nets bar buf in
set y [expr {$bottom_bus - 1.7}]
foreach net $nets {
    set track_y($net) $y
    set y [expr {$y - $channel_pitch}]
}
set channel_bottom [expr {$y + $channel_pitch - 0.6}]

# Connect the array's lines to the channel
foreach {net x width start} $drops {
    set y $track_y($net)
    rect m2 [expr {$x - $width / 2.0}] [expr {$y - 0.19}] [expr {$x + $width / 2.0}] $start
    via2 $x $y
    lappend reach($net) $x
}

# Periphery rows and their devices, each pin taken up to its track
set cursor [expr {$left + 1.0}]
set gate_row [expr {$channel_bottom - 2.3}]
set nfet_gate_row [expr {$channel_bottom - 8.2}]
proc place {l} {
    global cursor bundles
    set left_side [expr {$l / 2.0 + 1.245}]
    set right_side [expr {$l / 2.0 + 0.59}]
    set start $cursor
    set moved 1
    while {$moved} {
        set moved 0
        foreach {low high} $bundles {
            if {$start < $high && $start + $left_side + $right_side > $low} {
                set start [expr {$high + 0.3}]
                set moved 1
            }
        }
    }
    set centre [grid [expr {$start + $left_side}]]
    set cursor [expr {$centre + $right_side}]
    return $centre
}

proc pin {net x y} {
    global track_y reach
    set net_y $track_y([expr {[info exists track_y($net)] ? $net : [lindex [split $net :] 0]}])
    set name [lindex [split $net :] end]
    via1 $x $y
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$net_y + 0.19}]
    via2 $x $net_y
    lappend reach($name) $x
    set track_y($name) $net_y
}

proc device {cell nets} {
    global gate_row nfet_gate_row devices
    lassign $devices($cell) kind w l
    lassign $nets left right gate
    set x [place $l]
    if {[string match pfet* $kind]} {
        set gate_y $gate_row
        set centre_y [expr {$gate_y - $w / 2.0 - 0.32}]
        set y [expr {$centre_y + 0.18}]
    } else {
        set gate_y $nfet_gate_row
        set centre_y [expr {$gate_y - $w / 2.0 - 0.275}]
        set y [expr {$centre_y + 0.155}]
    }
    put $cell $x $y
    set contact [expr {$l / 2.0 + 0.145}]
    set gate_x [expr {$x - $contact - 0.7}]
    rect m1 [expr {$gate_x - 0.18}] [expr {$gate_y - 0.115}] $x [expr {$gate_y + 0.115}]
    pin $left [expr {$x - $contact}] $centre_y
    pin $right [expr {$x + $contact}] $centre_y
    pin $gate $gate_x $gate_y
}

# Tap pins
set periphery_left $cursor
set x [place 0]
set ntap_y [expr {$channel_bottom - 1.2}]
set ptap_y [expr {$channel_bottom - 13.4}]
via1 $x $ntap_y h
rect m2 [expr {$x - 0.13}] [expr {$ntap_y - 0.18}] [expr {$x + 0.13}] [expr {$track_y(VDD) + 0.19}]
via2 $x $track_y(VDD)
lappend reach(VDD) $x
set x [place 0]
via1 $x $ptap_y h
rect m2 [expr {$x - 0.13}] [expr {$ptap_y - 0.18}] [expr {$x + 0.13}] [expr {$track_y(VSS) + 0.19}]
via2 $x $track_y(VSS)
lappend reach(VSS) $x

# Switch pairs and their drivers
set bits {}
for {set group 0} {$group < $groups} {incr group} {
    lappend bits T$group t$group group$group IB VSS
}
lappend bits R r group_round VSS in:r_foot
foreach {input local group other foot} $bits {
    device vr_dac_switch [list IA $group bar:${local}_bar]
    device vr_dac_switch [list $group $other buf:${local}_buf]
    device vr_dac_driver_p [list VDD bar:${local}_bar in:$input]
    device vr_dac_driver_p [list VDD buf:${local}_buf bar:${local}_bar]
    device vr_dac_driver_n [list VSS bar:${local}_bar in:$input]
    device vr_dac_driver_n [list $foot buf:${local}_buf bar:${local}_bar]

    # Gate the R buffer and clamp IA with pd_bar
    if {$local eq "r"} {
        device vr_dac_driver_p {VDD buf:r_buf bar:pd_bar}
        device vr_dac_driver_n {in:r_foot VSS bar:pd_bar}
        device vr_dac_output_clamp {IA VDD bar:pd_bar}
    }
    set cursor [expr {$cursor + 1.0}]
}
puts "vr_dac: switches and drivers placed"

# Bias, reference sink and follower sinks
device vr_dac_bias {VDD mirror VBP}
device vr_dac_sink {VSS mirror mirror}
set upper ref_drain
for {set sink 0} {$sink < $sink_count} {incr sink} {
    set lower [expr {$sink == $sink_count - 1 ? "VSS" : "ref_sink[expr {$sink + 1}]"}]
    device vr_dac_sink [list $upper $lower mirror]
    set upper $lower
}
for {set sink 0} {$sink < $follower_sinks} {incr sink} {
    device vr_dac_sink {unit_gate VSS mirror}
}

# Follower between the power-down clamps, inverter last
# The drain clamp sits beside the follower's gate, so that it reaches the
# loop's high-impedance node ref_drain with one short drop.
device vr_dac_drain_clamp {VSS ref_drain in:PD}
device vr_dac_follower {VDD unit_gate ref_drain}
device vr_dac_gate_clamp {unit_gate VDD bar:pd_bar}
device vr_dac_driver_p {VDD bar:pd_bar in:PD}
device vr_dac_driver_n {VSS bar:pd_bar in:PD}
set periphery_right $cursor

# Wells and substrate taps of the periphery
tap n $periphery_left [expr {$ntap_y - 0.225}] $periphery_right [expr {$ntap_y + 0.225}]
rect nwell [expr {$periphery_left - 0.5}] [expr {$channel_bottom - 7.3}] [expr {$periphery_right + 0.5}] [expr {$channel_bottom - 0.6}]
tap p $periphery_left [expr {$ptap_y - 0.225}] $periphery_right [expr {$ptap_y + 0.225}]

# Compensation capacitor, plates taken up on metal4
set cap_half [expr {$cap_size / 2.0 + 0.93}]
set cap_x [grid [expr {$periphery_right + 2.0 + $cap_half}]]
set cap_y [grid [expr {$channel_bottom - 1.5 - $cap_size / 2.0 - 0.2}]]
put vr_dac_cap $cap_x $cap_y
set plate_top [expr {$cap_y + $cap_size / 2.0 - 1.0}]
set top_x [expr {$cap_x - 1.0}]
rect m4 [expr {$top_x - 0.5}] $plate_top [expr {$top_x + 0.5}] [expr {$track_y(ref_drain) + 0.25}]
via3 $top_x $track_y(ref_drain)
lappend reach(ref_drain) $top_x
set bottom_x [expr {$cap_x + $cap_size / 2.0 + 0.67}]
rect m4 [expr {$bottom_x - 0.24}] $plate_top [expr {$bottom_x + 0.24}] [expr {$track_y(VDD) + 0.25}]
via3 $bottom_x $track_y(VDD)
lappend reach(VDD) $bottom_x
puts "vr_dac: bias and capacitor placed"

# Draw every track over the pins that it serves
foreach net [array names reach] {
    set y $track_y($net)
    set xs [lsort -real $reach($net)]
    rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
    set track_end($net) [list [lindex $xs 0] $y]
}

# Label the ports on their tracks
set port 1
foreach name {VDD VSS VBP PD T0 T1 T2 T3 T4 T5 T6 T7 R IA IB} {
    lassign $track_end($name) x y
    box [grid [expr {$x - 0.3}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$x + 0.3}]]um [grid [expr {$y + 0.2}]]um
    label $name c metal3
    port make $port
    incr port
}

# Check and write the layout
select top cell
units microns
puts [format "vr_dac: %.2f by %.2f um" [box width] [box height]]
drc on
drc check
drc catchup
set errors [drc listall count total]
puts "vr_dac: $errors Magic DRC errors"
if {$errors > 0} {
    puts [drc listall why]
}
gds write $output
puts "vr_dac: wrote $output"
quit -noprompt
