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
