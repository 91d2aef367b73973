# Disable arcs at ss_n40C_1v44, plain netlist

Written by `unfloat-audit report --corner ss_n40C_1v44 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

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

L is 74.70 fF. The disable work ran 978 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-08 with the largest step tau/800 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 33.6 | 83.6 | 79.6 | 4L to 16L | 20.30, 20.31, 20.31 | 20.31 | 0.00 of 1.00 | 0.00 | yes | 57.2 to 57.3 |
| 28.2 | a_193_369# | 43.0 | 93.0 | 90.0 | 4L to 16L | 31.06, 31.07, 31.09 | 31.10 | 0.01 of 1.00 | 0.02 | yes | 69.5 |
| 79.4 | a_193_369# | 70.0 | 120.0 | 114.5 | 4L to 16L | 56.27, 56.41, 56.47 | 56.54 | 0.00 of 1.13 | 0.07 | yes | 100.0 to 100.2 |
| 223.6 | a_193_369# | 135.0 | 185.0 | 165.1 | 4L to 16L | 107.12, 107.61, 107.88 | 108.12 | 0.01 of 2.16 | 0.26 | yes | 174.8 to 175.0 |
| 630.0 | a_193_369# | 273.7 | 323.7 | 269.6 | 4L to 16L | 209.84, 211.39, 212.29 | 213.07 | 0.12 of 4.26 | 0.90 | yes | 315.7 |
| 1774.8 | a_193_369# | 574.7 | 624.7 | 479.8 | 4L to 16L | 414.21, 418.00, 420.62 | 422.52 | 0.73 of 8.45 | 2.62 | yes | 647.0 to 647.7 |
| 5000.0 | a_193_369# | 1220.1 | 1270.1 | 867.9 | 4L to 16L | 796.88, 800.48, 805.28 | 807.08 | 3.00 of 16.14 | 4.80 | yes | 1375.6 to 1379.6 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 423.5 | 4L to 16L | 3.16, 2.99, 2.94 | 2.86 | 0.04 of 1.00 | 0.05 | yes | 48.1 |
| 28.2 | TE_B | 21.1 | 71.1 | 392.2 | 4L to 16L | -5.67, -5.78, -5.70 | -5.76 | 0.13 of 1.00 | 0.07 | yes | 45.4 to 45.6 |
| 79.4 | TE_B | 59.5 | 109.5 | 347.7 | 4L to 16L | -33.34, -33.48, -33.45 | -33.52 | 0.10 of 1.00 | 0.03 | yes | 47.2 to 47.3 |
| 223.6 | TE_B | 167.7 | 217.7 | 260.7 | 4L to 16L | -110.78, -111.00, -111.02 | -111.13 | 0.09 of 2.22 | 0.02 | yes | 39.0 to 39.8 |
| 630.0 | TE_B | 472.5 | 522.5 | 34.9 | 4L to 16L | -325.43, -326.22, -326.53 | -326.93 | 0.08 of 6.54 | 0.31 | yes | -148.9 to -147.3 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -587.7 | 4L to 16L | -939.37, -943.68, -945.81 | -947.97 | 0.03 of 18.96 | 2.13 | yes | -580.3 to -576.6 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -2335.4 | 4L to 16L | -2627.54, -2654.91, -2669.11 | -2682.79 | 0.52 of 53.66 | 14.21 | yes | -1922.1 to -1916.6 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 804.92, 804.83, 805.06 | 805.19, 805.17, 805.17 | 0.334 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -2669.11, -2669.70, -2668.67 | -2669.17, -2669.78, -2668.73 | 0.071 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | 805.19, 805.17, 805.17 | 805.28, 805.20, 805.38 | 0.204 | no | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 5000.0 | 16L | 805.28, 805.20, 805.38 | 805.32, 805.25, 805.39 | 0.050 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 20.30, 20.30, 20.31 | 20.35, 20.34, 20.35 | 0.042 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 3.16, 3.07, 3.27 | 3.21, 3.28, 3.05 | 0.219 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_1.ss_n40C_1v44.plain: opening the tails 500 ps later moves the fall disable constants by 0.22 ps, over 0.2 ps (slew 10.0 ps, load 298.80 fF; 3.16, 3.07, 3.27 ps against 3.21, 3.28, 3.05 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 1620, 3240, 6480 | 423.53, 843.65, 1683.99 | 3.20 | 2.86 | 0.34 | 1.00 | yes |
| cell_fall (1 to Z) | 28.2 | 1620, 3240, 6480 | 392.19, 790.18, 1586.25 | -5.96 | -5.76 | -0.20 | 1.00 | yes |
| cell_fall (1 to Z) | 79.4 | 1620, 3240, 6480 | 347.73, 729.02, 1491.54 | -33.41 | -33.52 | 0.12 | 1.00 | yes |
| cell_fall (1 to Z) | 223.6 | 1620, 3240, 6480 | 260.74, 633.82, 1379.29 | -110.96 | -111.13 | 0.17 | 2.22 | yes |
| cell_fall (1 to Z) | 630.0 | 1620, 3240, 6480 | 34.95, 406.93, 1146.28 | -327.82 | -326.93 | -0.89 | 6.54 | yes |
| cell_fall (1 to Z) | 1774.8 | 1620, 3240, 6480 | -587.66, -215.69, 522.85 | -948.85 | -947.97 | -0.88 | 18.96 | yes |
| cell_fall (1 to Z) | 5000.0 | 1620, 3240, 6480 | -2335.40, -1957.54, -1217.57 | -2681.79 | -2682.79 | 1.00 | 53.66 | yes |
| cell_rise (0 to Z) | 10.0 | 222, 444, 888 | 79.58, 138.60, 256.68 | 20.48 | 20.31 | 0.17 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 222, 444, 888 | 90.02, 148.72, 266.19 | 31.19 | 31.10 | 0.09 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 222, 444, 888 | 114.51, 172.38, 288.15 | 56.58 | 56.54 | 0.04 | 1.13 | yes |
| cell_rise (0 to Z) | 223.6 | 222, 444, 888 | 165.15, 222.54, 337.07 | 108.29 | 108.12 | 0.16 | 2.16 | yes |
| cell_rise (0 to Z) | 630.0 | 222, 444, 888 | 269.62, 326.79, 440.85 | 213.02 | 213.07 | -0.05 | 4.26 | yes |
| cell_rise (0 to Z) | 1774.8 | 222, 444, 888 | 479.78, 537.07, 650.92 | 423.94 | 422.52 | 1.42 | 8.45 | yes |
| cell_rise (0 to Z) | 5000.0 | 222, 444, 888 | 867.92, 926.09, 1040.21 | 814.21 | 807.08 | 7.13 | 16.14 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 25.78 | 25.70 | 0.04 | yes |
| cell_fall (1 to Z) | 19.1 | no | -1.08 | -1.45 | 0.19 | yes |
| cell_rise (0 to Z) | 53.8 | no | 44.80 | 43.82 | 0.44 | yes |
| cell_fall (1 to Z) | 53.8 | no | -19.61 | -19.64 | 0.02 | yes |
| cell_rise (0 to Z) | 151.5 | no | 84.38 | 82.33 | 0.49 | yes |
| cell_fall (1 to Z) | 151.5 | no | -72.43 | -72.33 | 0.03 | yes |
| cell_rise (0 to Z) | 426.8 | no | 164.70 | 160.59 | 0.50 | yes |
| cell_fall (1 to Z) | 426.8 | no | -218.92 | -219.03 | 0.01 | yes |
| cell_rise (0 to Z) | 1202.4 | no | 327.16 | 317.79 | 0.57 | yes |
| cell_fall (1 to Z) | 1202.4 | no | -638.18 | -637.45 | 0.02 | yes |
| cell_rise (0 to Z) | 3387.4 | no | 637.86 | 614.80 | 0.72 | yes |
| cell_fall (1 to Z) | 3387.4 | no | -1816.89 | -1815.38 | 0.02 | yes |

## sky130_fd_sc_hd__ebufn_2

L is 120.81 fF. The disable work ran 967 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-07 with the largest step tau/400 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 48.2 | 98.2 | 81.6 | 4L to 16L | 24.70, 24.69, 24.67 | 24.67 | 0.01 of 1.00 | 0.01 | yes | 73.9 |
| 28.2 | a_214_47# | 57.7 | 107.7 | 91.9 | 4L to 16L | 35.16, 35.21, 35.19 | 35.22 | 0.04 of 1.00 | 0.02 | yes | 86.0 to 86.1 |
| 79.4 | a_214_47# | 84.8 | 134.8 | 118.5 | 4L to 16L | 62.01, 62.13, 62.20 | 62.26 | 0.00 of 1.25 | 0.06 | yes | 117.3 to 117.4 |
| 223.6 | a_214_47# | 157.7 | 207.7 | 175.0 | 4L to 16L | 118.72, 119.19, 119.44 | 119.67 | 0.02 of 2.39 | 0.25 | yes | 195.3 |
| 630.0 | a_214_47# | 315.1 | 365.1 | 291.9 | 4L to 16L | 233.81, 235.25, 236.11 | 236.83 | 0.15 of 4.74 | 0.87 | yes | 352.6 to 352.8 |
| 1774.8 | a_214_47# | 655.1 | 705.1 | 532.4 | 4L to 16L | 469.93, 472.73, 475.02 | 476.42 | 0.88 of 9.53 | 2.28 | yes | 717.7 to 727.2 |
| 5000.0 | a_214_47# | 1392.4 | 1442.4 | 1002.2 | 4L to 16L | 941.26, 940.32, 942.78 | 942.31 | 2.92 of 18.85 | 2.45 | yes | 1534.7 to 1538.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 290.6 | 4L to 16L | 2.85, 2.87, 2.82 | 2.83 | 0.06 of 1.00 | 0.05 | yes | 60.8 |
| 28.2 | TE_B | 21.1 | 71.1 | 266.7 | 4L to 16L | -5.62, -5.61, -5.67 | -5.67 | 0.07 of 1.00 | 0.06 | yes | 61.7 to 62.2 |
| 79.4 | TE_B | 59.5 | 109.5 | 228.1 | 4L to 16L | -32.91, -32.89, -32.90 | -32.89 | 0.03 of 1.00 | 0.01 | yes | 65.5 to 66.0 |
| 223.6 | TE_B | 167.7 | 217.7 | 143.5 | 4L to 16L | -110.76, -110.85, -110.93 | -110.97 | 0.04 of 2.22 | 0.08 | yes | 52.1 to 52.8 |
| 630.0 | TE_B | 472.5 | 522.5 | -81.7 | 4L to 16L | -327.58, -328.43, -328.89 | -329.32 | 0.05 of 6.59 | 0.47 | yes | -132.9 to -131.5 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -705.7 | 4L to 16L | -940.50, -945.28, -947.73 | -950.12 | 0.07 of 19.00 | 2.46 | yes | -620.5 to -601.6 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -2459.3 | 4L to 16L | -2616.45, -2648.60, -2665.51 | -2681.59 | 0.83 of 53.63 | 16.91 | yes | -1915.7 to -1900.9 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 942.55, 942.45, 942.64 | 942.78, 942.68, 942.90 | 0.259 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -2665.51, -2665.98, -2664.52 | -2665.55, -2665.99, -2664.57 | 0.049 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | 942.78, 942.68, 942.90 | 942.92, 942.84, 943.03 | 0.155 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 24.70, 24.69, 24.72 | 24.80, 24.79, 24.82 | 0.102 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.85, 2.64, 3.65 | 2.77, 2.79, 2.76 | 0.887 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.ss_n40C_1v44.plain: opening the tails 500 ps later moves the fall disable constants by 0.89 ps, over 0.2 ps (slew 10.0 ps, load 483.26 fF; 2.85, 2.64, 3.65 ps against 2.77, 2.79, 2.76 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 585, 1170, 2340 | 290.59, 577.96, 1152.88 | 2.86 | 2.83 | 0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 28.2 | 585, 1170, 2340 | 266.67, 539.39, 1084.96 | -6.32 | -5.67 | -0.65 | 1.00 | yes |
| cell_fall (1 to Z) | 79.4 | 585, 1170, 2340 | 228.07, 490.11, 1014.11 | -33.79 | -32.89 | -0.90 | 1.00 | yes |
| cell_fall (1 to Z) | 223.6 | 585, 1170, 2340 | 143.53, 401.16, 914.61 | -110.50 | -110.97 | 0.47 | 2.22 | yes |
| cell_fall (1 to Z) | 630.0 | 585, 1170, 2340 | -81.75, 175.26, 686.13 | -332.48 | -329.32 | -3.16 | 6.59 | yes |
| cell_fall (1 to Z) | 1774.8 | 585, 1170, 2340 | -705.68, -446.76, 63.33 | -949.09 | -950.12 | 1.03 | 19.00 | yes |
| cell_fall (1 to Z) | 5000.0 | 585, 1170, 2340 | -2459.30, -2191.12, -1677.43 | -2682.14 | -2681.59 | -0.55 | 53.63 | yes |
| cell_rise (0 to Z) | 10.0 | 108, 216, 432 | 81.61, 138.39, 252.00 | 24.75 | 24.67 | 0.08 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 108, 216, 432 | 91.94, 148.54, 261.74 | 35.35 | 35.22 | 0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 108, 216, 432 | 118.46, 174.67, 287.00 | 62.42 | 62.26 | 0.16 | 1.25 | yes |
| cell_rise (0 to Z) | 223.6 | 108, 216, 432 | 174.96, 230.82, 342.14 | 119.88 | 119.67 | 0.20 | 2.39 | yes |
| cell_rise (0 to Z) | 630.0 | 108, 216, 432 | 291.85, 347.52, 458.51 | 236.88 | 236.83 | 0.05 | 4.74 | yes |
| cell_rise (0 to Z) | 1774.8 | 108, 216, 432 | 532.35, 588.22, 699.05 | 478.32 | 476.42 | 1.90 | 9.53 | yes |
| cell_rise (0 to Z) | 5000.0 | 108, 216, 432 | 1002.20, 1059.08, 1170.25 | 950.50 | 942.31 | 8.19 | 18.85 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 30.00 | 29.94 | 0.03 | yes |
| cell_fall (1 to Z) | 19.1 | no | -1.18 | -1.42 | 0.12 | yes |
| cell_rise (0 to Z) | 53.8 | no | 49.31 | 48.74 | 0.23 | yes |
| cell_fall (1 to Z) | 53.8 | no | -19.09 | -19.28 | 0.09 | yes |
| cell_rise (0 to Z) | 151.5 | no | 93.23 | 90.97 | 0.49 | yes |
| cell_fall (1 to Z) | 151.5 | no | -72.55 | -71.93 | 0.17 | yes |
| cell_rise (0 to Z) | 426.8 | no | 182.70 | 178.25 | 0.49 | yes |
| cell_fall (1 to Z) | 426.8 | no | -219.23 | -220.14 | 0.08 | yes |
| cell_rise (0 to Z) | 1202.4 | no | 366.25 | 356.62 | 0.53 | yes |
| cell_fall (1 to Z) | 1202.4 | no | -640.78 | -639.72 | 0.03 | yes |
| cell_rise (0 to Z) | 3387.4 | no | 732.69 | 709.36 | 0.64 | yes |
| cell_fall (1 to Z) | 3387.4 | no | -1817.02 | -1815.86 | 0.01 | yes |

## sky130_fd_sc_hd__ebufn_8

L is 368.69 fF. The disable work ran 967 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-07 with the largest step tau/400 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 82.6 | 132.6 | 90.2 | 4L to 16L | 35.12, 35.09, 35.09 | 35.08 | 0.01 of 1.00 | 0.00 | yes | 98.6 to 98.8 |
| 28.2 | a_301_47# | 91.8 | 141.8 | 99.9 | 4L to 16L | 44.87, 44.84, 44.81 | 44.80 | 0.02 of 1.00 | 0.03 | yes | 107.3 to 109.2 |
| 79.4 | a_301_47# | 118.2 | 168.2 | 126.0 | 4L to 16L | 71.18, 71.22, 71.21 | 71.23 | 0.02 of 1.42 | 0.00 | yes | 135.3 to 136.7 |
| 223.6 | a_301_47# | 192.7 | 242.7 | 187.0 | 4L to 16L | 132.26, 132.49, 132.63 | 132.74 | 0.02 of 2.65 | 0.14 | yes | 213.7 to 216.0 |
| 630.0 | a_301_47# | 367.9 | 417.9 | 308.7 | 4L to 16L | 253.19, 253.78, 254.24 | 254.54 | 0.17 of 5.09 | 0.46 | yes | 399.8 to 403.6 |
| 1774.8 | a_301_47# | 726.6 | 776.6 | 545.8 | 4L to 16L | 490.92, 490.65, 491.28 | 491.14 | 0.76 of 9.82 | 0.62 | yes | 805.5 to 823.4 |
| 5000.0 | a_301_47# | 1462.6 | 1512.6 | 980.9 | 4L to 16L | 945.45, 934.73, 930.61 | 925.25 | 1.24 of 18.51 | 4.12 | yes | 1699.1 to 1728.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 249.1 | 4L to 16L | 2.25, 2.22, 2.13 | 2.11 | 0.08 of 1.00 | 0.10 | yes | 80.1 to 80.2 |
| 28.2 | TE_B | 21.1 | 71.1 | 227.3 | 4L to 16L | -6.62, -6.63, -6.65 | -6.66 | 0.01 of 1.00 | 0.02 | yes | 85.9 to 86.0 |
| 79.4 | TE_B | 59.5 | 109.5 | 190.1 | 4L to 16L | -34.01, -34.06, -34.10 | -34.13 | 0.02 of 1.00 | 0.05 | yes | 91.8 |
| 223.6 | TE_B | 167.7 | 217.7 | 105.8 | 4L to 16L | -110.17, -110.30, -110.26 | -110.32 | 0.10 of 2.21 | 0.04 | yes | 64.7 to 66.6 |
| 630.0 | TE_B | 472.5 | 522.5 | -119.3 | 4L to 16L | -328.16, -329.27, -329.84 | -330.40 | 0.01 of 6.61 | 0.56 | yes | -140.4 to -134.7 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -744.2 | 4L to 16L | -938.36, -944.37, -947.48 | -950.48 | 0.10 of 19.01 | 3.10 | yes | -647.1 to -627.4 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -2501.0 | 4L to 16L | -2597.09, -2637.65, -2659.48 | -2679.76 | 1.55 of 53.60 | 21.83 | yes | -2029.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 930.38, 930.26, 930.55 | 930.61, 930.53, 930.75 | 0.266 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -2659.48, -2659.77, -2658.91 | -2659.60, -2659.85, -2659.07 | 0.159 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | 930.61, 930.53, 930.75 | 930.70, 930.62, 930.82 | 0.092 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 35.12, 35.05, 35.17 | 35.20, 35.13, 35.25 | 0.082 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.25, 2.22, 2.28 | 2.76, 2.77, 2.76 | 0.543 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_8.ss_n40C_1v44.plain: opening the tails 500 ps later moves the fall disable constants by 0.54 ps, over 0.2 ps (slew 10.0 ps, load 1474.74 fF; 2.25, 2.22, 2.28 ps against 2.76, 2.77, 2.76 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 125, 250, 500 | 249.14, 494.93, 986.79 | 2.77 | 2.11 | 0.66 | 1.00 | yes |
| cell_fall (1 to Z) | 28.2 | 125, 250, 500 | 227.26, 460.48, 927.11 | -6.33 | -6.66 | 0.34 | 1.00 | yes |
| cell_fall (1 to Z) | 79.4 | 125, 250, 500 | 190.13, 414.26, 862.41 | -33.81 | -34.13 | 0.32 | 1.00 | yes |
| cell_fall (1 to Z) | 223.6 | 125, 250, 500 | 105.80, 326.66, 765.78 | -109.84 | -110.32 | 0.48 | 2.21 | yes |
| cell_fall (1 to Z) | 630.0 | 125, 250, 500 | -119.33, 100.90, 538.29 | -333.43 | -330.40 | -3.04 | 6.61 | yes |
| cell_fall (1 to Z) | 1774.8 | 125, 250, 500 | -744.22, -521.23, -84.37 | -948.99 | -950.48 | 1.50 | 19.01 | yes |
| cell_fall (1 to Z) | 5000.0 | 125, 250, 500 | -2501.03, -2266.97, -1825.46 | -2681.83 | -2679.76 | -2.07 | 53.60 | yes |
| cell_rise (0 to Z) | 10.0 | 27, 53, 106 | 90.15, 145.74, 256.51 | 35.35 | 35.08 | 0.27 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 27, 53, 106 | 99.87, 155.33, 265.89 | 45.11 | 44.80 | 0.32 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 27, 53, 106 | 126.04, 181.37, 291.62 | 71.51 | 71.23 | 0.28 | 1.42 | yes |
| cell_rise (0 to Z) | 223.6 | 27, 53, 106 | 186.98, 242.03, 351.74 | 132.69 | 132.74 | -0.05 | 2.65 | yes |
| cell_rise (0 to Z) | 630.0 | 27, 53, 106 | 308.68, 363.67, 473.09 | 254.82 | 254.54 | 0.28 | 5.09 | yes |
| cell_rise (0 to Z) | 1774.8 | 27, 53, 106 | 545.84, 601.21, 710.60 | 493.17 | 491.14 | 2.03 | 9.82 | yes |
| cell_rise (0 to Z) | 5000.0 | 27, 53, 106 | 980.95, 1037.57, 1147.45 | 931.04 | 925.25 | 5.79 | 18.51 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 39.96 | 39.94 | 0.01 | yes |
| cell_fall (1 to Z) | 19.1 | no | -2.01 | -2.27 | 0.13 | yes |
| cell_rise (0 to Z) | 53.8 | no | 58.25 | 58.02 | 0.08 | yes |
| cell_fall (1 to Z) | 53.8 | no | -20.37 | -20.39 | 0.01 | yes |
| cell_rise (0 to Z) | 151.5 | no | 104.46 | 101.99 | 0.47 | yes |
| cell_fall (1 to Z) | 151.5 | no | -72.20 | -72.22 | 0.01 | yes |
| cell_rise (0 to Z) | 426.8 | no | 198.93 | 193.64 | 0.53 | yes |
| cell_fall (1 to Z) | 426.8 | no | -219.39 | -220.36 | 0.09 | yes |
| cell_rise (0 to Z) | 1202.4 | no | 383.90 | 372.84 | 0.58 | yes |
| cell_fall (1 to Z) | 1202.4 | no | -641.53 | -640.44 | 0.03 | yes |
| cell_rise (0 to Z) | 3387.4 | no | 733.36 | 708.20 | 0.69 | yes |
| cell_fall (1 to Z) | 3387.4 | no | -1816.09 | -1815.12 | 0.01 | yes |

## sky130_fd_sc_hd__einvp_1

L is 73.50 fF. The disable work ran 1033 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-07 with the largest step tau/400 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 57.8 | 4L to 16L | -1.42, -1.42, -1.43 | -1.43 | 0.00 of 1.00 | 0.00 | yes | 20.8 |
| 28.2 | TE | 21.1 | 71.1 | 49.5 | 4L to 16L | -7.94, -7.96, -7.97 | -7.97 | 0.00 of 1.00 | 0.01 | yes | 23.6 |
| 79.4 | TE | 59.5 | 109.5 | 30.0 | 4L to 16L | -25.90, -26.00, -26.05 | -26.09 | 0.00 of 1.00 | 0.05 | yes | 2.7 to 2.9 |
| 223.6 | TE | 167.7 | 217.7 | -22.8 | 4L to 16L | -76.82, -77.37, -77.66 | -77.93 | 0.01 of 1.56 | 0.28 | yes | -38.5 |
| 630.0 | TE | 472.5 | 522.5 | -171.1 | 4L to 16L | -215.26, -219.00, -220.97 | -222.84 | 0.10 of 4.46 | 1.97 | yes | -141.0 to -134.6 |
| 1774.8 | TE | 1331.1 | 1381.1 | -588.3 | 4L to 32L | -574.89, -600.95, -615.43, -623.10 | -630.98 | 2.52 of 12.62 | 7.67 | yes | -437.9 to -435.4 |
| 5000.0 | TE | 3750.0 | 3800.0 | -1763.8 | 4L to 64L | -1426.12, -1570.87, -1665.42, -1720.21, -1749.82 | -1778.73 | 1.72 of 35.57 | 29.60 | yes | -1368.9 to -1248.4 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 171.3 | 221.3 | 455.9 | 4L to 16L | 71.84, 71.85, 71.89 | 71.90 | 0.03 of 1.44 | 0.04 | yes | 268.1 to 272.8 |
| 28.2 | a_27_47# | 180.8 | 230.8 | 464.8 | 4L to 16L | 81.85, 81.84, 81.83 | 81.82 | 0.01 of 1.64 | 0.01 | yes | 270.8 to 275.4 |
| 79.4 | a_27_47# | 211.3 | 261.3 | 496.6 | 4L to 16L | 115.08, 115.06, 114.94 | 114.93 | 0.11 of 2.30 | 0.12 | yes | 302.2 to 306.8 |
| 223.6 | a_27_47# | 303.4 | 353.4 | 590.1 | 4L to 16L | 210.13, 210.87, 211.05 | 211.42 | 0.19 of 4.23 | 0.18 | yes | 401.7 to 404.6 |
| 630.0 | a_27_47# | 568.4 | 618.4 | 826.6 | 4L to 16L | 452.63, 453.29, 453.64 | 453.97 | 0.03 of 9.08 | 0.36 | yes | 667.1 to 667.8 |
| 1774.8 | a_27_47# | 1265.6 | 1315.6 | 1396.0 | 4L to 16L | 1025.14, 1027.18, 1028.29 | 1029.31 | 0.10 of 20.59 | 1.12 | yes | 1284.9 to 1288.5 |
| 5000.0 | a_27_47# | 2937.4 | 2987.4 | 2762.8 | 4L to 16L | 2386.45, 2391.90, 2395.26 | 2397.98 | 0.63 of 47.96 | 3.35 | yes | 2699.7 to 2726.6 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -1665.42, -1665.33, -1665.45 | -1665.34, -1665.28, -1665.30 | 0.150 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 2394.97, 2396.12, 2394.29 | 2395.26, 2396.41, 2394.63 | 0.344 | no | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | 2395.26, 2396.41, 2394.63 | 2395.31, 2396.42, 2394.71 | 0.082 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 64L | -1749.82, -1749.85, -1749.78 | -1749.81, -1749.84, -1749.77 | 0.011 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -1.42, -1.42, -1.42 | -1.42, -1.42, -1.42 | 0.003 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 71.84, 71.87, 71.75 | 71.64, 71.61, 71.68 | 0.264 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_1.ss_n40C_1v44.plain: opening the tails 500 ps later moves the fall disable constants by 0.26 ps, over 0.2 ps (slew 10.0 ps, load 294.02 fF; 71.84, 71.87, 71.75 ps against 71.64, 71.61, 71.68 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 1620, 3240, 6480 | 455.94, 840.14, 1608.86 | 71.12 | 71.90 | -0.78 | 1.44 | yes |
| cell_fall (1 to Z) | 28.2 | 1620, 3240, 6480 | 464.77, 847.20, 1612.98 | 80.51 | 81.82 | -1.31 | 1.64 | yes |
| cell_fall (1 to Z) | 79.4 | 1620, 3240, 6480 | 496.57, 878.02, 1640.98 | 115.00 | 114.93 | 0.06 | 2.30 | yes |
| cell_fall (1 to Z) | 223.6 | 1620, 3240, 6480 | 590.06, 969.27, 1727.60 | 211.02 | 211.42 | -0.39 | 4.23 | yes |
| cell_fall (1 to Z) | 630.0 | 1620, 3240, 6480 | 826.56, 1200.35, 1947.38 | 453.85 | 453.97 | -0.12 | 9.08 | yes |
| cell_fall (1 to Z) | 1774.8 | 1620, 3240, 6480 | 1395.99, 1767.40, 2507.58 | 1029.84 | 1029.31 | 0.54 | 20.59 | yes |
| cell_fall (1 to Z) | 5000.0 | 1620, 3240, 6480 | 2762.81, 3132.84, 3870.77 | 2397.02 | 2397.98 | -0.96 | 47.96 | yes |
| cell_rise (0 to Z) | 10.0 | 222, 444, 888 | 57.82, 117.04, 235.50 | -1.42 | -1.43 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 222, 444, 888 | 49.54, 107.22, 222.50 | -7.96 | -7.97 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 222, 444, 888 | 30.05, 87.44, 201.64 | -26.16 | -26.09 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 223.6 | 222, 444, 888 | -22.84, 34.82, 148.87 | -77.95 | -77.93 | -0.02 | 1.56 | yes |
| cell_rise (0 to Z) | 630.0 | 222, 444, 888 | -171.06, -111.89, 2.73 | -222.81 | -222.84 | 0.03 | 4.46 | yes |
| cell_rise (0 to Z) | 1774.8 | 222, 444, 888 | -588.32, -524.63, -407.80 | -630.89 | -630.98 | 0.09 | 12.62 | yes |
| cell_rise (0 to Z) | 5000.0 | 222, 444, 888 | -1763.78, -1687.25, -1564.06 | -1780.56 | -1778.73 | -1.83 | 35.57 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | -4.72 | -4.70 | 0.01 | yes |
| cell_fall (1 to Z) | 19.1 | no | 76.93 | 76.86 | 0.02 | yes |
| cell_rise (0 to Z) | 53.8 | no | -16.97 | -17.03 | 0.03 | yes |
| cell_fall (1 to Z) | 53.8 | no | 97.62 | 98.38 | 0.16 | yes |
| cell_rise (0 to Z) | 151.5 | no | -52.04 | -52.01 | 0.01 | yes |
| cell_fall (1 to Z) | 151.5 | no | 163.56 | 163.17 | 0.05 | yes |
| cell_rise (0 to Z) | 426.8 | no | -150.52 | -150.39 | 0.02 | yes |
| cell_fall (1 to Z) | 426.8 | no | 337.69 | 332.69 | 0.30 | yes |
| cell_rise (0 to Z) | 1202.4 | no | -426.05 | -426.91 | 0.04 | yes |
| cell_fall (1 to Z) | 1202.4 | no | 753.27 | 741.64 | 0.31 | yes |
| cell_rise (0 to Z) | 3387.4 | no | -1205.49 | -1204.85 | 0.01 | yes |
| cell_fall (1 to Z) | 3387.4 | no | 1741.31 | 1713.65 | 0.32 | yes |

## sky130_fd_sc_hd__einvp_8

L is 382.70 fF. The disable work ran 1055 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-07 with the largest step tau/400 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 55.5 | 4L to 16L | -1.42, -1.42, -1.40 | -1.41 | 0.02 of 1.00 | 0.02 | yes | 29.9 to 30.0 |
| 28.2 | TE | 21.1 | 71.1 | 47.2 | 4L to 16L | -7.93, -7.95, -7.96 | -7.97 | 0.00 of 1.00 | 0.01 | yes | 33.1 to 34.3 |
| 79.4 | TE | 59.5 | 109.5 | 27.8 | 4L to 16L | -25.82, -25.95, -26.02 | -26.09 | 0.00 of 1.00 | 0.07 | yes | 13.2 to 16.2 |
| 223.6 | TE | 167.7 | 217.7 | -25.1 | 4L to 16L | -76.25, -77.09, -77.52 | -77.94 | 0.01 of 1.56 | 0.43 | yes | -26.9 to -23.0 |
| 630.0 | TE | 472.5 | 522.5 | -173.4 | 4L to 16L | -211.40, -216.94, -219.90 | -222.67 | 0.18 of 4.45 | 2.96 | yes | -131.3 to -116.1 |
| 1774.8 | TE | 1331.1 | 1381.1 | -590.8 | 4L to 32L | -550.90, -586.56, -607.53, -618.95 | -630.79 | 5.43 of 12.62 | 11.42 | yes | -402.4 to -374.1 |
| 5000.0 | TE | 3750.0 | 3800.0 | -1766.7 | 4L to 128L | -1314.44, -1487.28, -1612.49, -1690.12, -1733.72, -1756.89 | -1776.48 | 3.37 of 35.53 | 23.18 | yes | -1199.7 to -1157.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 371.9 | 421.9 | 327.5 | 4L to 16L | 112.55, 112.48, 112.23 | 112.20 | 0.21 of 2.24 | 0.25 | yes | 334.9 to 336.0 |
| 28.2 | a_27_47# | 382.7 | 432.7 | 339.5 | 4L to 16L | 123.85, 123.78, 123.72 | 123.69 | 0.03 of 2.47 | 0.06 | yes | 341.0 to 343.5 |
| 79.4 | a_27_47# | 414.2 | 464.2 | 372.3 | 4L to 16L | 156.71, 156.63, 156.59 | 156.55 | 0.00 of 3.13 | 0.04 | yes | 373.1 to 373.8 |
| 223.6 | a_27_47# | 506.2 | 556.2 | 465.5 | 4L to 16L | 250.06, 249.97, 249.97 | 249.93 | 0.04 of 5.00 | 0.00 | yes | 459.7 to 461.2 |
| 630.0 | a_27_47# | 770.5 | 820.5 | 720.6 | 4L to 16L | 505.83, 505.98, 506.06 | 506.13 | 0.01 of 10.12 | 0.08 | yes | 699.5 to 704.3 |
| 1774.8 | a_27_47# | 1520.3 | 1570.3 | 1353.9 | 4L to 16L | 1139.93, 1140.14, 1140.33 | 1140.43 | 0.09 of 22.81 | 0.19 | yes | 1272.3 to 1286.8 |
| 5000.0 | a_27_47# | 3451.8 | 3501.8 | 2872.0 | 4L to 16L | 2661.93, 2660.14, 2659.71 | 2658.82 | 0.46 of 53.18 | 0.43 | yes | 2631.4 to 2637.4 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -1612.49, -1612.21, -1612.62 | -1612.43, -1612.16, -1612.53 | 0.084 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 2659.50, 2659.82, 2658.58 | 2659.71, 2660.03, 2658.80 | 0.216 | no | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | 2659.71, 2660.03, 2658.80 | 2659.89, 2660.20, 2659.00 | 0.200 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 128L | -1756.89, -1756.93, -1756.86 | -1756.93, -1756.97, -1756.89 | 0.042 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -1.42, -1.42, -1.42 | -1.41, -1.41, -1.41 | 0.005 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 112.55, 111.89, 113.00 | 112.54, 111.87, 112.99 | 0.016 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 125, 250, 500 | 327.54, 547.96, 985.70 | 113.33 | 112.20 | 1.14 | 2.24 | yes |
| cell_fall (1 to Z) | 28.2 | 125, 250, 500 | 339.51, 560.44, 999.31 | 124.54 | 123.69 | 0.86 | 2.47 | yes |
| cell_fall (1 to Z) | 79.4 | 125, 250, 500 | 372.35, 593.26, 1032.15 | 157.28 | 156.55 | 0.73 | 3.13 | yes |
| cell_fall (1 to Z) | 223.6 | 125, 250, 500 | 465.46, 686.13, 1124.49 | 250.72 | 249.93 | 0.79 | 5.00 | yes |
| cell_fall (1 to Z) | 630.0 | 125, 250, 500 | 720.65, 940.80, 1378.05 | 506.60 | 506.13 | 0.47 | 10.12 | yes |
| cell_fall (1 to Z) | 1774.8 | 125, 250, 500 | 1353.88, 1573.01, 2009.40 | 1138.50 | 1140.43 | -1.93 | 22.81 | yes |
| cell_fall (1 to Z) | 5000.0 | 125, 250, 500 | 2872.01, 3091.68, 3526.88 | 2660.62 | 2658.82 | 1.80 | 53.18 | yes |
| cell_rise (0 to Z) | 10.0 | 27, 53, 106 | 55.47, 112.33, 226.06 | -1.41 | -1.41 | 0.00 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 27, 53, 106 | 47.25, 102.62, 213.28 | -7.94 | -7.97 | 0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 27, 53, 106 | 27.76, 82.88, 192.52 | -26.17 | -26.09 | -0.08 | 1.00 | yes |
| cell_rise (0 to Z) | 223.6 | 27, 53, 106 | -25.14, 30.28, 139.79 | -77.89 | -77.94 | 0.05 | 1.56 | yes |
| cell_rise (0 to Z) | 630.0 | 27, 53, 106 | -173.40, -116.40, -6.27 | -222.65 | -222.67 | 0.02 | 4.45 | yes |
| cell_rise (0 to Z) | 1774.8 | 27, 53, 106 | -590.80, -529.07, -416.64 | -630.46 | -630.79 | 0.33 | 12.62 | yes |
| cell_rise (0 to Z) | 5000.0 | 27, 53, 106 | -1766.66, -1691.51, -1572.44 | -1779.37 | -1776.48 | -2.90 | 35.53 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | -4.72 | -4.69 | 0.01 | yes |
| cell_fall (1 to Z) | 19.1 | no | 117.91 | 117.94 | 0.01 | yes |
| cell_rise (0 to Z) | 53.8 | no | -16.96 | -17.03 | 0.04 | yes |
| cell_fall (1 to Z) | 53.8 | no | 140.01 | 140.12 | 0.02 | yes |
| cell_rise (0 to Z) | 151.5 | no | -52.05 | -52.02 | 0.01 | yes |
| cell_fall (1 to Z) | 151.5 | no | 203.28 | 203.24 | 0.00 | yes |
| cell_rise (0 to Z) | 426.8 | no | -150.47 | -150.31 | 0.02 | yes |
| cell_fall (1 to Z) | 426.8 | no | 380.00 | 378.03 | 0.10 | yes |
| cell_rise (0 to Z) | 1202.4 | no | -426.90 | -426.73 | 0.01 | yes |
| cell_fall (1 to Z) | 1202.4 | no | 836.16 | 823.28 | 0.31 | yes |
| cell_rise (0 to Z) | 3387.4 | no | -1204.29 | -1203.63 | 0.01 | yes |
| cell_fall (1 to Z) | 3387.4 | no | 1928.51 | 1899.62 | 0.30 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.04 (-0.07 ps at slew 53.8 ps)
- cell_fall: 6 probes, worst share 0.31 (-12.88 ps at slew 1202.4 ps)

## sky130_fd_sc_hd__einvn_4

L is 239.78 fF. The disable work ran 1239 transients, held runs and checks included.
The written tables hold 9 slews, the kit's 7 and 2 added between them.
The limits ran at reltol 1e-07 with the largest step tau/400 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 49.8 | 99.8 | 80.2 | 4L to 16L | 24.48, 24.50, 24.42 | 24.43 | 0.08 of 1.00 | 0.07 | yes | 76.3 to 76.5 |
| 28.2 | a_27_47# | 59.1 | 109.1 | 90.1 | 4L to 16L | 34.44, 34.49, 34.49 | 34.51 | 0.02 of 1.00 | 0.00 | yes | 86.7 |
| 79.4 | a_27_47# | 85.3 | 135.3 | 115.3 | 4L to 16L | 59.90, 59.98, 60.03 | 60.08 | 0.00 of 1.20 | 0.05 | yes | 116.1 to 116.3 |
| 223.6 | a_27_47# | 155.4 | 205.4 | 167.3 | 4L to 16L | 112.11, 112.44, 112.63 | 112.80 | 0.02 of 2.26 | 0.19 | yes | 195.0 to 195.2 |
| 630.0 | a_27_47# | 301.0 | 351.0 | 269.0 | 4L to 16L | 212.52, 213.55, 214.18 | 214.69 | 0.11 of 4.29 | 0.62 | yes | 359.9 to 362.4 |
| 1774.8 | a_27_47# | 600.4 | 650.4 | 461.1 | 4L to 16L | 402.43, 404.00, 405.45 | 406.24 | 0.66 of 8.12 | 1.45 | yes | 739.8 to 753.6 |
| 5000.0 | a_27_47# | 1206.1 | 1256.1 | 784.9 | 4L to 16L | 734.27, 730.27, 730.27 | 728.27 | 2.00 of 14.57 | 0.00 | yes | 1601.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 263.4 | 4L to 16L | 2.54, 2.55, 2.52 | 2.53 | 0.03 of 1.00 | 0.03 | yes | 63.6 |
| 28.2 | TE_B | 21.1 | 71.1 | 240.5 | 4L to 16L | -6.43, -6.42, -6.43 | -6.43 | 0.01 of 1.00 | 0.01 | yes | 71.2 to 72.1 |
| 79.4 | TE_B | 59.5 | 109.5 | 201.5 | 4L to 16L | -33.81, -33.82, -33.84 | -33.85 | 0.01 of 1.00 | 0.02 | yes | 83.3 |
| 223.6 | TE_B | 167.7 | 217.7 | 116.5 | 4L to 16L | -110.49, -110.59, -110.64 | -110.69 | 0.01 of 2.21 | 0.05 | yes | 44.0 to 45.8 |
| 630.0 | TE_B | 472.5 | 522.5 | -108.7 | 4L to 16L | -328.37, -329.25, -329.66 | -330.10 | 0.02 of 6.60 | 0.42 | yes | -146.6 to -144.0 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -733.3 | 4L to 16L | -940.91, -945.66, -948.08 | -950.46 | 0.04 of 19.01 | 2.42 | yes | -598.7 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -2489.2 | 4L to 16L | -2615.60, -2647.87, -2664.92 | -2681.06 | 0.92 of 53.62 | 17.05 | yes | -1995.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 730.06, 729.98, 730.20 | 730.27, 730.20, 730.38 | 0.215 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -2664.92, -2665.25, -2664.32 | -2664.99, -2665.28, -2664.38 | 0.071 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | 730.27, 730.20, 730.38 | 730.38, 730.30, 730.49 | 0.110 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 24.48, 24.46, 24.50 | 24.48, 24.45, 24.50 | 0.001 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.54, 2.54, 2.55 | 2.58, 2.59, 2.58 | 0.044 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 262, 524, 1048 | 263.37, 523.63, 1044.38 | 2.64 | 2.53 | 0.11 | 1.00 | yes |
| cell_fall (1 to Z) | 28.2 | 262, 524, 1048 | 240.49, 487.03, 980.27 | -6.36 | -6.43 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 79.4 | 262, 524, 1048 | 201.50, 437.00, 907.90 | -33.79 | -33.85 | 0.06 | 1.00 | yes |
| cell_fall (1 to Z) | 223.6 | 262, 524, 1048 | 116.52, 347.84, 808.13 | -110.07 | -110.69 | 0.62 | 2.21 | yes |
| cell_fall (1 to Z) | 630.0 | 262, 524, 1048 | -108.72, 121.91, 580.11 | -333.22 | -330.10 | -3.12 | 6.60 | yes |
| cell_fall (1 to Z) | 1774.8 | 262, 524, 1048 | -733.33, -500.22, -42.70 | -949.05 | -950.46 | 1.41 | 19.01 | yes |
| cell_fall (1 to Z) | 5000.0 | 262, 524, 1048 | -2489.17, -2245.56, -1783.74 | -2681.99 | -2681.06 | -0.93 | 53.62 | yes |
| cell_rise (0 to Z) | 10.0 | 54, 107, 214 | 80.24, 136.00, 247.47 | 24.56 | 24.43 | 0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 54, 107, 214 | 90.12, 145.80, 257.12 | 34.51 | 34.51 | -0.00 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 54, 107, 214 | 115.34, 170.85, 281.71 | 60.14 | 60.08 | 0.06 | 1.20 | yes |
| cell_rise (0 to Z) | 223.6 | 54, 107, 214 | 167.34, 222.65, 332.85 | 112.87 | 112.80 | 0.07 | 2.26 | yes |
| cell_rise (0 to Z) | 630.0 | 54, 107, 214 | 269.02, 324.21, 434.18 | 214.66 | 214.69 | -0.03 | 4.29 | yes |
| cell_rise (0 to Z) | 1774.8 | 54, 107, 214 | 461.08, 516.56, 626.43 | 407.80 | 406.24 | 1.56 | 8.12 | yes |
| cell_rise (0 to Z) | 5000.0 | 54, 107, 214 | 784.94, 841.56, 951.85 | 734.22 | 728.27 | 5.95 | 14.57 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 29.51 | 29.47 | 0.02 | yes |
| cell_fall (1 to Z) | 19.1 | no | -1.75 | -1.95 | 0.10 | yes |
| cell_rise (0 to Z) | 53.8 | no | 47.83 | 47.30 | 0.23 | yes |
| cell_fall (1 to Z) | 53.8 | no | -20.09 | -20.14 | 0.03 | yes |
| cell_rise (0 to Z) | 151.5 | no | 88.80 | 86.44 | 0.53 | yes |
| cell_fall (1 to Z) | 151.5 | no | -72.62 | -72.27 | 0.10 | yes |
| cell_rise (0 to Z) | 426.8 | no | 168.43 | 163.75 | 0.56 | yes |
| cell_fall (1 to Z) | 426.8 | no | -219.37 | -220.40 | 0.09 | yes |
| cell_rise (0 to Z) | 916.2 | no | 271.01 | 267.62 | 0.25 | yes |
| cell_fall (1 to Z) | 916.2 | no | -486.10 | -485.73 | 0.02 | yes |
| cell_rise (0 to Z) | 1202.4 | yes | 320.55 | 320.55 | 0.00 | yes |
| cell_fall (1 to Z) | 1202.4 | yes | -641.36 | -641.36 | 0.00 | yes |
| cell_rise (0 to Z) | 1488.6 | no | 365.27 | 363.39 | 0.10 | yes |
| cell_fall (1 to Z) | 1488.6 | no | -796.09 | -795.91 | 0.00 | yes |
| cell_rise (0 to Z) | 2581.1 | no | 506.75 | 498.77 | 0.31 | yes |
| cell_fall (1 to Z) | 2581.1 | no | -1384.04 | -1383.56 | 0.01 | yes |
| cell_rise (0 to Z) | 3387.4 | yes | 591.30 | 591.30 | 0.00 | yes |
| cell_fall (1 to Z) | 3387.4 | yes | -1816.66 | -1816.66 | 0.00 | yes |
| cell_rise (0 to Z) | 4193.7 | no | 664.27 | 659.79 | 0.13 | yes |
| cell_fall (1 to Z) | 4193.7 | no | -2249.04 | -2248.86 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.56 (-4.69 ps at slew 426.8 ps)
- cell_fall: 8 probes, worst share 0.10 (-0.20 ps at slew 19.1 ps)
