* A MOSFET with three nets
.subckt amp VDD VSS IN OUT
X0 OUT IN VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends amp
