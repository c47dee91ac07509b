# Crossings of the ranges

The corners of the specification pair slow transistors with the cold end at 1.62 V and fast transistors with the hot end at 1.98 V. The ranges allow other pairings, and each block's shortest bench, with the `decision`, `loop`, `wake` and `powerdown` benches, was run once at six of them, on nominal devices. Every analog block is simulated from its extracted layout, as in the sign-off run, and the `powerdown` bench includes the routed logic extracted by Magic. The corners are defined in `signoff/crossings/crossings.toml`, apart from the locked corners.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 85 °C | typical |
| ss_hot_high | ss | 1.98 V | 85 °C | typical |
| ff_hot_low | ff | 1.62 V | 85 °C | typical |
| ff_cold_high | ff | 1.98 V | −20 °C | typical |
| ss_cold_rlow | ss | 1.62 V | −20 °C | low |
| ff_hot_rhigh | ff | 1.98 V | 85 °C | high |

The figures below were made by `make crossings` on 2026-12-23, with the gain stage's ceiling clamp and the logic's clock gated by PD. Its first command is `signoff sim signoff/crossings/crossings.toml pnp ota gain comp dac startup sense recovery decision loop wake powerdown --corner ss_hot_low,ss_hot_high,ff_hot_low,ff_cold_high,ss_cold_rlow,ff_hot_rhigh --samples 0`, and the next two run `decision` with CLK high for 0.2 and 1 µs at the crossings and at the three corners of the specification.

## Results

| Figure | Limit | ss_hot_low | ss_hot_high | ff_hot_low | ff_cold_high | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|---|
| pnp slope (`pnp`), mV/°C | 1.70 to 1.95 (plan) | 1.881 | 1.881 | 1.880 | 1.712 | 1.729 | 1.867 |
| OTA gain (`ota`) | 30 to 60 (plan) | 40.8 | 42.4 | 39.1 | 41.0 | 37.4 | 40.3 |
| Tail VDS (`ota`), V | ≥ 0.15 (plan) | 0.157 | 0.159 | 0.193 | 0.298 | 0.254 | 0.201 |
| Chain gain (`ota`) | 400 to 1050 (plan) | 717 | 766 | 677 | 706 | 636 | 714 |
| Chain settling after a step (`ota`), µs | < 9 (a trial with a 1 µs pulse) | 5.46 | 5.56 | 5.50 | 5.28 | 4.30 | 6.28 |
| Gain stage gain (`gain`) | 10 to 25 (plan) | 17.6 | 18.1 | 17.3 | 17.2 | 17.0 | 17.7 |
| Gain stage linear range (`gain`), V | 0.4 to 1.3 (plan) | 0.345 to 1.277 | 0.357 to 1.630 | 0.350 to 1.273 | 0.376 to 1.685 | 0.364 to 1.329 | 0.356 to 1.631 |
| Output switch, largest resistance (`gain`), kΩ | ≤ 20 | 2.38 | 1.41 | 1.44 | 0.88 | 3.73 | 0.90 |
| Pin settling after a 0.3 V step (`gain`), µs | ≤ 50 | 37.6 | 38.0 | 38.5 | 36.5 | 30.7 | 43.8 |
| IN with VO at its ceiling (`gain`), V |  | 0.930 | 1.252 | 1.044 | 1.305 | 0.853 | 1.375 |
| Comparator offset, nominal (`comp`), mV | 5 (σ budget) | 0.75 | −0.75 | 0.75 | 0.25 | 0.75 | −0.25 |
| Comparator delay (`comp`), ns |  | 1.91 | 1.60 | 1.44 | 1.08 | 2.14 | 1.15 |
| DAC smallest step (`dac`), LSB | > 0 | 0.990 | 0.994 | 0.995 | 0.997 | 0.980 | 0.996 |
| DAC widest step (`dac`), LSB | ≤ 1.35 | 1.001 | 1.001 | 1.001 | 1.001 | 1.001 | 1.001 |
| DAC unit (`dac`), nA |  | 9.60 | 10.00 | 9.21 | 7.86 | 9.03 | 8.44 |
| Start-up after the ramp (`startup`), µs | ≤ 50 | 14.5 | 12.4 | 13.7 | 14.1 | 14.2 | 13.4 |
| Wake-up after PD falls (`wake`), µs | ≤ 50 | 20.9 | 21.0 | 20.7 | 21.7 | 20.9 | 20.0 |
| Sensitivity (`sense`), V/°C | ≥ 0.5 | 1.310 | 1.389 | 1.209 | 1.184 | 1.074 | 1.230 |
| Output step for one code (`sense`), V | −0.3 to −0.05 | −0.158 | −0.169 | −0.142 | −0.125 | −0.115 | −0.145 |
| Noise, 10 Hz to 100 kHz (`sense`), °C rms | ≤ 0.02 | 0.0057 | 0.0056 | 0.0067 | 0.0073 | 0.0060 | 0.0068 |
| DAC error after a saturating trial (`recovery`), steps | ≤ 0.1 | 0.0050 | 0.0059 | 0.0052 | 0.0076 | 0.0007 | 0.0128 |
| Decision error, CLK high 0.5 µs (`decision`), steps | ≤ 0.05 | 0.0039 | 0.0066 | 0.0081 | 0.0037 | 0.0013 | 0.0415 |
| Decision to logic edge, CLK high 0.5 µs (`decision`), ns | ≥ 100 | 499.1 | 499.8 | 499.9 | 500.3 | 499.2 | 500.1 |
| Reference loop phase margin (`loop`), ° | ≥ 45 | 64.5 | 64.2 | 64.2 | 61.6 | 60.1 | 66.3 |
| Reference loop gain margin (`loop`), dB |  | 16.1 | 15.8 | 16.2 | 15.3 | 14.4 | 16.9 |
| Supply current with PD high (`powerdown`), µA | ≤ 0.1 at tt, ≤ 2 at ff_hot | 0.0172 | 0.0253 | 0.5732 | 0.0079 | 0.0021 | 0.8342 |
| Routed logic share with PD high (`powerdown`), µA |  | 0.0020 | 0.0037 | 0.0176 | 0.0037 | 0.0015 | 0.0288 |

The limits marked "plan" are budgets of the design plan, not rows of the specification. The chain's settling after a step is now compared with a trial of 9.0 to 9.8 µs, since the logic sets each trial at CLK's fall and the comparator decides at the next rise.

Every block works at every crossing, and every figure with a limit of the specification or an own row meets it with CLK high for 0.5 µs. The comparator's nominal offset is within one 0.5 mV step of its bench, so it only shows that the decision is not shifted. The comparator's offset over mismatch is in the README.

Two figures are close to the plan's budgets without a limit of the specification behind them. The tail's VDS is 0.157 V at ss_hot_low, just over the 0.15 V that keeps it saturated, and the gain stage's linear range ends at 1.277 V there and 1.273 V at ff_hot_low, 23 to 27 mV short of the 1.3 V in the plan. The calibration only needs VO near VREF (0.9 V), and the sensitivity is measured at ±0.025 °C around it, so neither is a row.

## Clock pulse width

`decision` with CLK high for 0.2, 0.5 and 1 µs of its 10 µs period gives the error of VO at the decision, in code steps, after a trial from the floor or the ceiling (the worse of the two), and the time from the decision reaching CMP to the logic's edge.

| Corner | 0.2 µs, steps | 1 µs, steps | 0.2 µs margin, ns | 1 µs margin, ns |
|---|---|---|---|---|
| tt | 0.0024 | 0.0062 | 200.0 | 1000.0 |
| ss_cold | 0.0064 | 0.0124 | 199.1 | 999.1 |
| ff_hot | 0.0013 | 0.0032 | 200.2 | 1000.2 |
| ss, 85 °C, 1.62 V, high resistors and capacitors | 0.0123 | 0.0211 | 199.2 | 999.2 |
| ss, 85 °C, 1.98 V, high resistors and capacitors | 0.0205 | 0.0350 | 199.8 | 999.8 |
| ss_hot_low | 0.0029 | 0.0062 | 199.1 | 999.1 |
| ss_hot_high | 0.0050 | 0.0105 | 199.8 | 999.8 |
| ff_hot_low | 0.0063 | 0.0124 | 199.9 | 999.9 |
| ff_cold_high | 0.0025 | 0.0068 | 200.3 | 1000.3 |
| ss_cold_rlow | 0.0009 | 0.0027 | 199.2 | 999.2 |
| ff_hot_rhigh | 0.0341 | **0.0573** | 200.1 | 1000.1 |

The rows at 85 °C on slow transistors are the points of the own row `decision_error_slow_hot`, whose corner keeps the high resistors and capacitors of ss_cold.

One case misses: with CLK high for 1 µs at ff_hot_rhigh, VO is 0.057 steps from its settled value at the decision after a trial from the ceiling, over the 0.05 steps of the `decision_error` row. High resistors and capacitors slow VO's own pole, and a longer pulse shortens the trial to 9.0 µs. With CLK high for 0.5 µs the same crossing gives 0.0415 steps. The datasheet therefore gives CLK high for 0.2 to 0.5 µs, the range that holds at every corner and crossing here, and the miss is listed in `signoff/pending`.
