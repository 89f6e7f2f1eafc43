# Gradient figures of the unit array

This page is written by `make gradients` (`python -m penvane.primitives.sequences`) from the DAC's 17 x 17 core. Do not edit it by hand.

Positions are counted in unit pitches from the centre of the core. The linear errors are the sums of a unit gradient in x or y over the units of each source. The quadratic error is the sum of x² + y² over the units less the weight times its mean over all the sources. The thermometer rows accumulate the unary sources in their switching order.

## rowwise

```
source   units       x       y   error x   error y   error r²
u1          32   -0.47   -7.53     -15.0    -241.0     1082.7
u2          32   -0.34   -5.66     -11.0    -181.0      346.7
u3          32   -0.22   -3.78      -7.0    -121.0     -181.3
u4          32   -0.06   -1.91      -2.0     -61.0     -500.3
u5          32    0.16    0.12       5.0       4.0     -598.3
u6          32   -0.16    2.16      -5.0      69.0     -477.3
u7          32   -0.03    4.03      -1.0     129.0      -93.3
b16         16    0.06    5.44       1.0      87.0      162.4
b8           8    2.50    6.00      20.0      48.0       19.2
b4           4    0.00    6.50       0.0      26.0      215.6
b2           2   -5.50    7.00     -11.0      14.0       68.8
b1           1    0.00    0.00       0.0       0.0      -45.1
```

| Code | Error x | Error y | Error x² + y² |
|---|---|---|---|
| 1 | -11.7 | -212.5 | 1082.7 |
| 2 | -19.5 | -365.0 | 1429.5 |
| 3 | -23.2 | -457.5 | 1248.2 |
| 4 | -21.9 | -490.1 | 747.9 |
| 5 | -13.7 | -457.6 | 149.7 |
| 6 | -15.4 | -360.1 | -327.6 |
| 7 | -13.2 | -202.6 | -420.8 |

Worst accumulated error: 1429.5

## centroid

```
source   units       x       y   error x   error y   error r²
u1          32    0.00    0.00       0.0       0.0    -1301.3
u2          32    0.00    0.00       0.0       0.0      170.7
u3          32    0.00    0.00       0.0       0.0     -981.3
u4          32    0.00    0.00       0.0       0.0     -405.3
u5          32    0.00    0.00       0.0       0.0      746.7
u6          32    0.00    0.00       0.0       0.0     1578.7
u7          32    0.00    0.00       0.0       0.0      426.7
b16         16    0.00    0.00       0.0       0.0     -282.7
b8           8    0.00    0.00       0.0       0.0        6.7
b4           4    0.00    0.00       0.0       0.0       57.3
b2           2    0.00    0.00       0.0       0.0       34.7
b1           1    0.00    0.00       0.0       0.0      -50.7
```

| Code | Error x | Error y | Error x² + y² |
|---|---|---|---|
| 1 | 0.0 | 0.0 | -1301.3 |
| 2 | 0.0 | 0.0 | -1130.7 |
| 3 | 0.0 | 0.0 | -2112.0 |
| 4 | 0.0 | 0.0 | -2517.3 |
| 5 | 0.0 | 0.0 | -1770.7 |
| 6 | 0.0 | 0.0 | -192.0 |
| 7 | 0.0 | 0.0 | 234.7 |

Worst accumulated error: 2517.3

## hierarchical

```
source   units       x       y   error x   error y   error r²
u1          32    0.00    0.00       0.0       0.0      170.7
u2          32    0.00    0.00       0.0       0.0     -405.3
u3          32    0.00    0.00       0.0       0.0      746.7
u4          32    0.00    0.00       0.0       0.0    -1301.3
u5          32    0.00    0.00       0.0       0.0     1578.7
u6          32    0.00    0.00       0.0       0.0     -981.3
u7          32    0.00    0.00       0.0       0.0      426.7
b16         16    0.00    0.00       0.0       0.0     -282.7
b8           8    0.00    0.00       0.0       0.0        6.7
b4           4    0.00    0.00       0.0       0.0       57.3
b2           2    0.00    0.00       0.0       0.0       34.7
b1           1    0.00    0.00       0.0       0.0      -50.7
```

| Code | Error x | Error y | Error x² + y² |
|---|---|---|---|
| 1 | 0.0 | 0.0 | 170.7 |
| 2 | 0.0 | 0.0 | -234.7 |
| 3 | 0.0 | 0.0 | 512.0 |
| 4 | 0.0 | 0.0 | -789.3 |
| 5 | 0.0 | 0.0 | 789.3 |
| 6 | 0.0 | 0.0 | -192.0 |
| 7 | 0.0 | 0.0 | 234.7 |

Worst accumulated error: 789.3
