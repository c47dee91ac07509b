# Varith

Varith is a calibrated differential temperature sensor for SKY130 at 1.8 V (1.62 to 1.98 V, −20 to 85 °C). One substrate pnp sits a few microns from a hot transistor of the host chip and an identical pnp sits far away. A second pair of the same kind serves a second hot block. A mux passes the selected pair's emitters to one OTA, and the OTA and a common-source gain stage turn the difference of the emitter voltages into an internal node VO. Before each test an 8-bit current DAC, set by a successive-approximation search of VO against VREF, trims the chain back to VREF. The comparator decides at the rising edge of a short clock pulse and the logic acts at its falling edge, so each trial settles for 9.5 µs. A power-down pin PD stops every current between tests. When the search ends, `done` rises, a rounding unit in the DAC takes off half a code step, and an output switch joins VO to the pin VOUT. A production tester then reads the trim code and VOUT, and a code outside its window or a VOUT that moves too little or too much when the hot block changes its power marks a faulty block. The method follows the DC-TS, DC-TS-CUT and RF test modes of "Testing RF Circuits With True Non-Intrusive Built-In Sensors", Section IV.

```
      hot block 1                                     VDD
          :                                            |
   xq_hot  [vr_pnp] --EH1--+                   [vr_bias]--VBP, VBN--> mux, OTA, gain stage, DAC
   xq_ref  [vr_pnp] --ER1--+
   xq_hot2 [vr_pnp] --EH2--+--[vr_mux]--EH, ER--[vr_ota]--OUT--[vr_gain]--VO--switch (EN = done)--VOUT--> tester
   xq_ref2 [vr_pnp] --ER2--+     ^ SELECT             |   |            |           50 pF, 10 MOhm
      (bases on quiet lines)     |                 DH |   | OUT        +--[vr_comp]--CMP   VREF (bench) on INN
                                 |                  [vr_dac] <--trim[7:0], R = done--[vr_cal]<--+
                                 +------------------------- msel ----------------------+
                                          CLK (bench, 100 kHz, high 0.5 us), PD, SEL --> vr_cal
```

## Results

The figures below were made by `signoff run signoff/varith.toml --release` on 2026-12-24, on this project's 8-core machine, and the run ended `SIGNOFF PASS`. Every analog block, the pnp, the mux, the OTA, the gain stage, the DAC, the bias and the comparator, is simulated from its extracted layout (capacitance only) in every whole-circuit row: the cells file of each run names every cell as extracted by Magic, and the run names no cell as schematic. Every bench runs at tt (1.8 V, 27 °C), ss_cold (1.62 V, −20 °C) and ff_hot (1.98 V, 85 °C), with 8 fixed mismatch seeds where a row asks for them, and every whole-circuit bench loads the pin with a tester's 50 pF and 10 MΩ. The noise figure is an estimate from `.noise` with the clock stopped, since ngspice has no periodic noise analysis.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Sensitivity (`sense`) | ≥ 0.5 V/°C | 1.244 | 1.035 | 1.286 | met |
| Pin noise over the sensitivity, 10 Hz to 100 kHz (`sense`) | ≤ 0.02 °C rms | 0.0064 | 0.0064 | 0.0064 | met (pin figure under the stretch's 0.01) |
| Residual, nominal devices (`cal`) | ≤ 0.2 °C | 0.024 | 0.065 | 0.025 | met |
| Residual, 8 seeds at ΔT = −5, 0, 5 °C (`cal`) | ≤ 0.2 °C | 0.068 | 0.059 | 0.072 | met (stretch 0.1 met in all 72) |
| Code margin, 8 seeds at ΔT = −5, 0, 5 °C (`cal`) | ≥ 1 code | 72 | 70 | 76 | met |
| Supply power during the search (`cal`) | ≤ 350 µW | 75.9 | | | met |
| DAC smallest step, 8 seeds (`dac`) | > 0 LSB | 0.654 | 0.611 | 0.701 | met |
| Start-up after the supply ramp (`startup`) | ≤ 50 µs | 14.2 | 20.5 | 9.3 | met |
| Phase margin of the DAC's reference loop (`loop`) | ≥ 45° | 63.1 | 65.0 | 61.2 | met |
| Model sensitivity against the transistors' (`model`) | ≤ 10 % | 0.84 | 1.64 | 3.32 | met |
| Failed checks of the logic bench (`logic`, 29 cases) | 0 | 0 | | | met |
| Unknown logic outputs after reset (`logic`, Icarus) | 0 | 0 | | | met |
| Routing and DRC violations of the logic (`flow`) | 0 | 0 | | | met |
| Worst setup slack, slow and fast corners (`flow`) | ≥ 0 ns | 3.132 | | | met |
| Worst hold slack, slow and fast corners (`flow`) | ≥ 0 ns | 0.109 | | | met |
| VOUT step for one code up (`sense`, own row) | −0.3 to −0.05 V | −0.138 | −0.109 | −0.154 | met |
| Gain error of a −0.25 °C step (`cal`, own row) | ≤ 10 % | 2.02 | 1.67 | 4.02 | met |
| Hot block ground current (`ground`, own row) | ≤ 0.015 °C | 0.00026 | 0.00031 | 0.00024 | met |
| DAC widest step, 8 seeds (`dac`, own row) | ≤ 1.35 LSB | 1.273 | 1.287 | 1.236 | met |
| DAC error after a saturating trial (`recovery`, own row) | ≤ 0.1 step | 0.0072 | 0.0135 | 0.0020 | met |
| VO error at the decision after a trial from the floor or the ceiling (`decision`, own row) | ≤ 0.05 step | 0.0037 | 0.0086 | 0.0018 | met |
| The same on slow transistors at 85 °C, 1.62 and 1.98 V (`decision`, own row) | ≤ 0.05 step | | 0.0153, 0.0254 | | met |
| Time from the comparator's decision to the logic's edge (`decision`, own row) | ≥ 100 ns | 500 | 499 | 500 | met |
| Supply current with PD high, the routed logic included (`powerdown`, own rows) | ≤ 0.1 µA at tt, ≤ 2 µA at ff_hot | 0.0075 | | 0.84 | met |
| Wake-up from PD's fall (`wake`, own row) | ≤ 50 µs | 21.1 | 23.5 | 17.1 | met |
| Pin settling after `done`, from 0 V (`pin`, own row) | ≤ 50 µs | | 36.8 | | met |
| Chain gain as the model takes it (`model`, own row) | 400 to 1050 | 708 | 619 | 720 | met |
| DAC half span as the model takes it (`model`, own row) | 20 to 30 mV | 25.6 | 23.4 | 29.0 | met |
| Model code against the transistors' (`model`, own row) | ≤ 3 codes | 0 | 2 | 1 | met |
| Pair 2: sensitivity (`sense`, own row) | ≥ 0.5 V/°C | 1.244 | 1.035 | 1.286 | met |
| Pair 2: pin noise over the sensitivity, 10 Hz to 100 kHz (`sense`, own row) | ≤ 0.02 °C rms | 0.0064 | 0.0064 | 0.0064 | met (pin figure under the stretch's 0.01) |
| Pair 2: residual, nominal devices (`cal`, own row) | ≤ 0.2 °C | 0.025 | 0.065 | 0.026 | met |
| Pair 2: residual, 8 seeds at ΔT = −5, 0, 5 °C (`cal`, own row) | ≤ 0.2 °C | 0.057 | 0.069 | 0.070 | met (stretch 0.1 met in all 72) |
| Pair 2: code margin, 8 seeds at ΔT = −5, 0, 5 °C (`cal`, own row) | ≥ 1 code | 74 | 69 | 78 | met |
| Pair 2: VOUT step for one code up (`sense`, own row) | −0.3 to −0.05 V | −0.138 | −0.109 | −0.154 | met |
| Self-test step, code plus 2 less code minus 2 (`sense`, own rows, both pairs) | −0.80 to −0.35 V | −0.554 | −0.439 | −0.622 | met |
| Self-test step, 8 seeds at ΔT = −5, 0, 5 °C, both pairs (`cal`, own rows) | −0.80 to −0.35 V | −0.518 to −0.611 | −0.383 to −0.493 | −0.584 to −0.666 | met |
| Pair 2: gain error of a −0.25 °C step (`cal`, own row) | ≤ 10 % | 2.02 | 1.67 | 4.02 | met |
| Pair 2: hot block ground current (`ground`, own row) | ≤ 0.015 °C | 0.00026 | 0.00031 | 0.00024 | met |
| Pair 2: model sensitivity against the transistors' (`model`, own row) | ≤ 10 % | 0.85 | 1.65 | 3.34 | met |
| The other pair's hot pnp 10 °C warmer (`sense`, own row, worse pair) | ≤ 0.01 °C | 3.7e-9 | 2.2e-9 | 1.0e-8 | met |
| Supply current during the search, the unselected pair biased (`cal`, own row) | ≤ 43 µA | 42.18 | | | met |
| Pin after a `load` of pair 2's code with MSEL while pair 1's was held (`pin`, own row) | ≤ 50 µs | | 0 | | met |

Where a row has seeds, the column gives its worst sample. The residual is read at the pin from an operating point of the held code with `done` high. The logic and flow rows run once, since no process corner of the analog kit bears on them. The flow times its own slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) corners with a 5 % derate. Every row and part that is not met is listed in `signoff/pending`, which `make test` prints. Two items stand there: the CPU time of one `cal` run (see Run times), and the decision with CLK high for 1 µs at one crossing of the ranges (see below). The `powerdown` bench simulates the routed vr_cal, extracted from its layout by Magic, on the sensor's supply: the logic takes 0.0022 µA at tt and 0.029 µA at ff_hot of the figures above.

The comparator's offset over 8 mismatch samples, from its extracted layout with 5 pF on each input and 100 kΩ on INP in 0.5 mV steps (row `comp_offset` of `signoff run signoff/vr_comp.toml` in the CI run of 2026-12-23), lies from −2.25 to +2.25 mV at tt (σ = 1.93 mV), −2.75 to +1.75 mV at ss_cold (σ = 1.71 mV) and −2.25 to +2.25 mV at ff_hot (σ = 1.62 mV), against the plan's 5 mV σ budget. The same CI run of `signoff run signoff/vr_bias.toml` gave the bias's reference current, from its extracted layout, as 0.985, 0.740 and 1.327 µA at tt, ss_cold and ff_hot, within 0.70 to 1.35 µA.

Before the second pair, the extracted blocks were also run at six crossings of the ranges (slow and hot at both supplies, fast and hot at 1.62 V, fast and cold at 1.98 V, passives against transistors) by `make crossings` on 2026-12-23, with the `decision`, `loop`, `wake` and `powerdown` benches, and `decision` with CLK high for 0.2 and 1 µs there and at the three corners. Every figure with a limit meets it except one: with CLK high for 1 µs at ff, 1.98 V, 85 °C with high resistors and capacitors, VO is 0.057 steps from its settled value at the decision after a ceiling trial (0.0415 with 0.5 µs). The datasheet therefore gives CLK high for 0.2 to 0.5 µs. `doc/crossings.md` keeps the figures and the commands. They were not run again with vr_mux and the second pair, and `make crossings` now also runs the `mux` bench there. The model's transfer curve, a calibration sweep over offsets and temperature differences, and the replay of the hot block's power steps at each corner are in `doc/records.md` (`make records`). `doc/datasheet.md` is the user guide for integrating the sensor.

Single-defect coverage (`make defects`, extracted cells at tt, 2026-12-24, `doc/defects.md`): of 1015 defects, 476 are flagged by the three test modes (417 by DC-TS, 28 more by DC-TS-CUT, 31 more by the gain self-test) and 16 more by the supply current, 523 move no figure of the specification outside its limit, and no harmful defect goes unflagged, though 15 supply-power shorts are flagged by the supply current alone.

Six planted faults are `[[fault]]` entries, and the sign-off command reports each caught: `startup_never_fires` (vr_bias's start-up shut-off on the wrong node, row `startup`), `dac_sink_short` (the DAC's reference sink with three of its six series devices, row `dac_span`), `window_unsigned` (the window compared unsigned, row `logic_bench`), `mux_pair_crossed` (pair 2's hot switch on pair 1's hot emitter, row `sensitivity2`, which reads 0 V/°C at tt), `gain_source_long` (vr_gain's source resistor 20 µm long in place of 8 µm, row `selftest_step`, which reads −0.313 V at ss_cold; of the other rows only the own `supply_current` also moves, see `doc/datasheet.md`) in `signoff/varith.toml`, and `pnp_base_open` (the pnp's base strap without contacts, LVS) in `signoff/vr_pnp.toml`.

### Release

The table above is the run with `--release` on 2026-12-24, in the clean clone of this tree that the CI run had just passed in (commit "Read the self-test's seeded rows at the code of every cal run"), which ran alone on the machine in 1438 s of wall time and 9704 s of CPU. It refused nothing: every row of the configuration is met, its five planted faults are caught (`window_unsigned` by 33 failed checks, `dac_sink_short` by a half span of 47.5 to 53.0 mV, `startup_never_fires` by 70 µs at every corner, `mux_pair_crossed` by 0 V/°C on pair 2 at every corner, `gain_source_long` by a self-test step of −0.313 V at ss_cold), and no item of the configuration stands open. The three items in `signoff/pending` are a goal of the plan (the CPU time of a `cal` run), a case at a crossing of the ranges outside the datasheet's clock range, and the plan's supply budget, which the own row holds at the nominal code only, so the sign-off command does not judge them, and they stay listed as unmet.

## Layout

Every analog cell is drawn by a Magic Tcl script in `layout/` from the kit's device generators (with a few drawing steps shared in `layout/drawing.tcl`), and each has its own configuration of kind analog that holds one row on the block alone. `signoff run` on each checks DRC in KLayout's and Magic's rules, LVS and the row on the extracted netlist.

| Cell | Size | Matching | Configuration and row |
|---|---|---|---|
| `vr_pnp` | 6.7 × 6.7 µm | the kit's fixed pnp | `signoff/vr_pnp.toml`, emitter slope 1.70 to 1.95 mV/°C |
| `vr_mux` | 69.9 × 44.3 µm | the 16 emitter sources in two common-centroid rows with end dummies (every group's centroid at the array's centre), the four transmission gates beside them | `signoff/vr_mux.toml`, switch resistance at most 2 kΩ from 0.5 to 0.9 V |
| `vr_ota` | 103.9 × 110.0 µm | pair and lvt load common-centroid with end dummies | `signoff/vr_ota.toml`, OTA gain 30 to 60 |
| `vr_gain` | 101.8 × 63.6 µm | sinks and load string in rows with end dummies | `signoff/vr_gain.toml`, stage gain 10 to 25 |
| `vr_dac` | 329.1 × 174.9 µm | 256 unit stacks and 17 reference stacks in one common-centroid array, every group mirrored through its centre, inside a dummy frame | `signoff/vr_dac.toml`, unit current 6 to 12 nA |
| `vr_bias` | 59.0 × 33.5 µm | NMOS pair of ratio 4 in one common-centroid row with end dummies (D M2A M2B M1 M2C M2D D), mirror pair with end dummies, the resistor as one serpentine of four segments | `signoff/vr_bias.toml`, reference current 0.70 to 1.35 µA |
| `vr_comp` | 155.7 × 58.8 µm | input pair in eight quarters (ABBABAAB) with end dummies, the latch drawn mirror-symmetric about its axis, the two 5 pF MIM groups side by side under one guard ring | `signoff/vr_comp.toml`, offset within ±15 mV over 8 seeds at three corners |

`layout/vr_floorplan.tcl` places the mux in the middle of the core with the OTA above it, the gain stage above the OTA with the bias on its left and the comparator on its right, and the DAC below the mux. Pair 1's pnps sit 450 µm apart on the mux's horizontal axis with straight 1 µm metal1 base and emitter lines. Pair 2's pnps sit 450 µm apart on its vertical axis, the hot one above the core and the reference below it, with 1.6 µm metal5 lines that run over the blocks. The line lengths in `design/vr_sensor.spice` come from it: 188.5 µm for pair 1's emitter lines and 186.6 µm for its base lines, and 205.7 and 196.9 µm for pair 2's emitter lines and 209.5 and 196.2 µm for its base lines. `make pictures` renders every layout into `doc/layout_*.png`.

The planted faults `startup_never_fires`, `dac_sink_short` and `mux_pair_crossed` change the schematic and the layout alike. The planted layout fault `pnp_base_open` (`tests/faults/pnp_base_open.patch`) drops the contacts of the pnp's base strap, and `signoff run signoff/vr_pnp.toml` reports it caught by LVS.

## Getting started

You need the sky130A PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, OSDI and the Icarus co-simulation library `ivlng`, Icarus Verilog, OpenVAF, xschem, Magic, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) with OpenROAD and Yosys, Tcl 8.6 with tcllib, GNU make, GNU time, and the sign-off command `signoff`. `make plots` also needs gnuplot (Debian's `gnuplot-nox`), which CI does not use. The project needs `signoff` as a tool; it is installed on the machine, and only a run whose last line reads `SIGNOFF PASS` is signed off. While items stand in `signoff/pending`, the last line of the sensor's run reads `SIGNOFF OPEN` or `SIGNOFF FAIL`, and the design is not signed off.

| Command | What it does |
|---|---|
| `make` | Netlists and draws the cells and calibrates the whole sensor once at tt, printing the code, VOUT and the residual on nominal devices (`signoff sim signoff/varith.toml cal --corner tt --samples 0`, about two minutes). |
| `make test` | Runs the Tcl and Icarus tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. CI (`.ci/run`) calls it. |
| `signoff sim signoff/varith.toml BENCH --corner CORNER` | Runs one bench at one corner while you work on a block. |
| `make crossings` | Runs each block's shortest bench, and the `decision`, `loop`, `wake` and `powerdown` benches, at the crossings of the ranges, then `decision` with CLK high for 0.2 and 1 µs (outside CI). |
| `make records` | Runs the `model` bench at tt, ss_cold and ff_hot, then the model's transfer curve, calibration sweep and power-step replay, and writes `doc/records.md` (outside CI, about 3 minutes). |
| `make plots` | Draws the datasheet's curves in `doc/` from the records and the last `signoff run` of the sensor. |
| `make flow` | Routes the calibration logic through the stock OpenROAD flow into `build/flow`. `make test` routes it there too and extracts the routed layout with Magic into `build/layout/vr_cal.spice` for the `powerdown` bench. |
| `make defects` | Puts one single defect at a time into the extracted cells at tt, eight runs at a time, judges each by the tester's modes and the specification's limits, and writes `doc/defects.md` (outside CI, about two hours on 8 cores). |
| `make unitspread` | Simulates 300 mismatch samples of one DAC unit's current, as a stack of three devices and as one device of the same gate area, and prints each one's spread (outside CI). |
| `make pictures` | Draws the floorplan and renders the layout pictures. |

## Cells and benches

| Cell | Ports | Contents |
|---|---|---|
| `vr_pnp` | E B VSS | One `pnp_05v5_W3p40L3p40`, collector on the substrate. |
| `vr_mux` | VDD VSS VBP SEL EH1 ER1 EH2 ER2 EH ER | Four 4 µA pfet emitter sources, one on each pnp emitter, and four lvt transmission gates (nfet W=6, pfet W=12, L=0.35) that join EH1 and ER1 to the OTA's inputs EH and ER while SEL is low, and EH2 and ER2 while it is high. SEL's complement is made inside. The unselected pair keeps its current. |
| `vr_ota` | VDD VSS VBN EH ER DH OUT | nfet_01v8_lvt pair, pfet_01v8_lvt mirror with source resistors, 8 µA tail, gain resistor between DH and OUT. |
| `vr_gain` | VDD VSS VBN EN IN OUT VOUT | pfet_01v8_lvt common-source stage with source resistor, resistor load, a VBN sink a floor clamp that holds IN about 0.4 V under VDD while OUT sits at its floor, and a ceiling clamp, an lvt nfet follower from VDD to IN with its gate on OUT, that holds IN about 0.65 V under OUT while OUT sits at its ceiling. Its output OUT is the sensor's VO. An lvt transmission gate joins it to the pin VOUT while EN is high. |
| `vr_dac` | VDD VSS VBP PD T0..T7 R IA IB | 255 units of about 8.7 nA (three-device stacks) in binary groups steered to IA or IB, a rounding unit steered to IA while R is high, and a reference loop of 17 stacks whose lvt follower drives the units' gates. PD takes the unit gates and IA to VDD, the loop's reference node to VSS, and opens the rounding unit's switch to VSS. |
| `vr_comp` | VDD VSS CLK INP INN OUT | StrongARM latch with buffered outputs and an SR latch, 5 pF of MIM on each input. |
| `vr_bias` | VDD VSS PD VBP VBN | Beta multiplier with a `res_high_po` resistor and a start-up branch that switches itself off. PD opens the start-up branch's supply, holds START low and pulls VBP to VDD and VBN to VSS. |
| `vr_cal` | see `rtl/vr_cal.sv` | Search on the offset-binary value u, `code` = u − 128, `load` and the window flag. `pd` holds it in reset, and it ignores `start` and `load` for six clock periods after `pd` falls. The register `msel` takes the pin SEL on the edge that takes an accepted `start` or `load`, and selects the pair. |

The schematics are in `design/*.sch` and are netlisted into `build/` by the Makefile with the kit's xschemrc. `design/vr_sensor.spice` connects them with the quiet base lines of both pairs, the kit gate that holds the comparator's clock low while PD is high, the kit nor2 that makes the logic's clock LCLK from CLK and stops it while PD is high, and the kit buffers between the logic and the analog blocks, one of which takes `done` to the DAC's R and the switch's EN and another `msel` to the mux.

| Bench | Kind | Prints |
|---|---|---|
| `cal` | Tcl command | One transient with the logic in Icarus through d_cosim: pair 1 searched from the first `start`, SEL raised while its code is held, and pair 2 searched from a second `start`, both hot pnps at ΔT, ending 2.5 µs after pair 2's `done`. Then each pair's held code with `done` high at ΔT, ΔT ± 0.025 °C and ΔT − 0.25 °C, and the gain self-test's loads at ΔT: `residual_c`, `code_margin`, `code`, `drop_error_pct`, `selftest_step_v`, the same for pair 2 with the suffix 2 (`residual2_c` and so on), `supply_uw` and `supply_ua` over pair 1's search, `cpu_s`. |
| `sense` | Tcl command | For each pair, a DC search of the code on VO with `done` low, then with `done` high `sens_v_per_c`, `lsb_step_v`, the supply current `idd_ua`, the gain self-test's `selftest_step_v` (VOUT with the code plus 2 loaded less VOUT with the code minus 2) and `noise_c_rms` from `.noise` (pair 2 with the suffix 2), and `isolation_c`, the larger VOUT shift over the sensitivity when the other pair's hot pnp warms by 10 °C. |
| `ground` | Tcl command | `ground_error_c` and `ground2_error_c` for each hot block's ground current in a shared 0.4 Ω. |
| `pin` | Tcl command | `pin_settle_us`, the time from `done` until the pin, starting at 0 V, stays within 0.01 °C of its held value, and `pin_swap_us`, the time until the pin is within 0.01 °C of pair 2's held value after pair 2's code is loaded with MSEL while pair 1's code was held. |
| `recovery` | deck | `recovery_step`, the DAC's current error at the decision after a trial that drives VO to its floor, in code steps. |
| `dac` | deck | `min_step_lsb`, `max_step_lsb` over all 256 codes. |
| `startup` | deck | `settle_us`, the latest of the bias current (to 2 %), the DAC's current and the OTA's OUT (each to half a code step), each against a separately solved conducting operating point. |
| `wake` | deck | `settle_us` as `startup` times it, from PD's fall at 20 µs with the supply steady. |
| `powerdown` | Tcl command | `pd_current_ua`, the whole sensor's supply current with PD high and the clock running, averaged from 20 to 40 µs of a transient, and `pd_logic_ua`, the share of the routed vr_cal. The logic is its routed layout extracted by Magic, instanced by port name from its `.subckt` line (`lib/portmap.tcl`), and the bench refuses a run whose logic does not read trim 128 and `done` low. |
| `decision` | Tcl command | A DC search of the trim just above VREF, then a transient with a trial from the floor and one from the ceiling, each followed by a trial within one step of VREF and the clocked comparator's decision on it: `decision_error_step`, VO's distance from its settled value at the decision in code steps, and `logic_margin_ns`, the time from CMP's change to the logic's clock edge. The parameter `clk_high_us` sets CLK's high time (0.5 µs when unset). |
| `loop` | Tcl command | The DAC's reference loop broken at its follower's gate in a copy of the netlist (1 GH to the DC point, 1 F to a unit AC source), with the closed loop's operating point checked: `phase_margin_deg`, `unity_gain_hz`, `gain_margin_db`. |
| `model` | Tcl command | Runs the `pnp`, `ota`, `gain` and `dac` decks at the corner, turns their figures into the model's parameters (`lib/modelparams.tcl`), compiles `model/vr_sensor.va` with OpenVAF and runs it through OSDI, then calibrates the transistors on each pair: `sens_error_pct` and `sens2_error_pct`, the model's own figures (`chain_gain`, `dac_span_mv`, `code_error_codes` and more) and a replay of the paper's power steps. |
| `logic` | Tcl command | `reset_unknowns` and the select checks from the Icarus reset test, then 29 cases in ngspice with vr_cal through d_cosim and the two-pair model through OSDI (a sweep of ΔT and offsets, both ends, both window edges, a load, a start during a search and after a load, a reset mid-search, an unknown comparator input, PD in the middle of a search, a start at the first edge after PD falls, PD falling while CLK is low and while it is high with the logic clocked through the kit nor2 as in the sensor, and SEL flipped mid-search, while `done` is high, on a `load`, with `start` and `load` together and around PD): `failures`, each check against the code, flag and pair that the model's parameters predict. |
| `flow` | Tcl command | `flow/run.tcl` through the stock ORFS flow for sky130hd, stopping before `make lvs`, then `lib/flowreport.tcl` on its reports: `violations`, `setup_slack_ns`, `hold_slack_ns`. The tools get a private temporary folder under /tmp, and each stage runs under a time-out. |
| `bias_current`, `comp_offset`, `mux` | decks | The rows of vr_bias's, vr_comp's and vr_mux's own configurations. |
| `pnp`, `ota`, `gain`, `comp` | decks | Block figures for design work, the crossings and the model. The `ota`, `gain` and `dac` decks take their bias from vr_bias, as in the sensor. |

Each run of `cal` is one mismatch sample. Its two ngspice runs (the search, then the held codes) read the same netlist with the same seed, and the bench refuses the run when either reference emitter or the bias VBN, averaged over pair 1's last trial, moved between them by more than 20 µV. The OTA's inputs are not compared, because the search transient leaves them up to about 0.1 mV off in common mode. The whole-circuit decks other than `sense` and `loop`, and the `startup`, `wake` and `recovery` decks, are solved with KLU, which took 0.63 times the default solver's CPU on the search deck with the same figures. `sense` and `loop` keep the default solver, because KLU breaks `.noise`, and so does the `dac` deck, because with KLU the planted DAC fault's operating point was not found.

## Run times

| Run | CPU time |
|---|---|
| One `cal` run at tt, one pair, the tree before the ceiling clamp (commit "Give the reset testbench one task for a start pulse in place of five copies") | 65.3 s (59.6 to 71.4) |
| One `cal` run at tt, one pair, the tree before the second pair (commit "Write the unit spread deck with sensorbench::write in place of its own copy") | 63.3 s (57.6 to 68.0) |
| One `cal` run at tt, both pairs, this design | 78.9 s (72.8 to 82.0) |
| The 75 `cal` runs inside the release run (eight sharing) | 62.2 to 100.1 s |
| One `model` run inside the release run (eight sharing) | 55.5 s at tt, 79.9 s at ss_cold, 60.0 s at ff_hot |
| One `flow` run inside the release run (`NUM_CORES` 2) | 94.9 s |
| The release run, `signoff run signoff/varith.toml --release`, on 8 cores | 1438 s of wall time, 9704 s of CPU (1262 s and 9004 s before the self-test) |
| `make defects`, 1015 single defects at tt (eight sharing) | 111 minutes of wall time on 8 cores |
| The whole CI run (`.ci/run` on a clean clone: tests beside the flow and the routed logic's extraction, then `signoff run` on the eight configurations) | 1637 s of wall time on 8 cores |

The `cal`, `model` and `flow` times are the `cpu_s` figures that each prints, from the kernel's counters for the bench and the simulations it waited for. The first three rows are the means of three rounds on 2026-12-24, each round running one `cal` at tt from each of the three trees side by side on this machine with nothing else running; the range is over the rounds. Rounds of two trees side by side on 2026-12-23 gave 84.5 s for the first tree, so only runs of one round compare. A run that calibrates both pairs takes 1.25 times the one-pair run of the tree before, 0.62 times per pair. Its search runs 178 µs against 88 µs, and KLU solves it in 0.63 times the default solver's CPU. The plan's goal of half a `cal` run is not met and stays in `signoff/pending`, with the analysis in the design review (rows 30, 39 and S2). The kit's models that the sign-off runs load stop at L = 20.2 µm, so the DAC unit of one L=60 device in place of a stack of three L=20 can't be simulated, and one W=1.26 L=20 device of the same gate area has 1.92 times the stack's current spread (`make unitspread`, 300 samples at tt), which the widest-step row can't take.

The release run's CPU is the user and system time of the `signoff` process and its children. The CI run's time is from `.ci/run` on a clean clone of this tree on 2026-12-24 (before the last README and datasheet edits), at a 31-character folder path with an empty HOME, on this machine with nothing else running; it ended with all eight configurations at SIGNOFF PASS, the five planted faults of the sensor caught, and 241 tests passed. The run before it, with the seeded self-test rows in a bench of their own, took about 36 minutes. `make test` runs the tests beside the flow, which saves about two minutes. A machine with two cores was not tried, and it would need several times as long.

## Documents

- `doc/design_review.rst` keeps the faults found in the plan and in its changes, their fixes and the runs that cover them.
- `doc/failures.md` keeps each design failure met, with its cause and fix.
- `doc/crossings.md` keeps the figures of the crossings run.
- `doc/defects.md` keeps the single-defect campaign's record, and is written by `make defects`.
- `doc/records.md` keeps the model's records over corners, and is written by `make records`.
- `doc/datasheet.md` is the user guide, with its curves drawn by `doc/plots.tcl`.
