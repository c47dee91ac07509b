# vr_ota layout

drc off
load vr_ota -silent
box 0 0 0 0
source layout/drawing.tcl

# Metal3 trunks on the left, one a net
array set trunk {VSS 1.0 VDD 2.2 TAIL 3.4 SH 4.6 SO 5.8 EH 7.0 ER 8.2 DH 9.4 OUT 10.6}
array set reach {}
set ringleft 14.0

# Find a resistor bar's centre
proc bar {i} {
    global x0 pitch
    return [expr {$x0 + $i*$pitch}]
}

# Generate the device cells
set load [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 10 l 2.5 nf 2 guard 0 topc 1 botc 0]
set pairtop [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 7.5 l 1.5 nf 2 guard 0 topc 1 botc 0]
set pairbottom [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 7.5 l 1.5 nf 2 guard 0 topc 0 botc 1]
set tail [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 2 nf 1 guard 0 topc 1 botc 0]

# The 1 um bars have no kit width of their own, so the bar generator is
# called here without its width check.
set degeneration [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 1 l 8 nx 12 guard 0]
set gain [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 100 nx 20 guard 0]

# A unit with gate contacts on one side only is centred on its poly, so its
# diffusion sits 0.155 um (nfet) or 0.18 um (pfet) away from the origin. Each
# row is placed by its diffusion centre yc, and its gate strips lie 0.21 to
# 0.39 um beyond the diffusion.

# Tail row: dummy, MT0..MT7, dummy
set yc 8.0
set pitch 3.3
set x0 [expr {$ringleft + 1.6 + 1.26}]
set cells {}
for {set i 0} {$i < 10} {incr i} {lappend cells $tail -0.155}
set right [row $cells $x0 $pitch $yc 4 0.39 1.26]
ring $ringleft 4.4 $right 11.9 psub
via1 $ringleft [expr {$yc - 1.2}] square
tie VSS [expr {$yc - 1.2}] [bus $x0 $pitch {1 2 3 4 5 6 7 8} -1.145 [expr {$yc - 1.2}]]
tie TAIL [expr {$yc + 1.0}] [bus $x0 $pitch {1 2 3 4 5 6 7 8} 1.145 [expr {$yc + 1.0}]]
set y [gates $x0 $pitch 1 8 0.98 [expr {$yc + 2.21}] [expr {$yc + 2.39}]]
rect metal2 0 [expr {$y - 0.15}] [expr {$x0 + $pitch}] [expr {$y + 0.15}]
set spot(VBN) [list 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]]

# Input pair row: dummy, M1, M2, M2, M1, dummy, two fingers a unit
set yc 20.0
set pitch 4.6
set x0 [expr {$ringleft + 1.6 + 1.905}]
set cells [list $pairtop -0.155 $pairtop -0.155 $pairbottom 0.155 \
    $pairbottom 0.155 $pairtop -0.155 $pairtop -0.155]
set right [row $cells $x0 $pitch $yc 7.5 0.39 1.905]
ring $ringleft 14.2 $right 25.8 psub
via1 $ringleft 14.8 square
tie VSS 14.8 $ringleft
tie TAIL [expr {$yc - 2.2}] [bus $x0 $pitch {1 2 3 4} {-1.79 1.79} [expr {$yc - 2.2}]]
tie DH $yc [bus $x0 $pitch {1 4} 0 $yc]
tie OUT [expr {$yc + 2.2}] [bus $x0 $pitch {2 3} 0 [expr {$yc + 2.2}]]
set y [gates $x0 $pitch 1 4 1.625 [expr {$yc + 3.96}] [expr {$yc + 4.14}]]
tie EH $y [expr {$x0 + $pitch}]
set y [gates $x0 $pitch 2 3 1.625 [expr {$yc - 4.14}] [expr {$yc - 3.96}]]
tie ER $y [expr {$x0 + 2*$pitch}]

# Degeneration bars: dummy, RDH0, RDO0, ... RDH4, RDO4, dummy
set yc 37.0
set pitch 1.48
set x0 [expr {$ringleft + 1.6 + 0.5}]
place $degeneration [expr {$x0 + 5.5*$pitch}] $yc
set right [expr {[bar 11] + 0.5 + 1.6}]
ring $ringleft 27.2 $right 45.0 psub
via1 $ringleft 44.4 square
tie VSS 44.4 $ringleft

# Tie the dummy bars to the ring
foreach end {-1 1} {
    set y [expr {$yc + $end*5.0}]
    rect metal1 $ringleft [expr {$y - 0.2}] [bar 0] [expr {$y + 0.2}]
    rect metal1 [bar 11] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# Join the RDH bars with metal2 on their heads
foreach {a b end} {1 3 -1  3 5 1  5 7 -1  7 9 1} {
    set y [expr {$yc + $end*5.0}]
    via1 [bar $a] $y square
    via1 [bar $b] $y square
    rect metal2 [bar $a] [expr {$y - 0.15}] [bar $b] [expr {$y + 0.15}]
}

# Join the RDO bars with metal1 beyond their heads, clear of the RDH heads
foreach {a b end} {2 4 -1  4 6 1  6 8 -1  8 10 1} {
    set near [expr {$yc + $end*6.0}]
    set far [expr {$yc + $end*6.9}]
    set mid [expr {$yc + $end*6.6}]
    foreach i [list $a $b] {
        rect metal1 [expr {[bar $i] - 0.15}] [expr {min($near, $far)}] [expr {[bar $i] + 0.15}] [expr {max($near, $far)}]
    }
    rect metal1 [expr {[bar $a] - 0.15}] [expr {min($mid, $far)}] [expr {[bar $b] + 0.15}] [expr {max($mid, $far)}]
}

# Take VDD to both strings, and SH and SO out
rect metal1 [bar 1] [expr {$yc + 4.8}] [bar 2] [expr {$yc + 5.2}]
via1 [bar 1] [expr {$yc + 5.0}] square
tie VDD [expr {$yc + 5.0}] [bar 1]
via1 [bar 9] [expr {$yc - 5.0}] square
rect metal2 [expr {[bar 9] - 0.15}] [expr {$yc - 8.0}] [expr {[bar 9] + 0.15}] [expr {$yc - 5.0}]
tie SH [expr {$yc - 8.0}] [expr {[bar 9] + 0.15}]
rect metal1 [expr {[bar 10] - 0.15}] [expr {$yc - 9.15}] [expr {[bar 10] + 0.15}] [expr {$yc - 6.0}]
via1 [bar 10] [expr {$yc - 9.0}] square
tie SO [expr {$yc - 9.0}] [bar 10]

# Mirror row: dummy, M3, M4, M4, M3, M3, M4, M4, M3, dummy, two fingers a unit
set yc 53.5
set pitch 6.5
set x0 [expr {$ringleft + 1.6 + 2.905}]
set cells {}
for {set i 0} {$i < 10} {incr i} {lappend cells $load -0.18}
set right [row $cells $x0 $pitch $yc 10 0.435 2.905]
ring $ringleft 46.8 $right 60.4 nwell
via1 $ringleft 47.4 square
tie VDD 47.4 $ringleft
tie SH [expr {$yc - 3.6}] [bus $x0 $pitch {1 4 5 8} {-2.79 2.79} [expr {$yc - 3.6}]]
tie SO [expr {$yc - 1.8}] [bus $x0 $pitch {2 3 6 7} {-2.79 2.79} [expr {$yc - 1.8}]]
tie DH $yc [bus $x0 $pitch {1 4 5 8} 0 $yc]
tie OUT [expr {$yc + 1.8}] [bus $x0 $pitch {2 3 6 7} 0 [expr {$yc + 1.8}]]
set y [gates $x0 $pitch 1 8 2.625 [expr {$yc + 5.21}] [expr {$yc + 5.39}]]
tie DH $y [expr {$x0 + $pitch}]

# Gain resistor: dummy, RG0..RG17, dummy, both ends of the string at the bottom
set yc 57.0
set pitch 0.83
set left 84.0
set x0 [expr {$left + 1.6 + 0.4}]
place $gain [expr {$x0 + 9.5*$pitch}] $yc
set right [expr {[bar 19] + 0.4 + 1.6}]
ring $left 3.4 $right 110.6 psub
via1 $left 13.0 square
tie VSS 13.0 $left

# Tie the dummy bars to the ring
foreach end {-1 1} {
    set y [expr {$yc + $end*51.0}]
    rect metal1 $left [expr {$y - 0.2}] [bar 0] [expr {$y + 0.2}]
    rect metal1 [bar 19] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# Join the RG bars head to head
for {set i 1} {$i < 18} {incr i} {
    set y [expr {$yc + (($i % 2) ? 51.0 : -51.0)}]
    rect metal1 [expr {[bar $i] - 0.125}] [expr {$y - 0.2}] [expr {[bar [expr {$i + 1}]] + 0.125}] [expr {$y + 0.2}]
}

# Take DH and OUT out under the ring
foreach {i net y} {1 DH 2.0  18 OUT 1.0} {
    via1 [bar $i] [expr {$yc - 51.0}] square
    rect metal2 [expr {[bar $i] - 0.15}] [expr {$y - 0.15}] [expr {[bar $i] + 0.15}] [expr {$yc - 51.0}]
    tie $net $y [expr {[bar $i] + 0.15}]
}

# Draw the trunks
trunks 0.6

# Label the ports in the schematic's order
ports {VDD VSS {VBN metal2} EH ER DH OUT}

# Check and write the layout
finish vr_ota
