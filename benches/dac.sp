Varith calibration DAC code steps

* supply and the sensor's bias
vdd vdd 0 {vdd}
xbias vdd 0 0 vbp vbn vr_bias

* trim bits, T7..T0 = u from the swept code
.func trimbit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
vtrim trim 0 0
bt0 t0_source 0 v = {vdd} * trimbit(floor(v(trim) + 0.5), 1)
bt1 t1_source 0 v = {vdd} * trimbit(floor(v(trim) + 0.5), 2)
bt2 t2_source 0 v = {vdd} * trimbit(floor(v(trim) + 0.5), 4)
bt3 t3_source 0 v = {vdd} * trimbit(floor(v(trim) + 0.5), 8)
bt4 t4_source 0 v = {vdd} * trimbit(floor(v(trim) + 0.5), 16)
bt5 t5_source 0 v = {vdd} * trimbit(floor(v(trim) + 0.5), 32)
bt6 t6_source 0 v = {vdd} * trimbit(floor(v(trim) + 0.5), 64)
bt7 t7_source 0 v = {vdd} * trimbit(floor(v(trim) + 0.5), 128)
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rt5 t5_source t5 1k
rt6 t6_source t6 1k
rt7 t7_source t7 1k

xdac vdd 0 vbp 0 t0 t1 t2 t3 t4 t5 t6 t7 0 ia ib vr_dac

* OTA mirror loads, lvt as in vr_ota, W*L = 200 um2
via ia out 0
vib ib dh 0
xload_out out out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=5 W=40 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xload_dh dh dh vdd vdd sky130_fd_pr__pfet_01v8_lvt L=5 W=40 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
ipair_out out 0 5.5u
ipair_dh dh 0 5.5u

* Keep one event-driven probe on the supply, so that ngspice solves each code
* of the sweep from the one before rather than from scratch (about 3x faster).
aprobe [vdd] [supply_good] probe
.model probe adc_bridge(in_low=0.5 in_high=1.0)

* Tighten reltol, because a step is 1 % of the load current.
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames

* operating point of every code, each solved from the one before
dc vtrim 0 255 1
let code = floor(v(trim) + 0.5)
let difference = i(via) - i(vib)
let total = i(via) + i(vib)
let gate = v(xdac.unit_gate)[0]
let reference = v(vbp)[0]
echo "dac: unit gate at $&gate V, VBP at $&reference V"

* headroom of the loads and the unit stacks
let loads = vector(2)
let loads[0] = vecmin(v(vdd) - v(out))
let loads[1] = vecmin(v(vdd) - v(dh))
let load_vsg_min_v = vecmin(loads)
let stacks = vector(8)
let stacks[0] = vecmin(v(vdd) - v(xdac.group0))
let stacks[1] = vecmin(v(vdd) - v(xdac.group1))
let stacks[2] = vecmin(v(vdd) - v(xdac.group2))
let stacks[3] = vecmin(v(vdd) - v(xdac.group3))
let stacks[4] = vecmin(v(vdd) - v(xdac.group4))
let stacks[5] = vecmin(v(vdd) - v(xdac.group5))
let stacks[6] = vecmin(v(vdd) - v(xdac.group6))
let stacks[7] = vecmin(v(vdd) - v(xdac.group7))
let stack_vsd_min_v = vecmin(stacks)
let total_change_pct = 100 * (vecmax(total) - vecmin(total)) / mean(total)
print load_vsg_min_v stack_vsd_min_v total_change_pct

* differential current per code for dac_post.tcl
setscale code
wrdata dac_steps.txt difference
let count = length(code)
echo "dac: wrote $&count codes to dac_steps.txt"
.endc
.end
