# Switch timing spread

This page is written by `python -m penvane.sizing.switch_timing` (part of `make sizing`), run on 2026-12-20 21:04 UTC with 2 workers in 14 s. Do not edit it by hand.

Every current source of `dac8` is steered by a pair of `nfet_01v8_lvt` switches (L = 0.15 µm, W = 0.42 µm per LSB of weight) whose drains sit on the two outputs. Each switch gate has its own swing-reduced driver (SRD), which drives the gate to the supply to turn the switch on and to a low level near 1 V to turn it off. A threshold mismatch between the two switches moves the moment at which the pair hands its current over, and this page estimates that timing spread by formula and by Monte Carlo for the 1 LSB and 32 LSB switches. It also adds up the drain capacitance that the switches put on one output.

## Testbench

The bench holds one pair of separate switch instances with their bodies at ground, an ideal tail current of 2.5 µA per LSB and both drains held 0.16 V below the supply by voltage sources. Each gate is driven by its own SRD, and the two SRDs get complementary inputs, stepped between 0 V and the supply with 50 ps edges. Every run is at tt (1.5 V, 27 °C). Each weight's SRD has the pull-up M2 and accelerator M5 that the driver procedure chose for it.

| Device | Type | W/L at 1 LSB (µm) | W/L at 32 LSB (µm) | Drain | Gate | Source | Body |
|---|---|---|---|---|---|---|---|
| M2 | `pfet_01v8` | 3/0.21 | 3/0.15 | out | in | vdd | vdd |
| MS | `nfet_01v8_lvt` | 0.42/0.15 | 0.42/0.15 | out | in | x | 0 |
| MB | `nfet_01v8_lvt` | 0.42/16 | 0.42/16 | x | vdd | 0 | 0 |
| M3 | `nfet_03v3_nvt` | 0.42/0.9 | 0.42/0.9 | vdd | vdd | out | 0 |
| M5 | `pfet_01v8_hvt` | 0.42/0.25 | 1/0.25 | out | inbar | 0 | vdd |

In the SRD, `in` is the driver's own input, `inbar` is the input of the other driver and `x` is the node between MS and MB. Every drain and source has the 0.29 µm diffusion of a single finger. Wiring is not included.

The edge turns switch a off and switch b on. The switching time is the moment at which the two channel currents (the BSIM `id` of each switch) are equal, taken from the midpoint of the input edge. The drain terminal currents are not used, because while the gates move they carry gate-drain displacement current larger than the 1 LSB pair current. The transient runs with a maximum step of 0.5 ps. The nominal edge is run again with 0.1 ps steps to show that the step does not move the split.

## Formula

By *High-Speed Design of High-Resolution DACs*, section 4.3.1 (equations 4.13 to 4.15), the switching time of a pair spreads with

σ_Δt = A_VT × Cox × √(WL) / I_drive

where A_VT is the threshold mismatch coefficient of the pair, Cox the gate oxide capacitance, W and L the switch size and I_drive the current that charges the switch gate while it changes state. A_VT is √2 times the kit's coefficient for one device, because the two switches draw their thresholds independently. Cox is computed from the model's oxide thickness and permittivity.

| Kit figure | Value |
|---|---|
| toxe (nm) | 4.1480 |
| epsrox | 3.9 |
| Cox (fF/µm²) | 8.325 |
| A_VT, one device (mV·µm) | 5.456 |
| A_VT, pair (mV·µm) | 7.716 |

The pair hands its current over when the difference of its two gate voltages equals the threshold difference. Both gates move at that moment, so a threshold error shifts the split by the threshold difference divided by the sum of the two gate slopes. I_drive is therefore the sum of the currents that the two SRDs deliver into their switch gates at the nominal split. Each is read through a 0 V source between the SRD output and the gate, so the current that charges the SRD's own output capacitance is left out. C_in is I_drive divided by the sum of the gate slopes, which is the gate capacitance that the switches actually present while they change state.

## Nominal edge

| Quantity | 1 LSB | 32 LSB |
|---|---|---|
| Switch W (µm) | 0.42 | 13.44 |
| Pair current (µA) | 2.5 | 80 |
| SRD low level before the edge (V) | 1.025 | 1.020 |
| Off-going gate peak (V) | 1.730 | 1.586 |
| Off-going gate minimum (V) | 0.417 | 0.850 |
| Off-going gate at the end of the run (V) | 0.734 | 0.870 |
| Split after the input midpoint (ps) | 29.3 | 46.4 |
| Split moved by a 0.1 ps step (ps) | 0.0020 | -0.0033 |
| Current out of the off-going gate (µA) | 9.77 | 76.94 |
| Current into the on-going gate (µA) | 9.07 | 104.00 |
| I_drive (µA) | 18.84 | 180.94 |
| Sum of the gate slopes (mV/ps) | 58.49 | 13.02 |
| C_in (fF) | 0.322 | 13.892 |
| Cox × W × L (fF) | 0.524 | 16.783 |

The off-going gate first rises above the supply, because the rising input couples into the SRD output through the gates of M2 and MS, and then falls below the SRD's static low level. The run ends 0.375 ns after the input midpoint, and the minimum is read up to that moment.

## Timing spread

Each Monte Carlo batch runs 30 samples in one ngspice process, with seeds 1 to 30 set by `setseed` ahead of every `reset`. In the main batches every device draws its threshold from the kit, including the SRDs. The switches-only batches use the same seeds with the SRDs' mismatch masked, so they show the part of the spread that the formula describes. The slope estimate is the pair's threshold σ divided by the sum of the simulated gate slopes, which is the formula with C_in in place of Cox × W × L.

| Quantity | 1 LSB | 32 LSB |
|---|---|---|
| Formula σ (ps) | 0.856 | 0.504 |
| Slope estimate σ (ps) | 0.526 | 0.417 |
| Monte Carlo σ, every device (ps) | 0.731 ± 0.096 | 0.817 ± 0.107 |
| Monte Carlo σ, switches only (ps) | 0.589 ± 0.077 | 0.406 ± 0.053 |
| Monte Carlo mean split (ps) | 29.5 | 46.6 |
| Formula / Monte Carlo, every device | 1.17 | 0.62 |
| Formula / Monte Carlo, switches only | 1.45 | 1.24 |

The ± figures are one standard error of a σ from 30 samples, about 13 %. Against the switches-only spread the formula differs mainly by Cox × W × L / C_in, which is 1.63 and 1.21 for the 1 LSB and 32 LSB switches. The slope estimate, which uses the simulated slopes instead, comes to 0.89 and 1.03 times the switches-only spread. The SRDs' own mismatch adds about 0.43 ps and 0.71 ps in quadrature, which the formula leaves out.

The sign-off limit `switch_timing_spread` is 20 ps (σ over 30 samples), measured by the `switch_mc` testbench from the gate crossing rather than from the input edge. Both Monte Carlo figures are below it.

## Output capacitance

One output carries the drains of 12 switches with 255 LSB of width in total (107.10 µm), which are the binary switches of 1 to 16 LSB and 7 unary switches of 32 LSB. The drain capacitance of an on and an off switch of every size is taken from an AC run at 10 MHz, with the drain at 0.16 V below the supply, the on gate at the supply, the off gate at the 32 LSB SRD's low level (1.020 V) and the pair's current in an ideal tail.

| Switch (LSB) | W (µm) | On (fF) | Off (fF) |
|---|---|---|---|
| 1 | 0.42 | 0.282 | 0.252 |
| 2 | 0.84 | 0.576 | 0.501 |
| 4 | 1.68 | 1.167 | 0.998 |
| 8 | 3.36 | 2.340 | 1.993 |
| 16 | 6.72 | 4.661 | 3.981 |
| 32 | 13.44 | 9.324 | 7.957 |

| Code | On width on `outp` (LSB) | Switch capacitance (fF) | Share of the 200 fF budget (%) |
|---|---|---|---|
| 0 | 0 | 63.4 | 32 |
| 128 | 128 | 68.9 | 34 |
| 255 | 255 | 74.3 | 37 |

The worst case is 74.3 fF, which leaves 126 fF of the budget for wiring and everything else on the output.

## Estimates

The formula σ, the slope estimate and the output capacitance are estimates. The formula is first order in the gate slope and leaves out the SRDs' mismatch, and the capacitance leaves out wiring and assumes single-finger diffusions. The Monte Carlo σ is a simulation of the kit's mismatch model on this bench with 30 samples.

## Running

You run the procedure with `python -m penvane.sizing.switch_timing`. It takes the corner from `signoff/cells.limits.toml`, writes its decks and logs to `build/sizing/switch_timing` and this page to `doc/sizing/switch_timing.md`. `PENVANE_WORKERS` sets the number of ngspice processes. The tests in `tests/test_sizing_switch_timing.py` check the formula and hold it to the 1 LSB Monte Carlo.
