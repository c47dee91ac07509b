* extracted vr_ota stand-in first
.subckt vr_ota VDD VSS VBP VBN EH ER DH OUT
X5 OUT ER VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
.ends
.subckt vr_pnp E B VSS
X0 VSS B E sky130_fd_pr__pnp_05v5_W3p40L3p40
C0 E VSS 1.2f
.ends
