# Disable arcs at tt_025C_1v80, plain netlist

Written by `unfloat-audit report --corner tt_025C_1v80 --variant plain` from the cached ngspice runs.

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
