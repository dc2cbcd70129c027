# Model records

The real-number model `model/giant_balance_model.sv` covers the transfer, the X loop, the offsets and both trim DACs. Its parameters are taken by one run of the model bench at tt, which also compares it with the transistors at all 64 codes of each DAC. The records below are too long for CI, so they come from the model alone. You make them with `make linearity` and `make model-thd`, and each target rewrites this file, whether its figures pass or not.

## Linearity

`make linearity` has not been run since the last `make clean`, so nothing is recorded.

## Distortion

Figures from `make model-thd at eef7c86, 2026-12-25`, with parameters from the extracted follower, x_buffer, z_mirror and the schematic bias, cm_loop, trim_dac. THD is taken on the load current of the floating load over harmonics 2 to 7, on two whole periods after one of settling. At 100 uA peak and 50 kHz the model gives -51.24 dB, which meets the specification's limit of -46 dB for the transistors.

| Amplitude (uA peak) | Frequency (kHz) | THD (dB) |
|---|---|---|
| 10 | 50 | -62.99 |
| 25 | 50 | -57.09 |
| 50 | 50 | -53.10 |
| 75 | 50 | -51.75 |
| 100 | 50 | -51.24 |
| 125 | 50 | -51.05 |
| 100 | 1 | -85.21 |
| 100 | 10 | -65.22 |
| 100 | 50 | -51.24 |
| 100 | 100 | -45.25 |
| 100 | 200 | -39.35 |
