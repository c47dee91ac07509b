* Varith sensor model

* Pins as vr_sensor, less the clock, the power-down, the logic's clock and both
* hot grounds, plus each hot block's power (P, P2, 1 V per mW) and thermal node
* (TH, TH2, 1 V per C of rise). MSEL high selects the second pair.
.subckt vr_sensor_model_pairs VDD VSS VREF D7 D6 D5 D4 D3 D2 D1 D0 DONE CMP VOUT P TH MSEL P2 TH2
+ rth=0.12 tau_th=15u rth2=0.12 tau_th2=15u slope_hot=1.7965m slope_ref=1.7965m offset=0
+ slope_hot2=1.7965m slope_ref2=1.7965m offset2=0 dt_amb=0 gain=708.7
+ tau=1.142u r_out=144.3k lsb=200.79u vlin_lo=0.349 vlin_hi=1.482 r_on=1.409k
nsensor VDD P TH P2 TH2 VREF D7 D6 D5 D4 D3 D2 D1 D0 DONE MSEL VO VOUT CMP vr_sensor_va
+ rth={rth} tau_th={tau_th} rth2={rth2} tau_th2={tau_th2}
+ slope_hot={slope_hot} slope_ref={slope_ref} offset={offset}
+ slope_hot2={slope_hot2} slope_ref2={slope_ref2} offset2={offset2} dt_amb={dt_amb}
+ gain={gain} tau={tau} r_out={r_out} lsb={lsb} vlin_lo={vlin_lo} vlin_hi={vlin_hi}
+ r_on={r_on}
.model vr_sensor_va vr_sensor
.ends vr_sensor_model_pairs

