.subckt vr_pnp E B VSS
R1 E B 1k
.ends
