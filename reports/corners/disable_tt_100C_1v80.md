# Disable arcs at tt_100C_1v80, plain netlist

Written by `unfloat-audit report --corner tt_100C_1v80 --variant plain` from the cached ngspice runs of `make CORNERS=ff_n40C_1v95 tt_100C_1v80 ss_100C_1v40 PROBES=full JOBS=6`.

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

1180 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_193_369# | 24.8 | 74.8 | -7.8 | 0.905 |
| cell_rise (0 to Z) | 23.1 | a_193_369# | 29.2 | 79.2 | 32.7 | 0.394 |
| cell_rise (0 to Z) | 53.1 | a_193_369# | 39.5 | 89.5 | 42.3 | 0.091 |
| cell_rise (0 to Z) | 122.5 | a_193_369# | 52.2 | 102.2 | 53.5 | 0.309 |
| cell_rise (0 to Z) | 282.3 | a_193_369# | 67.5 | 117.5 | 71.4 | 0.063 |
| cell_rise (0 to Z) | 650.7 | a_193_369# | 82.3 | 132.3 | 92.9 | 0.043 |
| cell_rise (0 to Z) | 1500.0 | a_193_369# | 88.3 | 138.3 | 103.1 | 0.055 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 32.7 | 0.738 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 36.6 | 0.566 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 49.0 | 0.566 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 77.5 | 0.544 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 98.7 | 0.456 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 194.0 | 0.588 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 533.6 | 0.456 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 9.66, 9.54, 9.96 | 9.62, 9.38, 10.02 | 0.152 | yes |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 225.18, 220.83, 227.67 | 224.60, 219.97, 227.64 | 0.863 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 224.60, 219.97, 227.64 | 224.77, 220.20, 227.64 | 0.236 | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 224.77, 220.20, 227.64 | 224.76, 220.17, 227.68 | 0.034 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 2.77 | 15.73, 15.62, 15.85 | 14.69, 14.13, 15.09 | 1.494 | no |
| cell_fall (1 to Z) | 10.0 | 2.77 | 4.72, 4.69, 4.76 | 3.46, 3.22, 3.71 | 1.473 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_1.tt_100C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 1.47 ps, over 0.2 ps (slew 10.0 ps, load 2.77 fF; 4.72, 4.69, 4.76 ps against 3.46, 3.22, 3.71 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_1.tt_100C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 1.49 ps, over 0.2 ps (slew 10.0 ps, load 2.77 fF; 15.73, 15.62, 15.85 ps against 14.69, 14.13, 15.09 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 213 to 6816 | 1.61 | 15.7 to 16.7 | 0.12 | 0.030 | 7 of 7 | 12.7 | -7.8 | 39.5 to 39.7 |
| 23.1 | 213 to 6816 | 1.61 | 20.1 to 20.8 | 0.11 | 0.061 | 7 of 7 | 16.8 | 32.7 | 43.7 to 44.8 |
| 53.1 | 213 to 6816 | 1.61 | 26.2 to 26.5 | 0.14 | 0.044 | 7 of 7 | 22.1 | 42.3 | 54.0 to 55.9 |
| 122.5 | 213 to 6816 | 1.61 | 31.7 to 34.0 | 0.20 | 0.053 | 7 of 7 | 26.8 | 53.5 | 68.0 to 71.4 |
| 282.3 | 213 to 13632 | 1.61 | 33.7 to 39.5 | 0.19 | 0.059 | 7 of 7 | 29.3 | 71.4 | 84.5 to 89.4 |
| 650.7 | 213 to 38557 | 1.61 | 23.7 to 36.7 | 0.34 | 0.120 | 7 of 7 | 24.4 | 92.9 | 100.5 to 104.3 |
| 1500.0 | 213 to 77114 | 1.61 | -18.6 to 9.7 | 0.71 | 0.234 | 7 of 7 | -0.6 | 103.1 | 106.3 to 111.5 |

### three_state_disable cell_fall (1 to Z)

37 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 535 to 17120 | 1.55 | 4.7 to 4.9 | 0.05 | 0.013 | 7 of 7 | -26.8 | 32.7 | 29.0 to 32.0 |
| 23.1 | 535 to 17120 | 1.55 | 2.6 to 3.5 | 0.06 | 0.014 | 7 of 7 | -28.3 | 36.6 | 26.4 to 30.2 |
| 53.1 | 535 to 17120 | 1.55 | -2.6 to 1.7 | 0.06 | 0.017 | 7 of 7 | -30.8 | 49.0 | 27.2 to 33.4 |
| 122.5 | 535 to 17120 | 1.55 | -13.5 to 0.7 | 0.20 | 0.072 | 7 of 7 | -34.9 | 77.5 | 25.7 to 35.5 |
| 282.3 | 535 to 17120 | 1.55 | -36.6 to 11.3 | 1.70 | 0.437 | 4 of 7 | -44.1 | 98.7 | 24.1 to 41.8 |
| 650.7 | 535 to 34240 | 1.55 | -84.3 to 60.5 | 3.41 | 0.999 | 3 of 7 | -21.6 | 194.0 | 19.3 to 58.1 |
| 1500.0 | 535 to 96845 | 1.55 | -153.6 to 224.8 | 5.88 | 1.741 | 2 of 7 | 118.0 | 533.6 | 10.4 to 97.6 |

### Design-review case: cell_fall (1 to Z) at 1500 ps slew

| load fF | R | V0 off rail % | t_release | lowest R left out | highest R left out | allowed | residual | kit |
|---|---|---|---|---|---|---|---|---|
| 2.77 | 3026 to 96845 | 0.27 | 224.8 | 220.2 | 227.6 | 4.5 | 1.170 | 10.4 |
| 3.43 | 2140 to 68480 | 0.39 | 208.1 | 209.4 | 209.3 | 4.2 | 1.220 | 97.6 |
| 4.99 | 1513 to 48423 | 0.55 | 168.6 | 174.2 | 167.6 | 3.4 | 1.579 | 97.6 |
| 8.61 | 1070 to 34240 | 0.77 | 104.3 | 110.2 | 100.9 | 2.1 | 1.741 | 97.6 |
| 17.07 | 535 to 17120 | 1.55 | 12.1 | 14.5 | 7.8 | 1.0 | 1.483 | 97.6 |
| 36.81 | 535 to 17120 | 1.55 | -75.4 | -74.2 | -78.1 | 1.5 | 0.994 | 97.6 |
| 82.84 | 535 to 17120 | 1.55 | -153.6 | -153.1 | -155.1 | 3.1 | 0.504 | 97.6 |

## sky130_fd_sc_hd__ebufn_2

1180 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_214_47# | 36.1 | 86.1 | -7.5 | 1.338 |
| cell_rise (0 to Z) | 23.1 | a_214_47# | 40.5 | 90.5 | 42.3 | 0.491 |
| cell_rise (0 to Z) | 53.1 | a_214_47# | 51.2 | 101.2 | 53.4 | 0.021 |
| cell_rise (0 to Z) | 122.5 | a_214_47# | 70.3 | 120.3 | 72.4 | 0.320 |
| cell_rise (0 to Z) | 282.3 | a_214_47# | 94.0 | 144.0 | 99.8 | 0.145 |
| cell_rise (0 to Z) | 650.7 | a_214_47# | 120.6 | 170.6 | 135.8 | 0.080 |
| cell_rise (0 to Z) | 1500.0 | a_214_47# | 142.5 | 192.5 | 165.9 | 0.107 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 21.5 | 1.257 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 25.2 | 0.842 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 54.6 | 0.541 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 89.0 | 0.459 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 129.4 | 0.459 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 251.9 | 0.618 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 511.7 | 0.618 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 60.63, 60.41, 61.37 | 60.41, 60.07, 60.73 | 0.635 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 260.27, 256.22, 263.35 | 260.37, 256.33, 263.54 | 0.180 | yes |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 60.41, 60.07, 60.73 | 60.74, 60.49, 61.25 | 0.514 | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 60.74, 60.49, 61.25 | 60.76, 60.53, 61.25 | 0.032 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 3.23 | 21.22, 21.08, 21.36 | 21.74, 20.90, 22.55 | 1.192 | no |
| cell_fall (1 to Z) | 10.0 | 3.23 | 5.36, 5.45, 5.15 | 4.89, 4.59, 5.05 | 0.863 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.tt_100C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 0.86 ps, over 0.2 ps (slew 10.0 ps, load 3.23 fF; 5.36, 5.45, 5.15 ps against 4.89, 4.59, 5.05 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_2.tt_100C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 1.19 ps, over 0.2 ps (slew 10.0 ps, load 3.23 fF; 21.22, 21.08, 21.36 ps against 21.74, 20.90, 22.55 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 105 to 3360 | 1.63 | 21.2 to 21.6 | 0.14 | 0.037 | 7 of 7 | 20.5 | -7.5 | 51.9 to 52.0 |
| 23.1 | 105 to 3360 | 1.63 | 25.7 to 25.9 | 0.18 | 0.042 | 7 of 7 | 24.3 | 42.3 | 57.1 |
| 53.1 | 105 to 3360 | 1.63 | 34.0 to 35.4 | 0.21 | 0.054 | 7 of 7 | 31.5 | 53.4 | 68.0 to 68.1 |
| 122.5 | 105 to 4752 | 1.63 | 43.6 to 48.0 | 0.21 | 0.053 | 7 of 7 | 40.4 | 72.4 | 87.8 |
| 282.3 | 105 to 9504 | 1.63 | 51.9 to 61.6 | 0.22 | 0.065 | 7 of 7 | 49.3 | 99.8 | 111.9 to 112.5 |
| 650.7 | 105 to 26880 | 1.63 | 51.3 to 70.6 | 0.43 | 0.122 | 7 of 7 | 54.3 | 135.8 | 139.5 to 139.7 |
| 1500.0 | 105 to 53760 | 1.63 | 23.1 to 60.7 | 0.50 | 0.143 | 7 of 7 | 45.8 | 165.9 | 164.9 |

### three_state_disable cell_fall (1 to Z)

38 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 267 to 8544 | 1.60 | 5.1 to 5.4 | 0.37 | 0.108 | 7 of 7 | -27.8 | 21.5 | 39.1 to 39.5 |
| 23.1 | 267 to 8544 | 1.60 | 2.4 to 4.2 | 0.20 | 0.067 | 7 of 7 | -29.0 | 25.2 | 39.6 to 39.9 |
| 53.1 | 267 to 8544 | 1.60 | -2.8 to 3.1 | 0.22 | 0.073 | 7 of 7 | -31.2 | 54.6 | 43.3 to 43.4 |
| 122.5 | 267 to 8544 | 1.60 | -13.6 to 3.9 | 0.31 | 0.107 | 7 of 7 | -34.5 | 89.0 | 44.5 to 44.6 |
| 282.3 | 267 to 12083 | 1.60 | -36.8 to 17.0 | 1.45 | 0.485 | 4 of 7 | -40.7 | 129.4 | 47.6 to 48.3 |
| 650.7 | 267 to 24166 | 1.60 | -82.7 to 75.2 | 3.40 | 1.038 | 2 of 7 | -11.7 | 251.9 | 59.0 to 60.4 |
| 1500.0 | 267 to 48332 | 1.60 | -142.8 to 260.3 | 5.83 | 1.689 | 4 of 7 | 136.7 | 511.7 | 89.4 to 90.1 |

## sky130_fd_sc_hd__ebufn_8

1169 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_301_47# | 69.8 | 119.8 | 62.0 | 4.262 |
| cell_rise (0 to Z) | 23.1 | a_301_47# | 74.3 | 124.3 | 68.0 | 1.994 |
| cell_rise (0 to Z) | 53.1 | a_301_47# | 85.1 | 135.1 | 79.5 | 0.389 |
| cell_rise (0 to Z) | 122.5 | a_301_47# | 110.6 | 160.6 | 109.4 | 0.359 |
| cell_rise (0 to Z) | 282.3 | a_301_47# | 154.6 | 204.6 | 162.4 | 0.799 |
| cell_rise (0 to Z) | 650.7 | a_301_47# | 209.9 | 259.9 | 226.1 | 0.489 |
| cell_rise (0 to Z) | 1500.0 | a_301_47# | 271.4 | 321.4 | 308.0 | 0.632 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 25.8 | 2.184 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 27.9 | 4.184 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 45.1 | 4.184 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 70.3 | 1.553 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 109.3 | 0.451 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 261.5 | 1.588 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 658.8 | 0.924 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 167.27, 166.52, 168.33 | 167.20, 166.57, 168.29 | 0.069 | yes |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 269.16, 263.31, 272.07 | 269.45, 263.58, 272.58 | 0.504 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 269.45, 263.58, 272.58 | 269.40, 263.53, 272.69 | 0.113 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 10.17 | 38.49, 38.21, 38.70 | 40.33, 39.33, 41.18 | 2.482 | no |
| cell_fall (1 to Z) | 10.0 | 10.17 | 5.51, 5.36, 5.68 | 7.05, 6.65, 7.53 | 1.857 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_8.tt_100C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 1.86 ps, over 0.2 ps (slew 10.0 ps, load 10.17 fF; 5.51, 5.36, 5.68 ps against 7.05, 6.65, 7.53 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_8.tt_100C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 2.48 ps, over 0.2 ps (slew 10.0 ps, load 10.17 fF; 38.49, 38.21, 38.70 ps against 40.33, 39.33, 41.18 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 26 to 829 | 1.66 | 36.0 to 38.5 | 0.31 | 0.117 | 7 of 7 | 38.7 | 62.0 | 79.0 |
| 23.1 | 26 to 829 | 1.66 | 40.7 to 43.8 | 0.26 | 0.075 | 7 of 7 | 42.5 | 68.0 | 82.9 to 83.4 |
| 53.1 | 26 to 829 | 1.66 | 50.9 to 55.2 | 0.35 | 0.110 | 7 of 7 | 51.1 | 79.5 | 92.2 to 93.3 |
| 122.5 | 26 to 1172 | 1.66 | 69.7 to 77.7 | 0.20 | 0.064 | 7 of 7 | 69.9 | 109.4 | 116.7 to 117.3 |
| 282.3 | 26 to 3315 | 1.66 | 92.6 to 107.9 | 0.28 | 0.112 | 7 of 7 | 94.8 | 162.4 | 156.6 to 157.9 |
| 650.7 | 26 to 6630 | 1.66 | 113.8 to 142.8 | 1.12 | 0.497 | 7 of 7 | 123.7 | 226.1 | 207.3 to 209.4 |
| 1500.0 | 26 to 18754 | 1.66 | 117.8 to 167.6 | 1.06 | 0.375 | 7 of 7 | 152.0 | 308.0 | 265.5 to 268.1 |

### three_state_disable cell_fall (1 to Z)

36 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 65 to 2077 | 1.65 | 4.4 to 5.5 | 0.18 | 0.046 | 7 of 7 | -28.9 | 25.8 | 54.9 |
| 23.1 | 65 to 2077 | 1.65 | 2.2 to 5.0 | 0.15 | 0.049 | 7 of 7 | -29.9 | 27.9 | 56.7 to 56.8 |
| 53.1 | 65 to 2077 | 1.65 | -2.8 to 4.3 | 0.18 | 0.051 | 7 of 7 | -31.6 | 45.1 | 59.2 |
| 122.5 | 65 to 2077 | 1.65 | -13.2 to 6.1 | 0.31 | 0.114 | 7 of 7 | -34.3 | 70.3 | 60.9 |
| 282.3 | 65 to 2937 | 1.65 | -34.9 to 21.3 | 1.46 | 0.447 | 3 of 7 | -38.8 | 109.3 | 59.1 |
| 650.7 | 65 to 5874 | 1.65 | -75.6 to 83.0 | 3.38 | 0.957 | 2 of 7 | -12.8 | 261.5 | 68.2 |
| 1500.0 | 65 to 16614 | 1.65 | -117.5 to 269.4 | 5.87 | 1.813 | 3 of 7 | 169.1 | 658.8 | 89.7 to 89.8 |

## sky130_fd_sc_hd__einvp_1

1191 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | TE | 7.5 | 57.5 | 11.2 | 0.695 |
| cell_rise (0 to Z) | 23.1 | TE | 17.3 | 67.3 | 20.7 | 0.485 |
| cell_rise (0 to Z) | 53.1 | TE | 39.8 | 89.8 | 44.6 | 0.123 |
| cell_rise (0 to Z) | 122.5 | TE | 91.9 | 141.9 | 34.9 | 0.130 |
| cell_rise (0 to Z) | 282.3 | TE | 211.7 | 261.7 | 110.9 | 0.097 |
| cell_rise (0 to Z) | 650.7 | TE | 488.1 | 538.1 | 265.5 | 0.235 |
| cell_rise (0 to Z) | 1500.0 | TE | 1125.0 | 1175.0 | 441.5 | 0.105 |
| cell_fall (1 to Z) | 10.0 | a_27_47# | 75.0 | 125.0 | -6.7 | 0.566 |
| cell_fall (1 to Z) | 23.1 | a_27_47# | 79.4 | 129.4 | 78.4 | 0.456 |
| cell_fall (1 to Z) | 53.1 | a_27_47# | 91.7 | 141.7 | 91.0 | 0.456 |
| cell_fall (1 to Z) | 122.5 | a_27_47# | 121.9 | 171.9 | 121.1 | 0.456 |
| cell_fall (1 to Z) | 282.3 | a_27_47# | 181.6 | 231.6 | 172.8 | 0.456 |
| cell_fall (1 to Z) | 650.7 | a_27_47# | 273.5 | 323.5 | 269.7 | 0.456 |
| cell_fall (1 to Z) | 1500.0 | a_27_47# | 436.0 | 486.0 | 448.0 | 0.456 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 310.41, 312.35, 310.54 | 310.69, 312.72, 310.72 | 0.372 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 324.42, 325.29, 324.40 | 322.55, 322.82, 322.37 | 2.469 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 310.69, 312.72, 310.72 | 310.65, 312.65, 310.78 | 0.076 | yes |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 322.55, 322.82, 322.37 | 322.69, 322.92, 322.60 | 0.223 | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 322.69, 322.92, 322.60 | 322.70, 322.93, 322.58 | 0.016 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 2.48 | 0.61, 0.48, 0.74 | 0.48, -0.20, 1.14 | 0.677 | no |
| cell_fall (1 to Z) | 10.0 | 2.48 | 41.19, 41.11, 41.31 | 40.37, 40.05, 40.70 | 1.055 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_1.tt_100C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 1.05 ps, over 0.2 ps (slew 10.0 ps, load 2.48 fF; 41.19, 41.11, 41.31 ps against 40.37, 40.05, 40.70 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvp_1.tt_100C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 0.68 ps, over 0.2 ps (slew 10.0 ps, load 2.48 fF; 0.61, 0.48, 0.74 ps against 0.48, -0.20, 1.14 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 213 to 6816 | 1.61 | 0.6 to 0.9 | 0.13 | 0.032 | 7 of 7 | -3.8 | 11.2 | 14.5 to 14.6 |
| 23.1 | 213 to 6816 | 1.61 | -0.6 to 0.4 | 0.14 | 0.034 | 7 of 7 | -4.4 | 20.7 | 16.8 |
| 53.1 | 213 to 6816 | 1.61 | -3.8 to 1.3 | 0.18 | 0.041 | 7 of 7 | -4.8 | 44.6 | 15.9 to 16.8 |
| 122.5 | 213 to 6816 | 1.61 | -10.7 to 8.1 | 0.23 | 0.085 | 7 of 7 | -3.8 | 34.9 | 21.0 to 21.4 |
| 282.3 | 213 to 19279 | 1.61 | -23.4 to 31.1 | 0.75 | 0.233 | 7 of 7 | 14.2 | 110.9 | 30.1 to 32.0 |
| 650.7 | 213 to 38557 | 1.61 | -36.2 to 103.7 | 1.18 | 0.357 | 7 of 7 | 80.8 | 265.5 | 51.3 to 52.8 |
| 1500.0 | 213 to 77114 | 1.61 | -10.9 to 310.7 | 2.49 | 0.766 | 7 of 7 | 275.2 | 441.5 | 105.3 |

### three_state_disable cell_fall (1 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 535 to 17120 | 1.55 | 39.6 to 41.2 | 0.11 | 0.035 | 7 of 7 | 7.7 | -6.7 | 95.9 to 96.0 |
| 23.1 | 535 to 17120 | 1.55 | 44.2 to 46.0 | 0.17 | 0.051 | 7 of 7 | 11.9 | 78.4 | 100.5 to 100.7 |
| 53.1 | 535 to 17120 | 1.55 | 55.6 to 58.1 | 0.07 | 0.021 | 7 of 7 | 22.4 | 91.0 | 114.2 |
| 122.5 | 535 to 17120 | 1.55 | 78.6 to 83.8 | 0.05 | 0.015 | 7 of 7 | 44.7 | 121.1 | 144.4 |
| 282.3 | 535 to 17120 | 1.55 | 115.4 to 125.2 | 0.16 | 0.037 | 7 of 7 | 82.6 | 172.8 | 198.1 to 198.3 |
| 650.7 | 535 to 34240 | 1.55 | 176.3 to 194.6 | 0.20 | 0.048 | 7 of 7 | 141.4 | 269.7 | 279.9 to 281.4 |
| 1500.0 | 535 to 96845 | 1.55 | 288.3 to 322.7 | 0.27 | 0.084 | 7 of 7 | 266.4 | 448.0 | 408.3 to 411.3 |

## sky130_fd_sc_hd__einvp_8

1180 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | TE | 7.5 | 57.5 | 11.1 | 0.190 |
| cell_rise (0 to Z) | 23.1 | TE | 17.3 | 67.3 | 20.6 | 0.236 |
| cell_rise (0 to Z) | 53.1 | TE | 39.8 | 89.8 | 44.5 | 0.399 |
| cell_rise (0 to Z) | 122.5 | TE | 91.9 | 141.9 | 52.2 | 1.372 |
| cell_rise (0 to Z) | 282.3 | TE | 211.7 | 261.7 | 158.5 | 0.920 |
| cell_rise (0 to Z) | 650.7 | TE | 488.1 | 538.1 | 392.2 | 2.030 |
| cell_rise (0 to Z) | 1500.0 | TE | 1125.0 | 1175.0 | 634.9 | 0.884 |
| cell_fall (1 to Z) | 10.0 | a_27_47# | 161.2 | 211.2 | 135.3 | 0.961 |
| cell_fall (1 to Z) | 23.1 | a_27_47# | 166.1 | 216.1 | 141.5 | 0.451 |
| cell_fall (1 to Z) | 53.1 | a_27_47# | 178.0 | 228.0 | 153.9 | 0.675 |
| cell_fall (1 to Z) | 122.5 | a_27_47# | 206.6 | 256.6 | 182.7 | 0.846 |
| cell_fall (1 to Z) | 282.3 | a_27_47# | 274.5 | 324.5 | 258.1 | 0.846 |
| cell_fall (1 to Z) | 650.7 | a_27_47# | 408.9 | 458.9 | 399.3 | 0.924 |
| cell_fall (1 to Z) | 1500.0 | a_27_47# | 617.1 | 667.1 | 633.1 | 0.924 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 346.44, 346.26, 348.11 | 346.68, 346.60, 348.33 | 0.332 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 450.87, 450.91, 451.60 | 451.28, 451.34, 451.92 | 0.435 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 346.68, 346.60, 348.33 | 346.80, 346.79, 348.33 | 0.190 | yes |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 451.28, 451.34, 451.92 | 451.14, 451.17, 451.88 | 0.177 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 10.40 | 1.87, 1.66, 2.14 | 5.20, 4.84, 5.76 | 3.620 | no |
| cell_fall (1 to Z) | 10.0 | 10.40 | 81.70, 81.61, 81.77 | 81.69, 81.29, 82.05 | 0.318 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_8.tt_100C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 0.32 ps, over 0.2 ps (slew 10.0 ps, load 10.40 fF; 81.70, 81.61, 81.77 ps against 81.69, 81.29, 82.05 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvp_8.tt_100C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 3.62 ps, over 0.2 ps (slew 10.0 ps, load 10.40 fF; 1.87, 1.66, 2.14 ps against 5.20, 4.84, 5.76 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 26 to 829 | 1.66 | 0.9 to 1.9 | 0.27 | 0.073 | 7 of 7 | -5.8 | 11.1 | 24.8 |
| 23.1 | 26 to 829 | 1.66 | -0.6 to 2.2 | 0.23 | 0.060 | 7 of 7 | -6.0 | 20.6 | 27.6 |
| 53.1 | 26 to 829 | 1.66 | -3.6 to 4.2 | 0.23 | 0.063 | 7 of 7 | -5.6 | 44.5 | 28.8 |
| 122.5 | 26 to 1172 | 1.66 | -9.8 to 12.8 | 0.48 | 0.145 | 7 of 7 | -2.1 | 52.2 | 34.9 |
| 282.3 | 26 to 3315 | 1.66 | -19.4 to 39.4 | 0.97 | 0.261 | 7 of 7 | 21.7 | 158.5 | 52.3 to 52.7 |
| 650.7 | 26 to 6630 | 1.66 | -21.5 to 121.1 | 1.13 | 0.421 | 7 of 7 | 95.3 | 392.2 | 90.8 to 91.9 |
| 1500.0 | 26 to 13261 | 1.66 | 32.0 to 346.7 | 2.15 | 0.807 | 7 of 7 | 309.2 | 634.9 | 183.2 |

### three_state_disable cell_fall (1 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 65 to 2077 | 1.65 | 73.0 to 81.7 | 0.12 | 0.089 | 7 of 7 | 44.0 | 135.3 | 152.0 to 154.5 |
| 23.1 | 65 to 2077 | 1.65 | 78.0 to 87.3 | 0.12 | 0.041 | 7 of 7 | 48.5 | 141.5 | 153.2 to 158.4 |
| 53.1 | 65 to 2077 | 1.65 | 89.6 to 100.1 | 0.20 | 0.056 | 7 of 7 | 58.4 | 153.9 | 163.6 to 169.6 |
| 122.5 | 65 to 2077 | 1.65 | 116.6 to 129.2 | 0.07 | 0.024 | 7 of 7 | 84.1 | 182.7 | 188.5 to 194.4 |
| 282.3 | 65 to 2937 | 1.65 | 169.9 to 190.3 | 0.21 | 0.069 | 7 of 7 | 136.2 | 258.1 | 246.5 to 251.5 |
| 650.7 | 65 to 5874 | 1.65 | 253.2 to 291.0 | 0.42 | 0.129 | 7 of 7 | 220.2 | 399.3 | 334.7 to 339.4 |
| 1500.0 | 65 to 16614 | 1.65 | 383.0 to 451.3 | 0.86 | 0.323 | 7 of 7 | 378.4 | 633.1 | 455.4 to 466.4 |

## sky130_fd_sc_hd__einvn_4

1180 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_27_47# | 41.9 | 91.9 | 40.3 | 2.879 |
| cell_rise (0 to Z) | 23.1 | a_27_47# | 46.3 | 96.3 | 46.1 | 1.436 |
| cell_rise (0 to Z) | 53.1 | a_27_47# | 57.1 | 107.1 | 57.5 | 0.504 |
| cell_rise (0 to Z) | 122.5 | a_27_47# | 79.1 | 129.1 | 80.8 | 0.143 |
| cell_rise (0 to Z) | 282.3 | a_27_47# | 107.4 | 157.4 | 116.1 | 0.282 |
| cell_rise (0 to Z) | 650.7 | a_27_47# | 140.1 | 190.1 | 155.4 | 0.133 |
| cell_rise (0 to Z) | 1500.0 | a_27_47# | 169.5 | 219.5 | 194.3 | 0.213 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 20.2 | 0.836 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 26.2 | 0.836 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 49.0 | 0.816 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 78.3 | 0.486 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 122.0 | 0.486 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 248.5 | 1.023 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 659.9 | 0.727 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 82.99, 82.84, 83.40 | 82.97, 82.84, 83.55 | 0.153 | yes |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 264.11, 259.31, 265.85 | 263.20, 258.02, 266.23 | 1.294 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 263.20, 258.02, 266.23 | 263.35, 258.24, 266.29 | 0.221 | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 263.35, 258.24, 266.29 | 263.36, 258.24, 266.34 | 0.051 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 5.36 | 23.07, 22.92, 23.25 | 23.26, 22.38, 24.14 | 0.891 | no |
| cell_fall (1 to Z) | 10.0 | 5.36 | 4.34, 4.24, 4.47 | 4.44, 4.03, 4.87 | 0.396 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvn_4.tt_100C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 0.40 ps, over 0.2 ps (slew 10.0 ps, load 5.36 fF; 4.34, 4.24, 4.47 ps against 4.44, 4.03, 4.87 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvn_4.tt_100C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 0.89 ps, over 0.2 ps (slew 10.0 ps, load 5.36 fF; 23.07, 22.92, 23.25 ps against 23.26, 22.38, 24.14 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 52 to 1664 | 1.65 | 23.1 to 23.8 | 0.31 | 0.165 | 7 of 7 | 18.8 | 40.3 | 54.3 |
| 23.1 | 52 to 1664 | 1.65 | 28.1 to 28.4 | 0.36 | 0.216 | 7 of 7 | 23.2 | 46.1 | 58.7 to 58.8 |
| 53.1 | 52 to 1664 | 1.65 | 37.4 to 39.0 | 0.24 | 0.056 | 7 of 7 | 31.7 | 57.5 | 69.9 |
| 122.5 | 52 to 2353 | 1.65 | 49.3 to 54.1 | 0.22 | 0.063 | 7 of 7 | 43.2 | 80.8 | 90.9 to 91.0 |
| 282.3 | 52 to 6656 | 1.65 | 60.7 to 70.9 | 0.22 | 0.079 | 7 of 7 | 55.2 | 116.1 | 118.8 |
| 650.7 | 52 to 13312 | 1.65 | 64.4 to 85.5 | 0.42 | 0.133 | 7 of 7 | 65.1 | 155.4 | 151.9 to 153.3 |
| 1500.0 | 52 to 26624 | 1.65 | 41.6 to 83.0 | 0.41 | 0.176 | 7 of 7 | 60.3 | 194.3 | 185.9 |

### three_state_disable cell_fall (1 to Z)

38 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 131 to 4192 | 1.63 | 4.3 to 4.6 | 0.13 | 0.037 | 7 of 7 | -31.4 | 20.2 | 40.5 |
| 23.1 | 131 to 4192 | 1.63 | 2.3 to 3.5 | 0.11 | 0.031 | 7 of 7 | -32.6 | 26.2 | 42.2 |
| 53.1 | 131 to 4192 | 1.63 | -2.9 to 2.6 | 0.10 | 0.026 | 7 of 7 | -34.6 | 49.0 | 45.4 to 45.8 |
| 122.5 | 131 to 4192 | 1.63 | -13.6 to 3.8 | 0.33 | 0.117 | 7 of 7 | -37.6 | 78.3 | 43.9 to 46.3 |
| 282.3 | 131 to 5928 | 1.63 | -36.6 to 18.3 | 1.39 | 0.459 | 3 of 7 | -41.7 | 122.0 | 46.1 to 49.3 |
| 650.7 | 131 to 11857 | 1.63 | -81.8 to 79.4 | 3.51 | 1.069 | 2 of 7 | -15.2 | 248.5 | 54.8 to 61.9 |
| 1500.0 | 131 to 33536 | 1.63 | -139.4 to 263.4 | 5.55 | 1.663 | 5 of 7 | 168.6 | 659.9 | 75.2 to 92.9 |
