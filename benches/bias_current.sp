Varith bias reference current after power-up

* Supply ramp, power-down released
vramp vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vpd pd 0 0

* Bias under test
xbias vdd 0 pd vbp vbn vr_bias

* Copy of M4 into a copy of M1, read by its own 0 V source
* The copy's drain settles at VBN, so it carries M4's current.
vcopy vdd copy_source 0
xcopy_p copy_drain vbp copy_source vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xcopy_n copy_drain copy_drain 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* Gate loads as in the sensor, 25 pF on VBP and 1.7 pF on VBN
xload_vbp1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=13.5 W=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6 nrd=0.0029 nrs=0.0029
xload_vbp2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=13.5 W=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6 nrd=0.0029 nrs=0.0029
xload_vbp3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=13.5 W=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6 nrd=0.0029 nrs=0.0029
xload_vbn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091

.control
set num_threads=1

* Ramp the supply and let the loaded bias settle
* Gear integration keeps the copy's current free of trapezoidal ringing.
echo "bias_current: supply ramp to 100 us"
option method=gear
tran 20n 100u

* Average the copy's current over the last 10 us
let copy_ua = i(vcopy)*1e6
meas tran iref_ua avg copy_ua from=90u to=100u
print iref_ua
.endc
.end
