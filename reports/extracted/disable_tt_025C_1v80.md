# Disable arcs at tt_025C_1v80, extracted netlist

Written by `unfloat-audit report --corner tt_025C_1v80 --variant extracted` from the cached ngspice runs of `make SET=all PROBES=full JOBS=2`.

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

1202 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_193_369# | 40.0 | 90.0 | -8.3 | 0.402 |
| cell_rise (0 to Z) | 23.1 | a_193_369# | 44.6 | 94.6 | 44.8 | 0.411 |
| cell_rise (0 to Z) | 53.1 | a_193_369# | 55.8 | 105.8 | 56.1 | 0.382 |
| cell_rise (0 to Z) | 122.5 | a_193_369# | 78.3 | 128.3 | 76.0 | 0.242 |
| cell_rise (0 to Z) | 282.3 | a_193_369# | 108.1 | 158.1 | 108.3 | 0.302 |
| cell_rise (0 to Z) | 650.7 | a_193_369# | 143.1 | 193.1 | 150.5 | 0.192 |
| cell_rise (0 to Z) | 1500.0 | a_193_369# | 171.2 | 221.2 | 186.9 | 0.070 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 13.8 | 1.583 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 17.3 | 1.235 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 21.1 | 0.731 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 23.9 | 0.459 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 12.0 | 0.459 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | -22.7 | 0.645 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | -101.2 | 0.541 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 61.69, 61.84, 61.23 | 61.20, 61.11, 61.27 | 0.736 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | -65.64, -64.16, -67.18 | -66.30, -65.12, -66.73 | 0.963 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 61.20, 61.11, 61.27 | 61.32, 61.33, 61.32 | 0.222 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | -66.30, -65.12, -66.73 | -66.13, -64.89, -66.77 | 0.234 | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 61.32, 61.33, 61.32 | 61.33, 61.33, 61.36 | 0.044 | yes |
| cell_fall (1 to Z) | 1e-08 | tau/800 | -66.13, -64.89, -66.77 | -66.15, -64.92, -66.77 | 0.031 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 2.76 | 23.62, 23.79, 23.34 | 23.54, 23.73, 23.23 | 0.105 | yes |
| cell_fall (1 to Z) | 10.0 | 2.76 | 6.98, 7.15, 6.89 | 7.88, 8.18, 7.66 | 1.025 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_1.tt_025C_1v80.extracted: opening the tails 500 ps later moves the fall disable constants by 1.02 ps, over 0.2 ps (slew 10.0 ps, load 2.76 fF; 6.98, 7.15, 6.89 ps against 7.88, 8.18, 7.66 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 173 to 5536 | 1.62 | 22.8 to 23.6 | 0.28 | 0.085 | 7 of 7 | 13.2 | -8.3 | 35.6 to 35.7 |
| 23.1 | 173 to 5536 | 1.62 | 27.4 to 27.5 | 0.05 | 0.019 | 7 of 7 | 17.3 | 44.8 | 41.0 |
| 53.1 | 173 to 5536 | 1.62 | 36.4 to 36.9 | 0.01 | 0.004 | 7 of 7 | 26.5 | 56.1 | 52.4 |
| 122.5 | 173 to 5536 | 1.62 | 48.0 to 50.0 | 0.06 | 0.018 | 7 of 7 | 39.1 | 76.0 | 67.8 to 68.0 |
| 282.3 | 173 to 11072 | 1.62 | 59.3 to 65.0 | 0.09 | 0.026 | 7 of 7 | 48.4 | 108.3 | 84.1 to 84.9 |
| 650.7 | 173 to 31316 | 1.62 | 61.9 to 75.3 | 0.09 | 0.028 | 7 of 7 | 45.5 | 150.5 | 100.6 to 102.4 |
| 1500.0 | 173 to 62633 | 1.62 | 33.2 to 61.3 | 0.12 | 0.043 | 7 of 7 | 8.3 | 186.9 | 101.9 to 106.9 |

### three_state_disable cell_fall (1 to Z)

44 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 541 to 17312 | 1.54 | 5.4 to 7.0 | 0.17 | 0.042 | 7 of 7 | -58.7 | 13.8 | 29.7 to 31.8 |
| 23.1 | 541 to 17312 | 1.54 | 2.0 to 3.6 | 0.15 | 0.037 | 7 of 7 | -62.0 | 17.3 | 27.1 to 27.2 |
| 53.1 | 541 to 17312 | 1.54 | -5.8 to -3.1 | 0.22 | 0.054 | 7 of 7 | -70.3 | 21.1 | 28.3 to 28.5 |
| 122.5 | 541 to 17312 | 1.54 | -23.0 to -16.1 | 0.25 | 0.068 | 7 of 7 | -86.0 | 23.9 | 25.1 to 25.2 |
| 282.3 | 541 to 17312 | 1.54 | -60.4 to -35.6 | 0.75 | 0.239 | 7 of 7 | -116.2 | 12.0 | 15.6 to 16.0 |
| 650.7 | 541 to 24483 | 1.54 | -141.9 to -59.1 | 2.06 | 0.574 | 4 of 7 | -173.3 | -22.7 | -6.4 to -6.0 |
| 1500.0 | 541 to 69248 | 1.54 | -299.0 to -66.1 | 2.34 | 0.636 | 5 of 7 | -281.0 | -101.2 | -58.6 to -58.5 |

### Design-review case: cell_fall (1 to Z) at 1500 ps slew

| load fF | R | V0 off rail % | t_release | lowest R left out | highest R left out | allowed | residual | kit |
|---|---|---|---|---|---|---|---|---|
| 2.76 | 2164 to 69248 | 0.38 | -66.1 | -64.9 | -66.8 | 1.3 | 0.410 | -58.6 |
| 3.41 | 1530 to 48966 | 0.54 | -77.1 | -74.8 | -78.3 | 1.5 | 0.571 | -58.6 |
| 4.93 | 1530 to 48966 | 0.54 | -93.5 | -91.5 | -94.6 | 1.9 | 0.525 | -58.6 |
| 8.42 | 1082 to 34624 | 0.77 | -127.9 | -125.6 | -129.6 | 2.6 | 0.636 | -58.6 |
| 16.50 | 541 to 17312 | 1.54 | -183.7 | -182.0 | -185.8 | 3.7 | 0.604 | -58.6 |
| 35.16 | 541 to 17312 | 1.54 | -243.4 | -242.6 | -244.8 | 4.9 | 0.474 | -58.5 |
| 78.26 | 541 to 17312 | 1.54 | -299.0 | -298.7 | -300.0 | 6.0 | 0.275 | -58.5 |

## sky130_fd_sc_hd__ebufn_2

1191 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_214_47# | 52.1 | 102.1 | -8.2 | 0.323 |
| cell_rise (0 to Z) | 23.1 | a_214_47# | 56.8 | 106.8 | 57.8 | 0.341 |
| cell_rise (0 to Z) | 53.1 | a_214_47# | 67.9 | 117.9 | 68.9 | 0.349 |
| cell_rise (0 to Z) | 122.5 | a_214_47# | 93.5 | 143.5 | 94.8 | 0.277 |
| cell_rise (0 to Z) | 282.3 | a_214_47# | 130.6 | 180.6 | 136.6 | 0.382 |
| cell_rise (0 to Z) | 650.7 | a_214_47# | 177.2 | 227.2 | 193.8 | 0.181 |
| cell_rise (0 to Z) | 1500.0 | a_214_47# | 223.0 | 273.0 | 252.2 | 0.044 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 19.1 | 0.620 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 20.0 | 1.011 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 27.3 | 1.148 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 32.1 | 0.620 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 23.6 | 0.484 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 6.9 | 0.718 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | -50.8 | 0.620 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 110.37, 110.08, 110.80 | 109.99, 109.89, 109.76 | 1.043 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | -32.20, -32.10, -31.16 | -31.16, -30.69, -31.83 | 1.409 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 109.99, 109.89, 109.76 | 110.24, 110.16, 110.38 | 0.621 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | -31.16, -30.69, -31.83 | -31.28, -30.86, -31.65 | 0.184 | yes |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 110.24, 110.16, 110.38 | 110.24, 110.14, 110.38 | 0.020 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 3.25 | 29.87, 29.92, 29.80 | 29.83, 29.87, 29.76 | 0.046 | yes |
| cell_fall (1 to Z) | 10.0 | 3.25 | 7.66, 8.70, 6.07 | 7.90, 8.99, 6.24 | 0.293 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.tt_025C_1v80.extracted: opening the tails 500 ps later moves the fall disable constants by 0.29 ps, over 0.2 ps (slew 10.0 ps, load 3.25 fF; 7.66, 8.70, 6.07 ps against 7.90, 8.99, 6.24 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 85 to 2726 | 1.64 | 28.4 to 29.9 | 0.09 | 0.023 | 7 of 7 | 16.8 | -8.2 | 46.7 |
| 23.1 | 85 to 2726 | 1.64 | 33.2 to 34.4 | 0.03 | 0.009 | 7 of 7 | 21.2 | 57.8 | 52.0 |
| 53.1 | 85 to 2726 | 1.64 | 43.3 to 44.8 | 0.02 | 0.005 | 7 of 7 | 31.7 | 68.9 | 63.4 to 63.7 |
| 122.5 | 85 to 3856 | 1.64 | 58.6 to 62.5 | 0.06 | 0.018 | 7 of 7 | 45.1 | 94.8 | 83.5 |
| 282.3 | 85 to 7711 | 1.64 | 75.9 to 84.7 | 0.09 | 0.024 | 7 of 7 | 54.5 | 136.6 | 108.4 to 109.4 |
| 650.7 | 85 to 21811 | 1.64 | 88.2 to 106.5 | 0.09 | 0.033 | 7 of 7 | 45.0 | 193.8 | 137.0 |
| 1500.0 | 85 to 43622 | 1.64 | 75.2 to 110.2 | 0.15 | 0.048 | 7 of 7 | -10.1 | 252.2 | 157.1 to 159.3 |

### three_state_disable cell_fall (1 to Z)

39 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 269 to 8608 | 1.60 | 5.6 to 8.3 | 1.59 | 0.452 | 3 of 7 | -61.6 | 19.1 | 37.4 to 37.7 |
| 23.1 | 269 to 8608 | 1.60 | 2.2 to 4.7 | 1.34 | 0.383 | 4 of 7 | -64.8 | 20.0 | 35.8 to 37.1 |
| 53.1 | 269 to 8608 | 1.60 | -5.7 to -2.6 | 0.98 | 0.285 | 7 of 7 | -71.8 | 27.3 | 35.3 to 38.5 |
| 122.5 | 269 to 8608 | 1.60 | -22.7 to -15.6 | 0.44 | 0.135 | 7 of 7 | -85.8 | 32.1 | 27.9 to 34.4 |
| 282.3 | 269 to 8608 | 1.60 | -60.0 to -30.3 | 1.01 | 0.290 | 6 of 7 | -113.3 | 23.6 | 11.9 to 22.7 |
| 650.7 | 269 to 17216 | 1.60 | -140.3 to -42.9 | 1.65 | 0.475 | 7 of 7 | -184.6 | 6.9 | -23.2 to -2.2 |
| 1500.0 | 269 to 48694 | 1.60 | -289.8 to -31.2 | 2.44 | 0.718 | 5 of 7 | -339.6 | -50.8 | -103.7 to -60.9 |

## sky130_fd_sc_hd__ebufn_8

1191 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_301_47# | 85.1 | 135.1 | -8.1 | 0.065 |
| cell_rise (0 to Z) | 23.1 | a_301_47# | 89.9 | 139.9 | 82.6 | 0.058 |
| cell_rise (0 to Z) | 53.1 | a_301_47# | 101.1 | 151.1 | 93.7 | 0.097 |
| cell_rise (0 to Z) | 122.5 | a_301_47# | 127.5 | 177.5 | 124.8 | 0.068 |
| cell_rise (0 to Z) | 282.3 | a_301_47# | 181.1 | 231.1 | 187.9 | 0.595 |
| cell_rise (0 to Z) | 650.7 | a_301_47# | 253.5 | 303.5 | 270.1 | 0.139 |
| cell_rise (0 to Z) | 1500.0 | a_301_47# | 337.5 | 387.5 | 377.1 | 0.799 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 22.5 | 15.888 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 24.3 | 14.558 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 40.2 | 6.183 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 44.0 | 1.495 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 58.5 | 0.519 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 82.6 | 1.817 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 74.7 | 1.033 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 202.44, 201.51, 203.42 | 204.24, 203.97, 204.54 | 2.462 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1.66, 1.35, 1.89 | 1.92, 1.73, 2.23 | 0.380 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 204.24, 203.97, 204.54 | 204.05, 203.75, 204.54 | 0.219 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 1.92, 1.73, 2.23 | 2.00, 1.82, 2.21 | 0.095 | yes |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 204.05, 203.75, 204.54 | 204.06, 203.78, 204.50 | 0.048 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 10.25 | 47.67, 47.80, 47.57 | 49.02, 49.39, 48.70 | 1.586 | no |
| cell_fall (1 to Z) | 10.0 | 10.25 | 3.59, 3.83, 2.93 | 3.53, 3.77, 2.87 | 0.065 | yes |

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_8.tt_025C_1v80.extracted: opening the tails 500 ps later moves the rise disable constants by 1.59 ps, over 0.2 ps (slew 10.0 ps, load 10.25 fF; 47.67, 47.80, 47.57 ps against 49.02, 49.39, 48.70 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 21 to 675 | 1.66 | 42.5 to 47.7 | 0.13 | 0.033 | 7 of 7 | 37.8 | -8.1 | 70.5 to 70.6 |
| 23.1 | 21 to 675 | 1.66 | 47.4 to 51.7 | 0.12 | 0.034 | 7 of 7 | 40.8 | 82.6 | 74.5 to 75.1 |
| 53.1 | 21 to 675 | 1.66 | 58.3 to 62.5 | 0.06 | 0.019 | 7 of 7 | 51.5 | 93.7 | 84.5 to 85.5 |
| 122.5 | 21 to 955 | 1.66 | 80.3 to 87.0 | 0.08 | 0.024 | 7 of 7 | 72.5 | 124.8 | 110.0 to 110.5 |
| 282.3 | 21 to 2701 | 1.66 | 110.4 to 123.7 | 0.12 | 0.035 | 7 of 7 | 89.6 | 187.9 | 149.1 to 150.2 |
| 650.7 | 21 to 5402 | 1.66 | 143.0 to 168.0 | 0.14 | 0.042 | 7 of 7 | 107.3 | 270.1 | 201.5 to 201.7 |
| 1500.0 | 30 to 15278 | 1.17 | 160.8 to 204.0 | 0.50 | 0.148 | 7 of 7 | 83.6 | 377.1 | 251.3 to 253.9 |

### three_state_disable cell_fall (1 to Z)

41 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 65 to 2086 | 1.65 | 3.6 to 5.8 | 0.87 | 0.263 | 7 of 7 | -51.0 | 22.5 | 51.5 to 51.6 |
| 23.1 | 65 to 2086 | 1.65 | 1.0 to 2.5 | 0.75 | 0.219 | 7 of 7 | -54.0 | 24.3 | 52.6 to 52.7 |
| 53.1 | 65 to 2086 | 1.65 | -6.4 to -4.4 | 0.65 | 0.194 | 7 of 7 | -60.2 | 40.2 | 53.1 to 53.2 |
| 122.5 | 65 to 2086 | 1.65 | -23.1 to -14.7 | 0.49 | 0.142 | 7 of 7 | -72.4 | 44.0 | 48.5 |
| 282.3 | 65 to 2951 | 1.65 | -59.2 to -27.1 | 1.10 | 0.303 | 5 of 7 | -102.2 | 58.5 | 31.9 |
| 650.7 | 65 to 5901 | 1.65 | -134.9 to -32.8 | 2.11 | 0.594 | 3 of 7 | -174.5 | 82.6 | -0.5 |
| 1500.0 | 65 to 11802 | 1.65 | -269.2 to 1.9 | 2.92 | 0.803 | 5 of 7 | -257.9 | 74.7 | -68.8 to -68.2 |

## sky130_fd_sc_hd__einvp_1

1169 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | TE | 7.5 | 57.5 | 10.9 | 2.542 |
| cell_rise (0 to Z) | 23.1 | TE | 17.3 | 67.3 | 19.7 | 2.561 |
| cell_rise (0 to Z) | 53.1 | TE | 39.8 | 89.8 | 24.1 | 2.563 |
| cell_rise (0 to Z) | 122.5 | TE | 91.9 | 141.9 | 21.7 | 1.932 |
| cell_rise (0 to Z) | 282.3 | TE | 211.7 | 261.7 | 52.8 | 0.502 |
| cell_rise (0 to Z) | 650.7 | TE | 488.1 | 538.1 | 86.1 | 0.271 |
| cell_rise (0 to Z) | 1500.0 | TE | 1125.0 | 1175.0 | 143.3 | 0.121 |
| cell_fall (1 to Z) | 10.0 | a_27_47# | 138.0 | 188.0 | -8.3 | 0.583 |
| cell_fall (1 to Z) | 23.1 | a_27_47# | 142.2 | 192.2 | -16.7 | 0.583 |
| cell_fall (1 to Z) | 53.1 | a_27_47# | 154.7 | 204.7 | 145.0 | 0.583 |
| cell_fall (1 to Z) | 122.5 | a_27_47# | 186.7 | 236.7 | 177.0 | 0.583 |
| cell_fall (1 to Z) | 282.3 | a_27_47# | 262.9 | 312.9 | 253.1 | 0.583 |
| cell_fall (1 to Z) | 650.7 | a_27_47# | 410.3 | 460.3 | 407.5 | 0.583 |
| cell_fall (1 to Z) | 1500.0 | a_27_47# | 651.0 | 701.0 | 667.1 | 0.629 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 192.20, 193.21, 190.94 | 192.07, 193.07, 191.41 | 0.470 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 447.74, 447.64, 448.13 | 447.76, 447.64, 448.12 | 0.018 | yes |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 192.07, 193.07, 191.41 | 192.20, 193.24, 191.41 | 0.167 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 2.43 | -0.05, -0.09, 0.00 | -0.76, -0.80, -0.71 | 0.713 | no |
| cell_fall (1 to Z) | 10.0 | 2.43 | 66.36, 66.97, 65.74 | 66.22, 66.79, 65.70 | 0.180 | yes |

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvp_1.tt_025C_1v80.extracted: opening the tails 500 ps later moves the rise disable constants by 0.71 ps, over 0.2 ps (slew 10.0 ps, load 2.43 fF; -0.05, -0.09, 0.00 ps against -0.76, -0.80, -0.71 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 173 to 5536 | 1.62 | -0.1 to 0.9 | 0.05 | 0.015 | 7 of 7 | -16.0 | 10.9 | 12.9 |
| 23.1 | 173 to 5536 | 1.62 | -1.4 to -1.2 | 0.05 | 0.016 | 7 of 7 | -17.6 | 19.7 | 13.9 |
| 53.1 | 173 to 5536 | 1.62 | -5.5 to -2.9 | 0.11 | 0.034 | 7 of 7 | -20.4 | 24.1 | 13.2 to 13.3 |
| 122.5 | 173 to 5536 | 1.62 | -14.7 to -2.0 | 0.19 | 0.072 | 7 of 7 | -23.7 | 21.7 | 16.4 |
| 282.3 | 173 to 15658 | 1.62 | -31.9 to 9.9 | 0.48 | 0.158 | 7 of 7 | -27.6 | 52.8 | 17.0 |
| 650.7 | 173 to 31316 | 1.62 | -54.1 to 55.2 | 0.78 | 0.229 | 7 of 7 | -11.7 | 86.1 | 28.3 |
| 1500.0 | 173 to 62633 | 1.62 | -52.6 to 192.1 | 1.04 | 0.290 | 7 of 7 | 79.1 | 143.3 | 43.9 to 44.2 |

### three_state_disable cell_fall (1 to Z)

47 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 541 to 17312 | 1.54 | 62.0 to 66.4 | 2.12 | 0.816 | 5 of 7 | 10.9 | -8.3 | 95.7 to 95.9 |
| 23.1 | 541 to 17312 | 1.54 | 66.4 to 68.4 | 0.22 | 0.080 | 7 of 7 | 14.2 | -16.7 | 100.9 |
| 53.1 | 541 to 17312 | 1.54 | 78.5 to 80.8 | 0.18 | 0.070 | 7 of 7 | 26.4 | 145.0 | 115.7 |
| 122.5 | 541 to 17312 | 1.54 | 108.2 to 111.4 | 0.16 | 0.068 | 7 of 7 | 56.7 | 177.0 | 148.8 to 149.5 |
| 282.3 | 541 to 17312 | 1.54 | 164.4 to 171.6 | 0.11 | 0.044 | 7 of 7 | 116.0 | 253.1 | 212.1 |
| 650.7 | 541 to 34624 | 1.54 | 257.3 to 273.6 | 0.27 | 0.118 | 7 of 7 | 194.5 | 407.5 | 309.0 to 309.2 |
| 1500.0 | 541 to 69248 | 1.54 | 414.2 to 447.7 | 0.63 | 0.212 | 7 of 7 | 301.5 | 667.1 | 457.1 to 459.5 |

## sky130_fd_sc_hd__einvp_8

1180 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | TE | 7.5 | 57.5 | 11.3 | 3.612 |
| cell_rise (0 to Z) | 23.1 | TE | 17.3 | 67.3 | 20.4 | 3.651 |
| cell_rise (0 to Z) | 53.1 | TE | 39.8 | 89.8 | 28.2 | 3.662 |
| cell_rise (0 to Z) | 122.5 | TE | 91.9 | 141.9 | 34.9 | 3.895 |
| cell_rise (0 to Z) | 282.3 | TE | 211.7 | 261.7 | 93.2 | 4.855 |
| cell_rise (0 to Z) | 650.7 | TE | 488.1 | 538.1 | 164.8 | 1.834 |
| cell_rise (0 to Z) | 1500.0 | TE | 1125.0 | 1175.0 | 366.4 | 1.014 |
| cell_fall (1 to Z) | 10.0 | a_27_47# | 222.0 | 272.0 | -4.0 | 1.209 |
| cell_fall (1 to Z) | 23.1 | a_27_47# | 227.0 | 277.0 | 182.5 | 1.209 |
| cell_fall (1 to Z) | 53.1 | a_27_47# | 239.7 | 289.7 | 195.2 | 1.209 |
| cell_fall (1 to Z) | 122.5 | a_27_47# | 270.7 | 320.7 | 226.3 | 1.209 |
| cell_fall (1 to Z) | 282.3 | a_27_47# | 345.4 | 395.4 | 314.2 | 1.209 |
| cell_fall (1 to Z) | 650.7 | a_27_47# | 517.0 | 567.0 | 503.8 | 1.267 |
| cell_fall (1 to Z) | 1500.0 | a_27_47# | 816.4 | 866.4 | 822.2 | 1.235 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 241.45, 241.06, 243.21 | 241.08, 240.61, 241.96 | 1.251 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 576.43, 576.11, 578.02 | 576.92, 576.82, 577.14 | 0.881 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 241.08, 240.61, 241.96 | 241.11, 240.66, 242.09 | 0.126 | yes |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 576.92, 576.82, 577.14 | 576.92, 576.84, 577.12 | 0.018 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 9.98 | 0.27, 0.17, 0.43 | -0.62, -0.71, -0.48 | 0.913 | no |
| cell_fall (1 to Z) | 10.0 | 9.98 | 101.85, 102.15, 101.46 | 101.80, 102.10, 101.39 | 0.069 | yes |

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvp_8.tt_025C_1v80.extracted: opening the tails 500 ps later moves the rise disable constants by 0.91 ps, over 0.2 ps (slew 10.0 ps, load 9.98 fF; 0.27, 0.17, 0.43 ps against -0.62, -0.71, -0.48 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 21 to 675 | 1.66 | 0.3 to 0.7 | 0.16 | 0.045 | 7 of 7 | -14.6 | 11.3 | 22.7 |
| 23.1 | 21 to 675 | 1.66 | -1.3 to -0.5 | 0.14 | 0.042 | 7 of 7 | -15.8 | 20.4 | 25.1 to 25.3 |
| 53.1 | 21 to 675 | 1.66 | -5.4 to -0.6 | 0.15 | 0.040 | 7 of 7 | -17.4 | 28.2 | 24.2 to 24.8 |
| 122.5 | 21 to 955 | 1.66 | -13.6 to 3.3 | 0.22 | 0.086 | 7 of 7 | -20.4 | 34.9 | 26.7 to 28.8 |
| 282.3 | 21 to 2701 | 1.66 | -27.4 to 19.6 | 0.56 | 0.141 | 7 of 7 | -24.5 | 93.2 | 37.8 to 41.1 |
| 650.7 | 21 to 5402 | 1.66 | -38.7 to 76.7 | 0.68 | 0.216 | 7 of 7 | -0.7 | 164.8 | 63.8 to 67.6 |
| 1500.0 | 30 to 15278 | 1.17 | -9.8 to 241.1 | 1.11 | 0.369 | 7 of 7 | 81.4 | 366.4 | 116.1 to 124.5 |

### three_state_disable cell_fall (1 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 65 to 2086 | 1.65 | 92.7 to 101.9 | 0.41 | 0.119 | 7 of 7 | 40.8 | -4.0 | 149.5 to 150.4 |
| 23.1 | 65 to 2086 | 1.65 | 97.9 to 105.8 | 0.13 | 0.047 | 7 of 7 | 45.1 | 182.5 | 153.3 to 154.7 |
| 53.1 | 65 to 2086 | 1.65 | 110.3 to 118.6 | 0.24 | 0.079 | 7 of 7 | 57.7 | 195.2 | 167.2 |
| 122.5 | 65 to 2086 | 1.65 | 140.7 to 149.5 | 0.13 | 0.063 | 7 of 7 | 88.3 | 226.3 | 196.5 |
| 282.3 | 65 to 2951 | 1.65 | 207.3 to 220.6 | 0.20 | 0.058 | 7 of 7 | 151.4 | 314.2 | 262.4 to 262.8 |
| 650.7 | 65 to 5901 | 1.65 | 325.8 to 353.5 | 0.40 | 0.109 | 7 of 7 | 225.4 | 503.8 | 366.7 to 369.4 |
| 1500.0 | 65 to 11802 | 1.65 | 521.3 to 576.9 | 0.65 | 0.215 | 7 of 7 | 352.3 | 822.2 | 529.8 |

## sky130_fd_sc_hd__einvn_4

1191 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_27_47# | 52.9 | 102.9 | 52.5 | 0.008 |
| cell_rise (0 to Z) | 23.1 | a_27_47# | 57.6 | 107.6 | 57.2 | 0.015 |
| cell_rise (0 to Z) | 53.1 | a_27_47# | 68.8 | 118.8 | 68.3 | 0.018 |
| cell_rise (0 to Z) | 122.5 | a_27_47# | 94.8 | 144.8 | 95.4 | 0.018 |
| cell_rise (0 to Z) | 282.3 | a_27_47# | 132.8 | 182.8 | 141.9 | 0.032 |
| cell_rise (0 to Z) | 650.7 | a_27_47# | 180.2 | 230.2 | 197.5 | 0.099 |
| cell_rise (0 to Z) | 1500.0 | a_27_47# | 224.1 | 274.1 | 260.4 | 0.308 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 22.2 | 4.348 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 24.7 | 3.075 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 33.7 | 1.348 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 39.5 | 0.458 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 35.1 | 0.458 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 55.1 | 1.115 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 15.9 | 0.652 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 111.89, 111.78, 112.37 | 111.34, 111.19, 111.41 | 0.960 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | -4.66, -3.68, -5.51 | -4.97, -4.05, -5.56 | 0.370 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 111.34, 111.19, 111.41 | 111.36, 111.20, 111.60 | 0.187 | yes |
| cell_fall (1 to Z) | 1e-07 | tau/400 | -4.97, -4.05, -5.56 | -4.81, -3.84, -5.54 | 0.210 | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | -4.81, -3.84, -5.54 | -4.89, -3.93, -5.55 | 0.097 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 5.18 | 30.69, 30.84, 30.46 | 30.65, 30.82, 30.36 | 0.096 | yes |
| cell_fall (1 to Z) | 10.0 | 5.18 | 6.86, 7.71, 5.55 | 6.78, 7.66, 5.41 | 0.141 | yes |

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 42 to 1354 | 1.65 | 28.7 to 30.7 | 0.23 | 0.062 | 7 of 7 | 15.5 | 52.5 | 48.4 to 48.5 |
| 23.1 | 42 to 1354 | 1.65 | 33.5 to 34.8 | 0.05 | 0.018 | 7 of 7 | 19.8 | 57.2 | 53.4 |
| 53.1 | 42 to 1354 | 1.65 | 43.7 to 45.6 | 0.04 | 0.015 | 7 of 7 | 30.4 | 68.3 | 64.6 to 64.9 |
| 122.5 | 42 to 1914 | 1.65 | 59.7 to 63.9 | 0.06 | 0.018 | 7 of 7 | 44.8 | 95.4 | 85.1 to 85.9 |
| 282.3 | 42 to 5414 | 1.65 | 77.6 to 87.1 | 0.08 | 0.025 | 7 of 7 | 47.2 | 141.9 | 113.0 to 113.5 |
| 650.7 | 42 to 10829 | 1.65 | 90.0 to 109.9 | 0.16 | 0.063 | 7 of 7 | 41.8 | 197.5 | 145.3 to 146.5 |
| 1500.0 | 42 to 30628 | 1.65 | 74.2 to 111.3 | 0.17 | 0.078 | 7 of 7 | -20.3 | 260.4 | 171.6 |

### three_state_disable cell_fall (1 to Z)

35 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 132 to 4224 | 1.63 | 4.9 to 7.3 | 1.31 | 0.372 | 4 of 7 | -56.7 | 22.2 | 39.1 |
| 23.1 | 132 to 4224 | 1.63 | 1.5 to 3.9 | 1.18 | 0.335 | 4 of 7 | -59.8 | 24.7 | 40.4 to 40.5 |
| 53.1 | 132 to 4224 | 1.63 | -6.4 to -2.7 | 0.95 | 0.271 | 7 of 7 | -66.4 | 33.7 | 41.1 to 42.2 |
| 122.5 | 132 to 4224 | 1.63 | -23.3 to -14.7 | 0.42 | 0.126 | 7 of 7 | -79.4 | 39.5 | 33.4 to 36.0 |
| 282.3 | 132 to 4224 | 1.63 | -60.4 to -27.2 | 1.06 | 0.294 | 5 of 7 | -105.2 | 35.1 | 18.3 to 22.0 |
| 650.7 | 132 to 11947 | 1.63 | -140.0 to -34.3 | 1.87 | 0.535 | 3 of 7 | -191.2 | 55.1 | -12.6 to -5.3 |
| 1500.0 | 132 to 23895 | 1.63 | -287.4 to -4.8 | 2.85 | 0.779 | 5 of 7 | -290.5 | 15.9 | -81.2 to -65.8 |
