Varith comparator offset, delay and supply

* Supplies and reference
* The comparator has its own source so that its current alone is averaged.
vsupply vdd 0 dc {vdd}
vcomp vdd comp_vdd dc 0
vref ref_src 0 dc 0.9
rref ref_src inn 1k
cwire_inn inn 0 30f

* Clock through a kit inverter
* The comparator decides while the bench clock is low, from 5 us on every 10 us.
vclk clk_src 0 pulse({vdd} 0 5u 1n 1n 4.999u 10u)
rclk clk_src clk 1k
xclkinv clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1

* Input: three settling periods of -10, +10 and -10 mV, then 0.5 mV steps from -24 mV
* Each step changes at a rising bench clock edge, while the comparator is reset.
vstep inp_src ref_src pwl(
+ 0 -10m 10u -10m 10.001u 10m 20u 10m 20.001u -10m 30u -10m 30.001u -24m 40u -24m
+ 40.001u -23.5m 50u -23.5m 50.001u -23m 60u -23m 60.001u -22.5m 70u -22.5m 70.001u -22m 80u -22m
+ 80.001u -21.5m 90u -21.5m 90.001u -21m 100u -21m 100.001u -20.5m 110u -20.5m 110.001u -20m 120u -20m
+ 120.001u -19.5m 130u -19.5m 130.001u -19m 140u -19m 140.001u -18.5m 150u -18.5m 150.001u -18m 160u -18m
+ 160.001u -17.5m 170u -17.5m 170.001u -17m 180u -17m 180.001u -16.5m 190u -16.5m 190.001u -16m 200u -16m
+ 200.001u -15.5m 210u -15.5m 210.001u -15m 220u -15m 220.001u -14.5m 230u -14.5m 230.001u -14m 240u -14m
+ 240.001u -13.5m 250u -13.5m 250.001u -13m 260u -13m 260.001u -12.5m 270u -12.5m 270.001u -12m 280u -12m
+ 280.001u -11.5m 290u -11.5m 290.001u -11m 300u -11m 300.001u -10.5m 310u -10.5m 310.001u -10m 320u -10m
+ 320.001u -9.5m 330u -9.5m 330.001u -9m 340u -9m 340.001u -8.5m 350u -8.5m 350.001u -8m 360u -8m
+ 360.001u -7.5m 370u -7.5m 370.001u -7m 380u -7m 380.001u -6.5m 390u -6.5m 390.001u -6m 400u -6m
+ 400.001u -5.5m 410u -5.5m 410.001u -5m 420u -5m 420.001u -4.5m 430u -4.5m 430.001u -4m 440u -4m
+ 440.001u -3.5m 450u -3.5m 450.001u -3m 460u -3m 460.001u -2.5m 470u -2.5m 470.001u -2m 480u -2m
+ 480.001u -1.5m 490u -1.5m 490.001u -1m 500u -1m 500.001u -0.5m 510u -0.5m 510.001u 0m 520u 0m
+ 520.001u 0.5m 530u 0.5m 530.001u 1m 540u 1m 540.001u 1.5m 550u 1.5m 550.001u 2m 560u 2m
+ 560.001u 2.5m 570u 2.5m 570.001u 3m 580u 3m 580.001u 3.5m 590u 3.5m 590.001u 4m 600u 4m
+ 600.001u 4.5m 610u 4.5m 610.001u 5m 620u 5m 620.001u 5.5m 630u 5.5m 630.001u 6m 640u 6m
+ 640.001u 6.5m 650u 6.5m 650.001u 7m 660u 7m 660.001u 7.5m 670u 7.5m 670.001u 8m 680u 8m
+ 680.001u 8.5m 690u 8.5m 690.001u 9m 700u 9m 700.001u 9.5m 710u 9.5m 710.001u 10m 720u 10m
+ 720.001u 10.5m 730u 10.5m 730.001u 11m 740u 11m 740.001u 11.5m 750u 11.5m 750.001u 12m 760u 12m
+ 760.001u 12.5m 770u 12.5m 770.001u 13m 780u 13m 780.001u 13.5m 790u 13.5m 790.001u 14m 800u 14m
+ 800.001u 14.5m 810u 14.5m 810.001u 15m 820u 15m 820.001u 15.5m 830u 15.5m 830.001u 16m 840u 16m
+ 840.001u 16.5m 850u 16.5m 850.001u 17m 860u 17m 860.001u 17.5m 870u 17.5m 870.001u 18m 880u 18m
+ 880.001u 18.5m 890u 18.5m 890.001u 19m 900u 19m 900.001u 19.5m 910u 19.5m 910.001u 20m 920u 20m
+ 920.001u 20.5m 930u 20.5m 930.001u 21m 940u 21m 940.001u 21.5m 950u 21.5m 950.001u 22m 960u 22m
+ 960.001u 22.5m 970u 22.5m 970.001u 23m 980u 23m 980.001u 23.5m 990u 23.5m 990.001u 24m)
* VO's source impedance, the gain stage's output; vr_comp holds VO's 5 pF itself
rinp inp_src inp 100k

* Comparator and its load
xcomp comp_vdd 0 clkb inp inn out vr_comp
xbuf out 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_1
ccmp cmp 0 5f

* Start with the latch cleared, to avoid a metastable operating point
.nodeset v(out)=0 v(xcomp.outb)={vdd}

.control
set num_threads=1

* Keep the step at 2 ns, because a 20 ns step misjudged decisions 10 mV from the threshold.
tran 2n 1000u

* Delay from the comparator's clock edge for 10 mV of overdrive
meas tran clk_first when v(clkb)={vdd/2} rise=1 td=14u
meas tran out_rise when v(out)={vdd/2} rise=1 td=14u
meas tran clk_second when v(clkb)={vdd/2} rise=1 td=24u
meas tran out_fall when v(out)={vdd/2} fall=1 td=24u
let delay_ns = 1e9 * max(out_rise - clk_first, out_fall - clk_second)
print delay_ns

* Offset: midpoint of the last step that gave 0 and the first that gave 1
meas tran flip when v(out)={vdd/2} rise=1 td=30u
let decide = 10u * floor((flip - 5u) / 10u) + 5u
let before_one = decide - 100n
let before_zero = decide - 10.1u
let vdiff = v(inp) - v(inn)
meas tran step_one find vdiff at=$&before_one
meas tran step_zero find vdiff at=$&before_zero
let offset_mv = 500 * (step_one + step_zero)
print offset_mv

* Average supply over the staircase
meas tran supply avg i(vcomp) from=30u to=1000u
let supply_ua = 1e6 * supply
print supply_ua
.endc
.end
