# Varith floorplan

# Spacing of the cells and lines
set pitch 450.0
set gap 10.0
set line_width 1.0

# Emitter plate and base strap of vr_pnp, from its centre
set pnp_half 3.35
set emitter_half 1.525
set base_y 2.225
set strap_half 0.155
set strap_end 1.75

set output build/layout/vr_floorplan.gds

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell name} {
    box 0um 0um 0um 0um
    select cell [getcell $cell]
    identify $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc shift {name x y} {
    select cell $name
    move to ${x}um ${y}um
    select cell $name
    set edges [box values]
    select clear
    return $edges
}

# Read the drawn cells
file delete -force $output

# Keep the first copy of a generator cell that several layouts hold. Its name
# carries a hash of its parameters, so the copies are the same.
gds noduplicates true

foreach cell {vr_pnp vr_mux vr_ota vr_gain vr_dac vr_bias vr_comp} {
    set gds build/layout/$cell.gds
    if {![file exists $gds]} {
        puts "vr_floorplan: $gds is missing"
        exit 1
    }
    puts "vr_floorplan: reading $gds"
    gds read $gds
}
load vr_floorplan -silent
units microns

# Centre the mux between pair 1's pnps, with the OTA above it
lassign [place vr_mux xmux] width height
lassign [shift xmux [expr {-$width / 2}] [expr {-$height / 2}]] mux_left mux_bottom mux_right mux_top
lassign [place vr_ota xota] width height
lassign [shift xota [expr {-$width / 2}] [expr {$mux_top + $gap}]] ota_left ota_bottom ota_right ota_top
if {$width > $pitch - 2 * ($pnp_half + $strap_end + 1.0)} {
    puts "vr_floorplan: vr_ota is too wide to sit between pnps $pitch um apart"
    exit 1
}

# Place pair 1's pnps on the mux's axis
set hot_x [expr {-$pitch / 2}]
set ref_x [expr {$pitch / 2}]
place vr_pnp xq_hot
shift xq_hot [expr {$hot_x - $pnp_half}] -$pnp_half
place vr_pnp xq_ref
shift xq_ref [expr {$ref_x - $pnp_half}] -$pnp_half

# Stack the gain stage above the OTA and the DAC below the mux
lassign [place vr_gain xgain] width height
lassign [shift xgain [expr {-$width / 2}] [expr {$ota_top + $gap}]] gain_left gain_bottom gain_right gain_top
lassign [place vr_dac xdac] width height
lassign [shift xdac [expr {-$width / 2}] [expr {$mux_bottom - $gap - $height}]] dac_left dac_bottom dac_right dac_top

# Place pair 2's pnps on the mux's vertical axis, the hot one above the core at
# the second hot block and the reference below it, centred on the core
set middle [expr {($gain_top + $dac_bottom) / 2}]
set hot2_y [expr {$middle + $pitch / 2}]
set ref2_y [expr {$middle - $pitch / 2}]
if {$hot2_y - $pnp_half < $gain_top + $gap / 2 || $ref2_y + $pnp_half > $dac_bottom - $gap / 2} {
    puts "vr_floorplan: the core is too tall to sit between pnps $pitch um apart"
    exit 1
}
place vr_pnp xq_hot2
shift xq_hot2 -$pnp_half [expr {$hot2_y - $pnp_half}]
place vr_pnp xq_ref2
shift xq_ref2 -$pnp_half [expr {$ref2_y - $pnp_half}]

# Put the bias left of the gain stage and the comparator right of it, beside VO
lassign [place vr_bias xbias] width height
shift xbias [expr {$gain_left - $gap - $width}] $gain_bottom
lassign [place vr_comp xcomp] width height
shift xcomp [expr {$gain_right + $gap}] $gain_bottom

# Draw pair 1's emitter and base lines to the mux's sides
set half [expr {$line_width / 2}]
set lines {}
foreach {side pnp_x ota_x emitter base} [list 1 $hot_x $mux_left EH1 BH -1 $ref_x $mux_right ER1 BR] {
    set plate [expr {$pnp_x + $side * $emitter_half}]
    rect metal1 [expr {min($plate, $ota_x)}] -$half [expr {max($plate, $ota_x)}] $half
    label $emitter c metal1
    lappend lines $emitter [expr {abs($ota_x - $plate)}]

    # Keep the base line at the strap's width until it clears the collector strap
    set strap [expr {$pnp_x + $side * $strap_end}]
    set clear [expr {$pnp_x + $side * ($pnp_half + 0.14)}]
    rect metal1 [expr {min($strap, $clear)}] [expr {$base_y - $strap_half}] \
        [expr {max($strap, $clear)}] [expr {$base_y + $strap_half}]
    rect metal1 [expr {min($clear, $ota_x)}] [expr {$base_y - $half}] \
        [expr {max($clear, $ota_x)}] [expr {$base_y + $half}]
    label $base c metal1
    lappend lines $base [expr {abs($ota_x - $clear)}]
}

# Stack vias from metal1 to metal5 on a point
proc stack {x y} {
    box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    sky130::via1_draw
    sky130::via2_draw
    sky130::via3_draw
    sky130::via4_draw
}

# Draw pair 2's lines on metal5, above every cell's wiring, from the emitter
# plate and the base strap to the mux's top and bottom edges
set width5 1.6
foreach {side pnp_y mux_y emitter base} [list -1 $hot2_y $mux_top EH2 BH2 1 $ref2_y $mux_bottom ER2 BR2] {
    set plate [expr {$pnp_y + $side * $emitter_half}]
    rect metal1 -$half [expr {min($plate, $pnp_y)}] $half [expr {max($plate, $pnp_y)}]
    stack 0 $plate
    rect metal5 [expr {-$width5 / 2}] [expr {min($plate, $mux_y)}] [expr {$width5 / 2}] [expr {max($plate, $mux_y)}]
    label $emitter c metal5
    lappend lines $emitter [expr {abs($mux_y - $plate)}]

    # Leave the base strap on metal1 beside the pnp, then go up to metal5
    set clear [expr {$pnp_half + 0.14}]
    set column [expr {$clear + 2.0}]
    rect metal1 $strap_end [expr {$pnp_y + $base_y - $strap_half}] $column [expr {$pnp_y + $base_y + $strap_half}]
    stack [expr {$column - 0.2}] [expr {$pnp_y + $base_y}]
    rect metal5 [expr {$column - 0.2 - $width5 / 2}] [expr {min($pnp_y + $base_y, $mux_y)}] \
        [expr {$column - 0.2 + $width5 / 2}] [expr {max($pnp_y + $base_y, $mux_y)}]
    label $base c metal5
    lappend lines $base [expr {abs($mux_y - $pnp_y - $base_y)}]
}

# Report the line lengths
foreach {name length} $lines {
    puts [format "vr_floorplan: %s line %.1f um" $name $length]
}

# Write the floorplan
select top cell
gds write $output
puts "vr_floorplan: wrote $output"
quit -noprompt
