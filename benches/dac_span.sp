Varith calibration DAC span and unit current

* supply and VBP reference in place of vr_bias
vdd vdd 0 {vdd}
xreference vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
ireference vbp 0 1u

* every trim bit on one code line, rounding unit off
vcode code 0 0
xdac vdd 0 vbp 0 code code code code code code code code 0 ia ib vr_dac

* outputs held near the OTA's drains
vhold hold 0 {vdd - 0.55}
via ia hold 0
vib ib hold 0

.control
set num_threads=1

* all units to IB
op
let supply = v(vdd)
let low = i(via) - i(vib)
set low = $&low
echo "dac_span: code 0 gives $low A"

* all units to IA
alter vcode dc = $&supply
op
let high = i(via) - i(vib)
echo "dac_span: code 255 gives $&high A"

let dac_fullscale_na = 1e9 * (high - $low) / 2
let unit_na = 1e9 * (high - $low) / 510
print dac_fullscale_na unit_na
.endc
.end
