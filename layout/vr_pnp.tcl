# vr_pnp layout

drc off
load vr_pnp -silent
box 0 0 0 0
source layout/drawing.tcl

# Place the kit pnp
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xq1
select clear

# Label the emitter plate
box 1.825um 1.825um 4.875um 4.875um
paint metal1
label E c metal1
port make 1

# Strap the base ring's top side
box 1.6um 5.42um 5.1um 5.73um
paint metal1
box 1.67um 5.455um 5.03um 5.695um
paint mcon
box 1.6um 5.42um 5.1um 5.73um
label B c metal1
port make 2

# Strap the collector ring's top side
box 0.6um 6.1um 6.1um 6.545um
paint metal1
box 0.67um 6.14um 6.03um 6.505um
paint mcon
box 0.6um 6.1um 6.1um 6.545um
label VSS c metal1
port make 3

# Check and write the layout
finish vr_pnp
