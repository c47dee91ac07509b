* A garbled coupling capacitor
.subckt amp VDD VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 IN OUT 2e-15x
.ends amp
