# CI time

The times below come from one run of `.ci/run` on a clean clone of commit 3b945e0, started on 2026-12-20 at 21:04 UTC on this machine with the run held to two cores (`taskset -c 0,1`) and an empty `HOME`. The whole run took 34.9 minutes (2,094 s) against the limit of 60 minutes. `signoff` ran two simulations at a time. The run on 197e95a, before each weight had its own driver and cell, took 25.5 minutes, the one on 853d55e 35.8 minutes and the one on 92f7572 43.4 minutes. The stage times are taken from the log and the file times of the clone.

Two later runs under the same conditions ran the same 1,348 tests and the same checks, because since 3b945e0 only documents, a trial script that the CI does not run and the `about` text of one locked row had changed. Both passed, but they were much slower on this host. The run on d3054aa, started on 2026-12-21 at 08:14 UTC, took 51.5 minutes (3,092 s), with the `spec` checks at 1,014 s (cells) and 1,337 s (dac8). The run on ed7b8c9, started at 09:10 UTC, took 60.7 minutes (3,639 s), over the limit of 60 minutes. Its pytest took 372 s, `signoff run signoff/cells.toml` 21.4 minutes and `signoff run signoff/dac8.toml` 31.1 minutes, with the `spec` checks at 1,130 s and 1,715 s. A process listing taken during its `dac8` stage showed nothing else running. The same work took 1.5 to 2.0 times as long as in the run below, so on a host of that speed the CI does not fit its limit.

## Stages

| Stage | Wall time |
|---|---|
| Python environment, packages and `make test` (1348 tests, 4 listed misses) | 4.7 min (pytest 239 s) |
| `make build` and the ring check | 1.0 min |
| `signoff run signoff/cells.toml` | 14.0 min |
| `signoff run signoff/dac8.toml` | 15.2 min |
| Total | 34.9 min |

## Checks of the sign-off

These are the seconds that `signoff` reports for each check. Checks of one configuration overlap, so they add up to more than the stage.

| Configuration | Check | Time (s) |
|---|---|---|
| cells | `drc` | 35 |
| cells | `lvs` | 57 |
| cells | `pex` | 87 |
| cells | `spec` | 763 |
| cells | `faults` (4 patches) | 79 |
| cells | `rebuilt` | 0 |
| dac8 | `spec` | 848 |
| dac8 | `faults` (`unary_half_width`) | 62 |

The library now holds 32 cells instead of 16, with the switch pair, driver, switch driver and current cell of every weight, so DRC, LVS and extraction took about twice their earlier time.

## Testbenches

The simulation time of each testbench is the sum over its runs, from the time each run's deck or command was written to the time of its last output file. Two runs share the two cores, so the sum is close to the CPU seconds of the bench.

| Testbench | Runs | Simulation time (s) |
|---|---|---|
| `unit_mc` | 30 | 135 |
| `mirror_dc` | 6 | 31 |
| `cell_dc` | 6 | 15 |
| `switch_mc` | 30 | 33 |
| `array_dc` | 6 | 102 |
| `srd_dc` | 30 | 111 |
| `latch_tr` | 6 | 440 |
| `driver_tr` | 6 | 307 |
| `decoder_tr` | 6 | 311 |
| `linearity` | 36 | 751 |
| `step` | 6 | 90 |
| `sine` | 6 | 851 |

`driver_tr` now runs six weights into their extracted cells (54 s for two weights before), and `latch_tr` runs two latches into extracted drivers and current cells (149 s with capacitor loads before).

## Against the budget

The plan divides the CI's 7,200 CPU s among its parts. The parts that exist today stand as below, with the measured figure taken from the wall time of a stage on two cores, or from the simulation time of its benches.

| Part | Budget (CPU s) | Measured (s) |
|---|---|---|
| Python environment, tests, build and ring check | 500 | 341 (wall) |
| Cells: DRC, LVS and extraction | 600 | 179 (check times) |
| Cells: testbenches | 1,500 | 1,485 (simulation) |
| Cells: planted faults | 300 | 79 (check time) |
| `dac8`: `linearity` | 1,200 | 751 (simulation) |
| `dac8`: `step` at six corners | 300 | 90 (simulation) |
| `dac8`: `sine` at six corners | 900 | 851 (simulation) |
| `dac8`: planted faults | 300 | 62 (check time) |

The cell testbenches now use 1,485 of their 1,500 CPU s, mostly in `latch_tr`, `driver_tr` and `decoder_tr`. The trim sinks, the analog core and the digital section will add benches to this part, so its budget must be revisited before they come. `dac8` has no layout yet, so its DRC, LVS and extraction take no time, and the benches still run on the schematic.
