# CI time

The times below come from one run of `.ci/run` on a clean clone of commit 197e95a, started on 2026-12-20 at 15:24 UTC on this machine with the run held to two cores (`taskset -c 0,1`) and an empty `HOME`. The whole run took 25.5 minutes (1,527 s) against the limit of 60 minutes. `signoff` ran two simulations at a time. The run before the step and sine benches were added, on commit 853d55e, took 35.8 minutes, and the one on 92f7572 took 43.4 minutes.

## Stages

| Stage | Wall time |
|---|---|
| Python environment and packages | 28 s |
| `make test` (1215 tests, 5 listed misses) | 175 s |
| `make build` and the ring check | 31 s |
| `signoff run signoff/cells.toml` | 7.9 min |
| `signoff run signoff/dac8.toml` | 13.7 min |
| Total | 25.5 min |

## Checks of the sign-off

These are the seconds that `signoff` reports for each check. Checks of one configuration overlap, so they add up to more than the stage.

| Configuration | Check | Time (s) |
|---|---|---|
| cells | `drc` | 18 |
| cells | `lvs` | 24 |
| cells | `pex` | 58 |
| cells | `spec` | 401 |
| cells | `faults` (4 patches) | 71 |
| cells | `rebuilt` | 0 |
| dac8 | `spec` | 753 |
| dac8 | `faults` (`unary_half_width`) | 67 |

## Testbenches

The simulation time of each testbench is the sum over its runs, from the time each run's deck or command was written to the time of its last output file. Two runs share the two cores, so the sum is close to the CPU seconds of the bench.

| Testbench | Runs | Simulation time (s) |
|---|---|---|
| `unit_mc` | 30 | 68 |
| `mirror_dc` | 6 | 30 |
| `cell_dc` | 6 | 18 |
| `switch_mc` | 30 | 36 |
| `array_dc` | 6 | 124 |
| `srd_dc` | 30 | 88 |
| `latch_tr` | 6 | 149 |
| `driver_tr` | 6 | 54 |
| `decoder_tr` | 6 | 210 |
| `linearity` | 36 | 686 |
| `step` | 6 | 78 |
| `sine` | 6 | 729 |

The `linearity` bench now sweeps 17 codes instead of 256, so its 36 runs fell from 2,390 s to 686 s, and the `unary_half_width` fault from 410 s to 67 s.

## Against the budget

The plan divides the CI's 7,200 CPU s among its parts. The parts that exist today stand as below, with the measured figure taken from the wall time of a stage on two cores, or from the simulation time of its benches.

| Part | Budget (CPU s) | Measured (s) |
|---|---|---|
| Python environment, tests, build and ring check | 500 | 234 (wall) |
| Cells: DRC, LVS and extraction | 600 | 100 (check times) |
| Cells: testbenches | 1,500 | 777 (simulation) |
| Cells: planted faults | 300 | 71 (check time) |
| `dac8`: `linearity` | 1,200 | 686 (simulation) |
| `dac8`: `step` at six corners | 300 | 78 (simulation) |
| `dac8`: `sine` at six corners | 900 | 729 (simulation) |
| `dac8`: planted faults | 300 | 67 (check time) |

`dac8` has no layout yet, so its DRC, LVS and extraction take no time, and the benches still run on the schematic. On a capacitance-only stand-in of the extracted DAC the step and sine took about the schematic's time at tt and ss_cold (`doc/trials/transient_cost.md`).
