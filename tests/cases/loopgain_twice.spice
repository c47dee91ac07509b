* Two followers on one net
.subckt vr_dac VDD VSS
XM1 unit_gate ref_drain VDD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XM2 other ref_drain VDD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends
