* Varith sensor model

* Pins as vr_sensor, less the clock and the hot ground, plus the hot block's
* power P (1 V per mW) and the thermal node TH (1 V per C of rise)
.subckt vr_sensor_model VDD VSS VREF D7 D6 D5 D4 D3 D2 D1 D0 DONE CMP VOUT P TH
+ rth=0.12 tau_th=15u slope_hot=1.7965m slope_ref=1.7965m dt_amb=0 gain=708.7 offset=0
+ tau=1.142u r_out=144.3k lsb=200.79u vlin_lo=0.349 vlin_hi=1.482 r_on=1.409k
nsensor VDD P TH VREF D7 D6 D5 D4 D3 D2 D1 D0 DONE VO VOUT CMP vr_sensor_va
+ rth={rth} tau_th={tau_th} slope_hot={slope_hot} slope_ref={slope_ref} dt_amb={dt_amb}
+ gain={gain} offset={offset} tau={tau} r_out={r_out} lsb={lsb} vlin_lo={vlin_lo} vlin_hi={vlin_hi}
+ r_on={r_on}
.model vr_sensor_va vr_sensor
.ends vr_sensor_model
