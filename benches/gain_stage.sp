Varith gain stage small-signal gain at VOUT = 0.9 V

vdd vdd 0 {vdd}

* bias stand-in, one reference device fed 1 uA
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
ibn vdd vbn 1u

* input through 1 kOhm, output switch closed
vin drive 0 dc 1.2
rin drive in 1k
ven en 0 dc {vdd}
xdut vdd 0 vbn en in out pin vr_gain

* comparator's 5 pF on OUT, tester on the pin
cload out 0 5p
cpin pin 0 50p
rpin pin 0 10meg

.control
set num_threads=1
option noinit

* read the supply
op
let supply = v(vdd)
set supply_text = "$&supply"
setplot const
destroy all

* Bisect the input level for OUT = 0.9 V. OUT falls as IN rises.
echo "gain_stage: bisecting IN for OUT = 0.9 V"
let low = $supply_text - 1.2
let high = $supply_text - 0.2
let step = 0
while step < 32
  let middle = (low + high)/2
  alter vin dc = middle
  op
  let vnow = v(out)
  set text = "$&vnow"
  setplot const
  destroy all
  let vnow = $text
  if vnow > 0.9
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let vin_mid = (low + high)/2
print vin_mid

* step IN by -/+0.5 mV about the middle
echo "gain_stage: input steps of +/-0.5 mV"
alter vin dc = vin_mid - 0.5m
op
let out_now = v(out)
let in_now = v(in)
set out_text = "$&out_now"
set in_text = "$&in_now"
setplot const
destroy all
let out_low = $out_text
let in_low = $in_text
alter vin dc = vin_mid + 0.5m
op
let out_now = v(out)
let in_now = v(in)
set out_text = "$&out_now"
set in_text = "$&in_now"
setplot const
destroy all
let out_high = $out_text
let in_high = $in_text
let vout_mid = (out_low + out_high)/2
let gain_vv = -(out_high - out_low)/(in_high - in_low)
print vout_mid gain_vv
.endc
.end
