Varith pnp emitter slope
.param dt=1
xq_hot e b 0 vr_pnp
vb b 0 0
vdd vdd 0 {vdd}
i1 vdd e 4u
.control
op

alter @q.xq_hot.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]=1
op
let slope_mv_per_c = 1000*(op1.v(e) - op2.v(e))
print slope_mv_per_c
.endc
.end
