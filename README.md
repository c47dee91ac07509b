# Varith

Varith is a calibrated differential temperature sensor for SKY130 at 1.8 V (1.62 to 1.98 V, −20 to 85 °C). One substrate pnp sits a few microns from a hot transistor of the host chip and an identical pnp sits far away. An OTA and a common-source gain stage turn the difference of their emitter voltages into VOUT. Before each test an 8-bit current DAC, set by a successive-approximation search against VREF, trims VOUT back to VREF. A production tester then reads the trim code and VOUT, and a code outside its window or a VOUT that moves too little or too much when the hot block changes its power marks a faulty block. The method follows the DC-TS, DC-TS-CUT and RF test modes of "Testing RF Circuits With True Non-Intrusive Built-In Sensors", Section IV.

```
      hot block                                 VDD
          :                                      |
   xq_hot [vr_pnp] --EH---+             [vr_bias]--VBP, VBN--> OTA, gain stage, DAC
      B --quiet line--+   |
   xq_ref [vr_pnp] --ER---+--[vr_ota]--OUT--[vr_gain]--VOUT--+---------> tester
      B --quiet line--+       |   |                          |
                          DH  |   | OUT       VREF (bench)--[vr_comp]--CMP
                           [vr_dac] <--trim[7:0]--[vr_cal]<---------------+
                                                    ^  code, done, in_window --> tester
                                                   CLK (bench, 100 kHz)
```

## Results

Every figure below comes from the schematic (transistor level, junction areas and estimated wire loads in, no layout yet). They were made by `signoff run signoff/varith.toml` in the CI run of 2026-12-23 (`.ci/run` on a clean clone beside the project), which simulates every bench at the corners tt (1.8 V, 27 °C), ss_cold (1.62 V, −20 °C) and ff_hot (1.98 V, 85 °C), with 8 fixed mismatch seeds where a row asks for them. The noise figure is an estimate from `.noise` with the clock stopped, since ngspice has no periodic noise analysis.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Sensitivity (`sense`) | ≥ 0.5 V/°C | 1.254 | 1.050 | 1.319 | met |
| Noise, 10 Hz to 100 kHz (`sense`) | ≤ 0.02 °C rms | 0.0080 | 0.0081 | 0.0079 | met (stretch 0.01 met) |
| Residual, nominal devices (`cal`) | ≤ 0.2 °C | 0.011 | 0.029 | 0.094 | met |
| Residual, 8 seeds at ΔT = −5, 0, 5 °C (`cal`) | ≤ 0.2 °C | 0.155 | 0.146 | 0.173 | met (stretch 0.1 missed in 23 of 72) |
| Code margin, 8 seeds at ΔT = −5, 0, 5 °C (`cal`) | ≥ 1 code | 89 | 86 | 92 | met |
| Supply power during the search (`cal`) | ≤ 350 µW | 54.4 | | | met |
| DAC smallest step, 8 seeds (`dac`) | > 0 LSB | 0.825 | 0.810 | 0.836 | met |
| Bias start-up after the supply ramp (`startup`) | ≤ 50 µs | 0.0 | 0.002 | 0.0 | met |
| VOUT step for one code up (`sense`, own row) | −0.3 to −0.05 V | −0.187 | −0.141 | −0.220 | met |
| Gain error of a −0.25 °C step (`cal`, own row) | ≤ 10 % | 1.9 | 1.46 | 3.93 | met |
| Hot block ground current (`ground`, own row) | ≤ 0.015 °C | 0.00026 | 0.0003 | 0.00024 | met |
| DAC widest step, 8 seeds (`dac`, own row) | ≤ 1.35 LSB | 1.195 | 1.175 | 1.187 | met |
| Unknown logic outputs after reset (`logic`, Icarus) | 0 | 0 | | | met |

Where a row has seeds, the column gives its worst sample. The bias settles within the 10 µs supply ramp, so its start-up time after the ramp is near zero. At ff_hot one code step is about 0.18 °C, which leaves little margin on the residual and misses the 0.1 °C stretch. The model, the logic bench around it, the logic's flow and the layout are not built yet. Every row and part that is not met or not built yet is listed in `signoff/pending`, which `make test` prints.

## Getting started

You need the sky130A PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and the Icarus co-simulation library `ivlng`, Icarus Verilog, xschem, Tcl 8.6 with tcllib, GNU make, and the sign-off command `signoff`. The project needs `signoff` as a tool; it is installed on the machine, and only a run whose last line reads `SIGNOFF PASS` is signed off. While items stand in `signoff/pending`, the last line reads `SIGNOFF OPEN` or `SIGNOFF FAIL`, and the design is not signed off.

| Command | What it does |
|---|---|
| `make` | Netlists the cells and calibrates the whole sensor once at tt, printing the code, VOUT and the residual on nominal devices (`signoff sim signoff/varith.toml cal --corner tt --samples 0`, about a minute). |
| `make test` | Runs the Tcl and Icarus tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. CI (`.ci/run`) calls it. |
| `signoff sim signoff/varith.toml BENCH --corner CORNER` | Runs one bench at one corner while you work on a block. |

## Cells and benches

| Cell | Ports | Contents |
|---|---|---|
| `vr_pnp` | E B VSS | One `pnp_05v5_W3p40L3p40`, collector on the substrate. |
| `vr_ota` | VDD VSS VBP VBN EH ER DH OUT | 4 µA pfet emitter sources, nfet_01v8_lvt pair, pfet_01v8_lvt mirror with source resistors, 8 µA tail, gain resistor between DH and OUT. |
| `vr_gain` | VDD VSS VBN IN OUT | pfet_01v8_lvt common-source stage with source resistor, resistor load and a VBN sink. |
| `vr_dac` | VDD VSS VBP T0..T7 IA IB | 255 units of about 12 nA (three-device stacks) from a local mirror, binary groups steered to IA or IB. |
| `vr_comp` | VDD VSS CLK INP INN OUT | StrongARM latch with buffered outputs and an SR latch. |
| `vr_bias` | VDD VSS VBP VBN | Beta multiplier with a `res_high_po` resistor and a start-up branch that switches itself off. |
| `vr_cal` | see `rtl/vr_cal.sv` | Search on the offset-binary value u, `code` = u − 128, `load` and the window flag. |

The schematics are in `design/*.sch` and are netlisted into `build/` by the Makefile with the kit's xschemrc. `design/vr_sensor.spice` connects them with the quiet base lines, the kit inverter on the comparator's clock and the kit buffers between the logic and the analog blocks.

| Bench | Kind | Prints |
|---|---|---|
| `cal` | Tcl command | The search with the logic in Icarus through d_cosim, then the held code at ΔT ± 0.025 °C and ΔT − 0.25 °C: `residual_c`, `code_margin`, `code`, `supply_uw`, `drop_error_pct`, `cpu_s`. |
| `sense` | Tcl command | A DC search of the code, then `sens_v_per_c`, `lsb_step_v` and `noise_c_rms` from `.noise`. |
| `ground` | Tcl command | `ground_error_c` for the hot block's ground current in a shared 0.4 Ω. |
| `dac` | deck | `min_step_lsb`, `max_step_lsb` over all 256 codes. |
| `startup` | deck | `settle_us`, against a separately solved conducting operating point. |
| `logic` | Tcl command | `reset_unknowns`, the output bits left unknown by a reset with every input unknown, in Icarus. |
| `pnp`, `ota`, `gain`, `comp` | decks | Block figures for design work and the model. |

Each run of `cal` is one mismatch sample. Its two ngspice runs (the search, then the held code) read the same netlist with the same seed, and the bench refuses the run when the emitter ER or the bias VBN moved between them by more than 20 µV.

## Run times

| Run | CPU time | Wall time |
|---|---|---|
| One `cal` run at tt | 54 s | |
| One `cal` run at ss_cold | 53 s | |
| Whole CI (`.ci/run` on a clean clone, tests and `signoff run`) | 86 min | 13.4 min on 8 cores |

The `cal` times are the `cpu_s` figures that the bench printed in that CI run, with eight runs sharing the machine. By its CPU time, a machine with two cores would need about 45 minutes for the whole CI run; that was not run.

## Documents

- `doc/design_review.rst` keeps the faults found in the plan, their fixes and the runs that cover them.
- `doc/failures.md` keeps each design failure met, with its cause and fix.
