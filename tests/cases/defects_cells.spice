* Two small extracted cells for the defect list
.subckt amp VDD VSS IN OUT
X0 OUT IN tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 tail IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=1
X3 tail mid VSS sky130_fd_pr__res_high_po w=1 l=8
X4 mid VSS VSS sky130_fd_pr__res_high_po w=1 l=8
X5 OUT VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 IN VDD 2e-15
Cw1 OUT tail 5e-15
Cw2 IN mid 5e-16
.ends amp

* A unit array: two stacks end on OUT1, one on OUT2, and a diode on the gate
.subckt dac VDD OUT1 OUT2
X0 m1 unit_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
X1 OUT1 unit_gate m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
X2 m2 unit_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
X3 OUT1 unit_gate m2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
X4 m3 unit_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
X5 OUT2 unit_gate m3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
X6 unit_gate unit_gate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends dac
