# Drawing steps shared by the analog cells

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a cell with its origin at x, y
proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Draw a tap ring on the box's edges, with metal1 over its contacts
proc ring {x1 y1 x2 y2 well} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    if {$well eq "nwell"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a1 - 0.085}] [expr {$b1 + 0.3}] [expr {$a2 + 0.085}] [expr {$b2 - 0.3}]
        rect metal1 [expr {$a1 - 0.145}] [expr {$b1 - 0.145}] [expr {$a2 + 0.145}] [expr {$b2 + 0.145}]
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mcon [expr {$a1 + 0.3}] [expr {$b1 - 0.085}] [expr {$a2 - 0.3}] [expr {$b2 + 0.085}]
        rect metal1 [expr {$a1 - 0.145}] [expr {$b1 - 0.145}] [expr {$a2 + 0.145}] [expr {$b2 + 0.145}]
    }
}

# Run metal2 at height y from x to the net's metal3 trunk
proc tie {net y x} {
    global trunk reach
    set xt $trunk($net)
    rect metal2 [expr {$xt - 0.14}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    box [expr {$xt - 0.14}]um [expr {$y - 0.14}]um [expr {$xt + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
    lappend reach($net) $y
}

# Drop vias at height y on stripes at xs and tie them to the net's trunk
proc strap {net y xs} {
    foreach x $xs {via1 $x $y}
    tie $net $y [lindex [lsort -real $xs] end]
}

# Run a gate contact strip left of x by length, drop a via on its end and tie it
proc gate {net x y half length} {
    rect metal1 [expr {$x - $half - $length}] [expr {$y - 0.115}] $x [expr {$y + 0.115}]
    set xv [expr {$x - $half - $length + 0.3}]
    via1 $xv $y flat
    tie $net $y $xv
}

# Drop a metal1 to metal2 via: upright to fit on a source or drain stripe,
# or square from the kit's generator
proc via1 {x y {shape upright}} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    if {$shape eq "upright"} {
        paint via1
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        sky130::via1_draw
    }
}

# Draw each net's metal3 trunk from its lowest tie to overhang above its
# highest, and keep a port spot at the trunk's top
proc trunks {overhang} {
    global trunk reach spot
    foreach net [array names trunk] {
        set ys [lsort -real $reach($net)]
        set top [expr {[lindex $ys end] + $overhang}]
        set xt $trunk($net)
        rect metal3 [expr {$xt - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$xt + 0.2}] $top
        set spot($net) [list [expr {$xt - 0.2}] [expr {$top - 0.4}] [expr {$xt + 0.2}] $top]
    }
}

# Label the ports on their spots in the schematic's order; each is a net,
# or a net and its layer where that is not metal3
proc ports {nets} {
    global spot
    set order 1
    foreach item $nets {
        lassign $item net layer
        if {$layer eq ""} {set layer metal3}
        lassign $spot($net) x1 y1 x2 y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $net c $layer
        port make $order
        incr order
    }
}

# Place a row of units and strap its end dummies to the ring with metal1,
# from the left ring edge at ringleft
proc row {cells x0 pitch yc w top span} {
    global ringleft
    set i 0
    foreach {cell dy} $cells {
        place $cell [expr {$x0 + $i*$pitch}] [expr {$yc - $dy}]
        incr i
    }
    set xlast [expr {$x0 + ($i - 1)*$pitch}]
    set ringright [expr {$xlast + $span + 1.6}]
    set y1 [expr {$yc - $w/2.0}]
    set y2 [expr {$yc + $w/2.0 + $top}]
    rect metal1 $ringleft $y1 [expr {$x0 + $span}] $y2
    rect metal1 [expr {$xlast - $span}] $y1 $ringright $y2
    return $ringright
}

# Join stripes of some units with a metal2 bus, and return its right end
proc bus {x0 pitch units offsets y} {
    set xs {}
    foreach i $units {
        foreach dx $offsets {
            set x [expr {$x0 + $i*$pitch + $dx}]
            via1 $x $y square
            lappend xs $x
        }
    }
    set xs [lsort -real $xs]
    rect metal2 [lindex $xs 0] [expr {$y - 0.15}] [lindex $xs end] [expr {$y + 0.15}]
    return [lindex $xs end]
}

# Join gate contacts of units first to last, with a via on the first
proc gates {x0 pitch first last half y1 y2} {
    rect metal1 [expr {$x0 + $first*$pitch - $half}] $y1 [expr {$x0 + $last*$pitch + $half}] $y2
    set y [expr {($y1 + $y2)/2.0}]
    via1 [expr {$x0 + $first*$pitch}] $y square
    return $y
}

# Check the whole cell against Magic's rules, write its GDS and leave
proc finish {cell} {
    select top cell
    puts [format "%s: %.2f x %.2f um" $cell [magic::i2u [box width]] [magic::i2u [box height]]]
    drc on
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "$cell: $errors Magic DRC errors"
    if {$errors > 0} {
        puts [drc listall why]
    }
    gds write build/layout/$cell.gds
    puts "$cell: wrote build/layout/$cell.gds"
    quit -noprompt
}
