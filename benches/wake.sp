Varith wake-up from power-down with every block on VBP and VBN

* Supply, and PD through 1 kOhm, high until 20 us
* The bias has its own source so that its current alone is recorded.
vsupply supply 0 dc {vdd}
rsupply supply vdd 10
vbias supply bias_vdd dc 0
vpd pd_source 0 dc 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
rpd pd_source pd 1k

* Bias under test
xbias bias_vdd 0 pd vbp vbn vr_bias

* Sensing pairs, their emitter sources and the first pair's switches, and the OTA
xq_hot eh1 0 0 vr_pnp
xq_ref er1 0 0 vr_pnp
xq_hot2 eh2 0 0 vr_pnp
xq_ref2 er2 0 0 vr_pnp
xmux vdd 0 vbp 0 eh1 er1 eh2 er2 eh er vr_mux
xota vdd 0 vbn eh er dh out vr_ota

* DAC at mid code, as after reset, its output currents read by 0 V sources
xdac vdd 0 vbp pd 0 0 0 0 0 0 0 vdd 0 ia ib vr_dac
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
wrdata wake_op.txt bias_op_ua dac_op_ua out_op_v

* Hold PD high from the start, then release it
* Gear integration keeps the DAC's current free of trapezoidal ringing.
option method=gear
tran 20n 100u
let bias_ua = i(vbias)*1e6
let dac_ua = (i(via) + i(vib))*1e6
let out_v = v(out)
wrdata wake_tran.txt bias_ua dac_ua out_v
meas tran bias_end_ua find bias_ua at=100u
.endc
.end
