Varith bias start-up with every block on VBP and VBN

* Supply ramp
* The bias has its own source so that its current alone is recorded.
vramp ramp 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply ramp vdd 10
vbias ramp bias_vdd dc 0

* Bias under test
xbias bias_vdd 0 0 vbp vbn vr_bias

* Sensing pairs, their emitter sources and the first pair's switches, and the OTA
xq_hot eh1 0 0 vr_pnp
xq_ref er1 0 0 vr_pnp
xq_hot2 eh2 0 0 vr_pnp
xq_ref2 er2 0 0 vr_pnp
xmux vdd 0 vbp 0 eh1 er1 eh2 er2 eh er vr_mux
xota vdd 0 vbn eh er dh out vr_ota

* DAC at mid code, as after reset, its output currents read by 0 V sources
xdac vdd 0 vbp 0 0 0 0 0 0 0 0 vdd 0 ia ib vr_dac
via ia out 0
vib ib dh 0

* Gain stage with the switch open, the comparator's 5 pF on VO, tester on the pin
xgain vdd 0 vbn 0 out vo pin vr_gain
cvo vo 0 5p
cpin pin 0 50p
rpin pin 0 10meg

* Conducting state for the operating point
.nodeset v(vbp)={vdd-1.2} v(vbn)=0.6

* Solve with KLU, in about two thirds of the default solver's time
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Solve the conducting state
op
let bias_op_ua = i(vbias)*1e6
let dac_op_ua = (i(via) + i(vib))*1e6
let out_op_v = v(out)
print bias_op_ua dac_op_ua out_op_v
wrdata startup_op.txt bias_op_ua dac_op_ua out_op_v

* Ramp the supply from zero
* Gear integration keeps the DAC's current free of trapezoidal ringing.
option method=gear
tran 20n 80u
let bias_ua = i(vbias)*1e6
let dac_ua = (i(via) + i(vib))*1e6
let out_v = v(out)
wrdata startup_tran.txt bias_ua dac_ua out_v
meas tran bias_end_ua find bias_ua at=80u
.endc
.end
