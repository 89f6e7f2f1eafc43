# Latch output skew trial

The latch must switch `q` and `qb` within 20 ps of each other at every corner (`latch_output_skew`), so that the two switches of a pair are never both off. This trial records the latch variants that were drawn, extracted and run in `latch_tr`, and the one that is kept.

## Why the outputs drift apart

At the rising clock edge one storage node falls and the other rises. The falling node is pulled down by the n-channel half of its transmission gate with the full gate voltage. The rising node gets little from the n-channel half above the supply less a threshold, and its p-channel half turns on only when the clock inverter has pulled `clkb` down. In the extracted `keepers_at_end` latch `clkb` crossed its midpoint 82 ps after `clk` at tt. On the schematic with 8 fF on each storage node, the 0.84/0.3 µm p-channel half of the rising side carried at most 13 µA at ss_cold, while the n-channel half of the falling side carried 60 µA. The output taken from the rising node is therefore late, by more at the cold corners at 1.425 V than at the hot ones.

Every correction of that lag depends on the ratio of the n-channel to the p-channel current, which moves in opposite directions at sf (fast n-channel, slow p-channel in this kit) and fs. The kept latch corrects the lag in two places whose errors partly cancel over the corners.

## Variants

| Variant | What changes |
|---|---|
| `committed` | The latch before this trial: `d` straight into its transmission gate, output inverters 2.0 and 0.84 / 0.15 µm |
| `keepers_at_end` | `d` buffered twice, cross-coupled p-channel keepers 0.64/0.15 µm on `s1` and `s2`, an inverter pair 0.42 and 1.16 / 0.15 µm between `q` and `qb`, balanced output inverters 0.84 and 2.32 / 0.15 µm, keepers drawn at the end of the row |
| `no_pair` | The kept latch without the output pair |
| `short_pair` | The kept latch with a 0.15 µm output pair |
| `clocked` | Clocked inverters (0.84 and 2.32 / 0.15 µm per device) in place of the transmission gates, clock inverter 1.26 and 3.48 µm, keepers 0.42 µm and a 0.42 and 1.16 / 0.15 µm output pair |
| `kept` | Input inverters 0.64 and 1.74 µm, transmission gates 0.42 and 0.96 / 0.3 µm, keepers 1.0/0.15 µm, output pair 0.42 and 1.3 / 0.47 µm, keepers in the middle of the row |

## Running the trial

Run the script from the repository root after `make build`:

```
PATH=.venv/bin:$PATH .venv/bin/python doc/trials/latch_skew.py
```

For each variant the script writes the latch's netlist and layout over the committed ones in `build/` and `views/spice/`, runs `signoff sim signoff/cells.toml latch_tr --corner CORNER -j 1` at the six corners, two at a time, and prints one table row per corner. It puts the committed latch back at the end, also when a run fails. Every run extracts all the cells again, so the six variants take about 30 minutes.

## Results

Every figure below comes from that command on the extracted cells with R and C, with the drivers `srd_1` and `srd_32` at the sizes of commit c6de40d. `hold_ps` is −200 ps wherever the table gives it, the first offset of the sweep, so the hold time lies below it (`hold_bounded` = 1). The committed latch gave −100 ps and −50 ps, and the clocked variant −150 ps at ff_cold and fs_hot. `delay_ps` is the later of the 32 LSB latch's two output delays from the rising clock edge.

| Variant | Corner | `skew_1_ps` | `skew_32_ps` | `hold_ps` | `delay_ps` |
|---|---|---|---|---|---|
| `committed` | tt | 60.6 | 60.5 | −100 | 384 |
| | ss_hot | 87.1 | 86.9 | −100 | 526 |
| | ss_cold | 204.7 | 203.6 | −100 | 671 |
| | ff_cold | 37.4 | 37.2 | −50 | 287 |
| | sf_cold | 116.9 | 116.2 | −100 | 528 |
| | fs_hot | 47.1 | 47.0 | −50 | 363 |
| `keepers_at_end` | tt | 18.2 | 18.1 | −200 | 628 |
| | ss_hot | 31.5 | 31.5 | −200 | 888 |
| | ss_cold | 45.0 | 44.7 | −200 | 922 |
| | ff_cold | 5.3 | 5.4 | −200 | 455 |
| | sf_cold | 17.1 | 17.4 | −200 | 714 |
| | fs_hot | 17.1 | 17.0 | −200 | 634 |
| `no_pair` | tt | 57.5 | 57.4 | −200 | 483 |
| | ss_hot | 56.6 | 56.3 | −200 | 689 |
| | ss_cold | 140.3 | 139.8 | −200 | 668 |
| | ff_cold | 51.3 | 51.2 | −200 | 340 |
| | sf_cold | 113.2 | 112.7 | −200 | 508 |
| | fs_hot | 11.8 | 11.9 | −200 | 503 |
| `short_pair` | tt | 4.5 | 4.6 | −200 | 566 |
| | ss_hot | 6.4 | 6.3 | −200 | 811 |
| | ss_cold | 2.1 | 1.7 | −200 | 741 |
| | ff_cold | 11.5 | 11.7 | −200 | 406 |
| | sf_cold | 49.4 | 49.5 | −200 | 617 |
| | fs_hot | 9.8 | 9.7 | −200 | 619 |
| `clocked` | tt | 26.6 | 26.6 | −200 | 375 |
| | ss_hot | 51.4 | 51.3 | −200 | 495 |
| | ss_cold | 27.9 | 27.5 | −200 | 537 |
| | ff_cold | 6.6 | 6.6 | −150 | 286 |
| | sf_cold | 57.8 | 57.8 | −200 | 511 |
| | fs_hot | 46.1 | 46.0 | −150 | 364 |
| `kept` | tt | 4.5 | 4.5 | −200 | 566 |
| | ss_hot | 4.5 | 4.5 | −200 | 813 |
| | ss_cold | 19.9 | 19.5 | −200 | 758 |
| | ff_cold | 6.5 | 6.6 | −200 | 401 |
| | sf_cold | 18.4 | 18.6 | −200 | 596 |
| | fs_hot | 19.4 | 19.5 | −200 | 618 |

Without the output pair the keepers alone leave the rising node up to 140 ps late. The pair pulls both outputs through their midpoints together, but its n-channel device holds the low output until the high one has fallen, so a short pair overcorrects at sf_cold (49.5 ps). Lengthening the pair to 0.47 µm trades sf_cold against ss_cold. The clocked inverters are faster, because no storage node shares its charge with a weak source, but the p-channel stack still waits for `clkb`, and they left 57.8 ps at sf_cold.

## Screening

The sizes of the kept latch were found with a shorter deck that holds only the two loaded latches of `latch_tr`, without the hold instances, run at the six corners through a private configuration on the extracted latch. That deck gave the same skews as `latch_tr` for the variants run on both. Its runs are not kept in the repository. They showed the following.

- Cross-coupled inverters with n-channel devices between `s1` and `s2`, as the plan suggests, hold the rising node low until the other node has fallen. On the schematic with the extracted drivers, 8 fF on each storage node and 7 fF on each output, 0.42/1.0 µm n-channel and 0.84/0.5 µm p-channel keepers gave 161 ps to 445 ps without an output pair and 54 ps to 204 ps with one.
- The order of the row moves the skews by up to 15 ps. Swapping the two keepers in the middle of the row, so that each keeper's drain lies beside its own side of the cell, removed most of the difference between the two clock edges.
- Each 0.1 µm of output pair length lowered the sf_cold skew by about 12 ps and raised the ss_cold skew by about as much. Keeper width, p-channel transmission-gate width and output inverter ratio moved the two in the same way, so no size set tried brought the worse of them below 19 ps.

With the kept latch, replacing the extracted 1 LSB driver by a schematic driver with M2 at 0.42/0.67 µm and M5 at 0.42/3.36 µm, or with M2 at 1/0.15 µm and M5 at 0.42/0.25 µm, raised `skew_1_ps` at ss_cold to 32.2 ps and 30.9 ps, and lowered it at sf_cold to 7.7 ps and 3.2 ps (the shorter deck at each corner).

## Kept design and its limits

Into the drivers of this table, which were the full-size drivers of every weight, the kept latch met `latch_output_skew` at every corner into both loads and `latch_hold` with the hold time below −200 ps, but ss_cold, sf_cold and fs_hot lay only 0.1 ps, 1.4 ps and 0.5 ps below the limit. The driver procedure then sized the drivers into this latch, and `latch_tr` with those drivers gave 5.1 ps to 24.5 ps, over the limit at fs_hot (24.5 ps) and sf_cold (21.0 ps), so `latch_output_skew` stays open (attempt 4 of `doc/trials/driver_skew.md`). `latch_tr` must be run again whenever the drivers, the latch sizes or the row order change.

The clock-to-output delay rose from 384 ps to 566 ps at tt and from 671 ps to 758 ps at ss_cold. The cell is 20.8 µm wide instead of 10.9 µm. The droop of the 32 LSB latch over the 5 ns low phase is 155 mV to 175 mV on the extracted cell, as before (164 mV at tt for the committed latch), and comes mostly from the low storage node, which the p-channel keepers do not hold (it rose by 162 mV at tt, while the high node fell by 48 mV).
