# Disable arcs at tt_025C_1v80, plain netlist

Written by `unfloat-audit report --corner tt_025C_1v80 --variant plain` from the cached ngspice runs of `make SET=all PROBES=full JOBS=6`.

Every disable transient is paired with a matched tail at the same pull resistance, load and V0, with the driver
already disabled and Z held at V0 until the hold opens. The residue, the crossing less that of its matched tail,
is fitted over eleven resistances a factor of root two apart by a constant and terms in R, R ln R and 1/R.
The constant is t_release. A point is a value when the constants fitted with the lowest and with the highest
resistance left out agree with the full fit within 1 ps or 2 %, whichever is larger, and V0 is within 2 % of the
rail. An arc is written only when every point of both edges converges and the off-grid check passes.

One row covers the loads of one slew. Where a column gives a range, it runs from the smallest to the largest load.
The straight line is the intercept of the raw crossings against R at the two lowest resistances, averaged over the
two smallest loads, without the matched tail.
The held current is the time at which the driver current into a source holding Z at V0 has fallen by 0.632120,
which is reported only. Times are in ps and resistances in kOhm.

## sky130_fd_sc_hd__ebufn_1

1429 transients, with the matched tails, the held-current runs and the solver check. The solver check runs at the
slowest slew and the smallest load.

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | -42.11, -48.75, -34.62 | -42.31, -49.20, -34.20 | 0.451 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 13.79, 13.42, 10.93 | 14.53, 14.26, 11.77 | 0.844 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | -42.31, -49.20, -34.20 | -42.31, -49.18, -34.04 | 0.157 | yes |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 14.53, 14.26, 11.77 | 14.51, 14.19, 11.90 | 0.128 | yes |

### three_state_disable cell_rise (0 to Z)

39 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 173 to 5536 | 1.62 | 16.6 to 19.8 | 0.42 | 0.119 | 7 of 7 | 9.8 | -7.8 | 35.6 to 35.7 |
| 23.1 | 173 to 5536 | 1.62 | 21.0 to 23.8 | 0.46 | 0.117 | 7 of 7 | 13.7 | 29.9 | 41.0 |
| 53.1 | 173 to 5536 | 1.62 | 27.0 to 28.9 | 0.70 | 0.181 | 7 of 7 | 18.7 | 39.1 | 52.4 |
| 122.5 | 173 to 7829 | 1.62 | 31.4 to 33.4 | 0.70 | 0.201 | 7 of 7 | 23.9 | 53.1 | 67.8 to 68.0 |
| 282.3 | 173 to 15658 | 1.62 | 30.9 to 35.0 | 0.69 | 0.168 | 7 of 7 | 22.3 | 72.1 | 84.1 to 84.9 |
| 650.7 | 173 to 44288 | 1.62 | 12.3 to 22.9 | 2.89 | 0.735 | 3 of 7 | 3.8 | 92.4 | 100.6 to 102.4 |
| 1500.0 | 173 to 88576 | 1.62 | -44.7 to -26.6 | 8.70 | 2.396 | 1 of 7 | -56.7 | 94.7 | 101.9 to 106.9 |

### three_state_disable cell_fall (1 to Z)

41 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 541 to 17312 | 1.54 | 4.7 to 7.8 | 0.50 | 0.133 | 7 of 7 | -31.7 | 30.7 | 29.7 to 31.8 |
| 23.1 | 541 to 17312 | 1.54 | 1.3 to 5.5 | 0.48 | 0.130 | 7 of 7 | -34.4 | 34.6 | 27.1 to 27.2 |
| 53.1 | 541 to 17312 | 1.54 | -5.9 to 1.3 | 0.59 | 0.155 | 7 of 7 | -40.3 | 47.2 | 28.3 to 28.5 |
| 122.5 | 541 to 17312 | 1.54 | -22.3 to -8.0 | 0.88 | 0.230 | 7 of 7 | -53.0 | 38.7 | 25.1 to 25.2 |
| 282.3 | 541 to 17312 | 1.54 | -58.6 to -21.9 | 0.56 | 0.240 | 7 of 7 | -81.7 | 43.6 | 15.6 to 16.0 |
| 650.7 | 541 to 34624 | 1.54 | -139.3 to -27.5 | 3.89 | 1.092 | 4 of 7 | -124.2 | 110.5 | -6.4 to -6.0 |
| 1500.0 | 541 to 97931 | 1.54 | -294.7 to 14.5 | 6.87 | 1.948 | 2 of 7 | -163.3 | 318.2 | -58.6 to -58.5 |

### Design-review case: cell_fall (1 to Z) at 1500 ps slew

| load fF | R | V0 off rail % | t_release | lowest R left out | highest R left out | allowed | residual | kit |
|---|---|---|---|---|---|---|---|---|
| 2.76 | 3060 to 97931 | 0.27 | 14.5 | 14.3 | 11.8 | 1.0 | 0.883 | -58.6 |
| 3.41 | 2164 to 69248 | 0.38 | -4.0 | -0.6 | -5.9 | 1.0 | 1.404 | -58.6 |
| 4.93 | 2164 to 69248 | 0.38 | -28.8 | -25.8 | -30.6 | 1.0 | 1.238 | -58.6 |
| 8.42 | 1082 to 34624 | 0.77 | -89.6 | -82.8 | -94.4 | 1.8 | 1.948 | -58.6 |
| 16.50 | 765 to 24483 | 1.09 | -158.7 | -154.0 | -163.5 | 3.2 | 1.690 | -58.6 |
| 35.16 | 541 to 17312 | 1.54 | -234.0 | -231.9 | -237.3 | 4.7 | 1.084 | -58.5 |
| 78.26 | 541 to 17312 | 1.54 | -294.7 | -293.8 | -296.7 | 5.9 | 0.588 | -58.5 |

## sky130_fd_sc_hd__ebufn_2

1484 transients, with the matched tails, the held-current runs and the solver check. The solver check runs at the
slowest slew and the smallest load.

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 0.58, -8.37, 11.41 | -0.62, -10.26, 11.29 | 1.892 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 39.27, 42.43, 32.54 | 38.42, 41.18, 32.75 | 1.252 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | -0.62, -10.26, 11.29 | 0.21, -9.03, 11.54 | 1.229 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 38.42, 41.18, 32.75 | 38.65, 41.43, 32.89 | 0.247 | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 0.21, -9.03, 11.54 | 0.19, -9.02, 11.47 | 0.079 | yes |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 38.65, 41.43, 32.89 | 38.68, 41.44, 33.02 | 0.129 | yes |

### three_state_disable cell_rise (0 to Z)

37 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 85 to 2726 | 1.64 | 20.9 to 26.2 | 0.55 | 0.140 | 7 of 7 | 16.3 | -7.0 | 46.7 |
| 23.1 | 85 to 2726 | 1.64 | 25.6 to 30.0 | 0.61 | 0.159 | 7 of 7 | 20.1 | 38.3 | 52.0 |
| 53.1 | 85 to 2726 | 1.64 | 34.1 to 36.4 | 0.82 | 0.216 | 7 of 7 | 27.6 | 49.6 | 63.4 to 63.7 |
| 122.5 | 85 to 5453 | 1.64 | 43.6 to 44.7 | 0.84 | 0.245 | 7 of 7 | 35.9 | 70.9 | 83.5 |
| 282.3 | 85 to 10906 | 1.64 | 49.1 to 52.6 | 1.13 | 0.279 | 6 of 7 | 39.6 | 99.7 | 108.4 to 109.4 |
| 650.7 | 85 to 21811 | 1.64 | 46.1 to 53.7 | 4.23 | 1.099 | 2 of 7 | 33.1 | 132.7 | 137.0 |
| 1500.0 | 85 to 61691 | 1.64 | -1.7 to 22.4 | 11.34 | 3.021 | 1 of 7 | -22.2 | 161.4 | 157.1 to 159.3 |

### three_state_disable cell_fall (1 to Z)

36 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 269 to 8608 | 1.60 | 4.6 to 9.3 | 0.55 | 0.267 | 7 of 7 | -31.5 | 19.5 | 37.4 to 37.7 |
| 23.1 | 269 to 8608 | 1.60 | 1.2 to 7.2 | 0.56 | 0.268 | 7 of 7 | -34.0 | 23.2 | 35.8 to 37.1 |
| 53.1 | 269 to 8608 | 1.60 | -6.2 to 2.8 | 0.73 | 0.262 | 7 of 7 | -40.0 | 34.4 | 35.3 to 38.5 |
| 122.5 | 269 to 8608 | 1.60 | -22.4 to -7.2 | 1.03 | 0.281 | 6 of 7 | -52.3 | 44.6 | 27.9 to 34.4 |
| 282.3 | 269 to 12174 | 1.60 | -58.6 to -19.2 | 1.47 | 0.440 | 6 of 7 | -79.8 | 62.4 | 11.9 to 22.7 |
| 650.7 | 269 to 24347 | 1.60 | -138.0 to -18.3 | 3.56 | 1.014 | 1 of 7 | -124.2 | 84.8 | -23.2 to -2.2 |
| 1500.0 | 269 to 68864 | 1.60 | -286.3 to 38.7 | 7.05 | 1.936 | 2 of 7 | -161.6 | 430.0 | -103.7 to -60.9 |

## sky130_fd_sc_hd__ebufn_8

1473 transients, with the matched tails, the held-current runs and the solver check. The solver check runs at the
slowest slew and the smallest load.

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 105.14, 95.82, 117.05 | 105.25, 96.07, 116.73 | 0.323 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 32.12, 33.28, 27.59 | 31.73, 32.50, 28.92 | 1.332 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 105.25, 96.07, 116.73 | 105.15, 95.88, 116.81 | 0.184 | yes |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 31.73, 32.50, 28.92 | 31.76, 32.56, 29.13 | 0.208 | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 31.76, 32.56, 29.13 | 30.87, 31.35, 27.78 | 1.342 | no |

The solver check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_solver_fall_1e-08.ebufn_8.tt_025C_1v80.plain: no solver setting down to reltol 1e-08 holds the fall disable constants within 0.2 ps (moves 1e-06: 1.33 ps; 1e-07: 0.21 ps; 1e-08: 1.34 ps).

### three_state_disable cell_rise (0 to Z)

40 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 21 to 675 | 1.66 | 33.4 to 41.6 | 0.63 | 0.163 | 7 of 7 | 31.5 | 55.5 | 70.5 to 70.6 |
| 23.1 | 21 to 675 | 1.66 | 38.2 to 45.4 | 0.70 | 0.174 | 7 of 7 | 35.5 | 60.7 | 74.5 to 75.1 |
| 53.1 | 21 to 675 | 1.66 | 49.1 to 53.1 | 0.85 | 0.224 | 7 of 7 | 45.1 | 72.1 | 84.5 to 85.5 |
| 122.5 | 21 to 1350 | 1.66 | 67.9 to 70.3 | 0.86 | 0.250 | 7 of 7 | 61.9 | 105.2 | 110.0 to 110.5 |
| 282.3 | 21 to 2701 | 1.66 | 89.5 to 92.5 | 1.38 | 0.343 | 7 of 7 | 82.4 | 152.9 | 149.1 to 150.2 |
| 650.7 | 21 to 7639 | 1.66 | 105.5 to 115.3 | 5.10 | 1.303 | 3 of 7 | 89.6 | 221.3 | 201.5 to 201.7 |
| 1500.0 | 30 to 15278 | 1.17 | 101.4 to 121.9 | 11.48 | 3.075 | 2 of 7 | 78.0 | 292.1 | 251.3 to 253.9 |

### three_state_disable cell_fall (1 to Z)

19 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 65 to 2086 | 1.65 | 5.6 to 7.5 | 1.24 | 0.340 | 3 of 7 | -33.7 | 24.6 | 51.5 to 51.6 |
| 23.1 | 65 to 2086 | 1.65 | 2.2 to 4.7 | 1.25 | 0.341 | 3 of 7 | -36.1 | 26.3 | 52.6 to 52.7 |
| 53.1 | 65 to 2086 | 1.65 | -5.3 to 0.1 | 1.27 | 0.345 | 3 of 7 | -41.0 | 44.5 | 53.1 to 53.2 |
| 122.5 | 65 to 2086 | 1.65 | -21.3 to -10.6 | 1.32 | 0.372 | 3 of 7 | -52.1 | 49.4 | 48.5 |
| 282.3 | 65 to 2951 | 1.65 | -56.7 to -23.2 | 1.25 | 0.383 | 4 of 7 | -79.3 | 73.8 | 31.9 |
| 650.7 | 65 to 8346 | 1.65 | -132.4 to -20.8 | 3.76 | 1.036 | 2 of 7 | -125.4 | 148.4 | -0.5 |
| 1500.0 | 65 to 16691 | 1.65 | -267.1 to 31.7 | 6.59 | 1.845 | 1 of 7 | -166.1 | 419.5 | -68.8 to -68.2 |

## sky130_fd_sc_hd__einvp_1

1429 transients, with the matched tails, the held-current runs and the solver check. The solver check runs at the
slowest slew and the smallest load.

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 271.51, 276.99, 266.92 | 271.72, 277.27, 266.89 | 0.282 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 265.48, 251.97, 280.10 | 266.42, 253.20, 279.72 | 1.232 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 271.72, 277.27, 266.89 | 271.74, 277.28, 266.88 | 0.024 | yes |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 266.42, 253.20, 279.72 | 266.26, 253.04, 279.88 | 0.163 | yes |

### three_state_disable cell_rise (0 to Z)

36 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 173 to 5536 | 1.62 | 1.6 to 4.7 | 0.46 | 0.121 | 7 of 7 | -6.3 | 10.2 | 12.9 |
| 23.1 | 173 to 5536 | 1.62 | -0.3 to 4.1 | 0.46 | 0.122 | 7 of 7 | -7.3 | 20.1 | 13.9 |
| 53.1 | 173 to 5536 | 1.62 | -4.4 to 4.3 | 0.43 | 0.117 | 7 of 7 | -8.9 | 27.9 | 13.2 to 13.3 |
| 122.5 | 173 to 7829 | 1.62 | -13.3 to 9.5 | 0.68 | 0.169 | 7 of 7 | -10.2 | 34.7 | 16.4 |
| 282.3 | 173 to 15658 | 1.62 | -30.0 to 29.9 | 1.36 | 0.358 | 3 of 7 | -2.4 | 65.7 | 17.0 |
| 650.7 | 173 to 44288 | 1.62 | -51.2 to 96.0 | 2.76 | 0.668 | 2 of 7 | 35.8 | 202.4 | 28.3 |
| 1500.0 | 173 to 88576 | 1.62 | -47.7 to 271.7 | 5.56 | 1.346 | 3 of 7 | 168.7 | 485.7 | 43.9 to 44.2 |

### three_state_disable cell_fall (1 to Z)

34 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 541 to 17312 | 1.54 | 39.3 to 44.6 | 0.71 | 0.204 | 7 of 7 | 3.1 | -6.8 | 95.7 to 95.9 |
| 23.1 | 541 to 17312 | 1.54 | 45.0 to 49.2 | 1.12 | 0.288 | 4 of 7 | 6.3 | 75.7 | 100.9 |
| 53.1 | 541 to 17312 | 1.54 | 54.0 to 59.3 | 1.26 | 0.347 | 4 of 7 | 16.6 | 89.2 | 115.7 |
| 122.5 | 541 to 17312 | 1.54 | 71.6 to 85.5 | 1.22 | 0.296 | 7 of 7 | 42.8 | 121.9 | 148.8 to 149.5 |
| 282.3 | 541 to 17312 | 1.54 | 115.2 to 128.6 | 3.45 | 0.896 | 4 of 7 | 89.7 | 182.4 | 212.1 |
| 650.7 | 541 to 34624 | 1.54 | 179.4 to 199.3 | 6.85 | 1.780 | 4 of 7 | 148.2 | 296.7 | 309.0 to 309.2 |
| 1500.0 | 541 to 97931 | 1.54 | 266.4 to 325.4 | 13.30 | 3.384 | 4 of 7 | 236.0 | 502.5 | 457.1 to 459.5 |

## sky130_fd_sc_hd__einvp_8

1472 transients, with the matched tails, the held-current runs and the solver check. The solver check runs at the
slowest slew and the smallest load.

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 296.07, 302.06, 288.73 | 296.37, 302.34, 289.07 | 0.348 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 394.67, 376.58, 413.61 | 394.98, 377.14, 412.61 | 1.001 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 296.37, 302.34, 289.07 | 296.39, 302.30, 289.28 | 0.210 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 394.98, 377.14, 412.61 | 394.82, 377.01, 412.69 | 0.164 | yes |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 296.39, 302.30, 289.28 | 296.37, 302.30, 289.28 | 0.020 | yes |

### three_state_disable cell_rise (0 to Z)

29 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 21 to 675 | 1.66 | 0.6 to 2.5 | 0.67 | 0.180 | 7 of 7 | -8.1 | 10.2 | 22.7 |
| 23.1 | 21 to 675 | 1.66 | 0.1 to 1.1 | 0.66 | 0.180 | 7 of 7 | -8.8 | 20.1 | 25.1 to 25.3 |
| 53.1 | 21 to 675 | 1.66 | -3.8 to 1.2 | 0.62 | 0.174 | 7 of 7 | -9.8 | 26.8 | 24.2 to 24.8 |
| 122.5 | 21 to 1350 | 1.66 | -11.9 to 10.5 | 1.13 | 0.311 | 4 of 7 | -10.6 | 51.1 | 26.7 to 28.8 |
| 282.3 | 21 to 2701 | 1.66 | -25.5 to 36.2 | 1.82 | 0.494 | 2 of 7 | -1.2 | 100.6 | 37.8 to 41.1 |
| 650.7 | 21 to 7639 | 1.66 | -36.3 to 109.6 | 3.94 | 1.059 | 1 of 7 | 36.6 | 297.4 | 63.8 to 67.6 |
| 1500.0 | 30 to 15278 | 1.17 | -6.3 to 296.4 | 7.11 | 1.932 | 1 of 7 | 174.0 | 691.7 | 116.1 to 124.5 |

### three_state_disable cell_fall (1 to Z)

38 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 65 to 2086 | 1.65 | 71.8 to 83.3 | 0.62 | 0.177 | 7 of 7 | 40.0 | 129.6 | 149.5 to 150.4 |
| 23.1 | 65 to 2086 | 1.65 | 78.0 to 86.8 | 1.17 | 0.325 | 7 of 7 | 43.3 | 135.9 | 153.3 to 154.7 |
| 53.1 | 65 to 2086 | 1.65 | 90.0 to 93.2 | 1.11 | 0.322 | 7 of 7 | 53.8 | 149.4 | 167.2 |
| 122.5 | 65 to 2086 | 1.65 | 112.1 to 121.8 | 2.08 | 0.517 | 7 of 7 | 83.8 | 181.1 | 196.5 |
| 282.3 | 65 to 2951 | 1.65 | 171.7 to 182.2 | 4.65 | 1.205 | 4 of 7 | 142.5 | 263.8 | 262.4 to 262.8 |
| 650.7 | 65 to 8346 | 1.65 | 252.6 to 284.1 | 10.89 | 2.899 | 3 of 7 | 220.1 | 441.3 | 366.7 to 369.4 |
| 1500.0 | 65 to 16691 | 1.65 | 395.0 to 466.4 | 17.85 | 4.552 | 3 of 7 | 336.6 | 721.2 | 529.8 |

## sky130_fd_sc_hd__einvn_4

1486 transients, with the matched tails, the held-current runs and the solver check. The solver check runs at the
slowest slew and the smallest load.

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 15.37, 6.04, 26.61 | 16.52, 7.50, 27.51 | 1.459 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 40.86, 43.15, 34.81 | 41.01, 43.29, 35.29 | 0.481 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 16.52, 7.50, 27.51 | 15.95, 6.68, 27.48 | 0.824 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 41.01, 43.29, 35.29 | 42.49, 45.51, 33.52 | 2.218 | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 15.95, 6.68, 27.48 | 15.98, 6.73, 27.55 | 0.070 | yes |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 42.49, 45.51, 33.52 | 41.25, 43.42, 35.43 | 2.090 | no |

The solver check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_solver_fall_1e-08.einvn_4.tt_025C_1v80.plain: no solver setting down to reltol 1e-08 holds the fall disable constants within 0.2 ps (moves 1e-06: 0.48 ps; 1e-07: 2.22 ps; 1e-08: 2.09 ps).

### three_state_disable cell_rise (0 to Z)

36 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 42 to 1354 | 1.65 | 22.4 to 26.0 | 0.45 | 0.118 | 7 of 7 | 14.7 | 36.4 | 48.4 to 48.5 |
| 23.1 | 42 to 1354 | 1.65 | 27.2 to 30.9 | 0.52 | 0.136 | 7 of 7 | 19.2 | 41.6 | 53.4 |
| 53.1 | 42 to 1354 | 1.65 | 36.7 to 38.8 | 0.77 | 0.204 | 7 of 7 | 27.8 | 53.1 | 64.6 to 64.9 |
| 122.5 | 42 to 2707 | 1.65 | 48.1 to 49.1 | 0.74 | 0.221 | 7 of 7 | 36.8 | 77.7 | 85.1 to 85.9 |
| 282.3 | 42 to 5414 | 1.65 | 56.4 to 59.4 | 1.37 | 0.342 | 5 of 7 | 44.3 | 110.2 | 113.0 to 113.5 |
| 650.7 | 42 to 15314 | 1.65 | 49.8 to 63.2 | 4.89 | 1.233 | 2 of 7 | 30.4 | 151.8 | 145.3 to 146.5 |
| 1500.0 | 42 to 30628 | 1.65 | 14.4 to 37.9 | 11.54 | 3.075 | 1 of 7 | -14.4 | 182.3 | 171.6 |

### three_state_disable cell_fall (1 to Z)

32 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 132 to 4224 | 1.63 | 4.9 to 8.3 | 0.69 | 0.172 | 7 of 7 | -33.9 | 18.8 | 39.1 |
| 23.1 | 132 to 4224 | 1.63 | 1.5 to 6.2 | 0.74 | 0.189 | 7 of 7 | -36.4 | 24.6 | 40.4 to 40.5 |
| 53.1 | 132 to 4224 | 1.63 | -5.9 to 1.7 | 0.89 | 0.223 | 7 of 7 | -42.0 | 47.1 | 41.1 to 42.2 |
| 122.5 | 132 to 4224 | 1.63 | -22.0 to -8.6 | 1.21 | 0.316 | 4 of 7 | -53.9 | 49.6 | 33.4 to 36.0 |
| 282.3 | 132 to 5974 | 1.63 | -58.3 to -20.3 | 1.41 | 0.430 | 5 of 7 | -81.1 | 78.3 | 18.3 to 22.0 |
| 650.7 | 132 to 16896 | 1.63 | -137.3 to -15.0 | 4.78 | 1.423 | 1 of 7 | -127.1 | 206.6 | -12.6 to -5.3 |
| 1500.0 | 132 to 33792 | 1.63 | -284.3 to 40.9 | 6.65 | 1.880 | 1 of 7 | -165.6 | 423.2 | -81.2 to -65.8 |
