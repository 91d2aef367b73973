# Disable arcs at ss_100C_1v60, plain netlist

Written by `unfloat-audit report --corner ss_100C_1v60 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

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

L is 159.45 fF. The disable work ran 956 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 35.2 | 85.2 | 71.3 | 4L to 16L | 22.33, 22.31, 21.98 | 21.97 | 0.31 of 1.00 | 0.32 | yes | 63.0 |
| 28.2 | a_193_369# | 42.6 | 92.6 | 93.1 | 4L to 16L | 30.27, 30.24, 30.24 | 30.22 | 0.01 of 1.00 | 0.00 | yes | 72.6 |
| 79.4 | a_193_369# | 64.9 | 114.9 | 118.3 | 4L to 16L | 46.13, 46.12, 46.13 | 46.12 | 0.02 of 1.00 | 0.01 | yes | 98.0 to 98.2 |
| 223.6 | a_193_369# | 106.2 | 156.2 | 146.5 | 4L to 16L | 70.00, 69.99, 70.01 | 70.01 | 0.02 of 1.40 | 0.01 | yes | 152.4 to 152.5 |
| 630.0 | a_193_369# | 174.2 | 224.2 | 176.5 | 4L to 16L | 99.08, 99.05, 99.06 | 99.04 | 0.02 of 1.98 | 0.00 | yes | 234.4 to 236.3 |
| 1774.8 | a_193_369# | 272.1 | 322.1 | 188.1 | 4L to 16L | 111.42, 111.13, 111.01 | 110.87 | 0.03 of 2.22 | 0.12 | yes | 385.4 to 387.4 |
| 5000.0 | a_193_369# | 376.1 | 426.1 | 104.2 | 4L to 16L | 32.10, 30.11, 29.23 | 28.24 | 0.12 of 1.00 | 0.88 | yes | 600.0 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 234.5 | 4L to 16L | 6.49, 6.56, 6.61 | 6.64 | 0.01 of 1.00 | 0.05 | yes | 54.2 |
| 28.2 | TE_B | 21.1 | 71.1 | 213.3 | 4L to 16L | 0.92, 1.00, 1.15 | 1.19 | 0.11 of 1.00 | 0.15 | yes | 50.9 |
| 79.4 | TE_B | 59.5 | 109.5 | 201.7 | 4L to 16L | -13.78, -13.77, -13.73 | -13.73 | 0.03 of 1.00 | 0.04 | yes | 50.7 |
| 223.6 | TE_B | 167.7 | 217.7 | 166.6 | 4L to 16L | -52.95, -53.06, -53.08 | -53.14 | 0.04 of 1.06 | 0.02 | yes | 48.3 |
| 630.0 | TE_B | 472.5 | 522.5 | 55.6 | 4L to 16L | -167.18, -168.25, -168.74 | -169.27 | 0.04 of 3.39 | 0.49 | yes | 17.0 to 19.0 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -267.8 | 4L to 16L | -479.07, -485.95, -489.47 | -492.91 | 0.07 of 9.86 | 3.51 | yes | -76.9 to -74.4 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -1187.9 | 4L to 16L | -1287.25, -1338.64, -1365.81 | -1391.51 | 1.47 of 27.83 | 27.16 | yes | -338.4 to -338.0 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 29.23, 29.20, 29.15 | 29.22, 29.19, 29.13 | 0.025 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -1365.81, -1365.84, -1365.79 | -1365.80, -1365.83, -1365.78 | 0.011 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 22.33, 22.32, 22.19 | 22.05, 22.02, 21.97 | 0.305 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 6.49, 6.73, 6.32 | 5.51, 5.56, 5.49 | 1.176 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_1.ss_100C_1v60.plain: opening the tails 500 ps later moves the fall disable constants by 1.18 ps, over 0.2 ps (slew 10.0 ps, load 637.78 fF; 6.49, 6.73, 6.32 ps against 5.51, 5.56, 5.49 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_1.ss_100C_1v60.plain: opening the tails 500 ps later moves the rise disable constants by 0.30 ps, over 0.2 ps (slew 10.0 ps, load 637.78 fF; 22.33, 22.32, 22.19 ps against 22.05, 22.02, 21.97 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 771, 1542, 3084 | 234.54, 463.81, 921.60 | 6.76 | 6.64 | 0.11 | 1.00 | yes |
| cell_fall (1 to Z) | 28.2 | 771, 1542, 3084 | 213.34, 426.68, 852.57 | 1.60 | 1.19 | 0.41 | 1.00 | yes |
| cell_fall (1 to Z) | 79.4 | 771, 1542, 3084 | 201.74, 418.31, 850.42 | -12.74 | -13.73 | 0.98 | 1.00 | yes |
| cell_fall (1 to Z) | 223.6 | 771, 1542, 3084 | 166.65, 392.30, 839.72 | -51.22 | -53.14 | 1.92 | 1.06 | no |
| cell_fall (1 to Z) | 630.0 | 771, 1542, 3084 | 55.63, 288.43, 750.55 | -170.21 | -169.27 | -0.94 | 3.39 | yes |
| cell_fall (1 to Z) | 1774.8 | 771, 1542, 3084 | -267.78, -27.26, 444.96 | -490.64 | -492.91 | 2.27 | 9.86 | yes |
| cell_fall (1 to Z) | 5000.0 | 771, 1542, 3084 | -1187.89, -934.67, -452.26 | -1393.04 | -1391.51 | -1.53 | 27.83 | yes |
| cell_rise (0 to Z) | 10.0 | 288, 576, 1152 | 71.30, 120.38, 218.57 | 22.17 | 21.97 | 0.20 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 288, 576, 1152 | 93.12, 156.18, 282.27 | 30.15 | 30.22 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 288, 576, 1152 | 118.26, 190.58, 335.08 | 46.19 | 46.12 | 0.08 | 1.00 | yes |
| cell_rise (0 to Z) | 223.6 | 288, 576, 1152 | 146.54, 223.79, 377.81 | 70.26 | 70.01 | 0.26 | 1.40 | yes |
| cell_rise (0 to Z) | 630.0 | 288, 576, 1152 | 176.50, 255.38, 412.47 | 98.95 | 99.04 | -0.10 | 1.98 | yes |
| cell_rise (0 to Z) | 1774.8 | 288, 576, 1152 | 188.06, 267.09, 424.27 | 110.79 | 110.87 | -0.08 | 2.22 | yes |
| cell_rise (0 to Z) | 5000.0 | 288, 576, 1152 | 104.23, 183.71, 340.67 | 28.71 | 28.24 | 0.48 | 1.00 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 223.6 ps give t_held -51.22 ps against the limit over the load -53.14 ps, 1.92 ps apart, over 1.06 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 26.46 | 26.10 | 0.18 | yes |
| cell_fall (1 to Z) | 19.1 | no | 4.07 | 3.92 | 0.08 | yes |
| cell_rise (0 to Z) | 53.8 | no | 39.26 | 38.17 | 0.55 | yes |
| cell_fall (1 to Z) | 53.8 | no | -6.44 | -6.27 | 0.09 | yes |
| cell_rise (0 to Z) | 151.5 | no | 60.04 | 58.06 | 0.66 | yes |
| cell_fall (1 to Z) | 151.5 | no | -33.63 | -33.43 | 0.10 | yes |
| cell_rise (0 to Z) | 426.8 | no | 88.27 | 84.52 | 0.85 | yes |
| cell_fall (1 to Z) | 426.8 | no | -110.73 | -111.21 | 0.09 | yes |
| cell_rise (0 to Z) | 1202.4 | no | 111.45 | 104.95 | 1.17 | yes |
| cell_fall (1 to Z) | 1202.4 | no | -332.11 | -331.09 | 0.06 | yes |
| cell_rise (0 to Z) | 3387.4 | no | 79.71 | 69.55 | 2.55 | yes |
| cell_fall (1 to Z) | 3387.4 | no | -942.62 | -942.21 | 0.01 | yes |

## sky130_fd_sc_hd__ebufn_2

L is 266.59 fF. The disable work ran 989 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-07 with the largest step tau/400 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 51.3 | 101.3 | 77.1 | 4L to 16L | 28.67, 28.66, 28.65 | 28.64 | 0.00 of 1.00 | 0.01 | yes | 83.0 |
| 28.2 | a_214_47# | 58.9 | 108.9 | 98.3 | 4L to 16L | 36.41, 36.45, 36.45 | 36.47 | 0.02 of 1.00 | 0.00 | yes | 92.6 |
| 79.4 | a_214_47# | 80.9 | 130.9 | 126.8 | 4L to 16L | 55.68, 55.70, 55.71 | 55.72 | 0.00 of 1.11 | 0.01 | yes | 117.4 to 117.6 |
| 223.6 | a_214_47# | 133.9 | 183.9 | 163.1 | 4L to 16L | 88.14, 88.18, 88.20 | 88.22 | 0.00 of 1.76 | 0.02 | yes | 176.5 to 176.9 |
| 630.0 | a_214_47# | 223.4 | 273.4 | 209.1 | 4L to 16L | 133.43, 133.38, 133.37 | 133.34 | 0.01 of 2.67 | 0.02 | yes | 280.4 |
| 1774.8 | a_214_47# | 362.4 | 412.4 | 251.2 | 4L to 16L | 176.70, 176.21, 175.99 | 175.74 | 0.03 of 3.51 | 0.22 | yes | 463.9 to 464.6 |
| 5000.0 | a_214_47# | 540.0 | 590.0 | 219.0 | 4L to 16L | 150.97, 147.99, 146.50 | 145.02 | 0.00 of 2.90 | 1.49 | yes | 750.1 to 759.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 225.2 | 4L to 16L | 6.19, 6.11, 6.00 | 5.96 | 0.06 of 1.00 | 0.10 | yes | 60.9 to 61.6 |
| 28.2 | TE_B | 21.1 | 71.1 | 205.6 | 4L to 16L | 1.31, 1.29, 1.28 | 1.27 | 0.00 of 1.00 | 0.01 | yes | 62.9 to 63.2 |
| 79.4 | TE_B | 59.5 | 109.5 | 187.4 | 4L to 16L | -14.00, -13.92, -13.63 | -13.59 | 0.24 of 1.00 | 0.28 | yes | 65.3 to 65.4 |
| 223.6 | TE_B | 167.7 | 217.7 | 150.0 | 4L to 16L | -53.77, -53.92, -53.84 | -53.92 | 0.16 of 1.08 | 0.08 | yes | 55.9 to 56.3 |
| 630.0 | TE_B | 472.5 | 522.5 | 36.6 | 4L to 16L | -169.47, -170.69, -171.15 | -171.76 | 0.15 of 3.44 | 0.46 | yes | 14.3 to 15.1 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -291.1 | 4L to 16L | -481.92, -489.89, -493.78 | -497.76 | 0.10 of 9.96 | 3.89 | yes | -94.5 to -94.3 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -1222.0 | 4L to 32L | -1284.28, -1343.66, -1375.28, -1391.58 | -1408.20 | 3.22 of 28.16 | 16.30 | yes | -429.2 to -429.0 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 146.38, 146.32, 146.37 | 146.50, 146.39, 146.65 | 0.286 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -1375.28, -1375.31, -1375.28 | -1375.27, -1375.30, -1375.26 | 0.019 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | 146.50, 146.39, 146.65 | 146.63, 146.55, 146.65 | 0.168 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 32L | -1391.58, -1391.61, -1391.56 | -1391.57, -1391.60, -1391.56 | 0.010 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 28.67, 28.68, 28.65 | 28.50, 28.51, 28.47 | 0.175 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 6.19, 6.53, 6.09 | 5.23, 5.27, 5.22 | 1.264 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.ss_100C_1v60.plain: opening the tails 500 ps later moves the fall disable constants by 1.26 ps, over 0.2 ps (slew 10.0 ps, load 1066.37 fF; 6.19, 6.53, 6.09 ps against 5.23, 5.27, 5.22 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 373, 746, 1492 | 225.22, 445.41, 884.85 | 6.88 | 5.96 | 0.92 | 1.00 | yes |
| cell_fall (1 to Z) | 28.2 | 373, 746, 1492 | 205.60, 411.40, 822.20 | 1.41 | 1.27 | 0.13 | 1.00 | yes |
| cell_fall (1 to Z) | 79.4 | 373, 746, 1492 | 187.39, 390.15, 794.60 | -13.23 | -13.59 | 0.36 | 1.00 | yes |
| cell_fall (1 to Z) | 223.6 | 373, 746, 1492 | 150.01, 360.22, 776.72 | -52.34 | -53.92 | 1.57 | 1.08 | no |
| cell_fall (1 to Z) | 630.0 | 373, 746, 1492 | 36.62, 252.67, 681.19 | -172.25 | -171.76 | -0.49 | 3.44 | yes |
| cell_fall (1 to Z) | 1774.8 | 373, 746, 1492 | -291.13, -67.77, 369.64 | -495.87 | -497.76 | 1.90 | 9.96 | yes |
| cell_fall (1 to Z) | 5000.0 | 373, 746, 1492 | -1222.01, -985.64, -538.45 | -1407.27 | -1408.20 | 0.93 | 28.16 | yes |
| cell_rise (0 to Z) | 10.0 | 141, 282, 564 | 77.09, 125.92, 223.53 | 28.38 | 28.64 | -0.26 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 141, 282, 564 | 98.28, 160.36, 284.41 | 36.45 | 36.47 | -0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 141, 282, 564 | 126.80, 198.14, 340.62 | 55.86 | 55.72 | 0.14 | 1.11 | yes |
| cell_rise (0 to Z) | 223.6 | 141, 282, 564 | 163.12, 239.06, 390.29 | 88.48 | 88.22 | 0.26 | 1.76 | yes |
| cell_rise (0 to Z) | 630.0 | 141, 282, 564 | 209.13, 286.39, 440.32 | 133.04 | 133.34 | -0.30 | 2.67 | yes |
| cell_rise (0 to Z) | 1774.8 | 141, 282, 564 | 251.17, 328.61, 482.47 | 175.77 | 175.74 | 0.03 | 3.51 | yes |
| cell_rise (0 to Z) | 5000.0 | 141, 282, 564 | 219.00, 296.99, 450.73 | 145.51 | 145.02 | 0.49 | 2.90 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 223.6 ps give t_held -52.34 ps against the limit over the load -53.92 ps, 1.57 ps apart, over 1.08 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 32.56 | 32.55 | 0.00 | yes |
| cell_fall (1 to Z) | 19.1 | no | 3.68 | 3.62 | 0.03 | yes |
| cell_rise (0 to Z) | 53.8 | no | 46.81 | 46.09 | 0.31 | yes |
| cell_fall (1 to Z) | 53.8 | no | -5.91 | -6.16 | 0.13 | yes |
| cell_rise (0 to Z) | 151.5 | no | 74.39 | 71.97 | 0.65 | yes |
| cell_fall (1 to Z) | 151.5 | no | -34.00 | -33.75 | 0.12 | yes |
| cell_rise (0 to Z) | 426.8 | no | 115.23 | 110.78 | 0.77 | yes |
| cell_fall (1 to Z) | 426.8 | no | -112.54 | -112.84 | 0.05 | yes |
| cell_rise (0 to Z) | 1202.4 | no | 162.67 | 154.54 | 1.00 | yes |
| cell_fall (1 to Z) | 1202.4 | no | -335.77 | -334.76 | 0.06 | yes |
| cell_rise (0 to Z) | 3387.4 | no | 174.12 | 160.38 | 1.58 | yes |
| cell_fall (1 to Z) | 3387.4 | no | -951.52 | -952.98 | 0.03 | yes |

## sky130_fd_sc_hd__ebufn_8

L is 843.36 fF. The disable work ran 978 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 90.9 | 140.9 | 89.1 | 4L to 16L | 42.88, 42.77, 42.50 | 42.44 | 0.21 of 1.00 | 0.27 | yes | 117.2 to 118.2 |
| 28.2 | a_301_47# | 98.5 | 148.5 | 110.2 | 4L to 16L | 50.70, 50.66, 50.24 | 50.23 | 0.40 of 1.00 | 0.42 | yes | 125.1 to 126.0 |
| 79.4 | a_301_47# | 120.1 | 170.1 | 140.7 | 4L to 16L | 71.61, 71.59, 71.45 | 71.43 | 0.13 of 1.43 | 0.14 | yes | 146.7 to 148.0 |
| 223.6 | a_301_47# | 181.4 | 231.4 | 188.5 | 4L to 16L | 115.22, 115.18, 115.15 | 115.13 | 0.01 of 2.30 | 0.03 | yes | 213.9 |
| 630.0 | a_301_47# | 299.0 | 349.0 | 253.3 | 4L to 16L | 179.27, 179.05, 178.97 | 178.86 | 0.03 of 3.58 | 0.08 | yes | 352.4 to 353.0 |
| 1774.8 | a_301_47# | 481.2 | 531.2 | 321.6 | 4L to 16L | 250.00, 248.71, 248.20 | 247.56 | 0.14 of 4.95 | 0.50 | yes | 599.6 to 609.0 |
| 5000.0 | a_301_47# | 710.1 | 760.1 | 307.1 | 4L to 16L | 247.29, 241.14, 238.28 | 235.21 | 0.21 of 4.70 | 2.86 | yes | 1021.1 to 1024.0 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 225.7 | 4L to 16L | 5.03, 5.05, 4.52 | 4.53 | 0.55 of 1.00 | 0.54 | yes | 78.2 |
| 28.2 | TE_B | 21.1 | 71.1 | 206.9 | 4L to 16L | -0.07, -0.10, -0.28 | -0.29 | 0.17 of 1.00 | 0.18 | yes | 82.2 to 82.5 |
| 79.4 | TE_B | 59.5 | 109.5 | 185.4 | 4L to 16L | -14.46, -14.52, -14.70 | -14.73 | 0.14 of 1.00 | 0.17 | yes | 82.0 |
| 223.6 | TE_B | 167.7 | 217.7 | 143.5 | 4L to 16L | -53.63, -53.81, -53.70 | -53.79 | 0.21 of 1.08 | 0.11 | yes | 64.2 to 64.4 |
| 630.0 | TE_B | 472.5 | 522.5 | 28.4 | 4L to 16L | -169.01, -170.56, -171.30 | -172.07 | 0.04 of 3.44 | 0.73 | yes | 12.0 to 12.2 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -300.6 | 4L to 16L | -477.79, -487.76, -492.84 | -497.82 | 0.09 of 9.96 | 5.07 | yes | -138.5 to -119.9 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -1232.8 | 4L to 32L | -1254.62, -1327.42, -1366.78, -1387.22 | -1408.14 | 4.95 of 28.16 | 20.44 | yes | -541.8 to -539.6 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 238.28, 238.19, 238.32 | 238.16, 238.04, 238.34 | 0.145 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -1366.78, -1366.81, -1366.77 | -1366.77, -1366.80, -1366.75 | 0.024 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 32L | -1387.22, -1387.25, -1387.21 | -1387.21, -1387.24, -1387.20 | 0.010 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 42.88, 42.85, 42.83 | 42.61, 42.56, 42.53 | 0.295 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 5.03, 5.09, 4.98 | 5.24, 5.28, 5.21 | 0.233 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_8.ss_100C_1v60.plain: opening the tails 500 ps later moves the fall disable constants by 0.23 ps, over 0.2 ps (slew 10.0 ps, load 3373.44 fF; 5.03, 5.09, 4.98 ps against 5.24, 5.28, 5.21 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_8.ss_100C_1v60.plain: opening the tails 500 ps later moves the rise disable constants by 0.30 ps, over 0.2 ps (slew 10.0 ps, load 3373.44 fF; 42.88, 42.85, 42.83 ps against 42.61, 42.56, 42.53 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 89, 178, 356 | 225.70, 446.14, 886.44 | 6.41 | 4.53 | 1.88 | 1.00 | no |
| cell_fall (1 to Z) | 28.2 | 89, 178, 356 | 206.92, 413.98, 827.32 | 1.43 | -0.29 | 1.72 | 1.00 | no |
| cell_fall (1 to Z) | 79.4 | 89, 178, 356 | 185.44, 386.23, 786.75 | -13.25 | -14.73 | 1.48 | 1.00 | no |
| cell_fall (1 to Z) | 223.6 | 89, 178, 356 | 143.48, 347.30, 751.04 | -52.52 | -53.79 | 1.27 | 1.08 | no |
| cell_fall (1 to Z) | 630.0 | 89, 178, 356 | 28.41, 236.50, 648.99 | -172.32 | -172.07 | -0.24 | 3.44 | yes |
| cell_fall (1 to Z) | 1774.8 | 89, 178, 356 | -300.60, -85.98, 333.57 | -495.84 | -497.82 | 1.98 | 9.96 | yes |
| cell_fall (1 to Z) | 5000.0 | 89, 178, 356 | -1232.77, -1005.10, -576.50 | -1406.95 | -1408.14 | 1.18 | 28.16 | yes |
| cell_rise (0 to Z) | 10.0 | 35, 69, 138 | 89.13, 136.10, 229.69 | 42.87 | 42.44 | 0.43 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 35, 69, 138 | 110.16, 170.41, 290.44 | 50.84 | 50.23 | 0.61 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 35, 69, 138 | 140.65, 210.53, 349.73 | 71.85 | 71.43 | 0.42 | 1.43 | yes |
| cell_rise (0 to Z) | 223.6 | 35, 69, 138 | 188.45, 263.02, 411.45 | 115.28 | 115.13 | 0.15 | 2.30 | yes |
| cell_rise (0 to Z) | 630.0 | 35, 69, 138 | 253.26, 329.14, 480.29 | 178.59 | 178.86 | -0.27 | 3.58 | yes |
| cell_rise (0 to Z) | 1774.8 | 35, 69, 138 | 321.58, 397.77, 548.90 | 247.90 | 247.56 | 0.34 | 4.95 | yes |
| cell_rise (0 to Z) | 5000.0 | 35, 69, 138 | 307.09, 384.02, 535.15 | 235.61 | 235.21 | 0.40 | 4.70 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 6.41 ps against the limit over the load 4.53 ps, 1.88 ps apart, over 1.00 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 46.90 | 46.33 | 0.24 | yes |
| cell_fall (1 to Z) | 19.1 | no | 2.22 | 2.12 | 0.05 | yes |
| cell_rise (0 to Z) | 53.8 | no | 61.11 | 60.83 | 0.09 | yes |
| cell_fall (1 to Z) | 53.8 | no | -7.55 | -7.51 | 0.02 | yes |
| cell_rise (0 to Z) | 151.5 | no | 96.24 | 93.28 | 0.61 | yes |
| cell_fall (1 to Z) | 151.5 | no | -34.02 | -34.26 | 0.12 | yes |
| cell_rise (0 to Z) | 426.8 | no | 152.75 | 146.99 | 0.75 | yes |
| cell_fall (1 to Z) | 426.8 | no | -112.52 | -112.93 | 0.07 | yes |
| cell_rise (0 to Z) | 1202.4 | no | 224.02 | 213.21 | 0.97 | yes |
| cell_fall (1 to Z) | 1202.4 | no | -335.98 | -334.95 | 0.06 | yes |
| cell_rise (0 to Z) | 3387.4 | no | 260.87 | 241.38 | 1.49 | yes |
| cell_fall (1 to Z) | 3387.4 | no | -950.98 | -952.98 | 0.04 | yes |

## sky130_fd_sc_hd__einvp_1

L is 159.89 fF. The disable work ran 1044 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-08 with the largest step tau/800 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 70.8 | 4L to 16L | 0.84, 0.82, 0.86 | 0.85 | 0.04 of 1.00 | 0.03 | yes | 24.9 to 25.3 |
| 28.2 | TE | 21.1 | 71.1 | 64.1 | 4L to 16L | -3.06, -3.07, -3.05 | -3.05 | 0.04 of 1.00 | 0.03 | yes | 27.5 to 27.6 |
| 79.4 | TE | 59.5 | 109.5 | 51.7 | 4L to 16L | -13.60, -13.66, -13.65 | -13.68 | 0.03 of 1.00 | 0.01 | yes | 20.6 |
| 223.6 | TE | 167.7 | 217.7 | 22.2 | 4L to 16L | -44.12, -44.44, -44.56 | -44.72 | 0.03 of 1.00 | 0.12 | yes | 5.9 to 7.9 |
| 630.0 | TE | 472.5 | 522.5 | -62.3 | 4L to 16L | -126.70, -128.85, -129.90 | -130.97 | 0.02 of 2.62 | 1.05 | yes | -19.7 to -15.0 |
| 1774.8 | TE | 1331.1 | 1381.1 | -309.5 | 4L to 32L | -339.44, -355.48, -363.90, -368.24 | -372.63 | 0.71 of 7.45 | 4.34 | yes | -109.7 to -109.5 |
| 5000.0 | TE | 3750.0 | 3800.0 | -1012.7 | 4L to 64L | -819.01, -925.74, -986.82, -1019.60, -1036.61 | -1053.68 | 0.28 of 21.07 | 17.01 | yes | -456.8 to -452.0 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 115.5 | 165.5 | 257.9 | 4L to 16L | 57.53, 57.53, 57.53 | 57.53 | 0.01 of 1.15 | 0.01 | yes | 180.8 |
| 28.2 | a_27_47# | 122.8 | 172.8 | 290.1 | 4L to 16L | 65.15, 65.14, 65.14 | 65.14 | 0.01 of 1.30 | 0.00 | yes | 187.0 to 187.8 |
| 79.4 | a_27_47# | 147.5 | 197.5 | 326.9 | 4L to 16L | 89.52, 89.53, 89.54 | 89.54 | 0.01 of 1.79 | 0.01 | yes | 213.1 to 213.7 |
| 223.6 | a_27_47# | 221.2 | 271.2 | 391.9 | 4L to 16L | 151.35, 151.35, 151.35 | 151.35 | 0.00 of 3.03 | 0.00 | yes | 288.1 to 288.5 |
| 630.0 | a_27_47# | 401.5 | 451.5 | 510.4 | 4L to 16L | 271.39, 271.31, 271.32 | 271.28 | 0.04 of 5.43 | 0.00 | yes | 466.5 to 467.2 |
| 1774.8 | a_27_47# | 742.7 | 792.7 | 730.1 | 4L to 16L | 493.87, 493.45, 493.24 | 493.02 | 0.00 of 9.86 | 0.21 | yes | 769.7 to 776.1 |
| 5000.0 | a_27_47# | 1398.5 | 1448.5 | 1155.2 | 4L to 16L | 921.45, 919.75, 918.88 | 918.03 | 0.03 of 18.36 | 0.87 | yes | 1319.4 to 1324.6 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -986.82, -986.89, -986.77 | -986.82, -986.89, -986.77 | 0.004 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 918.51, 919.49, 917.68 | 918.71, 919.65, 917.97 | 0.289 | no | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | 918.71, 919.65, 917.97 | 918.88, 919.87, 917.97 | 0.222 | no | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 5000.0 | 16L | 918.88, 919.87, 917.97 | 918.92, 919.90, 918.04 | 0.065 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 64L | -1036.61, -1036.67, -1036.57 | -1036.58, -1036.64, -1036.55 | 0.030 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 0.84, 0.85, 0.83 | 0.85, 0.88, 0.85 | 0.034 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 57.53, 57.57, 57.49 | 57.31, 57.35, 57.29 | 0.223 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_1.ss_100C_1v60.plain: opening the tails 500 ps later moves the fall disable constants by 0.22 ps, over 0.2 ps (slew 10.0 ps, load 639.57 fF; 57.53, 57.57, 57.49 ps against 57.31, 57.35, 57.29 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 771, 1542, 3084 | 257.87, 459.10, 860.66 | 58.41 | 57.53 | 0.87 | 1.15 | yes |
| cell_fall (1 to Z) | 28.2 | 771, 1542, 3084 | 290.14, 515.61, 965.71 | 66.35 | 65.14 | 1.21 | 1.30 | yes |
| cell_fall (1 to Z) | 79.4 | 771, 1542, 3084 | 326.91, 564.78, 1039.53 | 91.02 | 89.54 | 1.49 | 1.79 | yes |
| cell_fall (1 to Z) | 223.6 | 771, 1542, 3084 | 391.91, 633.53, 1115.75 | 152.32 | 151.35 | 0.97 | 3.03 | yes |
| cell_fall (1 to Z) | 630.0 | 771, 1542, 3084 | 510.39, 753.01, 1236.08 | 272.08 | 271.28 | 0.81 | 5.43 | yes |
| cell_fall (1 to Z) | 1774.8 | 771, 1542, 3084 | 730.10, 973.21, 1456.64 | 492.55 | 493.02 | -0.47 | 9.86 | yes |
| cell_fall (1 to Z) | 5000.0 | 771, 1542, 3084 | 1155.21, 1398.23, 1882.04 | 916.64 | 918.03 | -1.39 | 18.36 | yes |
| cell_rise (0 to Z) | 10.0 | 288, 576, 1152 | 70.77, 140.88, 280.99 | 0.87 | 0.85 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 288, 576, 1152 | 64.13, 131.72, 266.69 | -3.04 | -3.05 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 288, 576, 1152 | 51.68, 118.73, 251.92 | -13.55 | -13.68 | 0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 223.6 | 288, 576, 1152 | 22.25, 91.90, 229.95 | -44.89 | -44.72 | -0.17 | 1.00 | yes |
| cell_rise (0 to Z) | 630.0 | 288, 576, 1152 | -62.28, 13.09, 160.34 | -130.66 | -130.97 | 0.31 | 2.62 | yes |
| cell_rise (0 to Z) | 1774.8 | 288, 576, 1152 | -309.48, -226.98, -71.77 | -372.40 | -372.63 | 0.23 | 7.45 | yes |
| cell_rise (0 to Z) | 5000.0 | 288, 576, 1152 | -1012.74, -916.92, -752.81 | -1053.51 | -1053.68 | 0.16 | 21.07 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | -1.12 | -1.10 | 0.01 | yes |
| cell_fall (1 to Z) | 19.1 | no | 61.16 | 61.34 | 0.06 | yes |
| cell_rise (0 to Z) | 53.8 | no | -8.34 | -8.36 | 0.01 | yes |
| cell_fall (1 to Z) | 53.8 | no | 77.23 | 77.34 | 0.03 | yes |
| cell_rise (0 to Z) | 151.5 | no | -29.18 | -29.20 | 0.01 | yes |
| cell_fall (1 to Z) | 151.5 | no | 122.53 | 120.44 | 0.34 | yes |
| cell_rise (0 to Z) | 426.8 | no | -88.04 | -87.84 | 0.04 | yes |
| cell_fall (1 to Z) | 426.8 | no | 217.18 | 211.31 | 0.54 | yes |
| cell_rise (0 to Z) | 1202.4 | no | -251.46 | -251.80 | 0.03 | yes |
| cell_fall (1 to Z) | 1202.4 | no | 393.49 | 382.15 | 0.58 | yes |
| cell_rise (0 to Z) | 3387.4 | no | -713.26 | -713.15 | 0.00 | yes |
| cell_fall (1 to Z) | 3387.4 | no | 722.88 | 705.53 | 0.48 | yes |

## sky130_fd_sc_hd__einvp_8

L is 961.67 fF. The disable work ran 1055 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-07 with the largest step tau/400 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 75.1 | 4L to 16L | 0.82, 0.86, 0.38 | 0.40 | 0.50 of 1.00 | 0.48 | yes | 35.5 |
| 28.2 | TE | 21.1 | 71.1 | 68.6 | 4L to 16L | -3.07, -3.08, -3.33 | -3.34 | 0.25 of 1.00 | 0.25 | yes | 38.2 to 38.3 |
| 79.4 | TE | 59.5 | 109.5 | 56.1 | 4L to 16L | -13.60, -13.67, -13.72 | -13.75 | 0.02 of 1.00 | 0.05 | yes | 31.3 to 31.8 |
| 223.6 | TE | 167.7 | 217.7 | 24.1 | 4L to 16L | -44.00, -44.40, -44.56 | -44.76 | 0.03 of 1.00 | 0.17 | yes | 17.6 to 18.3 |
| 630.0 | TE | 472.5 | 522.5 | -63.0 | 4L to 16L | -125.33, -128.14, -129.56 | -130.97 | 0.02 of 2.62 | 1.43 | yes | -4.6 to -4.2 |
| 1774.8 | TE | 1331.1 | 1381.1 | -311.4 | 4L to 32L | -329.43, -350.05, -361.08, -366.80 | -372.62 | 1.23 of 7.45 | 5.72 | yes | -66.8 |
| 5000.0 | TE | 3750.0 | 3800.0 | -1015.6 | 4L to 128L | -757.95, -888.34, -966.01, -1008.59, -1030.92, -1042.36 | -1053.49 | 0.39 of 21.07 | 11.44 | yes | -250.3 to -249.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 220.7 | 270.7 | 258.9 | 4L to 16L | 91.02, 91.06, 90.90 | 90.92 | 0.19 of 1.82 | 0.16 | yes | 207.8 to 208.5 |
| 28.2 | a_27_47# | 229.1 | 279.1 | 291.2 | 4L to 16L | 99.65, 99.70, 99.83 | 99.85 | 0.11 of 2.00 | 0.13 | yes | 215.0 to 215.8 |
| 79.4 | a_27_47# | 253.7 | 303.7 | 328.1 | 4L to 16L | 124.33, 124.30, 124.43 | 124.41 | 0.15 of 2.49 | 0.13 | yes | 239.0 to 239.1 |
| 223.6 | a_27_47# | 325.1 | 375.1 | 400.0 | 4L to 16L | 191.45, 191.42, 191.50 | 191.49 | 0.10 of 3.83 | 0.09 | yes | 303.2 to 304.2 |
| 630.0 | a_27_47# | 528.5 | 578.5 | 549.5 | 4L to 16L | 341.51, 341.27, 341.30 | 341.18 | 0.15 of 6.82 | 0.03 | yes | 461.8 to 464.8 |
| 1774.8 | a_27_47# | 962.0 | 1012.0 | 821.8 | 4L to 16L | 615.19, 614.09, 613.60 | 613.05 | 0.07 of 12.26 | 0.48 | yes | 719.3 to 728.7 |
| 5000.0 | a_27_47# | 1769.7 | 1819.7 | 1314.3 | 4L to 16L | 1113.92, 1109.74, 1107.63 | 1105.54 | 0.01 of 22.11 | 2.10 | yes | 1095.8 to 1128.7 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -966.01, -966.08, -965.96 | -965.98, -966.05, -965.94 | 0.035 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 1107.42, 1107.78, 1106.54 | 1107.63, 1107.99, 1106.76 | 0.223 | no | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | 1107.63, 1107.99, 1106.76 | 1107.73, 1108.08, 1106.86 | 0.100 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 128L | -1042.36, -1042.42, -1042.32 | -1042.35, -1042.40, -1042.32 | 0.018 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 0.82, 0.83, 0.82 | 0.82, 0.82, 0.82 | 0.006 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 91.02, 90.96, 90.93 | 90.75, 90.68, 90.66 | 0.281 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_8.ss_100C_1v60.plain: opening the tails 500 ps later moves the fall disable constants by 0.28 ps, over 0.2 ps (slew 10.0 ps, load 3846.70 fF; 91.02, 90.96, 90.93 ps against 90.75, 90.68, 90.66 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 89, 178, 356 | 258.95, 429.71, 768.95 | 92.76 | 90.92 | 1.84 | 1.82 | no |
| cell_fall (1 to Z) | 28.2 | 89, 178, 356 | 291.18, 484.97, 870.89 | 100.74 | 99.85 | 0.88 | 2.00 | yes |
| cell_fall (1 to Z) | 79.4 | 89, 178, 356 | 328.06, 534.17, 944.60 | 125.52 | 124.41 | 1.11 | 2.49 | yes |
| cell_fall (1 to Z) | 223.6 | 89, 178, 356 | 400.04, 611.72, 1033.10 | 192.33 | 191.49 | 0.84 | 3.83 | yes |
| cell_fall (1 to Z) | 630.0 | 89, 178, 356 | 549.47, 763.40, 1188.21 | 341.62 | 341.18 | 0.44 | 6.82 | yes |
| cell_fall (1 to Z) | 1774.8 | 89, 178, 356 | 821.78, 1035.84, 1462.16 | 611.32 | 613.05 | -1.73 | 12.26 | yes |
| cell_fall (1 to Z) | 5000.0 | 89, 178, 356 | 1314.31, 1529.09, 1955.35 | 1106.13 | 1105.54 | 0.59 | 22.11 | yes |
| cell_rise (0 to Z) | 10.0 | 35, 69, 138 | 75.11, 149.45, 298.05 | 0.95 | 0.40 | 0.55 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 35, 69, 138 | 68.57, 140.49, 284.14 | -2.95 | -3.34 | 0.39 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 35, 69, 138 | 56.14, 127.57, 269.52 | -13.49 | -13.75 | 0.26 | 1.00 | yes |
| cell_rise (0 to Z) | 223.6 | 35, 69, 138 | 24.10, 95.59, 237.27 | -44.79 | -44.76 | -0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 630.0 | 35, 69, 138 | -63.04, 11.68, 157.50 | -130.50 | -130.97 | 0.47 | 2.62 | yes |
| cell_rise (0 to Z) | 1774.8 | 35, 69, 138 | -311.43, -230.48, -78.77 | -372.01 | -372.62 | 0.61 | 7.45 | yes |
| cell_rise (0 to Z) | 5000.0 | 35, 69, 138 | -1015.62, -921.53, -762.01 | -1052.40 | -1053.49 | 1.09 | 21.07 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 92.76 ps against the limit over the load 90.92 ps, 1.84 ps apart, over 1.82 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | -1.42 | -1.47 | 0.02 | yes |
| cell_fall (1 to Z) | 19.1 | no | 95.44 | 95.39 | 0.01 | yes |
| cell_rise (0 to Z) | 53.8 | no | -8.47 | -8.54 | 0.04 | yes |
| cell_fall (1 to Z) | 53.8 | no | 112.18 | 112.13 | 0.01 | yes |
| cell_rise (0 to Z) | 151.5 | no | -29.23 | -29.25 | 0.01 | yes |
| cell_fall (1 to Z) | 151.5 | no | 158.67 | 157.95 | 0.09 | yes |
| cell_rise (0 to Z) | 426.8 | no | -88.08 | -87.87 | 0.05 | yes |
| cell_fall (1 to Z) | 426.8 | no | 273.67 | 266.34 | 0.54 | yes |
| cell_rise (0 to Z) | 1202.4 | no | -251.70 | -251.79 | 0.01 | yes |
| cell_fall (1 to Z) | 1202.4 | no | 491.90 | 477.12 | 0.60 | yes |
| cell_rise (0 to Z) | 3387.4 | no | -713.15 | -713.05 | 0.00 | yes |
| cell_fall (1 to Z) | 3387.4 | no | 884.46 | 859.30 | 0.57 | yes |

## sky130_fd_sc_hd__einvn_4

L is 524.97 fF. The disable work ran 1044 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 54.5 | 104.5 | 74.0 | 4L to 16L | 28.78, 28.41, 28.26 | 28.08 | 0.04 of 1.00 | 0.15 | yes | 87.1 |
| 28.2 | a_27_47# | 62.0 | 112.0 | 96.3 | 4L to 16L | 36.70, 36.68, 36.69 | 36.68 | 0.01 of 1.00 | 0.00 | yes | 95.2 to 95.4 |
| 79.4 | a_27_47# | 83.4 | 133.4 | 125.3 | 4L to 16L | 55.72, 55.73, 55.75 | 55.75 | 0.00 of 1.12 | 0.01 | yes | 119.8 to 120.1 |
| 223.6 | a_27_47# | 135.4 | 185.4 | 160.5 | 4L to 16L | 86.86, 86.87, 86.89 | 86.89 | 0.01 of 1.74 | 0.01 | yes | 183.2 |
| 630.0 | a_27_47# | 219.7 | 269.7 | 200.6 | 4L to 16L | 126.03, 125.95, 125.93 | 125.89 | 0.01 of 2.52 | 0.03 | yes | 297.2 to 298.8 |
| 1774.8 | a_27_47# | 337.7 | 387.7 | 221.6 | 4L to 16L | 148.38, 147.76, 147.48 | 147.17 | 0.03 of 2.94 | 0.28 | yes | 502.2 to 512.1 |
| 5000.0 | a_27_47# | 447.4 | 497.4 | 122.3 | 4L to 32L | 56.32, 52.86, 51.12, 50.31 | 49.46 | 0.08 of 1.00 | 0.80 | yes | 843.9 to 865.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 223.1 | 4L to 16L | 5.27, 5.27, 5.18 | 5.18 | 0.10 of 1.00 | 0.10 | yes | 60.9 to 61.1 |
| 28.2 | TE_B | 21.1 | 71.1 | 202.1 | 4L to 16L | 0.01, 0.01, -0.02 | -0.01 | 0.03 of 1.00 | 0.03 | yes | 66.5 to 67.0 |
| 79.4 | TE_B | 59.5 | 109.5 | 182.3 | 4L to 16L | -14.31, -14.32, -14.36 | -14.37 | 0.03 of 1.00 | 0.04 | yes | 75.2 |
| 223.6 | TE_B | 167.7 | 217.7 | 144.1 | 4L to 16L | -53.81, -53.97, -53.95 | -54.03 | 0.10 of 1.08 | 0.02 | yes | 56.6 to 57.8 |
| 630.0 | TE_B | 472.5 | 522.5 | 30.3 | 4L to 16L | -169.57, -170.83, -171.43 | -172.06 | 0.02 of 3.44 | 0.61 | yes | 22.9 to 23.8 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -297.9 | 4L to 16L | -481.70, -489.79, -493.87 | -497.92 | 0.04 of 9.96 | 4.09 | yes | -100.0 to -99.4 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -1229.4 | 4L to 32L | -1282.46, -1342.68, -1374.77, -1391.31 | -1408.18 | 3.30 of 28.16 | 16.54 | yes | -388.2 to -388.1 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 51.12, 51.05, 51.11 | 51.28, 51.19, 51.28 | 0.171 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -1374.77, -1374.80, -1374.76 | -1374.78, -1374.82, -1374.75 | 0.019 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 32L | 50.31, 50.28, 50.17 | 50.37, 50.30, 50.38 | 0.217 | no | yes |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 32L | -1391.31, -1391.34, -1391.29 | -1391.31, -1391.33, -1391.29 | 0.009 | yes | yes |

The solver check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_solver_rise_1e-07_32L.einvn_4.ss_100C_1v60.plain: a tighter solver moves the rise disable constants at slew 5000.0 ps and 16799.1 fF by 0.22 ps, over 0.2 ps.

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 28.78, 28.88, 28.71 | 28.50, 28.60, 28.41 | 0.305 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 5.27, 5.32, 5.23 | 5.25, 5.29, 5.22 | 0.025 | yes |

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvn_4.ss_100C_1v60.plain: opening the tails 500 ps later moves the rise disable constants by 0.30 ps, over 0.2 ps (slew 10.0 ps, load 2099.89 fF; 28.78, 28.88, 28.71 ps against 28.50, 28.60, 28.41 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 181, 362, 724 | 223.13, 441.15, 876.56 | 6.35 | 5.18 | 1.17 | 1.00 | no |
| cell_fall (1 to Z) | 28.2 | 181, 362, 724 | 202.13, 404.48, 808.45 | 1.22 | -0.01 | 1.23 | 1.00 | no |
| cell_fall (1 to Z) | 79.4 | 181, 362, 724 | 182.26, 379.96, 774.30 | -13.32 | -14.37 | 1.05 | 1.00 | no |
| cell_fall (1 to Z) | 223.6 | 181, 362, 724 | 144.10, 348.55, 753.51 | -52.48 | -54.03 | 1.55 | 1.08 | no |
| cell_fall (1 to Z) | 630.0 | 181, 362, 724 | 30.29, 240.21, 656.38 | -172.30 | -172.06 | -0.24 | 3.44 | yes |
| cell_fall (1 to Z) | 1774.8 | 181, 362, 724 | -297.88, -80.75, 343.94 | -495.87 | -497.92 | 2.05 | 9.96 | yes |
| cell_fall (1 to Z) | 5000.0 | 181, 362, 724 | -1229.45, -999.07, -564.65 | -1407.17 | -1408.18 | 1.01 | 28.16 | yes |
| cell_rise (0 to Z) | 10.0 | 70, 139, 278 | 74.03, 119.65, 210.76 | 28.67 | 28.08 | 0.59 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 70, 139, 278 | 96.34, 156.35, 276.20 | 36.66 | 36.68 | -0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 70, 139, 278 | 125.28, 195.19, 334.79 | 55.84 | 55.75 | 0.08 | 1.12 | yes |
| cell_rise (0 to Z) | 223.6 | 70, 139, 278 | 160.55, 235.34, 384.25 | 87.13 | 86.89 | 0.23 | 1.74 | yes |
| cell_rise (0 to Z) | 630.0 | 70, 139, 278 | 200.58, 276.74, 428.48 | 125.58 | 125.89 | -0.31 | 2.52 | yes |
| cell_rise (0 to Z) | 1774.8 | 70, 139, 278 | 221.58, 297.97, 449.69 | 147.32 | 147.17 | 0.15 | 2.94 | yes |
| cell_rise (0 to Z) | 5000.0 | 70, 139, 278 | 122.28, 199.26, 350.89 | 49.97 | 49.46 | 0.51 | 1.00 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 6.35 ps against the limit over the load 5.18 ps, 1.17 ps apart, over 1.00 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | -3.72 | 32.38 | n/a | leaving a load out moves the limit 24.01 ps, over 1.00 ps; the last doubling of the load moves the constant 54.75 ps, over 1.00 ps; not converged by 256L (134392.8 fF) |
| cell_fall (1 to Z) | 19.1 | no | 2.73 | 2.58 | 0.08 | yes |
| cell_rise (0 to Z) | 53.8 | no | 46.98 | 46.21 | 0.33 | yes |
| cell_fall (1 to Z) | 53.8 | no | -7.13 | -7.19 | 0.03 | yes |
| cell_rise (0 to Z) | 151.5 | no | 73.92 | 71.32 | 0.70 | yes |
| cell_fall (1 to Z) | 151.5 | no | -34.12 | -34.20 | 0.04 | yes |
| cell_rise (0 to Z) | 426.8 | no | 111.04 | 106.39 | 0.84 | yes |
| cell_fall (1 to Z) | 426.8 | no | -112.66 | -113.05 | 0.07 | yes |
| cell_rise (0 to Z) | 1202.4 | no | 145.05 | 136.53 | 1.17 | yes |
| cell_fall (1 to Z) | 1202.4 | no | -336.00 | -334.99 | 0.06 | yes |
| cell_rise (0 to Z) | 3387.4 | no | 112.85 | 98.31 | 2.58 | yes |
| cell_fall (1 to Z) | 3387.4 | no | -951.56 | -953.05 | 0.03 | yes |
