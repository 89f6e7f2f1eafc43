# SRD fall trial

This trial checks how fast the committed swing-reduced driver (SRD) hands a switch pair over at the six sign-off corners, and whether the 1 LSB and the 32 LSB switches turn over at the same moment. It uses the netlists of `srd_32`, `srd_1` and both switch pairs as committed, with ideal sources for the tail current and a behavioural output model. Nothing here is signed off. The DC level of the driver is set in the [level-margin trial](srd_level.md).

## Circuit

When the input is low, M2 pulls the output to the supply. When the input rises, M5 is turned on by the complementary input `inb` and pulls the output down hard until the output nears its threshold. Ms and the long Mb then carry the small static current, and the native stack holds the low level. `srd_1` and `srd_32` are the same circuit.

| Device | Type | W/L (µm) |
|---|---|---|
| M2, pull-up | `pfet_01v8` | 3/0.15 |
| Ms, pull-down | `nfet_01v8_lvt` | 0.42/0.15 |
| Mb, limiter | `nfet_01v8_lvt` | 0.42/16 |
| M3_1 to M3_3, holders | `nfet_03v3_nvt` | 0.42/0.9 each |
| M5, accelerator | `pfet_01v8_hvt` | 1/0.25 |

The smaller switch is matched to the driver by its gate load instead. Each gate of the 1 LSB pair carries 31 pads, which are dummy unit switches whose drain and source sit on the common source, so the gate width on each driver is 13.44 µm at both weights.

| Pair | Switch W/L (µm) | Pads on each gate | Tail |
|---|---|---|---|
| `switch_pair_32` | 13.44/0.15 | none | 80 µA |
| `switch_pair` | 0.42/0.15 | 31 of 0.42/0.15 | 2.5 µA |

Each drain has 500 Ω to the supply. Both weights are in the same deck and share the inputs, which are complementary steps between 0 V and the supply with 50 ps edges. Each gate has its own driver on its own supply ammeter, and the `inb` of each driver is the input of the other. Every diffusion gets the 0.29 µm contact region of a single finger. Wiring capacitance is not included.

Note that the ideal tail keeps sinking its current while both switches are nearly off. The common source therefore dips during the handover by 0.08 V to 0.25 V at 32 LSB. At 1 LSB the pads hold it within 0.05 V. A cascoded tail with limited headroom will not follow such a dip, and you should repeat the timing with the real current cell.

## Running the trial

Run the script from the repository root. You can name corners to run only those.

```
.venv/bin/python doc/trials/srd_fall.py
```

The decks take the models from `$PDK_ROOT` through `Kit().header`, and the corners come from `signoff/cells.limits.toml`. Working files go to `build/trials/srd_fall/`. The six corners take about 80 s with 4 workers. The script prints the two tables below and the figures of each step. The transient uses a 1 ps maximum step. At tt and ss_hot, a 0.25 ps step moved no 50/50 time by more than 0.1 ps and no settle time by more than 0.01 ns.

## Measurements

Every time is taken from the 50 % point of the input edge. The pair is split by the channel current of its two switches (the BSIM4 `id` output of `xsp` and `xsn`), because while the gates move the drain terminal current carries Cgd displacement current larger than the 1 % point. The pads carry no channel current and are left out.

| Figure | Definition |
|---|---|
| Low level | Static voltage of the off gate before the first edge |
| Static, low / high | Supply current of the driver in the low and the high state |
| Off-gate peak | Highest voltage of the off-going gate after the edge |
| Off-gate minimum | Lowest voltage of the off-going gate after the edge |
| Fall | Time until the off-going switch carries less than 1 % of the pair |
| 50/50 | Time until the on-going switch carries half of the pair |
| Transfer | Time from 50/50 until the on-going switch carries 99.8 % |
| Output settle | Time after which a full-scale output stays within 0.5 LSB of its final value, on either side |

The output settle figure models a 0 to 255 step. The drain terminal current of one switch of the pair is scaled to 637.5 µA and fed into 500 Ω in parallel with 1.2 pF, as if every source switched like this one. The rising output is driven by that switch turning on and the falling output by the same switch turning off. A pure RC step would take ln(510) × 0.6 ns = 3.74 ns.

## Results

Each deck runs both steps. The table gives the larger of the two steps' figures for the peak and the times, and the lower of the two for the minimum.

| Corner | Weight (LSB) | Low level (V) | Static, low / high (µA) | Off-gate peak (V) | Off-gate minimum (V) | Fall (ns) | 50/50 (ns) | Transfer (ns) | Output settle, rise / fall (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 32 | 0.853 | 2.69 / 0.00 | 1.58 | 0.814 | 0.07 | 0.052 | 0.03 | 3.86 / 3.77 |
| tt | 1 | 0.853 | 2.69 / 0.00 | 1.57 | 0.782 | 0.07 | 0.051 | 0.02 | 7.28 / 3.77 |
| ss_hot | 32 | 0.803 | 1.57 / 0.00 | 1.51 | 0.793 | 0.10 | 0.066 | 0.06 | 3.85 / 3.82 |
| ss_hot | 1 | 0.803 | 1.57 / 0.00 | 1.49 | 0.765 | 0.10 | 0.065 | 0.05 | 8.93 / 3.78 |
| ss_cold | 32 | 0.735 | 2.44 / 0.00 | 1.51 | 0.735 | 0.10 | 0.077 | 0.03 | 3.71 / 3.92 |
| ss_cold | 1 | 0.735 | 2.44 / 0.00 | 1.50 | 0.735 | 0.09 | 0.074 | 0.03 | 6.99 / 3.88 |
| ff_cold | 32 | 0.894 | 4.93 / 0.00 | 1.66 | 0.829 | 0.05 | 0.042 | 0.01 | 3.83 / 3.78 |
| ff_cold | 1 | 0.894 | 4.93 / 0.00 | 1.65 | 0.801 | 0.05 | 0.042 | 0.01 | 5.68 / 3.80 |
| sf_cold | 32 | 0.840 | 3.44 / 0.00 | 1.50 | 0.810 | 0.08 | 0.061 | 0.02 | 3.82 / 3.79 |
| sf_cold | 1 | 0.840 | 3.44 / 0.00 | 1.49 | 0.778 | 0.07 | 0.060 | 0.02 | 5.59 / 3.79 |
| fs_hot | 32 | 0.840 | 2.51 / 0.00 | 1.65 | 0.785 | 0.07 | 0.047 | 0.03 | 3.90 / 3.75 |
| fs_hot | 1 | 0.840 | 2.51 / 0.00 | 1.64 | 0.755 | 0.06 | 0.047 | 0.03 | 8.18 / 3.74 |

High-state currents are below 20 pA and are given as 0.00.

The plan requires every weight to reach its 50/50 point within 20 ps of the others. The table below is taken from the first step, and the second step gives the same skew to 0.1 ps. Mid-swing is halfway between the supply and the driver's low level.

| Corner | 50/50, 1 / 32 LSB (ps) | Skew (ps) | Off-going gate at mid-swing, 1 / 32 LSB (ps) | On-going gate at mid-swing, 1 / 32 LSB (ps) | Within 20 ps |
|---|---|---|---|---|---|
| tt | 50.9 / 51.5 | −0.6 | 68.4 / 61.5 | 39.7 / 42.3 | yes |
| ss_hot | 64.4 / 65.3 | −0.9 | 102.5 / 88.7 | 43.8 / 46.8 | yes |
| ss_cold | 74.3 / 76.8 | −2.5 | 113.6 / 93.3 | 57.1 / 63.7 | yes |
| ff_cold | 42.0 / 42.2 | −0.2 | 49.1 / 45.5 | 37.0 / 39.3 | yes |
| sf_cold | 59.5 / 61.2 | −1.7 | 56.5 / 51.3 | 62.1 / 81.0 | yes |
| fs_hot | 46.6 / 46.9 | −0.3 | 71.0 / 65.7 | 31.7 / 32.8 | yes |

## Findings

The driver turns either switch off in 0.05 ns to 0.10 ns, and the 1 LSB switch reaches its 50/50 point 0.2 ps to 2.5 ps ahead of the 32 LSB switch. The off-going gate rises at most 0.09 V above the supply (1.66 V at ff_cold), and the static current stays below 5 µA. The 32 LSB output settles in 3.71 ns to 3.92 ns, which is within 0.2 ns of the pure RC step.

The pads slow the settling of the 1 LSB rising output to 5.59 ns to 8.93 ns. After the handover, the off-going gate takes several nanoseconds to reach its low level. At 1 LSB it first undershoots by up to 0.09 V (ff_cold), and at ss_cold it approaches from above. The 62 pads tie the common source capacitively to both gates, so this slow approach moves the common source and with it the current of the on switch. In the waveforms 2 ns after the edge, the on switch carries 2.5 % less than its final current at tt and 5.1 % more at ss_cold, which shows as an overshoot of 7 LSB in the output model. The falling output is not affected, because the switch that drives it is then off. With the pads removed from the 1 LSB pair and the driver unchanged, the rising output settled in 3.96 ns at tt and 3.89 ns at ss_cold.

The output model multiplies the 1 LSB current by 255, so it overstates the effect on the real output, where the 1 LSB source carries 1/255 of full scale and a 7 LSB error of the model is 0.03 LSB. Note that the `driver_settling` limit of 4.5 ns in `signoff/cells.limits.toml` takes the worse weight of this model, and the 1 LSB figures break it at every corner. How the limit treats the padded weights must be decided before the `driver_tr` bench is built. The sources of 2 LSB to 16 LSB were not run.

## Matching the two weights

Every attempt was measured with this script at the six corners. A positive skew means that the 1 LSB switch is late.

| 1 LSB driver and gate load | Skew (ps) | Over 20 ps |
|---|---|---|
| Pull-up and accelerator at the minimum width, `mload` of 1.46/0.15 µm with source and drain at ground | −14.9 to −32.2 | ss_hot, ss_cold, sf_cold |
| The 32 LSB driver, `mload` of 14 fingers of 0.93/0.15 µm (13.02 µm) with source and drain at ground | +11 to +25.1 | ss_cold, and sf_cold at +20.0 |
| The 32 LSB driver, 31 pads on each gate with drain and source on the common source | −0.2 to −2.5 | none |

In the first scheme, the off-going 1 LSB gate reached mid-swing 26 ps to 62 ps earlier than the 32 LSB gate. At the minimum width of 0.42 µm, M5 was three times as strong for the gate width it drove as at 32 LSB, and the 1 LSB gate undershot to 0.36 V to 0.39 V. Giving the 1 LSB driver the 32 LSB sizes and a gate load of the full width turned this into a delay (ss_cold +25.1 ps, sf_cold +20.0 ps, ss_hot +15.2 ps, tt +13.6 ps). A gate over a grounded channel stays inverted over the whole swing, while the channel of the switch vanishes as its gate falls toward the common source, so the load was too heavy at the end of the off-going edge. The pads see the same gate-to-source voltage as the switch, and their channels come and go with it.

## With the real current cell

The `driver_tr` testbench later drove the extracted switch drivers into the extracted current cells, with the real mirror and cascode in place of the ideal tail. There the pads of the 1 LSB pair load its common source, which the 2.5 µA of one unit must recover, so the 1 LSB output settled in 10.6 ns to 17.7 ns and the two weights' 50 % points ended 430 ps to 1,190 ps apart over the six corners. Without the pads the same testbench gave 31 ps to 126 ps of skew, and every settling time but one within 4.5 ns to 5.4 ns. The pads are therefore not used, and the weights are not yet matched.

## Earlier drivers

The first version of this trial drove only the 32 LSB pair, from the plan's driver with a 0.42/8 µm pull-down and a single native holder. Its off-going gate was kicked to about 2.2 V, the fall took 0.87 ns (ff_cold) to 2.45 ns (ss_hot), and the full-scale output settled in 4.35 ns to 5.72 ns, so the 5 ns target failed at both ss corners. A fix with a pull-down to a separate low rail did not turn on with its body on the substrate. In an isolated p-well it switched, but more slowly than the planned driver (a fall of 3.86 ns at ss_cold). Those decks named a fixed kit path and have been removed.
