Varith pnp emitter temperature slope at 4 uA
xdut e b 0 vr_pnp
vb b 0 0
ie 0 e 4u
btemp now 0 v=temper

.control
set num_threads=1

* Read the corner's own temperature
op
let low = v(now) - 1
let high = v(now) + 1

* Sweep one degree either side of it
dc temp $&low $&high 1
let slope_mv_per_c = 1000*(v(e)[0] - v(e)[2])/2
print slope_mv_per_c
.endc
.end
