Varith OTA with pnp inputs and gain-stage load

* supply, vr_mux, vr_ota and vr_gain draw through vsense
vdd vdd 0 {vdd}
vsense vdd vdd_blocks 0

* bias as in the sensor, outside vsense
xbias vdd 0 0 vbp vbn vr_bias

* sensing pairs, bases on their own quiet lines, hot emitter current through vemit
xq_hot eh_pnp bh 0 vr_pnp
vemit eh1 eh_pnp 0
xq_ref er_pnp br 0 vr_pnp
vbh bh 0 0
vbr br 0 0
xq_hot2 eh2 bh2 0 vr_pnp
xq_ref2 er2 br2 0 vr_pnp
vbh2 bh2 0 0
vbr2 br2 0 0

* input offset source in series with ER1
vos er_pnp er1 dc 0 pulse(0 0 10u 1n 1n 1 2)

* first pair selected
xmux vdd_blocks 0 vbp 0 eh1 er1 eh2 er2 eh er vr_mux
xota vdd_blocks 0 vbn eh er dh out vr_ota

* balanced DAC stand-in, half of 255 units of 8.7 nA each side
ia vdd out 1.1u
ib vdd dh 1.1u
cia out 0 0.3p
cib dh 0 0.3p

xgain vdd_blocks 0 vbn 0 out vout vout_pin vr_gain

* Comparator's 5 pF on VO, switch open as in the search, tester on the pin
cload vout 0 5p
ccomp vout 0 50f
cpin vout_pin 0 50p
rpin vout_pin 0 10meg

.control
set num_threads=1
option noinit
echo "ota: balancing VOUT at 0.9 V with vos"

* Bisect the series offset on ER until VOUT sits at VREF. Without trim the
* chain's own offset would leave VOUT at a rail.
let low = -0.02
let high = 0.02
let step = 0
while step < 32
  let middle = (low + high)/2
  alter vos dc = middle
  op
  let vnow = v(vout)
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

* report the balanced point
let vos_balance = (low + high)/2
alter vos dc = vos_balance
op
let offset_mv = 1000*(v(eh) - v(er))
let v_dh = v(dh)
let v_out = v(out)
let v_vout = v(vout)
let vds_tail_v = v(xota.tail)
let vds_pair_v = min(v(dh), v(out)) - v(xota.tail)
let supply_ua = 1e6*i(vsense)
let emitter_ua = 1e6*i(vemit)
print offset_mv v_dh v_out v_vout vds_tail_v vds_pair_v supply_ua emitter_ua
setplot const
destroy all

* step the input by +/-50 uV
echo "ota: input steps of +/-50 uV"
alter vos dc = vos_balance + 50u
op
let out_now = v(out)
let vout_now = v(vout)
set out_text = "$&out_now"
set vout_text = "$&vout_now"
setplot const
destroy all
let out_up = $out_text
let vout_up = $vout_text
alter vos dc = vos_balance - 50u
op
let out_now = v(out)
let vout_now = v(vout)
set out_text = "$&out_now"
set vout_text = "$&vout_now"
setplot const
destroy all
let out_down = $out_text
let vout_down = $vout_text

* The chain inverts, so chain_gain is dVOUT/d(ER - EH), which is positive.
let ota_gain = (out_up - out_down)/100u
let chain_gain = (vout_down - vout_up)/100u
print ota_gain chain_gain

* Move the stand-in DAC currents apart by 10 nA either way and refer VOUT's
* move to the input, for the model's LSB
echo "ota: differential stand-in current of +/-10 nA"
set gain_text = "$&chain_gain"
alter vos dc = vos_balance
alter ia dc = 1.105u
alter ib dc = 1.095u
op
let vout_now = v(vout)
set vout_text = "$&vout_now"
setplot const
destroy all
let vout_more_ia = $vout_text
alter ia dc = 1.095u
alter ib dc = 1.105u
op
let vout_now = v(vout)
set vout_text = "$&vout_now"
setplot const
destroy all
let vout_more_ib = $vout_text
alter ia dc = 1.1u
alter ib dc = 1.1u
let chain_gain = $gain_text
let input_uv_per_na = 1e6*(vout_more_ib - vout_more_ia)/chain_gain/20
print input_uv_per_na

* Step the input so that VOUT falls by about 0.3 V through VREF. settle_us is
* the time after the edge until VOUT stays within 1 % of the step.
echo "ota: chain step response"
alter vos dc = vos_balance
let step_size = 0.3/chain_gain
let vos_before = vos_balance - step_size/2
let vos_after = vos_balance + step_size/2
set before_text = "$&vos_before"
set after_text = "$&vos_after"
alter @vos[pulse] = [ $before_text $after_text 10u 1n 1n 1 2 ]
alter vos dc = $before_text
tran 10n 40u 0 20n
let final = v(vout)[length(v(vout)) - 1]
let error = abs(v(vout) - final)/0.3
let settle_us = 1e6*(vecmax(time*(error gt 0.01)) - 10u)
print settle_us
setplot const
destroy all

* Release the chain from a rail to 0.1 V beyond VREF and take the error at the
* comparator's decision, 5 us later. The search does this after every trial that
* saturated VOUT.
echo "ota: recovery from the low rail"
let vos_rail = vos_balance + 5m
let vos_near = vos_balance - 0.1/chain_gain
set rail_text = "$&vos_rail"
set near_text = "$&vos_near"
alter @vos[pulse] = [ $rail_text $near_text 10u 1n 1n 1 2 ]
alter vos dc = $rail_text
tran 10n 40u 0 20n
let final = v(vout)[length(v(vout)) - 1]
meas tran vout_low_release_v find v(vout) at=15u
let recover_low_mv = 1000*(vout_low_release_v - final)
print recover_low_mv
setplot const
destroy all

echo "ota: recovery from the high rail"
let vos_rail = vos_balance - 5m
let vos_near = vos_balance + 0.1/chain_gain
set rail_text = "$&vos_rail"
set near_text = "$&vos_near"
alter @vos[pulse] = [ $rail_text $near_text 10u 1n 1n 1 2 ]
alter vos dc = $rail_text
tran 10n 40u 0 20n
let final = v(vout)[length(v(vout)) - 1]
meas tran vout_high_release_v find v(vout) at=15u
let recover_high_mv = 1000*(vout_high_release_v - final)
print recover_high_mv
.endc
.end
