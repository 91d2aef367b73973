# Disable arcs at ss_100C_1v40, plain netlist

Written by `unfloat-audit report --corner ss_100C_1v40 --variant plain` from the cached ngspice runs of `make CORNERS=ff_n40C_1v95 tt_100C_1v80 ss_100C_1v40 PROBES=full JOBS=6`.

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

1191 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_193_369# | 42.8 | 92.8 | -8.1 | 0.187 |
| cell_rise (0 to Z) | 31.6 | a_193_369# | 52.8 | 102.8 | 58.1 | 0.005 |
| cell_rise (0 to Z) | 100.0 | a_193_369# | 86.2 | 136.2 | 91.3 | 0.048 |
| cell_rise (0 to Z) | 316.2 | a_193_369# | 166.3 | 216.3 | 170.0 | 0.055 |
| cell_rise (0 to Z) | 1000.0 | a_193_369# | 329.1 | 379.1 | 348.6 | 0.042 |
| cell_rise (0 to Z) | 3162.3 | a_193_369# | 636.2 | 686.2 | 682.7 | 0.082 |
| cell_rise (0 to Z) | 10000.0 | a_193_369# | 1126.3 | 1176.3 | 1237.7 | 0.088 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 57.7 | 0.837 |
| cell_fall (1 to Z) | 31.6 | TE_B | 23.7 | 73.7 | 36.1 | 0.746 |
| cell_fall (1 to Z) | 100.0 | TE_B | 75.0 | 125.0 | 68.1 | 0.439 |
| cell_fall (1 to Z) | 316.2 | TE_B | 237.2 | 287.2 | 103.8 | 0.439 |
| cell_fall (1 to Z) | 1000.0 | TE_B | 750.0 | 800.0 | 166.1 | 0.561 |
| cell_fall (1 to Z) | 3162.3 | TE_B | 2371.7 | 2421.7 | 375.6 | 0.439 |
| cell_fall (1 to Z) | 10000.0 | TE_B | 7500.0 | 7550.0 | 1204.5 | 0.457 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 604.26, 608.34, 598.99 | 603.61, 607.59, 598.76 | 0.751 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 537.98, 557.07, 543.32 | 536.44, 554.90, 542.96 | 2.173 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 603.61, 607.59, 598.76 | 603.48, 607.48, 598.58 | 0.178 | yes |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 536.44, 554.90, 542.96 | 536.63, 555.17, 542.68 | 0.283 | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 536.63, 555.17, 542.68 | 536.82, 555.38, 542.89 | 0.217 | no |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 2.74 | 25.02, 24.86, 25.15 | 23.41, 22.72, 23.94 | 2.140 | no |
| cell_fall (1 to Z) | 10.0 | 2.74 | 6.51, 5.99, 7.86 | 5.86, 5.44, 6.32 | 1.536 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_1.ss_100C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 1.54 ps, over 0.2 ps (slew 10.0 ps, load 2.74 fF; 6.51, 5.99, 7.86 ps against 5.86, 5.44, 6.32 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_1.ss_100C_1v40.plain: opening the tails 500 ps later moves the rise disable constants by 2.14 ps, over 0.2 ps (slew 10.0 ps, load 2.74 fF; 25.02, 24.86, 25.15 ps against 23.41, 22.72, 23.94 ps).

The solver check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_solver_fall_1e-08.ebufn_1.ss_100C_1v40.plain: no solver setting down to reltol 1e-08 holds the fall disable constants within 0.2 ps (moves 1e-06: 2.17 ps; 1e-07: 0.28 ps; 1e-08: 0.22 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 351 to 11232 | 1.56 | 25.0 to 26.3 | 0.34 | 0.139 | 7 of 7 | 15.3 | -8.1 | 79.5 to 79.8 |
| 31.6 | 351 to 11232 | 1.56 | 35.5 to 37.3 | 0.22 | 0.094 | 7 of 7 | 24.2 | 58.1 | 92.6 |
| 100.0 | 351 to 11232 | 1.56 | 63.2 to 64.7 | 0.12 | 0.039 | 7 of 7 | 45.6 | 91.3 | 131.2 to 131.4 |
| 316.2 | 351 to 15884 | 1.56 | 114.9 to 120.2 | 0.34 | 0.085 | 7 of 7 | 91.8 | 170.0 | 229.3 to 229.7 |
| 1000.0 | 351 to 63538 | 1.56 | 203.4 to 230.1 | 1.05 | 0.258 | 7 of 7 | 158.1 | 348.6 | 406.7 to 411.2 |
| 3162.3 | 351 to 179712 | 1.56 | 316.2 to 410.2 | 2.21 | 0.617 | 7 of 7 | 228.0 | 682.7 | 786.4 to 797.8 |
| 10000.0 | 351 to 508302 | 1.56 | 343.7 to 603.6 | 4.85 | 1.347 | 7 of 7 | 221.0 | 1237.7 | 1509.6 to 1511.1 |

### three_state_disable cell_fall (1 to Z)

33 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 1070 to 34240 | 1.35 | 6.5 to 6.8 | 1.35 | 0.389 | 0 of 7 | -63.8 | 57.7 | 62.4 to 63.9 |
| 31.6 | 1070 to 34240 | 1.35 | 0.5 to 1.7 | 0.33 | 0.173 | 7 of 7 | -70.2 | 36.1 | 62.9 to 63.3 |
| 100.0 | 1070 to 34240 | 1.35 | -24.9 to -16.7 | 0.18 | 0.048 | 7 of 7 | -91.2 | 68.1 | 62.5 to 62.6 |
| 316.2 | 1070 to 34240 | 1.35 | -99.0 to -58.1 | 1.03 | 0.345 | 7 of 7 | -149.9 | 103.8 | 45.0 to 47.6 |
| 1000.0 | 1070 to 68480 | 1.35 | -336.2 to -120.5 | 5.07 | 1.461 | 5 of 7 | -302.6 | 166.1 | -53.4 to -53.2 |
| 3162.3 | 1070 to 193691 | 1.35 | -1032.8 to -109.8 | 12.80 | 3.839 | 4 of 7 | -500.3 | 375.6 | -426.6 to -384.1 |
| 10000.0 | 1070 to 547840 | 1.35 | -2830.6 to 536.6 | 26.37 | 8.712 | 3 of 7 | -297.0 | 1204.5 | -1532.1 to -1411.0 |

### Design-review case: cell_fall (1 to Z) at 10000 ps slew

| load fF | R | V0 off rail % | t_release | lowest R left out | highest R left out | allowed | residual | kit |
|---|---|---|---|---|---|---|---|---|
| 2.74 | 17120 to 547840 | 0.08 | 536.6 | 555.2 | 542.7 | 10.7 | 8.712 | -1532.1 |
| 3.62 | 17120 to 547840 | 0.08 | 381.2 | 395.4 | 387.7 | 7.6 | 7.402 | -1411.0 |
| 6.07 | 12106 to 387381 | 0.12 | 30.4 | 56.7 | 23.9 | 1.0 | 7.853 | -1411.0 |
| 12.86 | 6053 to 193691 | 0.24 | -573.3 | -558.1 | -592.2 | 11.5 | 6.952 | -1411.0 |
| 31.67 | 2140 to 68480 | 0.67 | -1338.7 | -1339.8 | -1337.2 | 26.8 | 1.943 | -1411.0 |
| 83.77 | 1070 to 34240 | 1.35 | -2146.7 | -2143.8 | -2146.8 | 42.9 | 0.968 | -1411.0 |
| 228.08 | 1070 to 34240 | 1.35 | -2830.6 | -2830.8 | -2830.2 | 56.6 | 0.126 | -1411.0 |

## sky130_fd_sc_hd__ebufn_2

1202 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_214_47# | 62.3 | 112.3 | -8.0 | 0.175 |
| cell_rise (0 to Z) | 31.6 | a_214_47# | 72.5 | 122.5 | 74.7 | 0.101 |
| cell_rise (0 to Z) | 100.0 | a_214_47# | 105.7 | 155.7 | 107.7 | 0.141 |
| cell_rise (0 to Z) | 316.2 | a_214_47# | 200.6 | 250.6 | 210.7 | 0.121 |
| cell_rise (0 to Z) | 1000.0 | a_214_47# | 398.4 | 448.4 | 423.3 | 0.103 |
| cell_rise (0 to Z) | 3162.3 | a_214_47# | 787.5 | 837.5 | 845.5 | 0.173 |
| cell_rise (0 to Z) | 10000.0 | a_214_47# | 1465.3 | 1515.3 | 1601.2 | 0.174 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 32.9 | 1.684 |
| cell_fall (1 to Z) | 31.6 | TE_B | 23.7 | 73.7 | 38.9 | 1.488 |
| cell_fall (1 to Z) | 100.0 | TE_B | 75.0 | 125.0 | 74.1 | 1.034 |
| cell_fall (1 to Z) | 316.2 | TE_B | 237.2 | 287.2 | 90.7 | 0.488 |
| cell_fall (1 to Z) | 1000.0 | TE_B | 750.0 | 800.0 | 240.1 | 0.631 |
| cell_fall (1 to Z) | 3162.3 | TE_B | 2371.7 | 2421.7 | 539.8 | 0.488 |
| cell_fall (1 to Z) | 10000.0 | TE_B | 7500.0 | 7550.0 | 1658.7 | 0.488 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 940.08, 946.53, 930.03 | 940.59, 947.17, 932.78 | 2.749 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 789.29, 789.88, 802.77 | 790.33, 791.25, 808.10 | 5.332 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 940.59, 947.17, 932.78 | 940.70, 947.44, 933.35 | 0.564 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 790.33, 791.25, 808.10 | 791.05, 792.15, 807.81 | 0.902 | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 940.70, 947.44, 933.35 | 940.32, 946.88, 932.52 | 0.826 | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 791.05, 792.15, 807.81 | 791.06, 792.17, 807.74 | 0.073 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 3.02 | 32.51, 32.22, 32.77 | 33.08, 31.99, 34.08 | 1.309 | no |
| cell_fall (1 to Z) | 10.0 | 3.02 | 7.57, 7.37, 7.67 | 9.83, 9.30, 10.48 | 2.815 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.ss_100C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 2.81 ps, over 0.2 ps (slew 10.0 ps, load 3.02 fF; 7.57, 7.37, 7.67 ps against 9.83, 9.30, 10.48 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_2.ss_100C_1v40.plain: opening the tails 500 ps later moves the rise disable constants by 1.31 ps, over 0.2 ps (slew 10.0 ps, load 3.02 fF; 32.51, 32.22, 32.77 ps against 33.08, 31.99, 34.08 ps).

The solver check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_solver_rise_1e-08.ebufn_2.ss_100C_1v40.plain: no solver setting down to reltol 1e-08 holds the rise disable constants within 0.2 ps (moves 1e-06: 2.75 ps; 1e-07: 0.56 ps; 1e-08: 0.83 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 170 to 5440 | 1.61 | 32.3 to 32.8 | 0.37 | 0.110 | 7 of 7 | 26.4 | -8.0 | 103.8 to 104.0 |
| 31.6 | 170 to 5440 | 1.61 | 43.1 to 43.7 | 0.35 | 0.149 | 7 of 7 | 33.6 | 74.7 | 117.1 to 117.3 |
| 100.0 | 170 to 5440 | 1.61 | 73.9 to 77.1 | 0.14 | 0.034 | 7 of 7 | 58.2 | 107.7 | 154.6 to 154.9 |
| 316.2 | 170 to 15387 | 1.61 | 137.7 to 149.3 | 0.62 | 0.156 | 7 of 7 | 108.8 | 210.7 | 257.2 to 258.0 |
| 1000.0 | 170 to 43520 | 1.61 | 253.3 to 294.3 | 1.75 | 0.428 | 7 of 7 | 197.6 | 423.3 | 463.1 to 468.6 |
| 3162.3 | 170 to 123093 | 1.61 | 434.2 to 559.0 | 4.14 | 1.277 | 7 of 7 | 305.0 | 845.5 | 919.1 to 938.0 |
| 10000.0 | 240 to 348160 | 1.14 | 611.9 to 940.6 | 7.81 | 2.053 | 7 of 7 | 394.1 | 1601.2 | 1793.0 to 1817.2 |

### three_state_disable cell_fall (1 to Z)

38 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 493 to 15776 | 1.51 | 5.6 to 7.6 | 0.26 | 0.089 | 7 of 7 | -65.0 | 32.9 | 72.5 to 73.5 |
| 31.6 | 493 to 15776 | 1.51 | -0.9 to 2.9 | 0.65 | 0.201 | 7 of 7 | -71.1 | 38.9 | 77.2 |
| 100.0 | 493 to 15776 | 1.51 | -24.2 to -11.8 | 0.55 | 0.228 | 7 of 7 | -90.8 | 74.1 | 79.2 |
| 316.2 | 493 to 15776 | 1.51 | -100.0 to -48.1 | 1.19 | 0.366 | 7 of 7 | -148.7 | 90.7 | 48.2 to 51.6 |
| 1000.0 | 493 to 44621 | 1.51 | -338.6 to -93.9 | 5.26 | 1.545 | 4 of 7 | -300.4 | 240.1 | -69.0 to -64.8 |
| 3162.3 | 493 to 126208 | 1.51 | -1029.3 to -26.0 | 11.32 | 3.410 | 3 of 7 | -489.0 | 539.8 | -415.7 |
| 10000.0 | 493 to 356970 | 1.51 | -2768.8 to 791.1 | 25.03 | 9.926 | 3 of 7 | -201.3 | 1658.7 | -1756.4 to -1634.3 |

## sky130_fd_sc_hd__ebufn_8

1202 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_301_47# | 108.7 | 158.7 | -7.2 | 0.730 |
| cell_rise (0 to Z) | 31.6 | a_301_47# | 119.0 | 169.0 | 109.0 | 0.315 |
| cell_rise (0 to Z) | 100.0 | a_301_47# | 151.6 | 201.6 | 141.7 | 0.555 |
| cell_rise (0 to Z) | 316.2 | a_301_47# | 255.6 | 305.6 | 262.6 | 0.595 |
| cell_rise (0 to Z) | 1000.0 | a_301_47# | 491.4 | 541.4 | 516.7 | 0.633 |
| cell_rise (0 to Z) | 3162.3 | a_301_47# | 945.9 | 995.9 | 1022.4 | 0.760 |
| cell_rise (0 to Z) | 10000.0 | a_301_47# | 1717.4 | 1767.4 | 1887.7 | 0.720 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 39.4 | 0.942 |
| cell_fall (1 to Z) | 31.6 | TE_B | 23.7 | 73.7 | 41.8 | 1.532 |
| cell_fall (1 to Z) | 100.0 | TE_B | 75.0 | 125.0 | 83.5 | 0.603 |
| cell_fall (1 to Z) | 316.2 | TE_B | 237.2 | 287.2 | 81.9 | 1.215 |
| cell_fall (1 to Z) | 1000.0 | TE_B | 750.0 | 800.0 | 217.3 | 0.942 |
| cell_fall (1 to Z) | 3162.3 | TE_B | 2371.7 | 2421.7 | 714.0 | 0.603 |
| cell_fall (1 to Z) | 10000.0 | TE_B | 7500.0 | 7550.0 | 2529.3 | 0.549 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1171.92, 1180.45, 1163.06 | 1170.29, 1178.48, 1161.81 | 1.970 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 862.31, 831.45, 888.60 | 863.58, 833.64, 886.06 | 2.537 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 1170.29, 1178.48, 1161.81 | 1171.42, 1179.97, 1162.14 | 1.489 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 863.58, 833.64, 886.06 | 862.26, 831.92, 885.33 | 1.726 | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 1171.42, 1179.97, 1162.14 | 1171.41, 1179.92, 1162.42 | 0.279 | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 862.26, 831.92, 885.33 | 862.30, 831.89, 885.52 | 0.193 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 9.71 | 51.87, 51.51, 52.22 | 53.79, 52.60, 54.97 | 2.751 | no |
| cell_fall (1 to Z) | 10.0 | 9.71 | 10.51, 10.60, 10.60 | 13.77, 13.91, 13.92 | 3.327 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_8.ss_100C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 3.33 ps, over 0.2 ps (slew 10.0 ps, load 9.71 fF; 10.51, 10.60, 10.60 ps against 13.77, 13.91, 13.92 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_8.ss_100C_1v40.plain: opening the tails 500 ps later moves the rise disable constants by 2.75 ps, over 0.2 ps (slew 10.0 ps, load 9.71 fF; 51.87, 51.51, 52.22 ps against 53.79, 52.60, 54.97 ps).

The solver check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_solver_rise_1e-08.ebufn_8.ss_100C_1v40.plain: no solver setting down to reltol 1e-08 holds the rise disable constants within 0.2 ps (moves 1e-06: 1.97 ps; 1e-07: 1.49 ps; 1e-08: 0.28 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 41 to 1325 | 1.66 | 47.6 to 51.9 | 0.36 | 0.088 | 7 of 7 | 46.7 | -7.2 | 142.1 to 143.0 |
| 31.6 | 41 to 1325 | 1.66 | 58.1 to 63.5 | 0.39 | 0.102 | 7 of 7 | 52.9 | 109.0 | 152.5 to 153.8 |
| 100.0 | 41 to 1325 | 1.66 | 90.1 to 97.8 | 0.19 | 0.047 | 7 of 7 | 79.0 | 141.7 | 184.2 to 185.5 |
| 316.2 | 41 to 3747 | 1.66 | 166.9 to 186.1 | 0.74 | 0.184 | 7 of 7 | 142.2 | 262.6 | 295.5 to 295.9 |
| 1000.0 | 41 to 10598 | 1.66 | 308.3 to 364.1 | 1.96 | 0.507 | 7 of 7 | 256.6 | 516.7 | 559.5 to 564.4 |
| 3162.3 | 41 to 42394 | 1.66 | 537.5 to 697.4 | 5.18 | 1.339 | 7 of 7 | 396.4 | 1022.4 | 1149.8 to 1150.2 |
| 10000.0 | 59 to 119907 | 1.17 | 770.9 to 1171.4 | 9.28 | 2.363 | 7 of 7 | 459.2 | 1887.7 | 2298.8 to 2299.5 |

### three_state_disable cell_fall (1 to Z)

33 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 114 to 3648 | 1.64 | 5.6 to 10.5 | 0.14 | 0.046 | 7 of 7 | -68.7 | 39.4 | 92.1 to 92.5 |
| 31.6 | 114 to 3648 | 1.64 | -1.7 to 4.9 | 0.13 | 0.040 | 7 of 7 | -74.7 | 41.8 | 97.5 to 100.2 |
| 100.0 | 114 to 3648 | 1.64 | -25.9 to -10.7 | 0.17 | 0.051 | 7 of 7 | -92.5 | 83.5 | 90.3 to 96.8 |
| 316.2 | 114 to 3648 | 1.64 | -99.7 to -43.6 | 1.35 | 0.405 | 3 of 7 | -148.8 | 81.9 | 41.0 to 54.1 |
| 1000.0 | 114 to 10318 | 1.64 | -336.3 to -81.3 | 4.75 | 1.564 | 3 of 7 | -302.4 | 217.3 | -110.6 to -89.5 |
| 3162.3 | 114 to 41272 | 1.64 | -1007.7 to -8.2 | 13.42 | 3.902 | 3 of 7 | -485.2 | 714.0 | -575.6 to -527.3 |
| 10000.0 | 114 to 116736 | 1.64 | -2621.8 to 862.3 | 30.34 | 9.478 | 3 of 7 | -187.3 | 2529.3 | -2195.7 to -1910.7 |

## sky130_fd_sc_hd__einvp_1

1202 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | TE | 7.5 | 57.5 | 14.0 | 0.032 |
| cell_rise (0 to Z) | 31.6 | TE | 23.7 | 73.7 | 29.0 | 0.045 |
| cell_rise (0 to Z) | 100.0 | TE | 75.0 | 125.0 | 62.6 | 0.098 |
| cell_rise (0 to Z) | 316.2 | TE | 237.2 | 287.2 | 71.0 | 0.168 |
| cell_rise (0 to Z) | 1000.0 | TE | 750.0 | 800.0 | 160.3 | 0.135 |
| cell_rise (0 to Z) | 3162.3 | TE | 2371.7 | 2421.7 | 328.9 | 0.045 |
| cell_rise (0 to Z) | 10000.0 | TE | 7500.0 | 7550.0 | 3117.9 | 0.018 |
| cell_fall (1 to Z) | 10.0 | a_27_47# | 155.2 | 205.2 | -7.0 | 0.439 |
| cell_fall (1 to Z) | 31.6 | a_27_47# | 164.7 | 214.7 | -4.5 | 0.439 |
| cell_fall (1 to Z) | 100.0 | a_27_47# | 200.5 | 250.5 | 194.0 | 0.439 |
| cell_fall (1 to Z) | 316.2 | a_27_47# | 321.2 | 371.2 | 314.7 | 0.439 |
| cell_fall (1 to Z) | 1000.0 | a_27_47# | 665.4 | 715.4 | 661.6 | 0.439 |
| cell_fall (1 to Z) | 3162.3 | a_27_47# | 1425.5 | 1475.5 | 1446.9 | 0.439 |
| cell_fall (1 to Z) | 10000.0 | a_27_47# | 3067.5 | 3117.5 | 3149.8 | 0.457 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1343.79, 1353.21, 1347.08 | 1344.74, 1353.89, 1347.41 | 0.947 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 2388.56, 2389.70, 2387.99 | 2387.81, 2388.62, 2387.51 | 1.081 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 1344.74, 1353.89, 1347.41 | 1344.95, 1354.25, 1347.85 | 0.438 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 2387.81, 2388.62, 2387.51 | 2388.26, 2389.16, 2387.44 | 0.537 | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 1344.95, 1354.25, 1347.85 | 1345.01, 1354.34, 1347.72 | 0.132 | yes |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 2388.26, 2389.16, 2387.44 | 2388.13, 2389.01, 2387.46 | 0.156 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 2.41 | 1.31, 1.12, 1.56 | 3.58, 3.27, 4.06 | 2.506 | no |
| cell_fall (1 to Z) | 10.0 | 2.41 | 76.86, 76.70, 77.09 | 75.85, 75.35, 76.44 | 1.345 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_1.ss_100C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 1.35 ps, over 0.2 ps (slew 10.0 ps, load 2.41 fF; 76.86, 76.70, 77.09 ps against 75.85, 75.35, 76.44 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvp_1.ss_100C_1v40.plain: opening the tails 500 ps later moves the rise disable constants by 2.51 ps, over 0.2 ps (slew 10.0 ps, load 2.41 fF; 1.31, 1.12, 1.56 ps against 3.58, 3.27, 4.06 ps).

### three_state_disable cell_rise (0 to Z)

42 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 351 to 11232 | 1.56 | 0.5 to 1.3 | 0.25 | 0.067 | 7 of 7 | -15.3 | 14.0 | 31.3 to 31.6 |
| 31.6 | 351 to 11232 | 1.56 | -5.8 to -3.1 | 0.24 | 0.064 | 7 of 7 | -20.3 | 29.0 | 34.8 |
| 100.0 | 351 to 11232 | 1.56 | -25.3 to -12.6 | 0.38 | 0.095 | 7 of 7 | -34.3 | 62.6 | 21.3 to 22.6 |
| 316.2 | 351 to 22464 | 1.56 | -87.3 to -25.5 | 1.04 | 0.311 | 6 of 7 | -65.6 | 71.0 | -17.9 to -17.8 |
| 1000.0 | 351 to 63538 | 1.56 | -268.8 to -9.2 | 2.53 | 0.741 | 5 of 7 | -102.9 | 160.3 | -126.5 |
| 3162.3 | 351 to 179712 | 1.56 | -738.6 to 200.6 | 5.73 | 1.850 | 3 of 7 | -28.8 | 328.9 | -529.7 to -509.0 |
| 10000.0 | 351 to 718848 | 1.56 | -1650.1 to 1345.0 | 17.92 | 5.373 | 7 of 7 | 799.6 | 3117.9 | -1685.6 to -1650.5 |

### three_state_disable cell_fall (1 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 1070 to 34240 | 1.35 | 74.1 to 76.9 | 0.23 | 0.086 | 7 of 7 | 4.4 | -7.0 | 245.7 to 246.6 |
| 31.6 | 1070 to 34240 | 1.35 | 84.3 to 89.1 | 0.26 | 0.079 | 7 of 7 | 10.4 | -4.5 | 255.1 to 255.6 |
| 100.0 | 1070 to 34240 | 1.35 | 120.8 to 126.2 | 0.31 | 0.085 | 7 of 7 | 37.9 | 194.0 | 292.6 |
| 316.2 | 1070 to 34240 | 1.35 | 227.5 to 237.9 | 0.81 | 0.202 | 7 of 7 | 140.9 | 314.7 | 412.3 to 413.0 |
| 1000.0 | 1070 to 68480 | 1.35 | 467.7 to 504.8 | 1.96 | 0.538 | 7 of 7 | 364.9 | 661.6 | 737.7 to 739.7 |
| 3162.3 | 1070 to 193691 | 1.35 | 970.4 to 1100.6 | 1.56 | 0.478 | 7 of 7 | 806.5 | 1446.9 | 1379.4 to 1410.8 |
| 10000.0 | 1070 to 547840 | 1.35 | 2008.9 to 2388.3 | 2.66 | 0.777 | 7 of 7 | 1842.7 | 3149.8 | 2722.3 to 2776.1 |

## sky130_fd_sc_hd__einvp_8

1202 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | TE | 7.5 | 57.5 | 13.8 | 0.026 |
| cell_rise (0 to Z) | 31.6 | TE | 23.7 | 73.7 | 28.9 | 0.026 |
| cell_rise (0 to Z) | 100.0 | TE | 75.0 | 125.0 | 53.1 | 0.036 |
| cell_rise (0 to Z) | 316.2 | TE | 237.2 | 287.2 | 132.9 | 0.126 |
| cell_rise (0 to Z) | 1000.0 | TE | 750.0 | 800.0 | 338.1 | 1.304 |
| cell_rise (0 to Z) | 3162.3 | TE | 2371.7 | 2421.7 | 1842.5 | 0.344 |
| cell_rise (0 to Z) | 10000.0 | TE | 7500.0 | 7550.0 | 4221.4 | 0.112 |
| cell_fall (1 to Z) | 10.0 | a_27_47# | 288.9 | 338.9 | 231.7 | 0.468 |
| cell_fall (1 to Z) | 31.6 | a_27_47# | 300.0 | 350.0 | 245.6 | 0.797 |
| cell_fall (1 to Z) | 100.0 | a_27_47# | 336.0 | 386.0 | 282.2 | 0.866 |
| cell_fall (1 to Z) | 316.2 | a_27_47# | 453.0 | 503.0 | 399.3 | 0.866 |
| cell_fall (1 to Z) | 1000.0 | a_27_47# | 827.7 | 877.7 | 813.8 | 0.866 |
| cell_fall (1 to Z) | 3162.3 | a_27_47# | 1733.4 | 1783.4 | 1777.4 | 0.849 |
| cell_fall (1 to Z) | 10000.0 | a_27_47# | 3660.4 | 3710.4 | 3794.7 | 0.683 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1620.07, 1616.13, 1631.02 | 1620.90, 1617.23, 1630.42 | 1.096 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 2871.84, 2874.40, 2877.96 | 2878.25, 2879.90, 2877.72 | 6.413 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 1620.90, 1617.23, 1630.42 | 1620.67, 1616.89, 1630.63 | 0.344 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 2878.25, 2879.90, 2877.72 | 2877.80, 2879.19, 2877.81 | 0.710 | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 1620.67, 1616.89, 1630.63 | 1620.70, 1616.95, 1630.33 | 0.297 | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 2877.80, 2879.19, 2877.81 | 2877.77, 2879.21, 2877.49 | 0.322 | no |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 9.62 | 3.61, 4.01, 3.24 | 5.15, 5.82, 4.47 | 1.811 | no |
| cell_fall (1 to Z) | 10.0 | 9.62 | 126.23, 125.84, 126.57 | 126.75, 125.97, 127.50 | 0.930 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_8.ss_100C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 0.93 ps, over 0.2 ps (slew 10.0 ps, load 9.62 fF; 126.23, 125.84, 126.57 ps against 126.75, 125.97, 127.50 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvp_8.ss_100C_1v40.plain: opening the tails 500 ps later moves the rise disable constants by 1.81 ps, over 0.2 ps (slew 10.0 ps, load 9.62 fF; 3.61, 4.01, 3.24 ps against 5.15, 5.82, 4.47 ps).

The solver check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_solver_fall_1e-08.einvp_8.ss_100C_1v40.plain: no solver setting down to reltol 1e-08 holds the fall disable constants within 0.2 ps (moves 1e-06: 6.41 ps; 1e-07: 0.71 ps; 1e-08: 0.32 ps).

The solver check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_solver_rise_1e-08.einvp_8.ss_100C_1v40.plain: no solver setting down to reltol 1e-08 holds the rise disable constants within 0.2 ps (moves 1e-06: 1.10 ps; 1e-07: 0.34 ps; 1e-08: 0.30 ps).

### three_state_disable cell_rise (0 to Z)

41 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 41 to 1325 | 1.66 | 0.6 to 3.6 | 0.40 | 0.101 | 7 of 7 | -19.3 | 13.8 | 41.8 to 41.9 |
| 31.6 | 41 to 1325 | 1.66 | -5.8 to -0.5 | 0.37 | 0.093 | 7 of 7 | -23.8 | 28.9 | 45.4 to 45.5 |
| 100.0 | 41 to 1325 | 1.66 | -25.2 to -8.3 | 0.21 | 0.065 | 7 of 7 | -36.1 | 53.1 | 30.7 |
| 316.2 | 41 to 3747 | 1.66 | -86.6 to -12.7 | 1.00 | 0.301 | 6 of 7 | -68.5 | 132.9 | -10.1 to -8.9 |
| 1000.0 | 41 to 10598 | 1.66 | -261.9 to 25.8 | 2.53 | 0.778 | 3 of 7 | -100.5 | 338.1 | -98.8 to -96.4 |
| 3162.3 | 41 to 42394 | 1.66 | -690.4 to 298.0 | 6.60 | 1.984 | 4 of 7 | -20.6 | 1842.5 | -430.0 to -423.6 |
| 10000.0 | 59 to 119907 | 1.17 | -1425.6 to 1620.7 | 15.95 | 5.486 | 7 of 7 | 882.1 | 4221.4 | -1479.3 to -1469.0 |

### three_state_disable cell_fall (1 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 114 to 3648 | 1.64 | 110.2 to 126.2 | 0.38 | 0.090 | 7 of 7 | 52.4 | 231.7 | 266.6 to 266.9 |
| 31.6 | 114 to 3648 | 1.64 | 121.8 to 140.0 | 0.23 | 0.085 | 7 of 7 | 58.1 | 245.6 | 276.4 to 276.5 |
| 100.0 | 114 to 3648 | 1.64 | 158.2 to 178.6 | 0.46 | 0.120 | 7 of 7 | 86.5 | 282.2 | 309.1 to 309.3 |
| 316.2 | 114 to 3648 | 1.64 | 269.4 to 293.7 | 1.03 | 0.276 | 7 of 7 | 196.5 | 399.3 | 413.4 to 415.7 |
| 1000.0 | 114 to 10318 | 1.64 | 548.8 to 618.7 | 2.72 | 0.698 | 7 of 7 | 434.2 | 813.8 | 690.3 to 695.1 |
| 3162.3 | 114 to 41272 | 1.64 | 1134.7 to 1343.9 | 2.45 | 0.606 | 7 of 7 | 925.3 | 1777.4 | 1219.2 to 1243.2 |
| 10000.0 | 114 to 116736 | 1.64 | 2334.2 to 2877.8 | 3.11 | 0.931 | 7 of 7 | 2023.0 | 3794.7 | 2125.2 to 2160.5 |

## sky130_fd_sc_hd__einvn_4

1202 transients, each run sharing one with its tail, with the held runs that find the openings
and the solver and opening checks.

| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | a_27_47# | 65.2 | 115.2 | 64.0 | 0.903 |
| cell_rise (0 to Z) | 31.6 | a_27_47# | 75.3 | 125.3 | 75.4 | 0.218 |
| cell_rise (0 to Z) | 100.0 | a_27_47# | 107.8 | 157.8 | 108.3 | 0.008 |
| cell_rise (0 to Z) | 316.2 | a_27_47# | 199.8 | 249.8 | 209.3 | 0.177 |
| cell_rise (0 to Z) | 1000.0 | a_27_47# | 383.7 | 433.7 | 408.1 | 0.203 |
| cell_rise (0 to Z) | 3162.3 | a_27_47# | 720.3 | 770.3 | 777.9 | 0.351 |
| cell_rise (0 to Z) | 10000.0 | a_27_47# | 1216.1 | 1266.1 | 1369.5 | 0.349 |
| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 31.7 | 1.216 |
| cell_fall (1 to Z) | 31.6 | TE_B | 23.7 | 73.7 | 39.1 | 0.834 |
| cell_fall (1 to Z) | 100.0 | TE_B | 75.0 | 125.0 | 89.9 | 0.363 |
| cell_fall (1 to Z) | 316.2 | TE_B | 237.2 | 287.2 | 85.1 | 0.363 |
| cell_fall (1 to Z) | 1000.0 | TE_B | 750.0 | 800.0 | 229.6 | 0.696 |
| cell_fall (1 to Z) | 3162.3 | TE_B | 2371.7 | 2421.7 | 728.4 | 0.459 |
| cell_fall (1 to Z) | 10000.0 | TE_B | 7500.0 | 7550.0 | 2619.3 | 0.460 |

| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 733.54, 751.10, 670.96 | 719.58, 727.56, 711.47 | 40.512 | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 846.84, 812.43, 867.93 | 846.00, 811.64, 868.67 | 0.838 | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 719.58, 727.56, 711.47 | 720.04, 728.38, 711.43 | 0.817 | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 846.00, 811.64, 868.67 | 846.35, 812.19, 869.14 | 0.547 | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 720.04, 728.38, 711.43 | 719.82, 728.07, 711.25 | 0.307 | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 846.35, 812.19, 869.14 | 846.33, 812.16, 869.27 | 0.128 | yes |

| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4.96 | 32.12, 31.78, 32.45 | 32.32, 31.13, 33.50 | 1.053 | no |
| cell_fall (1 to Z) | 10.0 | 4.96 | 7.05, 6.83, 7.33 | 9.24, 8.82, 9.80 | 2.468 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvn_4.ss_100C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 2.47 ps, over 0.2 ps (slew 10.0 ps, load 4.96 fF; 7.05, 6.83, 7.33 ps against 9.24, 8.82, 9.80 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvn_4.ss_100C_1v40.plain: opening the tails 500 ps later moves the rise disable constants by 1.05 ps, over 0.2 ps (slew 10.0 ps, load 4.96 fF; 32.12, 31.78, 32.45 ps against 32.32, 31.13, 33.50 ps).

The solver check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_solver_rise_1e-08.einvn_4.ss_100C_1v40.plain: no solver setting down to reltol 1e-08 holds the rise disable constants within 0.2 ps (moves 1e-06: 40.51 ps; 1e-07: 0.82 ps; 1e-08: 0.31 ps).

### three_state_disable cell_rise (0 to Z)

49 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 83 to 2669 | 1.64 | 32.1 to 32.4 | 0.34 | 0.086 | 7 of 7 | 21.5 | 64.0 | 110.4 |
| 31.6 | 83 to 2669 | 1.64 | 43.0 to 43.9 | 0.40 | 0.102 | 7 of 7 | 29.2 | 75.4 | 121.2 to 121.3 |
| 100.0 | 83 to 2669 | 1.64 | 72.9 to 76.8 | 0.18 | 0.044 | 7 of 7 | 54.0 | 108.3 | 157.8 to 158.3 |
| 316.2 | 83 to 7549 | 1.64 | 133.1 to 146.0 | 0.74 | 0.183 | 7 of 7 | 97.1 | 209.3 | 265.0 to 265.9 |
| 1000.0 | 83 to 21350 | 1.64 | 234.3 to 277.9 | 2.00 | 0.529 | 7 of 7 | 165.2 | 408.1 | 495.3 to 499.6 |
| 3162.3 | 83 to 60388 | 1.64 | 363.5 to 493.8 | 4.07 | 1.117 | 7 of 7 | 232.6 | 777.9 | 999.7 to 1024.7 |
| 10000.0 | 118 to 241552 | 1.16 | 359.9 to 720.0 | 8.62 | 2.147 | 7 of 7 | 69.2 | 1369.5 | 2039.8 to 2051.7 |

### three_state_disable cell_fall (1 to Z)

35 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |
|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 234 to 7488 | 1.59 | 5.9 to 7.0 | 0.28 | 0.075 | 7 of 7 | -68.3 | 31.7 | 73.1 |
| 31.6 | 234 to 7488 | 1.59 | -1.4 to 1.6 | 0.27 | 0.071 | 7 of 7 | -74.4 | 39.1 | 83.4 to 83.7 |
| 100.0 | 234 to 7488 | 1.59 | -25.6 to -13.7 | 0.27 | 0.076 | 7 of 7 | -93.8 | 89.9 | 95.7 to 95.8 |
| 316.2 | 234 to 7488 | 1.59 | -100.1 to -47.1 | 1.31 | 0.397 | 4 of 7 | -151.3 | 85.1 | 53.0 to 53.2 |
| 1000.0 | 234 to 21179 | 1.59 | -338.9 to -86.5 | 6.36 | 1.861 | 4 of 7 | -305.3 | 229.6 | -73.8 to -69.6 |
| 3162.3 | 234 to 59904 | 1.59 | -1028.5 to -0.9 | 10.26 | 3.892 | 3 of 7 | -484.0 | 728.4 | -423.7 to -416.4 |
| 10000.0 | 234 to 239616 | 1.59 | -2763.1 to 846.4 | 34.16 | 9.225 | 3 of 7 | -186.2 | 2619.3 | -1623.3 to -1597.0 |
