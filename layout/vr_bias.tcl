# vr_bias layout

drc off
load vr_bias -silent
box 0 0 0 0
source layout/drawing.tcl

# Metal3 trunks on the left, one a net
array set trunk {VSS 1.0 VDD 2.2 PD 3.4 VBP 4.6 VBN 5.8 DEGEN 7.0 START 8.2 PD_B 9.4}
array set reach {}
set ringleft 11.8

# Run a stripe from y1 to y2 with metal1
proc stub {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# Tie every strap gathered in ends to its trunk, then clear the list
proc ties {} {
    global ends
    foreach key [array names ends] {
        lassign [split $key ,] net y
        tie $net $y [lindex [lsort -real $ends($key)] end]
    }
    array unset ends
}

# Generate the device cells
set unitn [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 2 nf 1 guard 0 topc 1 botc 0]
set unitp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 4 l 4 nf 1 guard 0 topc 1 botc 0]
set pullup [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 0.42 l 15 nf 1 guard 0 topc 1 botc 0]
set kick [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1 l 0.5 nf 1 guard 0 topc 1 botc 0]
set hold [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0]
set clampp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
set clampn [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
set inverterp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0]
set invertern [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]

# R1 is one serpentine of four segments. Magic extracts it as one device
# along its centre line, where segments of 27.36 um give 110.01 um.
set degeneration [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w 0.69 l 27.36 nx 4 snake 1 guard 0]

# A unit with gate contacts on top only is centred on its poly, so its
# diffusion centre sits 0.155 um (nfet) or 0.18 um (pfet) below the origin.
# Every transistor below is placed by its diffusion centre. Its stripes lie
# L/2 + 0.145 um and its diffusion edges L/2 + 0.29 um from that centre, and
# its gate contact starts 0.16 um (nfet) or 0.205 um (pfet) above the diffusion.

# Place a row of devices from the ring's left side, 1 um apart, each given as
# its cell, gate length and width, with its diffusion's lower edge at base and
# its origin lift above its diffusion's centre; return each device's centre,
# length and width, and the x of the row's ring on the right
proc devices {list base lift} {
    global ringleft
    set xs {}
    set x [expr {$ringleft + 1.6}]
    foreach {cell length width} $list {
        set half [expr {$length/2.0 + 0.29}]
        set x [expr {$x + $half}]
        place $cell $x [expr {$base + $width/2.0 + $lift}]
        lappend xs [list $x $length $width]
        set x [expr {$x + $half + 1.0}]
    }
    return [list $xs [expr {$x - 1.0 + 1.6}]]
}

# Pair row: dummy, M2A, M2B, M1, M2C, M2D, dummy, then M7
set yc 4.1
set pitch 3.3
set x0 [expr {$ringleft + 1.6 + 1.26}]
proc unit {i} {
    global x0 pitch
    return [expr {$x0 + $i*$pitch}]
}
for {set i 0} {$i < 8} {incr i} {
    place $unitn [unit $i] [expr {$yc + 0.155}]
}
set pairright [expr {[unit 7] + 1.26 + 1.6}]
ring $ringleft [expr {$yc - 3.6}] $pairright [expr {$yc + 3.9}] psub

# Strap the end dummies to the ring
rect metal1 $ringleft [expr {$yc - 2.0}] [expr {[unit 0] + 1.26}] [expr {$yc + 2.39}]
rect metal1 [expr {[unit 6] - 1.26}] [expr {$yc - 3.6}] [expr {[unit 6] + 1.26}] [expr {$yc + 2.39}]

# Join sources and drains, M2 sources on DEGEN
set sources {}
set drains {}
foreach i {1 2 4 5} {
    lappend sources [expr {[unit $i] - 1.145}]
    lappend drains [expr {[unit $i] + 1.145}]
}
set pairvss [list [expr {$yc - 1.6}] $ringleft [expr {[unit 3] - 1.145}] [expr {[unit 7] - 1.145}]]
set pairdegen [concat [expr {$yc - 0.8}] $sources]
strap VBP $yc $drains
strap START [expr {$yc + 0.8}] [expr {[unit 7] + 1.145}]
strap VBN [expr {$yc + 1.6}] [expr {[unit 3] + 1.145}]

# Join the pair's gates to VBN, with M7's gate on the same strap
set y [expr {$yc + 2.3}]
rect metal1 [expr {[unit 1] - 0.98}] [expr {$yc + 2.21}] [expr {[unit 5] + 0.98}] [expr {$yc + 2.39}]
via1 [unit 1] $y flat
via1 [unit 7] $y flat
tie VBN $y [unit 7]

# Start-up and power-down nfets: M8, M9, M11, M13
# Sources run down to the ring, drains down to their straps, gates up to theirs.
set bottom [expr {$yc + 5.4}]
set base [expr {$bottom + 2.9}]
lassign [devices [list $kick 0.5 1 $hold 0.5 0.42 $clampn 0.15 1 $invertern 0.15 0.42] $base 0.155] xs rowright
ring $ringleft $bottom $rowright [expr {$base + 3.3}] psub
via1 $ringleft [expr {$base + 0.5}]
tie VSS [expr {$base + 0.5}] $ringleft

# Wire each nfet, with a strap height for every net
set drains {VBP START VBN PD_B}
set gates {START PD PD PD}
array set level {VBP -0.6 START -1.1 VBN -1.6 PD_B -2.1}
array set gatelevel {PD 2.0 START 2.5}
foreach device $xs drain $drains gate $gates {
    lassign $device x length width
    set offset [expr {$length/2.0 + 0.145}]
    stub [expr {$x - $offset}] $bottom $base
    set y [expr {$base + $level($drain)}]
    stub [expr {$x + $offset}] $y $base
    via1 [expr {$x + $offset}] $y
    lappend ends($drain,$y) [expr {$x + $offset}]
    set y [expr {$base + $gatelevel($gate)}]
    rect metal1 [expr {$x - 0.13}] [expr {$base + $width + 0.16}] [expr {$x + 0.13}] $y
    via1 $x $y
    lappend ends($gate,$y) $x
}
ties

# Start-up and power-down pfets: M5, M6, M10, M12
set bottom [expr {$base + 4.8}]
set base [expr {$bottom + 3.0}]
lassign [devices [list $pullup 15 0.42 $pullup 15 0.42 $clampp 0.15 1 $inverterp 0.15 0.84] $base 0.18] xs rowright
set pullright $rowright
ring $ringleft $bottom $rowright [expr {$base + 3.7}] nwell
via1 $ringleft [expr {$base + 0.5}]
tie VDD [expr {$base + 0.5}] $ringleft

# M5's drain meets M6's source on PULLMID, under the pair of pull-ups
lassign [lindex $xs 0] x5 length
lassign [lindex $xs 1] x6
set offset [expr {$length/2.0 + 0.145}]
set y [expr {$base - 0.6}]
stub [expr {$x5 - $offset}] $bottom $base
stub [expr {$x5 + $offset}] $y $base
stub [expr {$x6 - $offset}] $y $base
rect metal1 [expr {$x5 + $offset - 0.115}] [expr {$y - 0.115}] [expr {$x6 - $offset + 0.115}] [expr {$y + 0.115}]

# Wire the other pfet terminals as in the nfet row
set sources {VDD PULLMID VDD VDD}
set drains {PULLMID START VBP PD_B}
set gates {PD VSS PD_B PD}
array set level {START -1.2 VBP -1.7 PD_B -2.2}
array set gatelevel {PD 1.9 VSS 2.4 PD_B 2.9}
foreach device $xs source $sources drain $drains gate $gates {
    lassign $device x length width
    set offset [expr {$length/2.0 + 0.145}]
    if {$source eq "VDD"} {
        stub [expr {$x - $offset}] $bottom $base
    }
    if {$drain ne "PULLMID"} {
        set y [expr {$base + $level($drain)}]
        stub [expr {$x + $offset}] $y $base
        via1 [expr {$x + $offset}] $y
        lappend ends($drain,$y) [expr {$x + $offset}]
    }
    set y [expr {$base + $gatelevel($gate)}]
    rect metal1 [expr {$x - 0.13}] [expr {$base + $width + 0.205}] [expr {$x + 0.13}] $y
    via1 $x $y
    lappend ends($gate,$y) $x
}
ties

# Mirror row: dummy, M3, M4, dummy
set yc [expr {$base + 3.7 + 2.0 + 3.6}]
set pitch 5.3
set x0 [expr {$ringleft + 1.6 + 2.26}]
for {set i 0} {$i < 4} {incr i} {
    place $unitp [unit $i] [expr {$yc + 0.18}]
}
set mirrorright [expr {[unit 3] + 2.26 + 1.6}]
set top [expr {$yc + 3.9}]
ring $ringleft [expr {$yc - 3.6}] $mirrorright $top nwell

# Strap the end dummies to the ring
rect metal1 $ringleft [expr {$yc - 2.0}] [expr {[unit 0] + 2.26}] [expr {$yc + 2.435}]
rect metal1 [expr {[unit 3] - 2.26}] [expr {$yc - 2.0}] $mirrorright [expr {$yc + 2.435}]

# Join sources, drains and gates
strap VDD [expr {$yc - 1.3}] [list $ringleft [expr {[unit 1] - 2.145}] [expr {[unit 2] - 2.145}]]
strap VBP $yc [expr {[unit 1] + 2.145}]
strap VBN [expr {$yc + 1.3}] [expr {[unit 2] + 2.145}]
rect metal1 [expr {[unit 1] - 1.98}] [expr {$yc + 2.21}] [expr {[unit 2] + 1.98}] [expr {$yc + 2.39}]
via1 [unit 1] [expr {$yc + 2.3}] flat
tie VBP [expr {$yc + 2.3}] [unit 1]

# R1 beside every row, DEGEN at its first segment and VSS at its last
# Both contacts hang 2.68 um below the segments.
set left [expr {$pullright + 1.6}]
set x0 [expr {$left + 1.6 + 0.345}]
set pitch 1.17
set height [expr {27.36 + 2.68}]
set base 0.5
place $degeneration [unit 1.5] [expr {$base + 1.6 + $height/2.0}]
set right [expr {[unit 3] + 0.345 + 1.6}]
ring $left $base $right [expr {$base + 3.2 + $height}] psub

# Cover both contacts with mcon and metal1
# The generator leaves a serpentine's contacts bare, so they are covered here
# as it covers a straight bar's.
foreach i {0 3} {
    set x [unit $i]
    set y [expr {$base + 1.6}]
    rect mcon [expr {$x - 0.265}] [expr {$y + 0.085}] [expr {$x + 0.265}] [expr {$y + 2.075}]
    rect metal1 [expr {$x - 0.295}] [expr {$y + 0.025}] [expr {$x + 0.295}] [expr {$y + 2.135}]
}

# Strap the last contact to the ring and the first to the pair's DEGEN strap
rect metal1 [expr {[unit 3] - 0.295}] $base [expr {[unit 3] + 0.295}] [expr {$base + 1.7}]
strap DEGEN [lindex $pairdegen 0] [concat [lrange $pairdegen 1 end] [unit 0]]
strap VSS [lindex $pairvss 0] [concat [lrange $pairvss 1 end] $left]

# Draw the trunks
trunks 0.6

# Label the ports in the schematic's order
ports {VDD VSS PD VBP VBN}

# Check and write the layout
finish vr_bias
