# Varith

Varith is a calibrated differential temperature sensor for SKY130 at 1.8 V (1.62 to 1.98 V, −20 to 85 °C). One substrate pnp sits a few microns from a hot transistor of the host chip and an identical pnp sits far away. An OTA and a common-source gain stage turn the difference of their emitter voltages into an internal node VO. Before each test an 8-bit current DAC, set by a successive-approximation search of VO against VREF, trims the chain back to VREF. When the search ends, `done` rises, a rounding unit in the DAC takes off half a code step, and an output switch joins VO to the pin VOUT. A production tester then reads the trim code and VOUT, and a code outside its window or a VOUT that moves too little or too much when the hot block changes its power marks a faulty block. The method follows the DC-TS, DC-TS-CUT and RF test modes of "Testing RF Circuits With True Non-Intrusive Built-In Sensors", Section IV.

```
      hot block                                 VDD
          :                                      |
   xq_hot [vr_pnp] --EH---+             [vr_bias]--VBP, VBN--> OTA, gain stage, DAC
      B --quiet line--+   |
   xq_ref [vr_pnp] --ER---+--[vr_ota]--OUT--[vr_gain]--VO--switch (EN = done)--VOUT--> tester
      B --quiet line--+       |   |               |               50 pF, 10 MOhm
                          DH  |   | OUT           +--[vr_comp]--CMP   VREF (bench) on INN
                           [vr_dac] <--trim[7:0], R = done--[vr_cal]<--+
                                                    ^  code, done, in_window --> tester
                                                   CLK (bench, 100 kHz)
```

## Results

The figures below were made by `signoff run signoff/varith.toml` in the CI run of 2026-12-23 (`.ci/run` on a clean clone beside the project, on this project's 8-core machine), and a full run just before it gave the same figures. The pnp, the OTA, the gain stage and the DAC are simulated from their extracted layouts (capacitance only). The bias cell and the comparator, which are not drawn, are simulated from their schematics with junction areas and estimated wire loads. Every bench runs at tt (1.8 V, 27 °C), ss_cold (1.62 V, −20 °C) and ff_hot (1.98 V, 85 °C), with 8 fixed mismatch seeds where a row asks for them, and every whole-circuit bench loads the pin with a tester's 50 pF and 10 MΩ. The noise figure is an estimate from `.noise` with the clock stopped, since ngspice has no periodic noise analysis.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Sensitivity (`sense`) | ≥ 0.5 V/°C | 1.244 | 1.036 | 1.300 | met |
| Noise, 10 Hz to 100 kHz (`sense`) | ≤ 0.02 °C rms | 0.0064 | 0.0064 | 0.0064 | met (stretch 0.01 met) |
| Residual, nominal devices (`cal`) | ≤ 0.2 °C | 0.024 | 0.065 | 0.024 | met |
| Residual, 8 seeds at ΔT = −5, 0, 5 °C (`cal`) | ≤ 0.2 °C | 0.069 | 0.063 | 0.074 | met (stretch 0.1 met in all 72) |
| Code margin, 8 seeds at ΔT = −5, 0, 5 °C (`cal`) | ≥ 1 code | 79 | 74 | 81 | met |
| Supply power during the search (`cal`) | ≤ 350 µW | 61.8 | | | met |
| DAC smallest step, 8 seeds (`dac`) | > 0 LSB | 0.764 | 0.754 | 0.777 | met |
| Start-up after the supply ramp (`startup`) | ≤ 50 µs | 14.2 | 20.6 | 9.2 | met |
| VOUT step for one code up (`sense`, own row) | −0.3 to −0.05 V | −0.138 | −0.109 | −0.156 | met |
| Gain error of a −0.25 °C step (`cal`, own row) | ≤ 10 % | 2.02 | 1.67 | 4.01 | met |
| Hot block ground current (`ground`, own row) | ≤ 0.015 °C | 0.00026 | 0.00031 | 0.00024 | met |
| DAC widest step, 8 seeds (`dac`, own row) | ≤ 1.35 LSB | 1.164 | 1.152 | 1.160 | met |
| DAC error after a saturating trial (`recovery`, own row) | ≤ 0.1 step | 0.0059 | 0.0118 | 0.0009 | met |
| Pin settling after `done`, from 0 V (`pin`, own row) | ≤ 50 µs | | 36.6 | | met |
| Unknown logic outputs after reset (`logic`, Icarus) | 0 | 0 | | | met |

Where a row has seeds, the column gives its worst sample. The residual is read at the pin from an operating point of the held code with `done` high. Its worst sample meets the 0.1 °C stretch, which needs the span of about ±25 mV and the rounding unit. The model, the logic bench around it, the logic's flow and the datasheet are not built yet. Every row and part that is not met or not built yet is listed in `signoff/pending`, which `make test` prints.

The comparator's offset over 8 mismatch samples of the `comp` bench (100 kΩ on INP, 0.5 mV steps) has σ = 2.69 mV at ss_cold (−4.75 to +3.75 mV) and σ = 2.72 mV at ff_hot (−5.25 to +3.25 mV), against the 5 mV budget. It was run on the schematic with `signoff sim signoff/varith.toml comp --corner ss_cold --samples 8` and the same at ff_hot.

The blocks were also run at the crossings of the ranges (slow and hot at 1.62 V, fast at both ends, passives against transistors). `doc/crossings.md` keeps the figures and the command.

## Layout

Four cells are drawn by Magic Tcl scripts in `layout/` from the kit's device generators (with a few drawing steps shared in `layout/drawing.tcl`), and each has its own configuration of kind analog that holds one row on the block alone. `signoff run` on each checks DRC in KLayout's and Magic's rules, LVS and the row on the extracted netlist.

| Cell | Size | Matching | Configuration and row |
|---|---|---|---|
| `vr_pnp` | 6.7 × 6.7 µm | the kit's fixed pnp | `signoff/vr_pnp.toml`, emitter slope 1.70 to 1.95 mV/°C |
| `vr_ota` | 103.9 × 110.0 µm | pair, lvt load and emitter sources common-centroid with end dummies | `signoff/vr_ota.toml`, OTA gain 30 to 60 |
| `vr_gain` | 101.8 × 63.6 µm | sinks and load string in rows with end dummies | `signoff/vr_gain.toml`, stage gain 10 to 25 |
| `vr_dac` | 329.1 × 174.9 µm | 256 unit stacks and 17 reference stacks in one common-centroid array, every group mirrored through its centre, inside a dummy frame | `signoff/vr_dac.toml`, unit current 6 to 12 nA |

`layout/vr_floorplan.tcl` places the two pnp cells 450 µm apart on the OTA's axis with straight 1 µm metal1 base and emitter lines, and the gain stage and the DAC beside the OTA. The line lengths in `design/vr_sensor.spice` (171.5 µm for each emitter line, 169.5 µm for each base line) come from it. `make pictures` renders every layout into `doc/layout_*.png`.

The planted layout fault `pnp_base_open` (`tests/faults/pnp_base_open.patch`) drops the contacts of the pnp's base strap, and `signoff run signoff/vr_pnp.toml` reports it caught by LVS.

## Getting started

You need the sky130A PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the Icarus co-simulation library `ivlng`, Icarus Verilog, xschem, Magic, KLayout, Tcl 8.6 with tcllib, GNU make, and the sign-off command `signoff`. The project needs `signoff` as a tool; it is installed on the machine, and only a run whose last line reads `SIGNOFF PASS` is signed off. While items stand in `signoff/pending`, the last line of the sensor's run reads `SIGNOFF OPEN` or `SIGNOFF FAIL`, and the design is not signed off.

| Command | What it does |
|---|---|
| `make` | Netlists and draws the cells and calibrates the whole sensor once at tt, printing the code, VOUT and the residual on nominal devices (`signoff sim signoff/varith.toml cal --corner tt --samples 0`, about two minutes). |
| `make test` | Runs the Tcl and Icarus tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. CI (`.ci/run`) calls it. |
| `signoff sim signoff/varith.toml BENCH --corner CORNER` | Runs one bench at one corner while you work on a block. |
| `make crossings` | Runs each block's shortest bench at the crossings of the ranges (outside CI). |
| `make pictures` | Draws the floorplan and renders the layout pictures. |

## Cells and benches

| Cell | Ports | Contents |
|---|---|---|
| `vr_pnp` | E B VSS | One `pnp_05v5_W3p40L3p40`, collector on the substrate. |
| `vr_ota` | VDD VSS VBP VBN EH ER DH OUT | 4 µA pfet emitter sources, nfet_01v8_lvt pair, pfet_01v8_lvt mirror with source resistors, 8 µA tail, gain resistor between DH and OUT. |
| `vr_gain` | VDD VSS VBN EN IN OUT VOUT | pfet_01v8_lvt common-source stage with source resistor, resistor load, a VBN sink and a floor clamp that holds IN about 0.4 V under VDD while OUT sits at its floor. Its output OUT is the sensor's VO. An lvt transmission gate joins it to the pin VOUT while EN is high. |
| `vr_dac` | VDD VSS VBP T0..T7 R IA IB | 255 units of about 8.7 nA (three-device stacks) in binary groups steered to IA or IB, a rounding unit steered to IA while R is high, and a reference loop of 17 stacks whose lvt follower drives the units' gates. |
| `vr_comp` | VDD VSS CLK INP INN OUT | StrongARM latch with buffered outputs and an SR latch, 5 pF of MIM on each input. |
| `vr_bias` | VDD VSS VBP VBN | Beta multiplier with a `res_high_po` resistor and a start-up branch that switches itself off. |
| `vr_cal` | see `rtl/vr_cal.sv` | Search on the offset-binary value u, `code` = u − 128, `load` and the window flag. |

The schematics are in `design/*.sch` and are netlisted into `build/` by the Makefile with the kit's xschemrc. `design/vr_sensor.spice` connects them with the quiet base lines, the kit inverter on the comparator's clock and the kit buffers between the logic and the analog blocks, one of which takes `done` to the DAC's R and the switch's EN.

| Bench | Kind | Prints |
|---|---|---|
| `cal` | Tcl command | The search with the logic in Icarus through d_cosim, ending 3 µs after `done`, then the held code with `done` high at ΔT, ΔT ± 0.025 °C and ΔT − 0.25 °C: `residual_c`, `code_margin`, `code`, `supply_uw`, `drop_error_pct`, `cpu_s`. |
| `sense` | Tcl command | A DC search of the code on VO with `done` low, then with `done` high `sens_v_per_c`, `lsb_step_v` and `noise_c_rms` from `.noise`. |
| `ground` | Tcl command | `ground_error_c` for the hot block's ground current in a shared 0.4 Ω. |
| `pin` | Tcl command | `pin_settle_us`, the time from `done` until the pin, starting at 0 V, stays within 0.01 °C of its held value. |
| `recovery` | deck | `recovery_step`, the DAC's current error at the decision after a trial that drives VO to its floor, in code steps. |
| `dac` | deck | `min_step_lsb`, `max_step_lsb` over all 256 codes. |
| `startup` | deck | `settle_us`, the latest of the bias current (to 2 %), the DAC's current and the OTA's OUT (each to half a code step), each against a separately solved conducting operating point. |
| `logic` | Tcl command | `reset_unknowns`, the output bits left unknown by a reset with every input unknown, in Icarus. |
| `pnp`, `ota`, `gain`, `comp` | decks | Block figures for design work, the crossings and the model. |

Each run of `cal` is one mismatch sample. Its two ngspice runs (the search, then the held code) read the same netlist with the same seed, and the bench refuses the run when the emitter ER or the bias VBN, averaged over the last trial, moved between them by more than 20 µV.

## Run times

| Run | CPU time |
|---|---|
| One `cal` run at tt, the first circuit (schematic, 5 pF on VOUT) | 69.4 s |
| One `cal` run at tt, this design on its schematic | 51.7 s |
| One `cal` run at tt, this design with the extracted pnp, OTA, gain stage and DAC | 75.3 s |
| One `cal` run at tt or ss_cold inside the CI run (eight sharing) | 68.4 to 69.6 s |
| The whole CI run (`.ci/run` on a clean clone: tests, then `signoff run` on the five configurations) | 1261 s of wall time on 8 cores |

The three single `cal` runs ran side by side on one machine, from a clone of the first circuit and from this tree, and their `cpu_s` figures are compared here. The search now ends 3 µs after `done`, takes steps of at most 0.5 µs and reads a DAC with 887 devices in place of 1068, which brings the schematic run to 0.74 of the first circuit's. The extracted cells add the layout's dummy devices (the DAC's extracted netlist holds 1091 devices) and 2700 wiring capacitors, so the extracted run takes 1.08 times the first circuit's, and the target of half is not met. It is listed in `signoff/pending`. The CI run's time is from the run named above, on this machine. A machine with two cores was not tried, and it would need several times as long.

## Documents

- `doc/design_review.rst` keeps the faults found in the plan and in its changes, their fixes and the runs that cover them.
- `doc/failures.md` keeps each design failure met, with its cause and fix.
- `doc/crossings.md` keeps the figures of the crossings run.
