# Disable arcs at ff_n40C_1v95, plain netlist

Written by `unfloat-audit report --corner ff_n40C_1v95 --variant plain` from the cached ngspice runs of `make CORNERS=ff_n40C_1v95 tt_100C_1v80 ss_100C_1v40 PROBES=full JOBS=6`.

Every disable transient runs beside its post-edge tail, a second instance of the cell in the same transient with
the same enable edge, whose Z a 1 S hold keeps at the run's V0 until the opening time. The opening time is taken
per edge and slew from the output stack's gate that turns off, as the time it settles within 5 % of the supply of
its off level, plus 50 ps. The residue, the run's crossing from the input midpoint less the tail's crossing from its
opening, is fitted over eleven resistances a factor of root two apart by a constant and terms in R, R ln R and
1/R. The constant is t_release. A point is a value when the constants fitted with the lowest and with the highest
resistance left out agree with the full fit within 1 ps or 2 %, whichever is larger, and V0 is within 2 % of the
rail. The solver check runs at the slowest slew and the smallest load. The opening check runs at the fastest
slew and the smallest load, where it opens every tail 500 ps later and must move no constant by more than 0.2 ps.
An arc is written only when every point of both edges converges, both checks hold on both edges and the off-grid
check passes.

One row covers the loads of one slew. Where a column gives a range, it runs from the smallest to the largest load.
The straight line is the intercept of the raw crossings against R at the two lowest resistances, averaged over the
two smallest loads, without the tail.
The held current is the time at which the driver current into a source holding Z at V0 has fallen by 0.632120,
which is reported only. The cell current at opening is what the cell still drives into a tail's hold when it opens,
the largest over the loads and resistances of the slew. Times are in ps and resistances in kOhm.

## sky130_fd_sc_hd__ebufn_1

1158 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_193_369# | 16.0 | 66.0 | 17.6 | 0.046 |
| cell_rise (0 to Z) | 23.1 | a_193_369# | 20.3 | 70.3 | 22.0 | 0.056 |
| cell_rise (0 to Z) | 53.1 | a_193_369# | 26.2 | 76.2 | 26.9 | 0.055 |
| cell_rise (0 to Z) | 122.5 | a_193_369# | 32.0 | 82.0 | 34.2 | 0.114 |
| cell_rise (0 to Z) | 282.3 | a_193_369# | 34.1 | 84.1 | 38.5 | 0.017 |
| cell_rise (0 to Z) | 650.7 | a_193_369# | 23.8 | 73.8 | 33.3 | 0.029 |
| cell_rise (0 to Z) | 1500.0 | a_193_369# | -20.1 | 29.9 | -5.4 | 0.057 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 23.5 | 0.577 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 27.5 | 0.577 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 44.4 | 0.469 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 43.2 | 0.469 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 45.4 | 0.469 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 118.8 | 0.606 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 232.7 | 0.531 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | -94.64, -94.74, -94.54 | -94.73, -94.86, -94.56 | 0.118 | yes |
| cell_fall (1 to Z) | 1e-06 | tau/200 | -4.88, -7.50, -3.04 | -4.77, -7.33, -3.10 | 0.170 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 2.74 | 11.19, 11.18, 11.21 | 11.18, 11.16, 11.20 | 0.013 | yes |
| cell_fall (1 to Z) | 10.0 | 2.74 | 2.80, 2.79, 2.82 | 2.91, 2.88, 2.98 | 0.153 | yes |

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 113 to 3616 | 1.63 | 11.1 to 11.2 | 0.03 | 0.013 | 7 of 7 | 6.4 | 17.6 | 24.8 |
| 23.1 | 113 to 3616 | 1.63 | 13.9 to 14.1 | 0.04 | 0.015 | 7 of 7 | 9.3 | 22.0 | 28.8 |
| 53.1 | 113 to 3616 | 1.63 | 16.2 to 16.8 | 0.03 | 0.008 | 7 of 7 | 11.9 | 26.9 | 34.8 to 35.3 |
| 122.5 | 113 to 7232 | 1.63 | 15.7 to 17.6 | 0.08 | 0.030 | 7 of 7 | 9.9 | 34.2 | 39.6 to 40.3 |
| 282.3 | 113 to 14464 | 1.63 | 6.6 to 11.0 | 0.09 | 0.069 | 7 of 7 | -1.1 | 38.5 | 38.2 to 39.2 |
| 650.7 | 113 to 40910 | 1.63 | -25.8 to -16.0 | 0.26 | 0.127 | 7 of 7 | -36.8 | 33.3 | 21.8 to 22.6 |
| 1500.0 | 113 to 81821 | 1.63 | -116.6 to -94.6 | 0.47 | 0.133 | 7 of 7 | -128.3 | -5.4 | -40.7 to -35.0 |

### three_state_disable cell_fall (1 to Z)

42 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 459 to 14688 | 1.56 | 2.4 to 2.8 | 0.07 | 0.031 | 7 of 7 | -27.0 | 23.5 | 19.6 |
| 23.1 | 459 to 14688 | 1.56 | -0.6 to 0.6 | 0.06 | 0.026 | 7 of 7 | -29.5 | 27.5 | 18.9 to 19.0 |
| 53.1 | 459 to 14688 | 1.56 | -7.4 to -3.6 | 0.07 | 0.030 | 7 of 7 | -34.5 | 44.4 | 18.0 to 18.3 |
| 122.5 | 459 to 14688 | 1.56 | -22.1 to -11.3 | 0.35 | 0.118 | 7 of 7 | -45.1 | 43.2 | 14.0 to 14.1 |
| 282.3 | 459 to 14688 | 1.56 | -55.4 to -21.0 | 0.71 | 0.268 | 7 of 7 | -69.1 | 45.4 | 6.5 |
| 650.7 | 459 to 41544 | 1.56 | -129.7 to -27.7 | 2.49 | 0.714 | 4 of 7 | -108.9 | 118.8 | -9.7 |
| 1500.0 | 459 to 83088 | 1.56 | -277.4 to -4.9 | 4.11 | 1.153 | 3 of 7 | -154.1 | 232.7 | -44.6 to -44.3 |

### Design-review case: cell_fall (1 to Z) at 1500 ps slew

| load fF | R | V0 off rail % | t_release | lowest R left out | highest R left out | allowed | residual | kit |
|---|---|---|---|---|---|---|---|---|
| 2.74 | 2596 to 83088 | 0.28 | -4.9 | -7.5 | -3.0 | 1.0 | 0.965 | -44.6 |
| 3.46 | 2596 to 83088 | 0.28 | -18.5 | -21.1 | -16.2 | 1.0 | 0.899 | -44.6 |
| 5.23 | 1836 to 58752 | 0.39 | -44.5 | -43.5 | -43.5 | 1.0 | 0.741 | -44.4 |
| 9.53 | 918 to 29376 | 0.78 | -96.6 | -92.5 | -99.2 | 1.9 | 1.153 | -44.4 |
| 20.04 | 649 to 20772 | 1.11 | -160.3 | -157.8 | -163.0 | 3.2 | 0.906 | -44.4 |
| 45.72 | 459 to 14688 | 1.56 | -226.7 | -226.0 | -228.3 | 4.5 | 0.469 | -44.3 |
| 108.45 | 459 to 14688 | 1.56 | -277.4 | -277.3 | -278.2 | 5.5 | 0.261 | -44.3 |

## sky130_fd_sc_hd__ebufn_2

1191 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_214_47# | 23.0 | 73.0 | 23.7 | 0.015 |
| cell_rise (0 to Z) | 23.1 | a_214_47# | 27.1 | 77.1 | 27.9 | 0.030 |
| cell_rise (0 to Z) | 53.1 | a_214_47# | 36.0 | 86.0 | 35.7 | 0.070 |
| cell_rise (0 to Z) | 122.5 | a_214_47# | 46.3 | 96.3 | 49.3 | 0.260 |
| cell_rise (0 to Z) | 282.3 | a_214_47# | 55.0 | 105.0 | 61.1 | 0.050 |
| cell_rise (0 to Z) | 650.7 | a_214_47# | 53.6 | 103.6 | 66.7 | 0.040 |
| cell_rise (0 to Z) | 1500.0 | a_214_47# | 20.4 | 70.4 | 41.4 | 0.083 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 15.2 | 0.511 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 19.5 | 0.533 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 24.9 | 0.533 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 30.5 | 0.511 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 35.0 | 0.489 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 158.3 | 0.714 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 326.0 | 0.598 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | -55.85, -56.37, -55.10 | -54.78, -54.99, -54.57 | 1.380 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 19.94, 16.49, 21.28 | 20.12, 16.70, 21.43 | 0.218 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | -54.78, -54.99, -54.57 | -55.13, -55.37, -54.77 | 0.374 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 20.12, 16.70, 21.43 | 20.11, 16.72, 21.31 | 0.111 | yes |
| cell_rise (0 to Z) | 1e-08 | tau/800 | -55.13, -55.37, -54.77 | -55.12, -55.36, -54.76 | 0.017 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 3.34 | 14.87, 14.87, 14.87 | 14.89, 14.89, 14.89 | 0.028 | yes |
| cell_fall (1 to Z) | 10.0 | 3.34 | 2.96, 2.95, 2.99 | 3.17, 3.13, 3.23 | 0.235 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.ff_n40C_1v95.plain: opening the tails 500 ps later moves the fall disable constants by 0.24 ps, over 0.2 ps (slew 10.0 ps, load 3.34 fF; 2.96, 2.95, 2.99 ps against 3.17, 3.13, 3.23 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 56 to 1786 | 1.65 | 14.3 to 14.9 | 0.01 | 0.003 | 7 of 7 | 11.1 | 23.7 | 32.3 to 32.4 |
| 23.1 | 56 to 1786 | 1.65 | 18.0 to 18.7 | 0.00 | 0.002 | 7 of 7 | 15.0 | 27.9 | 36.4 |
| 53.1 | 56 to 1786 | 1.65 | 22.6 to 24.3 | 0.02 | 0.007 | 7 of 7 | 20.3 | 35.7 | 44.8 to 45.0 |
| 122.5 | 56 to 5050 | 1.65 | 25.6 to 29.1 | 0.06 | 0.016 | 7 of 7 | 20.2 | 49.3 | 52.6 to 53.5 |
| 282.3 | 56 to 10101 | 1.65 | 21.5 to 28.6 | 0.07 | 0.020 | 7 of 7 | 13.5 | 61.1 | 58.2 |
| 650.7 | 56 to 28570 | 1.65 | -3.4 to 10.7 | 0.12 | 0.040 | 7 of 7 | -17.1 | 66.7 | 48.8 to 50.1 |
| 1500.0 | 79 to 57139 | 1.17 | -82.1 to -55.1 | 0.38 | 0.107 | 7 of 7 | -100.5 | 41.4 | 2.3 to 2.8 |

### three_state_disable cell_fall (1 to Z)

39 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 229 to 7328 | 1.61 | 2.3 to 3.0 | 0.03 | 0.010 | 7 of 7 | -26.7 | 15.2 | 25.7 to 25.8 |
| 23.1 | 229 to 7328 | 1.61 | -0.7 to 1.1 | 0.05 | 0.020 | 7 of 7 | -28.9 | 19.5 | 25.1 to 25.2 |
| 53.1 | 229 to 7328 | 1.61 | -7.4 to -2.6 | 0.03 | 0.013 | 7 of 7 | -33.6 | 24.9 | 25.6 to 25.8 |
| 122.5 | 229 to 7328 | 1.61 | -22.0 to -9.1 | 0.41 | 0.136 | 7 of 7 | -43.3 | 30.5 | 20.9 to 21.1 |
| 282.3 | 229 to 10363 | 1.61 | -55.0 to -16.3 | 1.02 | 0.314 | 6 of 7 | -67.5 | 35.0 | 12.8 to 12.9 |
| 650.7 | 229 to 29312 | 1.61 | -127.4 to -17.4 | 2.15 | 0.625 | 3 of 7 | -107.0 | 158.3 | -3.4 to -3.2 |
| 1500.0 | 229 to 58624 | 1.61 | -267.2 to 20.1 | 3.41 | 1.145 | 2 of 7 | -151.9 | 326.0 | -39.8 to -39.3 |

## sky130_fd_sc_hd__ebufn_8

1180 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_301_47# | 44.0 | 94.0 | 40.5 | 0.102 |
| cell_rise (0 to Z) | 23.1 | a_301_47# | 48.2 | 98.2 | 44.7 | 0.092 |
| cell_rise (0 to Z) | 53.1 | a_301_47# | 58.1 | 108.1 | 57.0 | 0.222 |
| cell_rise (0 to Z) | 122.5 | a_301_47# | 78.7 | 128.7 | 80.5 | 0.662 |
| cell_rise (0 to Z) | 282.3 | a_301_47# | 103.5 | 153.5 | 112.0 | 0.292 |
| cell_rise (0 to Z) | 650.7 | a_301_47# | 124.3 | 174.3 | 139.7 | 0.158 |
| cell_rise (0 to Z) | 1500.0 | a_301_47# | 120.8 | 170.8 | 147.2 | 0.360 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 21.2 | 4.028 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 23.5 | 2.421 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 37.9 | 0.846 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 37.1 | 0.449 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 67.1 | 0.449 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 161.9 | 1.551 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 319.8 | 0.846 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 29.15, 28.97, 29.65 | 29.24, 28.94, 29.87 | 0.218 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 30.61, 26.58, 32.17 | 30.69, 26.71, 32.12 | 0.128 | yes |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 29.24, 28.94, 29.87 | 29.44, 29.23, 29.76 | 0.284 | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 29.44, 29.23, 29.76 | 29.41, 29.19, 29.73 | 0.035 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 10.28 | 26.62, 26.62, 26.62 | 26.65, 26.65, 26.66 | 0.041 | yes |
| cell_fall (1 to Z) | 10.0 | 10.28 | 3.09, 3.09, 3.05 | 3.38, 3.33, 3.43 | 0.378 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_8.ff_n40C_1v95.plain: opening the tails 500 ps later moves the fall disable constants by 0.38 ps, over 0.2 ps (slew 10.0 ps, load 10.28 fF; 3.09, 3.09, 3.05 ps against 3.38, 3.33, 3.43 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 14 to 445 | 1.66 | 24.1 to 26.6 | 0.04 | 0.013 | 7 of 7 | 23.5 | 40.5 | 52.0 to 52.1 |
| 23.1 | 14 to 445 | 1.66 | 28.3 to 30.8 | 0.05 | 0.014 | 7 of 7 | 27.7 | 44.7 | 55.6 |
| 53.1 | 14 to 629 | 1.66 | 36.8 to 40.4 | 0.05 | 0.015 | 7 of 7 | 36.2 | 57.0 | 63.4 to 63.9 |
| 122.5 | 14 to 1258 | 1.66 | 47.8 to 54.3 | 0.06 | 0.019 | 7 of 7 | 46.2 | 80.5 | 79.1 to 79.5 |
| 282.3 | 14 to 3558 | 1.66 | 55.4 to 67.3 | 0.08 | 0.025 | 7 of 7 | 48.0 | 112.0 | 93.7 to 94.0 |
| 650.7 | 14 to 7117 | 1.66 | 47.6 to 68.6 | 0.12 | 0.037 | 7 of 7 | 36.8 | 139.7 | 97.4 to 98.8 |
| 1500.0 | 20 to 14234 | 1.17 | -6.9 to 29.4 | 0.35 | 0.106 | 7 of 7 | -19.3 | 147.2 | 56.4 to 58.2 |

### three_state_disable cell_fall (1 to Z)

41 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 56 to 1789 | 1.65 | 2.4 to 3.1 | 0.06 | 0.025 | 7 of 7 | -26.4 | 21.2 | 38.4 |
| 23.1 | 56 to 1789 | 1.65 | -0.7 to 1.4 | 0.05 | 0.020 | 7 of 7 | -28.4 | 23.5 | 38.8 |
| 53.1 | 56 to 1789 | 1.65 | -7.3 to -2.0 | 0.06 | 0.023 | 7 of 7 | -32.8 | 37.9 | 38.8 to 38.9 |
| 122.5 | 56 to 1789 | 1.65 | -21.7 to -7.9 | 0.42 | 0.141 | 7 of 7 | -42.1 | 37.1 | 31.7 to 32.7 |
| 282.3 | 56 to 3578 | 1.65 | -53.8 to -14.8 | 1.07 | 0.327 | 6 of 7 | -68.5 | 67.1 | 22.9 |
| 650.7 | 56 to 7155 | 1.65 | -122.8 to -12.2 | 1.97 | 0.578 | 5 of 7 | -105.5 | 161.9 | 2.1 to 2.9 |
| 1500.0 | 56 to 14310 | 1.65 | -250.2 to 30.6 | 4.03 | 1.334 | 2 of 7 | -145.3 | 319.8 | -40.4 |

## sky130_fd_sc_hd__einvp_1

3821 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | TE | 7.5 | 57.5 | 9.2 | 0.216 |
| cell_rise (0 to Z) | 23.1 | TE | 17.3 | 67.3 | 19.5 | 0.207 |
| cell_rise (0 to Z) | 53.1 | TE | 39.8 | 89.8 | 17.2 | 0.155 |
| cell_rise (0 to Z) | 122.5 | TE | 91.9 | 141.9 | 34.8 | 0.069 |
| cell_rise (0 to Z) | 282.3 | TE | 211.7 | 261.7 | 98.4 | 0.026 |
| cell_rise (0 to Z) | 650.7 | TE | 488.1 | 538.1 | 237.9 | 0.297 |
| cell_rise (0 to Z) | 1500.0 | TE | 1125.0 | 1175.0 | 422.7 | 0.129 |
| cell_fall (1 to Z) | 10.0 | a_27_47# | 55.8 | 105.8 | -6.6 | 0.469 |
| cell_fall (1 to Z) | 23.1 | a_27_47# | 60.7 | 110.7 | 59.1 | 0.469 |
| cell_fall (1 to Z) | 53.1 | a_27_47# | 73.6 | 123.6 | 72.1 | 0.469 |
| cell_fall (1 to Z) | 122.5 | a_27_47# | 105.1 | 155.1 | 100.3 | 0.469 |
| cell_fall (1 to Z) | 282.3 | a_27_47# | 157.9 | 207.9 | 152.1 | 0.469 |
| cell_fall (1 to Z) | 650.7 | a_27_47# | 247.1 | 297.1 | 246.8 | 0.469 |
| cell_fall (1 to Z) | 1500.0 | a_27_47# | 416.4 | 466.4 | 422.0 | 0.531 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 297.91, 298.62, 298.66 | 298.17, 298.96, 298.46 | 0.341 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 311.82, 311.97, 311.43 | 311.82, 311.93, 311.62 | 0.193 | yes |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 298.17, 298.96, 298.46 | 298.24, 299.03, 298.42 | 0.071 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 2.39 | 0.71, 0.71, 0.70 | 0.65, 0.64, 0.66 | 0.075 | yes |
| cell_fall (1 to Z) | 10.0 | 2.39 | 30.66, 30.58, 30.73 | 30.77, 30.69, 30.80 | 0.109 | yes |

Off-grid check (full probes):

- cell_rise: 120 probes, worst share 5.86 (+11.72 ps at slew 1075.4 ps, load 77.97 fF)
- cell_fall: 120 probes, worst share 0.33 (-1.48 ps at slew 202.4 ps, load 4.89 fF)

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 113 to 3616 | 1.63 | 0.0 to 0.7 | 0.01 | 0.005 | 7 of 7 | -5.1 | 9.2 | 8.7 |
| 23.1 | 113 to 3616 | 1.63 | -1.2 to 0.9 | 0.05 | 0.016 | 7 of 7 | -5.3 | 19.5 | 9.7 to 9.8 |
| 53.1 | 113 to 3616 | 1.63 | -4.0 to 3.0 | 0.08 | 0.030 | 7 of 7 | -5.5 | 17.2 | 12.3 to 14.1 |
| 122.5 | 113 to 7232 | 1.63 | -9.6 to 10.9 | 0.23 | 0.070 | 7 of 7 | -2.6 | 34.8 | 22.0 to 22.6 |
| 282.3 | 113 to 20455 | 1.63 | -18.5 to 36.0 | 0.42 | 0.119 | 7 of 7 | 12.6 | 98.4 | 42.8 to 43.1 |
| 650.7 | 113 to 40910 | 1.63 | -22.0 to 107.1 | 0.60 | 0.237 | 7 of 7 | 66.7 | 237.9 | 90.6 to 90.7 |
| 1500.0 | 113 to 81821 | 1.63 | 17.1 to 298.2 | 1.25 | 0.378 | 7 of 7 | 229.9 | 422.7 | 202.3 to 202.5 |

### three_state_disable cell_fall (1 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 459 to 14688 | 1.56 | 29.1 to 30.7 | 0.17 | 0.138 | 7 of 7 | -0.3 | -6.6 | 65.9 |
| 23.1 | 459 to 14688 | 1.56 | 34.1 to 35.2 | 0.20 | 0.062 | 7 of 7 | 4.5 | 59.1 | 70.6 to 70.7 |
| 53.1 | 459 to 14688 | 1.56 | 46.0 to 47.7 | 0.04 | 0.016 | 7 of 7 | 16.3 | 72.1 | 84.3 |
| 122.5 | 459 to 14688 | 1.56 | 67.8 to 70.8 | 0.03 | 0.014 | 7 of 7 | 38.5 | 100.3 | 111.5 to 111.7 |
| 282.3 | 459 to 20772 | 1.56 | 103.7 to 109.2 | 0.13 | 0.045 | 7 of 7 | 72.8 | 152.1 | 154.5 to 155.0 |
| 650.7 | 459 to 41544 | 1.56 | 167.7 to 177.3 | 0.27 | 0.132 | 7 of 7 | 115.4 | 246.8 | 224.5 to 225.8 |
| 1500.0 | 459 to 83088 | 1.56 | 293.2 to 311.8 | 0.39 | 0.135 | 7 of 7 | 208.1 | 422.0 | 361.4 to 364.7 |

## sky130_fd_sc_hd__einvp_8

1191 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | TE | 7.5 | 57.5 | 9.2 | 0.014 |
| cell_rise (0 to Z) | 23.1 | TE | 17.3 | 67.3 | 19.5 | 0.022 |
| cell_rise (0 to Z) | 53.1 | TE | 39.8 | 89.8 | 23.8 | 0.045 |
| cell_rise (0 to Z) | 122.5 | TE | 91.9 | 141.9 | 47.7 | 0.594 |
| cell_rise (0 to Z) | 282.3 | TE | 211.7 | 261.7 | 137.0 | 0.218 |
| cell_rise (0 to Z) | 650.7 | TE | 488.1 | 538.1 | 271.2 | 2.364 |
| cell_rise (0 to Z) | 1500.0 | TE | 1125.0 | 1175.0 | 787.6 | 1.034 |
| cell_fall (1 to Z) | 10.0 | a_27_47# | 146.8 | 196.8 | 116.4 | 0.633 |
| cell_fall (1 to Z) | 23.1 | a_27_47# | 151.3 | 201.3 | 121.2 | 0.633 |
| cell_fall (1 to Z) | 53.1 | a_27_47# | 162.6 | 212.6 | 132.6 | 0.633 |
| cell_fall (1 to Z) | 122.5 | a_27_47# | 190.5 | 240.5 | 160.4 | 0.633 |
| cell_fall (1 to Z) | 282.3 | a_27_47# | 257.5 | 307.5 | 241.8 | 0.633 |
| cell_fall (1 to Z) | 650.7 | a_27_47# | 387.5 | 437.5 | 379.1 | 0.846 |
| cell_fall (1 to Z) | 1500.0 | a_27_47# | 604.4 | 654.4 | 621.4 | 0.846 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 321.16, 319.65, 322.96 | 321.60, 320.27, 322.39 | 0.621 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 432.98, 432.84, 434.09 | 433.80, 434.09, 433.61 | 1.248 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 321.60, 320.27, 322.39 | 321.80, 320.54, 322.61 | 0.270 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 433.80, 434.09, 433.61 | 433.74, 433.95, 433.71 | 0.140 | yes |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 321.80, 320.54, 322.61 | 321.76, 320.50, 322.59 | 0.049 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 10.01 | 0.93, 0.93, 0.93 | 0.94, 0.94, 0.95 | 0.020 | yes |
| cell_fall (1 to Z) | 10.0 | 10.01 | 73.51, 73.47, 73.53 | 73.71, 73.65, 73.75 | 0.220 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_8.ff_n40C_1v95.plain: opening the tails 500 ps later moves the fall disable constants by 0.22 ps, over 0.2 ps (slew 10.0 ps, load 10.01 fF; 73.51, 73.47, 73.53 ps against 73.71, 73.65, 73.75 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 14 to 445 | 1.66 | 0.1 to 0.9 | 0.00 | 0.001 | 7 of 7 | -4.9 | 9.2 | 17.7 |
| 23.1 | 14 to 445 | 1.66 | -1.2 to 1.4 | 0.05 | 0.016 | 7 of 7 | -4.9 | 19.5 | 20.3 to 20.4 |
| 53.1 | 14 to 629 | 1.66 | -3.7 to 4.2 | 0.08 | 0.032 | 7 of 7 | -4.9 | 23.8 | 23.9 to 24.1 |
| 122.5 | 14 to 1258 | 1.66 | -8.4 to 13.8 | 0.26 | 0.076 | 7 of 7 | -1.7 | 47.7 | 35.9 to 36.6 |
| 282.3 | 14 to 3558 | 1.66 | -13.7 to 41.7 | 0.42 | 0.122 | 7 of 7 | 13.1 | 137.0 | 64.0 to 65.5 |
| 650.7 | 14 to 7117 | 1.66 | -6.1 to 119.0 | 0.73 | 0.217 | 7 of 7 | 70.0 | 271.2 | 127.7 to 131.9 |
| 1500.0 | 20 to 20129 | 1.17 | 59.1 to 321.8 | 1.26 | 0.371 | 7 of 7 | 239.7 | 787.6 | 280.6 to 286.9 |

### three_state_disable cell_fall (1 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 56 to 1789 | 1.65 | 66.4 to 73.5 | 0.10 | 0.052 | 7 of 7 | 41.5 | 116.4 | 107.8 to 109.1 |
| 23.1 | 56 to 1789 | 1.65 | 71.1 to 78.1 | 0.15 | 0.056 | 7 of 7 | 45.8 | 121.2 | 112.9 to 113.3 |
| 53.1 | 56 to 1789 | 1.65 | 82.2 to 89.6 | 0.14 | 0.071 | 7 of 7 | 56.6 | 132.6 | 124.7 to 125.0 |
| 122.5 | 56 to 1789 | 1.65 | 108.7 to 117.2 | 0.13 | 0.040 | 7 of 7 | 83.5 | 160.4 | 152.4 to 152.5 |
| 282.3 | 56 to 3578 | 1.65 | 160.8 to 174.3 | 0.35 | 0.095 | 7 of 7 | 124.6 | 241.8 | 206.8 to 207.3 |
| 650.7 | 56 to 7155 | 1.65 | 245.2 to 269.9 | 0.19 | 0.092 | 7 of 7 | 189.0 | 379.1 | 296.5 to 296.6 |
| 1500.0 | 56 to 20238 | 1.65 | 388.5 to 433.8 | 0.60 | 0.202 | 7 of 7 | 272.7 | 621.4 | 451.7 to 455.2 |

## sky130_fd_sc_hd__einvn_4

1169 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_27_47# | 26.6 | 76.6 | 26.8 | 0.136 |
| cell_rise (0 to Z) | 23.1 | a_27_47# | 30.8 | 80.8 | 30.9 | 0.158 |
| cell_rise (0 to Z) | 53.1 | a_27_47# | 40.6 | 90.6 | 41.6 | 0.147 |
| cell_rise (0 to Z) | 122.5 | a_27_47# | 53.5 | 103.5 | 56.6 | 0.714 |
| cell_rise (0 to Z) | 282.3 | a_27_47# | 66.0 | 116.0 | 74.0 | 0.064 |
| cell_rise (0 to Z) | 650.7 | a_27_47# | 68.9 | 118.9 | 82.5 | 0.053 |
| cell_rise (0 to Z) | 1500.0 | a_27_47# | 41.6 | 91.6 | 63.9 | 0.158 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 16.3 | 0.635 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 23.0 | 0.635 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 44.8 | 0.395 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 37.2 | 0.395 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 76.2 | 0.395 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 156.7 | 1.006 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 322.4 | 0.655 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | -41.19, -42.23, -40.03 | -39.95, -40.20, -39.68 | 2.039 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 29.41, 25.79, 30.68 | 29.37, 25.71, 30.63 | 0.085 | yes |
| cell_rise (0 to Z) | 1e-07 | tau/400 | -39.95, -40.20, -39.68 | -39.98, -40.19, -39.71 | 0.032 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 5.19 | 16.79, 16.79, 16.79 | 16.78, 16.78, 16.80 | 0.013 | yes |
| cell_fall (1 to Z) | 10.0 | 5.19 | 2.74, 2.74, 2.73 | 2.91, 2.89, 2.92 | 0.191 | yes |

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 28 to 890 | 1.66 | 16.0 to 16.8 | 0.05 | 0.018 | 7 of 7 | 10.8 | 26.8 | 34.0 to 34.1 |
| 23.1 | 28 to 890 | 1.66 | 19.9 to 20.8 | 0.03 | 0.012 | 7 of 7 | 14.9 | 30.9 | 37.8 to 37.9 |
| 53.1 | 28 to 1258 | 1.66 | 25.8 to 27.7 | 0.04 | 0.011 | 7 of 7 | 20.3 | 41.6 | 45.9 |
| 122.5 | 28 to 2516 | 1.66 | 30.6 to 34.6 | 0.06 | 0.019 | 7 of 7 | 23.3 | 56.6 | 54.7 |
| 282.3 | 28 to 7117 | 1.66 | 28.8 to 36.9 | 0.11 | 0.043 | 7 of 7 | 16.6 | 74.0 | 60.0 |
| 650.7 | 28 to 14234 | 1.66 | 6.5 to 22.4 | 0.08 | 0.067 | 7 of 7 | -12.5 | 82.5 | 46.7 to 48.8 |
| 1500.0 | 39 to 28467 | 1.17 | -70.5 to -40.0 | 0.48 | 0.143 | 7 of 7 | -91.4 | 63.9 | -11.2 |

### three_state_disable cell_fall (1 to Z)

41 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 113 to 3616 | 1.63 | 2.4 to 2.7 | 0.12 | 0.052 | 7 of 7 | -27.9 | 16.3 | 28.0 to 28.1 |
| 23.1 | 113 to 3616 | 1.63 | -0.7 to 0.9 | 0.12 | 0.052 | 7 of 7 | -30.1 | 23.0 | 28.8 |
| 53.1 | 113 to 3616 | 1.63 | -7.4 to -2.6 | 0.12 | 0.050 | 7 of 7 | -34.5 | 44.8 | 28.2 |
| 122.5 | 113 to 3616 | 1.63 | -21.9 to -8.7 | 0.41 | 0.137 | 7 of 7 | -43.9 | 37.2 | 22.6 to 23.1 |
| 282.3 | 113 to 7232 | 1.63 | -54.8 to -15.8 | 1.02 | 0.322 | 6 of 7 | -69.0 | 76.2 | 13.8 to 14.5 |
| 650.7 | 113 to 14464 | 1.63 | -126.9 to -13.3 | 2.44 | 0.704 | 5 of 7 | -107.6 | 156.7 | -2.5 to -2.2 |
| 1500.0 | 113 to 28928 | 1.63 | -265.3 to 29.4 | 3.84 | 1.233 | 2 of 7 | -147.3 | 322.4 | -40.0 to -39.8 |
