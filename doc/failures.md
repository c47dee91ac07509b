# Design failures

Each entry is a first cut that did not work, the cause that simulation showed, and the fix that was made.

## Chain gain too low (vr_ota, vr_gain)
The first cut gave a chain gain of 251 (OTA 29, gain stage 8.6) against 400 to 1050. The output resistance of the gain stage's L=1 pfet and its L=2 sink, about 400 kΩ together, loaded the load resistor, and the W/L=40 input pfet gave too little gm. The input pfet was widened to W/L=180, its source resistor reduced, and the OTA's gain resistor between DH and OUT raised. Run: `ota` bench at tt.

## Gain stage linear range short at both ends (vr_gain)
VOUT stayed linear only up to 1.28 V at ss_cold, where the source resistor's drop left the input pfet too little VSD at 1.62 V, and only down to 0.41 V at ff_hot, where the pfet's current and gm fell with VOUT. The wider input pfet lowered its saturation voltage and raised gm, and a 10 µA sink of VBN copies holds its current. The stage now takes 13.8 µA instead of 10 µA. Run: `gain` bench at ss_cold and ff_hot.

## Bench bisection lost its plot under signoff (ota bench)
A bisection in the control block that referred to `op.vector` stopped with "no such plot op", because ngspice numbers its plots across the whole session. Values now pass through `let` vectors read with `$&`, and `.noise` results are reached with `setplot previous`. The same numbering made `setplot noise1` fail in the `sense` bench.

## Noise analysis exited without a message (sense bench)
`noise v(vout) vref ...` made ngspice exit with status 1 and no error line while the VREF source had no AC value. The source now carries `ac 1`, which changes nothing in the operating points or the transient.

## Start-up current injected into VBN (vr_bias)
The first start-up device ran from VBP into VBN. At ss_cold the injected current raised VBN, the shut-off device turned the start-up off before VBP had fallen, and the core crawled up at about 0.16 µA against 25 pF, still not started after 60 µs. The start-up device now pulls VBP straight to VSS. Run: `startup` bench stand-in with 25 pF on VBP, ss_cold.

## Weak pull-up hit a kit model bin with negative Pclm (vr_bias)
A single pfet W=0.42 L=20 as the start-up pull-up fell into a kit ss model bin whose negative Pclm is fatal in ngspice. Two W=0.42 L=15 devices in series replace it, which also lowers the bleed current to 0.36 µA. Run: `startup` bench at ss_cold.

## Comparator decisions depended on the previous result (vr_comp)
With the NAND latch directly on the StrongARM's outputs, the load on each output depended on the latch state, which gave hysteresis. Inverter pairs now buffer both outputs. Run: `comp` bench at tt.

## Kickback offset of the comparator (vr_comp)
INN, fed through 1 kΩ with 30 fF of wire, took far more kickback than INP with its 5 pF, which gave −17.8 mV of systematic offset (−5.3 mV with 1 pF on INN, +0.16 mV with 5 pF). vr_comp now holds 5 pF of MIM capacitance on INN. Run: `comp` bench at tt.

## Comparator bench step too coarse (comp bench)
A 20 ns maximum time step misjudged decisions 10 mV from the threshold. The bench now steps at 2 ns at most. Run: `comp` bench at tt.

## DAC units on VBP ran too hot (vr_dac)
A W=0.42 L=20 pfet on VBP gave about 58 nA instead of 12 nA, because narrow kit devices run about 2.7 times hotter than W/L predicts. Reaching 12 nA that way needed about 70 pF of gate on VBP. Each unit is now a stack of three W=0.42 L=20 devices whose gates sit on a local diode bank of 84 stacks, fed 1 µA from a VBP copy. Run: `dac` bench at tt.

## DAC bench too slow with one operating point per code (dac bench)
Solving each of the 256 codes with its own `op` reordered the matrix every time and took about 150 s of CPU a run. One DC sweep of the code, with an event-driven probe on the supply so that each point starts from the one before, brings a run to about 20 s. Run: `dac` bench at tt.

## Slow DAC bias start-up (vr_dac)
With 0.25 µA into the local diode bank, the unit-gate node took about 140 µs to settle after power-up. With 1 µA it settled in 43 to 45 µs, still over the 35 µs start-up budget. A bank fast enough would have needed about 150 diode stacks, which adds about 450 devices to every whole-circuit run. The bank is now 17 reference stacks in a loop with an nfet_01v8_lvt follower that drives unit_gate and four 1 µA sinks that pull it down at power-up, with 2.2 pF of MIM on the loop's high-impedance node. The DAC's current now settles 9.2 µs after the supply ramp at tt and 14.8 µs at ss_cold. Runs: `startup` at tt and ss_cold.

## DAC unit current below its target (vr_dac)
The reference sink of seven W=2 L=4 nfets in series under 16 reference stacks gave 7.9 nA a unit at tt, not 8.7 nA, because the stacked devices' body effect lowers the current below 1/7 of the mirror's. Six in series under 17 stacks give 8.6 nA. Run: a DAC operating point at tt.

## Residual missed after a trial that saturates VOUT (sensor, vr_gain)
In 1 of 72 mismatch samples the residual was 0.267 °C (`signoff run` of the first whole circuit, tt, ΔT = 5 °C). A trial that drove VOUT to 0 V let the OTA push OUT to about 0.2 V below VDD. That squeezed the DAC's IA-side unit stacks and moved their shared unit-gate node, which holds about 70 pF against a 1 µA diode bank and recovers with a time constant of about 5 µs. The next trial was still 156 mV short when the comparator decided, its bit was dropped, and every later bit was kept. The OUT node's own time constant was suspected first, but a small-signal check (poles at 0.24 µs and 0.72 µs) and a run with an ideal DAC in place of vr_dac (under 2 mV of error) ruled it out. vr_gain now has a floor clamp of five nfet_01v8 W=4 L=2 from IN to VOUT with their gates on VBN. It conducts only when VOUT falls to about 0.1 V, below the linear range, and holds IN near 1.37 V at tt, which cuts the error at the decision to about 24 mV. Runs: `cal` at tt, ss_cold and ff_hot with 8 samples, worst residual 0.155, 0.146 and 0.173 °C.

## The DAC's currents rang in the recovery bench (recovery bench)
The first recovery runs read the DAC's differential current through 0 V sources and gave errors of 3 to 12 code steps, with IB flowing backwards. The node voltages were steady, but trapezoidal integration made the capacitive currents through the sources alternate in sign from one time step to the next, and a point measure caught one phase. With gear integration and reltol 1e-4 the same run gives 0.0006 steps. Run: `recovery` at tt.

## Sample check read the pin's charge transient (cal bench)
With the tester's 50 pF on the pin, the check that both parts of a `cal` run see one mismatch sample failed by 360 µV, because it averaged ER and VBN after `done`, while the pin was still charging from 0 V and pulling VO down. The check now averages them in the last trial, from 80 to 84.5 µs, before the switch closes. Run: `cal` at tt.

## DAC devices in a kit bin with a negative Pclm (vr_dac)
The pfet_01v8 W=0.42 L=20 of the DAC's unit and reference stacks falls, at the ss corner, into a kit model bin whose Pclm is −0.00102. ngspice's own model check stops on it, and every project run passes only because the sign-off command runs ngspice with that check off. The same bin was designed out of vr_bias's pull-up. In the DAC it is kept, because the reference loop sets the unit current by ratio and the stacks' output conductance stays positive from 0.2 to 1.0 V of VSD at ss and −20 °C, and because moving the stacks to two L=15 devices would redraw the array. Run: a single device and the `startup` deck at ss_cold with the model check on.

## Dummy ring doubled the CPU time of the extracted sensor (vr_dac layout)
The first drawn DAC had a full ring of dummy stacks, 192 stacks of three devices. LVS drops shorted dummies, but the extracted netlist keeps them, so the DAC grew from 887 to 1463 devices and one `cal` run took 80 to 117 s of CPU with eight runs sharing the machine, against 32 to 42 s on the schematic. The side columns of the ring now hold only the device next to the array, which leaves 1091 devices. Runs: `signoff run` of the sensor, and `signoff run signoff/vr_dac.toml`.

## Model sensitivity off the transistors' by 24 % (model bench, block benches)
The first model took its chain gain from the `ota` bench, whose bias came from ideal 1 µA references and whose stand-in DAC carried 1.5 µA a side. vr_bias gives 0.74 µA at ss_cold and 1.34 µA at ff_hot, so the bench's chain gain was 757 and 603 where the sensor has about 609 and 686, and the model's sensitivity missed by 24.3 % at ss_cold and 12.1 % at ff_hot. The `ota`, `gain` and `dac` benches now take their bias from vr_bias, the OTA's stand-in DAC carries 1.1 µA a side, the model's slope follows the emitter current that the OTA gives the pnp, and the model's VO has the gain stage's output resistance, so the tester's 10 MΩ loads it as it loads the transistors. The errors are now 0.8, 1.6 and 3.2 %. Runs: `model` at tt, ss_cold and ff_hot.

## A gain stage with half-length load resistors was caught by nothing (planned fault)
The first planted circuit fault drew the gain stage's load string at half length. The stage's gain only fell from 17.3 to 12.3, because the stage's current and transconductance rose with the smaller load, so the chain gain stayed at 517 and above and no row failed. The planted fault is now the DAC's reference sink drawn with three nfets in series in place of six, which doubles the DAC's half span to 52.4 mV and fails the `dac_span` row. Runs: `signoff run signoff/vr_gain.toml` and `model` at tt in a patched copy.

## Two clock edges for one in the logic bench (logic bench)
The first logic bench gave every bridge into the logic an unknown band from 30 to 70 % of VDD, to test an unknown comparator input. Every clock edge then passed through an unknown, and Icarus counts both 0 to x and x to 1 as rising edges, so the search ran twice as fast and ended at 45 µs. Only the comparator's bridge keeps the band now. Run: `logic`.

## Vectors lost between operating points (model bench)
A vector set with `let` after an `op` lives in that analysis's plot, and the next `op` leaves it behind, so the model bench's first deck stopped with `&model_trim: no such variable`. The search now reports its result right after it ends, under a name given to `sensorbench::search_control`. Run: `model` at tt.

## VO still moving when the comparator decided (decision bench)
With the comparator deciding at CLK's fall, 5 µs after a trial was set, VO was still 0.63 to 0.75 code steps from its settled value after a trial from the ceiling, and 0.02 to 0.10 steps after one from the floor. VO's own pole, the gain stage's output resistance of about 220 kΩ against the comparator's 5 pF, has a time constant of about 1.2 µs, so even a one-code step left 0.023 steps at 5 µs, and a trial from the ceiling also waited about 1 µs for the OTA's OUT to pull the gain stage's input device out of triode. The comparator now decides at the end of each trial's period (see the next note for how). Runs: `decision` at tt, ss_cold and ff_hot.

## A delay chain on the logic's clock lost its race with the comparator (decision bench)
The first fix kept the 50 % clock, let the comparator decide at CLK's rising edge, and ran the logic on CLK delayed by a chain of kit delay cells, so that the logic sampled the decision a few ns later and then set the next trial. Three things went wrong with it. Sixteen `sky130_fd_sc_hd__dlygate4sd3_1` drew 38 nA each at ss_cold whatever their input, 0.6 µA with PD high. Sixteen `sky130_fd_sc_hd__clkdlybuf4s50_1` tripled one `cal` run's CPU time (218 s against 66 s with one cell, 81 s with six), so only six could be afforded. And with six, the comparator's decision reached CMP only 0.4 to 1.1 ns ahead of LCLK at the three corners, and 0.1 ns after it at ss and −20 °C with 1.98 V, because a higher supply speeds the chain more than the comparator. The chain is gone. CLK is now high for 0.5 µs of its 10 µs period, the comparator decides at its rising edge, and the logic runs on CLK inverted, so a trial is set at CLK's fall, settles for 9.5 µs and is decided half a microsecond before the logic samples it. The decision error is 0.0013, 0.0040 and 0.0017 steps on the schematic, and a `cal` run at tt takes 36 s of CPU on the schematic. Runs: `decision` at three corners and at ss with 1.98 V, `powerdown` at three corners, and the search deck of one `cal` run with each chain.

## The sensor's power-down current hung on a floating node (powerdown bench)
With PD high the OTA's OUT floats. At ff_hot it sat 89 mV under VDD, so the gain stage's lvt input device and the rounding unit's lvt switch leaked 1.08 µA and 0.49 µA, and the sensor drew 1.74 µA against the 2 µA limit. 50 nA more of leakage on OUT would have taken it over. vr_dac now holds IA, which is the OTA's OUT, at VDD while PD is high, and its R buffer is a NAND with PD's complement, so PD opens the rounding unit's switch to VSS. The sensor then draws 0.83 µA at ff_hot on the schematic. Runs: `powerdown` at tt and ff_hot, and operating points with every device's current saved.

## Layout wiring put 16 mV of offset on the comparator (vr_comp layout)
The first drawing of vr_comp ran every net through trunks on one side. Its extracted offset was −15.75 mV at tt against +0.25 mV on the schematic, because the latch is very sensitive to unequal loads: 1 fF more on PI moved the offset by 15 mV, and 0.2 fF from CLK to OP by −5 mV. The core is now drawn mirror-symmetric about a vertical axis with its inner nets on paired spines, and its nominal offset is +0.75 mV. Runs: `comp_offset` on the extracted netlist and on the schematic with single capacitors added.

## The start-up fault missed the drawn bias (planted fault)
The planted fault `startup_never_fires` changed only vr_bias's schematic. Once the bias was drawn and the sensor simulated its extracted layout, the patched copy would have simulated an unchanged bias. The patch now moves M7's gate to VBP in the layout script too, and its build step draws the layouts. Run: `signoff run signoff/vr_bias.toml` in a patched copy (DRC and LVS pass, the bias current is zero at every corner).

## VO stuck at its ceiling after a trial from code 0 (decision bench)
On slow transistors at 85 °C the decision after a trial from the ceiling missed its 0.05 step budget: 0.052 steps at 1.62 V and 0.0885 steps at 1.98 V. During that trial the OTA's OUT, which is the gain stage's IN, fell to 0.31 V against its settled 1.51 V, the DAC's IA groups followed it, and the gain stage's input device was driven hard on. IN then needed about 2.5 µs to slew back, and VO left the ceiling only about 2.5 µs into the next trial, which left too little of the 9.5 µs for its 1.1 µs pole. The error grew with the supply because VO's ceiling rises with it. vr_gain now has a ceiling clamp MH, an nfet_01v8_lvt follower from VDD to IN with its gate on VO, which holds IN about 0.65 V under VO at the ceiling and is off over VO's linear range. The error is now 0.015 and 0.025 steps. Runs: `decision` on the extracted layouts at ss, 85 °C, 1.62 and 1.98 V, and probes on copies of the extracted netlist.

## A pfet ceiling clamp leaked at the calibrated point (vr_gain)
The first clamp tried was a pfet_01v8_lvt diode from OUT to IN. It held IN within 0.08 V of its settled level at the ceiling, but it conducted at the calibrated point: VO settled 7 mV (0.04 steps) above its unclamped value, and the decision error came to 0.059 steps after the ceiling and 0.042 after the floor. It was replaced by the nfet follower above. nfet followers of other sizes gave 0.024 to 0.040 steps, and W=4 L=0.15, the size of the output switch's nfet, was kept. Run: probes on copies of the extracted netlist at ss, 85 °C, 1.98 V.

## A DAC unit of one L=60 device has no model (vr_dac)
The first try at a cheaper DAC replaced each unit's stack of three pfet_01v8 W=0.42 L=20 with one W=0.42 L=60 device. ngspice stopped at once with "could not find a valid modelname": the kit's combined models, which the sign-off runs load, give pfet_01v8 length bins only up to 20.2 µm. One W=1.26 L=20 device of the same gate area has 1.92 times the stack's current spread over 300 samples, which the widest-step row (1.287 of 1.35 mean steps today) can't take, so the stacks stay. Runs: a single-device deck at tt, and `make unitspread`.

## The second search never started (cal bench)
The first two-pair search deck raised `start` again from 88 to 94 µs. The logic takes `start` on LCLK's rise, which comes at CLK's fall at 95.5 µs, so the pulse ended before any edge saw it and pair 2 was never searched. The pulse now spans 92 to 98 µs. Run: `cal` at tt.

## The OTA's inputs drifted 0.1 mV in the search transient (cal bench)
The sample check compared the OTA's input ER, averaged over each pair's last trial, with the held operating point. At one mismatch seed pair 2's ER differed by 81.5 µV and the run was refused. ER and EH sat 90 µV from the emitters that drive them through the switches, which carry no DC current, in both pairs and in common mode. The transient's default tolerance leaves that much on nodes that the DAC's steps disturb, and a run with reltol 1e-5 agreed to 1 µV, but took six times as long. The check now compares the two reference emitters and VBN, which stay within 1 µV of the operating point. Runs: `tests/sample.test` at seeds 11 and 12, and a copy of the search deck with every input node saved.

## A DC alter did not reach a transient (pin bench)
The first held deck gave the trim bits waveforms so that the pin bench could load pair 2's code in a transient. The pin then settled towards the deck's first trim, not the trim that the DC search had set with `alter`, because a source with a waveform takes its waveform in a transient. The pin stayed 60 µs outside 0.01 °C. Only the load case's deck now gives the bits waveforms. Run: `pin` at ss_cold.

## The isolation reading lost its reference (sense bench)
`let result = v(vout) - cool` failed because `cool`, set after one operating point, belonged to that point's plot and the next point's plot could not see it. It is now created in the constant plot before the first analysis, as the search's vectors are. Run: `sense` at tt.

## vr_ota failed DRC without its source row (vr_ota layout)
With the emitter sources gone, the EH and ER trunks shrank to 0.4 µm stubs of metal3 under its minimum area, 6 Magic errors. The trunk overhang went from 0.2 to 0.6 µm, as in vr_gain. Run: `make build/layout/vr_ota.gds`.

## The first mux bench could not tell which pair conducts (mux bench)
It measured the on-resistance with both pairs at one level, so a swapped select gave the same figure. The unselected pair now sits 0.1 V away, a switch that conducts from the wrong pair gives a negative figure, and the row has a lower bound of 0. Copies with SEL and its complement swapped on every switch, or on the ER paths only, gave −0.0040 and −0.0057 kΩ. Run: `mux` on copies of the schematic netlist.

## The comparator settled the wrong way in one time step (cal bench)
In the first sign-off run with both pairs, pair 2's residual reached 1.22 °C in 6 of 72 samples at tt and ff_hot, while pair 1 met every limit. In the worst sample the comparator decided 0 with VO 0.67 V above VREF, and the search ended 6 codes low. ngspice had taken one 0.92 ns step across CLK's 1 ns rising edge, and every node of the StrongARM latch moved from its precharge to a decided level inside that step, so the outcome was numerical. At the same trial in pair 1's search the steps were 0.1 ns. The bench's clock is now a piecewise-linear source whose rising edges are drawn in ten pieces, which puts a breakpoint every 0.1 ns across each edge, and the sample then ended at the right code. Runs: `signoff run signoff/varith.toml` on 2026-12-24, and that sample's search deck with the comparator's nodes saved, before and after.

## The model bench's DAC shortcut hung under a planted fault (model bench)
To hold the model bench's CPU with the second pair, its copy of the DAC deck was cut to the two end codes in one DC step. Under the planted fault `dac_sink_short` that step did not converge, and the run was still in it after 21 minutes. The bench runs the DAC deck's full sweep again. Run: the fault's rerun in `signoff run signoff/varith.toml` on 2026-12-24.

## KLU lost the planted DAC fault's operating point (dac bench)
With the `dac` deck solved by KLU, the planted fault `dac_sink_short`, whose DAC carries twice its current, failed gmin and source stepping at the first code and then ran for over 5 minutes in its transient operating point. The default solver had found that point in every earlier run of the fault. The `dac` deck keeps the default solver, and the other decks keep KLU. Run: the fault's rerun in `signoff run signoff/varith.toml` on 2026-12-24.

## The planted mux fault voided its run instead of failing it (sense bench)
With pair 2's hot switch on pair 1's emitter, the `sense` bench stopped at pair 2's sensitivity, because the measure refuses a VOUT that does not rise. The sign-off command counts a run without a value as no change from pass to fail, so the CI run reported the fault as not caught. The bench now prints each pair's sensitivity with its sign, and leaves out only that pair's noise figure and the isolation when it is not positive. The fault then reads 0 V/°C on pair 2 at tt. Runs: `.ci/run` on a clean clone on 2026-12-24, and `sense` at tt in a patched copy.

## A one-sided self-test step left VOUT's linear range (gain self-test)
The first self-test loaded the calibrated code plus 3 and read the step from the calibrated VOUT. At slow transistors, 85 °C and 1.98 V VOUT then reached 0.347 V, at the low end of its linear range, and at ff_hot a gain fault of +44 % moved the step by 12 % only, because the reading started 0.43 V above the floor. The tester now loads the code plus 2 and the code minus 2 and takes the difference, which keeps VOUT between about 0.47 and 1.27 V. Runs: copies of the `sense` deck at tt, ss_cold, ff_hot and two crossings with the code plus −8 to +8.

## A search vector vanished after an operating point (defect campaign)
The campaign's second search, bounded to the codes around the first trim, read an empty vector at every step. Its vector was made after the first `op`, so it lived in that operating point's plot, which the next `op` replaced. The vector is now made before any analysis, in the constant plot, as `search_control` makes its own. Run: the campaign's trial on three defects.

## The defect list lost its loop variables (defect campaign)
The first defect list stopped with "missing value to go with key", because `dict with` on a short's entry to count its sites wrote the entry's keys, among them `instance`, over the loop's variables of the same names. The count is now set with `dict set`. Run: the list from the extracted cells at tt.

## Two DAC stacks merged through a port (defect campaign)
In the test case the two unit stacks that end on the port OUT1 were taken as one, since no other device touches OUT1 and the stack finder treated any net with two stack terminals as inside a stack. Ports are never inside a stack now. Run: `tests/defects.test`.

## The transient calibration read VO while the pin charged (defect campaign)
The good part's transient gave VO 0.38 V below VREF 4.5 µs after `done`, while the trim matched the DC search. The output switch had just joined VO to the pin's 50 pF, which starts at 0 V and takes up to 50 µs to settle. The transient now gives only the code, and VOUT's error follows from the DC figures and the difference of the codes. Run: the campaign's trial on the good part.

## ngspice outside the sign-off command stopped at ss_cold (defect campaign)
A copy of the `sense` deck run by hand at ss_cold stopped on "Pclm = -0.001 is not positive" in a DAC device, while the same deck ran under the sign-off command. The command gives ngspice the kit's compatibility mode and turns off the model check. The campaign writes the same settings into its own `.spiceinit` and points SPICE_USERINIT_DIR at it. Run: the deck by hand at ss_cold.
