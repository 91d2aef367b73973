# Disable arcs at ff_100C_1v95, plain netlist

Written by `unfloat-audit report --corner ff_100C_1v95 --variant plain` from the cached ngspice runs of `make CORNERS=ff_100C_1v95 PROBES=full JOBS=6`.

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

L is 118.54 fF. The disable work ran 1022 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 19.6 | 69.6 | 26.8 | 4L to 16L | 13.44, 13.44, 13.44 | 13.44 | 0.01 of 1.00 | 0.00 | yes | 30.1 |
| 23.1 | a_193_369# | 23.3 | 73.3 | 39.9 | 4L to 16L | 16.18, 16.18, 16.18 | 16.18 | 0.01 of 1.00 | 0.00 | yes | 33.4 to 33.9 |
| 53.1 | a_193_369# | 29.9 | 79.9 | 49.1 | 4L to 16L | 18.33, 18.33, 18.32 | 18.32 | 0.00 of 1.00 | 0.00 | yes | 40.0 to 40.9 |
| 122.5 | a_193_369# | 36.4 | 86.4 | 53.5 | 4L to 16L | 17.97, 17.97, 17.96 | 17.96 | 0.01 of 1.00 | 0.01 | yes | 46.4 to 47.6 |
| 282.3 | a_193_369# | 43.0 | 93.0 | 48.4 | 4L to 16L | 10.00, 9.97, 9.94 | 9.92 | 0.01 of 1.00 | 0.02 | yes | 50.8 to 52.9 |
| 650.7 | a_193_369# | 47.8 | 97.8 | 22.0 | 4L to 16L | -18.34, -18.52, -18.61 | -18.70 | 0.01 of 1.00 | 0.10 | yes | 45.7 to 47.9 |
| 1500.0 | a_193_369# | 70.5 | 120.5 | -54.5 | 4L to 16L | -95.14, -95.93, -96.34 | -96.73 | 0.02 of 1.93 | 0.41 | yes | 14.4 to 19.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 136.0 | 4L to 16L | 4.51, 4.53, 4.50 | 4.51 | 0.04 of 1.00 | 0.03 | yes | 21.2 |
| 23.1 | TE_B | 17.3 | 67.3 | 131.3 | 4L to 16L | 3.13, 3.14, 3.10 | 3.11 | 0.05 of 1.00 | 0.04 | yes | 20.7 to 20.8 |
| 53.1 | TE_B | 39.8 | 89.8 | 130.2 | 4L to 16L | 0.26, 0.25, 0.21 | 0.20 | 0.04 of 1.00 | 0.05 | yes | 25.9 to 26.0 |
| 122.5 | TE_B | 91.9 | 141.9 | 126.2 | 4L to 16L | -5.54, -5.64, -5.73 | -5.78 | 0.04 of 1.00 | 0.09 | yes | 34.1 to 34.6 |
| 282.3 | TE_B | 211.7 | 261.7 | 113.5 | 4L to 16L | -19.60, -20.26, -20.63 | -20.96 | 0.04 of 1.00 | 0.37 | yes | 56.4 to 56.5 |
| 650.7 | TE_B | 488.1 | 538.1 | 79.9 | 4L to 32L | -50.86, -53.90, -55.47, -56.24 | -57.04 | 0.05 of 1.14 | 0.77 | yes | 126.4 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -2.3 | 4L to 64L | -107.32, -121.81, -129.31, -133.13, -135.15 | -137.07 | 0.07 of 2.74 | 2.02 | yes | 265.9 to 266.1 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -96.34, -96.33, -96.43 | -96.30, -96.21, -96.40 | 0.114 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -129.31, -129.47, -129.18 | -129.18, -129.31, -129.02 | 0.165 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 64L | -135.15, -135.31, -134.85 | -134.96, -135.07, -134.77 | 0.246 | no | yes |

The solver check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_solver_fall_1e-07_64L.ebufn_1.ff_100C_1v95.plain: a tighter solver moves the fall disable constants at slew 1500.0 ps and 7586.4 fF by 0.25 ps, over 0.2 ps.

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 13.44, 13.45, 13.44 | 13.11, 13.12, 13.10 | 0.338 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.51, 4.55, 4.49 | 4.24, 4.26, 4.21 | 0.293 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_1.ff_100C_1v95.plain: opening the tails 500 ps later moves the fall disable constants by 0.29 ps, over 0.2 ps (slew 10.0 ps, load 474.15 fF; 4.51, 4.55, 4.49 ps against 4.24, 4.26, 4.21 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_1.ff_100C_1v95.plain: opening the tails 500 ps later moves the rise disable constants by 0.34 ps, over 0.2 ps (slew 10.0 ps, load 474.15 fF; 13.44, 13.45, 13.44 ps against 13.11, 13.12, 13.10 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 432, 864, 1728 | 136.04, 268.37, 532.69 | 4.41 | 4.51 | -0.10 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 432, 864, 1728 | 131.25, 260.20, 517.71 | 3.07 | 3.11 | -0.04 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 432, 864, 1728 | 130.22, 261.19, 522.63 | 0.27 | 0.20 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 432, 864, 1728 | 126.24, 261.33, 529.65 | -5.16 | -5.78 | 0.62 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 432, 864, 1728 | 113.48, 252.92, 529.78 | -21.92 | -20.96 | -0.96 | 1.00 | yes |
| cell_fall (1 to Z) | 650.7 | 432, 864, 1728 | 79.94, 224.34, 509.32 | -56.79 | -57.04 | 0.24 | 1.14 | yes |
| cell_fall (1 to Z) | 1500.0 | 432, 864, 1728 | -2.28, 148.72, 442.25 | -136.32 | -137.07 | 0.75 | 2.74 | yes |
| cell_rise (0 to Z) | 10.0 | 169, 338, 676 | 26.79, 40.53, 68.02 | 13.04 | 13.44 | -0.40 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 169, 338, 676 | 39.86, 63.89, 111.93 | 15.89 | 16.18 | -0.28 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 169, 338, 676 | 49.09, 80.17, 142.24 | 18.17 | 18.32 | -0.15 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 169, 338, 676 | 53.45, 89.35, 160.95 | 17.93 | 17.96 | -0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 169, 338, 676 | 48.43, 87.84, 166.15 | 10.03 | 9.92 | 0.11 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 169, 338, 676 | 22.02, 64.03, 147.49 | -18.88 | -18.70 | -0.18 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 169, 338, 676 | -54.49, -10.23, 77.24 | -96.68 | -96.73 | 0.05 | 1.93 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 15.05 | 14.81 | 0.12 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.79 | 3.81 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 17.64 | 17.25 | 0.19 | yes |
| cell_fall (1 to Z) | 38.1 | no | 1.63 | 1.66 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 18.62 | 18.14 | 0.24 | yes |
| cell_fall (1 to Z) | 87.8 | no | -2.93 | -2.79 | 0.07 | yes |
| cell_rise (0 to Z) | 202.4 | no | 14.64 | 13.94 | 0.35 | yes |
| cell_fall (1 to Z) | 202.4 | no | -13.13 | -13.37 | 0.12 | yes |
| cell_rise (0 to Z) | 466.5 | no | -3.49 | -4.39 | 0.45 | yes |
| cell_fall (1 to Z) | 466.5 | no | -39.16 | -39.00 | 0.08 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -56.73 | -57.72 | 0.35 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -97.18 | -97.05 | 0.03 | yes |

## sky130_fd_sc_hd__ebufn_2

L is 190.50 fF. The disable work ran 1033 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 28.6 | 78.6 | 32.3 | 4L to 16L | 17.58, 17.50, 17.47 | 17.43 | 0.01 of 1.00 | 0.03 | yes | 39.7 to 39.8 |
| 23.1 | a_214_47# | 32.3 | 82.3 | 45.7 | 4L to 16L | 20.94, 20.94, 20.90 | 20.90 | 0.03 of 1.00 | 0.03 | yes | 43.7 |
| 53.1 | a_214_47# | 41.2 | 91.2 | 56.8 | 4L to 16L | 25.45, 25.44, 25.44 | 25.44 | 0.00 of 1.00 | 0.00 | yes | 52.2 |
| 122.5 | a_214_47# | 51.7 | 101.7 | 64.0 | 4L to 16L | 28.35, 28.33, 28.32 | 28.31 | 0.00 of 1.00 | 0.01 | yes | 62.8 |
| 282.3 | a_214_47# | 63.5 | 113.5 | 63.3 | 4L to 16L | 24.86, 24.78, 24.74 | 24.70 | 0.00 of 1.00 | 0.04 | yes | 72.4 to 72.8 |
| 650.7 | a_214_47# | 73.5 | 123.5 | 42.8 | 4L to 16L | 2.65, 2.36, 2.21 | 2.06 | 0.00 of 1.00 | 0.15 | yes | 76.2 to 77.8 |
| 1500.0 | a_214_47# | 82.6 | 132.6 | -26.5 | 4L to 16L | -66.29, -67.44, -68.04 | -68.61 | 0.02 of 1.37 | 0.60 | yes | 60.6 to 60.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 135.4 | 4L to 16L | 4.39, 4.39, 4.59 | 4.59 | 0.20 of 1.00 | 0.20 | yes | 27.4 to 27.6 |
| 23.1 | TE_B | 17.3 | 67.3 | 128.2 | 4L to 16L | 2.96, 2.95, 2.99 | 2.99 | 0.04 of 1.00 | 0.04 | yes | 28.4 |
| 53.1 | TE_B | 39.8 | 89.8 | 126.0 | 4L to 16L | 0.06, 0.02, 0.03 | 0.00 | 0.03 of 1.00 | 0.01 | yes | 33.7 |
| 122.5 | TE_B | 91.9 | 141.9 | 120.9 | 4L to 16L | -5.88, -6.04, -6.09 | -6.17 | 0.03 of 1.00 | 0.05 | yes | 41.2 to 41.6 |
| 282.3 | TE_B | 211.7 | 261.7 | 106.9 | 4L to 16L | -20.44, -21.27, -21.66 | -22.08 | 0.02 of 1.00 | 0.40 | yes | 62.1 to 62.6 |
| 650.7 | TE_B | 488.1 | 538.1 | 71.6 | 4L to 32L | -51.89, -55.55, -57.39, -58.35 | -59.29 | 0.07 of 1.19 | 0.96 | yes | 125.1 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -13.8 | 4L to 64L | -105.73, -123.09, -132.23, -136.91, -139.24 | -141.64 | 0.03 of 2.83 | 2.33 | yes | 266.9 to 267.1 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -68.04, -67.98, -68.15 | -67.99, -67.93, -68.12 | 0.049 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -132.23, -132.36, -132.00 | -132.20, -132.32, -131.96 | 0.039 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 64L | -139.24, -139.33, -138.99 | -139.24, -139.34, -138.99 | 0.006 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 17.58, 17.61, 17.57 | 17.26, 17.32, 17.24 | 0.339 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.39, 4.44, 4.55 | 3.97, 3.96, 4.43 | 0.472 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.ff_100C_1v95.plain: opening the tails 500 ps later moves the fall disable constants by 0.47 ps, over 0.2 ps (slew 10.0 ps, load 762.00 fF; 4.39, 4.44, 4.55 ps against 3.97, 3.96, 4.43 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_2.ff_100C_1v95.plain: opening the tails 500 ps later moves the rise disable constants by 0.34 ps, over 0.2 ps (slew 10.0 ps, load 762.00 fF; 17.58, 17.61, 17.57 ps against 17.26, 17.32, 17.24 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 216, 432, 864 | 135.43, 267.19, 530.29 | 4.54 | 4.59 | -0.05 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 216, 432, 864 | 128.15, 254.09, 505.68 | 2.78 | 2.99 | -0.21 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 216, 432, 864 | 125.98, 252.97, 506.40 | 0.07 | 0.00 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 216, 432, 864 | 120.87, 251.21, 509.96 | -5.60 | -6.17 | 0.57 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 216, 432, 864 | 106.93, 240.87, 506.80 | -23.12 | -22.08 | -1.04 | 1.00 | no |
| cell_fall (1 to Z) | 650.7 | 216, 432, 864 | 71.59, 209.93, 482.70 | -58.93 | -59.29 | 0.36 | 1.19 | yes |
| cell_fall (1 to Z) | 1500.0 | 216, 432, 864 | -13.83, 130.76, 411.28 | -141.11 | -141.64 | 0.53 | 2.83 | yes |
| cell_rise (0 to Z) | 10.0 | 84, 168, 335 | 32.29, 47.44, 77.71 | 17.18 | 17.43 | -0.25 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 84, 168, 335 | 45.70, 70.83, 121.04 | 20.70 | 20.90 | -0.20 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 84, 168, 335 | 56.77, 88.45, 151.69 | 25.32 | 25.44 | -0.12 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 84, 168, 335 | 63.97, 100.24, 172.45 | 28.37 | 28.31 | 0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 84, 168, 335 | 63.31, 102.89, 181.56 | 24.73 | 24.70 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 84, 168, 335 | 42.81, 84.88, 168.45 | 1.88 | 2.06 | -0.18 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 84, 168, 335 | -26.46, 17.77, 105.14 | -68.49 | -68.61 | 0.12 | 1.37 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 282.3 ps give t_held -23.12 ps against the limit over the load -22.08 ps, 1.04 ps apart, over 1.00 ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 19.31 | 19.17 | 0.07 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.75 | 3.79 | 0.02 | yes |
| cell_rise (0 to Z) | 38.1 | no | 23.72 | 23.17 | 0.28 | yes |
| cell_fall (1 to Z) | 38.1 | no | 1.51 | 1.50 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 27.56 | 26.87 | 0.34 | yes |
| cell_fall (1 to Z) | 87.8 | no | -3.15 | -3.08 | 0.03 | yes |
| cell_rise (0 to Z) | 202.4 | no | 27.48 | 26.51 | 0.49 | yes |
| cell_fall (1 to Z) | 202.4 | no | -13.92 | -14.12 | 0.10 | yes |
| cell_rise (0 to Z) | 466.5 | no | 14.70 | 13.38 | 0.66 | yes |
| cell_fall (1 to Z) | 466.5 | no | -40.92 | -40.68 | 0.12 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -31.63 | -33.28 | 0.82 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -100.71 | -100.46 | 0.05 | yes |

## sky130_fd_sc_hd__ebufn_8

L is 558.98 fF. The disable work ran 1077 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 56.8 | 106.8 | 44.0 | 4L to 16L | 30.47, 30.38, 30.63 | 30.58 | 0.29 of 1.00 | 0.24 | yes | 63.9 to 64.2 |
| 23.1 | a_301_47# | 60.6 | 110.6 | 58.0 | 4L to 16L | 34.26, 34.19, 34.18 | 34.14 | 0.02 of 1.00 | 0.02 | yes | 67.2 to 67.5 |
| 53.1 | a_301_47# | 69.8 | 119.8 | 73.4 | 4L to 16L | 42.52, 42.49, 42.47 | 42.46 | 0.01 of 1.00 | 0.02 | yes | 74.9 to 75.1 |
| 122.5 | a_301_47# | 91.0 | 141.0 | 89.3 | 4L to 16L | 54.29, 54.22, 54.18 | 54.14 | 0.00 of 1.08 | 0.04 | yes | 91.0 to 91.8 |
| 282.3 | a_301_47# | 119.2 | 169.2 | 101.6 | 4L to 16L | 63.74, 63.53, 63.42 | 63.31 | 0.00 of 1.27 | 0.11 | yes | 110.1 to 112.0 |
| 650.7 | a_301_47# | 153.2 | 203.2 | 100.5 | 4L to 16L | 61.32, 60.67, 60.35 | 60.03 | 0.01 of 1.20 | 0.31 | yes | 127.7 to 128.3 |
| 1500.0 | a_301_47# | 188.7 | 238.7 | 59.6 | 4L to 32L | 22.30, 20.12, 18.99, 18.43 | 17.85 | 0.05 of 1.00 | 0.56 | yes | 125.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 140.8 | 4L to 16L | 4.33, 4.29, 4.23 | 4.22 | 0.04 of 1.00 | 0.06 | yes | 40.8 to 40.9 |
| 23.1 | TE_B | 17.3 | 67.3 | 133.8 | 4L to 16L | 2.98, 2.94, 2.89 | 2.87 | 0.03 of 1.00 | 0.05 | yes | 42.7 to 42.9 |
| 53.1 | TE_B | 39.8 | 89.8 | 127.9 | 4L to 16L | 0.10, 0.03, -0.03 | -0.07 | 0.02 of 1.00 | 0.06 | yes | 47.9 |
| 122.5 | TE_B | 91.9 | 141.9 | 121.3 | 4L to 16L | -5.70, -5.93, -6.03 | -6.15 | 0.02 of 1.00 | 0.10 | yes | 54.3 to 54.7 |
| 282.3 | TE_B | 211.7 | 261.7 | 106.4 | 4L to 16L | -19.87, -20.98, -21.46 | -22.01 | 0.08 of 1.00 | 0.48 | yes | 77.1 to 77.2 |
| 650.7 | TE_B | 488.1 | 538.1 | 70.3 | 4L to 64L | -49.33, -54.22, -56.71, -57.92, -58.39 | -59.04 | 0.13 of 1.18 | 0.47 | yes | 127.5 to 127.9 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -15.8 | 4L to 128L | -93.85, -116.63, -128.81, -135.12, -138.28, -139.73 | -141.43 | 0.09 of 2.83 | 1.44 | yes | 266.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 18.99, 19.01, 18.92 | 19.04, 19.05, 18.95 | 0.048 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -128.81, -128.93, -128.59 | -128.80, -128.93, -128.57 | 0.019 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 32L | 18.43, 18.44, 18.34 | 18.43, 18.45, 18.37 | 0.038 | yes | yes |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -139.73, -139.79, -139.49 | -139.70, -139.77, -139.46 | 0.026 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 30.47, 30.46, 30.51 | 30.10, 30.09, 30.12 | 0.388 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.33, 4.40, 4.24 | 4.22, 4.27, 4.12 | 0.133 | yes |

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_8.ff_100C_1v95.plain: opening the tails 500 ps later moves the rise disable constants by 0.39 ps, over 0.2 ps (slew 10.0 ps, load 2235.92 fF; 30.47, 30.46, 30.51 ps against 30.10, 30.09, 30.12 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 53, 106, 212 | 140.80, 277.81, 551.57 | 4.31 | 4.22 | 0.09 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 53, 106, 212 | 133.76, 265.22, 527.90 | 2.79 | 2.87 | -0.08 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 53, 106, 212 | 127.88, 256.68, 513.75 | 0.15 | -0.07 | 0.22 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 53, 106, 212 | 121.34, 252.14, 511.73 | -5.45 | -6.15 | 0.70 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 53, 106, 212 | 106.43, 239.85, 504.74 | -23.09 | -22.01 | -1.08 | 1.00 | no |
| cell_fall (1 to Z) | 650.7 | 53, 106, 212 | 70.31, 207.41, 477.62 | -58.82 | -59.04 | 0.22 | 1.18 | yes |
| cell_fall (1 to Z) | 1500.0 | 53, 106, 212 | -15.75, 127.03, 403.77 | -140.89 | -141.43 | 0.54 | 2.83 | yes |
| cell_rise (0 to Z) | 10.0 | 21, 42, 83 | 44.04, 58.34, 86.73 | 30.16 | 30.58 | -0.43 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 21, 42, 83 | 58.05, 82.49, 131.14 | 34.06 | 34.14 | -0.09 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 21, 42, 83 | 73.38, 104.97, 167.85 | 42.39 | 42.46 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 21, 42, 83 | 89.33, 125.42, 197.13 | 54.19 | 54.14 | 0.06 | 1.08 | yes |
| cell_rise (0 to Z) | 282.3 | 21, 42, 83 | 101.57, 140.89, 219.06 | 63.18 | 63.31 | -0.13 | 1.27 | yes |
| cell_rise (0 to Z) | 650.7 | 21, 42, 83 | 100.46, 142.32, 225.33 | 60.02 | 60.03 | -0.01 | 1.20 | yes |
| cell_rise (0 to Z) | 1500.0 | 21, 42, 83 | 59.57, 103.65, 190.49 | 18.13 | 17.85 | 0.28 | 1.00 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 282.3 ps give t_held -23.09 ps against the limit over the load -22.01 ps, 1.08 ps apart, over 1.00 ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 32.09 | 32.36 | 0.14 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.52 | 3.54 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 38.37 | 38.30 | 0.03 | yes |
| cell_fall (1 to Z) | 38.1 | no | 1.40 | 1.40 | 0.00 | yes |
| cell_rise (0 to Z) | 87.8 | no | 49.51 | 48.30 | 0.49 | yes |
| cell_fall (1 to Z) | 87.8 | no | -3.13 | -3.11 | 0.01 | yes |
| cell_rise (0 to Z) | 202.4 | no | 60.36 | 58.72 | 0.54 | yes |
| cell_fall (1 to Z) | 202.4 | no | -13.86 | -14.08 | 0.11 | yes |
| cell_rise (0 to Z) | 466.5 | no | 64.00 | 61.67 | 0.73 | yes |
| cell_fall (1 to Z) | 466.5 | no | -40.73 | -40.53 | 0.10 | yes |
| cell_rise (0 to Z) | 1075.4 | no | 42.20 | 38.94 | 1.55 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -100.58 | -100.24 | 0.07 | yes |

## sky130_fd_sc_hd__einvp_1

L is 118.28 fF. The disable work ran 1077 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 26.5 | 4L to 16L | 1.18, 1.19, 1.18 | 1.18 | 0.01 of 1.00 | 0.00 | yes | 10.4 to 10.5 |
| 23.1 | TE | 17.3 | 67.3 | 24.9 | 4L to 16L | 0.42, 0.42, 0.41 | 0.41 | 0.01 of 1.00 | 0.01 | yes | 12.0 to 12.5 |
| 53.1 | TE | 39.8 | 89.8 | 23.1 | 4L to 16L | -1.13, -1.17, -1.20 | -1.22 | 0.01 of 1.00 | 0.03 | yes | 17.2 to 17.9 |
| 122.5 | TE | 91.9 | 141.9 | 21.1 | 4L to 16L | -4.98, -5.21, -5.34 | -5.45 | 0.01 of 1.00 | 0.12 | yes | 29.4 to 30.3 |
| 282.3 | TE | 211.7 | 261.7 | 12.7 | 4L to 16L | -12.80, -13.93, -14.51 | -15.07 | 0.02 of 1.00 | 0.58 | yes | 59.9 |
| 650.7 | TE | 488.1 | 538.1 | -9.6 | 4L to 64L | -25.01, -30.62, -33.58, -35.11, -35.88 | -36.66 | 0.00 of 1.00 | 0.77 | yes | 129.5 to 130.0 |
| 1500.0 | TE | 1125.0 | 1175.0 | -63.8 | 4L to 256L | -28.91, -55.41, -70.31, -78.23, -82.31, -84.37, -85.41 | -86.44 | 0.02 of 1.73 | 1.03 | yes | 292.2 to 292.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 58.8 | 108.8 | 160.8 | 4L to 16L | 31.80, 31.81, 31.77 | 31.78 | 0.05 of 1.00 | 0.04 | yes | 65.0 to 65.3 |
| 23.1 | a_27_47# | 62.7 | 112.7 | 174.5 | 4L to 16L | 35.90, 35.92, 35.87 | 35.88 | 0.05 of 1.00 | 0.05 | yes | 69.5 to 69.7 |
| 53.1 | a_27_47# | 74.0 | 124.0 | 190.0 | 4L to 16L | 45.59, 45.61, 45.56 | 45.57 | 0.06 of 1.00 | 0.05 | yes | 81.2 |
| 122.5 | a_27_47# | 102.3 | 152.3 | 210.3 | 4L to 16L | 62.67, 62.67, 62.62 | 62.62 | 0.05 of 1.25 | 0.05 | yes | 103.4 |
| 282.3 | a_27_47# | 145.0 | 195.0 | 242.1 | 4L to 16L | 92.05, 92.02, 91.96 | 91.95 | 0.05 of 1.84 | 0.06 | yes | 139.3 |
| 650.7 | a_27_47# | 228.4 | 278.4 | 299.8 | 4L to 16L | 148.45, 148.36, 148.26 | 148.21 | 0.05 of 2.96 | 0.10 | yes | 204.4 to 204.6 |
| 1500.0 | a_27_47# | 422.9 | 472.9 | 413.5 | 4L to 16L | 262.70, 262.28, 262.02 | 261.81 | 0.05 of 5.24 | 0.26 | yes | 333.7 to 333.9 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -70.31, -70.31, -70.32 | -70.30, -70.30, -70.31 | 0.013 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 262.02, 262.04, 262.17 | 262.09, 262.11, 262.21 | 0.077 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 256L | -85.41, -85.40, -85.41 | -85.39, -85.38, -85.39 | 0.021 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 1.18, 1.19, 1.19 | 0.99, 0.99, 0.98 | 0.201 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 31.80, 31.86, 31.75 | 31.59, 31.64, 31.54 | 0.220 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_1.ff_100C_1v95.plain: opening the tails 500 ps later moves the fall disable constants by 0.22 ps, over 0.2 ps (slew 10.0 ps, load 473.13 fF; 31.80, 31.86, 31.75 ps against 31.59, 31.64, 31.54 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvp_1.ff_100C_1v95.plain: opening the tails 500 ps later moves the rise disable constants by 0.20 ps, over 0.2 ps (slew 10.0 ps, load 473.13 fF; 1.18, 1.19, 1.19 ps against 0.99, 0.99, 0.98 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 432, 864, 1728 | 160.77, 290.42, 549.41 | 31.76 | 31.78 | -0.02 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 432, 864, 1728 | 174.51, 313.84, 592.11 | 35.96 | 35.88 | 0.08 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 432, 864, 1728 | 190.00, 334.98, 624.55 | 45.79 | 45.57 | 0.23 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 432, 864, 1728 | 210.31, 358.59, 654.69 | 62.92 | 62.62 | 0.31 | 1.25 | yes |
| cell_fall (1 to Z) | 282.3 | 432, 864, 1728 | 242.10, 393.09, 694.50 | 92.24 | 91.95 | 0.30 | 1.84 | yes |
| cell_fall (1 to Z) | 650.7 | 432, 864, 1728 | 299.79, 453.19, 758.82 | 148.73 | 148.21 | 0.52 | 2.96 | yes |
| cell_fall (1 to Z) | 1500.0 | 432, 864, 1728 | 413.51, 569.24, 878.38 | 262.41 | 261.81 | 0.60 | 5.24 | yes |
| cell_rise (0 to Z) | 10.0 | 169, 338, 676 | 26.51, 52.21, 103.55 | 0.92 | 1.18 | -0.26 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 169, 338, 676 | 24.86, 49.84, 99.67 | 0.15 | 0.41 | -0.26 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 169, 338, 676 | 23.10, 48.70, 99.38 | -1.46 | -1.22 | -0.24 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 169, 338, 676 | 21.14, 49.74, 106.11 | -5.81 | -5.45 | -0.36 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 169, 338, 676 | 12.69, 44.30, 105.64 | -15.15 | -15.07 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 169, 338, 676 | -9.65, 26.07, 93.17 | -36.70 | -36.66 | -0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 169, 338, 676 | -63.83, -21.30, 53.79 | -86.41 | -86.44 | 0.02 | 1.73 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 0.79 | 0.80 | 0.00 | yes |
| cell_fall (1 to Z) | 16.5 | no | 33.63 | 33.83 | 0.10 | yes |
| cell_rise (0 to Z) | 38.1 | no | -0.36 | -0.40 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | 40.13 | 40.72 | 0.30 | yes |
| cell_rise (0 to Z) | 87.8 | no | -3.31 | -3.33 | 0.01 | yes |
| cell_fall (1 to Z) | 87.8 | no | 54.86 | 54.09 | 0.28 | yes |
| cell_rise (0 to Z) | 202.4 | no | -10.31 | -10.26 | 0.03 | yes |
| cell_fall (1 to Z) | 202.4 | no | 78.14 | 77.28 | 0.22 | yes |
| cell_rise (0 to Z) | 466.5 | no | -25.92 | -25.86 | 0.03 | yes |
| cell_fall (1 to Z) | 466.5 | no | 121.06 | 120.08 | 0.16 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -61.54 | -61.55 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 206.68 | 205.01 | 0.16 | yes |

## sky130_fd_sc_hd__einvp_8

L is 592.58 fF. The disable work ran 1110 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

6 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 36.0 | 4L to 16L | 1.13, 1.13, 1.12 | 1.12 | 0.01 of 1.00 | 0.01 | yes | 20.8 to 20.9 |
| 23.1 | TE | 17.3 | 67.3 | 34.3 | 4L to 16L | 0.37, 0.36, 0.32 | 0.31 | 0.04 of 1.00 | 0.05 | yes | 24.3 |
| 53.1 | TE | 39.8 | 89.8 | 31.8 | 4L to 16L | -1.12, -1.19, -1.25 | -1.28 | 0.02 of 1.00 | 0.05 | yes | 29.5 to 29.9 |
| 122.5 | TE | 91.9 | 141.9 | 27.0 | 4L to 16L | -4.75, -5.12, -5.32 | -5.51 | 0.01 of 1.00 | 0.20 | yes | 45.7 to 46.6 |
| 282.3 | TE | 211.7 | 261.7 | 17.1 | 4L to 16L | -11.49, -13.26, -14.18 | -15.06 | 0.04 of 1.00 | 0.92 | yes | 85.7 to 86.1 |
| 650.7 | TE | 488.1 | 538.1 | -6.1 | 4L to 128L | -18.75, -27.19, -31.77, -34.17, -35.37, -36.12 | -36.67 | 0.07 of 1.00 | 0.75 | yes | 177.9 to 178.2 |
| 1500.0 | TE | 1125.0 | 1175.0 | -61.7 | 4L to 256L | -1.92, -39.09, -61.26, -73.45, -79.84, -83.09, -84.96 | -86.40 | 0.11 of 1.73 | 1.87 | the last doubling of the load moves the constant 1.87 ps, over 1.73 ps; not converged by 256L (151700.2 fF) | 381.6 to 381.7 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 157.4 | 207.4 | 191.9 | 4L to 16L | 77.45, 77.40, 77.40 | 77.37 | 0.04 of 1.55 | 0.01 | yes | 112.7 to 113.3 |
| 23.1 | a_27_47# | 160.7 | 210.7 | 205.2 | 4L to 16L | 80.90, 80.83, 80.84 | 80.80 | 0.04 of 1.62 | 0.01 | yes | 115.8 to 116.8 |
| 53.1 | a_27_47# | 169.2 | 219.2 | 220.0 | 4L to 16L | 89.32, 89.25, 89.25 | 89.22 | 0.04 of 1.78 | 0.00 | yes | 124.0 to 126.3 |
| 122.5 | a_27_47# | 191.5 | 241.5 | 244.4 | 4L to 16L | 109.40, 109.30, 109.29 | 109.24 | 0.04 of 2.18 | 0.01 | yes | 146.7 to 149.3 |
| 282.3 | a_27_47# | 247.4 | 297.4 | 284.8 | 4L to 16L | 147.59, 147.34, 147.26 | 147.13 | 0.05 of 2.94 | 0.08 | yes | 191.2 to 193.8 |
| 650.7 | a_27_47# | 348.6 | 398.6 | 344.7 | 4L to 16L | 206.19, 205.57, 205.29 | 204.99 | 0.03 of 4.10 | 0.28 | yes | 263.3 to 266.9 |
| 1500.0 | a_27_47# | 519.6 | 569.6 | 443.9 | 4L to 16L | 305.85, 304.18, 303.32 | 302.49 | 0.02 of 6.05 | 0.85 | yes | 397.2 to 401.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -61.26, -61.25, -61.26 | -61.25, -61.24, -61.25 | 0.014 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 303.32, 303.91, 303.01 | 303.37, 303.96, 303.04 | 0.052 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 256L | -84.96, -84.94, -84.96 | -84.95, -84.94, -84.95 | 0.009 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 1.13, 1.14, 1.13 | 1.05, 1.11, 0.83 | 0.304 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 77.45, 77.34, 77.49 | 77.18, 77.03, 77.23 | 0.301 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_8.ff_100C_1v95.plain: opening the tails 500 ps later moves the fall disable constants by 0.30 ps, over 0.2 ps (slew 10.0 ps, load 2370.32 fF; 77.45, 77.34, 77.49 ps against 77.18, 77.03, 77.23 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvp_8.ff_100C_1v95.plain: opening the tails 500 ps later moves the rise disable constants by 0.30 ps, over 0.2 ps (slew 10.0 ps, load 2370.32 fF; 1.13, 1.14, 1.13 ps against 1.05, 1.11, 0.83 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 53, 106, 212 | 191.92, 308.44, 540.43 | 77.51 | 77.37 | 0.13 | 1.55 | yes |
| cell_fall (1 to Z) | 23.1 | 53, 106, 212 | 205.17, 331.51, 583.11 | 81.00 | 80.80 | 0.20 | 1.62 | yes |
| cell_fall (1 to Z) | 53.1 | 53, 106, 212 | 219.99, 352.75, 617.11 | 89.53 | 89.22 | 0.32 | 1.78 | yes |
| cell_fall (1 to Z) | 122.5 | 53, 106, 212 | 244.39, 381.81, 654.95 | 110.36 | 109.24 | 1.11 | 2.18 | yes |
| cell_fall (1 to Z) | 282.3 | 53, 106, 212 | 284.83, 425.86, 705.91 | 147.80 | 147.13 | 0.67 | 2.94 | yes |
| cell_fall (1 to Z) | 650.7 | 53, 106, 212 | 344.67, 488.32, 773.82 | 204.65 | 204.99 | -0.34 | 4.10 | yes |
| cell_fall (1 to Z) | 1500.0 | 53, 106, 212 | 443.88, 589.67, 879.59 | 301.41 | 302.49 | -1.08 | 6.05 | yes |
| cell_rise (0 to Z) | 10.0 | 21, 42, 83 | 35.98, 71.02, 141.02 | 1.07 | 1.12 | -0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 21, 42, 83 | 34.32, 68.64, 137.05 | 0.45 | 0.31 | 0.14 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 21, 42, 83 | 31.83, 66.02, 133.87 | -1.27 | -1.28 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 21, 42, 83 | 26.95, 61.25, 129.01 | -5.67 | -5.51 | -0.16 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 21, 42, 83 | 17.11, 53.01, 122.90 | -14.96 | -15.06 | 0.10 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 21, 42, 83 | -6.11, 32.98, 106.75 | -36.38 | -36.67 | 0.29 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 21, 42, 83 | -61.68, -17.30, 61.33 | -85.79 | -86.40 | n/a | 1.73 | no |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 0.71 | 0.71 | 0.00 | yes |
| cell_fall (1 to Z) | 16.5 | no | 79.06 | 79.09 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | -0.42 | -0.49 | 0.03 | yes |
| cell_fall (1 to Z) | 38.1 | no | 84.93 | 85.01 | 0.02 | yes |
| cell_rise (0 to Z) | 87.8 | no | -3.39 | -3.40 | 0.01 | yes |
| cell_fall (1 to Z) | 87.8 | no | 99.26 | 99.23 | 0.01 | yes |
| cell_rise (0 to Z) | 202.4 | no | -10.34 | -10.29 | 0.03 | yes |
| cell_fall (1 to Z) | 202.4 | no | 130.02 | 128.19 | 0.28 | yes |
| cell_rise (0 to Z) | 466.5 | no | -25.87 | -25.86 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | no | 178.71 | 176.06 | 0.30 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -61.87 | n/a | n/a | the last doubling of the load moves the constant 1.93 ps, over 1.24 ps; not converged by 256L (151700.2 fF) |
| cell_fall (1 to Z) | 1075.4 | no | 256.85 | 253.74 | 0.24 | yes |

## sky130_fd_sc_hd__einvn_4

L is 357.51 fF. The disable work ran 1033 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 33.9 | 83.9 | 31.9 | 4L to 16L | 19.86, 19.83, 19.83 | 19.81 | 0.02 of 1.00 | 0.00 | yes | 41.3 to 41.6 |
| 23.1 | a_27_47# | 37.7 | 87.7 | 46.9 | 4L to 16L | 23.60, 23.57, 23.61 | 23.59 | 0.05 of 1.00 | 0.04 | yes | 45.2 to 45.3 |
| 53.1 | a_27_47# | 47.2 | 97.2 | 60.6 | 4L to 16L | 29.86, 29.86, 29.86 | 29.86 | 0.00 of 1.00 | 0.00 | yes | 53.2 |
| 122.5 | a_27_47# | 61.8 | 111.8 | 70.8 | 4L to 16L | 35.55, 35.53, 35.52 | 35.51 | 0.00 of 1.00 | 0.01 | yes | 63.7 to 64.2 |
| 282.3 | a_27_47# | 79.2 | 129.2 | 74.6 | 4L to 16L | 36.42, 36.33, 36.28 | 36.24 | 0.00 of 1.00 | 0.05 | yes | 73.0 to 75.5 |
| 650.7 | a_27_47# | 98.4 | 148.4 | 61.3 | 4L to 16L | 21.47, 21.13, 20.95 | 20.78 | 0.01 of 1.00 | 0.18 | yes | 76.6 to 77.0 |
| 1500.0 | a_27_47# | 122.2 | 172.2 | 3.9 | 4L to 16L | -35.33, -36.65, -37.31 | -37.97 | 0.00 of 1.00 | 0.66 | yes | 53.1 to 54.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 137.7 | 4L to 16L | 4.42, 4.39, 4.41 | 4.39 | 0.03 of 1.00 | 0.02 | yes | 28.4 to 28.7 |
| 23.1 | TE_B | 17.3 | 67.3 | 129.2 | 4L to 16L | 2.99, 2.97, 2.97 | 2.96 | 0.02 of 1.00 | 0.00 | yes | 30.4 |
| 53.1 | TE_B | 39.8 | 89.8 | 125.6 | 4L to 16L | 0.04, -0.01, -0.02 | -0.05 | 0.01 of 1.00 | 0.01 | yes | 34.5 to 34.8 |
| 122.5 | TE_B | 91.9 | 141.9 | 120.3 | 4L to 16L | -5.85, -6.03, -6.10 | -6.19 | 0.02 of 1.00 | 0.07 | yes | 41.9 to 42.6 |
| 282.3 | TE_B | 211.7 | 261.7 | 106.2 | 4L to 16L | -20.37, -21.26, -21.67 | -22.11 | 0.03 of 1.00 | 0.41 | yes | 63.4 to 66.2 |
| 650.7 | TE_B | 488.1 | 538.1 | 70.7 | 4L to 32L | -51.44, -55.33, -57.29, -58.27 | -59.25 | 0.02 of 1.19 | 0.98 | yes | 120.5 to 125.9 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -14.8 | 4L to 64L | -103.56, -121.92, -131.59, -136.58, -139.04 | -141.59 | 0.03 of 2.83 | 2.47 | yes | 252.9 to 264.2 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -37.31, -37.27, -37.41 | -37.32, -37.27, -37.43 | 0.019 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -131.59, -131.71, -131.35 | -131.57, -131.70, -131.34 | 0.015 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 64L | -139.04, -139.12, -138.80 | -139.04, -139.13, -138.78 | 0.014 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 19.86, 19.88, 19.86 | 19.54, 19.58, 19.52 | 0.346 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.42, 4.47, 4.36 | 4.14, 4.10, 4.08 | 0.377 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvn_4.ff_100C_1v95.plain: opening the tails 500 ps later moves the fall disable constants by 0.38 ps, over 0.2 ps (slew 10.0 ps, load 1430.06 fF; 4.42, 4.47, 4.36 ps against 4.14, 4.10, 4.08 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvn_4.ff_100C_1v95.plain: opening the tails 500 ps later moves the rise disable constants by 0.35 ps, over 0.2 ps (slew 10.0 ps, load 1430.06 fF; 19.86, 19.88, 19.86 ps against 19.54, 19.58, 19.52 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 107, 214, 428 | 137.71, 271.75, 539.48 | 4.40 | 4.39 | 0.00 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 107, 214, 428 | 129.23, 256.28, 509.98 | 2.96 | 2.96 | -0.00 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 107, 214, 428 | 125.62, 252.26, 505.02 | 0.04 | -0.05 | 0.08 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 107, 214, 428 | 120.33, 250.16, 507.84 | -5.54 | -6.19 | 0.65 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 107, 214, 428 | 106.18, 239.38, 503.85 | -23.13 | -22.11 | -1.02 | 1.00 | no |
| cell_fall (1 to Z) | 650.7 | 107, 214, 428 | 70.73, 208.27, 479.39 | -58.91 | -59.25 | 0.35 | 1.19 | yes |
| cell_fall (1 to Z) | 1500.0 | 107, 214, 428 | -14.78, 128.96, 407.71 | -141.04 | -141.59 | 0.54 | 2.83 | yes |
| cell_rise (0 to Z) | 10.0 | 42, 83, 167 | 31.93, 44.45, 69.38 | 19.64 | 19.81 | -0.17 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 42, 83, 167 | 46.94, 70.67, 118.04 | 23.37 | 23.59 | -0.22 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 42, 83, 167 | 60.61, 91.77, 153.96 | 29.72 | 29.86 | -0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 42, 83, 167 | 70.79, 106.81, 178.46 | 35.54 | 35.51 | 0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 42, 83, 167 | 74.59, 113.95, 192.21 | 36.17 | 36.24 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 42, 83, 167 | 61.30, 103.18, 186.34 | 20.62 | 20.78 | -0.16 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 42, 83, 167 | 3.86, 47.93, 134.90 | -37.86 | -37.97 | 0.12 | 1.00 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 282.3 ps give t_held -23.13 ps against the limit over the load -22.11 ps, 1.02 ps apart, over 1.00 ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 21.63 | 21.70 | 0.03 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.65 | 3.68 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 27.29 | 26.72 | 0.29 | yes |
| cell_fall (1 to Z) | 38.1 | no | 1.44 | 1.46 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 33.52 | 32.68 | 0.42 | yes |
| cell_fall (1 to Z) | 87.8 | no | -3.18 | -3.12 | 0.03 | yes |
| cell_rise (0 to Z) | 202.4 | no | 37.02 | 35.87 | 0.58 | yes |
| cell_fall (1 to Z) | 202.4 | no | -13.94 | -14.15 | 0.10 | yes |
| cell_rise (0 to Z) | 466.5 | no | 30.10 | 28.51 | 0.79 | yes |
| cell_fall (1 to Z) | 466.5 | no | -40.88 | -40.68 | 0.09 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -6.55 | -8.60 | 1.02 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -100.64 | -100.42 | 0.04 | yes |
