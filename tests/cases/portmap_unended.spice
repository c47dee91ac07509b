* routed vr_cal, cut off before its end

.subckt vr_cal VDD VSS clk code[4] code[6] code[7] code_in[6] done in_window msel sel trim[2]
+ trim[3] trim[4] trim[6] trim[7] win_hi[2] win_hi[3] win_hi[4] win_hi[5] win_hi[6]
+ win_hi[7] win_lo[3] win_lo[4] win_lo[5] win_lo[6] win_lo[7] cmp code[0] code[1]
+ code[2] code[3] code[5] code_in[0] code_in[1] code_in[2] code_in[3] code_in[4] code_in[5]
+ code_in[7] load pd rst_n start trim[0] trim[1] trim[5] win_hi[0] win_hi[1] win_lo[0]
+ win_lo[1] win_lo[2]
X0 VDD clk a_27_47# VDD sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X1 a_27_47# clk VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0588 ps=0.7 w=0.42 l=0.15
