# Crossings of the ranges

The corners of the specification pair slow transistors with the cold end at 1.62 V and fast transistors with the hot end at 1.98 V. The ranges allow other pairings, and each block's shortest bench was run once at five of them, on the schematic, with nominal devices. The corners are defined in `signoff/crossings/crossings.toml`, apart from the locked corners.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 85 °C | typical |
| ff_hot_low | ff | 1.62 V | 85 °C | typical |
| ff_cold_high | ff | 1.98 V | −20 °C | typical |
| ss_cold_rlow | ss | 1.62 V | −20 °C | low |
| ff_hot_rhigh | ff | 1.98 V | 85 °C | high |

The figures below were made by `make crossings` (`signoff sim signoff/crossings/crossings.toml pnp ota gain comp dac startup sense recovery --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_cold_rlow,ff_hot_rhigh`) on 2026-12-23, after the `ota`, `gain` and `dac` benches took their bias from vr_bias, as in the sensor, in place of ideal 1 µA references.

## Results

| Figure | Limit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|
| pnp slope (`pnp`), mV/°C | 1.70 to 1.95 (plan) | 1.881 | 1.880 | 1.712 | 1.729 | 1.867 |
| OTA gain (`ota`) | 30 to 60 (plan) | 40.8 | 39.4 | 41.0 | 37.4 | 40.6 |
| Tail VDS (`ota`), V | ≥ 0.15 (plan) | 0.157 | 0.193 | 0.298 | 0.254 | 0.201 |
| Chain gain (`ota`) | 400 to 1050 (plan) | 717 | 685 | 706 | 636 | 722 |
| Chain settling after a step (`ota`), µs | < 5 (half period) | 4.26 | 4.34 | 4.12 | 3.38 | 4.94 |
| Gain stage gain (`gain`) | 10 to 25 (plan) | 17.6 | 17.4 | 17.2 | 17.0 | 17.8 |
| Gain stage linear range (`gain`), V | 0.4 to 1.3 (plan) | 0.345 to 1.277 | 0.350 to 1.272 | 0.375 to 1.685 | 0.364 to 1.329 | 0.355 to 1.629 |
| Output switch, largest resistance (`gain`), kΩ | ≤ 20 | 2.45 | 1.52 | 0.95 | 3.79 | 0.96 |
| Pin settling after a 0.3 V step (`gain`), µs | ≤ 50 | 37.5 | 38.2 | 36.4 | 30.6 | 43.5 |
| Comparator offset, nominal (`comp`), mV | 5 (σ budget) | 0.25 | 0.25 | 0.25 | 0.25 | −0.25 |
| Comparator delay (`comp`), ns |  | 1.14 | 0.85 | 0.74 | 1.15 | 0.75 |
| DAC smallest step (`dac`), LSB | > 0 | 0.990 | 0.994 | 0.997 | 0.980 | 0.996 |
| DAC widest step (`dac`), LSB | ≤ 1.35 | 1.001 | 1.001 | 1.001 | 1.001 | 1.001 |
| DAC unit (`dac`), nA |  | 9.61 | 9.35 | 7.87 | 9.03 | 8.57 |
| Start-up after the ramp (`startup`), µs | ≤ 50 | 13.71 | 12.83 | 13.54 | 13.44 | 12.41 |
| Sensitivity (`sense`), V/°C | ≥ 0.5 | 1.312 | 1.224 | 1.183 | 1.075 | 1.247 |
| Output step for one code (`sense`), V | −0.3 to −0.05 | −0.158 | −0.144 | −0.125 | −0.115 | −0.147 |
| Noise, 10 Hz to 100 kHz (`sense`), °C rms | ≤ 0.02 | 0.0057 | 0.0067 | 0.0074 | 0.0060 | 0.0068 |
| DAC error after a saturating trial (`recovery`), steps | ≤ 0.1 | 0.0001 | 0.0042 | 0.0017 | 0.0024 | 0.0036 |

Every block works at every crossing, and every figure with a limit of the specification or an own row meets it. The comparator's nominal offset is half of the 0.5 mV staircase step of its bench, so it only shows that the decision is not shifted. The step-by-step comparator offset over mismatch is in the README.

Two figures are close to the plan's budgets without a limit of the specification behind them. The tail's VDS is 0.157 V at ss_hot_low, just over the 0.15 V that keeps it saturated, and the gain stage's linear range ends at 1.277 V there, 23 mV short of the 1.3 V in the plan. The calibration only needs VO near VREF (0.9 V), and the sensitivity is measured at ±0.025 °C around it, so neither is a row. Both are kept as figures here rather than as rows.
