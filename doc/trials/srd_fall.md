# SRD fall trial

This trial checks whether the swing-reduced driver (SRD) can turn off a 32 LSB switch fast enough at the slow corners. It tests the planned driver, then a first try of the proposed fix, which is a short pull-down to a low-level rail. Nothing here is sized or signed off. The decks use ideal sources for the tail current, the low rail and the output model.

## Circuit

The planned driver is the inverting SRD without its upper clamp. M2 (`pfet_01v8`, 1/0.15 µm) pulls the output to VDD when the input is low. When the input is high, M1 (`nfet_01v8_lvt`, 0.42/8 µm, source at ground) sinks current from the output, and M3 (`nfet_03v3_nvt`, 0.42/0.9 µm, gate and drain at VDD, source at the output, body at ground) holds the output at VDD minus its Vgs. The static current in the low state is M1's saturation current. This is the reading of the plan that reproduces the earlier trial. With all six corners run, the low level spans 0.809 V to 0.983 V and the static current 3.38 µA to 10.08 µA. At tt the figures are 0.941 V and 5.62 µA.

The fixed driver keeps M2 and replaces M1 and M3 with one `nfet_01v8_lvt` of L = 0.15 µm from the output to a low rail. An ideal buffer holds that rail at the planned driver's own low level at each corner. The pull-down body sits either on the p-substrate (`well_at_rail=0`) or in an isolated p-well tied to the rail (`well_at_rail=1`).

The load is a 32 LSB switch pair (two `nfet_01v8_lvt`, 13.44/0.15 µm, body at ground) with an ideal 80 µA tail and 500 Ω from each drain to VDD. Each gate has its own driver, and the two inputs are complementary 0/VDD steps with 50 ps edges. Junction areas come from the device widths. Wiring capacitance is not included.

## Running the trial

The two decks are `srd_fall.sp` (planned) and `srd_fall_fix.sp` (fix). Both default to ss_cold. `srd_fall.sh` rewrites the corner lines, runs ngspice in batch two corners at a time and prints the `RESULT` lines. Working files go to `/tmp/srd_trial` unless `SRD_TRIAL_DIR` is set. The figures below came from these commands, run from `doc/trials`:

```
./srd_fall.sh srd_fall.sp tt ss_cold ss_hot ff_cold sf_cold fs_hot
./srd_fall.sh srd_fall_fix.sp ss_cold ss_hot
SRD_TRIAL_DIR=/tmp/srd_trial/well ./srd_fall.sh srd_fall_fix.sp wdown=4 well_at_rail=1 ss_cold ss_hot
```

## Measurements

Every time is taken from the 50 % point of the input edge. The pair is split by the channel current of each switch (the BSIM4 `id` output). The drain terminal current is not used for this, because while the gate moves it carries about 1 µA of Cgd displacement current, which is more than the 1 % point.

| Figure | Definition |
|---|---|
| Off-gate peak | Highest voltage of the off-going gate after the edge |
| Fall | Time until the off-going switch carries less than 1 % of the pair |
| 50/50 | Time until the on-going switch carries half of the pair |
| Transfer | Time from 50/50 until the on-going switch carries 99.8 % |
| Output settle | Time until a full-scale output settles within 0.5 LSB |

The output settle figure models a 0 to 255 step. The drain current of one switch is scaled to 637.5 µA and fed into 500 Ω in parallel with 1.2 pF, so every source is assumed to switch like this one. The rising output is driven by the on-going switch, and the falling output by the off-going one. A pure RC step would take ln(510) × 0.6 ns = 3.74 ns.

## Results

The two steps give the same switch figures because the pair is symmetric, so one row is given for each case.

| Corner | Driver | Low level (V) | Static, low / high (µA) | Off-gate peak (V) | Fall (ns) | 50/50 (ns) | Transfer (ns) | Output settle, rise / fall (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | planned | 0.941 | 5.62 / 0.00 | 2.24 | 1.52 | 1.02 | 0.66 | 4.63 / 4.93 |
| ss_cold | planned | 0.809 | 5.28 / 0.00 | 2.18 | 1.61 | 1.20 | 0.54 | 4.78 / 5.09 |
| ss_hot | planned | 0.886 | 3.38 / 0.00 | 2.13 | 2.45 | 1.47 | 1.31 | 4.74 / 5.72 |
| ff_cold | planned | 0.983 | 10.08 / 0.00 | 2.35 | 0.87 | 0.66 | 0.29 | 4.35 / 4.46 |
| sf_cold | planned | 0.921 | 7.02 / 0.00 | 2.17 | 1.30 | 1.00 | 0.41 | 4.69 / 4.81 |
| fs_hot | planned | 0.954 | 4.86 / 0.00 | 2.30 | 1.59 | 0.91 | 0.90 | 4.35 / 4.96 |
| ss_cold | fix, W = 1 µm, substrate | 0.809 (rail) | 0.00 / 0.00 | 1.54 | not reached | not reached | not reached | not reached |
| ss_hot | fix, W = 1 µm, substrate | 0.886 (rail) | 0.00 / 0.00 | 1.56 | not reached | not reached | not reached | not reached |
| ss_cold | fix, W = 4 µm, p-well on rail | 0.809 (rail) | 0.00 / 0.00 | 1.62 | 3.86 | 1.52 | 3.17 | 5.45 / 10.08 |
| ss_hot | fix, W = 4 µm, p-well on rail | 0.886 (rail) | 0.00 / 0.00 | 1.63 | 2.80 | 0.97 | 2.52 | 4.33 / 6.56 |

"Not reached" means not within the 20 ns after the edge. Static currents below 1 nA are given as 0.00. The current drawn from the low rail is not counted.

## Findings

The case holds for the planned driver, but the mechanism differs from the hand estimate. When the input rises, M1's 3.4 µm² gate (about 28 fF) turns on, and its channel charge and Cgd push the off-going gate up to about 2.2 V, well above VDD. M1 must then pull the gate down from there with only a few microamps. At ss_cold the off-going switch drops below 1 % of the pair 1.61 ns after the input edge, and the full-scale output settles in 4.78 ns (rising) and 5.09 ns (falling). At ss_hot the figures are 2.45 ns, 4.74 ns and 5.72 ns. The output RC alone takes 3.74 ns, so the driver uses 1.0 ns to 2.0 ns of the 1.3 ns that the plan leaves at the slow corner. That is before the latch delay is added, so the 5 ns settling target fails at both ss corners. The static current (3.38 µA at ss_hot) is well below the 20 µA assumed for the timing spread, as the case says.

The kit's models are quasi-static, so M1's channel transit time is not modelled directly. Two side runs at ss_cold were made from modified copies of `srd_fall.sp`, which are not kept. In the first, M1 was built as four 0.42/2 µm devices in series. In the second, `trnqsmod=1` was set on M1 with `alter` before the transient. The gate peak fell to 1.55 V and 1.85 V, but the output settled in 4.91/5.17 ns and 4.92/5.20 ns, so the conclusion holds.

The proposed fix does not work as described. The pull-down's gate drive is only VDD minus the low level, 0.62 V at ss_cold and 0.54 V at ss_hot. With its body on the substrate and its source at about 0.8 V, its threshold is 0.84 V at ss_cold, so it never turns on. The off-going gate stays near 1.53 V, and the pair does not switch. With the pull-down in an isolated p-well on the rail and widened to 4 µm, it switches, but the fall takes 3.86 ns at ss_cold and 2.80 ns at ss_hot. That is slower than the planned driver. Removing M1 also reduces the gate kick to about 1.6 V, from about 2.2 V.

You should not carry the fix into layout in this form. A pull-down from a 0.8 V to 0.9 V rail needs more than VDD as gate drive, or a device whose drive does not depend on VDD minus the low level. These options have not been simulated. Every fix, and the final planned driver, must be checked for fall time into a 32 LSB switch at all six corners, including the latch delay and the above-VDD kick on the off-going gate.
