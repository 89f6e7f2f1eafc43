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

The `step` bench (`benches/step.sp`, post script `python3 -m penvane.measure.step`) switches the DAC from code 0 to 255 at the 10 ns clock edge and back at 20 ns, starting from the operating point of code 0, with the same clock, launch times and loads as the sine. Gear with a maximum step of 50 ps, KLU, a 32 ns run and three saved traces (`v(outp)`, `v(outn)`, `v(clk)`) keep `settle_ns` within 0.013 ns and `latency_ns` within 0.010 ns of the reference at all six corners. The tolerance is 0.05 ns, and a corner costs about 2,000 Newton iterations.

The figures come from `doc/trials/step_cost.py` on commit 7b3cc62, run on `views/spice/dac8.spice` in the sign-off's ngspice mode (`ngbehavior=hsa`), two ngspice processes at a time on a machine shared with other jobs. The reference uses the trapezoidal method at a 5 ps maximum step for 40 ns and saves every node. Every other set-up runs for 32 ns and saves three traces unless its name says otherwise (`_all` saves every node, `_40n` runs for 40 ns). CPU s is the user and system time of the ngspice process, and the iterations are the transient Newton iterations from `rusage all`. Two runs of the same reference deck took 98 and 121 CPU s, so compare set-ups by their iterations.

| Set-up | tt `settle_ns` | tt `latency_ns` | tt CPU s | tt iterations | ss_cold `settle_ns` | ss_cold `latency_ns` | ss_cold CPU s | ss_cold iterations |
|---|---|---|---|---|---|---|---|---|
| Reference, trapezoidal 5 ps | 3.3995 | 1.0542 | 111.9 | 19,421 | 3.5008 | 1.4785 | 100.9 | 18,840 |
| Trapezoidal 10 ps | 3.3997 | 1.0542 | 43.6 | 8,859 | 3.5009 | 1.4781 | 44.0 | 8,140 |
| Trapezoidal 20 ps | 3.4005 | 1.0546 | 22.4 | 4,797 | 3.5012 | 1.4772 | 26.2 | 4,482 |
| Trapezoidal 30 ps | 3.3990 | 1.0524 | 24.6 | 3,549 | 3.5009 | 1.4763 | 26.5 | 3,462 |
| Trapezoidal 50 ps | 3.4056 | 1.0578 | 19.0 | 2,287 | 3.5018 | 1.4778 | 15.2 | 2,292 |
| Trapezoidal 100 ps | 3.4263 | 1.0481 | 12.9 | 1,413 | 3.5351 | 1.4932 | 13.5 | 1,439 |
| Trapezoidal 200 ps | 3.4299 | 1.0124 | 11.0 | 1,029 | 3.4969 | 1.4797 | 9.4 | 1,020 |
| Trapezoidal 200 ps, trtol=1 | 3.3895 | 1.0604 | 13.8 | 1,381 | 3.4934 | 1.4873 | 15.6 | 1,433 |
| Gear 20 ps | 3.4010 | 1.0545 | 20.9 | 4,069 | 3.4999 | 1.4759 | 28.1 | 4,118 |
| Gear 30 ps | 3.4008 | 1.0540 | 21.0 | 2,898 | 3.4992 | 1.4761 | 23.1 | 2,928 |
| Gear 50 ps | 3.4077 | 1.0540 | 16.5 | 2,004 | 3.4995 | 1.4787 | 18.8 | 2,020 |
| Gear 70 ps | 3.3993 | 1.0550 | 15.5 | 1,607 | 3.4988 | 1.4789 | 19.2 | 1,629 |
| Gear 100 ps | 3.4050 | 1.0560 | 16.4 | 1,329 | 3.4540 | 1.4695 | 18.0 | 1,377 |
| Gear 200 ps, trtol=1 | 3.2264 | 1.0549 | 18.0 | 1,662 | 3.3276 | 1.4740 | 18.0 | 1,720 |
| Gear 50 ps, reltol=2e-3 | 3.4077 | 1.0630 | 17.8 | 1,910 | 3.4988 | 1.4818 | 18.2 | 1,947 |
| Gear 50 ps, `_all` | 3.4077 | 1.0540 | 18.3 | 2,004 | 3.4995 | 1.4787 | 21.1 | 2,020 |
| Gear 50 ps, `_40n` | 3.4077 | 1.0540 | 20.0 | 2,380 | 3.4995 | 1.4787 | 18.7 | 2,397 |
| Gear 50 ps, KLU (chosen) | 3.4077 | 1.0540 | 10.4 | 2,004 | 3.4995 | 1.4787 | 12.6 | 2,020 |
| Gear 70 ps, KLU | 3.3993 | 1.0550 | 11.5 | 1,607 | 3.4988 | 1.4789 | 13.8 | 1,629 |

The maximum step sets the cost. Up to 50 ps the number of time points is close to the run length divided by the step, at 2.4 to 2.9 Newton iterations a point.

The trapezoidal method holds the tolerance at tt and ss_cold up to 200 ps, but at 100 ps and 200 ps it moves `settle_ns` by up to 0.034 ns and `latency_ns` by up to 0.042 ns, and at 50 ps it moves `settle_ns` by 0.024 ns at ff_cold and fs_hot (table below). Gear stays within 0.008 ns at 50 ps and 0.002 ns at 70 ps, but is 0.047 ns off at 100 ps at ss_cold, and its error does not shrink steadily with the step. 50 ps is kept rather than 70 ps, which would save a fifth of the iterations but lies closer to the 100 ps step that nearly failed. Gear with trtol=1 at 200 ps is 0.173 ns off at both corners. The default reltol is kept, because reltol=2e-3 saves only 4 % to 5 % of the iterations and moves `latency_ns` by 0.009 ns. Saving every node gives the same figures and iterations for 1.8 to 2.3 CPU s more. A 40 ns run needs 19 % more iterations for the same figures, and 32 ns is the shortest run that holds the 2 ns kick window after the rising clock edge at 30 ns.

With KLU the figures agree with the default solver to four decimals at tt and ss_cold, with the same iteration counts and about 6 CPU s less. `tests/test_step.py` runs the bench at tt with and without KLU and requires the same figures, because KLU has returned a wrong sweep without an error on an extracted netlist before (R20).

The reference and three set-ups were also run at the other four corners. Each cell gives the difference in `settle_ns` and in `latency_ns` from the reference, in ns.

| Set-up | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|
| Reference `settle_ns`, `latency_ns` | 3.4283, 1.2498 | 3.3932, 0.9372 | 3.4606, 1.3565 | 3.3729, 0.9525 |
| Trapezoidal 20 ps | +0.0010, −0.0002 | +0.0007, −0.0009 | +0.0001, −0.0004 | +0.0046, +0.0006 |
| Trapezoidal 50 ps | +0.0055, +0.0032 | +0.0237, +0.0122 | −0.0032, +0.0007 | +0.0243, +0.0058 |
| Gear 50 ps, KLU (chosen) | +0.0100, +0.0095 | +0.0023, −0.0101 | −0.0001, +0.0022 | +0.0130, +0.0031 |
| Gear 70 ps, KLU | +0.0052, +0.0122 | +0.0037, −0.0164 | −0.0127, −0.0051 | +0.0142, +0.0007 |

The chosen set-up needed 1,974 to 1,994 iterations at these four corners. It was then run once at each corner with `signoff sim` on the schematic, one run at a time, with the same `step` entry as `signoff/dac8.toml`. CPU s is the whole command, post script included, measured with `/usr/bin/time`. The six runs took 92 CPU s against the 300 CPU s of the plan.

| Corner | `settle_ns` | `latency_ns` | `settle_outp_ns` | `kick_fall_mv` | `kick_rise_mv` | `kick_data_mv` | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 3.4077 | 1.0540 | 3.5276 | 0.192 | 0.0076 | 0.0039 | 13.0 |
| ss_hot | 3.4383 | 1.2593 | 3.6342 | 0.283 | 0.0090 | 0.0055 | 15.4 |
| ss_cold | 3.4995 | 1.4787 | 3.6162 | 0.441 | 0.0064 | 0.0222 | 15.6 |
| ff_cold | 3.3955 | 0.9272 | 3.4408 | 0.159 | 0.0060 | 0.0018 | 16.9 |
| sf_cold | 3.4605 | 1.3587 | 3.4230 | 0.363 | 0.0059 | 0.0221 | 14.7 |
| fs_hot | 3.3859 | 0.9557 | 3.6282 | 0.166 | 0.0104 | 0.0035 | 16.6 |

`kick_fall_mv` equals `tail_fall_mv` at every corner, so what it shows is the settling left over at the falling edge 5 ns after each step, not a kick from that edge. The kicks at the rising clock edge and the data edge stay below 0.025 mV, far inside the 1.25 mV band.

## Extracted stand-in

The DAC has no layout yet, so its transient cost on an extracted netlist is measured on a stand-in. The stand-in is the committed `dac8` netlist with each drawn cell replaced by its capacitance-only extraction from `signoff extract`. Extracted this way, the array's ground mesh becomes the single node `vss`, as it will in the sign-off's capacitance-only extraction of the whole DAC. The mesh's resistance is left out because no DAC-sized run can carry it (R30).

| Part of `dac8` | In the stand-in |
|---|---|
| `unit_array`, `switch_pair`, `switch_pair_32`, `switch_driver_1`, `switch_driver_32`, `decoder`, `binary_buffer`, `clock_buffer` | Magic's capacitance-only extraction |
| `switch_pair_2`, `switch_pair_4`, `switch_pair_8`, `switch_pair_16` | Schematic, because they are not drawn |
| Top level: the reference cascodes, the bias unit, the p-channel mirror, the replica stack and the unit cascodes of every source | Schematic |

The stand-in holds no wiring between cells. The output lines, the clock tree from `clock_buffer` to the twelve latches, the code lines and the drain buses from the array to the cascodes are not drawn yet, so its figures understate both the load and the cost of the finished DAC.

You build and run it from the project's root:

```
make build
.venv/bin/python doc/trials/standin.py cells
signoff extract build/standin/cells_c.toml unit_array switch_pair_32 switch_pair switch_driver_32 switch_driver_1 decoder binary_buffer clock_buffer
.venv/bin/python doc/trials/standin.py build
signoff sim build/standin/standin.toml sine --corner tt -j 1 --out DIR
```

`cells` writes a copy of `signoff/cells.toml` with `parasitics = "c"`. `build` writes `build/standin/dac8.spice`, the trial decks `standin_op`, `standin_step` and `standin_sine` in `build/standin/benches/`, and two copies of `signoff/dac8.toml` that list those decks beside the project's own benches. The copy `standin.toml` points `schematic` at the stand-in, and `schematic.toml` at the committed netlist. The script refuses an extraction that holds a resistor, whose ports differ from the schematic's or whose device count differs from its schematic cell's, and a device outside the model bins of the kit under `$PDK_ROOT`.

### Checks at tt

Both netlists hold 1,070 devices, and the count agrees cell by cell. The stand-in adds 614 capacitor lines, which become 1,454 capacitors once flattened. It keeps the schematic's 4,408 circuit equations and raises the matrix's non-zeros from 23,768 to 25,970. The netlist that `signoff sim build/standin/standin.toml` hands to ngspice holds those 614 capacitor lines, so the sign-off really simulates the stand-in.

The operating points come from `signoff sim build/standin/standin.toml standin_op --corner tt`. The deck holds each code with the clock high, puts 500 Ω to `vdda` on each output and sinks 10 µA into `iref`.

| Code | `outp` (µA) | Code × 2.5 µA | Error |
|---|---|---|---|
| 0 | 0.00013 | 0 | |
| 1 | 2.5019 | 2.5 | +0.08 % |
| 37 | 92.602 | 92.5 | +0.11 % |
| 128 | 320.34 | 320 | +0.11 % |
| 201 | 503.01 | 502.5 | +0.10 % |
| 255 | 638.12 | 637.5 | +0.10 % |

The schematic gives the same currents to five digits, as it should, because capacitance does not enter an operating point.

### The benches on the stand-in

The committed `step` and `sine` benches ran once at tt and ss_cold on the stand-in with `signoff sim build/standin/standin.toml BENCH --corner NAME -j 1`, two runs at a time. CPU s is the whole command, post script included, from `/usr/bin/time`. The schematic's times are those of the six-corner runs above, taken under a different load of the shared machine, so the ratio is good to about ±25 %.

| Bench | Corner | Stand-in CPU s | Schematic CPU s | `settle_ns` or `sfdr_db` | `latency_ns` or `distortion_dbc` | Other figures |
|---|---|---|---|---|---|---|
| `step` | tt | 18.2 | 13.0 | 3.83 ns | 2.30 ns | `settle_outp_ns` 3.97 ns, `kick_fall_mv` 2.67 mV |
| `step` | ss_cold | 19.5 | 15.6 | 3.64 ns | 3.81 ns | `settle_outp_ns` 4.82 ns, `kick_fall_mv` 21.7 mV |
| `sine` | tt | 113.4 | 133 | 60.46 dB | −70.0 dBc | `idd_ma` 0.753, `vcas_ripple_mv` 20.7, fitted delay 1.90 ns |
| `sine` | ss_cold | 120.4 | 118 | 57.82 dB | −57.8 dBc | `idd_ma` 0.742, `vcas_ripple_mv` 59.5, fitted delay 3.37 ns |

The stand-in costs about what the schematic does. The sine fits the plan's 150 CPU s a corner and the step its 50 CPU s, with the margin of the sine only about 20 %.

The figures move more than the cost. The clock-to-output latency rises from 1.05 ns to 2.30 ns at tt and from 1.48 ns to 3.81 ns at ss_cold, because `clock_buffer`, two reference inverters, now drives the extracted clock inputs of the twelve latches. At ss_cold the differential output is still 21.7 mV from its settled value at the next falling clock edge, `outp` alone settles in 4.82 ns, and the DAC's own distortion rises from −71.6 dBc to −57.8 dBc, which takes the SFDR from 60.5 dB to 57.8 dB. This is the hazard of R31 in a milder form, and the clock buffer and tree of the digital section must be sized on its extraction. `settle_ns` still meets its 5 ns row on the stand-in, because it is taken from the band exit.

An earlier run of the trial decks that `standin.py` writes (a 30 ns step at a 20 ps maximum step with the default solver, and the sine set-up above) gave the stand-in 1.25 to 1.41 times the schematic's time for the step and 0.97 to 1.07 times for the sine, with the same or fewer Newton iterations. KLU was not compared with the default solver on the stand-in, and only tt and ss_cold were run.

## Running the trial

Run the scripts from the repository root with the project's environment. Each runs every set-up of its bench at tt and ss_cold, two at a time, and prints its table above.

```
.venv/bin/python doc/trials/sine_cost.py --runs build/trials/sine
.venv/bin/python doc/trials/step_cost.py --out build/trials/step
```

The decks take the models from `$PDK_ROOT` through `Kit().header`, with the resistor and capacitor corners and the supply of each corner from `signoff/dac8.limits.toml`, and ngspice runs with `set num_threads=1`. A run whose folder already holds its results is not repeated, so you can add a set-up and run the script again. `--setups` and `--corners` take comma-separated names. The two reference runs take about 30 CPU minutes each.
