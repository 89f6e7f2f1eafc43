# CI time

The times below come from one run of `.ci/run` on a clean clone of commit 92f7572, started on 2026-12-20 at 03:37 UTC on this machine with the run held to two cores (`taskset -c 0,1`) and an empty `HOME`. The whole run took 43.4 minutes against the limit of 60 minutes. `signoff` ran two simulations at a time. A second run on commit 853d55e, in the same way, took 35.8 minutes.

## Stages

| Stage | Wall time |
|---|---|
| Python environment and packages | 35 s |
| `make test` (1076 tests, 5 listed misses) | 154 s |
| `make build` and the ring check | 48 s |
| `signoff run signoff/cells.toml` | 12.4 min |
| `signoff run signoff/dac8.toml` | 27.4 min |
| Total | 43.4 min |

## Checks of the sign-off

These are the seconds that `signoff` reports for each check. Checks of one configuration overlap, so they add up to more than the stage.

| Configuration | Check | Time (s) |
|---|---|---|
| cells | `drc` | 32 |
| cells | `lvs` | 42 |
| cells | `pex` | 103 |
| cells | `spec` | 636 |
| cells | `faults` (4 patches) | 106 |
| cells | `rebuilt` | 1 |
| dac8 | `spec` | 1209 |
| dac8 | `faults` (`unary_half_width`) | 410 |

## Testbenches

The simulation time of each testbench is the sum over its runs, from the time each run's deck was written to the time of its last output file.

| Testbench | Runs | Simulation time (s) |
|---|---|---|
| `unit_mc` | 30 | 108 |
| `mirror_dc` | 6 | 56 |
| `cell_dc` | 6 | 38 |
| `switch_mc` | 30 | 64 |
| `array_dc` | 6 | 194 |
| `srd_dc` | 30 | 129 |
| `latch_tr` | 6 | 216 |
| `driver_tr` | 6 | 102 |
| `decoder_tr` | 6 | 334 |
| `linearity` | 36 | 2390 |

A `linearity` run takes 56 s to 68 s at most corners and samples, 95 s at ss_cold and 429 s at ff_cold, where ngspice falls back to gmin stepping at nearly every code. The ff_cold run sets the length of the `unary_half_width` fault, which simulates the six corners again.
