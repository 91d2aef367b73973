# Disable arcs at tt_100C_1v80, plain netlist

Written by `unfloat-audit report --corner tt_100C_1v80 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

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

L is 82.84 fF. The disable work ran 989 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 24.8 | 74.8 | 46.6 | 4L to 16L | 16.74, 16.75, 16.75 | 16.76 | 0.01 of 1.00 | 0.00 | yes | 39.5 to 39.7 |
| 23.1 | a_193_369# | 29.2 | 79.2 | 61.2 | 4L to 16L | 20.83, 20.83, 20.82 | 20.82 | 0.01 of 1.00 | 0.01 | yes | 43.7 to 44.8 |
| 53.1 | a_193_369# | 39.5 | 89.5 | 73.9 | 4L to 16L | 26.43, 26.44, 26.44 | 26.45 | 0.01 of 1.00 | 0.00 | yes | 54.0 to 55.9 |
| 122.5 | a_193_369# | 52.2 | 102.2 | 84.1 | 4L to 16L | 31.73, 31.74, 31.74 | 31.74 | 0.01 of 1.00 | 0.00 | yes | 68.0 to 71.4 |
| 282.3 | a_193_369# | 67.4 | 117.4 | 88.8 | 4L to 16L | 33.56, 33.55, 33.54 | 33.53 | 0.00 of 1.00 | 0.01 | yes | 84.5 to 89.4 |
| 650.7 | a_193_369# | 82.2 | 132.2 | 79.6 | 4L to 16L | 22.79, 22.65, 22.59 | 22.52 | 0.00 of 1.00 | 0.07 | yes | 100.5 to 104.3 |
| 1500.0 | a_193_369# | 88.1 | 138.1 | 34.4 | 4L to 16L | -22.30, -22.92, -23.25 | -23.55 | 0.01 of 1.00 | 0.32 | yes | 106.3 to 111.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 166.2 | 4L to 16L | 4.88, 4.95, 4.90 | 4.94 | 0.09 of 1.00 | 0.05 | yes | 29.0 to 32.0 |
| 23.1 | TE_B | 17.3 | 67.3 | 156.2 | 4L to 16L | 2.50, 2.57, 2.50 | 2.54 | 0.10 of 1.00 | 0.07 | yes | 26.4 to 30.2 |
| 53.1 | TE_B | 39.8 | 89.8 | 153.5 | 4L to 16L | -2.75, -2.72, -2.78 | -2.77 | 0.09 of 1.00 | 0.07 | yes | 27.2 to 33.4 |
| 122.5 | TE_B | 91.9 | 141.9 | 144.7 | 4L to 16L | -14.21, -14.27, -14.38 | -14.41 | 0.08 of 1.00 | 0.11 | yes | 25.7 to 35.5 |
| 282.3 | TE_B | 211.7 | 261.7 | 119.3 | 4L to 16L | -40.70, -41.37, -41.80 | -42.13 | 0.09 of 1.00 | 0.43 | yes | 24.1 to 41.8 |
| 650.7 | TE_B | 488.1 | 538.1 | 56.6 | 4L to 16L | -101.76, -104.97, -106.69 | -108.30 | 0.12 of 2.17 | 1.72 | yes | 19.3 to 58.1 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -93.0 | 4L to 32L | -225.98, -240.80, -248.63, -252.60 | -256.68 | 0.64 of 5.13 | 3.97 | yes | 10.4 to 97.6 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -23.25, -23.10, -23.39 | -23.28, -23.14, -23.39 | 0.037 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -248.63, -248.83, -248.65 | -248.61, -248.81, -248.64 | 0.023 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 32L | -252.60, -252.80, -252.55 | -252.59, -252.78, -252.53 | 0.019 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 16.74, 16.75, 16.74 | 16.42, 16.42, 16.42 | 0.326 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.88, 4.92, 4.86 | 4.58, 4.61, 4.56 | 0.317 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_1.tt_100C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 0.32 ps, over 0.2 ps (slew 10.0 ps, load 331.37 fF; 4.88, 4.92, 4.86 ps against 4.58, 4.61, 4.56 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_1.tt_100C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 0.33 ps, over 0.2 ps (slew 10.0 ps, load 331.37 fF; 16.74, 16.75, 16.74 ps against 16.42, 16.42, 16.42 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 535, 1070, 2140 | 166.21, 328.26, 651.94 | 5.01 | 4.94 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 535, 1070, 2140 | 156.18, 310.71, 619.18 | 2.81 | 2.54 | 0.27 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 535, 1070, 2140 | 153.51, 310.84, 624.84 | -2.47 | -2.77 | 0.30 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 535, 1070, 2140 | 144.74, 306.89, 629.33 | -13.71 | -14.41 | 0.71 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 535, 1070, 2140 | 119.30, 286.52, 618.49 | -42.99 | -42.13 | -0.86 | 1.00 | yes |
| cell_fall (1 to Z) | 650.7 | 535, 1070, 2140 | 56.60, 228.75, 569.35 | -108.18 | -108.30 | 0.11 | 2.17 | yes |
| cell_fall (1 to Z) | 1500.0 | 535, 1070, 2140 | -93.03, 85.38, 434.14 | -255.30 | -256.68 | 1.38 | 5.13 | yes |
| cell_rise (0 to Z) | 10.0 | 213, 426, 852 | 46.60, 76.85, 137.20 | 16.64 | 16.76 | -0.11 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 213, 426, 852 | 61.24, 101.91, 183.25 | 20.56 | 20.82 | -0.26 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 213, 426, 852 | 73.94, 121.67, 217.03 | 26.38 | 26.45 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 213, 426, 852 | 84.05, 136.68, 241.75 | 31.78 | 31.74 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 213, 426, 852 | 88.83, 144.96, 256.71 | 33.73 | 33.53 | 0.20 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 213, 426, 852 | 79.65, 138.03, 254.22 | 22.43 | 22.52 | -0.09 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 213, 426, 852 | 34.42, 94.16, 212.85 | -23.72 | -23.55 | -0.17 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 18.85 | 18.79 | 0.03 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.77 | 3.74 | 0.02 | yes |
| cell_rise (0 to Z) | 38.1 | no | 24.16 | 23.64 | 0.26 | yes |
| cell_fall (1 to Z) | 38.1 | no | -0.13 | -0.12 | 0.00 | yes |
| cell_rise (0 to Z) | 87.8 | no | 29.80 | 29.10 | 0.35 | yes |
| cell_fall (1 to Z) | 87.8 | no | -8.75 | -8.59 | 0.08 | yes |
| cell_rise (0 to Z) | 202.4 | no | 33.64 | 32.64 | 0.50 | yes |
| cell_fall (1 to Z) | 202.4 | no | -27.90 | -28.27 | 0.19 | yes |
| cell_rise (0 to Z) | 466.5 | no | 29.46 | 28.03 | 0.72 | yes |
| cell_fall (1 to Z) | 466.5 | no | -75.40 | -75.21 | 0.05 | yes |
| cell_rise (0 to Z) | 1075.4 | no | 1.37 | -0.52 | 0.94 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -183.00 | -182.49 | 0.06 | yes |

## sky130_fd_sc_hd__ebufn_2

L is 134.58 fF. The disable work ran 989 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 36.2 | 86.2 | 52.0 | 4L to 16L | 21.64, 21.65, 21.41 | 21.41 | 0.24 of 1.00 | 0.24 | yes | 51.9 to 52.0 |
| 23.1 | a_214_47# | 40.6 | 90.6 | 66.4 | 4L to 16L | 25.84, 25.84, 25.81 | 25.81 | 0.03 of 1.00 | 0.03 | yes | 57.1 |
| 53.1 | a_214_47# | 51.2 | 101.2 | 81.5 | 4L to 16L | 33.98, 33.99, 33.94 | 33.95 | 0.06 of 1.00 | 0.05 | yes | 68.0 to 68.1 |
| 122.5 | a_214_47# | 70.3 | 120.3 | 95.4 | 4L to 16L | 43.54, 43.55, 43.53 | 43.54 | 0.01 of 1.00 | 0.01 | yes | 87.8 |
| 282.3 | a_214_47# | 93.9 | 143.9 | 106.0 | 4L to 16L | 51.44, 51.39, 51.35 | 51.33 | 0.01 of 1.03 | 0.04 | yes | 111.9 to 112.5 |
| 650.7 | a_214_47# | 120.4 | 170.4 | 105.5 | 4L to 16L | 49.57, 49.30, 49.16 | 49.02 | 0.01 of 1.00 | 0.14 | yes | 139.5 to 139.7 |
| 1500.0 | a_214_47# | 142.2 | 192.2 | 72.5 | 4L to 16L | 17.42, 16.35, 15.81 | 15.27 | 0.01 of 1.00 | 0.54 | yes | 164.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 165.2 | 4L to 16L | 5.15, 5.25, 5.32 | 5.37 | 0.03 of 1.00 | 0.08 | yes | 39.1 to 39.5 |
| 23.1 | TE_B | 17.3 | 67.3 | 154.9 | 4L to 16L | 2.35, 2.40, 2.43 | 2.46 | 0.00 of 1.00 | 0.03 | yes | 39.6 to 39.9 |
| 53.1 | TE_B | 39.8 | 89.8 | 148.4 | 4L to 16L | -3.03, -3.04, -3.08 | -3.09 | 0.04 of 1.00 | 0.04 | yes | 43.3 to 43.4 |
| 122.5 | TE_B | 91.9 | 141.9 | 138.4 | 4L to 16L | -14.60, -14.72, -14.83 | -14.89 | 0.04 of 1.00 | 0.10 | yes | 44.5 to 44.6 |
| 282.3 | TE_B | 211.7 | 261.7 | 111.8 | 4L to 16L | -41.66, -42.53, -43.02 | -43.45 | 0.05 of 1.00 | 0.48 | yes | 47.6 to 48.3 |
| 650.7 | TE_B | 488.1 | 538.1 | 47.2 | 4L to 16L | -103.04, -106.87, -108.87 | -110.78 | 0.09 of 2.22 | 2.00 | yes | 59.0 to 60.4 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -105.8 | 4L to 32L | -225.17, -242.72, -252.01, -256.74 | -261.59 | 0.80 of 5.23 | 4.73 | yes | 89.4 to 90.1 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 15.81, 15.92, 15.68 | 15.81, 15.95, 15.66 | 0.027 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -252.01, -252.23, -251.91 | -251.99, -252.21, -251.90 | 0.019 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 32L | -256.74, -256.95, -256.58 | -256.74, -256.95, -256.58 | 0.006 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 21.64, 21.57, 21.92 | 21.34, 21.25, 21.62 | 0.314 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 5.15, 5.39, 4.76 | 4.41, 4.48, 4.38 | 0.904 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.tt_100C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 0.90 ps, over 0.2 ps (slew 10.0 ps, load 538.30 fF; 5.15, 5.39, 4.76 ps against 4.41, 4.48, 4.38 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_2.tt_100C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 0.31 ps, over 0.2 ps (slew 10.0 ps, load 538.30 fF; 21.64, 21.57, 21.92 ps against 21.34, 21.25, 21.62 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 267, 534, 1068 | 165.23, 326.39, 648.27 | 4.93 | 5.37 | -0.44 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 267, 534, 1068 | 154.85, 308.17, 614.34 | 2.49 | 2.46 | 0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 267, 534, 1068 | 148.37, 300.86, 605.22 | -2.87 | -3.09 | 0.21 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 267, 534, 1068 | 138.40, 295.01, 606.18 | -14.10 | -14.89 | 0.79 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 267, 534, 1068 | 111.84, 272.67, 592.09 | -44.48 | -43.45 | -1.03 | 1.00 | no |
| cell_fall (1 to Z) | 650.7 | 267, 534, 1068 | 47.24, 212.45, 539.10 | -110.42 | -110.78 | 0.36 | 2.22 | yes |
| cell_fall (1 to Z) | 1500.0 | 267, 534, 1068 | -105.82, 65.34, 399.34 | -260.34 | -261.59 | 1.25 | 5.23 | yes |
| cell_rise (0 to Z) | 10.0 | 105, 210, 420 | 52.03, 82.86, 144.49 | 21.29 | 21.41 | -0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 105, 210, 420 | 66.40, 107.16, 188.63 | 25.74 | 25.81 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 105, 210, 420 | 81.48, 129.23, 224.61 | 33.98 | 33.95 | 0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 105, 210, 420 | 95.39, 147.80, 252.28 | 43.66 | 43.54 | 0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 105, 210, 420 | 106.01, 161.71, 272.50 | 51.51 | 51.33 | 0.18 | 1.03 | yes |
| cell_rise (0 to Z) | 650.7 | 105, 210, 420 | 105.49, 163.25, 278.22 | 48.83 | 49.02 | -0.19 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 105, 210, 420 | 72.53, 131.57, 248.74 | 15.30 | 15.27 | 0.03 | 1.00 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 282.3 ps give t_held -44.48 ps against the limit over the load -43.45 ps, 1.03 ps apart, over 1.00 ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 23.69 | 23.61 | 0.04 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.88 | 3.92 | 0.02 | yes |
| cell_rise (0 to Z) | 38.1 | no | 30.44 | 29.88 | 0.28 | yes |
| cell_fall (1 to Z) | 38.1 | no | -0.41 | -0.31 | 0.05 | yes |
| cell_rise (0 to Z) | 87.8 | no | 39.70 | 38.74 | 0.48 | yes |
| cell_fall (1 to Z) | 87.8 | no | -9.19 | -8.99 | 0.10 | yes |
| cell_rise (0 to Z) | 202.4 | no | 48.78 | 47.43 | 0.55 | yes |
| cell_fall (1 to Z) | 202.4 | no | -28.83 | -29.17 | 0.17 | yes |
| cell_rise (0 to Z) | 466.5 | no | 52.10 | 50.17 | 0.74 | yes |
| cell_fall (1 to Z) | 466.5 | no | -77.38 | -77.12 | 0.07 | yes |
| cell_rise (0 to Z) | 1075.4 | no | 34.80 | 32.15 | 1.33 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -186.64 | -186.18 | 0.05 | yes |

## sky130_fd_sc_hd__ebufn_8

L is 410.68 fF. The disable work ran 1011 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 69.8 | 119.8 | 64.6 | 4L to 16L | 35.97, 36.01, 35.98 | 36.00 | 0.05 of 1.00 | 0.03 | yes | 79.0 |
| 23.1 | a_301_47# | 74.4 | 124.4 | 79.3 | 4L to 16L | 40.41, 40.32, 40.22 | 40.18 | 0.06 of 1.00 | 0.11 | yes | 82.9 to 83.4 |
| 53.1 | a_301_47# | 85.2 | 135.2 | 97.0 | 4L to 16L | 50.70, 50.59, 50.68 | 50.63 | 0.15 of 1.01 | 0.10 | yes | 92.2 to 93.3 |
| 122.5 | a_301_47# | 110.5 | 160.5 | 119.9 | 4L to 16L | 69.22, 69.14, 69.13 | 69.09 | 0.02 of 1.38 | 0.02 | yes | 116.7 to 117.3 |
| 282.3 | a_301_47# | 154.4 | 204.4 | 144.6 | 4L to 16L | 91.22, 90.98, 90.87 | 90.75 | 0.00 of 1.81 | 0.12 | yes | 156.6 to 157.9 |
| 650.7 | a_301_47# | 209.6 | 259.6 | 164.1 | 4L to 16L | 109.86, 109.11, 108.74 | 108.37 | 0.00 of 2.17 | 0.37 | yes | 207.3 to 209.4 |
| 1500.0 | a_301_47# | 270.9 | 320.9 | 159.1 | 4L to 16L | 107.31, 105.04, 103.88 | 102.74 | 0.03 of 2.05 | 1.16 | yes | 265.5 to 268.1 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 170.6 | 4L to 16L | 4.40, 4.41, 4.45 | 4.46 | 0.05 of 1.00 | 0.05 | yes | 54.9 |
| 23.1 | TE_B | 17.3 | 67.3 | 160.4 | 4L to 16L | 2.07, 2.05, 2.07 | 2.06 | 0.03 of 1.00 | 0.02 | yes | 56.7 to 56.8 |
| 53.1 | TE_B | 39.8 | 89.8 | 150.9 | 4L to 16L | -3.11, -3.16, -3.19 | -3.21 | 0.00 of 1.00 | 0.03 | yes | 59.2 |
| 122.5 | TE_B | 91.9 | 141.9 | 137.8 | 4L to 16L | -14.44, -14.64, -14.72 | -14.82 | 0.02 of 1.00 | 0.08 | yes | 60.9 |
| 282.3 | TE_B | 211.7 | 261.7 | 110.2 | 4L to 16L | -41.14, -42.33, -42.85 | -43.44 | 0.07 of 1.00 | 0.52 | yes | 59.1 |
| 650.7 | TE_B | 488.1 | 538.1 | 44.8 | 4L to 32L | -100.81, -105.77, -108.29, -109.58 | -110.86 | 0.09 of 2.22 | 1.29 | yes | 68.2 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -109.1 | 4L to 64L | -214.95, -237.15, -249.08, -255.25, -258.33 | -261.51 | 0.04 of 5.23 | 3.08 | yes | 89.7 to 89.8 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 103.88, 103.93, 103.72 | 103.92, 103.96, 103.78 | 0.057 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -249.08, -249.30, -249.00 | -249.09, -249.32, -248.98 | 0.019 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 64L | -258.33, -258.53, -258.11 | -258.34, -258.53, -258.11 | 0.006 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 35.97, 35.93, 36.00 | 35.65, 35.61, 35.67 | 0.324 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.40, 4.44, 4.40 | 4.46, 4.50, 4.46 | 0.066 | yes |

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_8.tt_100C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 0.32 ps, over 0.2 ps (slew 10.0 ps, load 1642.71 fF; 35.97, 35.93, 36.00 ps against 35.65, 35.61, 35.67 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 65, 130, 260 | 170.63, 337.07, 669.50 | 5.09 | 4.46 | 0.63 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 65, 130, 260 | 160.36, 319.05, 635.95 | 2.65 | 2.06 | 0.59 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 65, 130, 260 | 150.95, 305.93, 615.33 | -2.89 | -3.21 | 0.32 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 65, 130, 260 | 137.76, 293.74, 603.58 | -13.98 | -14.82 | 0.84 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 65, 130, 260 | 110.19, 269.39, 585.56 | -44.55 | -43.44 | -1.11 | 1.00 | no |
| cell_fall (1 to Z) | 650.7 | 65, 130, 260 | 44.76, 207.59, 529.40 | -110.36 | -110.86 | 0.50 | 2.22 | yes |
| cell_fall (1 to Z) | 1500.0 | 65, 130, 260 | -109.10, 59.05, 386.81 | -260.18 | -261.51 | 1.33 | 5.23 | yes |
| cell_rise (0 to Z) | 10.0 | 26, 52, 104 | 64.63, 94.18, 153.05 | 35.54 | 36.00 | -0.46 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 26, 52, 104 | 79.33, 118.87, 197.66 | 40.35 | 40.18 | 0.18 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 26, 52, 104 | 97.00, 144.02, 237.69 | 50.74 | 50.63 | 0.12 | 1.01 | yes |
| cell_rise (0 to Z) | 122.5 | 26, 52, 104 | 119.94, 171.75, 274.80 | 69.26 | 69.09 | 0.17 | 1.38 | yes |
| cell_rise (0 to Z) | 282.3 | 26, 52, 104 | 144.57, 199.53, 308.92 | 90.64 | 90.75 | -0.11 | 1.81 | yes |
| cell_rise (0 to Z) | 650.7 | 26, 52, 104 | 164.10, 221.18, 334.66 | 108.36 | 108.37 | -0.01 | 2.17 | yes |
| cell_rise (0 to Z) | 1500.0 | 26, 52, 104 | 159.11, 217.54, 333.25 | 102.99 | 102.74 | 0.24 | 2.05 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 282.3 ps give t_held -44.55 ps against the limit over the load -43.44 ps, 1.11 ps apart, over 1.00 ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 38.07 | 38.09 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.25 | 3.26 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 45.53 | 45.40 | 0.06 | yes |
| cell_fall (1 to Z) | 38.1 | no | -0.62 | -0.57 | 0.02 | yes |
| cell_rise (0 to Z) | 87.8 | no | 61.04 | 59.86 | 0.39 | yes |
| cell_fall (1 to Z) | 87.8 | no | -9.21 | -9.02 | 0.10 | yes |
| cell_rise (0 to Z) | 202.4 | no | 82.05 | 79.92 | 0.52 | yes |
| cell_fall (1 to Z) | 202.4 | no | -28.81 | -29.13 | 0.16 | yes |
| cell_rise (0 to Z) | 466.5 | no | 102.66 | 99.56 | 0.60 | yes |
| cell_fall (1 to Z) | 466.5 | no | -77.40 | -77.15 | 0.06 | yes |
| cell_rise (0 to Z) | 1075.4 | no | 110.01 | 105.55 | 0.81 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -186.63 | -186.19 | 0.05 | yes |

## sky130_fd_sc_hd__einvp_1

L is 82.56 fF. The disable work ran 1066 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-07 with the largest step tau/400 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 45.0 | 4L to 16L | 0.96, 0.98, 0.96 | 0.97 | 0.03 of 1.00 | 0.02 | yes | 14.5 to 14.6 |
| 23.1 | TE | 17.3 | 67.3 | 42.0 | 4L to 16L | -0.65, -0.64, -0.65 | -0.65 | 0.03 of 1.00 | 0.02 | yes | 16.8 |
| 53.1 | TE | 39.8 | 89.8 | 37.5 | 4L to 16L | -4.07, -4.10, -4.14 | -4.16 | 0.02 of 1.00 | 0.04 | yes | 15.9 to 16.8 |
| 122.5 | TE | 91.9 | 141.9 | 30.4 | 4L to 16L | -12.26, -12.51, -12.66 | -12.79 | 0.03 of 1.00 | 0.15 | yes | 21.0 to 21.4 |
| 282.3 | TE | 211.7 | 261.7 | 12.6 | 4L to 16L | -30.17, -31.42, -32.07 | -32.70 | 0.04 of 1.00 | 0.66 | yes | 30.1 to 32.0 |
| 650.7 | TE | 488.1 | 538.1 | -32.9 | 4L to 64L | -65.05, -71.15, -74.39, -76.05, -76.89 | -77.75 | 0.01 of 1.55 | 0.84 | yes | 51.3 to 52.8 |
| 1500.0 | TE | 1125.0 | 1175.0 | -141.4 | 4L to 128L | -118.90, -147.54, -163.73, -172.36, -176.82, -179.09 | -181.33 | 0.04 of 3.63 | 2.27 | yes | 105.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 75.0 | 125.0 | 191.9 | 4L to 16L | 39.46, 39.46, 39.45 | 39.45 | 0.01 of 1.00 | 0.01 | yes | 95.9 to 96.0 |
| 23.1 | a_27_47# | 79.5 | 129.5 | 209.7 | 4L to 16L | 44.01, 44.01, 44.01 | 44.00 | 0.00 of 1.00 | 0.00 | yes | 100.5 to 100.7 |
| 53.1 | a_27_47# | 91.7 | 141.7 | 229.2 | 4L to 16L | 55.53, 55.54, 55.53 | 55.54 | 0.01 of 1.11 | 0.01 | yes | 114.2 |
| 122.5 | a_27_47# | 121.8 | 171.8 | 255.9 | 4L to 16L | 78.46, 78.44, 78.43 | 78.42 | 0.01 of 1.57 | 0.01 | yes | 144.4 |
| 282.3 | a_27_47# | 181.6 | 231.6 | 294.2 | 4L to 16L | 114.89, 114.82, 114.78 | 114.75 | 0.01 of 2.30 | 0.04 | yes | 198.1 to 198.3 |
| 650.7 | a_27_47# | 273.2 | 323.2 | 354.9 | 4L to 16L | 175.23, 175.08, 174.99 | 174.91 | 0.01 of 3.50 | 0.09 | yes | 279.9 to 281.4 |
| 1500.0 | a_27_47# | 435.4 | 485.4 | 464.1 | 4L to 16L | 285.29, 284.76, 284.59 | 284.33 | 0.10 of 5.69 | 0.17 | yes | 408.3 to 411.3 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -163.73, -163.73, -163.73 | -163.73, -163.73, -163.72 | 0.007 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 284.35, 284.33, 284.61 | 284.59, 284.66, 284.69 | 0.334 | no | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 1500.0 | 16L | 284.59, 284.66, 284.69 | 284.60, 284.67, 284.70 | 0.009 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -179.09, -179.09, -179.08 | -179.08, -179.08, -179.08 | 0.008 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 0.96, 0.96, 0.97 | 0.84, 0.86, 0.81 | 0.153 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 39.46, 39.50, 39.41 | 39.23, 39.26, 39.18 | 0.240 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_1.tt_100C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 0.24 ps, over 0.2 ps (slew 10.0 ps, load 330.23 fF; 39.46, 39.50, 39.41 ps against 39.23, 39.26, 39.18 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 535, 1070, 2140 | 191.87, 345.08, 650.96 | 39.71 | 39.45 | 0.26 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 535, 1070, 2140 | 209.74, 376.10, 708.30 | 44.41 | 44.00 | 0.40 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 535, 1070, 2140 | 229.23, 403.51, 751.52 | 56.07 | 55.54 | 0.53 | 1.11 | yes |
| cell_fall (1 to Z) | 122.5 | 535, 1070, 2140 | 255.88, 434.10, 789.84 | 79.03 | 78.42 | 0.61 | 1.57 | yes |
| cell_fall (1 to Z) | 282.3 | 535, 1070, 2140 | 294.20, 474.87, 835.35 | 115.24 | 114.75 | 0.49 | 2.30 | yes |
| cell_fall (1 to Z) | 650.7 | 535, 1070, 2140 | 354.94, 537.70, 901.51 | 175.57 | 174.91 | 0.66 | 3.50 | yes |
| cell_fall (1 to Z) | 1500.0 | 535, 1070, 2140 | 464.07, 648.39, 1014.38 | 285.01 | 284.33 | 0.68 | 5.69 | yes |
| cell_rise (0 to Z) | 10.0 | 213, 426, 852 | 44.99, 89.29, 177.82 | 0.82 | 0.97 | -0.15 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 213, 426, 852 | 41.99, 85.05, 171.03 | -0.79 | -0.65 | -0.14 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 213, 426, 852 | 37.47, 80.36, 165.51 | -4.16 | -4.16 | 0.00 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 213, 426, 852 | 30.44, 75.64, 165.27 | -13.22 | -12.79 | -0.43 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 213, 426, 852 | 12.59, 61.40, 157.25 | -32.69 | -32.70 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 213, 426, 852 | -32.90, 19.91, 121.49 | -77.62 | -77.75 | 0.12 | 1.55 | yes |
| cell_rise (0 to Z) | 1500.0 | 213, 426, 852 | -141.38, -82.91, 24.73 | -181.25 | -181.33 | 0.08 | 3.63 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 0.15 | 0.16 | 0.00 | yes |
| cell_fall (1 to Z) | 16.5 | no | 41.64 | 41.73 | 0.04 | yes |
| cell_rise (0 to Z) | 38.1 | no | -2.39 | -2.40 | 0.00 | yes |
| cell_fall (1 to Z) | 38.1 | no | 49.76 | 49.77 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | -8.43 | -8.47 | 0.02 | yes |
| cell_fall (1 to Z) | 87.8 | no | 67.91 | 66.98 | 0.27 | yes |
| cell_rise (0 to Z) | 202.4 | no | -22.81 | -22.74 | 0.03 | yes |
| cell_fall (1 to Z) | 202.4 | no | 98.23 | 96.59 | 0.33 | yes |
| cell_rise (0 to Z) | 466.5 | no | -55.32 | -55.22 | 0.03 | yes |
| cell_fall (1 to Z) | 466.5 | no | 146.84 | 144.83 | 0.27 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -129.49 | -129.54 | 0.01 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 232.24 | 229.62 | 0.23 | yes |

## sky130_fd_sc_hd__einvp_8

L is 432.88 fF. The disable work ran 1077 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 51.9 | 4L to 16L | 0.93, 0.94, 0.95 | 0.95 | 0.01 of 1.00 | 0.01 | yes | 24.8 |
| 23.1 | TE | 17.3 | 67.3 | 48.9 | 4L to 16L | -0.67, -0.68, -0.69 | -0.69 | 0.00 of 1.00 | 0.01 | yes | 27.6 |
| 53.1 | TE | 39.8 | 89.8 | 44.2 | 4L to 16L | -4.05, -4.12, -4.17 | -4.21 | 0.01 of 1.00 | 0.04 | yes | 28.8 |
| 122.5 | TE | 91.9 | 141.9 | 34.9 | 4L to 16L | -12.01, -12.42, -12.65 | -12.85 | 0.02 of 1.00 | 0.22 | yes | 34.9 |
| 282.3 | TE | 211.7 | 261.7 | 14.8 | 4L to 16L | -28.90, -30.77, -31.75 | -32.69 | 0.04 of 1.00 | 0.98 | yes | 52.3 to 52.7 |
| 650.7 | TE | 488.1 | 538.1 | -31.2 | 4L to 64L | -59.05, -67.86, -72.66, -75.16, -76.43 | -77.72 | 0.01 of 1.55 | 1.26 | yes | 90.8 to 91.9 |
| 1500.0 | TE | 1125.0 | 1175.0 | -140.2 | 4L to 128L | -93.19, -131.87, -155.03, -167.77, -174.46, -177.87 | -181.21 | 0.12 of 3.62 | 3.42 | yes | 183.2 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 161.6 | 211.6 | 207.0 | 4L to 16L | 72.45, 72.37, 72.34 | 72.30 | 0.01 of 1.45 | 0.03 | yes | 152.0 to 154.5 |
| 23.1 | a_27_47# | 166.2 | 216.2 | 225.4 | 4L to 16L | 77.50, 77.42, 77.39 | 77.35 | 0.01 of 1.55 | 0.03 | yes | 153.2 to 158.4 |
| 53.1 | a_27_47# | 178.0 | 228.0 | 245.6 | 4L to 16L | 89.19, 89.12, 89.10 | 89.06 | 0.01 of 1.78 | 0.02 | yes | 163.6 to 169.6 |
| 122.5 | a_27_47# | 206.9 | 256.9 | 277.5 | 4L to 16L | 115.92, 115.81, 115.77 | 115.72 | 0.01 of 2.31 | 0.04 | yes | 188.5 to 194.4 |
| 282.3 | a_27_47# | 274.2 | 324.2 | 331.9 | 4L to 16L | 168.36, 168.10, 167.99 | 167.87 | 0.02 of 3.36 | 0.11 | yes | 246.5 to 251.5 |
| 650.7 | a_27_47# | 408.1 | 458.1 | 412.7 | 4L to 16L | 249.10, 248.35, 247.99 | 247.62 | 0.01 of 4.95 | 0.36 | yes | 334.7 to 339.4 |
| 1500.0 | a_27_47# | 615.5 | 665.5 | 535.5 | 4L to 16L | 373.05, 371.11, 370.13 | 369.16 | 0.02 of 7.38 | 0.98 | yes | 455.4 to 466.4 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -155.03, -155.03, -155.03 | -155.02, -155.03, -155.02 | 0.006 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 370.13, 370.88, 369.73 | 370.20, 370.95, 369.77 | 0.076 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -177.87, -177.87, -177.88 | -177.87, -177.86, -177.87 | 0.009 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 0.93, 0.94, 0.93 | 0.86, 0.86, 0.85 | 0.080 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 72.45, 72.46, 72.42 | 72.13, 72.13, 72.12 | 0.329 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_8.tt_100C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 0.33 ps, over 0.2 ps (slew 10.0 ps, load 1731.52 fF; 72.45, 72.46, 72.42 ps against 72.13, 72.13, 72.12 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 65, 130, 260 | 207.04, 343.53, 615.53 | 72.50 | 72.30 | 0.20 | 1.45 | yes |
| cell_fall (1 to Z) | 23.1 | 65, 130, 260 | 225.45, 375.16, 673.75 | 77.41 | 77.35 | 0.06 | 1.55 | yes |
| cell_fall (1 to Z) | 53.1 | 65, 130, 260 | 245.57, 403.71, 718.96 | 89.49 | 89.06 | 0.43 | 1.78 | yes |
| cell_fall (1 to Z) | 122.5 | 65, 130, 260 | 277.49, 441.08, 766.91 | 116.60 | 115.72 | 0.89 | 2.31 | yes |
| cell_fall (1 to Z) | 282.3 | 65, 130, 260 | 331.87, 499.21, 831.83 | 168.66 | 167.87 | 0.80 | 3.36 | yes |
| cell_fall (1 to Z) | 650.7 | 65, 130, 260 | 412.75, 582.32, 919.25 | 247.61 | 247.62 | -0.01 | 4.95 | yes |
| cell_fall (1 to Z) | 1500.0 | 65, 130, 260 | 535.45, 706.23, 1046.17 | 367.92 | 369.16 | -1.25 | 7.38 | yes |
| cell_rise (0 to Z) | 10.0 | 26, 52, 104 | 51.87, 102.93, 204.98 | 0.95 | 0.95 | 0.00 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 26, 52, 104 | 48.89, 98.75, 198.31 | -0.67 | -0.69 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 26, 52, 104 | 44.25, 93.82, 192.30 | -4.02 | -4.21 | 0.19 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 26, 52, 104 | 34.88, 84.44, 182.77 | -13.09 | -12.85 | -0.24 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 26, 52, 104 | 14.82, 65.82, 165.99 | -32.55 | -32.69 | 0.14 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 26, 52, 104 | -31.22, 23.25, 128.04 | -77.38 | -77.72 | 0.34 | 1.55 | yes |
| cell_rise (0 to Z) | 1500.0 | 26, 52, 104 | -140.16, -80.44, 29.44 | -180.75 | -181.21 | 0.46 | 3.62 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 0.13 | 0.13 | 0.00 | yes |
| cell_fall (1 to Z) | 16.5 | no | 74.82 | 74.82 | 0.00 | yes |
| cell_rise (0 to Z) | 38.1 | no | -2.44 | -2.45 | 0.01 | yes |
| cell_fall (1 to Z) | 38.1 | no | 83.37 | 83.21 | 0.04 | yes |
| cell_rise (0 to Z) | 87.8 | no | -8.49 | -8.53 | 0.02 | yes |
| cell_fall (1 to Z) | 87.8 | no | 102.55 | 102.39 | 0.03 | yes |
| cell_rise (0 to Z) | 202.4 | no | -22.84 | -22.77 | 0.03 | yes |
| cell_fall (1 to Z) | 202.4 | no | 143.84 | 141.79 | 0.29 | yes |
| cell_rise (0 to Z) | 466.5 | no | -55.29 | -55.20 | 0.03 | yes |
| cell_fall (1 to Z) | 466.5 | no | 212.06 | 207.74 | 0.41 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -129.44 | -129.46 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 313.98 | 308.39 | 0.36 | yes |

## sky130_fd_sc_hd__einvn_4

L is 258.47 fF. The disable work ran 989 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 41.9 | 91.9 | 51.3 | 4L to 16L | 23.72, 23.28, 23.21 | 23.00 | 0.15 of 1.00 | 0.07 | yes | 54.3 |
| 23.1 | a_27_47# | 46.3 | 96.3 | 67.0 | 4L to 16L | 28.28, 28.21, 28.03 | 27.99 | 0.15 of 1.00 | 0.19 | yes | 58.7 to 58.8 |
| 53.1 | a_27_47# | 57.2 | 107.2 | 83.9 | 4L to 16L | 37.37, 37.38, 37.38 | 37.39 | 0.00 of 1.00 | 0.01 | yes | 69.9 |
| 122.5 | a_27_47# | 79.0 | 129.0 | 100.3 | 4L to 16L | 49.21, 49.20, 49.19 | 49.18 | 0.00 of 1.00 | 0.01 | yes | 90.9 to 91.0 |
| 282.3 | a_27_47# | 107.3 | 157.3 | 114.1 | 4L to 16L | 60.18, 60.09, 60.04 | 60.00 | 0.00 of 1.20 | 0.04 | yes | 118.8 |
| 650.7 | a_27_47# | 139.9 | 189.9 | 117.6 | 4L to 16L | 62.37, 62.03, 61.86 | 61.68 | 0.00 of 1.23 | 0.17 | yes | 151.9 to 153.3 |
| 1500.0 | a_27_47# | 169.3 | 219.3 | 89.4 | 4L to 16L | 35.23, 33.97, 33.33 | 32.71 | 0.01 of 1.00 | 0.64 | yes | 185.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 166.9 | 4L to 16L | 4.58, 4.62, 4.66 | 4.68 | 0.02 of 1.00 | 0.04 | yes | 40.5 |
| 23.1 | TE_B | 17.3 | 67.3 | 155.2 | 4L to 16L | 2.22, 2.24, 2.23 | 2.25 | 0.02 of 1.00 | 0.01 | yes | 42.2 |
| 53.1 | TE_B | 39.8 | 89.8 | 146.6 | 4L to 16L | -3.11, -3.12, -3.14 | -3.14 | 0.01 of 1.00 | 0.02 | yes | 45.4 to 45.8 |
| 122.5 | TE_B | 91.9 | 141.9 | 136.2 | 4L to 16L | -14.61, -14.74, -14.82 | -14.89 | 0.02 of 1.00 | 0.08 | yes | 43.9 to 46.3 |
| 282.3 | TE_B | 211.7 | 261.7 | 109.4 | 4L to 16L | -41.68, -42.57, -43.05 | -43.50 | 0.02 of 1.00 | 0.47 | yes | 46.1 to 49.3 |
| 650.7 | TE_B | 488.1 | 538.1 | 44.6 | 4L to 16L | -102.81, -106.78, -108.83 | -110.81 | 0.07 of 2.22 | 2.05 | yes | 54.8 to 61.9 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -108.7 | 4L to 32L | -223.83, -241.99, -251.62, -256.54 | -261.57 | 0.87 of 5.23 | 4.92 | yes | 75.2 to 92.9 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 33.33, 33.44, 33.19 | 33.33, 33.43, 33.18 | 0.011 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -251.62, -251.85, -251.50 | -251.61, -251.84, -251.50 | 0.009 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 32L | -256.54, -256.75, -256.36 | -256.53, -256.75, -256.35 | 0.008 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 23.72, 23.73, 23.70 | 23.38, 23.40, 23.37 | 0.334 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.58, 4.62, 4.62 | 4.90, 5.06, 4.28 | 0.439 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvn_4.tt_100C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 0.44 ps, over 0.2 ps (slew 10.0 ps, load 1033.87 fF; 4.58, 4.62, 4.62 ps against 4.90, 5.06, 4.28 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvn_4.tt_100C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 0.33 ps, over 0.2 ps (slew 10.0 ps, load 1033.87 fF; 23.72, 23.73, 23.70 ps against 23.38, 23.40, 23.37 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 131, 262, 524 | 166.89, 329.57, 654.89 | 4.27 | 4.68 | -0.40 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 131, 262, 524 | 155.17, 308.77, 615.50 | 2.50 | 2.25 | 0.26 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 131, 262, 524 | 146.59, 297.35, 598.20 | -2.84 | -3.14 | 0.30 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 131, 262, 524 | 136.23, 290.75, 597.70 | -14.10 | -14.89 | 0.79 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 131, 262, 524 | 109.44, 267.93, 582.68 | -44.57 | -43.50 | -1.07 | 1.00 | no |
| cell_fall (1 to Z) | 650.7 | 131, 262, 524 | 44.59, 207.28, 528.81 | -110.42 | -110.81 | 0.38 | 2.22 | yes |
| cell_fall (1 to Z) | 1500.0 | 131, 262, 524 | -108.75, 59.74, 388.26 | -260.31 | -261.57 | 1.27 | 5.23 | yes |
| cell_rise (0 to Z) | 10.0 | 52, 104, 208 | 51.35, 79.44, 135.52 | 23.47 | 23.00 | 0.47 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 52, 104, 208 | 67.03, 106.12, 184.21 | 28.13 | 27.99 | 0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 52, 104, 208 | 83.90, 130.74, 224.30 | 37.32 | 37.39 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 52, 104, 208 | 100.30, 152.12, 255.36 | 49.30 | 49.18 | 0.12 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 52, 104, 208 | 114.06, 169.21, 278.91 | 60.08 | 60.00 | 0.08 | 1.20 | yes |
| cell_rise (0 to Z) | 650.7 | 52, 104, 208 | 117.59, 174.82, 288.71 | 61.49 | 61.68 | -0.19 | 1.23 | yes |
| cell_rise (0 to Z) | 1500.0 | 52, 104, 208 | 89.40, 147.93, 264.02 | 32.81 | 32.71 | 0.10 | 1.00 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 282.3 ps give t_held -44.57 ps against the limit over the load -43.50 ps, 1.07 ps apart, over 1.00 ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 26.31 | 25.50 | 0.41 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.45 | 3.46 | 0.00 | yes |
| cell_rise (0 to Z) | 38.1 | no | 33.16 | 32.69 | 0.23 | yes |
| cell_fall (1 to Z) | 38.1 | no | -0.46 | -0.45 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 44.35 | 43.28 | 0.48 | yes |
| cell_fall (1 to Z) | 87.8 | no | -9.20 | -9.01 | 0.09 | yes |
| cell_rise (0 to Z) | 202.4 | no | 56.15 | 54.59 | 0.56 | yes |
| cell_fall (1 to Z) | 202.4 | no | -28.87 | -29.19 | 0.16 | yes |
| cell_rise (0 to Z) | 466.5 | no | 63.04 | 60.84 | 0.70 | yes |
| cell_fall (1 to Z) | 466.5 | no | -77.41 | -77.15 | 0.07 | yes |
| cell_rise (0 to Z) | 1075.4 | no | 50.26 | 47.19 | 1.22 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -186.65 | -186.19 | 0.05 | yes |
