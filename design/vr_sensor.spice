* Varith sensor core

* Pin order: supplies, hot ground, reference, clock, trim bits and done from the logic,
* comparator to the logic, output, power-down, the logic's clock, the second hot
* ground and the logic's registered select
.subckt vr_sensor VDD VSS VSS_HOT VREF CLK D7 D6 D5 D4 D3 D2 D1 D0 DONE CMP VOUT PD LCLK VSS_HOT2 MSEL

* Sensing pairs
* Each hot pnp's collector is the substrate under its hot block (VSS_HOT,
* VSS_HOT2), but its base returns on its own line to the OTA's ground point, so
* the hot block's ground current never flows in it.
xq_hot EH1 BH VSS_HOT vr_pnp
xq_ref ER1 BR VSS vr_pnp
xq_hot2 EH2 BH2 VSS_HOT2 vr_pnp
xq_ref2 ER2 BR2 VSS vr_pnp

* Quiet base lines, from the floorplan: 0.31 um metal1 out of the pnp's
* collector ring, then 1 um metal1 to the mux's side beside the OTA
rneck_hot BH BH_LINE sky130_fd_pr__res_generic_m1 w=0.31 l=1.74
rneck_ref BR BR_LINE sky130_fd_pr__res_generic_m1 w=0.31 l=1.74
rbase_hot BH_LINE VSS sky130_fd_pr__res_generic_m1 w=1 l=186.6
rbase_ref BR_LINE VSS sky130_fd_pr__res_generic_m1 w=1 l=186.6

* Quiet base lines of pair 2, which sits above and below the core: 0.31 um
* metal1 out of the collector ring, then 1.6 um metal5 over the blocks to the
* mux's top and bottom
rneck_hot2 BH2 BH2_LINE sky130_fd_pr__res_generic_m1 w=0.31 l=3.74
rneck_ref2 BR2 BR2_LINE sky130_fd_pr__res_generic_m1 w=0.31 l=3.74
rbase_hot2 BH2_LINE VSS sky130_fd_pr__res_generic_m5 w=1.6 l=209.5
rbase_ref2 BR2_LINE VSS sky130_fd_pr__res_generic_m5 w=1.6 l=196.2

* Emitter lines to the mux, 1 um metal1 for pair 1 and 1.6 um metal5 for pair 2
remit_hot EH1 EH1_MUX sky130_fd_pr__res_generic_m1 w=1 l=188.5
remit_ref ER1 ER1_MUX sky130_fd_pr__res_generic_m1 w=1 l=188.5
remit_hot2 EH2 EH2_MUX sky130_fd_pr__res_generic_m5 w=1.6 l=205.7
remit_ref2 ER2 ER2_MUX sky130_fd_pr__res_generic_m5 w=1.6 l=196.9
cwire_eh1 EH1 VSS 40f
cwire_er1 ER1 VSS 40f
cwire_eh2 EH2 VSS 30f
cwire_er2 ER2 VSS 30f

* Emitter sources and the pair select
* MSEL comes from the logic's register and changes only on the clock edge that
* takes start or load.
xbufsel MSEL VSS VSS VDD VDD SELECT sky130_fd_sc_hd__buf_1
cwire_select SELECT VSS 20f
xmux VDD VSS VBP SELECT EH1_MUX ER1_MUX EH2_MUX ER2_MUX EH ER vr_mux
cwire_eh EH VSS 10f
cwire_er ER VSS 10f

* Bias
xbias VDD VSS PD VBP VBN vr_bias
cwire_vbp VBP VSS 60f
cwire_vbn VBN VSS 60f

* Amplifier chain
xota VDD VSS VBN EH ER DH OUT vr_ota
xgain VDD VSS VBN HOLD OUT VO VOUT vr_gain
cwire_dh DH VSS 30f
cwire_out OUT VSS 30f
cwire_vo VO VSS 30f
cwire_vout VOUT VSS 50f

* Calibration DAC
xdac VDD VSS VBP PD T0 T1 T2 T3 T4 T5 T6 T7 HOLD OUT DH vr_dac

* Logic output cells and trim lines
* These stand for the synthesised logic's own output buffers.
xbuf7 D7 VSS VSS VDD VDD T7 sky130_fd_sc_hd__buf_1
xbuf6 D6 VSS VSS VDD VDD T6 sky130_fd_sc_hd__buf_1
xbuf5 D5 VSS VSS VDD VDD T5 sky130_fd_sc_hd__buf_1
xbuf4 D4 VSS VSS VDD VDD T4 sky130_fd_sc_hd__buf_1
xbuf3 D3 VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_1
xbuf2 D2 VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_1
xbuf1 D1 VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_1
xbuf0 D0 VSS VSS VDD VDD T0 sky130_fd_sc_hd__buf_1
cwire_t0 T0 VSS 20f
cwire_t1 T1 VSS 20f
cwire_t2 T2 VSS 20f
cwire_t3 T3 VSS 20f
cwire_t4 T4 VSS 20f
cwire_t5 T5 VSS 20f
cwire_t6 T6 VSS 20f
cwire_t7 T7 VSS 20f

* Done, buffered to the DAC's rounding unit and the output switch
xbufdone DONE VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_1
cwire_hold HOLD VSS 20f

* Comparator
* It decides at CLK's rising edge. CLK is high for only 0.5 us of its 10 us period,
* and the logic acts on CLK's falling edge, so each trial has 9.5 us to settle
* before its decision, and the decision is half a microsecond old when the logic
* takes it. It reads VO, which the tester's load on the pin never reaches during
* the search. PD holds its clock low, so the latch rests in reset and draws nothing.
xclkgate PD CLK VSS VSS VDD VDD CLKC sky130_fd_sc_hd__nor2b_1
xcomp VDD VSS CLKC VO VREF CMPR vr_comp
xbufcmp CMPR VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_1
cwire_vref VREF VSS 30f

* Logic clock, CLK inverted while PD is low
* PD holds it low, so the logic's clock tree stops in power-down.
xlogicclk CLK PD VSS VSS VDD VDD LCLK sky130_fd_sc_hd__nor2_1
cwire_lclk LCLK VSS 20f

.ends vr_sensor
