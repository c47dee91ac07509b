* A cell without its end
.subckt amp VDD VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
