# Driver skew and settling trial

Every weight of the DAC must hand its switch pair over within 20 ps of the 32 LSB weight (`driver_edge_skew`), and every weight's output model must settle within 4.5 ns (`driver_settling`). This page records the attempts at both rows. The figures on the extracted cells come from `driver_tr`, run with `signoff sim signoff/cells.toml driver_tr --corner CORNER -j 1` at the six corners. A negative skew means the weight is early, and the table gives the edge with the larger magnitude.

## Attempt 1: pads on the small gates

Dummy unit switches on each 1 LSB gate, with drain and source on the common source, gave the 1 LSB driver the gate load of the 32 LSB one. With an ideal tail the weights matched within 2.5 ps at all six corners. With the real current cell the pads' channel capacitance sat on the 1 LSB common source, which its 2.5 µA took 10 ns to 18 ns to recharge, and the weights ended 430 ps to 1,190 ps apart. `doc/trials/srd_fall.md` gives the figures at the six corners. The pads are not used.

## Attempt 2: smaller drivers

Two ways of shrinking the small weights' drivers were tried on the schematic. A minimum-size 1 LSB driver with a gate load whose channel sits at ground left the 1 LSB weight 15 ps to 32 ps early in the fall trial. M2 and M5 at the minimum width with their lengths grown by the weight (M2 = 0.42/0.67 µm and M5 = 0.42/3.36 µm at 1 LSB) loaded each latch output with 1.76 µm² against 0.76 µm², and with ideal tails the 1 LSB pair turned over 45 ps to 58 ps after the 32 LSB pair at tt (review R26). Both used ideal tails or the fall trial's set-up, so the sign of the skew is not that of the real cell.

## Attempt 3: sizes from simulation into the real cell

The driver procedure (`doc/sizing/drivers.md`) sizes M2 and M5 of every weight with the latch, both drivers and the real current cell of that weight. Its first version chose the sizes on the schematic. With the present latch it kept a full-width M2 whose length grows slightly as the weight falls (0.21 µm at 1 LSB, 0.17 µm at 16 LSB) and a narrow M5 (0.42/0.25 µm), and every weight then stayed within 11.6 ps of the 32 LSB weight on the schematic at all six corners. On the extracted cells the spread over the corners doubled:

| Figure | tt | ss_hot | ss_cold | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Skew, 1 LSB (ps) | +11.3 | -2.1 | +19.5 | +29.5 | -15.6 | +11.1 |
| Skew, 2 LSB (ps) | +3.9 | -6.7 | -11.7 | +18.8 | -18.4 | +4.4 |
| Skew, 4 LSB (ps) | -2.9 | -10.9 | -16.7 | +14.1 | -22.0 | -3.1 |
| Skew, 8 LSB (ps) | -3.2 | -10.5 | -15.9 | +13.2 | -20.0 | -0.3 |
| Skew, 16 LSB (ps) | +5.4 | -9.1 | -16.2 | +12.4 | -18.4 | +6.3 |
| Settling, 1 LSB (ns) | 17.20 | 17.10 | 17.11 | 17.26 | 17.20 | 17.26 |
| Settling, 2 LSB (ns) | 17.12 | 17.01 | 17.09 | 17.19 | 17.19 | 17.25 |
| Settling, 4 LSB (ns) | 17.09 | 17.01 | 17.07 | 17.19 | 17.17 | 17.18 |
| Settling, 8 LSB (ns) | 17.08 | 14.53 | 17.05 | 17.19 | 17.16 | 14.69 |
| Settling, 16 LSB (ns) | 14.62 | 14.48 | 14.55 | 9.72 | 14.66 | 9.67 |
| Settling, 32 LSB (ns) | 4.30 | 4.49 | 4.92 | 4.12 | 4.47 | 4.08 |

Every small weight moved the same way, late at ff_cold and early at sf_cold. Decks that mixed extracted and schematic cells at those two corners put most of the shift in the extracted current cells: with schematic drivers and extracted cells the 16 LSB weight was 19 ps to 27 ps late, and with extracted drivers and schematic cells it was within 13 ps.

The procedure therefore takes its last step on the extracted cells. For each weight it draws the kept shape at several M2 lengths, extracts them with `signoff extract` together with the 32 LSB switch driver and the current cells, and keeps the length with the smallest worst skew over the six corners. `driver_tr` on the sign-off's own extraction then gave:

| Figure | tt | ss_hot | ss_cold | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Skew, 1 LSB (ps) | +2.1 | -11.0 | -14.5 | +20.1 | -24.7 | +4.3 |
| Skew, 2 LSB (ps) | +7.9 | -2.5 | +11.8 | +22.6 | -14.2 | +7.7 |
| Skew, 4 LSB (ps) | +4.6 | -6.6 | -12.0 | +18.0 | -17.8 | +3.7 |
| Skew, 8 LSB (ps) | +6.3 | -6.1 | -11.2 | +17.2 | -15.6 | +3.2 |
| Skew, 16 LSB (ps) | +9.7 | +11.2 | -11.1 | +16.1 | -13.8 | +9.8 |
| Settling, 1 LSB (ns) | 17.13 | 17.02 | 17.10 | 17.25 | 17.20 | 17.25 |
| Settling, 2 LSB (ns) | 17.19 | 17.09 | 17.09 | 17.19 | 17.19 | 17.25 |
| Settling, 4 LSB (ns) | 17.08 | 17.01 | 17.08 | 17.19 | 17.18 | 17.24 |
| Settling, 8 LSB (ns) | 17.08 | 16.99 | 17.06 | 17.19 | 17.16 | 17.16 |
| Settling, 16 LSB (ns) | 14.62 | 14.48 | 14.56 | 14.71 | 14.67 | 14.66 |
| Settling, 32 LSB (ns) | 4.30 | 4.49 | 4.92 | 4.12 | 4.47 | 4.08 |

The 4 LSB to 16 LSB weights stay within 18 ps, and the 1 LSB and 2 LSB weights reach 24.7 ps (sf_cold) and 22.6 ps (ff_cold). Their skew spans about 44 ps over the corners at every length, so no M2 length brings both ends within 20 ps. The settling did not change.

## Attempt 4: the new latch and sizes into it

The latch now buffers `d` through two equal inverters, holds its storage nodes with cross-coupled p-channel keepers and ties its outputs together with a cross-coupled inverter pair (README, Dynamic latch). The driver procedure ran again with this latch, and on the schematic it kept a 1.5 µm M2 at 4 LSB and 8 LSB and a 1 µm M5 at 2 LSB (`doc/sizing/drivers.md`). `driver_tr` and `latch_tr` on the sign-off's extraction then gave:

| Figure | tt | ss_hot | ss_cold | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Skew, 1 LSB (ps) | +17.0 | -14.7 | +14.5 | +24.6 | -15.8 | +18.5 |
| Skew, 2 LSB (ps) | +11.9 | -13.7 | +7.4 | +18.5 | -15.1 | +7.1 |
| Skew, 4 LSB (ps) | -3.3 | -7.2 | +14.7 | +7.7 | -14.7 | +6.2 |
| Skew, 8 LSB (ps) | -7.1 | -9.7 | +14.3 | -4.6 | -16.1 | -4.5 |
| Skew, 16 LSB (ps) | +4.8 | -10.2 | -7.4 | +6.8 | -13.1 | +7.5 |
| Settling, 1 LSB (ns) | 14.49 | 14.21 | 14.22 | 14.62 | 14.46 | 14.46 |
| Settling, 2 LSB (ns) | 14.49 | 14.20 | 14.26 | 14.64 | 14.46 | 14.45 |
| Settling, 4 LSB (ns) | 14.53 | 16.78 | 14.47 | 14.80 | 14.71 | 17.01 |
| Settling, 8 LSB (ns) | 14.46 | 14.21 | 14.28 | 14.76 | 14.53 | 14.47 |
| Settling, 16 LSB (ns) | 14.37 | 14.11 | 14.12 | 14.55 | 14.30 | 14.38 |
| Settling, 32 LSB (ns) | 4.35 | 4.53 | 5.20 | 4.26 | 4.57 | 4.22 |
| Cascode Vds, lowest (V) | 0.253 | 0.157 | 0.169 | 0.375 | 0.248 | 0.260 |

| Figure | tt | ss_hot | ss_cold | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Latch skew into 1 LSB (ps) | 5.1 | 9.1 | 16.9 | 9.5 | 21.0 | 24.5 |
| Latch skew into 32 LSB (ps) | 4.5 | 4.5 | 19.5 | 6.6 | 18.6 | 19.5 |
| Hold time (ps) | -200.0 | -200.0 | -200.0 | -200.0 | -200.0 | -200.0 |
| Clock to output (ps) | 566.2 | 812.7 | 758.1 | 401.4 | 595.6 | 617.6 |

The 2 LSB to 16 LSB weights stay within 18.5 ps. The 1 LSB weight spans 40 ps over the corners, from −15.8 ps at sf_cold to +24.6 ps at ff_cold, so `driver_edge_skew` stays open. The latch's own skew fell from 38 ps to 200 ps to 5.1 ps to 24.5 ps, still over 20 ps at fs_hot and sf_cold. The new latch holds its outputs harder, and the kicks of the small weights fell, but the 1 LSB to 16 LSB outputs still settle only after 14.1 ns to 17.0 ns. The 32 LSB output settles in 5.20 ns at ss_cold against 4.92 ns before, because the latch is slower (758 ps from the clock edge at ss_cold).

## The DAC with a driver for each weight

`step` and `sine` ran on the schematic of `dac8` with the new latch and drivers (`signoff sim signoff/dac8.toml step --corner CORNER --samples 0` and the same for `sine`):

| Figure | ss_cold | ff_cold |
|---|---|---|
| Settling, `settle_ns` (ns) | 3.49 | 3.37 |
| Latency (ns) | 1.54 | 0.98 |
| Kick at the falling clock edge (mV) | 0.509 | 0.174 |
| SFDR (dB) | 60.60 | 60.56 |
| Distortion (dBc) | -71.1 | -68.6 |
| Supply current (mA) | 0.709 | 0.748 |

The DAC settles and its spectrum is as with the shared driver (3.50 ns and 60.3 dB at worst in the CI of 197e95a), because in the whole DAC each source's kicks count by its real weight.

## Kicks on the small weights

The settling figure of the small weights is set by kicks, not by the step. While a cell carries its current, each later clock edge and the next data edge move the 1 LSB output model by 0.8 mV to 1.1 mV at its gain of 255, outside the 0.625 mV band. A deck of the extracted tt run of attempt 3, with the first latch, was changed to find the path. A 1 LSB cell whose gates came from ideal sources showed no kick above 0.31 mV, and one with the real driver's on gate and an ideal off gate showed the whole kick. The kick therefore comes through the on gate, which moves by ±5 mV at every clock and data edge although M2 holds it at the supply. The common source follows by about 2 mV and passes its charge to the output.

A capacitor on each small gate does not help. An 8 µm gate load with its channel at ground on both 1 LSB gates, added to the extracted decks of all six corners, left the 1 LSB settling at 17.0 ns to 17.2 ns. The on gate is driven, so the kick is set by the coupling current and the resistance that holds the gate, not by a capacitive divider. About 0.9 fF of wiring joins each latch output to each gate in the extracted switch driver, and M2's source sits about 240 Ω from the cell's supply port.
