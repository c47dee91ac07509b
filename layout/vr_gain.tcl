# vr_gain layout

drc off
load vr_gain -silent
box 0 0 0 0
source layout/drawing.tcl

# Metal3 trunks on the left, one a net
array set trunk {VSS 1.0 VDD 2.2 VBN 3.4 EN 4.6 IN 5.8 OUT 7.0 VOUT 8.2 SP 9.4 EN_BAR 10.6}
array set reach {}
set ringleft 13.0

# Generate the device cells
set sink [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 2 nf 1 guard 0 topc 1 botc 0]
set input [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 10 l 1 nf 18 guard 0 topc 1 botc 0]
set switchn [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 4 l 0.15 nf 1 guard 0 topc 1 botc 0]
set switchp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 6 l 0.35 nf 1 guard 0 topc 1 botc 0]
set invertern [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
set inverterp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0]

# The 1 um bars have no kit width of their own, so the bar generator is
# called here without its width check.
set source [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 1 l 8 nx 1 guard 0]
set load [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 1 l 50 nx 18 guard 0]

# A unit with gate contacts on top only is centred on its poly, so its
# diffusion centre sits 0.155 um (nfet) or 0.18 um (pfet) below the origin.
# Every device below is placed by its diffusion centre.

# Sink and clamp row: dummy, MS0..MS9, MC0..MC4, dummy
set yc 6.6
set pitch 3.3
set x0 [expr {$ringleft + 1.6 + 1.26}]
for {set i 0} {$i < 17} {incr i} {
    place $sink [expr {$x0 + $i*$pitch}] [expr {$yc + 0.155}]
}
set xlast [expr {$x0 + 16*$pitch}]
set right [expr {$xlast + 1.26 + 1.6}]
ring $ringleft [expr {$yc - 3.6}] $right [expr {$yc + 3.9}] psub
set rowright $right

# Strap the end dummies to the ring
rect metal1 $ringleft [expr {$yc - 2.0}] [expr {$x0 + 1.26}] [expr {$yc + 2.39}]
rect metal1 [expr {$xlast - 1.26}] [expr {$yc - 2.0}] $right [expr {$yc + 2.39}]

# Join sources and drains
set vss [list $ringleft]
set out {}
set in {}
for {set i 1} {$i <= 10} {incr i} {
    lappend vss [expr {$x0 + $i*$pitch - 1.145}]
    lappend out [expr {$x0 + $i*$pitch + 1.145}]
}
for {set i 11} {$i <= 15} {incr i} {
    lappend out [expr {$x0 + $i*$pitch - 1.145}]
    lappend in [expr {$x0 + $i*$pitch + 1.145}]
}
strap VSS [expr {$yc - 1.2}] $vss
strap OUT [expr {$yc - 0.2}] $out
strap IN [expr {$yc + 0.8}] $in

# Join the gates to VBN
rect metal1 [expr {$x0 + $pitch - 0.98}] [expr {$yc + 2.21}] [expr {$x0 + 15*$pitch + 0.98}] [expr {$yc + 2.39}]
via1 [expr {$x0 + $pitch}] [expr {$yc + 2.3}] flat
tie VBN [expr {$yc + 2.3}] [expr {$x0 + $pitch}]

# Switch nfets: MTN, then MEN with its diffusion top 1 um above the centre
set yc 15.3
set xa [expr {$ringleft + 2.1}]
set xb [expr {$xa + 3.0}]
place $switchn $xa [expr {$yc + 0.155}]
place $invertern $xb [expr {$yc + 0.945}]
ring $ringleft [expr {$yc - 3.6}] [expr {$xb + 2.1}] [expr {$yc + 3.9}] psub
via1 $ringleft [expr {$yc - 2.4}]
tie VSS [expr {$yc - 2.4}] $ringleft
strap OUT [expr {$yc - 1.0}] [expr {$xa - 0.22}]
strap VOUT $yc [expr {$xa + 0.22}]
gate EN $xa [expr {$yc + 2.275}] 0.145 1.0
strap EN_BAR [expr {$yc + 0.79}] [expr {$xb + 0.22}]
gate EN $xb [expr {$yc + 1.275}] 0.145 1.0
rect metal1 [expr {$xb - 0.335}] [expr {$yc - 3.6}] [expr {$xb - 0.105}] [expr {$yc + 0.58}]
set nright [expr {$xb + 2.1}]

# Ceiling clamp MH in its own ring right of the switch nfets. Its ties run
# at heights between the two switch rows, clear of their metal2.
set yh 18.6
set xh [expr {$nright + 3.8}]
place $switchn $xh [expr {$yh + 0.155}]
ring [expr {$xh - 2.1}] [expr {$yh - 3.6}] [expr {$xh + 2.1}] [expr {$yh + 3.9}] psub

# Join its ring to the switch ring and tie it
rect metal1 $nright [expr {$yc + 0.5}] [expr {$xh - 2.1}] [expr {$yc + 0.9}]
strap IN [expr {$yh - 0.5}] [expr {$xh - 0.22}]
strap VDD [expr {$yh + 0.9}] [expr {$xh + 0.22}]
gate OUT $xh [expr {$yh + 2.275}] 0.145 1.0

# Switch pfets: MTP, then MEP with its diffusion top 1.5 um above the centre
set yc 25.3
set xa [expr {$ringleft + 2.2}]
set xb [expr {$xa + 3.0}]
place $switchp $xa [expr {$yc + 0.18}]
place $inverterp $xb [expr {$yc + 1.26}]
ring $ringleft [expr {$yc - 4.6}] [expr {$xb + 2.1}] [expr {$yc + 5.0}] nwell
via1 $ringleft [expr {$yc - 3.2}]
tie VDD [expr {$yc - 3.2}] $ringleft
strap OUT [expr {$yc - 2.0}] [expr {$xa - 0.32}]
strap VOUT [expr {$yc - 1.0}] [expr {$xa + 0.32}]
gate EN_BAR $xa [expr {$yc + 3.32}] 0.155 1.0
strap EN_BAR [expr {$yc + 1.08}] [expr {$xb + 0.22}]
gate EN $xb [expr {$yc + 1.82}] 0.145 1.0
rect metal1 [expr {$xb - 0.335}] [expr {$yc - 4.6}] [expr {$xb - 0.105}] [expr {$yc + 0.66}]

# Input device MP, 18 fingers, sources on the even stripes
set yc 38.9
set xm [expr {$ringleft + 1.6 + 11.755 + 0.6}]
set finger 1.29
place $input $xm [expr {$yc + 0.18}]
ring $ringleft [expr {$yc - 6.6}] [expr {$xm + 11.755 + 1.6}] [expr {$yc + 7.0}] nwell
via1 $ringleft [expr {$yc - 4.0}]
tie VDD [expr {$yc - 4.0}] $ringleft
set sp {}
set out {}
for {set k 0} {$k <= 18} {incr k} {
    set x [expr {$xm + ($k - 9)*$finger}]
    if {$k % 2} {lappend out $x} else {lappend sp $x}
}
strap SP [expr {$yc - 2.5}] $sp
strap OUT [expr {$yc + 2.5}] $out
set xgate [expr {$xm + 8.5*$finger + 0.48}]
gate IN $xgate [expr {$yc + 5.32}] [expr {17*$finger + 0.96}] 0.8

# Source resistor RS, VDD at the top
set yc 55.8
set xr [expr {$ringleft + 3.0}]
place $source $xr $yc
ring $ringleft [expr {$yc - 8.0}] [expr {$xr + 2.1}] [expr {$yc + 8.0}] psub
via1 $ringleft $yc
tie VSS $yc $ringleft
via1 $xr [expr {$yc + 5.0}] flat
tie VDD [expr {$yc + 5.0}] $xr
via1 $xr [expr {$yc - 5.0}] flat
tie SP [expr {$yc - 5.0}] $xr

# Load bars: dummy, RL0..RL15, dummy, OUT at the bottom of RL0
set left [expr {$rowright + 1.6}]
set bottom 0.5
set yc [expr {$bottom + 1.55 + 27.08}]
set pitch 1.48
set x0 [expr {$left + 1.6 + 0.5}]
proc bar {i} {
    global x0 pitch
    return [expr {$x0 + $i*$pitch}]
}
place $load [expr {[bar 8.5]}] $yc
set right [expr {[bar 17] + 0.5 + 1.6}]
ring $left $bottom $right [expr {$yc + 27.08 + 1.55}] psub
via1 $left 1.0
tie VSS 1.0 $left

# Tie the dummy bars to the ring
foreach end {-1 1} {
    set y [expr {$yc + $end*26.0}]
    rect metal1 $left [expr {$y - 0.2}] [bar 0] [expr {$y + 0.2}]
    rect metal1 [bar 17] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# Join the bars head to head, the last one to the ring
for {set i 1} {$i < 17} {incr i} {
    set y [expr {$yc + (($i % 2) ? 26.0 : -26.0)}]
    rect metal1 [expr {[bar $i] - 0.125}] [expr {$y - 0.2}] [expr {[bar [expr {$i + 1}]] + 0.125}] [expr {$y + 0.2}]
}

# Take OUT down under the ring
via1 [bar 1] [expr {$yc - 26.0}]
rect metal2 [expr {[bar 1] - 0.15}] 1.85 [expr {[bar 1] + 0.15}] [expr {$yc - 26.0}]
tie OUT 2.0 [expr {[bar 1] + 0.15}]

# Draw the trunks
trunks 0.6

# Label the ports in the schematic's order
ports {VDD VSS VBN EN IN OUT VOUT}

# Check and write the layout
finish vr_gain
