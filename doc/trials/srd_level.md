# SRD level-margin trial

The swing-reduced driver (SRD) of `dac8` turns a switch on by pulling its gate to the supply and turns it off by holding the gate at a reduced low level. In the low state, Ms and the long Mb sink a small static current from the output, and a stack of `nfet_03v3_nvt` native devices (0.42/0.9 µm) from the supply to the output holds the level. This trial sets the native stack and the length of Mb so that the low level turns the off switch fully off at every corner of the grid. The committed driver has three natives with their gates at the supply and is the same circuit at 1 LSB and 32 LSB. It checks the DC level only. Transient behaviour is covered by the [fall trial](srd_fall.md).

## Rule

| Check | Limit |
|---|---|
| Turn-off point minus low level | at least 100 mV |
| Static current of the driver, low or high state | at most 10 µA |

The turn-off point is the gate voltage at which the off switch carries 0.1 % of the pair's current while the other gate is at the supply. Both checks must hold for the 1 LSB and the 32 LSB switch at every point of the grid. The grid contains the five process corners (tt, ss, ff, sf, fs) at −40 °C and 85 °C, each with a 1.425 V and a 1.575 V supply, which gives 20 points per weight.

## Testbench

Each run holds one driver low and one driver high, each on its own supply ammeter. The low driver holds one gate of a switch pair (`switch_pair` at 1 LSB, `switch_pair_32` at 32 LSB) whose other gate is at the supply. The pair has an ideal tail of 2.5 µA per LSB, and both drains sit 0.16 V below the supply. A second pair of the same weight sweeps its off gate from 0.4 V to the supply in 2 mV steps, and the turn-off point is interpolated from that sweep. The static current is the larger of the two supply currents.

Every variant has the same M2, Ms and M5. M2 (`pfet_01v8`, 3/0.15 µm at 32 LSB) and M5 (`pfet_01v8_hvt`, 1/0.25 µm at 32 LSB) scale with the weight and stop at the minimum width of 0.42 µm. Ms is 0.42/0.15 µm and Mb is 0.42 µm wide, both `nfet_01v8_lvt`. The variants differ only in the native stack and the length of Mb. The last rows use the committed netlists of `srd_1` and `srd_32` as they are. Both have three natives, Mb at 16 µm, and M2 and M5 at their 32 LSB sizes. The 1 LSB `switch_pair` carries 31 pads on each gate, whose drain and source sit on the common source. The pads draw no DC current and leave the turn-off point unchanged.

## Running the trial

Run the script from the repository root. Without arguments it runs every variant and then the committed drivers. You can name variants (for example `plan stack3 committed`) to run only those.

```
.venv/bin/python doc/trials/srd_level.py
```

The decks take the models from `$PDK_ROOT` through `Kit().header`. Working files go to `build/trials/srd_level/`. The full run of 320 decks takes about 140 s with 4 workers. The script prints a summary line for each variant and weight, then the table below.

## Results

The worst margin of every variant was found at sf, 85 °C, 1.425 V, and the lowest level at fs, −40 °C, 1.425 V. The largest static current was found at ff, 1.575 V, at 85 °C for the plan's driver and at −40 °C for every other variant.

| Variant | Weight (LSB) | Worst margin (mV) | Max static (µA) | Lowest level (V) | Rule |
|---|---|---|---|---|---|
| Plan, one native diode, Mb 16 µm | 1 | 13 | 6.18 | 0.878 | fails |
| | 32 | 36 | 6.91 | 0.878 | fails |
| One native diode, Mb 8 µm | 1 | 75 | 9.62 | 0.809 | fails |
| | 32 | 88 | 9.64 | 0.809 | fails |
| Two natives, gates at the supply | 1 | 96 | 4.97 | 0.785 | fails |
| | 32 | 111 | 4.98 | 0.785 | meets |
| Two natives, gates at the supply, Mb 12 µm | 1 | 135 | 6.51 | 0.747 | meets |
| | 32 | 145 | 6.51 | 0.747 | meets |
| Two natives, gates at the supply, Mb 10 µm | 1 | 166 | 7.72 | 0.721 | meets |
| | 32 | 173 | 7.72 | 0.721 | meets |
| Two natives, each diode-connected | 1 | 257 | 4.58 | 0.433 | meets |
| | 32 | 262 | 4.58 | 0.433 | meets |
| Three natives, gates at the supply (chosen) | 1 | 164 | 4.92 | 0.719 | meets |
| | 32 | 173 | 4.93 | 0.719 | meets |
| Committed `srd_1` and `srd_32`, the same circuit | 1 | 168 | 4.93 | 0.719 | meets |
| | 32 | 173 | 4.93 | 0.719 | meets |

In the variant rows, the wider M5 of the 32 LSB driver leaks more at 85 °C and pulls the level about 5 mV lower than at 1 LSB (0.903 V against 0.908 V at the worst point). The committed driver keeps the 32 LSB sizes at 1 LSB, so both weights hold the same level and the 1 LSB margin grows from 164 mV to 168 mV. The remaining difference between the weights comes from the switch, because the narrow switch turns off at a slightly lower gate voltage (1.072 V against 1.076 V).

## Choice

The plan's single native diode leaves only 13 mV of margin at 1 LSB. Shortening Mb pulls the level down by raising the static current, and at 8 µm it still fails the margin while the current nears the 10 µA limit. Two natives in series meet the rule at both weights only with a shorter Mb, which costs 1.5 µA to 2.8 µA more static current.

Three natives with their gates at the supply were chosen. They give 164 mV of margin at 1 LSB with 4.93 µA of static current at most, which is nearly the margin of two natives with Mb at 10 µm for about 2.8 µA less. The pair of diode-connected natives has more margin and slightly less current, but it takes the low level down to 0.433 V. At that corner the gate would swing about 1 V instead of about 0.7 V, which gives up most of the swing reduction.

To make both weights switch at the same moment, the 1 LSB driver was later given the 32 LSB sizes and its switch pair was padded, as described in the [fall trial](srd_fall.md). The committed rows above show the result, which keeps the three-native stack.
