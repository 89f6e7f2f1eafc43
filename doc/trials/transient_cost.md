# Transient cost trial

The DAC has two transient testbenches, and both run on the whole DAC at all six corners in every CI run. `sine` drives 7 cycles of a sine in 64 codes at 100 MS/s and prints the spectrum of the differential output, the DAC's own distortion, the ripple of the cascode bias and the supply current. `step` applies a full-scale step and prints the settling time. A transient of the whole DAC is the most expensive simulation in the sign-off, and the CI has 120 CPU minutes on two cores for everything. The plan gives the six sines 900 CPU s, which is 150 CPU s a corner, while an earlier sine at a 20 ps maximum step took 650 to 710 CPU s a corner (*Penvane architecture*, section Cost of the sign-off). This trial looks for the cheapest set-up whose figures stay with those of a reference run at a 5 ps maximum step, at tt and at ss_cold.

## The sine bench

`benches/make_sine.py` writes `benches/sine.sp`, and the post script is `python3 -m penvane.measure.sine`. The deck feeds `vdda` and `vddd` from `{vdd}` through their own sources, sinks 10 µA into `iref` from `vdda`, and loads each output with 500 Ω to `vdda` and 1 pF to ground.

| Item | Value |
|---|---|
| Clock | `pulse(0 {vdd} 0 50p 50p 4.95n 10n)`, so it falls at 5 ns and rises at every multiple of 10 ns |
| Data | Each code is launched 2.5 ns after a falling edge with 50 ps edges and is taken by the switches at the next rising edge |
| Codes | round(127.5 + 124.4 sin(2π · 7n/64 + 0.0172)) for n = 0 to 63, from 3 to 252 |
| Start | The operating point of the first applied code, which is the last code of the sine (50) |
| Settling | One clock, from 0 to 10 ns |
| Record | The 64 clocks from 10 ns to 650 ns |
| Saved traces | `v(outp)`, `v(outn)`, `v(xdac.vcas)`, `i(vdda)`, `i(vddd)` |

Note that the settling slots hold the last codes of the sine, so the record begins with the same step from code 50 to code 130 that ends every period. The operating point is found with the clock low, before the first rising edge, and the latches only take the first code at that edge.

The post script prints these figures:

| Figure | Definition |
|---|---|
| `sfdr_db` | SFDR of v(outp) − v(outn), interpolated at 32 fixed times per clock over the 64 clocks (2,048 points), rectangular window, over bins 1 to 32 (0 to 50 MHz) with the fundamental at bin 7 |
| `sfdr_ideal_db` | The same spectrum code on the 64 applied codes, 60.35 dB |
| `distortion_dbc` | Largest spur in bins 1 to 32, other than bin 7, of the error record against the record's fundamental |
| `vcas_ripple_mv` | Peak-to-peak of `v(xdac.vcas)` over the 64 clocks, at every time point of the run |
| `vcas_settled_ripple_mv` | Peak-to-peak of `v(xdac.vcas)` at the last sample of each clock, 9.69 ns after its rising edge |
| `idd_ma` | Current delivered by the `vdda` and `vddd` sources, loads included, integrated over the 64 clocks and divided by 640 ns |

The error record is the differential record less an ideal output, which is each code held for one clock from a delayed clock edge and passed through one pole, repeating every 64 clocks. The delay and the pole are fitted to the record by least squares, with the gain and the offset solved exactly at each trial pair. The search starts from the best point of a grid of delays from 0 to 5 ns and poles from 20 ps to 3 ns and ends with steps below 0.01 ps and 0.001 %. A fit that ends on the edge of its range fails the run. The script prints the fit as `fit_delay_ns`, `fit_tau_ns`, `fit_gain_mv` (per code), `fit_offset_mv` and `fit_rms_mv`. At tt the fit gives a delay of 0.729 ns after the rising clock edge, a pole of 0.502 ns and −2.503 mV a code, and 0.80 mV rms is left, most of it in the switching edges.

## Reference and tolerances

The reference uses Gear integration with reltol=1e-4 and the default trtol of 7, the default Sparse solver, three settling clocks and `tran 0.3125n 670n 0 5p`. It took 1,795 CPU s and 319,374 Newton iterations at tt, and 1,858 CPU s and 329,992 iterations at ss_cold.

A set-up is kept when `sfdr_db` stays within 0.3 dB, `distortion_dbc` within 2 dB and `idd_ma` within 0.5 % of the reference at both corners. `vcas_ripple_mv` must stay close, and is compared without a fixed bound.

## Set-ups tried

Every set-up below changes one thing from the chosen one, which is Gear with reltol=1e-4 and trtol=20, KLU, one settling clock and `tran 0.3125n 650n 0 500p`. Each run used the sign-off's model header and start-up file (`ngbehavior=hsa`, `num_threads=1`), the bench's deck with `rusage all` added at the end, and the committed netlist in place of the sign-off's copy of the cells.

| Set-up | Change |
|---|---|
| `chosen` | None |
| `chosen_sparse` | Sparse solver instead of KLU |
| `settling_0`, `settling_2` | No settling clock, two settling clocks |
| `trtol_7`, `trtol_30` | trtol of 7 (the default) and of 30 |
| `reltol_1e-3` | reltol=1e-3 |
| `chgtol_1e-13` | chgtol=1e-13 instead of the default 1e-14 |
| `step_200p`, `step_300p`, `step_1n` | Maximum step of 200 ps, 300 ps and 1 ns |
| `abstol_1e-11`, `vntol_1e-5` | abstol=1e-11, vntol=1e-5 |
| `trapezoidal` | Trapezoidal integration |
| `save_all` | Every node and branch saved |

The table gives each run and its differences from the reference in `sfdr_db`, `distortion_dbc`, `idd_ma` and `vcas_ripple_mv`. The CPU seconds are those of the ngspice process alone (`wait4`). The machine was shared with other simulations, so the CPU seconds of the same run vary by up to about 20 %, while the Newton iterations (ngspice's `rusage all`) do not vary.

| Set-up | Corner | CPU s | Newton iterations | Time points | `sfdr_db` | `distortion_dbc` | `idd_ma` | `vcas_ripple_mv` | Settled ripple (mV) | Against the reference |
|---|---|---|---|---|---|---|---|---|---|---|
| reference | tt | 1795 | 319374 | 135208 | 60.59 | −75.93 | 0.7102 | 16.67 | 3.62 | |
| reference | ss_cold | 1858 | 329992 | 135208 | 60.33 | −72.19 | 0.7014 | 38.60 | 2.92 | |
| chosen | tt | 122 | 28651 | 7030 | 60.50 | −75.36 | 0.7097 | 16.57 | 3.66 | kept: −0.09 dB, +0.57 dB, −0.063 %, −0.10 mV |
| chosen | ss_cold | 117 | 31116 | 7328 | 60.48 | −71.59 | 0.7010 | 41.23 | 3.04 | kept: +0.15 dB, +0.60 dB, −0.053 %, +2.63 mV |
| chosen_sparse | tt | 158 | 28652 | 7030 | 60.50 | −75.36 | 0.7097 | 16.57 | 3.66 | kept: −0.09 dB, +0.57 dB, −0.063 %, −0.10 mV |
| chosen_sparse | ss_cold | 172 | 31720 | 7328 | 60.48 | −71.59 | 0.7010 | 41.23 | 3.04 | kept: +0.15 dB, +0.60 dB, −0.053 %, +2.63 mV |
| settling_0 | tt | 136 | 28676 | 6925 | 48.88 | −50.95 | 0.7097 | 16.59 | 3.80 | moved: −11.71 dB, +24.97 dB, −0.061 %, −0.07 mV |
| settling_0 | ss_cold | 141 | 30648 | 7225 | 47.26 | −48.84 | 0.7013 | 41.39 | 3.20 | moved: −13.07 dB, +23.35 dB, −0.015 %, +2.79 mV |
| settling_2 | tt | 132 | 29167 | 7149 | 60.53 | −76.05 | 0.7098 | 16.62 | 3.62 | kept: −0.06 dB, −0.13 dB, −0.059 %, −0.05 mV |
| settling_2 | ss_cold | 131 | 31555 | 7428 | 60.44 | −72.07 | 0.7010 | 41.40 | 2.95 | kept: +0.12 dB, +0.12 dB, −0.052 %, +2.80 mV |
| trtol_7 | tt | 185 | 38987 | 10103 | 60.60 | −74.97 | 0.7099 | 16.14 | 3.66 | kept: +0.01 dB, +0.96 dB, −0.036 %, −0.52 mV |
| trtol_7 | ss_cold | 172 | 41166 | 10476 | 60.39 | −71.58 | 0.7011 | 39.29 | 3.04 | kept: +0.06 dB, +0.61 dB, −0.038 %, +0.69 mV |
| trtol_30 | tt | 113 | 26213 | 6341 | 60.53 | −75.03 | 0.7097 | 17.72 | 3.67 | kept: −0.06 dB, +0.90 dB, −0.070 %, +1.05 mV |
| trtol_30 | ss_cold | 127 | 27882 | 6349 | 59.76 | −70.37 | 0.7011 | 43.30 | 3.12 | moved: −0.57 dB, +1.82 dB, −0.042 %, +4.70 mV |
| reltol_1e-3 | tt | 83 | 15875 | 3936 | 57.24 | −62.64 | 0.7102 | 26.59 | 3.70 | moved: −3.35 dB, +13.29 dB, +0.006 %, +9.92 mV |
| reltol_1e-3 | ss_cold | 85 | 15967 | 3714 | 57.76 | −59.32 | 0.7016 | 32.07 | 3.11 | moved: −2.57 dB, +12.86 dB, +0.025 %, −6.53 mV |
| chgtol_1e-13 | tt | 99 | 16791 | 3944 | 57.28 | −63.24 | 0.7102 | 26.80 | 3.69 | moved: −3.31 dB, +12.69 dB, +0.006 %, +10.13 mV |
| chgtol_1e-13 | ss_cold | 97 | 17166 | 3820 | 57.79 | −63.36 | 0.7015 | 31.67 | 3.09 | moved: −2.53 dB, +8.83 dB, +0.016 %, −6.92 mV |
| step_200p | tt | 136 | 31854 | 8335 | 60.60 | −75.42 | 0.7098 | 16.75 | 3.67 | kept: +0.01 dB, +0.50 dB, −0.050 %, +0.08 mV |
| step_200p | ss_cold | 157 | 33338 | 8441 | 60.35 | −72.91 | 0.7011 | 39.94 | 3.05 | kept: +0.02 dB, −0.72 dB, −0.050 %, +1.34 mV |
| step_300p | tt | 131 | 29987 | 7526 | 60.45 | −74.57 | 0.7098 | 16.60 | 3.67 | kept: −0.14 dB, +1.36 dB, −0.057 %, −0.06 mV |
| step_300p | ss_cold | 133 | 31864 | 7664 | 60.41 | −70.42 | 0.7011 | 41.42 | 3.04 | kept: +0.08 dB, +1.77 dB, −0.049 %, +2.83 mV |
| step_1n | tt | 143 | 28049 | 6796 | 60.35 | −72.21 | 0.7097 | 16.59 | 3.66 | moved: −0.24 dB, +3.72 dB, −0.064 %, −0.07 mV |
| step_1n | ss_cold | 146 | 30192 | 7013 | 60.25 | −72.08 | 0.7010 | 41.04 | 3.04 | kept: −0.08 dB, +0.11 dB, −0.056 %, +2.44 mV |
| abstol_1e-11 | tt | 156 | 28382 | 7030 | 60.50 | −75.36 | 0.7097 | 16.57 | 3.66 | kept: −0.09 dB, +0.57 dB, −0.063 %, −0.10 mV |
| abstol_1e-11 | ss_cold | 167 | 30997 | 7328 | 60.48 | −71.58 | 0.7010 | 41.23 | 3.04 | kept: +0.15 dB, +0.61 dB, −0.053 %, +2.64 mV |
| vntol_1e-5 | tt | 137 | 28335 | 7030 | 60.50 | −75.36 | 0.7097 | 16.57 | 3.66 | kept: −0.09 dB, +0.56 dB, −0.063 %, −0.10 mV |
| vntol_1e-5 | ss_cold | 149 | 30786 | 7328 | 60.48 | −71.59 | 0.7010 | 41.23 | 3.04 | kept: +0.15 dB, +0.60 dB, −0.053 %, +2.63 mV |
| trapezoidal | tt | 123 | 23495 | 5607 | 60.33 | −76.29 | 0.7102 | 21.56 | 3.69 | kept: −0.26 dB, −0.36 dB, +0.006 %, +4.89 mV |
| trapezoidal | ss_cold | 114 | 24933 | 5616 | 60.28 | −74.08 | 0.7014 | 38.58 | 3.02 | kept: −0.05 dB, −1.89 dB, −0.004 %, −0.02 mV |
| save_all | tt | 142 | 28651 | 7030 | 60.50 | −75.36 | 0.7097 | 16.57 | 3.66 | kept: −0.09 dB, +0.57 dB, −0.063 %, −0.10 mV |
| save_all | ss_cold | 145 | 31116 | 7328 | 60.48 | −71.59 | 0.7010 | 41.23 | 3.04 | kept: +0.15 dB, +0.60 dB, −0.053 %, +2.63 mV |

One settling clock is needed and enough. Without it the record starts on the operating point of its first code, so the step from the last code into the first one is missing and the latches take their first code inside the record, which costs 12 dB to 13 dB of SFDR. A second settling clock moved `sfdr_db` by less than 0.04 dB and `distortion_dbc` by 0.5 dB to 0.7 dB toward the reference, for 2 % more iterations.

The tolerances decide the set-up. reltol=1e-3 and chgtol=1e-13 halve the iterations but move `sfdr_db` by 2.5 dB to 3.4 dB and `distortion_dbc` by 9 dB to 13 dB. trtol=30 saves 9 % to 10 % of the iterations and moves `sfdr_db` at ss_cold by 0.57 dB. A 1 ns maximum step saves only 2 % to 3 %, because the edges and not the maximum step set most time points, and it moves `distortion_dbc` at tt by 3.7 dB. abstol=1e-11 and vntol=1e-5 save about 1 % and change no figure. The default trtol of 7 costs 32 % to 36 % more iterations, and 200 ps or 300 ps steps 2 % to 11 % more, for figures that are in part closer to the reference but within the same tolerances.

Trapezoidal integration ran to the end at both corners and needed 18 % to 20 % fewer iterations. It stayed inside the tolerances, but at their edge (−0.26 dB of SFDR at tt, −1.89 dB of distortion at ss_cold), and its bias ripple at tt was 4.9 mV above the reference. It is not used, because its margins here are thin and an earlier trial of the project reported a sine under trapezoidal integration that stopped with "Timestep too small" at a clock edge, which this trial did not see.

Saving every node left the iterations exactly as they were and wrote 130 MB of raw file a run, against 0.3 MB for the five saved traces. Its CPU seconds were 17 % and 24 % above the chosen set-up's, which is inside the spread of the shared machine, so the trial cannot say what the writing itself costs.

Note that `distortion_dbc` scatters by about ±1.9 dB among set-ups that all lie close to the reference, so its tolerance of 2 dB is about as tight as the simulator allows.

## Chosen set-up

The bench runs Gear integration with reltol=1e-4 and trtol=20, solved with KLU, from the operating point of its first code with one settling clock, as `tran 0.3125n 650n 0 500p`, and saves five traces. It needed 28,651 Newton iterations at tt and 31,116 at ss_cold, about a tenth of the reference, and 117 CPU s to 122 CPU s in the trial runs. Its figures stayed within 0.15 dB of SFDR, 0.60 dB of distortion and 0.063 % of supply current of the reference at both corners. Its ripple matched the reference within 0.1 mV at tt and read 2.6 mV (7 %) high at ss_cold.

KLU and the default Sparse solver gave the same figures at both corners (`chosen` and `chosen_sparse`), within 2e-5 dB of SFDR and distortion and 1e-8 of supply current, with the same number of iterations to within 2 %. KLU needed 23 % fewer CPU seconds at tt and 32 % fewer at ss_cold. `tests/test_sine.py` repeats the comparison on a sine shortened to one settling clock and three clocks at tt, where the two differential records agreed to better than 0.1 µV.

## Six corners

The chosen set-up ran once at each corner with `signoff sim` on the schematic, from a configuration with the same `sine` entry as `signoff/dac8.toml` (`sfdr_model_delta_db` is not printed, because the behavioural model is not written yet). The CPU seconds are those of the whole `signoff sim` command, post script included, taken with `/usr/bin/time` while three corners ran at once on the shared machine.

| Corner | `sfdr_db` | `sfdr_ideal_db` | `distortion_dbc` | `vcas_ripple_mv` | Settled ripple (mV) | `idd_ma` | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 60.50 | 60.35 | −75.36 | 16.57 | 3.66 | 0.7097 | 133 |
| ss_hot | 60.38 | 60.35 | −78.27 | 12.84 | 3.59 | 0.6940 | 130 |
| ss_cold | 60.48 | 60.35 | −71.59 | 41.23 | 3.04 | 0.7010 | 118 |
| ff_cold | 60.32 | 60.35 | −73.73 | 22.22 | 3.65 | 0.7385 | 156 |
| sf_cold | 60.70 | 60.35 | −75.65 | 51.11 | 3.80 | 0.7142 | 119 |
| fs_hot | 60.29 | 60.35 | −81.33 | 12.17 | 4.13 | 0.7126 | 148 |

The six corners took 803 CPU s against the 900 CPU s of the plan, but ff_cold took 156 CPU s, above the 150 CPU s target for one corner. The trial's own run of the same deck at ff_cold, while the machine was less busy, needed 30,473 iterations and 138 CPU s, and at fs_hot 29,952 iterations and 137 CPU s, so the corner is not harder than ss_cold, which points to the load. Note that the margin to the target is only 8 % to 20 % on this machine. The trial's deck differs from the sign-off's only in the order in which the cells are written. The two gave the same figures at tt and ss_cold, and at ff_cold they differed by 0.29 dB of distortion and 0.15 mV of ripple.

Every corner meets `sfdr` (at least 48 dB), its stretch of 55 dB and `supply_current` (at most 1.2 mA). `vcas_ripple` (at most 0.36 mV) fails at every corner, as expected without the bias decoupling, and the stretch row `distortion` (at most −80 dBc) is met only at fs_hot.

The ripple of the cascode bias has two parts. At every code change the switching edges kick `vcas` for about a nanosecond, by up to 6 mV at ss_hot and fs_hot and up to 30 mV at ss_cold, and between the edges its level wanders with the code by 3.0 mV to 4.1 mV peak to peak. `vcas_ripple_mv` holds both, so it reads 12 mV to 51 mV, while the settled ripple agrees with the ±1.8 mV of an earlier trial (*Penvane architecture*, section Bias). The locked row was set at a tenth of that ripple, so the decoupling will have to cut the edge kicks by 34 to 142 times to meet it as the figure is now taken.

## Step

The step trial is recorded by its own script, `doc/trials/step_cost.py`.

## Running the trial

Run the script from the repository root with the project's environment. It runs every set-up at tt and ss_cold, two at a time, and prints the table above.

```
.venv/bin/python doc/trials/sine_cost.py --runs build/trials/sine
```

The decks take the models from `$PDK_ROOT` through `Kit().header`, with the resistor and capacitor corners and the supply of each corner from `signoff/dac8.limits.toml`, and ngspice runs with `set num_threads=1`. A run whose folder already holds its results is not repeated, so you can add a set-up and run the script again. `--setups` and `--corners` take comma-separated names. The two reference runs take about 30 CPU minutes each.
