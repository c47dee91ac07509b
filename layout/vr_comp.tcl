# vr_comp layout

drc off
load vr_comp -silent
box 0 0 0 0
source layout/drawing.tcl

# Drop a metal2 to metal3 via
proc via2 {x y} {
    box [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

# Drop a metal3 to metal4 via
proc via3 {x y} {
    box [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}

# Metal3 trunks on the left carry the ports. The inner nets run on metal3
# spines beside the core's axis, each mirrored by its partner's, because 1 fF
# more on PI alone moves the offset by 15 mV.
array set trunk {VSS 1.0 VDD 2.2 CLK 3.4 INN 4.6 INP 5.8 OUT 7.0}
array set spine {TAIL 0 ON -0.8 OP 0.8 PI -1.6 NI 1.6 ONB -2.4 OPB 2.4
    SETB -3.2 RESETB 3.2 OUT -4.0 OUTB 4.0}
array set reach {}
array set rise {}
set axis 23.0

# Generate the device cells
proc device {type w l {side top}} {
    set top [expr {$side eq "top"}]
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]]
}
set pairtop [device nfet_01v8 1.5 1]
set pairbottom [device nfet_01v8 1.5 1 bottom]
set latchn [device nfet_01v8 1 0.3]
set tail [device nfet_01v8 1 0.15]
set latchp [device pfet_01v8 1 0.3]
set reset [device pfet_01v8 0.5 0.15]
set buffern [device nfet_01v8 0.42 0.15]
set bufferp [device pfet_01v8 0.42 0.15]
set nandn [device nfet_01v8 1 0.15]
set nandp [device pfet_01v8 1 0.15]
set capacitor [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 25 l 25 nx 1 ny 1]

# Drop a via onto a net's spine and note its height
proc onspine {net y} {
    global axis spine rise
    via2 [expr {$axis + $spine($net)}] $y
    lappend rise($net) $y
}

# Find a gate net's level, written NET or =NET
proc gatekey {name net} {
    upvar $name level
    if {[info exists level(g$net)]} {return g$net}
    return g=$net
}

# A unit with gate contacts on top only is centred on its poly, so its
# diffusion centre sits 0.155 um (nfet) or 0.18 um (pfet) below the origin,
# and its gate contact strip lies 0.16 to 0.39 um (nfet) or 0.205 to 0.435 um
# (pfet) above the diffusion.

# Place a row of single-finger units about the axis, diffusions aligned at
# the bottom, inside a tap ring of the given half width from y1 up. Each unit
# is {cell w l x left right gate ?top?} with x from the axis, and "ring" straps
# a stripe or gate to the ring. Sources and drains run on metal2 levels below
# the diffusions and gates on levels above; nets sharing a level must not
# overlap. A net with a spine reaches it on each level, =NET is also tied to
# its trunk, CLK spans the row, and shield* is a supply line across the ring.
# A gate's riser can go on up to level "top", so that a crossed pair matches.
proc row {units below above y1 half well} {
    global axis trunk spine
    if {$well eq "nwell"} {
        lassign {0.18 0.205 0.435 VDD} shift strip0 strip1 supply
    } else {
        lassign {0.155 0.16 0.39 VSS} shift strip0 strip1 supply
    }

    # Set the levels and the ring
    set ybot [expr {$y1 + 0.75 + 0.6*[llength $below] - 0.05}]
    set wmax 0
    foreach unit $units {set wmax [expr {max($wmax, [lindex $unit 1])}]}
    set ygate [expr {$ybot + $wmax + $strip1 + 0.5}]
    array set level {}
    set i 0
    foreach nets $below {
        foreach net $nets {set level(s$net) [expr {$ybot - 0.55 - 0.6*$i}]}
        incr i
    }
    set i 0
    foreach nets $above {
        foreach net $nets {set level(g$net) [expr {$ygate + 0.6*$i}]}
        incr i
    }
    set y2 [expr {$ygate + 0.6*([llength $above] - 1) + 0.75}]
    set left [expr {$axis - $half}]
    set right [expr {$axis + $half}]
    ring $left $y1 $right $y2 $well

    # Place the units and run their stripes and gates to the levels
    array set ends {}
    foreach unit $units {
        lassign $unit cell w l dx leftnet rightnet gate top
        set x [expr {$axis + $dx}]
        place $cell $x [expr {$ybot + $w/2.0 + $shift}]
        set offset [expr {$l/2.0 + 0.145}]
        foreach net [list $leftnet $rightnet] xs [list [expr {$x - $offset}] [expr {$x + $offset}]] {
            if {$net eq "ring"} {
                rect metal1 [expr {$xs - 0.115}] $y1 [expr {$xs + 0.115}] [expr {$ybot + 0.05}]
            } else {
                set y $level(s$net)
                rect metal1 [expr {$xs - 0.115}] [expr {$y - 0.18}] [expr {$xs + 0.115}] [expr {$ybot + 0.05}]
                via1 $xs $y
                lappend ends(s$net) $xs
            }
        }
        set ystrip [expr {$ybot + $w + $strip0}]
        if {$gate eq "ring"} {
            rect metal1 [expr {$x - 0.145}] $ystrip [expr {$x + 0.145}] $y2
        } else {
            set key [gatekey level $gate]
            set ytop $level($key)
            if {$top ne ""} {set ytop [expr {max($ytop, $level([gatekey level $top]))}]}
            rect metal1 [expr {$x - 0.145}] $ystrip [expr {$x + 0.145}] [expr {$ytop + 0.18}]
            via1 $x $level($key)
            lappend ends($key) $x
        }
    }

    # Run each net along its level to its spine, its trunk or its other ends
    foreach key [array names level] {
        set y $level($key)
        set net [string range $key 1 end]
        set xs {}
        if {[info exists ends($key)]} {set xs $ends($key)}
        if {[string match shield* $net]} {
            foreach x [list $left $right] {via1 $x $y flat}
            rect metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
            continue
        }
        set tied [string match =* $net]
        set net [string trimleft $net =]
        if {[info exists spine($net)]} {
            onspine $net $y
            lappend xs [expr {$axis + $spine($net)}]
        } elseif {$net eq "CLK"} {
            set tied 1
            lappend xs [expr {$right - 0.6}]
        }
        set xs [lsort -real $xs]
        if {$tied} {
            tie $net $y [lindex $xs end]
        } else {
            # Local wires are as tall as the vias on them, to leave no notches
            rect metal2 [lindex $xs 0] [expr {$y - 0.19}] [lindex $xs end] [expr {$y + 0.19}]
        }
    }

    # Tie the ring to its supply
    via1 $left [expr {$ybot + 0.2}]
    tie $supply [expr {$ybot + 0.2}] $left
    return $y2
}

# Input pair row: dummy, M2 and M3 in four quarters each as ABBABAAB, dummy.
# The row is common-centroid and also symmetric under a half turn with INP
# and INN exchanged, and every unit has its source on the outer side, so PI
# and NI see the same wiring.
set y1 4.5
set yc [expr {$y1 + 2.8}]
set pitch 2.4
set half 13.2
set order {A B B A B A A B}
proc unit {i} {
    global axis pitch
    return [expr {$axis + ($i - 3.5)*$pitch}]
}
foreach i {-1 8} {place $pairtop [unit $i] [expr {$yc + 0.155}]}
foreach kind $order i {0 1 2 3 4 5 6 7} {
    if {$kind eq "A"} {
        place $pairtop [unit $i] [expr {$yc + 0.155}]
    } else {
        place $pairbottom [unit $i] [expr {$yc - 0.155}]
    }
}
set y2 [expr {$yc + 2.8}]
ring [expr {$axis - $half}] $y1 [expr {$axis + $half}] $y2 psub
via1 [expr {$axis - $half}] [expr {$y1 + 0.6}]
tie VSS [expr {$y1 + 0.6}] [expr {$axis - $half}]

# Strap the end dummies to the ring
rect metal1 [expr {$axis - $half}] [expr {$yc - 0.85}] [expr {[unit -1] + 0.76}] [expr {$yc + 1.14}]
rect metal1 [expr {[unit 8] - 0.76}] [expr {$yc - 0.85}] [expr {$axis + $half}] [expr {$yc + 1.14}]

# Join sources on the middle level, PI's drains below it and NI's above it
array set drains {A PI B NI}
array set heights [list PI [expr {$yc - 0.55}] TAIL $yc NI [expr {$yc + 0.55}]]
array set ends {PI {} NI {} TAIL {}}
foreach kind $order i {0 1 2 3 4 5 6 7} {
    set side [expr {$i < 4 ? 1 : -1}]
    set x [unit $i]
    lappend ends($drains($kind)) [expr {$x + $side*0.645}]
    lappend ends(TAIL) [expr {$x - $side*0.645}]
}
foreach net {PI TAIL NI} {
    set y $heights($net)
    foreach x $ends($net) {via1 $x $y}
    lappend ends($net) [expr {$axis + $spine($net)}]
    set xs [lsort -real $ends($net)]
    rect metal2 [lindex $xs 0] [expr {$y - 0.19}] [lindex $xs end] [expr {$y + 0.19}]
    onspine $net $y
}

# Take the NI and TAIL spines down to PI's level, as PI's crosses theirs
lappend rise(NI) $heights(PI)
lappend rise(TAIL) $heights(PI)

# Join INP's gates along the top and INN's along the bottom, and take each
# out on a stub clear of the drain levels
rect metal1 [expr {[unit 0] - 0.48}] [expr {$yc + 0.91}] [expr {[unit 6] + 0.48}] [expr {$yc + 1.14}]
rect metal1 [expr {[unit 0] - 0.145}] [expr {$yc + 0.91}] [expr {[unit 0] + 0.145}] [expr {$yc + 1.68}]
via1 [unit 0] [expr {$yc + 1.5}]
tie INP [expr {$yc + 1.5}] [unit 0]
rect metal1 [expr {[unit 1] - 0.48}] [expr {$yc - 1.14}] [expr {[unit 7] + 0.48}] [expr {$yc - 0.91}]
rect metal1 [expr {[unit 1] - 0.145}] [expr {$yc - 1.68}] [expr {[unit 1] + 0.145}] [expr {$yc - 0.91}]
via1 [unit 1] [expr {$yc - 1.5}]
tie INN [expr {$yc - 1.5}] [unit 1]
set devright [expr {$axis + $half}]

# Latch nfets and tail switch: dummy, M4, M1A, M1B, M5, dummy. M4's gate
# crosses to OP and M5's to ON on two levels between supply shields.
set y1 [expr {$y2 + 1.4}]
set units [list \
    [list $latchn 1 0.3 -3.35 ring ring ring] \
    [list $latchn 1 0.3 -1.75 PI ON OP ON] \
    [list $tail 1 0.15 -0.55 ring TAIL CLK] \
    [list $tail 1 0.15 0.55 TAIL ring CLK] \
    [list $latchn 1 0.3 1.75 OP NI ON ON] \
    [list $latchn 1 0.3 3.35 ring ring ring]]
set y2 [row $units {{ON OP} {PI NI} TAIL} {CLK shield OP ON shield2} $y1 5.4 psub]

# Latch and reset pfets: dummy, M8, M9, M6, M7, M10, M11, dummy
set y1 [expr {$y2 + 1.8}]
set units [list \
    [list $reset 0.5 0.15 -5.6 ring ring ring] \
    [list $reset 0.5 0.15 -4.0 ring PI CLK] \
    [list $reset 0.5 0.15 -2.4 ring ON CLK] \
    [list $latchp 1 0.3 -0.8 ring ON OP ON] \
    [list $latchp 1 0.3 0.8 OP ring ON ON] \
    [list $reset 0.5 0.15 2.4 OP ring CLK] \
    [list $reset 0.5 0.15 4.0 NI ring CLK] \
    [list $reset 0.5 0.15 5.6 ring ring ring]]
set y2 [row $units {{ON OP} {PI NI}} {CLK shield OP ON shield2} $y1 7.6 nwell]

# Logic pfets: buffers M20, M22, M24, M26 and NAND pull-ups M12, M13, M16, M17
set y1 [expr {$y2 + 2.2}]
set units [list \
    [list $nandp 1 0.15 -6.4 ring OUT OUTB OUT] \
    [list $nandp 1 0.15 -4.8 ring OUT SETB] \
    [list $bufferp 0.42 0.15 -3.2 ring SETB ONB] \
    [list $bufferp 0.42 0.15 -1.6 ring ONB ON] \
    [list $bufferp 0.42 0.15 1.6 OPB ring OP] \
    [list $bufferp 0.42 0.15 3.2 RESETB ring OPB] \
    [list $nandp 1 0.15 4.8 OUTB ring RESETB] \
    [list $nandp 1 0.15 6.4 OUTB ring OUT OUT]]
set y2 [row $units {{ONB SETB OUT OPB RESETB OUTB}} \
    {{ON ONB OP OPB} {SETB RESETB} OUTB =OUT} $y1 8.4 nwell]

# Logic nfets: buffers M21, M23, M25, M27 and NAND pull-downs M14, M15, M18, M19
set y1 [expr {$y2 + 1.8}]
set units [list \
    [list $nandn 1 0.15 -6.4 ring SETMID OUTB OUT] \
    [list $nandn 1 0.15 -4.8 SETMID OUT SETB] \
    [list $buffern 0.42 0.15 -3.2 ring SETB ONB] \
    [list $buffern 0.42 0.15 -1.6 ring ONB ON] \
    [list $buffern 0.42 0.15 1.6 OPB ring OP] \
    [list $buffern 0.42 0.15 3.2 RESETB ring OPB] \
    [list $nandn 1 0.15 4.8 OUTB RESETMID RESETB] \
    [list $nandn 1 0.15 6.4 RESETMID ring OUT OUT]]
set y2 [row $units {{ONB SETB OUT SETMID RESETMID OPB RESETB OUTB}} \
    {{ON ONB OP OPB} {SETB RESETB} OUTB OUT} $y1 8.4 psub]

# Draw the spines
foreach net [array names rise] {
    set ys [lsort -real $rise($net)]
    set x [expr {$axis + $spine($net)}]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# Capacitor array: INN's four units on the left, INP's mirrored on the right,
# so that both see the same plate, ring and neighbours
set capleft [expr {$devright + 2.0}]
set cy0 17.5
set cy1 [expr {$cy0 + 27.5}]
set cx0 [expr {$capleft + 16.0}]
set cxs [list $cx0 [expr {$cx0 + 28}] [expr {$cx0 + 58}] [expr {$cx0 + 86}]]
set capright [expr {[lindex $cxs 3] + 16.0}]
set captop [expr {$cy1 + 14.0}]
ring $capleft 0.5 $capright $captop psub

# Place the units by their capacitor centres; the bottom plate contacts face
# outwards on the outer units and towards the centre on the inner ones.
foreach cy [list $cy0 $cy1] {
    foreach cx $cxs flip {1 0 1 0} {
        box 0 0 0 0
        if {$flip} {
            getcell $capacitor h child 0 0 parent [expr {$cx - 0.73}]um ${cy}um
        } else {
            getcell $capacitor child 0 0 parent [expr {$cx + 0.73}]um ${cy}um
        }
    }
}

# Join the bottom plates in one metal3 plate tied to the ring on both sides
rect metal3 [expr {$capleft - 0.3}] [expr {$cy0 - 13.2}] [expr {$capright + 0.3}] [expr {$cy1 + 13.2}]
foreach x [list $capleft $capright] {
    foreach y [list $cy0 [expr {($cy0 + $cy1)/2.0}] $cy1] {
        via1 $x $y flat
        via2 $x $y
    }
}
via1 $capleft 3.6
tie VSS 3.6 $capleft

# Join each group's top plates in metal4 and take them down to metal2 lanes
foreach {net first lane} {INN 0 1.6 INP 2 2.6} {
    set xa [lindex $cxs $first]
    set xb [lindex $cxs [expr {$first + 1}]]
    set xm [expr {($xa + $xb)/2.0}]
    foreach cy [list $cy0 $cy1] {
        rect metal4 [expr {$xa + 12.0}] [expr {$cy - 1.0}] [expr {$xb - 12.0}] [expr {$cy + 1.0}]
    }
    foreach cx [list $xa $xb] {
        rect metal4 [expr {$cx - 1.0}] [expr {$cy0 + 12.0}] [expr {$cx + 1.0}] [expr {$cy1 - 12.0}]
    }
    rect metal4 [expr {$xm - 0.5}] [expr {$lane - 0.3}] [expr {$xm + 0.5}] $cy0
    via3 $xm $lane
    rect metal3 [expr {$xm - 0.3}] [expr {$lane - 0.3}] [expr {$xm + 0.3}] [expr {$lane + 0.3}]
    via2 $xm $lane
    tie $net $lane $xm
    set exit($net) $xm
}

# Run INN's lane on under INP's exit, so that both inputs carry the same
# length of lane
rect metal2 $exit(INN) 1.45 $exit(INP) 1.75

# Draw the trunks
trunks 0.6

# Label the ports in the schematic's order
ports {VDD VSS CLK INP INN OUT}

# Check and write the layout
finish vr_comp
