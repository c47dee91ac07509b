* Two subcircuits with a follower on the same net name
.subckt vr_dac VDD VSS VBP IA IB
XM1 unit_gate ref_drain VDD VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
XM2 ref_drain mirror VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM3 IA ref_drain unit_gate VSS sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt other VDD VSS
XM1 a ref_drain VDD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends
