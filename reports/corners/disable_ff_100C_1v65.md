# Disable arcs at ff_100C_1v65, plain netlist

Written by `unfloat-audit report --corner ff_100C_1v65 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Each disable constant is the limit c_inf of the cell's turn-off time as the load grows without bound, one value per
slew of the table's index. At each load the residue of eleven pull resistances a factor of root two apart is fitted by
a constant and terms in R, R ln R and 1/R. The loads are 4L, 8L and 16L, where L is the largest load of the kit's
disable table for the cell at the corner. The constants over the loads are fitted by c_inf + beta/C over three loads
and by c_inf + beta/C + gamma/C^2 over four or more. A limit converges when the limits fitted with the smallest and
with the largest load left out agree with the full fit within 1 ps or 2 % of c_inf, whichever is larger, and the last
doubling of the load moves the constant by no more than that allowance. Otherwise the largest load is doubled, up to
256L.

The opening time is taken per edge and slew from the released output device's gate, as the time it settles within
5 % of the supply of its off level, plus 50 ps. The solver check runs at the slowest slew at 16L, and again at the
largest load used there. The opening check runs at the fastest slew at 4L, where every tail opened 500 ps later must
move no constant by more than 0.2 ps. The held runs hold Z at V0 with an ideal source and fit the effective release
time t_eff at three resistances by t_held + kR + m/R. Their t_held must lie within the limit's allowance of c_inf.
An arc is written only when every limit of both edges converges, every check holds on both edges and the off-grid
check passes.

The table's index starts as the kit's slews. Limits are also run at the middle of the slew intervals and compared
with linear interpolation of the table. A slew whose limit lies more than 0.6 of the bound (5 % or 2 ps,
whichever is larger) from the interpolated value joins the index, and the middles of the intervals it bounds are run
in turn, for at most 3 rounds of comparison.

In the tables below the gate is the released output device's gate, t_eff is that of the lowest rung, and the leave-out
move is the larger of the two against its allowance. The kit column gives the range of the kit's disable table over
its load axis at the slew. Times are in ps.

## sky130_fd_sc_hd__ebufn_1

L is 94.70 fF. The disable work ran 989 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 22.3 | 72.3 | 31.6 | 4L to 16L | 15.04, 15.11, 15.04 | 15.08 | 0.10 of 1.00 | 0.06 | yes | 34.3 |
| 23.1 | a_193_369# | 26.7 | 76.7 | 46.5 | 4L to 16L | 18.98, 18.98, 18.97 | 18.97 | 0.00 of 1.00 | 0.01 | yes | 39.0 to 39.1 |
| 53.1 | a_193_369# | 36.5 | 86.5 | 59.2 | 4L to 16L | 23.67, 23.68, 23.68 | 23.68 | 0.00 of 1.00 | 0.00 | yes | 49.1 |
| 122.5 | a_193_369# | 48.6 | 98.6 | 68.9 | 4L to 16L | 27.73, 27.73, 27.73 | 27.73 | 0.00 of 1.00 | 0.00 | yes | 59.8 to 60.2 |
| 282.3 | a_193_369# | 63.8 | 113.8 | 72.6 | 4L to 16L | 27.72, 27.70, 27.69 | 27.68 | 0.00 of 1.00 | 0.01 | yes | 71.2 to 73.6 |
| 650.7 | a_193_369# | 81.2 | 131.2 | 61.4 | 4L to 16L | 14.04, 13.89, 13.81 | 13.74 | 0.00 of 1.00 | 0.08 | yes | 81.8 |
| 1500.0 | a_193_369# | 99.9 | 149.9 | 13.2 | 4L to 16L | -35.07, -35.80, -36.18 | -36.54 | 0.02 of 1.00 | 0.38 | yes | 75.2 to 77.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 160.9 | 4L to 16L | 4.66, 4.65, 4.62 | 4.61 | 0.04 of 1.00 | 0.04 | yes | 25.9 to 26.3 |
| 23.1 | TE_B | 17.3 | 67.3 | 152.4 | 4L to 16L | 2.10, 2.09, 2.05 | 2.05 | 0.04 of 1.00 | 0.04 | yes | 24.8 to 24.9 |
| 53.1 | TE_B | 39.8 | 89.8 | 149.5 | 4L to 16L | -3.53, -3.56, -3.61 | -3.63 | 0.04 of 1.00 | 0.05 | yes | 28.9 to 29.0 |
| 122.5 | TE_B | 91.9 | 141.9 | 140.0 | 4L to 16L | -15.80, -15.92, -16.02 | -16.08 | 0.04 of 1.00 | 0.10 | yes | 32.0 to 32.2 |
| 282.3 | TE_B | 211.7 | 261.7 | 113.3 | 4L to 16L | -44.07, -44.78, -45.18 | -45.54 | 0.04 of 1.00 | 0.40 | yes | 42.3 to 42.8 |
| 650.7 | TE_B | 488.1 | 538.1 | 47.1 | 4L to 16L | -109.09, -112.31, -113.99 | -115.60 | 0.06 of 2.31 | 1.67 | yes | 68.4 to 69.4 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -111.0 | 4L to 32L | -242.65, -257.67, -265.51, -269.50 | -273.56 | 0.54 of 5.47 | 3.99 | yes | 136.5 to 137.0 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -36.18, -36.07, -36.27 | -36.12, -36.01, -36.23 | 0.060 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -265.51, -265.69, -265.50 | -265.49, -265.65, -265.49 | 0.032 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 32L | -269.50, -269.67, -269.42 | -269.48, -269.65, -269.43 | 0.025 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 15.04, 15.03, 15.02 | 14.67, 14.67, 14.50 | 0.519 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.66, 4.72, 4.62 | 4.30, 4.36, 4.25 | 0.368 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_1.ff_100C_1v65.plain: opening the tails 500 ps later moves the fall disable constants by 0.37 ps, over 0.2 ps (slew 10.0 ps, load 378.81 fF; 4.66, 4.72, 4.62 ps against 4.30, 4.36, 4.25 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_1.ff_100C_1v65.plain: opening the tails 500 ps later moves the rise disable constants by 0.52 ps, over 0.2 ps (slew 10.0 ps, load 378.81 fF; 15.04, 15.03, 15.02 ps against 14.67, 14.67, 14.50 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 526, 1052, 2104 | 160.92, 318.12, 632.00 | 4.75 | 4.61 | 0.14 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 526, 1052, 2104 | 152.38, 303.65, 605.67 | 2.17 | 2.05 | 0.13 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 526, 1052, 2104 | 149.46, 303.62, 611.25 | -3.33 | -3.63 | 0.30 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 526, 1052, 2104 | 140.03, 298.95, 615.03 | -15.35 | -16.08 | 0.74 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 526, 1052, 2104 | 113.27, 277.46, 603.49 | -46.24 | -45.54 | -0.70 | 1.00 | yes |
| cell_fall (1 to Z) | 650.7 | 526, 1052, 2104 | 47.09, 216.59, 552.11 | -115.47 | -115.60 | 0.13 | 2.31 | yes |
| cell_fall (1 to Z) | 1500.0 | 526, 1052, 2104 | -110.96, 65.31, 410.42 | -272.36 | -273.56 | 1.20 | 5.47 | yes |
| cell_rise (0 to Z) | 10.0 | 195, 390, 780 | 31.58, 48.51, 82.35 | 14.70 | 15.08 | -0.38 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 195, 390, 780 | 46.47, 74.36, 130.09 | 18.70 | 18.97 | -0.27 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 195, 390, 780 | 59.21, 95.06, 166.68 | 23.54 | 23.68 | -0.14 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 195, 390, 780 | 68.86, 110.40, 193.29 | 27.71 | 27.73 | -0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 195, 390, 780 | 72.56, 118.35, 209.39 | 27.82 | 27.68 | 0.14 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 195, 390, 780 | 61.44, 110.36, 207.67 | 13.58 | 13.74 | -0.15 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 195, 390, 780 | 13.23, 64.72, 166.80 | -36.48 | -36.54 | 0.06 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 17.20 | 17.02 | 0.09 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.31 | 3.33 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 21.81 | 21.33 | 0.24 | yes |
| cell_fall (1 to Z) | 38.1 | no | -0.82 | -0.79 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 26.33 | 25.70 | 0.31 | yes |
| cell_fall (1 to Z) | 87.8 | no | -10.02 | -9.86 | 0.08 | yes |
| cell_rise (0 to Z) | 202.4 | no | 28.62 | 27.70 | 0.46 | yes |
| cell_fall (1 to Z) | 202.4 | no | -30.47 | -30.81 | 0.17 | yes |
| cell_rise (0 to Z) | 466.5 | no | 21.99 | 20.71 | 0.64 | yes |
| cell_fall (1 to Z) | 466.5 | no | -80.68 | -80.57 | 0.03 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -9.78 | -11.40 | 0.81 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -195.00 | -194.58 | 0.04 | yes |

## sky130_fd_sc_hd__ebufn_2

L is 153.80 fF. The disable work ran 989 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 32.3 | 82.3 | 37.4 | 4L to 16L | 19.18, 19.14, 19.00 | 18.98 | 0.12 of 1.00 | 0.14 | yes | 45.2 |
| 23.1 | a_214_47# | 36.8 | 86.8 | 52.2 | 4L to 16L | 23.46, 23.44, 23.43 | 23.42 | 0.01 of 1.00 | 0.01 | yes | 49.9 |
| 53.1 | a_214_47# | 47.6 | 97.6 | 66.9 | 4L to 16L | 30.58, 30.58, 30.59 | 30.59 | 0.00 of 1.00 | 0.01 | yes | 60.1 |
| 122.5 | a_214_47# | 65.4 | 115.4 | 79.8 | 4L to 16L | 38.46, 38.45, 38.45 | 38.45 | 0.00 of 1.00 | 0.00 | yes | 75.5 to 75.6 |
| 282.3 | a_214_47# | 88.1 | 138.1 | 88.7 | 4L to 16L | 43.94, 43.88, 43.85 | 43.82 | 0.00 of 1.00 | 0.03 | yes | 94.0 to 96.1 |
| 650.7 | a_214_47# | 115.7 | 165.7 | 85.4 | 4L to 16L | 38.38, 38.10, 37.97 | 37.84 | 0.00 of 1.00 | 0.13 | yes | 115.1 |
| 1500.0 | a_214_47# | 145.4 | 195.4 | 47.9 | 4L to 16L | 0.78, -0.37, -0.95 | -1.52 | 0.01 of 1.00 | 0.58 | yes | 124.5 to 124.6 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 157.9 | 4L to 16L | 4.76, 4.82, 4.95 | 4.98 | 0.10 of 1.00 | 0.13 | yes | 33.3 to 33.5 |
| 23.1 | TE_B | 17.3 | 67.3 | 147.7 | 4L to 16L | 2.00, 2.00, 2.06 | 2.06 | 0.06 of 1.00 | 0.06 | yes | 33.8 |
| 53.1 | TE_B | 39.8 | 89.8 | 142.1 | 4L to 16L | -3.68, -3.73, -3.74 | -3.77 | 0.01 of 1.00 | 0.01 | yes | 38.0 |
| 122.5 | TE_B | 91.9 | 141.9 | 131.6 | 4L to 16L | -15.92, -16.08, -16.16 | -16.24 | 0.00 of 1.00 | 0.08 | yes | 40.5 to 40.6 |
| 282.3 | TE_B | 211.7 | 261.7 | 104.0 | 4L to 16L | -44.43, -45.30, -45.74 | -46.18 | 0.00 of 1.00 | 0.44 | yes | 49.6 to 50.3 |
| 650.7 | TE_B | 488.1 | 538.1 | 36.7 | 4L to 16L | -108.94, -112.75, -114.70 | -116.60 | 0.05 of 2.33 | 1.95 | yes | 76.8 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -123.1 | 4L to 32L | -238.45, -256.25, -265.59, -270.38 | -275.24 | 0.75 of 5.50 | 4.79 | yes | 136.9 to 139.1 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -0.95, -0.87, -1.08 | -0.97, -0.92, -1.06 | 0.047 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -265.59, -265.77, -265.49 | -265.58, -265.77, -265.47 | 0.021 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 32L | -270.38, -270.56, -270.21 | -270.37, -270.55, -270.20 | 0.010 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 19.18, 19.17, 19.18 | 18.82, 18.81, 18.82 | 0.366 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.76, 4.92, 4.61 | 4.18, 4.27, 4.12 | 0.645 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.ff_100C_1v65.plain: opening the tails 500 ps later moves the fall disable constants by 0.64 ps, over 0.2 ps (slew 10.0 ps, load 615.20 fF; 4.76, 4.92, 4.61 ps against 4.18, 4.27, 4.12 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_2.ff_100C_1v65.plain: opening the tails 500 ps later moves the rise disable constants by 0.37 ps, over 0.2 ps (slew 10.0 ps, load 615.20 fF; 19.18, 19.17, 19.18 ps against 18.82, 18.81, 18.82 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 260, 520, 1040 | 157.90, 312.14, 620.13 | 4.64 | 4.98 | -0.35 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 260, 520, 1040 | 147.69, 294.42, 587.43 | 1.85 | 2.06 | -0.21 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 260, 520, 1040 | 142.10, 289.09, 582.44 | -3.61 | -3.77 | 0.16 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 260, 520, 1040 | 131.64, 282.70, 582.87 | -15.51 | -16.24 | 0.72 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 260, 520, 1040 | 104.01, 259.42, 568.11 | -47.11 | -46.18 | -0.94 | 1.00 | yes |
| cell_fall (1 to Z) | 650.7 | 260, 520, 1040 | 36.70, 196.85, 513.59 | -116.31 | -116.60 | 0.29 | 2.33 | yes |
| cell_fall (1 to Z) | 1500.0 | 260, 520, 1040 | -123.06, 43.45, 368.78 | -274.16 | -275.24 | 1.08 | 5.50 | yes |
| cell_rise (0 to Z) | 10.0 | 96, 193, 385 | 37.41, 56.11, 93.47 | 18.82 | 18.98 | -0.17 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 96, 193, 385 | 52.16, 81.26, 139.42 | 23.16 | 23.42 | -0.26 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 96, 193, 385 | 66.86, 103.51, 176.67 | 30.47 | 30.59 | -0.12 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 96, 193, 385 | 79.76, 121.71, 205.27 | 38.51 | 38.45 | 0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 96, 193, 385 | 88.71, 134.59, 225.83 | 43.89 | 43.82 | 0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 96, 193, 385 | 85.43, 134.24, 231.34 | 37.66 | 37.84 | -0.17 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 96, 193, 385 | 47.92, 99.16, 200.67 | -1.40 | -1.52 | 0.13 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 21.26 | 21.20 | 0.03 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.44 | 3.52 | 0.04 | yes |
| cell_rise (0 to Z) | 38.1 | no | 27.55 | 27.01 | 0.27 | yes |
| cell_fall (1 to Z) | 38.1 | no | -0.91 | -0.85 | 0.03 | yes |
| cell_rise (0 to Z) | 87.8 | no | 35.36 | 34.52 | 0.42 | yes |
| cell_fall (1 to Z) | 87.8 | no | -10.20 | -10.00 | 0.10 | yes |
| cell_rise (0 to Z) | 202.4 | no | 42.35 | 41.13 | 0.57 | yes |
| cell_fall (1 to Z) | 202.4 | no | -30.90 | -31.21 | 0.15 | yes |
| cell_rise (0 to Z) | 466.5 | no | 42.58 | 40.83 | 0.82 | yes |
| cell_fall (1 to Z) | 466.5 | no | -81.58 | -81.39 | 0.05 | yes |
| cell_rise (0 to Z) | 1075.4 | no | 20.48 | 18.16 | 1.16 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -196.32 | -195.92 | 0.04 | yes |

## sky130_fd_sc_hd__ebufn_8

L is 460.91 fF. The disable work ran 1011 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 65.1 | 115.1 | 49.1 | 4L to 16L | 32.17, 32.21, 32.14 | 32.17 | 0.09 of 1.00 | 0.07 | yes | 69.4 to 69.5 |
| 23.1 | a_301_47# | 69.5 | 119.5 | 64.4 | 4L to 16L | 36.91, 36.81, 36.63 | 36.58 | 0.14 of 1.00 | 0.18 | yes | 73.2 to 73.3 |
| 53.1 | a_301_47# | 80.6 | 130.6 | 82.7 | 4L to 16L | 47.18, 47.14, 47.12 | 47.10 | 0.00 of 1.00 | 0.02 | yes | 82.1 to 82.4 |
| 122.5 | a_301_47# | 106.6 | 156.6 | 105.4 | 4L to 16L | 64.91, 64.86, 64.83 | 64.81 | 0.00 of 1.30 | 0.03 | yes | 102.3 to 103.0 |
| 282.3 | a_301_47# | 151.2 | 201.2 | 129.9 | 4L to 16L | 85.99, 85.79, 85.68 | 85.59 | 0.01 of 1.71 | 0.11 | yes | 132.4 to 133.5 |
| 650.7 | a_301_47# | 211.1 | 261.1 | 150.7 | 4L to 16L | 104.98, 104.29, 103.97 | 103.62 | 0.02 of 2.07 | 0.32 | yes | 164.3 to 165.7 |
| 1500.0 | a_301_47# | 288.5 | 338.5 | 150.1 | 4L to 16L | 105.99, 103.69, 102.52 | 101.36 | 0.02 of 2.03 | 1.17 | yes | 189.3 to 191.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 162.9 | 4L to 16L | 4.24, 4.23, 4.18 | 4.18 | 0.04 of 1.00 | 0.05 | yes | 47.5 to 47.7 |
| 23.1 | TE_B | 17.3 | 67.3 | 153.2 | 4L to 16L | 1.78, 1.75, 1.69 | 1.67 | 0.05 of 1.00 | 0.06 | yes | 49.3 to 49.4 |
| 53.1 | TE_B | 39.8 | 89.8 | 143.7 | 4L to 16L | -3.67, -3.74, -3.88 | -3.92 | 0.10 of 1.00 | 0.14 | yes | 52.5 to 52.6 |
| 122.5 | TE_B | 91.9 | 141.9 | 130.5 | 4L to 16L | -15.80, -16.03, -16.15 | -16.26 | 0.01 of 1.00 | 0.12 | yes | 55.2 |
| 282.3 | TE_B | 211.7 | 261.7 | 101.9 | 4L to 16L | -43.88, -45.03, -45.56 | -46.14 | 0.04 of 1.00 | 0.53 | yes | 62.0 to 62.1 |
| 650.7 | TE_B | 488.1 | 538.1 | 33.7 | 4L to 32L | -106.54, -111.54, -114.11, -115.34 | -116.64 | 0.03 of 2.33 | 1.23 | yes | 86.0 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -127.0 | 4L to 64L | -227.23, -250.16, -262.43, -268.70, -271.85 | -275.10 | 0.06 of 5.50 | 3.15 | yes | 142.0 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 102.52, 102.55, 102.38 | 102.54, 102.54, 102.45 | 0.066 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -262.43, -262.62, -262.30 | -262.40, -262.60, -262.29 | 0.024 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 64L | -271.85, -272.01, -271.65 | -271.85, -272.00, -271.64 | 0.011 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 32.17, 32.08, 32.19 | 31.77, 31.68, 31.78 | 0.407 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.24, 4.31, 4.14 | 4.23, 4.32, 4.13 | 0.019 | yes |

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_8.ff_100C_1v65.plain: opening the tails 500 ps later moves the rise disable constants by 0.41 ps, over 0.2 ps (slew 10.0 ps, load 1843.64 fF; 32.17, 32.08, 32.19 ps against 31.77, 31.68, 31.78 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 63, 126, 252 | 162.87, 321.94, 639.64 | 4.71 | 4.18 | 0.52 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 63, 126, 252 | 153.19, 305.23, 608.83 | 2.10 | 1.67 | 0.43 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 63, 126, 252 | 143.66, 292.12, 588.47 | -3.66 | -3.92 | 0.27 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 63, 126, 252 | 130.45, 280.36, 578.13 | -15.34 | -16.26 | 0.92 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 63, 126, 252 | 101.86, 255.14, 559.58 | -47.18 | -46.14 | -1.04 | 1.00 | no |
| cell_fall (1 to Z) | 650.7 | 63, 126, 252 | 33.67, 190.90, 501.70 | -116.25 | -116.64 | 0.39 | 2.33 | yes |
| cell_fall (1 to Z) | 1500.0 | 63, 126, 252 | -126.96, 35.96, 353.85 | -273.99 | -275.10 | 1.11 | 5.50 | yes |
| cell_rise (0 to Z) | 10.0 | 24, 48, 95 | 49.11, 66.75, 101.79 | 31.92 | 32.17 | -0.24 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 24, 48, 95 | 64.39, 92.55, 148.62 | 36.73 | 36.58 | 0.15 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 24, 48, 95 | 82.72, 118.99, 191.19 | 47.13 | 47.10 | 0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 24, 48, 95 | 105.42, 147.02, 229.68 | 64.89 | 64.81 | 0.08 | 1.30 | yes |
| cell_rise (0 to Z) | 282.3 | 24, 48, 95 | 129.90, 175.27, 265.56 | 85.43 | 85.59 | -0.16 | 1.71 | yes |
| cell_rise (0 to Z) | 650.7 | 24, 48, 95 | 150.69, 199.03, 295.06 | 103.66 | 103.62 | 0.05 | 2.07 | yes |
| cell_rise (0 to Z) | 1500.0 | 24, 48, 95 | 150.10, 200.91, 301.37 | 101.64 | 101.36 | 0.28 | 2.03 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 282.3 ps give t_held -47.18 ps against the limit over the load -46.14 ps, 1.04 ps apart, over 1.00 ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 34.45 | 34.37 | 0.04 | yes |
| cell_fall (1 to Z) | 16.5 | no | 2.92 | 2.92 | 0.00 | yes |
| cell_rise (0 to Z) | 38.1 | no | 42.11 | 41.84 | 0.13 | yes |
| cell_fall (1 to Z) | 38.1 | no | -1.10 | -1.13 | 0.02 | yes |
| cell_rise (0 to Z) | 87.8 | no | 57.19 | 55.95 | 0.43 | yes |
| cell_fall (1 to Z) | 87.8 | no | -10.18 | -10.09 | 0.04 | yes |
| cell_rise (0 to Z) | 202.4 | no | 77.16 | 75.20 | 0.51 | yes |
| cell_fall (1 to Z) | 202.4 | no | -30.89 | -31.20 | 0.15 | yes |
| cell_rise (0 to Z) | 466.5 | no | 97.49 | 94.60 | 0.59 | yes |
| cell_fall (1 to Z) | 466.5 | no | -81.58 | -81.39 | 0.05 | yes |
| cell_rise (0 to Z) | 1075.4 | no | 106.71 | 102.49 | 0.79 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -196.25 | -195.87 | 0.04 | yes |

## sky130_fd_sc_hd__einvp_1

L is 94.42 fF. The disable work ran 1033 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 31.0 | 4L to 16L | 0.48, 0.48, 0.48 | 0.48 | 0.00 of 1.00 | 0.00 | yes | 12.0 |
| 23.1 | TE | 17.3 | 67.3 | 27.8 | 4L to 16L | -1.56, -1.57, -1.59 | -1.59 | 0.01 of 1.00 | 0.01 | yes | 13.6 to 13.7 |
| 53.1 | TE | 39.8 | 89.8 | 22.6 | 4L to 16L | -6.04, -6.09, -6.12 | -6.14 | 0.01 of 1.00 | 0.03 | yes | 15.8 |
| 122.5 | TE | 91.9 | 141.9 | 14.3 | 4L to 16L | -16.70, -16.94, -17.08 | -17.20 | 0.01 of 1.00 | 0.13 | yes | 23.4 |
| 282.3 | TE | 211.7 | 261.7 | -8.6 | 4L to 16L | -40.22, -41.36, -41.95 | -42.52 | 0.02 of 1.00 | 0.59 | yes | 38.3 to 38.5 |
| 650.7 | TE | 488.1 | 538.1 | -66.3 | 4L to 32L | -88.44, -94.09, -97.06, -98.59 | -100.14 | 0.26 of 2.00 | 1.53 | yes | 75.7 to 75.8 |
| 1500.0 | TE | 1125.0 | 1175.0 | -203.1 | 4L to 64L | -174.87, -201.67, -216.67, -224.63, -228.72 | -232.84 | 0.05 of 4.66 | 4.10 | yes | 162.7 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 69.4 | 119.4 | 187.0 | 4L to 16L | 36.24, 36.25, 36.20 | 36.20 | 0.05 of 1.00 | 0.05 | yes | 78.8 to 79.3 |
| 23.1 | a_27_47# | 74.0 | 124.0 | 203.7 | 4L to 16L | 40.70, 40.69, 40.64 | 40.64 | 0.05 of 1.00 | 0.05 | yes | 83.7 |
| 53.1 | a_27_47# | 85.9 | 135.9 | 222.0 | 4L to 16L | 51.41, 51.41, 51.36 | 51.36 | 0.05 of 1.03 | 0.05 | yes | 95.7 to 95.9 |
| 122.5 | a_27_47# | 115.3 | 165.3 | 245.8 | 4L to 16L | 71.07, 71.05, 70.99 | 70.99 | 0.05 of 1.42 | 0.06 | yes | 123.5 to 123.9 |
| 282.3 | a_27_47# | 169.6 | 219.6 | 278.2 | 4L to 16L | 100.57, 100.51, 100.43 | 100.40 | 0.05 of 2.01 | 0.08 | yes | 164.0 |
| 650.7 | a_27_47# | 251.0 | 301.0 | 327.8 | 4L to 16L | 148.43, 148.26, 148.13 | 148.05 | 0.05 of 2.96 | 0.13 | yes | 223.3 to 224.3 |
| 1500.0 | a_27_47# | 400.7 | 450.7 | 414.4 | 4L to 16L | 234.85, 234.29, 233.96 | 233.68 | 0.05 of 4.67 | 0.33 | yes | 330.6 to 331.6 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -216.67, -216.67, -216.66 | -216.66, -216.66, -216.66 | 0.009 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 233.96, 234.02, 234.09 | 234.05, 234.14, 234.16 | 0.115 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 64L | -228.72, -228.72, -228.72 | -228.71, -228.71, -228.71 | 0.015 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 0.48, 0.50, 0.47 | 0.25, 0.26, 0.24 | 0.236 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 36.24, 36.35, 36.18 | 35.98, 36.08, 35.92 | 0.265 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_1.ff_100C_1v65.plain: opening the tails 500 ps later moves the fall disable constants by 0.27 ps, over 0.2 ps (slew 10.0 ps, load 377.70 fF; 36.24, 36.35, 36.18 ps against 35.98, 36.08, 35.92 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvp_1.ff_100C_1v65.plain: opening the tails 500 ps later moves the rise disable constants by 0.24 ps, over 0.2 ps (slew 10.0 ps, load 377.70 fF; 0.48, 0.50, 0.47 ps against 0.25, 0.26, 0.24 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 526, 1052, 2104 | 187.02, 338.69, 641.48 | 36.46 | 36.20 | 0.26 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 526, 1052, 2104 | 203.71, 367.48, 694.48 | 41.02 | 40.64 | 0.39 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 526, 1052, 2104 | 222.05, 393.35, 735.39 | 51.87 | 51.36 | 0.51 | 1.03 | yes |
| cell_fall (1 to Z) | 122.5 | 526, 1052, 2104 | 245.76, 421.25, 771.57 | 71.58 | 70.99 | 0.59 | 1.42 | yes |
| cell_fall (1 to Z) | 282.3 | 526, 1052, 2104 | 278.23, 457.20, 814.27 | 100.99 | 100.40 | 0.59 | 2.01 | yes |
| cell_fall (1 to Z) | 650.7 | 526, 1052, 2104 | 327.82, 510.09, 872.92 | 148.95 | 148.05 | 0.91 | 2.96 | yes |
| cell_fall (1 to Z) | 1500.0 | 526, 1052, 2104 | 414.43, 599.51, 967.07 | 234.55 | 233.68 | 0.87 | 4.67 | yes |
| cell_rise (0 to Z) | 10.0 | 195, 390, 780 | 30.98, 61.88, 123.62 | 0.23 | 0.48 | -0.25 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 195, 390, 780 | 27.81, 57.75, 117.48 | -1.84 | -1.59 | -0.25 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 195, 390, 780 | 22.64, 52.77, 112.40 | -6.24 | -6.14 | -0.10 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 195, 390, 780 | 14.28, 47.69, 113.76 | -17.61 | -17.20 | -0.42 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 195, 390, 780 | -8.59, 28.79, 101.85 | -42.57 | -42.52 | -0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 195, 390, 780 | -66.31, -24.71, 54.59 | -100.12 | -100.14 | 0.02 | 2.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 195, 390, 780 | -203.07, -155.43, -69.10 | -232.82 | -232.84 | 0.02 | 4.66 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -0.57 | -0.55 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 38.33 | 38.42 | 0.05 | yes |
| cell_rise (0 to Z) | 38.1 | no | -3.85 | -3.87 | 0.01 | yes |
| cell_fall (1 to Z) | 38.1 | no | 46.11 | 46.00 | 0.05 | yes |
| cell_rise (0 to Z) | 87.8 | no | -11.64 | -11.67 | 0.02 | yes |
| cell_fall (1 to Z) | 87.8 | no | 62.20 | 61.18 | 0.33 | yes |
| cell_rise (0 to Z) | 202.4 | no | -29.92 | -29.86 | 0.03 | yes |
| cell_fall (1 to Z) | 202.4 | no | 87.15 | 85.69 | 0.33 | yes |
| cell_rise (0 to Z) | 466.5 | no | -71.40 | -71.33 | 0.02 | yes |
| cell_fall (1 to Z) | 466.5 | no | 125.87 | 124.22 | 0.26 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -166.47 | -166.49 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 193.08 | 190.86 | 0.23 | yes |

## sky130_fd_sc_hd__einvp_8

L is 486.81 fF. The disable work ran 1066 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 41.2 | 4L to 16L | 0.43, 0.43, 0.44 | 0.44 | 0.02 of 1.00 | 0.02 | yes | 22.3 |
| 23.1 | TE | 17.3 | 67.3 | 38.0 | 4L to 16L | -1.61, -1.63, -1.65 | -1.65 | 0.01 of 1.00 | 0.02 | yes | 25.4 |
| 53.1 | TE | 39.8 | 89.8 | 32.5 | 4L to 16L | -6.04, -6.12, -6.17 | -6.21 | 0.01 of 1.00 | 0.04 | yes | 27.8 to 27.9 |
| 122.5 | TE | 91.9 | 141.9 | 20.8 | 4L to 16L | -16.49, -16.88, -17.08 | -17.27 | 0.01 of 1.00 | 0.20 | yes | 37.3 to 38.0 |
| 282.3 | TE | 211.7 | 261.7 | -4.7 | 4L to 16L | -39.01, -40.76, -41.66 | -42.53 | 0.03 of 1.00 | 0.90 | yes | 63.4 |
| 650.7 | TE | 488.1 | 538.1 | -62.9 | 4L to 64L | -82.59, -90.90, -95.40, -97.77, -99.08 | -100.27 | 0.09 of 2.01 | 1.31 | yes | 120.0 to 120.6 |
| 1500.0 | TE | 1125.0 | 1175.0 | -200.4 | 4L to 128L | -149.31, -186.40, -208.30, -220.37, -226.69, -230.02 | -233.10 | 0.17 of 4.66 | 3.33 | yes | 252.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 177.2 | 227.2 | 209.1 | 4L to 16L | 79.54, 79.43, 79.40 | 79.35 | 0.03 of 1.59 | 0.03 | yes | 129.1 to 132.2 |
| 23.1 | a_27_47# | 181.5 | 231.5 | 225.7 | 4L to 16L | 83.93, 83.83, 83.80 | 83.75 | 0.01 of 1.67 | 0.03 | yes | 134.2 to 136.2 |
| 53.1 | a_27_47# | 191.8 | 241.8 | 244.0 | 4L to 16L | 94.17, 94.07, 94.04 | 93.99 | 0.02 of 1.88 | 0.03 | yes | 143.9 to 146.1 |
| 122.5 | a_27_47# | 217.5 | 267.5 | 273.0 | 4L to 16L | 117.54, 117.40, 117.35 | 117.28 | 0.02 of 2.35 | 0.05 | yes | 168.5 to 170.8 |
| 282.3 | a_27_47# | 280.0 | 330.0 | 321.1 | 4L to 16L | 162.72, 162.39, 162.24 | 162.08 | 0.02 of 3.24 | 0.15 | yes | 217.8 to 221.9 |
| 650.7 | a_27_47# | 406.8 | 456.8 | 387.1 | 4L to 16L | 227.30, 226.42, 225.98 | 225.54 | 0.01 of 4.51 | 0.43 | yes | 291.9 to 298.0 |
| 1500.0 | a_27_47# | 594.6 | 644.6 | 476.7 | 4L to 16L | 317.26, 314.98, 313.80 | 312.67 | 0.04 of 6.25 | 1.18 | yes | 406.4 to 414.7 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -208.30, -208.25, -208.33 | -208.24, -208.21, -208.25 | 0.087 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 313.80, 314.52, 313.36 | 313.91, 314.65, 313.41 | 0.132 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -230.02, -230.03, -230.07 | -229.81, -229.80, -229.83 | 0.233 | no | yes |

The solver check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_solver_rise_1e-07_128L.einvp_8.ff_100C_1v65.plain: a tighter solver moves the rise disable constants at slew 1500.0 ps and 62311.2 fF by 0.23 ps, over 0.2 ps.

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 0.43, 0.45, 0.42 | 0.35, 0.37, 0.34 | 0.084 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 79.54, 79.48, 79.51 | 79.12, 79.03, 79.12 | 0.446 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_8.ff_100C_1v65.plain: opening the tails 500 ps later moves the fall disable constants by 0.45 ps, over 0.2 ps (slew 10.0 ps, load 1947.22 fF; 79.54, 79.48, 79.51 ps against 79.12, 79.03, 79.12 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 63, 126, 252 | 209.10, 340.98, 603.57 | 79.57 | 79.35 | 0.22 | 1.59 | yes |
| cell_fall (1 to Z) | 23.1 | 63, 126, 252 | 225.67, 369.71, 656.49 | 84.20 | 83.75 | 0.45 | 1.67 | yes |
| cell_fall (1 to Z) | 53.1 | 63, 126, 252 | 244.01, 396.11, 699.01 | 94.54 | 93.99 | 0.55 | 1.88 | yes |
| cell_fall (1 to Z) | 122.5 | 63, 126, 252 | 272.97, 431.09, 745.43 | 118.66 | 117.28 | 1.38 | 2.35 | yes |
| cell_fall (1 to Z) | 282.3 | 63, 126, 252 | 321.14, 483.78, 806.84 | 162.95 | 162.08 | 0.87 | 3.24 | yes |
| cell_fall (1 to Z) | 650.7 | 63, 126, 252 | 387.15, 553.03, 882.86 | 225.13 | 225.54 | -0.41 | 4.51 | yes |
| cell_fall (1 to Z) | 1500.0 | 63, 126, 252 | 476.69, 645.12, 980.33 | 311.56 | 312.67 | -1.10 | 6.25 | yes |
| cell_rise (0 to Z) | 10.0 | 24, 48, 95 | 41.17, 82.10, 163.89 | 0.39 | 0.44 | -0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 24, 48, 95 | 38.00, 77.97, 157.77 | -1.67 | -1.65 | -0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 24, 48, 95 | 32.46, 72.26, 151.25 | -6.11 | -6.21 | 0.10 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 24, 48, 95 | 20.79, 60.59, 139.43 | -17.48 | -17.27 | -0.21 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 24, 48, 95 | -4.70, 36.50, 117.14 | -42.40 | -42.53 | 0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 24, 48, 95 | -62.94, -18.05, 67.72 | -99.84 | -100.27 | 0.43 | 2.01 | yes |
| cell_rise (0 to Z) | 1500.0 | 24, 48, 95 | -200.39, -150.17, -58.89 | -232.27 | -233.10 | 0.83 | 4.66 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -0.61 | -0.61 | 0.00 | yes |
| cell_fall (1 to Z) | 16.5 | no | 81.55 | 81.55 | 0.00 | yes |
| cell_rise (0 to Z) | 38.1 | no | -3.90 | -3.93 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | 88.86 | 88.87 | 0.00 | yes |
| cell_rise (0 to Z) | 87.8 | no | -11.71 | -11.74 | 0.01 | yes |
| cell_fall (1 to Z) | 87.8 | no | 105.80 | 105.64 | 0.03 | yes |
| cell_rise (0 to Z) | 202.4 | no | -29.96 | -29.90 | 0.03 | yes |
| cell_fall (1 to Z) | 202.4 | no | 141.68 | 139.68 | 0.28 | yes |
| cell_rise (0 to Z) | 466.5 | no | -71.40 | -71.40 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | no | 198.04 | 193.81 | 0.43 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -166.73 | -166.69 | 0.01 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 274.20 | 269.11 | 0.37 | yes |

## sky130_fd_sc_hd__einvn_4

L is 293.22 fF. The disable work ran 989 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 39.0 | 89.0 | 36.6 | 4L to 16L | 21.54, 21.58, 21.65 | 21.67 | 0.06 of 1.00 | 0.08 | yes | 46.5 to 46.6 |
| 23.1 | a_27_47# | 43.6 | 93.6 | 53.0 | 4L to 16L | 26.22, 26.20, 26.12 | 26.10 | 0.07 of 1.00 | 0.08 | yes | 50.8 to 50.9 |
| 53.1 | a_27_47# | 54.6 | 104.6 | 70.5 | 4L to 16L | 35.10, 35.10, 35.10 | 35.10 | 0.00 of 1.00 | 0.00 | yes | 60.6 |
| 122.5 | a_27_47# | 76.8 | 126.8 | 87.1 | 4L to 16L | 46.40, 46.39, 46.38 | 46.37 | 0.00 of 1.00 | 0.01 | yes | 76.2 to 76.6 |
| 282.3 | a_27_47# | 106.7 | 156.7 | 101.6 | 4L to 16L | 57.27, 57.19, 57.15 | 57.11 | 0.00 of 1.14 | 0.04 | yes | 94.6 to 96.3 |
| 650.7 | a_27_47# | 145.8 | 195.8 | 107.2 | 4L to 16L | 60.68, 60.34, 60.18 | 60.01 | 0.00 of 1.20 | 0.17 | yes | 113.6 |
| 1500.0 | a_27_47# | 195.2 | 245.2 | 84.5 | 4L to 16L | 38.09, 36.78, 36.11 | 35.45 | 0.01 of 1.00 | 0.67 | yes | 117.6 to 119.7 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 159.1 | 4L to 16L | 4.49, 4.48, 4.44 | 4.44 | 0.02 of 1.00 | 0.03 | yes | 34.1 to 34.5 |
| 23.1 | TE_B | 17.3 | 67.3 | 147.8 | 4L to 16L | 1.91, 1.89, 1.85 | 1.84 | 0.02 of 1.00 | 0.03 | yes | 35.7 to 35.8 |
| 53.1 | TE_B | 39.8 | 89.8 | 139.8 | 4L to 16L | -3.74, -3.79, -3.83 | -3.86 | 0.02 of 1.00 | 0.05 | yes | 39.0 to 39.5 |
| 122.5 | TE_B | 91.9 | 141.9 | 129.0 | 4L to 16L | -15.90, -16.07, -16.19 | -16.27 | 0.04 of 1.00 | 0.12 | yes | 40.5 to 41.8 |
| 282.3 | TE_B | 211.7 | 261.7 | 101.1 | 4L to 16L | -44.42, -45.33, -45.80 | -46.25 | 0.01 of 1.00 | 0.46 | yes | 48.3 to 51.3 |
| 650.7 | TE_B | 488.1 | 538.1 | 33.5 | 4L to 16L | -108.65, -112.62, -114.67 | -116.66 | 0.06 of 2.33 | 2.05 | yes | 70.2 to 76.3 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -126.5 | 4L to 32L | -236.81, -255.36, -265.14, -270.13 | -275.22 | 0.80 of 5.50 | 4.99 | yes | 125.4 to 138.7 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 36.11, 36.17, 35.98 | 36.12, 36.15, 36.01 | 0.034 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -265.14, -265.34, -265.00 | -265.12, -265.31, -264.98 | 0.032 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 32L | -270.13, -270.31, -269.93 | -270.12, -270.30, -269.92 | 0.010 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 21.54, 21.51, 21.69 | 21.17, 21.14, 21.31 | 0.384 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.49, 4.57, 4.40 | 4.19, 4.31, 4.09 | 0.302 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvn_4.ff_100C_1v65.plain: opening the tails 500 ps later moves the fall disable constants by 0.30 ps, over 0.2 ps (slew 10.0 ps, load 1172.86 fF; 4.49, 4.57, 4.40 ps against 4.19, 4.31, 4.09 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvn_4.ff_100C_1v65.plain: opening the tails 500 ps later moves the rise disable constants by 0.38 ps, over 0.2 ps (slew 10.0 ps, load 1172.86 fF; 21.54, 21.51, 21.69 ps against 21.17, 21.14, 21.31 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 127, 254, 508 | 159.11, 314.53, 624.85 | 4.71 | 4.44 | 0.28 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 127, 254, 508 | 147.83, 294.65, 587.76 | 2.04 | 1.84 | 0.20 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 127, 254, 508 | 139.78, 284.48, 573.22 | -3.61 | -3.86 | 0.24 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 127, 254, 508 | 128.99, 277.50, 572.47 | -15.46 | -16.27 | 0.81 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 127, 254, 508 | 101.12, 253.71, 556.75 | -47.21 | -46.25 | -0.96 | 1.00 | yes |
| cell_fall (1 to Z) | 650.7 | 127, 254, 508 | 33.55, 190.69, 501.33 | -116.32 | -116.66 | 0.34 | 2.33 | yes |
| cell_fall (1 to Z) | 1500.0 | 127, 254, 508 | -126.49, 36.89, 355.78 | -274.13 | -275.22 | 1.09 | 5.50 | yes |
| cell_rise (0 to Z) | 10.0 | 48, 96, 191 | 36.57, 52.12, 83.16 | 21.15 | 21.67 | -0.52 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 48, 96, 191 | 53.04, 80.31, 134.75 | 25.97 | 26.10 | -0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 48, 96, 191 | 70.49, 106.32, 177.82 | 34.96 | 35.10 | -0.14 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 48, 96, 191 | 87.11, 128.62, 211.24 | 46.42 | 46.37 | 0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 48, 96, 191 | 101.57, 147.08, 237.58 | 57.07 | 57.11 | -0.04 | 1.14 | yes |
| cell_rise (0 to Z) | 650.7 | 48, 96, 191 | 107.23, 155.70, 252.09 | 59.86 | 60.01 | -0.15 | 1.20 | yes |
| cell_rise (0 to Z) | 1500.0 | 48, 96, 191 | 84.50, 135.41, 236.21 | 35.65 | 35.45 | 0.20 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 23.35 | 23.89 | 0.27 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.12 | 3.14 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 31.10 | 30.60 | 0.25 | yes |
| cell_fall (1 to Z) | 38.1 | no | -1.04 | -1.01 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 41.74 | 40.74 | 0.48 | yes |
| cell_fall (1 to Z) | 87.8 | no | -10.23 | -10.06 | 0.08 | yes |
| cell_rise (0 to Z) | 202.4 | no | 53.19 | 51.74 | 0.55 | yes |
| cell_fall (1 to Z) | 202.4 | no | -30.97 | -31.26 | 0.15 | yes |
| cell_rise (0 to Z) | 466.5 | no | 60.65 | 58.56 | 0.69 | yes |
| cell_fall (1 to Z) | 466.5 | no | -81.63 | -81.46 | 0.04 | yes |
| cell_rise (0 to Z) | 1075.4 | no | 50.69 | 47.73 | 1.17 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -196.31 | -195.94 | 0.04 | yes |
