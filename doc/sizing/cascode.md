# Cascode and replica bias sizing

This page is written by `python -m penvane.sizing.cascode` (part of `make sizing`), run on 2026-12-19 23:24 UTC with 2 workers in 8 s. Do not edit it by hand.

Every candidate is the `current_cell` netlist with its own cascode and replica stack, run at the six sign-off corners with the on switch gate at the supply, the off gate at 0.9 V, 10 µA into `iref` and the output at its minimum, 0.319 V below the supply. The margin of a device is its drain-source voltage less its BSIM saturation voltage, and every device must keep 50 mV. The chosen candidate meets that margin at every corner and keeps the largest worst margin, because the native devices are small next to the units.

| Candidate | Sizes (µm) | Native area (µm²) | Worst margin (mV) | At |
|---|---|---|---|---|
| 0 | unit 2.5/7, cascode 0.5/0.5, replica 3 x 0.5/0.9 | 1.60 | 55 | ss_hot |
| 1 | unit 2.5/7, cascode 0.5/0.5, replica 4 x 0.5/0.9 | 2.05 | -9 | ss_hot |
| 2 | unit 2.5/7, cascode 0.5/0.5, replica 5 x 0.5/0.9 | 2.50 | -64 | ss_hot |
| 3 | unit 2.5/7, cascode 0.5/0.5, replica 4 x 0.5/0.5 | 1.25 | -61 | ss_cold |
| 4 | unit 2.5/7, cascode 0.5/0.7, replica 3 x 0.5/0.9 | 1.70 | -52 | sf_cold |
| 5 | unit 2.5/7, cascode 0.5/0.7, replica 4 x 0.5/0.9 | 2.15 | -16 | sf_cold |
| 6 | unit 2.5/7, cascode 0.5/0.7, replica 5 x 0.5/0.9 | 2.60 | 13 | sf_cold |
| 7 | unit 2.5/7, cascode 0.5/0.7, replica 4 x 0.5/0.5 | 1.35 | -708 | ss_cold |
| 8 | unit 2.5/7, cascode 1/0.5, replica 3 x 1/0.9 | 3.20 | 71 | ss_hot |
| 9 | unit 2.5/7, cascode 1/0.5, replica 4 x 1/0.9 | 4.10 | 97 | ss_cold |
| 10 | unit 2.5/7, cascode 1/0.5, replica 5 x 1/0.9 | 5.00 | 118 | ss_hot |
| 11 | unit 2.5/7, cascode 1/0.5, replica 4 x 1/0.5 | 2.50 | -77 | ss_cold |

The chosen candidate is 10: unit 2.5/7, cascode 1/0.5, replica 5 x 1/0.9.

This is the size that the cells are drawn with.

## Chosen candidate

| Corner | Cascode gate (V) | Unit drain (V) | Switch source (V) | Unit margin (mV) | Cascode margin (mV) | Switch margin (mV) |
|---|---|---|---|---|---|---|
| tt | 0.329 | 0.397 | 0.737 | 184 | 263 | 344 |
| ss_hot | 0.344 | 0.390 | 0.618 | 139 | 118 | 369 |
| ss_cold | 0.340 | 0.292 | 0.565 | 118 | 206 | 465 |
| ff_cold | 0.309 | 0.383 | 0.842 | 214 | 410 | 337 |
| sf_cold | 0.211 | 0.310 | 0.734 | 138 | 373 | 292 |
| fs_hot | 0.410 | 0.442 | 0.734 | 193 | 191 | 406 |
