Varith gain stage alone

vdd vdd 0 {vdd}
vsense vdd vdd_gain 0

* bias as in the sensor, outside vsense
xbias vdd 0 0 vbp vbn vr_bias

* input at the OTA's OUT level through 1 kOhm
vin drive 0 dc 1.2 pulse(1.2 1.2 10u 1n 1n 1 2)
rin drive in 1k

* Output switch open while the search runs
ven en 0 dc 0
xgain vdd_gain 0 vbn en in out pin vr_gain

* Comparator's 5 pF on VO, tester on the pin
cload out 0 5p
iout out 0 dc 0
cpin pin 0 50p
rpin pin 0 10meg
ipin pin 0 dc 0

.control
set num_threads=1
option noinit

* read the supply
op
let supply = v(vdd)
set supply_text = "$&supply"
setplot const
destroy all

* Bisect the input level for VOUT = 0.9 V. VOUT falls as IN rises.
echo "gain: finding the input level for VOUT = 0.9 V"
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

* Draw 1 uA from VO at the middle for the stage's output resistance
alter vin dc = vin_mid
op
let vo_now = v(out)
set open_text = "$&vo_now"
setplot const
destroy all
alter iout dc = 1u
op
let vo_now = v(out)
set loaded_text = "$&vo_now"
setplot const
destroy all
alter iout dc = 0
let rout_kohm = 1e-3*($open_text - $loaded_text)/1u
print rout_kohm

* sweep the input around the middle
echo "gain: DC sweep for gain and linear range"
let sweep_low = vin_mid - 0.08
let sweep_high = vin_mid + 0.08
set sweep_low_text = "$&sweep_low"
set sweep_high_text = "$&sweep_high"
dc vin $sweep_low_text $sweep_high_text 0.2m
let slope = -deriv(v(out))
let distance = abs(v(out) - 0.9)
let nearest = vecmin(distance)
let gain = vecmax(slope*(distance eq nearest))
let supply_ua = 1e6*vecmax(i(vsense)*(distance eq nearest))
print gain supply_ua

* The ends of the linear range are where the gain falls 10 % below its value
* at 0.9 V.
let relative = slope/gain
meas dc vout_high find v(out) when relative=0.9 cross=1
meas dc vout_low find v(out) when relative=0.9 cross=last
set gain_text = "$&gain"
setplot const
destroy all
let gain = $gain_text

* Step VOUT down by about 0.3 V through the middle, at 5 pF then 50 pF.
* settle_us is the time after the edge until VOUT stays within 1 % of the step.
let step_size = 0.3/gain
let vin_before = vin_mid - step_size/2
let vin_after = vin_mid + step_size/2
set before_text = "$&vin_before"
set after_text = "$&vin_after"
alter @vin[pulse] = [ $before_text $after_text 10u 1n 1n 1 2 ]
alter vin dc = $before_text

echo "gain: step with 5 pF"
tran 10n 40u 0 20n
let final = v(out)[length(v(out)) - 1]
let error = abs(v(out) - final)/0.3
let settle_us = 1e6*(vecmax(time*(error gt 0.01)) - 10u)
print settle_us
setplot const
destroy all

echo "gain: step at the pin with the switch closed"
alter ven dc = $supply_text
tran 50n 200u 0 100n
let final = v(pin)[length(v(pin)) - 1]
let error = abs(v(pin) - final)/0.3
let settle_pin_us = 1e6*(vecmax(time*(error gt 0.01)) - 10u)
print settle_pin_us
setplot const
destroy all

* Draw 1 uA from the pin and sweep VO across its linear range, so the drop
* across the closed switch gives its resistance.
echo "gain: output switch resistance from 0.4 to 1.3 V"
alter ipin dc = 1u
dc vin $sweep_low_text $sweep_high_text 1m
let inside = (v(out) ge 0.4) and (v(out) le 1.3)
let switch_kohm = 1e-3*(v(out) - v(pin))/1u
let switch_kohm_max = vecmax(switch_kohm*inside)
print switch_kohm_max
setplot const
destroy all
alter ven dc = 0
alter ipin dc = 0

* Pull IN from VDD through 100 kOhm, a few uA like the saturated OTA, so that the
* floor clamp holds VOUT and IN
echo "gain: floor clamp with IN pulled to VDD"
alter rin = 100k
alter vin dc = $supply_text
op
let vout_floor_v = v(out)
let in_floor_v = v(in)
print vout_floor_v in_floor_v

* Pull IN to VSS through 400 kOhm, about 3 uA like the OTA at the ceiling, so
* that the ceiling clamp holds IN under VOUT
echo "gain: ceiling clamp with IN pulled to VSS"
alter rin = 400k
alter vin dc = 0
op
let vout_ceiling_v = v(out)
let in_ceiling_v = v(in)
print vout_ceiling_v in_ceiling_v
.endc
.end
