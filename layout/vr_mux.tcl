# vr_mux layout

drc off
load vr_mux -silent
box 0 0 0 0
source layout/drawing.tcl

# Metal3 trunks on the left, one a net
array set trunk {VSS 1.0 VDD 2.2 VBP 3.4 SEL 4.6 SEL_BAR 5.8 EH1 7.0 ER1 8.2 EH2 9.4 ER2 10.6 EH 11.8 ER 13.0}
array set reach {}
set ringleft 15.0

# Generate the device cells
set source [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 4 l 4 nf 1 guard 0 topc 1 botc 0]
set switchntop [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 6 l 0.35 nf 1 guard 0 topc 1 botc 0]
set switchnbottom [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 6 l 0.35 nf 1 guard 0 topc 0 botc 1]
set switchptop [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 12 l 0.35 nf 1 guard 0 topc 1 botc 0]
set switchpbottom [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 12 l 0.35 nf 1 guard 0 topc 0 botc 1]
set invertern [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0]
set inverterp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]

# A unit with gate contacts on one side only is centred on its poly, so its
# diffusion centre sits 0.155 um (nfet) or 0.18 um (pfet) off the origin,
# away from the contacts. Every device below is placed by its diffusion centre.

# Emitter sources in two rows of four groups, each row with end dummies:
# D EH1 ER1 EH2 ER2 ER2 EH2 ER1 EH1 D under D EH2 ER2 EH1 ER1 ER1 EH1 ER2 EH2 D,
# so that every group's centroid is the array's centre
set pitch 5.3
set x0 [expr {$ringleft + 1.6 + 2.26}]
set cells {}
for {set i 0} {$i < 10} {incr i} {lappend cells $source -0.18}
foreach {yc order} {4.6 {EH1 ER1 EH2 ER2 ER2 EH2 ER1 EH1}  14.3 {EH2 ER2 EH1 ER1 ER1 EH1 ER2 EH2}} {
    set right [row $cells $x0 $pitch $yc 4 0.435 2.26]
    ring $ringleft [expr {$yc - 3.6}] $right [expr {$yc + 3.9}] nwell
    set y [expr {$yc - 1.5}]
    via1 $ringleft $y square
    tie VDD $y [bus $x0 $pitch {1 2 3 4 5 6 7 8} -2.145 $y]
    foreach net {EH1 ER1 EH2 ER2} {
        set y [expr {$y + 0.75}]
        set units [lmap unit {1 2 3 4 5 6 7 8} {
            if {[lindex $order [expr {$unit - 1}]] ne $net} continue
            set unit
        }]
        tie $net $y [bus $x0 $pitch $units 2.145 $y]
    }
    set y [gates $x0 $pitch 1 8 1.98 [expr {$yc + 2.21}] [expr {$yc + 2.39}]]
    tie VBP $y [expr {$x0 + $pitch}]
}

# Switch nfets: the SEL inverter's nfet, then MNH1 and MNR1 with their gates on
# top and MNH2 and MNR2 with theirs below; each switch has its emitter side on
# its left stripe and the OTA side on its right
set yc 24.2
set xi [expr {$ringleft + 2.1}]
set xs [lmap i {1 2 3 4} {expr {$xi + 3.0*$i}}]
place $invertern $xi [expr {$yc + 1.9 + 0.155}]
foreach x $xs cell [list $switchntop $switchntop $switchnbottom $switchnbottom] dy {0.155 0.155 -0.155 -0.155} {
    place $cell $x [expr {$yc + $dy}]
}
ring $ringleft [expr {$yc - 4.2}] [expr {[lindex $xs end] + 2.1}] [expr {$yc + 4.2}] psub
via1 $ringleft [expr {$yc + 3.9}]
tie VSS [expr {$yc + 3.9}] $ringleft
lassign $xs xh1 xr1 xh2 xr2
strap EH1 [expr {$yc - 2.5}] [expr {$xh1 - 0.32}]
strap ER1 [expr {$yc - 1.8}] [expr {$xr1 - 0.32}]
strap EH2 [expr {$yc - 1.1}] [expr {$xh2 - 0.32}]
strap ER2 [expr {$yc - 0.4}] [expr {$xr2 - 0.32}]
strap EH [expr {$yc + 0.3}] [list [expr {$xh1 + 0.32}] [expr {$xh2 + 0.32}]]
strap ER [expr {$yc + 1.0}] [list [expr {$xr1 + 0.32}] [expr {$xr2 + 0.32}]]
strap SEL_BAR [expr {$yc + 1.9}] [expr {$xi + 0.22}]
gate SEL $xi [expr {$yc + 2.425}] 0.145 1.0
rect metal1 [expr {$xi - 0.335}] [expr {$yc - 4.2}] [expr {$xi - 0.105}] [expr {$yc + 1.9}]
set y [expr {$yc + 3.275}]
rect metal1 [expr {$xh1 - 0.155}] [expr {$y - 0.115}] [expr {$xr1 + 0.155}] [expr {$y + 0.115}]
gate SEL_BAR $xh1 $y 0.155 1.0
set y [expr {$yc - 3.275}]
rect metal1 [expr {$xh2 - 0.155}] [expr {$y - 0.115}] [expr {$xr2 + 0.155}] [expr {$y + 0.115}]
gate SEL $xh2 $y 0.155 1.0

# Switch pfets: the SEL inverter's pfet, then MPH1 and MPR1 with their gates on
# top and MPH2 and MPR2 with theirs below, stripes as in the nfet row
set yc 37.5
set xi [expr {$ringleft + 2.2}]
set xs [lmap i {1 2 3 4} {expr {$xi + 3.0*$i}}]
place $inverterp $xi [expr {$yc + 2.0 + 0.18}]
foreach x $xs cell [list $switchptop $switchptop $switchpbottom $switchpbottom] dy {0.18 0.18 -0.18 -0.18} {
    place $cell $x [expr {$yc + $dy}]
}
ring $ringleft [expr {$yc - 7.3}] [expr {[lindex $xs end] + 2.1}] [expr {$yc + 7.3}] nwell
via1 $ringleft [expr {$yc + 6.9}]
tie VDD [expr {$yc + 6.9}] $ringleft
lassign $xs xh1 xr1 xh2 xr2
strap EH1 [expr {$yc - 4.5}] [expr {$xh1 - 0.32}]
strap ER1 [expr {$yc - 3.5}] [expr {$xr1 - 0.32}]
strap EH2 [expr {$yc - 2.5}] [expr {$xh2 - 0.32}]
strap ER2 [expr {$yc - 1.5}] [expr {$xr2 - 0.32}]
strap EH [expr {$yc - 0.5}] [list [expr {$xh1 + 0.32}] [expr {$xh2 + 0.32}]]
strap ER [expr {$yc + 0.5}] [list [expr {$xr1 + 0.32}] [expr {$xr2 + 0.32}]]
strap SEL_BAR [expr {$yc + 2.0}] [expr {$xi + 0.22}]
gate SEL $xi [expr {$yc + 2.82}] 0.145 1.0
rect metal1 [expr {$xi - 0.335}] [expr {$yc - 7.3}] [expr {$xi - 0.105}] [expr {$yc + 2.0}]
set y [expr {$yc + 6.32}]
rect metal1 [expr {$xh1 - 0.155}] [expr {$y - 0.115}] [expr {$xr1 + 0.155}] [expr {$y + 0.115}]
gate SEL $xh1 $y 0.155 1.0
set y [expr {$yc - 6.32}]
rect metal1 [expr {$xh2 - 0.155}] [expr {$y - 0.115}] [expr {$xr2 + 0.155}] [expr {$y + 0.115}]
gate SEL_BAR $xh2 $y 0.155 1.0

# Draw the trunks
trunks 0.6

# Label the ports in the schematic's order
ports {VDD VSS VBP SEL EH1 ER1 EH2 ER2 EH ER}

# Check and write the layout
finish vr_mux
