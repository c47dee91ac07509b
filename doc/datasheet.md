# Varith datasheet

Varith is a calibrated differential temperature sensor for SKY130 at 1.8 V. It tells a production tester, through an 8-bit trim code and a DC output, whether a hot transistor of your chip dissipates what it should, without touching that transistor's signal path. One substrate pnp sits a few microns from the hot device and an identical pnp sits about 450 µm away. A second pair of the same kind serves a second hot block, and the tester selects the pair with the pin SEL. An OTA and a gain stage amplify the difference of their emitter voltages, about 1.8 mV/°C each, to VOUT with a sensitivity of about 1.2 V/°C. Before each test a successive-approximation search sets a current DAC inside the OTA until the output sits at VREF. The tester reads the code and VOUT, and a code outside its window, or a VOUT that moves too little or too much when the hot block changes its power, marks a faulty block.

## Block diagram

```
        hot block 1                                    VDD
            :  ~5 um                                    |
   xq_hot  [vr_pnp] --EH1--+                   +---[vr_bias]--VBP, VBN--> every block
   xq_ref  [vr_pnp] --ER1--+ (450 um away)     |
   xq_hot2 [vr_pnp] --EH2--+--[vr_mux]--EH, ER--[vr_ota]--OUT--[vr_gain]--VO--switch--VOUT --> tester
   xq_ref2 [vr_pnp] --ER2--+     ^ msel            |  |            |       (EN = done)
      (at hot block 2,           |              DH |  | OUT        +--[vr_comp]--CMP--+
       reference 450 um away)    |              [vr_dac] <--trim[7:0], R = done--[vr_cal]<--+<-- CLK, rst_n, start,
                                 +-----------------------------------------+        load, sel, code_in,
                                                                                    win_lo, win_hi
                                                              code[7:0], done, in_window -->
```

| Block | Contents |
|---|---|
| vr_pnp | One `pnp_05v5_W3p40L3p40`, collector on the substrate, 4 µA of emitter current from the mux |
| vr_mux | The four 4 µA emitter sources and four lvt transmission gates that pass the selected pair's emitters to the OTA |
| vr_ota | nfet_01v8_lvt input pair, pfet_01v8_lvt mirror load, 8 µA tail |
| vr_gain | pfet_01v8_lvt common-source stage (gain about 17), floor and ceiling clamps, lvt output switch to the pin |
| vr_dac | 255 units of about 8.7 nA in binary groups steered between the OTA's two drains, a rounding unit and power-down switches |
| vr_comp | StrongARM latch with an SR latch, 5 pF of MIM on each input |
| vr_bias | Beta multiplier with a `res_high_po` resistor, a start-up branch and power-down switches |
| vr_cal | The search, the code load, the window flag and the pair select, synthesised from `rtl/vr_cal.sv` |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | The OTA's ground point. Every pnp base returns to it on its own line. |
| VSS_HOT | ground | The substrate under hot block 1, which is the collector of pair 1's hot pnp |
| VSS_HOT2 | ground | The substrate under hot block 2, which is the collector of pair 2's hot pnp |
| VREF | analog input | Calibration target, 0.9 V from the tester |
| VOUT | analog output | Joined to the internal node VO while `done` is high, high impedance otherwise |
| CLK | digital input | Search clock, 100 kHz, high for 0.5 µs of each period. The comparator decides at each rising edge and the logic acts at each falling edge. |
| PD | digital input | Power-down, active high. Stops every bias current, holds the comparator in reset and the logic in reset. |
| rst_n | digital input | Asynchronous reset, active low. Sets u = 128 (code 0) and clears `done`. |
| start | digital input | Starts a search at the next falling edge of CLK. Change it while CLK is low, away from the falling edge. |
| load | digital input | Copies `code_in` to the DAC at the next falling edge of CLK and raises `done`. Change it and `code_in` while CLK is low. |
| sel | digital input | Pair select, low for pair 1 and high for pair 2. It is taken only at the falling edge of CLK that takes `start` or `load`. Change it while CLK is low. |
| code_in[7:0] | digital input | Stored code for `load`, two's complement |
| win_lo[7:0], win_hi[7:0] | digital input | Window limits for `in_window`, two's complement, inclusive |
| code[7:0] | digital output | Trim code, two's complement (u − 128) |
| done | digital output | High once the search has ended or a code has been loaded |
| in_window | digital output | High while `done` is high and win_lo ≤ code ≤ win_hi |

Inside the IP, vr_cal drives the DAC with the offset-binary value u through kit buffers (`sky130_fd_sc_hd__buf_1`), and `done` also drives the DAC's rounding unit and the output switch. A larger u lowers VOUT. The register `msel`, which holds the SEL taken with the last `start` or `load`, drives vr_mux through a kit buffer, and reset and PD clear it to pair 1. vr_cal runs on LCLK, a kit nor2 of CLK and PD, so it takes the comparator's decision and sets the next trial at CLK's falling edge, and its clock stops while PD is high.

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | −20 to 85 °C |
| VREF | 0.9 V, source impedance up to 1 kΩ |
| CLK | 100 kHz, high for 0.5 µs (0.2 to 0.5 µs) of each period, edges of about 1 ns, source impedance up to 1 kΩ |
| Load on VOUT | up to 50 pF in parallel with at least 10 MΩ (a production tester) |
| Hot pnps | each a few microns from its hot device, with its base on its own line to the OTA's ground point |
| Reference pnps | each about 450 µm from its hot pnp and away from every other heat source |
| Hot blocks' ground currents | through their own grounds, not through the base lines (4.47 mA and its 0.71 mA change move VOUT by under 0.001 °C with a shared 0.4 Ω) |

## Calibration and test

Hold `rst_n` low while the supply ramps, then release it. The bias, the DAC and the OTA settle within 21 µs of the ramp at every corner, so wait at least 50 µs before the first search.

To calibrate a pair, set SEL (low for pair 1, high for pair 2) and raise `start` across exactly one falling edge of CLK. That edge sets u = 128 and the first trial bit, and each of the next eight falling edges keeps or drops one bit, from bit 7 to bit 0. The comparator decides at the rising edge of CLK before each of them, so the chain has 9.5 µs to settle after each trial, and the decision is 0.5 µs old when the logic takes it. `done` rises at the eighth falling edge after the start edge, 80 µs later at 100 kHz. The DAC's rounding unit then moves VOUT by half a code step and the output switch joins VO to the pin. Wait a further 50 µs for the pin to settle into the tester's load before you read VOUT. `code` and `in_window` are valid as soon as `done` is high. Then set SEL for the other pair, start again and read it the same way. The edge that takes `start` also takes SEL and opens the output switch, so the pin never sees the mux change, and the unselected pair keeps its emitter current, so the selected pair does not need to settle.

A new `start` drops `done`, which opens the switch and turns off the rounding unit for the whole search. A `start` in the middle of a search begins it again from u = 128. `load` at a falling edge sets u to `code_in` + 128, takes SEL and raises `done` at once, so that you can replay a stored code with its pair. Give each stored code the SEL of its pair, and wait the pin's 50 µs before you read VOUT. If `start` and `load` are both high at an edge, `start` wins and takes SEL. A change of SEL at any other time, during a search or while `done` is high, changes nothing.

### Power-down

Raise PD to stop the sensor between tests. While PD is high the bias holds VBP at VDD and VBN at VSS, so every current source and sink stops, the DAC takes its unit gates to VDD, the comparator's clock is held low, and the logic is held in reset (`done` low, code 0, pair 1 selected, the output switch open). The logic's clock stops too, since LCLK is a nor2 of CLK and PD. The whole sensor, with the routed logic simulated from its extracted layout, then draws 0.0075 µA at tt and 0.84 µA at ff_hot with CLK running (limits 0.1 and 2 µA, the `powerdown` rows), of which the logic takes 0.0022 and 0.029 µA.

When PD falls, the bias starts again on its own and the chain settles within 24 µs at every corner. The logic counts six edges of its own clock before it takes `start` or `load`. If PD falls while CLK is low, LCLK rises together with the release of the reset and may count as the first of them, so the logic ignores `start` and `load` on the first five or six falling edges of CLK after PD falls (in the `logic` bench the first `start` taken is at the sixth falling edge when PD falls while CLK is low, and at the seventh when PD falls while CLK is high). Raise `start` no earlier than the seventh falling edge (60 µs at 100 kHz). A reset by `rst_n` alone gives no hold-off, and a reset that ends after PD has fallen ends the hold-off early, so after either one wait the 50 µs above before the first `start`.

The test modes of the reference paper (Testing RF Circuits With True Non-Intrusive Built-In Sensors, Section IV) run as follows.

1. Mode DC-TS: with the hot block off, calibrate, read the code and, 50 µs after `done`, VOUT. A code outside its window, or VOUT more than 0.15 V from VREF, marks a faulty sensor. A good part's VOUT sits within half a code step of VREF, plus the residual, and within 0.13 V on the widest DAC step at the slowest crossing of the ranges. With the code held, the supply current is a further check. Operating points of a good part read 36 to 133 µA at the corners and crossings of the ranges with nominal devices (44 µA at tt), so a current outside 20 to 190 µA marks a faulty part. The top of that window lies just below the specification's 350 µW at 1.8 V.
2. Mode DC-TS-CUT: turn the hot block on, wait for its temperature to settle (at least 75 µs, five time constants of the model's thermal RC), and calibrate again. The code moves up by the hot pnp's temperature rise times the slope over the LSB, about 9 codes per °C (8.2 at ff_hot to 9.4 at ss_cold). A code that does not move, or moves outside the window you set from the hot block's corners, marks a faulty block.
3. Mode RF: keep the DC-TS-CUT code (or `load` it back), apply the RF stimulus and read VOUT. A good drop of the hot block's power lowers VOUT by the sensitivity times the temperature drop. The model's replay of the paper's good drops of 0.9 to 1.7 mW gives a VOUT change of −0.11 to −0.27 V over the three corners (`doc/records.md`), well inside VOUT's linear range.

After each calibration, in modes DC-TS and DC-TS-CUT, run the gain self-test. `load` the code plus 2 with the pair's SEL, wait 50 µs and read VOUT, then `load` the code minus 2, wait 50 µs and read VOUT again. The first reading less the second is the self-test step, 4·A·LSB at the pin, and it must lie between −0.80 and −0.35 V. Then `load` the calibrated code back and wait 50 µs before mode RF. The step catches a fault in the chain gain A, which no code-based mode can see, because the code's step per °C does not depend on A. A wrong gain would make mode RF misjudge the hot block by the same factor.

| Self-test step, V | tt | ss_cold | ff_hot |
|---|---|---|---|
| Nominal devices (rows `selftest_step`, `selftest_step2`) | −0.554 | −0.439 | −0.622 |
| 8 mismatch seeds at ΔT = −5, 0, +5 °C, both pairs (rows `selftest_step_seeds`, `selftest_step2_seeds`) | −0.611 to −0.518 | −0.493 to −0.383 | −0.666 to −0.584 |

At the six crossings of the ranges the step with nominal devices lies between −0.461 V (slow, −20 °C, low resistors) and −0.681 V (slow transistors at 85 °C and 1.98 V). The bound of −0.35 V lies about 3.6σ of the seeds' spread (σ up to 0.025 V) beyond the nominal step at ss_cold, and −0.80 V about 4σ beyond the nominal step at the slow hot crossing. The good step spans a factor of 1.5 over the corners, so the self-test catches gross gain faults only. Scaled from the nominal steps, it flags a chain gain below 0.80 of its own corner's at ss_cold, 0.63 at tt and 0.56 at ff_hot, or above 1.82, 1.44 and 1.29. The loads sit two codes on either side of the calibrated one, so that VOUT stays between about 0.47 and 1.27 V, inside its linear range. Eight codes above it, VOUT falls to 0.16 to 0.20 V at the three corners, below the linear range, where the step hardly depends on the gain.

The step also gives the chain's volts per code at the pin. Mode RF's VOUT change divided by a quarter of the step is the hot block's temperature drop in codes, a reading that does not depend on the chain gain and compares with the DC-TS-CUT code step.

## Characteristics

The figures come from `signoff run signoff/varith.toml --release`, the run of 2026-12-24 on this project's 8-core machine, whose last line read SIGNOFF PASS. The whole-circuit benches simulate every analog block, the pnp, the mux, the OTA, the gain stage, the DAC, the bias and the comparator, from its extracted layout (capacitance only). Every whole-circuit bench loads VOUT with 50 pF and 10 MΩ. Corners are tt (1.8 V, 27 °C), ss_cold (1.62 V, −20 °C) and ff_hot (1.98 V, 85 °C). Where a row has mismatch seeds, the column gives its worst of 8 seeds, at temperature differences of −5, 0 and +5 °C where the row asks for them.

| Figure | Bench | Source | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| Sensitivity, V/°C | `sense` | extracted core | ≥ 0.5 | 1.244 | 1.035 | 1.286 |
| Pin noise over the sensitivity, 10 Hz to 100 kHz, °C rms | `sense` | extracted core | ≤ 0.02 (stretch 0.01) | 0.0064 | 0.0064 | 0.0064 |
| Residual, nominal devices, °C | `cal` | extracted core | ≤ 0.2 | 0.024 | 0.065 | 0.025 |
| Residual, 8 seeds at ΔT = −5, 0, +5 °C, °C | `cal` | extracted core | ≤ 0.2 (stretch 0.1) | 0.068 | 0.059 | 0.072 |
| Code margin to the nearer end, 8 seeds at ΔT = −5, 0, +5 °C, codes | `cal` | extracted core | ≥ 1 | 72 | 70 | 76 |
| Pair 2: sensitivity, V/°C | `sense` | extracted core | ≥ 0.5 | 1.244 | 1.035 | 1.286 |
| Pair 2: pin noise over the sensitivity, 10 Hz to 100 kHz, °C rms | `sense` | extracted core | ≤ 0.02 (stretch 0.01) | 0.0064 | 0.0064 | 0.0064 |
| Pair 2: residual, nominal devices, °C | `cal` | extracted core | ≤ 0.2 | 0.025 | 0.065 | 0.026 |
| Pair 2: residual, 8 seeds at ΔT = −5, 0, +5 °C, °C | `cal` | extracted core | ≤ 0.2 (stretch 0.1) | 0.057 | 0.069 | 0.070 |
| Pair 2: code margin, 8 seeds at ΔT = −5, 0, +5 °C, codes | `cal` | extracted core | ≥ 1 | 74 | 69 | 78 |
| Pair 2: VOUT step for one code up, V | `sense` | extracted core | −0.3 to −0.05 | −0.138 | −0.109 | −0.154 |
| Pair 2: self-test step, V | `sense` | extracted core | −0.80 to −0.35 | −0.554 | −0.439 | −0.622 |
| Pair 2: self-test step, 8 seeds at ΔT = −5, 0, +5 °C, smallest and largest, V | `cal` | extracted core | −0.80 to −0.35 | −0.518, −0.611 | −0.383, −0.492 | −0.595, −0.665 |
| Pair 2: gain error of a −0.25 °C step, % | `cal` | extracted core | ≤ 10 | 2.02 | 1.67 | 4.02 |
| Pair 2: hot block's ground current, °C | `ground` | extracted core | ≤ 0.015 | 0.00026 | 0.00031 | 0.00024 |
| The other pair's hot pnp 10 °C warmer, °C, worse pair | `sense` | extracted core | ≤ 0.01 | 3.7e-9 | 2.2e-9 | 1.0e-8 |
| Pin after a `load` of pair 2's code with SEL while pair 1's was held, µs | `pin` | extracted core | ≤ 50 | | 0 | |
| Supply power during the search, µW | `cal` | extracted core | ≤ 350 | 75.9 | | |
| Supply current during the search, the unselected pair biased, µA | `cal` | extracted core | ≤ 43 | 42.18 | | |
| DAC smallest step, 8 seeds, LSB | `dac` | extracted DAC and bias | > 0 | 0.654 | 0.611 | 0.701 |
| DAC widest step, 8 seeds, LSB | `dac` | extracted DAC and bias | ≤ 1.35 | 1.273 | 1.287 | 1.236 |
| Start-up after the supply ramp, µs | `startup` | extracted core | ≤ 50 | 14.2 | 20.5 | 9.3 |
| Wake-up after PD falls, µs | `wake` | extracted core | ≤ 50 | 21.1 | 23.5 | 17.1 |
| Supply current with PD high, µA | `powerdown` | extracted core and routed logic | ≤ 0.1 at tt, ≤ 2 at ff_hot | 0.0075 | | 0.84 |
| Phase margin of the DAC's reference loop, degrees | `loop` | extracted core | ≥ 45 | 63.1 | 65.0 | 61.2 |
| VOUT step for one code up, V | `sense` | extracted core | −0.3 to −0.05 | −0.138 | −0.109 | −0.154 |
| Self-test step, V | `sense` | extracted core | −0.80 to −0.35 | −0.554 | −0.439 | −0.622 |
| Self-test step, 8 seeds at ΔT = −5, 0, +5 °C, smallest and largest, V | `cal` | extracted core | −0.80 to −0.35 | −0.519, −0.605 | −0.406, −0.493 | −0.584, −0.666 |
| Gain error of a −0.25 °C step, % | `cal` | extracted core | ≤ 10 | 2.02 | 1.67 | 4.02 |
| Hot block's ground current, °C | `ground` | extracted core | ≤ 0.015 | 0.00026 | 0.00031 | 0.00024 |
| DAC error after a saturating trial, code steps | `recovery` | extracted DAC and bias | ≤ 0.1 | 0.0072 | 0.0135 | 0.0020 |
| VO error at the decision after a trial from the floor or the ceiling, code steps | `decision` | extracted core | ≤ 0.05 | 0.0037 | 0.0086 | 0.0018 |
| The same on slow transistors at 85 °C, 1.62 and 1.98 V, code steps | `decision` | extracted core | ≤ 0.05 | | 0.0153, 0.0254 | |
| Time from the comparator's decision to the logic's edge, ns | `decision` | extracted core | ≥ 100 | 500 | 499 | 500 |
| Pin settling after `done`, from 0 V, µs | `pin` | extracted core | ≤ 50 | | 36.8 | |
| Model sensitivity against the transistors', % | `model` | model and extracted core | ≤ 10 | 0.84 | 1.64 | 3.32 |
| Chain gain | `model` | extracted blocks | 400 to 1050 | 708 | 619 | 720 |
| DAC half span, input-referred, mV | `model` | extracted blocks | 20 to 30 | 25.6 | 23.4 | 29.0 |
| Model code against the transistors', codes | `model` | model and extracted core | ≤ 3 | 0 | 2 | 1 |
| Pair 2: model sensitivity against the transistors', % | `model` | model and extracted core | ≤ 10 | 0.85 | 1.65 | 3.34 |
| Failed checks of the logic bench | `logic` | RTL and model | 0 | 0 | | |
| Unknown outputs after reset | `logic` | RTL | 0 | 0 | | |
| Routing and DRC violations | `flow` | routed logic | 0 | 0 | | |
| Worst setup slack, slow and fast corners, ns | `flow` | routed logic | ≥ 0 | 3.132 | | |
| Worst hold slack, slow and fast corners, ns | `flow` | routed logic | ≥ 0 | 0.109 | | |

"Extracted core" means every analog block from its extracted layout, with the kit's logic cells of `design/vr_sensor.spice` and the logic in Icarus through d_cosim. The logic's rows run once. The flow's slack is the worse of its slow corner (ss, 100 °C, 1.60 V) and its fast corner (ff, −40 °C, 1.95 V), with a 5 % derate.

In the 8 mismatch seeds at three corners, the code at ΔT = 0 lay between −7 and +9 for pair 1 and between −11 and +7 for pair 2. The plan's 3σ input offset of 4.8 mV is about 24 codes, so a mode DC-TS window of −24 to +24 is a starting point until you set one from your own population.

The noise is an estimate from `.noise` at the calibrated point with the clock stopped, since ngspice has no periodic noise analysis. It is VOUT's noise with the 50 pF and 10 MΩ load, integrated from 10 Hz to 100 kHz and divided by the DC sensitivity. The load's pole near 20 kHz filters it, so it lies below the input-referred noise and rises with a lighter load. The comparator's offset over 8 mismatch samples, from its extracted layout with 5 pF on each input, lies within −2.75 to +2.25 mV at the three corners (σ of 1.6 to 1.9 mV; row `comp_offset` of `signoff run signoff/vr_comp.toml` in the CI run of 2026-12-23), against the plan's 5 mV σ budget, and it is included in the residual.

### Model

`model/vr_sensor.va` is a continuous-time Verilog-A model for OpenVAF with the same pins as the IP, less the clock and the hot grounds, plus each hot block's power (P, P2) and thermal node (TH, TH2) and the select MSEL. Its equations are:

| Part | Equation |
|---|---|
| Thermal nodes | Cth dTH/dt = P − TH/Rth for each hot block, with Rth = 0.12 °C/mW and Rth·Cth = 15 µs |
| Chain input | x = slope_hot·TH + (slope_hot − slope_ref)·dt_amb − LSB·(u + R/2 − 127.5) − offset for pair 1, and the same with pair 2's TH2, slopes and offset while MSEL is high |
| Output | VO follows VREF + A·x through one pole, clipped smoothly at the measured linear range, behind the gain stage's output resistance |
| Pin | VOUT joins VO through the switch's resistance while `done` is high |
| Comparator | CMP = VDD/2·(1 + tanh((VO − VREF)/1 mV)) |

The `model` bench takes the slope, the chain gain A, the offset, the LSB, the pole, the linear range and the output and switch resistances from the `pnp`, `ota`, `gain` and `dac` benches at the same corner, runs the model in ngspice through OSDI, and compares its sensitivity with the whole transistor circuit's. `model/vr_sensor_model.spice` wraps the model as a subcircuit for your own benches, with the typical corner's parameters as defaults.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Slope at the OTA's emitter current, mV/°C | 1.797 | 1.727 | 1.869 |
| Chain gain A | 709 | 619 | 727 |
| LSB, input-referred, µV | 200.8 | 183.6 | 227.8 |
| Pole, µs | 1.14 | 1.19 | 1.03 |
| Gain stage's output resistance, kΩ | 144 | 155 | 132 |
| Linear range of VO, V | 0.349 to 1.482 | 0.349 to 1.337 | 0.370 to 1.619 |
| Model sensitivity at the pin, V/°C | 1.255 | 1.053 | 1.341 |
| Transistors' sensitivity at the pin, V/°C | 1.244 | 1.036 | 1.300 |

The parameters are those of the `model` runs in the full run above. The bench gives pair 2 the same slope and offset as pair 1, since its sources and switches match pair 1's and the switches carry no DC current, and `doc/records.md` keeps the model's transfer curve, calibration sweep and power-step replay at each corner (`make records`).

### Curves

![Transfer curve](transfer.png)

The transfer curve of the model around the calibrated point at each corner (`make records`, then `make plots`). VOUT is linear from about −0.4 to +0.5 °C around the point at which it was calibrated, and a larger difference needs a new calibration.

![Residual](residual.png)

Pair 1's calibration residual for every mismatch seed at each corner and temperature difference (pair 2's lies within 0.07 °C in the same run), from the whole circuit with every analog block extracted (`cal` bench in the release run above). The dashed line is the limit of the specification, 0.2 °C, and the dash-dotted line the stretch goal of 0.1 °C.

![Power-step replay](replay.png)

The model's replay of the hot block's power steps through the thermal RC, from a calibration at 8.05 mW: the paper's nominal RF step to 6.78 mW, then the largest (6.35 mW) and the smallest (7.15 mW) good drop. `doc/records.md` gives the figures.

![Floorplan](layout_vr_floorplan.png)

The floorplan of the core (`make pictures`): the mux in the middle with the OTA above it, the gain stage above the OTA between the bias and the comparator, and the DAC below the mux. Pair 1's pnps sit 450 µm apart on the mux's horizontal axis with metal1 lines, and pair 2's on its vertical axis, the hot one above the core, with metal5 lines over the blocks.

## Integration

| Cell | Size |
|---|---|
| vr_pnp | 6.7 × 6.7 µm |
| vr_mux | 69.9 × 44.3 µm |
| vr_ota | 103.9 × 110.0 µm |
| vr_gain | 101.8 × 63.6 µm |
| vr_dac | 329.1 × 174.9 µm |
| vr_bias | 59.0 × 33.5 µm |
| vr_comp | 155.7 × 58.8 µm |

vr_cal is routed by the kit's stock OpenROAD flow for sky130hd (`make flow`), with CLK constrained to 10 ns and timed at the slow and fast corners with a 5 % derate. Its output cells stand for the buffers in `design/vr_sensor.spice` between the logic and the analog blocks.

Place each hot pnp as close to its hot device as your rules allow, and keep each reference pnp at least 450 µm from every hot device and every other heat source. Draw each pair's base lines as straight wires of equal length to the OTA's ground point, and let no other current flow in them. The line lengths in `design/vr_sensor.spice` follow the floorplan (pair 1: 188.5 µm of metal1 for each emitter line and 186.6 µm for each base line; pair 2: 205.7 and 196.9 µm of metal5 for its emitter lines and 209.5 and 196.2 µm for its base lines), so change them if your floorplan differs.

## Porting from the reference design

The method and the test modes follow Testing RF Circuits With True Non-Intrusive Built-In Sensors (Sections III to V), whose sensor was designed in a 0.25 µm BiCMOS process at 3.3 V. Each change below was needed to build it in SKY130 at 1.8 V.

| Reference design | Varith | Reason |
|---|---|---|
| npn sensing transistors whose collector currents feed current mirrors | substrate pnp (`pnp_05v5`) as an emitter follower at 4 µA, base on a quiet line, collector on the substrate | SKY130 has no npn, and its only pnp has its collector on the substrate. The emitter voltage falls about 1.8 mV/°C and feeds an MOS differential pair. |
| 3.3 V supply, VREF 2.5 V | 1.8 V supply (1.62 to 1.98 V), VREF 0.9 V | The pnp's collector is ground, and the core devices are 1.8 V devices. VREF sits in the middle of VOUT's linear range. |
| OTA with the mirrors' output impedance as its gain | nfet_01v8_lvt pair with a pfet_01v8_lvt mirror load and a common-source gain stage, chain gain about 700 | With the pnp emitters at 0.6 to 0.8 V, a standard-Vt pair and load would leave the pair 0.2 V of headroom at ss_cold and 1.62 V. One stage can't give the gain at 1.8 V, so a second stage sets the sensitivity. |
| Sensitivity 7 V/°C | about 1.2 V/°C (1.04 to 1.30 over the corners) | The mode RF drop of up to 0.2 °C must stay inside VOUT's linear range of about 0.9 V. |
| Two analog calibration voltages (CALP, CALN) set by the tester, with intervals checked by the tester | an 8-bit current DAC inside the OTA set by an on-chip successive-approximation search against VREF, with a StrongARM comparator, a window flag and a code load | Only VREF and the clock come from the tester, so the calibration runs on chip. A code is also easier to window and to store for mode RF than a voltage. The DAC steers a constant total current between the OTA's drains, so every code moves the output by the same step. |
| Output read directly by the tester | comparator reads an internal node VO, and an lvt transmission gate joins VO to the pin only once `done` is high | The tester's 50 pF on VO would stretch every step of the search well past half a clock period. The lvt devices keep the switch under 4 kΩ at VREF at ss_cold and 1.62 V. |
| Calibration to within the interval of one calibration voltage | a rounding unit that adds half a code step after the search | The search ends up to one code below the balance, so half a step halves the worst residual. |
| | a follower-driven bank for the DAC units' gates and a floor clamp on the OTA's output | A trial that drives VO to its floor would otherwise disturb the units' shared gate node, which carries about 70 pF, for longer than half a clock period. |
| Bias not described | a beta multiplier with its own start-up | The DAC's currents and the tail share one PTAT bias, so the DAC's span in input-referred volts tracks the pair's transconductance over temperature. |
| Bases grounded | each base on its own quiet line to the OTA's ground point, the hot pnp's collector on the hot block's ground | The hot block's 4.47 mA through a shared 0.4 Ω ground would put about 1 °C of error on a local base. |
| Thermal coupling from a heat-transfer solution | a lumped thermal RC in the model (0.12 °C/mW, 15 µs) | Taken from the paper's temperature drop of 0.11 to 0.2 °C for power drops of 0.9 to 1.7 mW at 14 µm and its settling time of about 40 µs at 20 µm (Section IV and V). |

## Status

Every row of the specification is built and met in the run above, at every corner it names, with the residual's stretch goal (0.1 °C) met too. For the noise's stretch goal, the pin figure of the characteristics lies under the stretch's 0.01 °C. The own rows of the project are met as well.

One goal of the plan is not met. A `cal` run that calibrates both pairs at tt takes 78.9 s of CPU against 63.3 s for one pair in the tree before the second pair, the means of three rounds side by side on one machine, where the plan asked for half a run before the second pair came. The CI run with both pairs and the gain self-test in every `cal` run took 1637 s on 8 cores, within its 30 minutes. The goal is listed in `signoff/pending`, with the decision at CLK high for 1 µs at one crossing of the ranges, which is why the clock's range above ends at 0.5 µs.

Six planted faults are caught by the sign-off command:

| Fault | Slip | Caught by |
|---|---|---|
| `startup_never_fires` | vr_bias's start-up shut-off transistor with its gate on VBP, in the schematic and the layout | row `startup` |
| `pnp_base_open` | the pnp's base strap drawn without its contacts | LVS of vr_pnp |
| `dac_sink_short` | vr_dac's reference sink drawn with three nfets in series in place of six | row `dac_span` of the model |
| `window_unsigned` | the window compared as unsigned numbers | row `logic_bench` |
| `mux_pair_crossed` | pair 2's hot switch in vr_mux wired to pair 1's hot emitter, in the schematic and the layout | row `sensitivity2` |
| `gain_source_long` | vr_gain's source resistor RS drawn 20 µm long in place of 8 µm, in the schematic and the layout, which leaves the chain gain at about 0.7 of its own | row `selftest_step` (−0.313 V at ss_cold) |

With `gain_source_long` planted, every row outside the self-test's that the `sense`, `cal`, `model`, `ground`, `pin` and `decision` benches judge still passes at tt, ss_cold and ff_hot with nominal devices, and so does vr_gain's own `gain_stage` (11.9 to 12.1 V/V), except the own row `supply_current` at tt, 45.3 µA against 43. The seeded rows were not run with the fault. That row follows the code rather than the gain, since the fault's code of −6 puts most of the search's trials at VO's ceiling, and with the code held the sensor draws 44.1 µA, as the good part's 44.2 µA.

The coverage of the sensor's own single defects is in `doc/defects.md`, made by `make defects` on 2026-12-24 from the extracted cells at tt. Of 1015 defects, 417 are flagged by mode DC-TS, 28 more by mode DC-TS-CUT, 31 more by the gain self-test and 16 more by the supply current, and 523 are flagged by none and move no figure of the specification outside its limit. No defect that moves a figure outside its limit goes unflagged, and 15 of them (shorts that take the supply power above 350 µW) are flagged by the supply current alone. The crossings of the ranges in `doc/crossings.md` were run on the design before the second pair, and only the `sense` bench has been run at them since.
