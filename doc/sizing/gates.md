# Thermometer decoder gate sizing

This page is written by `python -m penvane.sizing.gates` (part of `make sizing`), run on 2026-12-20 01:48 UTC with 2 workers in 20 s. Do not edit it by hand.

The DAC's 3-to-7 thermometer decoder is built from static CMOS NAND gates and inverters only, with `nfet_01v8` and `pfet_01v8` devices of L = 0.15 µm at VDD = 1.5 V. Every gate is sized to have the delay of one reference inverter driving the same load, by the method of *High-Speed Design of High-Resolution DACs*, section 4.4.3 (equations 4.19 to 4.24). All figures on this page are for tt at 27 °C.

## Unit resistances

A unit device is W/L = 0.42/0.15 µm. R_eqn and R_eqp are the resistances of one unit device, so a device of width W has R = R_eq × 0.42 µm / W. They are defined as the resistance that makes τ = 0.7 R C give the simulated 50 % delay of a unit inverter (both devices of unit size) with a 1 ps input step. The fit takes the slope of delay over load between 10 fF and 40 fF, so the inverter's own drain capacitance drops out. Note that these are not the values of the 0.35 µm process that the thesis quotes.

| Device | R per unit device (kΩ) | R for W/L = 1 (kΩ) |
|---|---|---|
| NMOS (R_eqn) | 9.37 | 26.2 |
| PMOS (R_eqp) | 25.96 | 72.7 |

## Capacitances

Each capacitance is the charge that a unit device takes at its gate or drain over a whole switching event, from off (gate at its off level, drain at the far rail) to on (gate at its on level, drain at its own rail), divided by VDD. The charges are integrated from the source currents in a transient that moves the drain first with the gate off and then the gate with no drain-source voltage, so the device never conducts. Small-signal `cgg` and `capbd` at the two end states are not used, because they leave out the charge carried by the gate-drain capacitance while the drain swings against the gate, and they give too small a load. Every drain and source has the 0.29 µm diffusion of a single finger from Magic's generator. Wires are short and neglected.

| Device | Gate (fF/µm) | Drain (fF/µm) |
|---|---|---|
| NMOS | 1.45 | 1.32 |
| PMOS | 1.08 | 1.02 |

## Reference inverter

The reference inverter has a unit NMOS (W_N = 0.42 µm) and a PMOS R_eqp / R_eqn = 2.77 times as wide, rounded to the 10 nm grid (W_P = 1.16 µm). Its pull-down and pull-up resistances are 9.37 kΩ and 9.40 kΩ.

## Decoder

Each output is reached through two gate levels. T5 = A(B+C) is taken as NAND(NAND(A, B), NAND(A, C)), so it shares NAND(A, B) with T6. A NAND gate with N inputs has N times the reference NMOS width in its stack and the reference PMOS width, so its pull-down matches the reference inverter and so does a single conducting PMOS. The first input of a NAND is the one nearest the output.

| Gate | Type | Inputs | Output | W_N (µm) | W_P (µm) |
|---|---|---|---|---|---|
| ia | INV | A | AN | 0.42 | 1.16 |
| ib | INV | B | BN | 0.42 | 1.16 |
| ic | INV | C | CN | 0.42 | 1.16 |
| g1 | NAND3 | AN, BN, CN | T1 | 1.26 | 1.16 |
| g2 | NAND2 | AN, BN | T2 | 0.84 | 1.16 |
| nbc | NAND2 | B, C | BCN | 0.84 | 1.16 |
| g3 | NAND2 | AN, BCN | T3 | 0.84 | 1.16 |
| g4 | INV | AN | T4 | 0.42 | 1.16 |
| nab | NAND2 | A, B | ABN | 0.84 | 1.16 |
| nac | NAND2 | A, C | ACN | 0.84 | 1.16 |
| g5 | NAND2 | ABN, ACN | T5 | 0.84 | 1.16 |
| g6 | INV | ABN | T6 | 0.42 | 1.16 |
| nabc | NAND3 | A, B, C | ABCN | 1.26 | 1.16 |
| g7 | INV | ABCN | T7 | 0.42 | 1.16 |

## Loads and delays

The load of each gate is C_self + C_fanout, with the wire neglected. Every decoder output drives 1 reference inverter, which stands for the input inverter of the latch. The `decoder_tr` testbench loads every output with the whole extracted latch instead. The predicted delay is 0.7 R C_L with the worse of the gate's pull-down and pull-up resistances.

The simulated delay is taken with the gate's real fanout gates as its load. Their other inputs are held high so that they switch, and their own outputs carry capacitors equal to their fanout loads. Each input of the gate is stepped down and back up in turn with 1 ps edges while the others are held high, and the table gives the worst of all these delays.

| Gate | Fanout | C_self (fF) | C_fanout (fF) | C_L (fF) | Predicted (ps) | Simulated, first input (ps) | Simulated, worst (ps) | Worst edge | Worst / predicted |
|---|---|---|---|---|---|---|---|---|---|
| ia | g1, g2, g3, g4 | 1.74 | 9.89 | 11.63 | 76.5 | 71.4 | 71.4 | fall from A | 0.93 |
| ib | g1, g2 | 1.74 | 5.55 | 7.29 | 48.0 | 46.9 | 46.9 | fall from B | 0.98 |
| ic | g1 | 1.74 | 3.08 | 4.82 | 31.7 | 32.7 | 32.7 | fall from C | 1.03 |
| g1 | 1 × reference | 5.22 | 1.86 | 7.08 | 46.6 | 40.2 | 72.9 | rise from CN | 1.56 |
| g2 | 1 × reference | 3.48 | 1.86 | 5.34 | 35.1 | 31.7 | 43.5 | rise from BN | 1.24 |
| nbc | g3 | 3.48 | 2.47 | 5.95 | 39.1 | 34.8 | 46.6 | rise from C | 1.19 |
| g3 | 1 × reference | 3.48 | 1.86 | 5.34 | 35.1 | 31.7 | 43.5 | rise from BCN | 1.24 |
| g4 | 1 × reference | 1.74 | 1.86 | 3.60 | 23.7 | 24.5 | 24.5 | fall from AN | 1.04 |
| nab | g5, g6 | 3.48 | 4.33 | 7.81 | 51.4 | 46.6 | 58.7 | rise from B | 1.14 |
| nac | g5 | 3.48 | 2.47 | 5.95 | 39.1 | 34.8 | 46.6 | rise from C | 1.19 |
| g5 | 1 × reference | 3.48 | 1.86 | 5.34 | 35.1 | 31.7 | 43.5 | rise from ACN | 1.24 |
| g6 | 1 × reference | 1.74 | 1.86 | 3.60 | 23.7 | 24.5 | 24.5 | fall from ABN | 1.04 |
| nabc | g7 | 5.22 | 1.86 | 7.08 | 46.6 | 40.5 | 73.1 | rise from C | 1.57 |
| g7 | 1 × reference | 1.74 | 1.86 | 3.60 | 23.7 | 24.5 | 24.5 | fall from ABCN | 1.04 |

| Type | Worst / predicted | First input / predicted |
|---|---|---|
| INV | 0.93 to 1.04 | 0.93 to 1.04 |
| NAND2 | 1.14 to 1.24 | 0.89 to 0.91 |
| NAND3 | 1.56 to 1.57 | 0.86 to 0.87 |

The inverters follow the prediction. A NAND gate is slowest when the input at the bottom of its stack falls. Its PMOS then also charges the internal stack nodes through the NMOS devices that are still on, and equation 4.24 counts only the capacitance on the output. From the input nearest the output the NAND gates are faster than the prediction. The self capacitance counts every PMOS drain with the charge of a whole switching event, while a PMOS that stays off takes less. Note that you should connect the latest-arriving signal to the input nearest the output when a NAND path is critical.

## Function check

The whole decoder is simulated at transistor level and stepped through the eight codes, each held for 2 ns with 20 ps input edges. Every output is sampled at 90 % of the hold time. A level above 90 % of VDD reads as 1, one below 10 % as 0, and anything between counts as an error.

| A | B | C | Table T7 to T1 | Simulated T7 to T1 | Match |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 0000000 | 0000000 | yes |
| 0 | 0 | 1 | 0000001 | 0000001 | yes |
| 0 | 1 | 0 | 0000011 | 0000011 | yes |
| 0 | 1 | 1 | 0000111 | 0000111 | yes |
| 1 | 0 | 0 | 0001111 | 0001111 | yes |
| 1 | 0 | 1 | 0011111 | 0011111 | yes |
| 1 | 1 | 0 | 0111111 | 0111111 | yes |
| 1 | 1 | 1 | 1111111 | 1111111 | yes |

All 56 outputs match the table.
