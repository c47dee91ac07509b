* another cell, no vr_cal

.subckt vr_other VDD VSS clk
X0 VDD clk a_27_47# VDD sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X1 a_27_47# clk VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0588 ps=0.7 w=0.42 l=0.15
C0 clk VSS 0.21f
.ends
