# Disable arcs at tt_025C_1v80, plain netlist

Written by `unfloat-audit report --corner tt_025C_1v80 --variant plain` from the cached ngspice runs of `make SET=all PROBES=full JOBS=2`.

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
| cell_rise (0 to Z) | 10.0 | a_193_369# | 22.4 | 72.4 | -7.8 | 0.329 |
| cell_rise (0 to Z) | 23.1 | a_193_369# | 27.0 | 77.0 | 29.9 | 0.102 |
| cell_rise (0 to Z) | 53.1 | a_193_369# | 37.4 | 87.4 | 39.1 | 0.021 |
| cell_rise (0 to Z) | 122.5 | a_193_369# | 51.0 | 101.0 | 53.2 | 0.141 |
| cell_rise (0 to Z) | 282.3 | a_193_369# | 67.2 | 117.2 | 72.1 | 0.031 |
| cell_rise (0 to Z) | 650.7 | a_193_369# | 80.4 | 130.4 | 92.4 | 0.018 |
| cell_rise (0 to Z) | 1500.0 | a_193_369# | 74.8 | 124.8 | 94.9 | 0.029 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 30.7 | 0.593 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 34.6 | 0.593 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 47.2 | 0.459 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 38.7 | 0.459 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 43.6 | 0.459 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 110.5 | 0.629 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 318.2 | 0.541 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | -3.48, -3.63, -3.05 | -3.01, -2.94, -3.25 | 0.689 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 11.63, 7.25, 13.56 | 11.18, 6.67, 13.28 | 0.585 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | -3.01, -2.94, -3.25 | -3.04, -2.96, -3.19 | 0.059 | yes |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 11.18, 6.67, 13.28 | 11.21, 6.70, 13.44 | 0.151 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 2.76 | 15.23, 15.18, 15.31 | 16.04, 15.81, 16.32 | 1.002 | no |
| cell_fall (1 to Z) | 10.0 | 2.76 | 3.28, 3.23, 3.35 | 2.73, 2.50, 2.94 | 0.730 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_1.tt_025C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 0.73 ps, over 0.2 ps (slew 10.0 ps, load 2.76 fF; 3.28, 3.23, 3.35 ps against 2.73, 2.50, 2.94 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_1.tt_025C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 1.00 ps, over 0.2 ps (slew 10.0 ps, load 2.76 fF; 15.23, 15.18, 15.31 ps against 16.04, 15.81, 16.32 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 173 to 5536 | 1.62 | 15.1 to 15.2 | 0.16 | 0.064 | 7 of 7 | 9.8 | -7.8 | 35.6 to 35.7 |
| 23.1 | 173 to 5536 | 1.62 | 19.3 to 19.4 | 0.07 | 0.019 | 7 of 7 | 13.7 | 29.9 | 41.0 |
| 53.1 | 173 to 5536 | 1.62 | 25.3 to 26.0 | 0.05 | 0.015 | 7 of 7 | 18.7 | 39.1 | 52.4 |
| 122.5 | 173 to 7829 | 1.62 | 31.5 to 33.6 | 0.08 | 0.032 | 7 of 7 | 23.9 | 53.2 | 67.8 to 68.0 |
| 282.3 | 173 to 15658 | 1.62 | 34.2 to 39.4 | 0.19 | 0.052 | 7 of 7 | 22.3 | 72.1 | 84.1 to 84.9 |
| 650.7 | 173 to 44288 | 1.62 | 23.2 to 34.9 | 0.29 | 0.098 | 7 of 7 | 3.7 | 92.4 | 100.6 to 102.4 |
| 1500.0 | 173 to 88576 | 1.62 | -26.9 to -3.0 | 0.31 | 0.153 | 7 of 7 | -56.7 | 94.9 | 101.9 to 106.9 |

### three_state_disable cell_fall (1 to Z)

36 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 541 to 17312 | 1.54 | 3.3 | 0.07 | 0.019 | 7 of 7 | -31.7 | 30.7 | 29.7 to 31.8 |
| 23.1 | 541 to 17312 | 1.54 | -0.1 to 0.9 | 0.09 | 0.027 | 7 of 7 | -34.4 | 34.6 | 27.1 to 27.2 |
| 53.1 | 541 to 17312 | 1.54 | -7.6 to -3.7 | 0.11 | 0.033 | 7 of 7 | -40.3 | 47.2 | 28.3 to 28.5 |
| 122.5 | 541 to 17312 | 1.54 | -24.3 to -12.2 | 0.19 | 0.066 | 7 of 7 | -53.0 | 38.7 | 25.1 to 25.2 |
| 282.3 | 541 to 17312 | 1.54 | -61.1 to -22.3 | 1.49 | 0.418 | 4 of 7 | -81.7 | 43.6 | 15.6 to 16.0 |
| 650.7 | 541 to 34624 | 1.54 | -142.1 to -25.8 | 2.95 | 0.849 | 2 of 7 | -124.2 | 110.5 | -6.4 to -6.0 |
| 1500.0 | 541 to 97931 | 1.54 | -297.5 to 11.2 | 5.22 | 1.516 | 2 of 7 | -163.3 | 318.2 | -58.6 to -58.5 |

### Design-review case: cell_fall (1 to Z) at 1500 ps slew

| load fF | R | V0 off rail % | t_release | lowest R left out | highest R left out | allowed | residual | kit |
|---|---|---|---|---|---|---|---|---|
| 2.76 | 3060 to 97931 | 0.27 | 11.2 | 6.7 | 13.3 | 1.0 | 1.234 | -58.6 |
| 3.41 | 2164 to 69248 | 0.38 | -2.4 | -2.2 | -0.6 | 1.0 | 1.071 | -58.6 |
| 4.93 | 2164 to 69248 | 0.38 | -32.2 | -32.2 | -30.5 | 1.0 | 1.009 | -58.6 |
| 8.42 | 1082 to 34624 | 0.77 | -88.8 | -83.5 | -91.5 | 1.8 | 1.516 | -58.6 |
| 16.50 | 765 to 24483 | 1.09 | -159.8 | -156.3 | -163.3 | 3.2 | 1.430 | -58.6 |
| 35.16 | 541 to 17312 | 1.54 | -236.0 | -234.6 | -238.5 | 4.7 | 0.917 | -58.5 |
| 78.26 | 541 to 17312 | 1.54 | -297.5 | -297.1 | -298.9 | 6.0 | 0.478 | -58.5 |

## sky130_fd_sc_hd__ebufn_2

1180 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_214_47# | 32.3 | 82.3 | -7.0 | 0.371 |
| cell_rise (0 to Z) | 23.1 | a_214_47# | 37.0 | 87.0 | 38.3 | 0.022 |
| cell_rise (0 to Z) | 53.1 | a_214_47# | 48.3 | 98.3 | 49.6 | 0.148 |
| cell_rise (0 to Z) | 122.5 | a_214_47# | 67.9 | 117.9 | 70.9 | 0.266 |
| cell_rise (0 to Z) | 282.3 | a_214_47# | 93.1 | 143.1 | 99.8 | 0.086 |
| cell_rise (0 to Z) | 650.7 | a_214_47# | 120.3 | 170.3 | 132.7 | 0.041 |
| cell_rise (0 to Z) | 1500.0 | a_214_47# | 135.3 | 185.3 | 161.1 | 0.062 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 19.5 | 0.962 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 23.2 | 0.718 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 34.4 | 0.484 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 44.6 | 0.484 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 62.4 | 0.493 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 85.8 | 0.718 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 430.0 | 0.524 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 51.36, 51.58, 51.21 | 50.98, 50.92, 50.80 | 0.657 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 38.89, 36.14, 39.68 | 37.96, 34.84, 39.49 | 1.293 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 50.98, 50.92, 50.80 | 51.06, 51.11, 50.90 | 0.185 | yes |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 37.96, 34.84, 39.49 | 37.92, 34.81, 39.40 | 0.094 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 3.25 | 20.42, 20.35, 20.50 | 22.41, 22.18, 22.71 | 2.207 | no |
| cell_fall (1 to Z) | 10.0 | 3.25 | 3.86, 3.78, 3.93 | 4.55, 4.23, 4.90 | 0.969 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.tt_025C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 0.97 ps, over 0.2 ps (slew 10.0 ps, load 3.25 fF; 3.86, 3.78, 3.93 ps against 4.55, 4.23, 4.90 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_2.tt_025C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 2.21 ps, over 0.2 ps (slew 10.0 ps, load 3.25 fF; 20.42, 20.35, 20.50 ps against 22.41, 22.18, 22.71 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 85 to 2726 | 1.64 | 19.4 to 20.4 | 0.14 | 0.048 | 7 of 7 | 16.3 | -7.0 | 46.7 |
| 23.1 | 85 to 2726 | 1.64 | 24.0 to 24.9 | 0.09 | 0.032 | 7 of 7 | 20.1 | 38.3 | 52.0 |
| 53.1 | 85 to 2726 | 1.64 | 32.4 to 34.3 | 0.04 | 0.012 | 7 of 7 | 27.6 | 49.6 | 63.4 to 63.7 |
| 122.5 | 85 to 5453 | 1.64 | 42.8 to 47.0 | 0.11 | 0.029 | 7 of 7 | 35.9 | 70.9 | 83.5 |
| 282.3 | 85 to 10906 | 1.64 | 52.3 to 60.9 | 0.32 | 0.101 | 7 of 7 | 39.6 | 99.8 | 108.4 to 109.4 |
| 650.7 | 85 to 21811 | 1.64 | 52.2 to 68.8 | 0.22 | 0.078 | 7 of 7 | 33.1 | 132.7 | 137.0 |
| 1500.0 | 85 to 61691 | 1.64 | 19.4 to 51.0 | 0.37 | 0.136 | 7 of 7 | -22.2 | 161.1 | 157.1 to 159.3 |

### three_state_disable cell_fall (1 to Z)

38 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 269 to 8608 | 1.60 | 3.2 to 3.9 | 0.08 | 0.021 | 7 of 7 | -31.5 | 19.5 | 37.4 to 37.7 |
| 23.1 | 269 to 8608 | 1.60 | -0.2 to 1.7 | 0.09 | 0.025 | 7 of 7 | -34.0 | 23.2 | 35.8 to 37.1 |
| 53.1 | 269 to 8608 | 1.60 | -7.8 to -2.2 | 0.12 | 0.030 | 7 of 7 | -40.0 | 34.4 | 35.3 to 38.5 |
| 122.5 | 269 to 8608 | 1.60 | -24.4 to -9.0 | 0.32 | 0.110 | 7 of 7 | -52.3 | 44.6 | 27.9 to 34.4 |
| 282.3 | 269 to 12174 | 1.60 | -61.1 to -17.2 | 1.23 | 0.315 | 5 of 7 | -79.8 | 62.4 | 11.9 to 22.7 |
| 650.7 | 269 to 24347 | 1.60 | -140.6 to -12.6 | 2.72 | 0.796 | 3 of 7 | -124.3 | 85.8 | -23.2 to -2.2 |
| 1500.0 | 269 to 68864 | 1.60 | -288.6 to 38.0 | 4.78 | 1.341 | 2 of 7 | -161.7 | 430.0 | -103.7 to -60.9 |

## sky130_fd_sc_hd__ebufn_8

1202 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_301_47# | 60.9 | 110.9 | 55.5 | 1.373 |
| cell_rise (0 to Z) | 23.1 | a_301_47# | 65.7 | 115.7 | 60.7 | 0.323 |
| cell_rise (0 to Z) | 53.1 | a_301_47# | 77.1 | 127.1 | 72.1 | 0.349 |
| cell_rise (0 to Z) | 122.5 | a_301_47# | 103.8 | 153.8 | 105.2 | 0.469 |
| cell_rise (0 to Z) | 282.3 | a_301_47# | 147.7 | 197.7 | 152.9 | 0.439 |
| cell_rise (0 to Z) | 650.7 | a_301_47# | 204.0 | 254.0 | 221.3 | 0.309 |
| cell_rise (0 to Z) | 1500.0 | a_301_47# | 261.3 | 311.3 | 291.9 | 0.500 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 24.6 | 5.209 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 26.3 | 5.209 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 44.5 | 3.625 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 49.4 | 0.983 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 73.8 | 0.519 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 148.5 | 1.442 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 419.5 | 0.817 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 153.81, 153.52, 154.57 | 154.56, 154.66, 154.38 | 1.139 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 50.67, 46.62, 53.24 | 51.23, 47.43, 53.05 | 0.810 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 154.56, 154.66, 154.38 | 154.39, 154.41, 154.30 | 0.248 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 51.23, 47.43, 53.05 | 51.53, 47.85, 53.09 | 0.414 | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 154.39, 154.41, 154.30 | 154.39, 154.41, 154.26 | 0.031 | yes |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 51.53, 47.85, 53.09 | 51.50, 47.81, 53.04 | 0.053 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 10.25 | 35.46, 35.37, 35.55 | 38.00, 37.81, 38.27 | 2.721 | no |
| cell_fall (1 to Z) | 10.0 | 10.25 | 5.34, 5.34, 5.41 | 7.07, 7.13, 7.15 | 1.790 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_8.tt_025C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 1.79 ps, over 0.2 ps (slew 10.0 ps, load 10.25 fF; 5.34, 5.34, 5.41 ps against 7.07, 7.13, 7.15 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_8.tt_025C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 2.72 ps, over 0.2 ps (slew 10.0 ps, load 10.25 fF; 35.46, 35.37, 35.55 ps against 38.00, 37.81, 38.27 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 21 to 675 | 1.66 | 31.7 to 35.5 | 0.09 | 0.022 | 7 of 7 | 31.5 | 55.5 | 70.5 to 70.6 |
| 23.1 | 21 to 675 | 1.66 | 36.4 to 40.1 | 0.09 | 0.024 | 7 of 7 | 35.5 | 60.7 | 74.5 to 75.1 |
| 53.1 | 21 to 675 | 1.66 | 47.1 to 51.4 | 0.06 | 0.018 | 7 of 7 | 45.1 | 72.1 | 84.5 to 85.5 |
| 122.5 | 21 to 1350 | 1.66 | 66.2 to 73.6 | 0.11 | 0.029 | 7 of 7 | 61.9 | 105.2 | 110.0 to 110.5 |
| 282.3 | 21 to 2701 | 1.66 | 89.7 to 103.4 | 0.24 | 0.069 | 7 of 7 | 82.4 | 152.9 | 149.1 to 150.2 |
| 650.7 | 21 to 7639 | 1.66 | 111.6 to 136.6 | 0.40 | 0.114 | 7 of 7 | 89.6 | 221.3 | 201.5 to 201.7 |
| 1500.0 | 30 to 15278 | 1.17 | 111.8 to 154.4 | 0.24 | 0.079 | 7 of 7 | 78.0 | 291.9 | 251.3 to 253.9 |

### three_state_disable cell_fall (1 to Z)

39 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 65 to 2086 | 1.65 | 3.0 to 5.3 | 0.08 | 0.024 | 7 of 7 | -33.7 | 24.6 | 51.5 to 51.6 |
| 23.1 | 65 to 2086 | 1.65 | -0.3 to 3.3 | 0.07 | 0.021 | 7 of 7 | -36.1 | 26.3 | 52.6 to 52.7 |
| 53.1 | 65 to 2086 | 1.65 | -7.8 to -0.7 | 0.06 | 0.017 | 7 of 7 | -41.0 | 44.5 | 53.1 to 53.2 |
| 122.5 | 65 to 2086 | 1.65 | -24.0 to -7.4 | 0.33 | 0.115 | 7 of 7 | -52.1 | 49.4 | 48.5 |
| 282.3 | 65 to 2951 | 1.65 | -59.6 to -14.0 | 0.86 | 0.287 | 7 of 7 | -79.3 | 73.8 | 31.9 |
| 650.7 | 65 to 8346 | 1.65 | -134.9 to -8.2 | 2.40 | 0.787 | 3 of 7 | -125.4 | 148.5 | -0.5 |
| 1500.0 | 65 to 16691 | 1.65 | -268.3 to 51.5 | 4.67 | 1.332 | 1 of 7 | -166.0 | 419.5 | -68.8 to -68.2 |

## sky130_fd_sc_hd__einvp_1

1191 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | TE | 7.5 | 57.5 | 10.2 | 0.561 |
| cell_rise (0 to Z) | 23.1 | TE | 17.3 | 67.3 | 20.1 | 0.452 |
| cell_rise (0 to Z) | 53.1 | TE | 39.8 | 89.8 | 27.9 | 0.233 |
| cell_rise (0 to Z) | 122.5 | TE | 91.9 | 141.9 | 34.7 | 0.020 |
| cell_rise (0 to Z) | 282.3 | TE | 211.7 | 261.7 | 65.7 | 0.015 |
| cell_rise (0 to Z) | 650.7 | TE | 488.1 | 538.1 | 202.4 | 0.264 |
| cell_rise (0 to Z) | 1500.0 | TE | 1125.0 | 1175.0 | 485.8 | 0.119 |
| cell_fall (1 to Z) | 10.0 | a_27_47# | 74.2 | 124.2 | -6.8 | 0.459 |
| cell_fall (1 to Z) | 23.1 | a_27_47# | 79.2 | 129.2 | 75.7 | 0.459 |
| cell_fall (1 to Z) | 53.1 | a_27_47# | 92.7 | 142.7 | 89.2 | 0.459 |
| cell_fall (1 to Z) | 122.5 | a_27_47# | 125.5 | 175.5 | 121.9 | 0.459 |
| cell_fall (1 to Z) | 282.3 | a_27_47# | 194.2 | 244.2 | 182.4 | 0.541 |
| cell_fall (1 to Z) | 650.7 | a_27_47# | 305.1 | 355.1 | 296.7 | 0.459 |
| cell_fall (1 to Z) | 1500.0 | a_27_47# | 493.7 | 543.7 | 502.8 | 0.541 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 245.19, 246.13, 245.93 | 245.40, 246.41, 245.92 | 0.282 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 365.20, 366.07, 364.39 | 365.81, 367.05, 363.79 | 0.982 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 245.40, 246.41, 245.92 | 245.44, 246.45, 245.80 | 0.119 | yes |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 365.81, 367.05, 363.79 | 365.92, 367.07, 364.20 | 0.405 | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 365.92, 367.07, 364.20 | 365.93, 367.07, 364.18 | 0.016 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 2.43 | 0.73, 0.67, 0.80 | 1.72, 1.52, 1.96 | 1.152 | no |
| cell_fall (1 to Z) | 10.0 | 2.43 | 39.63, 39.52, 39.74 | 39.61, 39.31, 39.89 | 0.211 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_1.tt_025C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 0.21 ps, over 0.2 ps (slew 10.0 ps, load 2.43 fF; 39.63, 39.52, 39.74 ps against 39.61, 39.31, 39.89 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvp_1.tt_025C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 1.15 ps, over 0.2 ps (slew 10.0 ps, load 2.43 fF; 0.73, 0.67, 0.80 ps against 1.72, 1.52, 1.96 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 173 to 5536 | 1.62 | 0.2 to 0.7 | 0.07 | 0.017 | 7 of 7 | -6.3 | 10.2 | 12.9 |
| 23.1 | 173 to 5536 | 1.62 | -1.8 to 0.1 | 0.08 | 0.022 | 7 of 7 | -7.3 | 20.1 | 13.9 |
| 53.1 | 173 to 5536 | 1.62 | -5.9 to 0.3 | 0.15 | 0.042 | 7 of 7 | -8.9 | 27.9 | 13.2 to 13.3 |
| 122.5 | 173 to 7829 | 1.62 | -14.9 to 4.6 | 0.23 | 0.097 | 7 of 7 | -10.2 | 34.7 | 16.4 |
| 282.3 | 173 to 15658 | 1.62 | -31.7 to 22.3 | 0.57 | 0.166 | 7 of 7 | -2.4 | 65.7 | 17.0 |
| 650.7 | 173 to 44288 | 1.62 | -53.0 to 79.7 | 0.86 | 0.329 | 7 of 7 | 35.8 | 202.4 | 28.3 |
| 1500.0 | 173 to 88576 | 1.62 | -49.3 to 245.4 | 1.83 | 0.542 | 7 of 7 | 168.7 | 485.8 | 43.9 to 44.2 |

### three_state_disable cell_fall (1 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 541 to 17312 | 1.54 | 37.8 to 39.6 | 0.12 | 0.028 | 7 of 7 | 3.1 | -6.8 | 95.7 to 95.9 |
| 23.1 | 541 to 17312 | 1.54 | 43.0 to 45.4 | 0.15 | 0.047 | 7 of 7 | 6.3 | 75.7 | 100.9 |
| 53.1 | 541 to 17312 | 1.54 | 55.9 to 59.1 | 0.09 | 0.024 | 7 of 7 | 16.6 | 89.2 | 115.7 |
| 122.5 | 541 to 17312 | 1.54 | 82.8 to 87.6 | 0.37 | 0.098 | 7 of 7 | 42.8 | 121.9 | 148.8 to 149.5 |
| 282.3 | 541 to 17312 | 1.54 | 127.7 to 135.3 | 0.31 | 0.090 | 7 of 7 | 89.7 | 182.4 | 212.1 |
| 650.7 | 541 to 34624 | 1.54 | 202.4 to 217.6 | 0.47 | 0.137 | 7 of 7 | 148.2 | 296.7 | 309.0 to 309.2 |
| 1500.0 | 541 to 97931 | 1.54 | 334.3 to 365.9 | 1.73 | 0.494 | 7 of 7 | 236.1 | 502.8 | 457.1 to 459.5 |

## sky130_fd_sc_hd__einvp_8

1191 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | TE | 7.5 | 57.5 | 10.2 | 0.035 |
| cell_rise (0 to Z) | 23.1 | TE | 17.3 | 67.3 | 20.1 | 0.041 |
| cell_rise (0 to Z) | 53.1 | TE | 39.8 | 89.8 | 26.8 | 0.075 |
| cell_rise (0 to Z) | 122.5 | TE | 91.9 | 141.9 | 51.1 | 0.329 |
| cell_rise (0 to Z) | 282.3 | TE | 211.7 | 261.7 | 100.6 | 0.858 |
| cell_rise (0 to Z) | 650.7 | TE | 488.1 | 538.1 | 297.4 | 2.151 |
| cell_rise (0 to Z) | 1500.0 | TE | 1125.0 | 1175.0 | 691.7 | 0.935 |
| cell_fall (1 to Z) | 10.0 | a_27_47# | 162.1 | 212.1 | 129.6 | 0.558 |
| cell_fall (1 to Z) | 23.1 | a_27_47# | 167.6 | 217.6 | 135.9 | 0.747 |
| cell_fall (1 to Z) | 53.1 | a_27_47# | 180.9 | 230.9 | 149.4 | 0.817 |
| cell_fall (1 to Z) | 122.5 | a_27_47# | 212.6 | 262.6 | 181.1 | 0.817 |
| cell_fall (1 to Z) | 282.3 | a_27_47# | 287.9 | 337.9 | 263.8 | 0.817 |
| cell_fall (1 to Z) | 650.7 | a_27_47# | 447.1 | 497.1 | 441.4 | 0.817 |
| cell_fall (1 to Z) | 1500.0 | a_27_47# | 713.4 | 763.4 | 721.1 | 0.817 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 278.42, 277.86, 279.03 | 278.13, 277.45, 279.14 | 0.413 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 529.99, 531.36, 528.50 | 530.94, 532.75, 528.32 | 1.382 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 278.13, 277.45, 279.14 | 278.31, 277.64, 279.26 | 0.193 | yes |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 530.94, 532.75, 528.32 | 530.42, 531.99, 528.40 | 0.754 | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 530.42, 531.99, 528.40 | 530.52, 532.12, 528.49 | 0.126 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 9.98 | 1.58, 1.65, 1.54 | 2.51, 2.74, 2.30 | 1.096 | no |
| cell_fall (1 to Z) | 10.0 | 9.98 | 78.25, 78.13, 78.36 | 79.03, 78.69, 79.38 | 1.014 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_8.tt_025C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 1.01 ps, over 0.2 ps (slew 10.0 ps, load 9.98 fF; 78.25, 78.13, 78.36 ps against 79.03, 78.69, 79.38 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvp_8.tt_025C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 1.10 ps, over 0.2 ps (slew 10.0 ps, load 9.98 fF; 1.58, 1.65, 1.54 ps against 2.51, 2.74, 2.30 ps).

### three_state_disable cell_rise (0 to Z)

48 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 21 to 675 | 1.66 | 0.2 to 1.6 | 0.07 | 0.018 | 7 of 7 | -8.1 | 10.2 | 22.7 |
| 23.1 | 21 to 675 | 1.66 | -1.7 to 1.3 | 0.07 | 0.018 | 7 of 7 | -8.8 | 20.1 | 25.1 to 25.3 |
| 53.1 | 21 to 675 | 1.66 | -5.6 to 2.2 | 0.12 | 0.037 | 7 of 7 | -9.8 | 26.8 | 24.2 to 24.8 |
| 122.5 | 21 to 1350 | 1.66 | -13.8 to 8.5 | 0.28 | 0.087 | 7 of 7 | -10.6 | 51.1 | 26.7 to 28.8 |
| 282.3 | 21 to 2701 | 1.66 | -27.3 to 30.3 | 0.65 | 0.185 | 7 of 7 | -1.2 | 100.6 | 37.8 to 41.1 |
| 650.7 | 21 to 7639 | 1.66 | -37.9 to 95.5 | 1.09 | 0.333 | 6 of 7 | 36.6 | 297.4 | 63.8 to 67.6 |
| 1500.0 | 30 to 15278 | 1.17 | -7.7 to 278.1 | 1.81 | 0.558 | 7 of 7 | 174.0 | 691.7 | 116.1 to 124.5 |

### three_state_disable cell_fall (1 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 65 to 2086 | 1.65 | 70.2 to 78.2 | 0.12 | 0.034 | 7 of 7 | 40.0 | 129.6 | 149.5 to 150.4 |
| 23.1 | 65 to 2086 | 1.65 | 75.8 to 84.8 | 0.12 | 0.037 | 7 of 7 | 43.3 | 135.9 | 153.3 to 154.7 |
| 53.1 | 65 to 2086 | 1.65 | 89.0 to 98.9 | 0.21 | 0.057 | 7 of 7 | 53.8 | 149.4 | 167.2 |
| 122.5 | 65 to 2086 | 1.65 | 119.7 to 130.0 | 0.40 | 0.111 | 7 of 7 | 83.8 | 181.1 | 196.5 |
| 282.3 | 65 to 2951 | 1.65 | 183.3 to 198.8 | 0.39 | 0.115 | 7 of 7 | 142.5 | 263.8 | 262.4 to 262.8 |
| 650.7 | 65 to 8346 | 1.65 | 291.0 to 322.8 | 1.23 | 0.345 | 7 of 7 | 220.2 | 441.4 | 366.7 to 369.4 |
| 1500.0 | 65 to 16691 | 1.65 | 468.7 to 530.4 | 2.04 | 0.519 | 7 of 7 | 336.6 | 721.1 | 529.8 |

## sky130_fd_sc_hd__einvn_4

1202 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_27_47# | 36.8 | 86.8 | 36.4 | 1.164 |
| cell_rise (0 to Z) | 23.1 | a_27_47# | 41.5 | 91.5 | 41.6 | 0.505 |
| cell_rise (0 to Z) | 53.1 | a_27_47# | 52.8 | 102.8 | 53.1 | 0.092 |
| cell_rise (0 to Z) | 122.5 | a_27_47# | 74.9 | 124.9 | 77.7 | 0.007 |
| cell_rise (0 to Z) | 282.3 | a_27_47# | 103.7 | 153.7 | 110.2 | 0.113 |
| cell_rise (0 to Z) | 650.7 | a_27_47# | 135.7 | 185.7 | 152.0 | 0.058 |
| cell_rise (0 to Z) | 1500.0 | a_27_47# | 155.5 | 205.5 | 182.1 | 0.134 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 18.8 | 0.556 |
| cell_fall (1 to Z) | 23.1 | TE_B | 17.3 | 67.3 | 24.6 | 0.556 |
| cell_fall (1 to Z) | 53.1 | TE_B | 39.8 | 89.8 | 47.1 | 0.556 |
| cell_fall (1 to Z) | 122.5 | TE_B | 91.9 | 141.9 | 49.6 | 0.458 |
| cell_fall (1 to Z) | 282.3 | TE_B | 211.7 | 261.7 | 78.3 | 0.458 |
| cell_fall (1 to Z) | 650.7 | TE_B | 488.1 | 538.1 | 206.6 | 0.925 |
| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 423.2 | 0.655 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 64.29, 64.01, 64.46 | 65.71, 65.82, 65.70 | 1.813 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 48.99, 45.70, 49.86 | 48.45, 44.96, 50.16 | 0.742 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 65.71, 65.82, 65.70 | 65.38, 65.40, 65.20 | 0.503 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 48.45, 44.96, 50.16 | 48.67, 45.26, 50.20 | 0.297 | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 65.38, 65.40, 65.20 | 65.41, 65.43, 65.27 | 0.072 | yes |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 48.67, 45.26, 50.20 | 48.67, 45.27, 50.24 | 0.036 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 5.18 | 21.73, 21.65, 21.82 | 23.01, 22.73, 23.33 | 1.514 | no |
| cell_fall (1 to Z) | 10.0 | 5.18 | 3.53, 3.43, 3.65 | 4.68, 4.40, 5.01 | 1.354 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvn_4.tt_025C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 1.35 ps, over 0.2 ps (slew 10.0 ps, load 5.18 fF; 3.53, 3.43, 3.65 ps against 4.68, 4.40, 5.01 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvn_4.tt_025C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 1.51 ps, over 0.2 ps (slew 10.0 ps, load 5.18 fF; 21.73, 21.65, 21.82 ps against 23.01, 22.73, 23.33 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 42 to 1354 | 1.65 | 21.0 to 21.7 | 0.09 | 0.022 | 7 of 7 | 14.7 | 36.4 | 48.4 to 48.5 |
| 23.1 | 42 to 1354 | 1.65 | 25.8 to 26.7 | 0.11 | 0.028 | 7 of 7 | 19.2 | 41.6 | 53.4 |
| 53.1 | 42 to 1354 | 1.65 | 35.1 to 37.3 | 0.05 | 0.013 | 7 of 7 | 27.8 | 53.1 | 64.6 to 64.9 |
| 122.5 | 42 to 2707 | 1.65 | 47.3 to 52.0 | 0.10 | 0.026 | 7 of 7 | 36.8 | 77.7 | 85.1 to 85.9 |
| 282.3 | 42 to 5414 | 1.65 | 59.2 to 68.8 | 0.23 | 0.062 | 7 of 7 | 44.3 | 110.2 | 113.0 to 113.5 |
| 650.7 | 42 to 15314 | 1.65 | 61.8 to 80.9 | 0.35 | 0.097 | 7 of 7 | 30.4 | 152.0 | 145.3 to 146.5 |
| 1500.0 | 42 to 30628 | 1.65 | 30.3 to 65.4 | 0.18 | 0.069 | 7 of 7 | -14.4 | 182.1 | 171.6 |

### three_state_disable cell_fall (1 to Z)

40 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 132 to 4224 | 1.63 | 3.1 to 3.5 | 0.12 | 0.031 | 7 of 7 | -33.9 | 18.8 | 39.1 |
| 23.1 | 132 to 4224 | 1.63 | -0.3 to 1.5 | 0.12 | 0.030 | 7 of 7 | -36.3 | 24.6 | 40.4 to 40.5 |
| 53.1 | 132 to 4224 | 1.63 | -7.9 to -2.4 | 0.12 | 0.033 | 7 of 7 | -42.0 | 47.1 | 41.1 to 42.2 |
| 122.5 | 132 to 4224 | 1.63 | -24.4 to -8.9 | 0.34 | 0.117 | 7 of 7 | -53.9 | 49.6 | 33.4 to 36.0 |
| 282.3 | 132 to 5974 | 1.63 | -61.0 to -15.7 | 1.13 | 0.320 | 6 of 7 | -81.1 | 78.3 | 18.3 to 22.0 |
| 650.7 | 132 to 16896 | 1.63 | -140.2 to -11.0 | 3.08 | 0.892 | 4 of 7 | -127.0 | 206.6 | -12.6 to -5.3 |
| 1500.0 | 132 to 33792 | 1.63 | -286.7 to 48.7 | 5.13 | 1.475 | 2 of 7 | -165.5 | 423.2 | -81.2 to -65.8 |
