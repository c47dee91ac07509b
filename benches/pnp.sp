Varith pnp emitter slope
xq_hot e b 0 vr_pnp
vb b 0 0
vdd vdd 0 {vdd}
i1 vdd e 4u
btemp now 0 v=temper

.control
set num_threads=1

* Read the corner's own temperature
op
let low = v(now) - 1
let high = v(now) + 1

* Sweep one degree either side of it, since the pnp's device path differs once drawn
dc temp $&low $&high 1
let slope_mv_per_c = 1000*(v(e)[0] - v(e)[2])/2
print slope_mv_per_c
.endc
.end
