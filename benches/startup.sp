Varith bias start-up with every block on VBP and VBN

* Supply ramp
* The bias has its own source so that its current alone is recorded.
vramp ramp 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply ramp vdd 10
vbias ramp bias_vdd dc 0

* Bias under test
xbias bias_vdd 0 vbp vbn vr_bias

* Sensing pair and OTA
xq_hot eh 0 0 vr_pnp
xq_ref er 0 0 vr_pnp
xota vdd 0 vbp vbn eh er dh out vr_ota

* DAC at mid code, as after reset
xdac vdd 0 vbp 0 0 0 0 0 0 0 vdd out dh vr_dac

* Gain stage and its output load
xgain vdd 0 vbn out vout vr_gain
cvout vout 0 5p
rvout vout 0 10meg

* Conducting state for the operating point
.nodeset v(vbp)={vdd-1.2} v(vbn)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Solve the conducting state
op
let bias_op_ua = i(vbias)*1e6
print bias_op_ua
wrdata startup_op.txt bias_op_ua

* Ramp the supply from zero
tran 20n 80u
let bias_ua = i(vbias)*1e6
wrdata startup_tran.txt bias_ua
meas tran bias_end_ua find bias_ua at=80u
.endc
.end
