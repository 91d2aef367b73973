# Disable arcs at ff_100C_1v95, plain netlist

Written by `unfloat-audit report --corner ff_100C_1v95 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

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

L is 118.54 fF. The disable work ran 1033 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-07 with the largest step tau/400 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 19.6 | 69.6 | 27.9 | 4L to 16L | 13.44, 13.44, 13.44 | 13.44 | 0.00 of 1.00 | 0.00 | yes | 30.1 |
| 23.1 | a_193_369# | 23.3 | 73.3 | 40.7 | 4L to 16L | 16.17, 16.18, 16.17 | 16.17 | 0.01 of 1.00 | 0.00 | yes | 33.4 to 33.9 |
| 53.1 | a_193_369# | 29.9 | 79.9 | 49.8 | 4L to 16L | 18.32, 18.32, 18.32 | 18.32 | 0.00 of 1.00 | 0.00 | yes | 40.0 to 40.9 |
| 122.5 | a_193_369# | 36.4 | 86.4 | 54.0 | 4L to 16L | 17.97, 17.97, 17.96 | 17.96 | 0.01 of 1.00 | 0.01 | yes | 46.4 to 47.6 |
| 282.3 | a_193_369# | 43.0 | 93.0 | 49.0 | 4L to 16L | 10.00, 9.97, 9.94 | 9.92 | 0.01 of 1.00 | 0.02 | yes | 50.8 to 52.9 |
| 650.7 | a_193_369# | 47.8 | 97.8 | 22.5 | 4L to 16L | -18.34, -18.52, -18.61 | -18.70 | 0.00 of 1.00 | 0.09 | yes | 45.7 to 47.9 |
| 1500.0 | a_193_369# | 70.5 | 120.5 | -54.0 | 4L to 16L | -95.12, -95.94, -96.31 | -96.72 | 0.05 of 1.93 | 0.36 | yes | 14.4 to 19.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 136.6 | 4L to 16L | 4.59, 4.55, 4.56 | 4.54 | 0.02 of 1.00 | 0.00 | yes | 21.2 |
| 23.1 | TE_B | 17.3 | 67.3 | 131.8 | 4L to 16L | 3.20, 3.16, 3.16 | 3.14 | 0.02 of 1.00 | 0.00 | yes | 20.7 to 20.8 |
| 53.1 | TE_B | 39.8 | 89.8 | 130.8 | 4L to 16L | 0.32, 0.26, 0.24 | 0.21 | 0.01 of 1.00 | 0.02 | yes | 25.9 to 26.0 |
| 122.5 | TE_B | 91.9 | 141.9 | 126.8 | 4L to 16L | -5.54, -5.69, -5.76 | -5.83 | 0.01 of 1.00 | 0.06 | yes | 34.1 to 34.6 |
| 282.3 | TE_B | 211.7 | 261.7 | 113.9 | 4L to 16L | -19.78, -20.48, -20.83 | -21.18 | 0.00 of 1.00 | 0.35 | yes | 56.4 to 56.5 |
| 650.7 | TE_B | 488.1 | 538.1 | 80.0 | 4L to 32L | -51.44, -54.51, -56.05, -56.83 | -57.62 | 0.03 of 1.15 | 0.78 | yes | 126.4 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -2.9 | 4L to 64L | -108.52, -123.00, -130.52, -134.37, -136.30 | -138.25 | 0.01 of 2.76 | 1.92 | yes | 265.9 to 266.1 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -96.31, -96.28, -96.40 | -96.30, -96.21, -96.40 | 0.069 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -130.72, -130.91, -130.45 | -130.52, -130.65, -130.36 | 0.258 | no | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 1500.0 | 16L | -130.52, -130.65, -130.36 | -130.51, -130.64, -130.34 | 0.018 | yes | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 1500.0 | 64L | -136.30, -136.40, -136.10 | -136.27, -136.37, -136.08 | 0.030 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 13.44, 13.45, 13.44 | 13.12, 13.13, 13.11 | 0.327 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.59, 4.67, 4.50 | 4.29, 4.36, 4.22 | 0.302 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_1.ff_100C_1v95.plain: opening the tails 500 ps later moves the fall disable constants by 0.30 ps, over 0.2 ps (slew 10.0 ps, load 474.15 fF; 4.59, 4.67, 4.50 ps against 4.29, 4.36, 4.22 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_1.ff_100C_1v95.plain: opening the tails 500 ps later moves the rise disable constants by 0.33 ps, over 0.2 ps (slew 10.0 ps, load 474.15 fF; 13.44, 13.45, 13.44 ps against 13.12, 13.13, 13.11 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 433, 866, 1732 | 136.60, 269.47, 534.85 | 4.45 | 4.54 | -0.09 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 433, 866, 1732 | 131.85, 261.37, 520.02 | 3.11 | 3.14 | -0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 433, 866, 1732 | 130.81, 262.39, 525.02 | 0.29 | 0.21 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 433, 866, 1732 | 126.76, 262.48, 532.05 | -5.20 | -5.83 | 0.64 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 433, 866, 1732 | 113.86, 253.94, 532.07 | -22.17 | -21.18 | -0.99 | 1.00 | yes |
| cell_fall (1 to Z) | 650.7 | 433, 866, 1732 | 80.02, 225.06, 511.31 | -57.38 | -57.62 | 0.24 | 1.15 | yes |
| cell_fall (1 to Z) | 1500.0 | 433, 866, 1732 | -2.88, 148.74, 443.54 | -137.63 | -138.25 | 0.62 | 2.76 | yes |
| cell_rise (0 to Z) | 10.0 | 169, 338, 676 | 27.89, 42.73, 72.41 | 13.05 | 13.44 | -0.39 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 169, 338, 676 | 40.68, 65.54, 115.22 | 15.90 | 16.17 | -0.27 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 169, 338, 676 | 49.76, 81.50, 144.90 | 18.17 | 18.32 | -0.15 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 169, 338, 676 | 54.04, 90.52, 163.29 | 17.94 | 17.96 | -0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 169, 338, 676 | 48.97, 88.92, 168.31 | 10.03 | 9.92 | 0.11 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 169, 338, 676 | 22.53, 65.04, 149.52 | -18.88 | -18.70 | -0.19 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 169, 338, 676 | -54.02, -9.29, 79.14 | -96.68 | -96.72 | 0.04 | 1.93 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 15.04 | 14.81 | 0.12 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.80 | 3.84 | 0.02 | yes |
| cell_rise (0 to Z) | 38.1 | no | 17.63 | 17.25 | 0.19 | yes |
| cell_fall (1 to Z) | 38.1 | no | 1.66 | 1.68 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 18.62 | 18.14 | 0.24 | yes |
| cell_fall (1 to Z) | 87.8 | no | -2.95 | -2.81 | 0.07 | yes |
| cell_rise (0 to Z) | 202.4 | no | 14.64 | 13.94 | 0.35 | yes |
| cell_fall (1 to Z) | 202.4 | no | -13.26 | -13.51 | 0.13 | yes |
| cell_rise (0 to Z) | 466.5 | no | -3.49 | -4.39 | 0.45 | yes |
| cell_fall (1 to Z) | 466.5 | no | -39.58 | -39.40 | 0.09 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -56.73 | -57.71 | 0.35 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -98.21 | -97.93 | 0.06 | yes |

## sky130_fd_sc_hd__ebufn_2

L is 190.50 fF. The disable work ran 1033 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 28.6 | 78.6 | 33.5 | 4L to 16L | 17.58, 17.50, 17.47 | 17.43 | 0.01 of 1.00 | 0.03 | yes | 39.7 to 39.8 |
| 23.1 | a_214_47# | 32.3 | 82.3 | 46.6 | 4L to 16L | 20.93, 20.93, 20.89 | 20.88 | 0.04 of 1.00 | 0.04 | yes | 43.7 |
| 53.1 | a_214_47# | 41.2 | 91.2 | 57.5 | 4L to 16L | 25.44, 25.43, 25.43 | 25.43 | 0.00 of 1.00 | 0.00 | yes | 52.2 |
| 122.5 | a_214_47# | 51.7 | 101.7 | 64.6 | 4L to 16L | 28.35, 28.33, 28.32 | 28.31 | 0.00 of 1.00 | 0.01 | yes | 62.8 |
| 282.3 | a_214_47# | 63.5 | 113.5 | 63.9 | 4L to 16L | 24.86, 24.78, 24.74 | 24.70 | 0.00 of 1.00 | 0.04 | yes | 72.4 to 72.8 |
| 650.7 | a_214_47# | 73.5 | 123.5 | 43.3 | 4L to 16L | 2.65, 2.36, 2.21 | 2.06 | 0.00 of 1.00 | 0.15 | yes | 76.2 to 77.8 |
| 1500.0 | a_214_47# | 82.6 | 132.6 | -26.0 | 4L to 16L | -66.29, -67.44, -68.03 | -68.61 | 0.02 of 1.37 | 0.59 | yes | 60.6 to 60.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 136.0 | 4L to 16L | 4.44, 4.48, 4.31 | 4.33 | 0.18 of 1.00 | 0.16 | yes | 27.4 to 27.6 |
| 23.1 | TE_B | 17.3 | 67.3 | 128.7 | 4L to 16L | 3.17, 3.04, 3.10 | 3.04 | 0.12 of 1.00 | 0.06 | yes | 28.4 |
| 53.1 | TE_B | 39.8 | 89.8 | 126.5 | 4L to 16L | 0.10, 0.05, 0.05 | 0.02 | 0.02 of 1.00 | 0.00 | yes | 33.7 |
| 122.5 | TE_B | 91.9 | 141.9 | 121.4 | 4L to 16L | -5.82, -5.99, -6.05 | -6.13 | 0.02 of 1.00 | 0.06 | yes | 41.2 to 41.6 |
| 282.3 | TE_B | 211.7 | 261.7 | 107.5 | 4L to 16L | -20.32, -21.15, -21.56 | -21.97 | 0.01 of 1.00 | 0.40 | yes | 62.1 to 62.6 |
| 650.7 | TE_B | 488.1 | 538.1 | 72.3 | 4L to 32L | -51.67, -55.33, -57.17, -58.09 | -59.02 | 0.02 of 1.18 | 0.92 | yes | 125.1 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -12.9 | 4L to 64L | -105.36, -122.67, -131.76, -136.43, -138.79 | -141.16 | 0.01 of 2.82 | 2.36 | yes | 266.9 to 267.1 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -68.03, -68.00, -68.14 | -67.98, -67.93, -68.10 | 0.070 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -131.76, -131.88, -131.57 | -131.73, -131.85, -131.51 | 0.061 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 64L | -138.79, -138.87, -138.57 | -138.75, -138.83, -138.51 | 0.054 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 17.58, 17.61, 17.58 | 17.27, 17.32, 17.28 | 0.307 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.44, 4.53, 4.43 | 4.38, 4.55, 4.09 | 0.332 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.ff_100C_1v95.plain: opening the tails 500 ps later moves the fall disable constants by 0.33 ps, over 0.2 ps (slew 10.0 ps, load 762.00 fF; 4.44, 4.53, 4.43 ps against 4.38, 4.55, 4.09 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_2.ff_100C_1v95.plain: opening the tails 500 ps later moves the rise disable constants by 0.31 ps, over 0.2 ps (slew 10.0 ps, load 762.00 fF; 17.58, 17.61, 17.58 ps against 17.27, 17.32, 17.28 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 217, 434, 868 | 135.98, 268.30, 532.51 | 4.53 | 4.33 | 0.20 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 217, 434, 868 | 128.66, 255.11, 507.67 | 2.92 | 3.04 | -0.13 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 217, 434, 868 | 126.48, 253.94, 508.32 | 0.10 | 0.02 | 0.08 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 217, 434, 868 | 121.39, 252.21, 511.90 | -5.55 | -6.13 | 0.59 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 217, 434, 868 | 107.51, 241.94, 508.83 | -23.01 | -21.97 | -1.03 | 1.00 | no |
| cell_fall (1 to Z) | 650.7 | 217, 434, 868 | 72.28, 211.13, 484.89 | -58.71 | -59.02 | 0.31 | 1.18 | yes |
| cell_fall (1 to Z) | 1500.0 | 217, 434, 868 | -12.87, 132.25, 413.79 | -140.61 | -141.16 | 0.55 | 2.82 | yes |
| cell_rise (0 to Z) | 10.0 | 84, 168, 335 | 33.53, 49.92, 82.63 | 17.25 | 17.43 | -0.19 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 84, 168, 335 | 46.64, 72.70, 124.77 | 20.71 | 20.88 | -0.18 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 84, 168, 335 | 57.53, 89.96, 154.70 | 25.32 | 25.43 | -0.10 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 84, 168, 335 | 64.63, 101.54, 175.05 | 28.37 | 28.31 | 0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 84, 168, 335 | 63.89, 104.06, 183.89 | 24.73 | 24.70 | 0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 84, 168, 335 | 43.34, 85.94, 170.57 | 1.88 | 2.06 | -0.19 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 84, 168, 335 | -25.98, 18.74, 107.07 | -68.49 | -68.61 | 0.12 | 1.37 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 282.3 ps give t_held -23.01 ps against the limit over the load -21.97 ps, 1.03 ps apart, over 1.00 ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 19.31 | 19.16 | 0.07 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.75 | 3.69 | 0.03 | yes |
| cell_rise (0 to Z) | 38.1 | no | 23.72 | 23.16 | 0.28 | yes |
| cell_fall (1 to Z) | 38.1 | no | 1.52 | 1.53 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 27.55 | 26.87 | 0.34 | yes |
| cell_fall (1 to Z) | 87.8 | no | -3.13 | -3.06 | 0.04 | yes |
| cell_rise (0 to Z) | 202.4 | no | 27.48 | 26.50 | 0.49 | yes |
| cell_fall (1 to Z) | 202.4 | no | -13.85 | -14.05 | 0.10 | yes |
| cell_rise (0 to Z) | 466.5 | no | 14.69 | 13.38 | 0.66 | yes |
| cell_fall (1 to Z) | 466.5 | no | -40.71 | -40.49 | 0.11 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -31.64 | -33.27 | 0.82 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -100.34 | -100.09 | 0.05 | yes |

## sky130_fd_sc_hd__ebufn_8

L is 558.98 fF. The disable work ran 1077 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 56.8 | 106.8 | 45.3 | 4L to 16L | 30.46, 30.39, 30.61 | 30.57 | 0.26 of 1.00 | 0.22 | yes | 63.9 to 64.2 |
| 23.1 | a_301_47# | 60.7 | 110.7 | 59.0 | 4L to 16L | 34.26, 34.19, 34.18 | 34.14 | 0.02 of 1.00 | 0.02 | yes | 67.2 to 67.5 |
| 53.1 | a_301_47# | 69.8 | 119.8 | 74.1 | 4L to 16L | 42.52, 42.49, 42.47 | 42.46 | 0.01 of 1.00 | 0.02 | yes | 74.9 to 75.1 |
| 122.5 | a_301_47# | 91.0 | 141.0 | 90.0 | 4L to 16L | 54.29, 54.21, 54.17 | 54.13 | 0.00 of 1.08 | 0.04 | yes | 91.0 to 91.8 |
| 282.3 | a_301_47# | 119.1 | 169.1 | 102.1 | 4L to 16L | 63.68, 63.46, 63.35 | 63.24 | 0.00 of 1.26 | 0.11 | yes | 110.1 to 112.0 |
| 650.7 | a_301_47# | 152.5 | 202.5 | 100.7 | 4L to 16L | 61.08, 60.43, 60.12 | 59.80 | 0.01 of 1.20 | 0.31 | yes | 127.7 to 128.3 |
| 1500.0 | a_301_47# | 186.3 | 236.3 | 59.5 | 4L to 32L | 21.69, 19.52, 18.40, 17.82 | 17.23 | 0.08 of 1.00 | 0.58 | yes | 125.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 141.0 | 4L to 16L | 4.30, 4.29, 4.23 | 4.23 | 0.05 of 1.00 | 0.06 | yes | 40.8 to 40.9 |
| 23.1 | TE_B | 17.3 | 67.3 | 133.9 | 4L to 16L | 2.96, 2.97, 2.90 | 2.90 | 0.07 of 1.00 | 0.07 | yes | 42.7 to 42.9 |
| 53.1 | TE_B | 39.8 | 89.8 | 128.0 | 4L to 16L | 0.11, 0.06, -0.01 | -0.03 | 0.04 of 1.00 | 0.06 | yes | 47.9 |
| 122.5 | TE_B | 91.9 | 141.9 | 121.5 | 4L to 16L | -5.67, -5.89, -5.98 | -6.09 | 0.01 of 1.00 | 0.10 | yes | 54.3 to 54.7 |
| 282.3 | TE_B | 211.7 | 261.7 | 106.6 | 4L to 16L | -19.79, -20.88, -21.35 | -21.90 | 0.07 of 1.00 | 0.47 | yes | 77.1 to 77.2 |
| 650.7 | TE_B | 488.1 | 538.1 | 70.6 | 4L to 64L | -49.16, -54.02, -56.50, -57.71, -58.16 | -58.82 | 0.14 of 1.18 | 0.45 | yes | 127.5 to 127.9 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -15.2 | 4L to 128L | -93.47, -116.20, -128.35, -134.64, -137.80, -139.25 | -140.94 | 0.09 of 2.82 | 1.45 | yes | 266.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 18.40, 18.42, 18.30 | 18.45, 18.45, 18.38 | 0.081 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -128.35, -128.48, -128.12 | -128.35, -128.48, -128.11 | 0.008 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 32L | 17.82, 17.83, 17.73 | 17.85, 17.86, 17.79 | 0.065 | yes | yes |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -139.25, -139.33, -138.98 | -139.22, -139.29, -138.98 | 0.038 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 30.46, 30.45, 30.49 | 30.10, 30.07, 30.12 | 0.376 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.30, 4.37, 4.27 | 4.19, 4.24, 4.15 | 0.133 | yes |

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_8.ff_100C_1v95.plain: opening the tails 500 ps later moves the rise disable constants by 0.38 ps, over 0.2 ps (slew 10.0 ps, load 2235.92 fF; 30.46, 30.45, 30.49 ps against 30.10, 30.07, 30.12 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 53, 106, 212 | 141.01, 278.23, 552.40 | 4.32 | 4.23 | 0.09 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 53, 106, 212 | 133.94, 265.63, 528.56 | 3.16 | 2.90 | 0.26 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 53, 106, 212 | 128.04, 256.97, 514.31 | 0.15 | -0.03 | 0.18 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 53, 106, 212 | 121.51, 252.43, 512.26 | -5.40 | -6.09 | 0.69 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 53, 106, 212 | 106.63, 240.18, 505.30 | -22.98 | -21.90 | -1.08 | 1.00 | no |
| cell_fall (1 to Z) | 650.7 | 53, 106, 212 | 70.60, 207.81, 478.24 | -58.60 | -58.82 | 0.22 | 1.18 | yes |
| cell_fall (1 to Z) | 1500.0 | 53, 106, 212 | -15.25, 127.66, 404.58 | -140.39 | -140.94 | 0.55 | 2.82 | yes |
| cell_rise (0 to Z) | 10.0 | 21, 42, 83 | 45.30, 60.84, 91.71 | 30.18 | 30.57 | -0.39 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 21, 42, 83 | 59.01, 84.38, 134.90 | 34.10 | 34.14 | -0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 21, 42, 83 | 74.14, 106.47, 170.84 | 42.40 | 42.46 | -0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 21, 42, 83 | 89.97, 126.71, 199.70 | 54.20 | 54.13 | 0.07 | 1.08 | yes |
| cell_rise (0 to Z) | 282.3 | 21, 42, 83 | 102.08, 141.98, 221.31 | 63.11 | 63.24 | -0.13 | 1.26 | yes |
| cell_rise (0 to Z) | 650.7 | 21, 42, 83 | 100.75, 143.13, 227.20 | 59.78 | 59.80 | -0.02 | 1.20 | yes |
| cell_rise (0 to Z) | 1500.0 | 21, 42, 83 | 59.47, 104.03, 191.82 | 17.54 | 17.23 | 0.31 | 1.00 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 282.3 ps give t_held -22.98 ps against the limit over the load -21.90 ps, 1.08 ps apart, over 1.00 ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 32.16 | 32.36 | 0.10 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.54 | 3.57 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 38.39 | 38.30 | 0.04 | yes |
| cell_fall (1 to Z) | 38.1 | no | 1.43 | 1.44 | 0.00 | yes |
| cell_rise (0 to Z) | 87.8 | no | 49.51 | 48.29 | 0.49 | yes |
| cell_fall (1 to Z) | 87.8 | no | -3.09 | -3.06 | 0.01 | yes |
| cell_rise (0 to Z) | 202.4 | no | 60.33 | 58.69 | 0.54 | yes |
| cell_fall (1 to Z) | 202.4 | no | -13.78 | -14.00 | 0.11 | yes |
| cell_rise (0 to Z) | 466.5 | no | 63.84 | 61.52 | 0.73 | yes |
| cell_fall (1 to Z) | 466.5 | no | -40.57 | -40.36 | 0.10 | yes |
| cell_rise (0 to Z) | 1075.4 | no | 41.77 | 38.51 | 1.56 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -100.23 | -99.88 | 0.07 | yes |

## sky130_fd_sc_hd__einvp_1

L is 118.28 fF. The disable work ran 1077 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 27.3 | 4L to 16L | 1.18, 1.18, 1.18 | 1.18 | 0.01 of 1.00 | 0.00 | yes | 10.4 to 10.5 |
| 23.1 | TE | 17.3 | 67.3 | 25.7 | 4L to 16L | 0.42, 0.42, 0.41 | 0.41 | 0.01 of 1.00 | 0.01 | yes | 12.0 to 12.5 |
| 53.1 | TE | 39.8 | 89.8 | 23.9 | 4L to 16L | -1.13, -1.17, -1.20 | -1.22 | 0.01 of 1.00 | 0.03 | yes | 17.2 to 17.9 |
| 122.5 | TE | 91.9 | 141.9 | 21.9 | 4L to 16L | -4.98, -5.21, -5.34 | -5.45 | 0.01 of 1.00 | 0.13 | yes | 29.4 to 30.3 |
| 282.3 | TE | 211.7 | 261.7 | 13.4 | 4L to 16L | -12.81, -13.93, -14.51 | -15.08 | 0.02 of 1.00 | 0.58 | yes | 59.9 |
| 650.7 | TE | 488.1 | 538.1 | -9.0 | 4L to 64L | -25.01, -30.62, -33.59, -35.11, -35.88 | -36.66 | 0.00 of 1.00 | 0.77 | yes | 129.5 to 130.0 |
| 1500.0 | TE | 1125.0 | 1175.0 | -63.2 | 4L to 256L | -28.90, -55.42, -70.32, -78.23, -82.31, -84.37, -85.41 | -86.44 | 0.02 of 1.73 | 1.03 | yes | 292.2 to 292.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 58.8 | 108.8 | 161.4 | 4L to 16L | 31.85, 31.87, 31.83 | 31.84 | 0.04 of 1.00 | 0.03 | yes | 65.0 to 65.3 |
| 23.1 | a_27_47# | 62.8 | 112.8 | 175.1 | 4L to 16L | 35.94, 35.96, 35.92 | 35.93 | 0.05 of 1.00 | 0.04 | yes | 69.5 to 69.7 |
| 53.1 | a_27_47# | 74.0 | 124.0 | 190.6 | 4L to 16L | 45.62, 45.64, 45.60 | 45.61 | 0.05 of 1.00 | 0.04 | yes | 81.2 |
| 122.5 | a_27_47# | 102.4 | 152.4 | 210.9 | 4L to 16L | 62.69, 62.70, 62.65 | 62.65 | 0.05 of 1.25 | 0.05 | yes | 103.4 |
| 282.3 | a_27_47# | 145.1 | 195.1 | 242.7 | 4L to 16L | 92.05, 92.03, 91.97 | 91.96 | 0.05 of 1.84 | 0.06 | yes | 139.3 |
| 650.7 | a_27_47# | 228.4 | 278.4 | 300.4 | 4L to 16L | 148.42, 148.33, 148.24 | 148.19 | 0.05 of 2.96 | 0.10 | yes | 204.4 to 204.6 |
| 1500.0 | a_27_47# | 422.9 | 472.9 | 414.0 | 4L to 16L | 262.59, 262.17, 261.92 | 261.71 | 0.05 of 5.23 | 0.26 | yes | 333.7 to 333.9 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -70.32, -70.31, -70.32 | -70.30, -70.30, -70.31 | 0.017 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 261.92, 261.94, 262.06 | 261.99, 262.03, 262.11 | 0.081 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 256L | -85.41, -85.40, -85.42 | -85.40, -85.39, -85.40 | 0.015 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 1.18, 1.19, 1.18 | 0.98, 0.99, 0.98 | 0.209 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 31.85, 31.91, 31.82 | 31.65, 31.70, 31.61 | 0.213 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_1.ff_100C_1v95.plain: opening the tails 500 ps later moves the fall disable constants by 0.21 ps, over 0.2 ps (slew 10.0 ps, load 473.13 fF; 31.85, 31.91, 31.82 ps against 31.65, 31.70, 31.61 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvp_1.ff_100C_1v95.plain: opening the tails 500 ps later moves the rise disable constants by 0.21 ps, over 0.2 ps (slew 10.0 ps, load 473.13 fF; 1.18, 1.19, 1.18 ps against 0.98, 0.99, 0.98 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 433, 866, 1732 | 161.38, 291.60, 551.73 | 31.81 | 31.84 | -0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 433, 866, 1732 | 175.13, 315.07, 594.54 | 36.00 | 35.93 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 433, 866, 1732 | 190.63, 336.24, 627.04 | 45.83 | 45.61 | 0.22 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 433, 866, 1732 | 210.95, 359.86, 657.24 | 62.96 | 62.65 | 0.30 | 1.25 | yes |
| cell_fall (1 to Z) | 282.3 | 433, 866, 1732 | 242.72, 394.39, 697.08 | 92.32 | 91.96 | 0.35 | 1.84 | yes |
| cell_fall (1 to Z) | 650.7 | 433, 866, 1732 | 300.37, 454.46, 761.40 | 148.75 | 148.19 | 0.56 | 2.96 | yes |
| cell_fall (1 to Z) | 1500.0 | 433, 866, 1732 | 414.04, 570.44, 880.92 | 262.30 | 261.71 | 0.59 | 5.23 | yes |
| cell_rise (0 to Z) | 10.0 | 169, 338, 676 | 27.33, 53.86, 106.84 | 0.94 | 1.18 | -0.24 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 169, 338, 676 | 25.69, 51.48, 102.94 | 0.16 | 0.41 | -0.25 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 169, 338, 676 | 23.89, 50.27, 102.52 | -1.45 | -1.22 | -0.24 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 169, 338, 676 | 21.86, 51.18, 108.99 | -5.81 | -5.45 | -0.35 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 169, 338, 676 | 13.37, 45.66, 108.35 | -15.14 | -15.08 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 169, 338, 676 | -9.01, 27.34, 95.72 | -36.70 | -36.66 | -0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 169, 338, 676 | -63.23, -20.10, 56.18 | -86.41 | -86.44 | 0.03 | 1.73 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 0.79 | 0.79 | 0.00 | yes |
| cell_fall (1 to Z) | 16.5 | no | 33.69 | 33.88 | 0.10 | yes |
| cell_rise (0 to Z) | 38.1 | no | -0.37 | -0.41 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | 40.97 | 40.77 | 0.10 | yes |
| cell_rise (0 to Z) | 87.8 | no | -3.31 | -3.34 | 0.01 | yes |
| cell_fall (1 to Z) | 87.8 | no | 54.89 | 54.13 | 0.28 | yes |
| cell_rise (0 to Z) | 202.4 | no | -10.32 | -10.26 | 0.03 | yes |
| cell_fall (1 to Z) | 202.4 | no | 78.17 | 77.31 | 0.22 | yes |
| cell_rise (0 to Z) | 466.5 | no | -25.92 | -25.87 | 0.03 | yes |
| cell_fall (1 to Z) | 466.5 | no | 121.06 | 120.08 | 0.16 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -61.55 | -61.55 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 206.62 | 204.95 | 0.16 | yes |

## sky130_fd_sc_hd__einvp_8

L is 592.58 fF. The disable work ran 1110 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

6 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 36.6 | 4L to 16L | 1.13, 1.13, 1.12 | 1.12 | 0.01 of 1.00 | 0.01 | yes | 20.8 to 20.9 |
| 23.1 | TE | 17.3 | 67.3 | 34.9 | 4L to 16L | 0.38, 0.36, 0.32 | 0.31 | 0.04 of 1.00 | 0.05 | yes | 24.3 |
| 53.1 | TE | 39.8 | 89.8 | 32.4 | 4L to 16L | -1.12, -1.19, -1.24 | -1.28 | 0.01 of 1.00 | 0.05 | yes | 29.5 to 29.9 |
| 122.5 | TE | 91.9 | 141.9 | 27.5 | 4L to 16L | -4.74, -5.12, -5.32 | -5.51 | 0.01 of 1.00 | 0.20 | yes | 45.7 to 46.6 |
| 282.3 | TE | 211.7 | 261.7 | 17.7 | 4L to 16L | -11.49, -13.26, -14.18 | -15.06 | 0.03 of 1.00 | 0.92 | yes | 85.7 to 86.1 |
| 650.7 | TE | 488.1 | 538.1 | -5.5 | 4L to 128L | -18.75, -27.20, -31.78, -34.17, -35.37, -36.12 | -36.67 | 0.07 of 1.00 | 0.75 | yes | 177.9 to 178.2 |
| 1500.0 | TE | 1125.0 | 1175.0 | -61.1 | 4L to 256L | -1.92, -39.10, -61.27, -73.45, -79.84, -83.09, -84.96 | -86.40 | 0.11 of 1.73 | 1.87 | the last doubling of the load moves the constant 1.87 ps, over 1.73 ps; not converged by 256L (151700.2 fF) | 381.6 to 381.7 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 154.4 | 204.4 | 190.3 | 4L to 16L | 75.67, 75.59, 75.60 | 75.55 | 0.05 of 1.51 | 0.01 | yes | 112.7 to 113.3 |
| 23.1 | a_27_47# | 157.7 | 207.7 | 203.7 | 4L to 16L | 79.23, 79.14, 79.15 | 79.11 | 0.05 of 1.58 | 0.01 | yes | 115.8 to 116.8 |
| 53.1 | a_27_47# | 167.0 | 217.0 | 218.8 | 4L to 16L | 87.89, 87.81, 87.82 | 87.78 | 0.05 of 1.76 | 0.01 | yes | 124.0 to 126.3 |
| 122.5 | a_27_47# | 189.7 | 239.7 | 243.6 | 4L to 16L | 108.40, 108.29, 108.29 | 108.23 | 0.05 of 2.16 | 0.01 | yes | 146.7 to 149.3 |
| 282.3 | a_27_47# | 245.9 | 295.9 | 284.6 | 4L to 16L | 147.20, 146.95, 146.87 | 146.74 | 0.05 of 2.93 | 0.08 | yes | 191.2 to 193.8 |
| 650.7 | a_27_47# | 347.7 | 397.7 | 345.4 | 4L to 16L | 206.80, 206.17, 205.90 | 205.59 | 0.04 of 4.11 | 0.27 | yes | 263.3 to 266.9 |
| 1500.0 | a_27_47# | 519.7 | 569.7 | 446.3 | 4L to 16L | 308.05, 306.37, 305.55 | 304.71 | 0.01 of 6.09 | 0.83 | yes | 397.2 to 401.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -61.27, -61.25, -61.27 | -61.26, -61.24, -61.26 | 0.010 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 305.55, 306.13, 305.24 | 305.60, 306.18, 305.29 | 0.055 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 256L | -84.96, -84.95, -84.97 | -84.95, -84.94, -84.96 | 0.010 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 1.13, 1.14, 1.13 | 0.96, 0.94, 1.12 | 0.203 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 75.67, 75.58, 75.67 | 75.39, 75.28, 75.42 | 0.297 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_8.ff_100C_1v95.plain: opening the tails 500 ps later moves the fall disable constants by 0.30 ps, over 0.2 ps (slew 10.0 ps, load 2370.32 fF; 75.67, 75.58, 75.67 ps against 75.39, 75.28, 75.42 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvp_8.ff_100C_1v95.plain: opening the tails 500 ps later moves the rise disable constants by 0.20 ps, over 0.2 ps (slew 10.0 ps, load 2370.32 fF; 1.13, 1.14, 1.13 ps against 0.96, 0.94, 1.12 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 53, 106, 212 | 190.34, 306.98, 539.27 | 75.68 | 75.55 | 0.12 | 1.51 | yes |
| cell_fall (1 to Z) | 23.1 | 53, 106, 212 | 203.72, 330.19, 582.11 | 79.30 | 79.11 | 0.19 | 1.58 | yes |
| cell_fall (1 to Z) | 53.1 | 53, 106, 212 | 218.81, 351.71, 616.43 | 88.04 | 87.78 | 0.26 | 1.76 | yes |
| cell_fall (1 to Z) | 122.5 | 53, 106, 212 | 243.64, 381.18, 655.00 | 108.62 | 108.23 | 0.39 | 2.16 | yes |
| cell_fall (1 to Z) | 282.3 | 53, 106, 212 | 284.64, 425.81, 706.17 | 147.42 | 146.74 | 0.68 | 2.93 | yes |
| cell_fall (1 to Z) | 650.7 | 53, 106, 212 | 345.44, 489.25, 775.02 | 205.33 | 205.59 | -0.26 | 4.11 | yes |
| cell_fall (1 to Z) | 1500.0 | 53, 106, 212 | 446.26, 592.20, 882.42 | 303.66 | 304.71 | -1.05 | 6.09 | yes |
| cell_rise (0 to Z) | 10.0 | 21, 42, 83 | 36.58, 72.22, 143.42 | 1.08 | 1.12 | -0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 21, 42, 83 | 34.92, 69.79, 139.44 | 0.23 | 0.31 | -0.08 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 21, 42, 83 | 32.41, 67.19, 136.20 | -1.27 | -1.28 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 21, 42, 83 | 27.54, 62.43, 131.37 | -5.67 | -5.51 | -0.16 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 21, 42, 83 | 17.71, 54.22, 125.31 | -14.96 | -15.06 | 0.10 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 21, 42, 83 | -5.52, 34.15, 109.09 | -36.38 | -36.67 | 0.29 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 21, 42, 83 | -61.11, -16.16, 63.61 | -85.79 | -86.40 | n/a | 1.73 | no |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 0.71 | 0.71 | 0.00 | yes |
| cell_fall (1 to Z) | 16.5 | no | 77.32 | 77.33 | 0.00 | yes |
| cell_rise (0 to Z) | 38.1 | no | -0.42 | -0.49 | 0.03 | yes |
| cell_fall (1 to Z) | 38.1 | no | 83.35 | 83.45 | 0.02 | yes |
| cell_rise (0 to Z) | 87.8 | no | -3.39 | -3.40 | 0.00 | yes |
| cell_fall (1 to Z) | 87.8 | no | 98.06 | 98.01 | 0.01 | yes |
| cell_rise (0 to Z) | 202.4 | no | -10.34 | -10.29 | 0.03 | yes |
| cell_fall (1 to Z) | 202.4 | no | 129.39 | 127.49 | 0.29 | yes |
| cell_rise (0 to Z) | 466.5 | no | -25.87 | -25.87 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | no | 178.87 | 176.16 | 0.30 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -61.87 | n/a | n/a | the last doubling of the load moves the constant 1.93 ps, over 1.24 ps; not converged by 256L (151700.2 fF) |
| cell_fall (1 to Z) | 1075.4 | no | 258.32 | 255.15 | 0.25 | yes |

## sky130_fd_sc_hd__einvn_4

L is 357.51 fF. The disable work ran 1033 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 33.9 | 83.9 | 33.2 | 4L to 16L | 19.84, 19.77, 19.78 | 19.74 | 0.04 of 1.00 | 0.01 | yes | 41.3 to 41.6 |
| 23.1 | a_27_47# | 37.7 | 87.7 | 47.9 | 4L to 16L | 23.61, 23.57, 23.61 | 23.59 | 0.05 of 1.00 | 0.03 | yes | 45.2 to 45.3 |
| 53.1 | a_27_47# | 47.2 | 97.2 | 61.4 | 4L to 16L | 29.87, 29.86, 29.86 | 29.86 | 0.00 of 1.00 | 0.00 | yes | 53.2 |
| 122.5 | a_27_47# | 61.8 | 111.8 | 71.4 | 4L to 16L | 35.54, 35.52, 35.50 | 35.49 | 0.00 of 1.00 | 0.01 | yes | 63.7 to 64.2 |
| 282.3 | a_27_47# | 78.9 | 128.9 | 75.1 | 4L to 16L | 36.34, 36.24, 36.20 | 36.15 | 0.00 of 1.00 | 0.05 | yes | 73.0 to 75.5 |
| 650.7 | a_27_47# | 97.5 | 147.5 | 61.6 | 4L to 16L | 21.23, 20.88, 20.71 | 20.54 | 0.00 of 1.00 | 0.17 | yes | 76.6 to 77.0 |
| 1500.0 | a_27_47# | 118.1 | 168.1 | 3.8 | 4L to 16L | -35.90, -37.20, -37.88 | -38.52 | 0.04 of 1.00 | 0.68 | yes | 53.1 to 54.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 137.6 | 4L to 16L | 4.43, 4.40, 4.42 | 4.40 | 0.03 of 1.00 | 0.01 | yes | 28.4 to 28.7 |
| 23.1 | TE_B | 17.3 | 67.3 | 129.2 | 4L to 16L | 3.00, 2.98, 2.99 | 2.97 | 0.02 of 1.00 | 0.00 | yes | 30.4 |
| 53.1 | TE_B | 39.8 | 89.8 | 125.5 | 4L to 16L | 0.07, 0.02, 0.01 | -0.01 | 0.02 of 1.00 | 0.01 | yes | 34.5 to 34.8 |
| 122.5 | TE_B | 91.9 | 141.9 | 120.2 | 4L to 16L | -5.80, -5.98, -6.05 | -6.13 | 0.02 of 1.00 | 0.07 | yes | 41.9 to 42.6 |
| 282.3 | TE_B | 211.7 | 261.7 | 106.1 | 4L to 16L | -20.27, -21.15, -21.56 | -22.00 | 0.03 of 1.00 | 0.41 | yes | 63.4 to 66.2 |
| 650.7 | TE_B | 488.1 | 538.1 | 70.7 | 4L to 32L | -51.24, -55.12, -57.07, -58.05 | -59.03 | 0.02 of 1.18 | 0.98 | yes | 120.5 to 125.9 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -14.6 | 4L to 64L | -103.15, -121.48, -131.12, -136.10, -138.56 | -141.10 | 0.04 of 2.82 | 2.46 | yes | 252.9 to 264.2 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -37.88, -37.82, -37.96 | -37.90, -37.85, -38.00 | 0.040 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -131.12, -131.24, -130.89 | -131.11, -131.23, -130.87 | 0.017 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 64L | -138.56, -138.64, -138.32 | -138.56, -138.65, -138.30 | 0.020 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 19.84, 19.86, 19.87 | 19.53, 19.56, 19.53 | 0.340 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.43, 4.48, 4.37 | 4.17, 4.13, 4.12 | 0.351 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvn_4.ff_100C_1v95.plain: opening the tails 500 ps later moves the fall disable constants by 0.35 ps, over 0.2 ps (slew 10.0 ps, load 1430.06 fF; 4.43, 4.48, 4.37 ps against 4.17, 4.13, 4.12 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvn_4.ff_100C_1v95.plain: opening the tails 500 ps later moves the rise disable constants by 0.34 ps, over 0.2 ps (slew 10.0 ps, load 1430.06 fF; 19.84, 19.86, 19.87 ps against 19.53, 19.56, 19.53 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 107, 214, 428 | 137.65, 271.63, 539.21 | 4.42 | 4.40 | 0.01 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 107, 214, 428 | 129.16, 256.11, 509.64 | 2.97 | 2.97 | -0.00 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 107, 214, 428 | 125.53, 252.06, 504.59 | 0.06 | -0.01 | 0.08 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 107, 214, 428 | 120.24, 249.95, 507.38 | -5.48 | -6.13 | 0.65 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 107, 214, 428 | 106.11, 239.17, 503.34 | -23.03 | -22.00 | -1.03 | 1.00 | no |
| cell_fall (1 to Z) | 650.7 | 107, 214, 428 | 70.74, 208.12, 478.90 | -58.69 | -59.03 | 0.34 | 1.18 | yes |
| cell_fall (1 to Z) | 1500.0 | 107, 214, 428 | -14.57, 129.01, 407.37 | -140.56 | -141.10 | 0.55 | 2.82 | yes |
| cell_rise (0 to Z) | 10.0 | 42, 83, 167 | 33.20, 46.97, 74.45 | 19.53 | 19.74 | -0.21 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 42, 83, 167 | 47.92, 72.60, 121.88 | 23.39 | 23.59 | -0.21 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 42, 83, 167 | 61.38, 93.31, 157.02 | 29.73 | 29.86 | -0.12 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 42, 83, 167 | 71.43, 108.10, 181.05 | 35.53 | 35.49 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 42, 83, 167 | 75.08, 115.03, 194.45 | 36.09 | 36.15 | -0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 42, 83, 167 | 61.59, 104.00, 188.22 | 20.38 | 20.54 | -0.16 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 42, 83, 167 | 3.79, 48.34, 136.27 | -38.42 | -38.52 | 0.11 | 1.00 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 282.3 ps give t_held -23.03 ps against the limit over the load -22.00 ps, 1.03 ps apart, over 1.00 ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 21.51 | 21.66 | 0.08 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.68 | 3.69 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 27.29 | 26.73 | 0.28 | yes |
| cell_fall (1 to Z) | 38.1 | no | 1.46 | 1.48 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 33.51 | 32.68 | 0.42 | yes |
| cell_fall (1 to Z) | 87.8 | no | -3.14 | -3.07 | 0.03 | yes |
| cell_rise (0 to Z) | 202.4 | no | 36.97 | 35.82 | 0.58 | yes |
| cell_fall (1 to Z) | 202.4 | no | -13.86 | -14.07 | 0.10 | yes |
| cell_rise (0 to Z) | 466.5 | no | 29.93 | 28.34 | 0.79 | yes |
| cell_fall (1 to Z) | 466.5 | no | -40.71 | -40.52 | 0.09 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -6.95 | -8.99 | 1.02 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -100.29 | -100.07 | 0.04 | yes |
