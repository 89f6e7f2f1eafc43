# Unit source area

This page is written by `python -m penvane.sizing.unit_area` (part of `make sizing`), run on 2026-12-19 23:24 UTC with 2 workers in 80 s. Do not edit it by hand.

The unit source of `dac8` is one `nfet_01v8_lvt` that carries 2.5 µA with its drain held near 0.35 V by the native cascode above it. Its size must give a unit mismatch σ(I)/I of at most 1.1 %, and its drain-source voltage must stay at least 50 mV above the BSIM saturation voltage (vdsat) at every sign-off corner. This page sizes it on a grid of W and L.

## Method

The gate voltage of each size is found at tt (27 °C) with 2.5 µA forced into the drain and a high-gain source driving the gate, so the drain settles at 0.35 V. The operating point also gives gm/Id and vdsat.

A pair of separate instances is then biased at that gate voltage with both drains at 0.35 V, and 200 mismatch samples are drawn in one ngspice run per size. Each size has a seed range of its own. For every sample ΔI/I = (I1 − I2) / ((I1 + I2) / 2), and σ_pair is its standard deviation. The two devices are independent, so the σ of one unit is σ_pair / √2.

Every deck and its log are kept in `build/sizing/unit_area/`, one folder per deck, so you can run any of them again by hand.

The kit draws the threshold voltage of one device with σ(Vth) = 5.456 mV·µm / √(WL), so a pair is expected near σ_pair = √2 × σ(Vth) × gm/Id. This is the Vth term of the area relation in *High-Speed Design of High-Resolution DACs*, section 4.2.6.1 (equation 4.11), in which gm/Id stands for 2 / (VGS − VT) and the β term is absent because the kit does not vary the mobility.

## Matching

| W (µm) | L (µm) | Area (µm²) | VGS (V) | gm/Id (1/V) | σ_pair (%) | σ_unit (%) | σ_pair × √(WL) (%·µm) | Simulated / expected |
|---|---|---|---|---|---|---|---|---|
| 1 | 2 | 2 | 0.6663 | 8.89 | 4.91 | 3.48 | 6.95 | 1.013 |
| 1 | 4 | 4 | 0.7498 | 6.18 | 2.43 | 1.72 | 4.86 | 1.018 |
| 1 | 6 | 6 | 0.8191 | 4.91 | 1.63 | 1.15 | 3.99 | 1.053 |
| 1 | 7 | 7 | 0.8508 | 4.44 | 1.48 | 1.05 | 3.93 | 1.146 |
| 1 | 8 | 8 | 0.8814 | 4.02 | 1.19 | 0.84 | 3.38 | 1.088 |
| 1.5 | 2 | 3 | 0.6193 | 10.92 | 4.61 | 3.26 | 7.99 | 0.948 |
| 1.5 | 4 | 6 | 0.6819 | 7.85 | 2.67 | 1.89 | 6.54 | 1.080 |
| 1.5 | 6 | 9 | 0.7352 | 6.38 | 1.68 | 1.19 | 5.05 | 1.026 |
| 1.5 | 7 | 10.5 | 0.7592 | 5.88 | 1.48 | 1.05 | 4.81 | 1.061 |
| 1.5 | 8 | 12 | 0.7819 | 5.45 | 1.27 | 0.90 | 4.40 | 1.047 |
| 2 | 2 | 4 | 0.5921 | 12.40 | 4.43 | 3.13 | 8.86 | 0.926 |
| 2 | 4 | 8 | 0.6439 | 9.14 | 2.66 | 1.88 | 7.53 | 1.068 |
| 2 | 6 | 12 | 0.6889 | 7.51 | 1.73 | 1.22 | 5.99 | 1.034 |
| 2 | 7 | 14 | 0.7091 | 6.95 | 1.54 | 1.09 | 5.76 | 1.075 |
| 2 | 8 | 16 | 0.7282 | 6.48 | 1.14 | 0.81 | 4.57 | 0.913 |
| 2.5 | 2 | 5 | 0.5736 | 13.55 | 4.64 | 3.28 | 10.37 | 0.992 |
| 2.5 | 4 | 10 | 0.6187 | 10.20 | 2.27 | 1.61 | 7.19 | 0.913 |
| 2.5 | 6 | 15 | 0.6584 | 8.45 | 1.67 | 1.18 | 6.48 | 0.993 |
| 2.5 | 7 | 17.5 | 0.6763 | 7.84 | 1.43 | 1.01 | 5.97 | 0.987 |
| 2.5 | 8 | 20 | 0.6930 | 7.33 | 1.29 | 0.91 | 5.75 | 1.016 |
| 3 | 2 | 6 | 0.5597 | 14.47 | 3.98 | 2.81 | 9.74 | 0.872 |
| 3 | 4 | 12 | 0.6002 | 11.09 | 2.42 | 1.71 | 8.38 | 0.979 |
| 3 | 6 | 18 | 0.6363 | 9.26 | 1.78 | 1.26 | 7.55 | 1.057 |
| 3 | 7 | 21 | 0.6525 | 8.61 | 1.53 | 1.08 | 7.02 | 1.056 |
| 3 | 8 | 24 | 0.6676 | 8.07 | 1.33 | 0.94 | 6.52 | 1.047 |

With 200 samples each σ is known to about ±5 % (one standard error).

## Pelgrom fit

The fit σ_pair = A / √(WL) weights every size by its own expected σ, because all of them carry the same relative error. A is then the mean of σ_pair × √(WL) over the grid. The same fit on the expected values gives the expected coefficient.

| Quantity | Value |
|---|---|
| A, simulated (%·µm) | 6.383 |
| A, expected (%·µm) | 6.367 |
| Simulated / expected | 1.003 |
| Area for σ_unit = 1.1 % (µm²) | 16.84 |

Note that at a fixed current gm/Id rises with W, which cancels most of the gain from the wider gate. σ_pair therefore follows L far more closely than WL, and σ_pair × √(WL) is not constant over the grid. A is a grid average, and its area for 1.1 % is a guide between neighbouring sizes rather than a design value.

## Headroom

At each corner the gate voltage is found again for 2.5 µA, as the mirror would set it, and vdsat is read at VDS = 0.35 V. The table gives the margin 0.35 V − vdsat in mV. The supply of a corner does not enter, because the drain is held by the cascode.

| W (µm) | L (µm) | tt | ss_hot | ss_cold | ff_cold | sf_cold | fs_hot | Worst |
|---|---|---|---|---|---|---|---|---|
| 1 | 2 | 174 | 140 | 202 | 211 | 207 | 146 | 140 |
| 1 | 4 | 92 | 41 | 137 | 147 | 142 | 48 | 41 |
| 1 | 6 | 35 | -33 | 90 | 103 | 97 | -23 | -33 |
| 1 | 7 | 8 | -68 | 69 | 84 | 77 | -57 | -68 |
| 1 | 8 | -17 | -103 | 50 | 65 | 58 | -90 | -103 |
| 1.5 | 2 | 204 | 179 | 231 | 234 | 233 | 181 | 179 |
| 1.5 | 4 | 140 | 101 | 178 | 184 | 181 | 104 | 101 |
| 1.5 | 6 | 95 | 47 | 142 | 149 | 145 | 51 | 47 |
| 1.5 | 7 | 75 | 22 | 126 | 133 | 130 | 27 | 22 |
| 1.5 | 8 | 57 | -1 | 111 | 119 | 115 | 4 | -1 |
| 2 | 2 | 222 | 199 | 246 | 248 | 247 | 201 | 199 |
| 2 | 4 | 167 | 134 | 201 | 204 | 203 | 136 | 134 |
| 2 | 6 | 129 | 88 | 170 | 175 | 172 | 91 | 88 |
| 2 | 7 | 112 | 68 | 157 | 161 | 159 | 71 | 68 |
| 2 | 8 | 97 | 49 | 144 | 149 | 147 | 53 | 49 |
| 2.5 | 2 | 234 | 213 | 256 | 258 | 257 | 214 | 213 |
| 2.5 | 4 | 185 | 155 | 216 | 218 | 217 | 157 | 155 |
| 2.5 | 6 | 151 | 116 | 189 | 192 | 190 | 118 | 116 |
| 2.5 | 7 | 137 | 98 | 177 | 180 | 179 | 100 | 98 |
| 2.5 | 8 | 123 | 82 | 166 | 169 | 168 | 84 | 82 |
| 3 | 2 | 242 | 223 | 263 | 264 | 264 | 224 | 223 |
| 3 | 4 | 198 | 171 | 227 | 229 | 228 | 172 | 171 |
| 3 | 6 | 167 | 135 | 202 | 205 | 203 | 137 | 135 |
| 3 | 7 | 154 | 119 | 191 | 194 | 193 | 121 | 119 |
| 3 | 8 | 142 | 104 | 181 | 184 | 183 | 106 | 104 |

## Choice

A size is accepted when its worst margin is at least 50 mV and its σ_unit is at most 1.1 %. When σ_unit lies within one standard error of the limit, the simulated value cannot decide, and the size is accepted only if its area is at least the 16.84 µm² that the fit needs. Among the accepted sizes the smallest area is chosen, and a tie goes to the wider margin.

| W (µm) | L (µm) | Area (µm²) | σ_unit (%) | Worst margin (mV) | Worst corner | Matching | Headroom | Note |
|---|---|---|---|---|---|---|---|---|
| 1 | 8 | 8 | 0.84 | -103 | ss_hot | pass | fail |  |
| 1.5 | 6 | 9 | 1.19 | 47 | ss_hot | fail | fail | plan |
| 1.5 | 8 | 12 | 0.90 | -1 | ss_hot | pass | fail |  |
| 2 | 8 | 16 | 0.81 | 49 | ss_hot | pass | fail |  |
| 2.5 | 7 | 17.5 | 1.01 | 98 | ss_hot | pass | pass | chosen |
| 2.5 | 8 | 20 | 0.91 | 82 | ss_hot | pass | pass |  |
| 3 | 7 | 21 | 1.08 | 119 | ss_hot | pass | pass |  |
| 3 | 8 | 24 | 0.94 | 104 | ss_hot | pass | pass |  |

The unit changes from W = 1.5 µm, L = 6 µm (9 µm²) to W = 2.5 µm, L = 7 µm (17.5 µm²), because the plan's size leaves only 47 mV of headroom and gives σ_unit = 1.19 %. The chosen size gives σ_unit = 1.01 % with 98 mV of headroom at its worst corner.

W = 2 µm, L = 8 µm meets the matching limit but misses the headroom limit by 0.7 mV at ss_hot.
