Varith DAC recovery after a trial that saturates VO

* Supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 0 vbp vbn vr_bias

* Sensing pairs, their emitter sources and the first pair's switches, and the OTA
xq_hot eh1 0 0 vr_pnp
xq_ref er1 0 0 vr_pnp
xq_hot2 eh2 0 0 vr_pnp
xq_ref2 er2 0 0 vr_pnp
xmux vdd 0 vbp 0 eh1 er1 eh2 er2 eh er vr_mux
xota vdd 0 vbn eh er dh out vr_ota

* Gain stage with the switch open
xgain vdd 0 vbn 0 out vo pin vr_gain
cpin pin 0 50p
rpin pin 0 10meg

* Comparator at rest as VO's load, with VREF on INN
vref ref 0 0.9
rref ref inn 1k
xcomp vdd 0 0 vo inn cmp vr_comp

* DAC, its currents read by 0 V sources
via ia out 0
vib ib dh 0
xdac vdd 0 vbp 0 t0 t1 t2 t3 t4 t5 t6 t7 0 ia ib vr_dac

* Codes: u = 128 to 20 us, 255 for one half period, then 129
vt7 t7 0 {vdd}
vt6 t6 0 pwl(0 0 20u 0 20.001u {vdd} 25u {vdd} 25.001u 0)
vt5 t5 0 pwl(0 0 20u 0 20.001u {vdd} 25u {vdd} 25.001u 0)
vt4 t4 0 pwl(0 0 20u 0 20.001u {vdd} 25u {vdd} 25.001u 0)
vt3 t3 0 pwl(0 0 20u 0 20.001u {vdd} 25u {vdd} 25.001u 0)
vt2 t2 0 pwl(0 0 20u 0 20.001u {vdd} 25u {vdd} 25.001u 0)
vt1 t1 0 pwl(0 0 20u 0 20.001u {vdd} 25u {vdd} 25.001u 0)
vt0 t0 0 pwl(0 0 20u 0 20.001u {vdd} 25u {vdd})

* Use gear integration and a tight reltol, because trapezoidal integration rings
* on the nA currents of the 0 V sources and hides the recovery.
.option method=gear reltol=1e-4

* Solve with KLU, in about two thirds of the default solver's time
.option klu

.control
set num_threads=1
tran 20n 60u
let difference = i(via) - i(vib)
meas tran before find difference at=19u
meas tran decision find difference at=30u
meas tran settled find difference at=59u
meas tran vo_low min v(vo) from=20.5u to=25u
meas tran out_high max v(out) from=20u to=25.5u
let step = settled - before
let recovery_step = abs(decision - settled)/step
let unit_na = 1e9*step/2
print unit_na vo_low out_high recovery_step
.endc
.end
