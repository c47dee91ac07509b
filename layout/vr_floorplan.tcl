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

foreach cell {vr_pnp vr_ota vr_gain vr_dac vr_bias vr_comp} {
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

# Centre the OTA between the two pnps
lassign [place vr_ota xota] width height
lassign [shift xota [expr {-$width / 2}] [expr {-$height / 2}]] ota_left ota_bottom ota_right ota_top
if {$width > $pitch - 2 * ($pnp_half + $strap_end + 1.0)} {
    puts "vr_floorplan: vr_ota is too wide to sit between pnps $pitch um apart"
    exit 1
}

# Place the pnps on the OTA's axis
set hot_x [expr {-$pitch / 2}]
set ref_x [expr {$pitch / 2}]
place vr_pnp xq_hot
shift xq_hot [expr {$hot_x - $pnp_half}] -$pnp_half
place vr_pnp xq_ref
shift xq_ref [expr {$ref_x - $pnp_half}] -$pnp_half

# Stack the gain stage above and the DAC below the OTA
lassign [place vr_gain xgain] width height
lassign [shift xgain [expr {-$width / 2}] [expr {$ota_top + $gap}]] gain_left gain_bottom gain_right gain_top
lassign [place vr_dac xdac] width height
shift xdac [expr {-$width / 2}] [expr {$ota_bottom - $gap - $height}]

# Put the bias left of the gain stage and the comparator right of it, beside VO
lassign [place vr_bias xbias] width height
shift xbias [expr {$gain_left - $gap - $width}] $gain_bottom
lassign [place vr_comp xcomp] width height
shift xcomp [expr {$gain_right + $gap}] $gain_bottom

# Draw the emitter and base lines to the OTA's sides
set half [expr {$line_width / 2}]
set lines {}
foreach {side pnp_x ota_x emitter base} [list 1 $hot_x $ota_left EH BH -1 $ref_x $ota_right ER BR] {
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

# Report the line lengths
foreach {name length} $lines {
    puts [format "vr_floorplan: %s line %.1f um of %.1f um metal1" $name $length $line_width]
}

# Write the floorplan
select top cell
gds write $output
puts "vr_floorplan: wrote $output"
quit -noprompt
