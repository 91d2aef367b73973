# Disable arcs at ss_n40C_1v28, plain netlist

Written by `unfloat-audit report --corner ss_n40C_1v28 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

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

L is 35.75 fF. The disable work ran 978 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-07 with the largest step tau/400 on the cell_rise (0 to Z) edge and reltol 1e-07 with the largest step tau/400 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 43.3 | 93.3 | 99.1 | 4L to 16L | 24.26, 24.16, 24.18 | 24.13 | 0.07 of 1.00 | 0.02 | yes | 75.3 to 75.6 |
| 28.2 | a_193_369# | 53.9 | 103.9 | 111.5 | 4L to 16L | 36.87, 36.93, 36.96 | 36.99 | 0.00 of 1.00 | 0.03 | yes | 90.3 to 90.5 |
| 79.4 | a_193_369# | 83.8 | 133.8 | 144.0 | 4L to 16L | 69.65, 70.07, 70.29 | 70.49 | 0.02 of 1.41 | 0.22 | yes | 128.3 to 128.5 |
| 223.6 | a_193_369# | 166.7 | 216.7 | 217.8 | 4L to 16L | 141.88, 143.59, 144.56 | 145.41 | 0.11 of 2.91 | 0.97 | yes | 220.0 to 220.2 |
| 630.0 | a_193_369# | 358.3 | 408.3 | 381.1 | 4L to 16L | 295.52, 301.38, 305.17 | 308.10 | 0.85 of 6.16 | 3.78 | yes | 404.9 to 410.7 |
| 1774.8 | a_193_369# | 802.5 | 852.5 | 738.9 | 4L to 16L | 625.30, 638.78, 650.36 | 657.10 | 4.85 of 13.14 | 11.58 | yes | 866.7 to 866.8 |
| 5000.0 | a_193_369# | 1831.8 | 1881.8 | 1502.6 | 4L to 16L | 1341.69, 1354.57, 1376.81 | 1383.25 | 15.80 of 27.67 | 22.24 | yes | 1963.6 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 2065.4 | 4L to 16L | -0.92, -0.89, -0.78 | -0.77 | 0.09 of 1.00 | 0.11 | yes | 62.2 to 62.4 |
| 28.2 | TE_B | 21.1 | 71.1 | 1982.6 | 4L to 16L | -11.54, -11.52, -11.44 | -11.43 | 0.07 of 1.00 | 0.08 | yes | 61.8 to 61.9 |
| 79.4 | TE_B | 59.5 | 109.5 | 1870.3 | 4L to 16L | -42.39, -42.43, -42.41 | -42.43 | 0.04 of 1.00 | 0.02 | yes | 59.6 |
| 223.6 | TE_B | 167.7 | 217.7 | 1721.9 | 4L to 16L | -126.55, -126.71, -126.81 | -126.89 | 0.01 of 2.54 | 0.09 | yes | 90.0 |
| 630.0 | TE_B | 472.5 | 522.5 | 1439.6 | 4L to 16L | -382.79, -383.45, -383.72 | -384.04 | 0.06 of 7.68 | 0.27 | yes | -86.5 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | 714.5 | 4L to 16L | -1078.90, -1082.48, -1084.25 | -1086.03 | 0.02 of 21.72 | 1.77 | yes | -702.1 to -700.0 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -1298.7 | 4L to 16L | -3032.59, -3058.73, -3072.54 | -3085.61 | 0.74 of 61.71 | 13.81 | yes | -2370.9 to -2370.8 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 1376.47, 1376.42, 1376.49 | 1376.81, 1376.75, 1376.85 | 0.363 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -3073.02, -3070.73, -3074.51 | -3072.54, -3070.01, -3074.23 | 0.715 | no | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | 1376.81, 1376.75, 1376.85 | 1376.93, 1376.85, 1376.99 | 0.139 | yes | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | -3072.54, -3070.01, -3074.23 | -3072.59, -3070.08, -3074.15 | 0.076 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 24.26, 24.29, 24.18 | 24.36, 24.40, 24.29 | 0.107 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | -0.92, -0.76, -0.86 | 5.10, 5.06, 5.24 | 6.102 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_1.ss_n40C_1v28.plain: opening the tails 500 ps later moves the fall disable constants by 6.10 ps, over 0.2 ps (slew 10.0 ps, load 142.98 fF; -0.92, -0.76, -0.86 ps against 5.10, 5.06, 5.24 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 9070, 18140, 36280 | 2065.42, 4124.92, 8242.49 | 8.79 | -0.77 | 9.56 | 1.00 | no |
| cell_fall (1 to Z) | 28.2 | 9070, 18140, 36280 | 1982.58, 3969.08, 7940.77 | -1.28 | -11.43 | 10.15 | 1.00 | no |
| cell_fall (1 to Z) | 79.4 | 9070, 18140, 36280 | 1870.30, 3775.56, 7584.75 | -32.31 | -42.43 | 10.12 | 1.00 | no |
| cell_fall (1 to Z) | 223.6 | 9070, 18140, 36280 | 1721.89, 3568.53, 7260.63 | -122.40 | -126.89 | 4.49 | 2.54 | no |
| cell_fall (1 to Z) | 630.0 | 9070, 18140, 36280 | 1439.57, 3257.07, 6890.99 | -375.78 | -384.04 | 8.26 | 7.68 | no |
| cell_fall (1 to Z) | 1774.8 | 9070, 18140, 36280 | 714.46, 2521.74, 6132.11 | -1084.43 | -1086.03 | 1.60 | 21.72 | yes |
| cell_fall (1 to Z) | 5000.0 | 9070, 18140, 36280 | -1298.65, 506.34, 4110.70 | -3092.38 | -3085.61 | -6.77 | 61.71 | yes |
| cell_rise (0 to Z) | 10.0 | 288, 576, 1152 | 99.09, 173.73, 323.10 | 24.27 | 24.13 | 0.14 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 288, 576, 1152 | 111.52, 185.62, 333.89 | 37.28 | 36.99 | 0.29 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 288, 576, 1152 | 143.99, 217.18, 363.65 | 70.63 | 70.49 | 0.14 | 1.41 | yes |
| cell_rise (0 to Z) | 223.6 | 288, 576, 1152 | 217.84, 290.15, 434.62 | 145.81 | 145.41 | 0.40 | 2.91 | yes |
| cell_rise (0 to Z) | 630.0 | 288, 576, 1152 | 381.07, 452.95, 596.56 | 309.48 | 308.10 | 1.38 | 6.16 | yes |
| cell_rise (0 to Z) | 1774.8 | 288, 576, 1152 | 738.90, 810.63, 953.82 | 667.72 | 657.10 | 10.62 | 13.14 | yes |
| cell_rise (0 to Z) | 5000.0 | 288, 576, 1152 | 1502.65, 1574.97, 1718.20 | 1433.16 | 1383.25 | 49.90 | 27.67 | no |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 8.79 ps against the limit over the load -0.77 ps, 9.56 ps apart, over 1.00 ps.

The held runs miss on the cell_rise (0 to Z) edge, so that edge is no value: held runs at slew 5000.0 ps give t_held 1433.16 ps against the limit over the load 1383.25 ps, 49.90 ps apart, over 27.67 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 30.61 | 30.56 | 0.03 | yes |
| cell_fall (1 to Z) | 19.1 | no | -5.80 | -6.10 | 0.15 | yes |
| cell_rise (0 to Z) | 53.8 | no | 54.49 | 53.74 | 0.28 | yes |
| cell_fall (1 to Z) | 53.8 | no | -27.01 | -26.93 | 0.04 | yes |
| cell_rise (0 to Z) | 151.5 | no | 110.25 | 107.95 | 0.42 | yes |
| cell_fall (1 to Z) | 151.5 | no | -84.55 | -84.66 | 0.02 | yes |
| cell_rise (0 to Z) | 426.8 | no | 231.99 | 226.76 | 0.45 | yes |
| cell_fall (1 to Z) | 426.8 | no | -255.02 | -255.47 | 0.04 | yes |
| cell_rise (0 to Z) | 1202.4 | no | 494.47 | 482.60 | 0.48 | yes |
| cell_fall (1 to Z) | 1202.4 | no | -734.67 | -735.04 | 0.01 | yes |
| cell_rise (0 to Z) | 3387.4 | no | 1048.32 | 1020.18 | 0.54 | yes |
| cell_fall (1 to Z) | 3387.4 | no | -2082.77 | -2085.82 | 0.03 | yes |

## sky130_fd_sc_hd__ebufn_2

L is 57.38 fF. The disable work ran 978 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-07 with the largest step tau/400 on the cell_rise (0 to Z) edge and reltol 1e-07 with the largest step tau/400 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 63.0 | 113.0 | 99.7 | 4L to 16L | 28.87, 28.85, 28.85 | 28.84 | 0.00 of 1.00 | 0.00 | yes | 95.9 |
| 28.2 | a_214_47# | 73.6 | 123.6 | 111.7 | 4L to 16L | 40.97, 41.03, 41.05 | 41.08 | 0.00 of 1.00 | 0.02 | yes | 110.6 |
| 79.4 | a_214_47# | 103.5 | 153.5 | 144.1 | 4L to 16L | 73.28, 73.64, 73.84 | 74.02 | 0.01 of 1.48 | 0.20 | yes | 149.5 to 149.6 |
| 223.6 | a_214_47# | 189.0 | 239.0 | 221.5 | 4L to 16L | 149.23, 150.75, 151.61 | 152.37 | 0.10 of 3.05 | 0.86 | yes | 237.6 to 237.9 |
| 630.0 | a_214_47# | 400.1 | 450.1 | 394.1 | 4L to 16L | 313.28, 318.12, 321.50 | 323.92 | 0.95 of 6.48 | 3.38 | yes | 442.7 to 445.2 |
| 1774.8 | a_214_47# | 885.5 | 935.5 | 776.4 | 4L to 16L | 674.69, 683.39, 692.57 | 696.92 | 4.83 of 13.94 | 9.18 | yes | 933.5 to 946.3 |
| 5000.0 | a_214_47# | 2012.8 | 2062.8 | 1640.7 | 4L to 16L | 1487.37, 1487.28, 1499.16 | 1499.12 | 11.92 of 29.98 | 11.88 | yes | 2123.9 to 2124.9 |

### three_state_disable cell_fall (1 to Z)

5 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 1107.3 | 4L to 16L | -1.48, -1.47, -1.42 | -1.42 | 0.05 of 1.00 | 0.05 | the ladder at 229.50 fF does not converge (leave-out moves the constant 1.30 ps, over 1.00 ps); the ladder at 459.01 fF does not converge (leave-out moves the constant 1.31 ps, over 1.00 ps); the ladder at 918.01 fF does not converge (leave-out moves the constant 1.32 ps, over 1.00 ps) | 78.1 to 79.8 |
| 28.2 | TE_B | 21.1 | 71.1 | 1058.3 | 4L to 16L | -7.97, -7.93, -7.78 | -7.76 | 0.13 of 1.00 | 0.15 | yes | 84.9 to 85.1 |
| 79.4 | TE_B | 59.5 | 109.5 | 984.9 | 4L to 16L | -39.51, -39.51, -39.45 | -39.45 | 0.06 of 1.00 | 0.06 | the ladder at 229.50 fF does not converge (leave-out moves the constant 1.21 ps, over 1.00 ps); the ladder at 459.01 fF does not converge (leave-out moves the constant 1.21 ps, over 1.00 ps); the ladder at 918.01 fF does not converge (leave-out moves the constant 1.19 ps, over 1.00 ps) | 88.3 to 89.2 |
| 223.6 | TE_B | 167.7 | 217.7 | 866.0 | 4L to 16L | -129.02, -129.26, -129.45 | -129.57 | 0.07 of 2.59 | 0.19 | yes | 109.3 to 112.8 |
| 630.0 | TE_B | 472.5 | 522.5 | 598.1 | 4L to 16L | -378.07, -378.85, -379.25 | -379.64 | 0.01 of 7.59 | 0.40 | yes | -91.5 to -90.3 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -123.5 | 4L to 16L | -1072.51, -1077.38, -1079.93 | -1082.37 | 0.11 of 21.65 | 2.55 | yes | -719.8 to -715.6 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -2133.4 | 4L to 16L | -3026.09, -3057.23, -3073.73 | -3089.30 | 0.93 of 61.79 | 16.50 | yes | -2399.9 to -2355.0 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 1498.87, 1498.73, 1499.00 | 1499.16, 1499.06, 1499.23 | 0.329 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -3073.56, -3071.51, -3075.97 | -3073.73, -3071.72, -3076.08 | 0.214 | no | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | 1499.16, 1499.06, 1499.23 | 1499.26, 1499.15, 1499.35 | 0.114 | yes | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | -3073.73, -3071.72, -3076.08 | -3073.74, -3071.74, -3076.08 | 0.020 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 28.87, 28.84, 28.89 | 29.06, 29.03, 29.09 | 0.192 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | -1.48, -2.78, -0.85 | 4.79, 4.79, 4.81 | 7.575 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.ss_n40C_1v28.plain: opening the tails 500 ps later moves the fall disable constants by 7.57 ps, over 0.2 ps (slew 10.0 ps, load 229.50 fF; -1.48, -2.78, -0.85 ps against 4.79, 4.79, 4.81 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 2560, 5120, 10240 | 1107.26, 2209.16, 4412.65 | 5.97 | -1.42 | n/a | 1.00 | no |
| cell_fall (1 to Z) | 28.2 | 2560, 5120, 10240 | 1058.34, 2121.15, 4246.51 | -3.95 | -7.76 | 3.80 | 1.00 | no |
| cell_fall (1 to Z) | 79.4 | 2560, 5120, 10240 | 984.92, 2005.55, 4046.52 | -35.12 | -39.45 | n/a | 1.00 | no |
| cell_fall (1 to Z) | 223.6 | 2560, 5120, 10240 | 866.03, 1857.55, 3840.15 | -124.62 | -129.57 | 4.95 | 2.59 | no |
| cell_fall (1 to Z) | 630.0 | 2560, 5120, 10240 | 598.14, 1575.50, 3528.91 | -376.62 | -379.64 | 3.02 | 7.59 | yes |
| cell_fall (1 to Z) | 1774.8 | 2560, 5120, 10240 | -123.53, 851.28, 2794.00 | -1084.54 | -1082.37 | -2.17 | 21.65 | yes |
| cell_fall (1 to Z) | 5000.0 | 2560, 5120, 10240 | -2133.44, -1159.37, 780.93 | -3091.81 | -3089.30 | -2.51 | 61.79 | yes |
| cell_rise (0 to Z) | 10.0 | 138, 276, 552 | 99.69, 170.25, 311.36 | 29.11 | 28.84 | 0.27 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 138, 276, 552 | 111.69, 182.07, 322.81 | 41.36 | 41.08 | 0.28 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 138, 276, 552 | 144.12, 214.04, 353.85 | 74.28 | 74.02 | 0.26 | 1.48 | yes |
| cell_rise (0 to Z) | 223.6 | 138, 276, 552 | 221.49, 290.82, 429.11 | 152.87 | 152.37 | 0.50 | 3.05 | yes |
| cell_rise (0 to Z) | 630.0 | 138, 276, 552 | 394.08, 462.99, 600.64 | 325.53 | 323.92 | 1.61 | 6.48 | yes |
| cell_rise (0 to Z) | 1774.8 | 138, 276, 552 | 776.37, 845.30, 982.58 | 708.60 | 696.92 | 11.68 | 13.94 | yes |
| cell_rise (0 to Z) | 5000.0 | 195, 390, 781 | 1640.74, 1738.41, 1932.37 | 1545.84 | 1499.12 | 46.72 | 29.98 | no |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 28.2 ps give t_held -3.95 ps against the limit over the load -7.76 ps, 3.80 ps apart, over 1.00 ps.

The held runs miss on the cell_rise (0 to Z) edge, so that edge is no value: held runs at slew 5000.0 ps give t_held 1545.84 ps against the limit over the load 1499.12 ps, 46.72 ps apart, over 29.98 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 35.05 | 34.96 | 0.04 | yes |
| cell_fall (1 to Z) | 19.1 | no | -3.43 | n/a | n/a | the ladder at 229.50 fF does not converge (leave-out moves the constant 1.04 ps, over 1.00 ps); the ladder at 459.01 fF does not converge (leave-out moves the constant 1.03 ps, over 1.00 ps) |
| cell_rise (0 to Z) | 53.8 | no | 57.84 | 57.55 | 0.10 | yes |
| cell_fall (1 to Z) | 53.8 | no | -22.86 | n/a | n/a | yes |
| cell_rise (0 to Z) | 151.5 | no | 115.51 | 113.19 | 0.40 | yes |
| cell_fall (1 to Z) | 151.5 | no | -85.68 | n/a | n/a | yes |
| cell_rise (0 to Z) | 426.8 | no | 243.43 | 238.15 | 0.43 | yes |
| cell_fall (1 to Z) | 426.8 | no | -252.61 | -254.60 | 0.16 | yes |
| cell_rise (0 to Z) | 1202.4 | no | 522.17 | 510.42 | 0.45 | yes |
| cell_fall (1 to Z) | 1202.4 | no | -728.37 | -731.01 | 0.07 | yes |
| cell_rise (0 to Z) | 3387.4 | no | 1124.84 | 1098.02 | 0.48 | yes |
| cell_fall (1 to Z) | 3387.4 | no | -2087.28 | -2085.84 | 0.01 | yes |

## sky130_fd_sc_hd__ebufn_8

L is 166.15 fF. The disable work ran 967 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-07 with the largest step tau/400 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 105.3 | 155.3 | 107.0 | 4L to 16L | 39.56, 39.46, 39.42 | 39.37 | 0.00 of 1.00 | 0.05 | yes | 123.8 |
| 28.2 | a_301_47# | 115.8 | 165.8 | 118.0 | 4L to 16L | 50.53, 50.48, 50.48 | 50.46 | 0.02 of 1.01 | 0.00 | yes | 132.8 to 135.1 |
| 79.4 | a_301_47# | 145.2 | 195.2 | 148.1 | 4L to 16L | 80.53, 80.67, 80.75 | 80.82 | 0.01 of 1.62 | 0.08 | yes | 162.7 to 165.9 |
| 223.6 | a_301_47# | 227.5 | 277.5 | 224.6 | 4L to 16L | 156.21, 156.97, 157.47 | 157.85 | 0.12 of 3.16 | 0.50 | yes | 249.7 to 252.1 |
| 630.0 | a_301_47# | 449.9 | 499.9 | 394.0 | 4L to 16L | 321.22, 323.25, 325.11 | 326.12 | 0.85 of 6.52 | 1.86 | yes | 479.6 to 485.0 |
| 1774.8 | a_301_47# | 948.8 | 998.8 | 758.8 | 4L to 16L | 679.89, 680.17, 683.61 | 683.74 | 3.30 of 13.67 | 3.44 | yes | 1025.4 to 1033.2 |
| 5000.0 | a_301_47# | 2064.0 | 2114.0 | 1596.0 | 4L to 16L | 1468.54, 1451.04, 1445.38 | 1436.63 | 3.09 of 28.73 | 5.66 | yes | 2264.5 to 2290.7 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 391.8 | 4L to 16L | 2.00, 1.95, 1.70 | 1.68 | 0.22 of 1.00 | 0.25 | yes | 103.7 to 103.9 |
| 28.2 | TE_B | 21.1 | 71.1 | 368.1 | 4L to 16L | -6.58, -6.63, -6.67 | -6.69 | 0.01 of 1.00 | 0.04 | yes | 114.4 to 114.5 |
| 79.4 | TE_B | 59.5 | 109.5 | 322.0 | 4L to 16L | -37.03, -37.12, -37.20 | -37.25 | 0.04 of 1.00 | 0.08 | yes | 130.9 to 131.1 |
| 223.6 | TE_B | 167.7 | 217.7 | 221.3 | 4L to 16L | -124.74, -125.01, -125.17 | -125.31 | 0.03 of 2.51 | 0.17 | yes | 139.7 to 140.5 |
| 630.0 | TE_B | 472.5 | 522.5 | -41.6 | 4L to 16L | -370.74, -371.96, -372.59 | -373.20 | 0.02 of 7.46 | 0.63 | yes | -77.4 to -75.6 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -762.5 | 4L to 16L | -1078.39, -1085.06, -1088.55 | -1091.88 | 0.16 of 21.84 | 3.49 | yes | -749.2 to -746.5 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -2783.1 | 4L to 16L | -3014.36, -3052.45, -3072.88 | -3091.92 | 1.38 of 61.84 | 20.42 | yes | -2537.2 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 1445.08, 1444.89, 1445.36 | 1445.38, 1445.24, 1445.58 | 0.348 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -3072.88, -3074.03, -3072.06 | -3072.90, -3074.05, -3072.10 | 0.038 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | 1445.38, 1445.24, 1445.58 | 1445.44, 1445.32, 1445.59 | 0.078 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 39.56, 39.49, 39.61 | 39.72, 39.65, 39.77 | 0.162 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.00, 1.75, 2.49 | 4.72, 4.75, 4.74 | 3.009 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_8.ss_n40C_1v28.plain: opening the tails 500 ps later moves the fall disable constants by 3.01 ps, over 0.2 ps (slew 10.0 ps, load 664.61 fF; 2.00, 1.75, 2.49 ps against 4.72, 4.75, 4.74 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 224, 448, 896 | 391.75, 777.15, 1548.78 | 4.71 | 1.68 | 3.03 | 1.00 | no |
| cell_fall (1 to Z) | 28.2 | 224, 448, 896 | 368.10, 739.87, 1484.11 | -5.05 | -6.69 | 1.64 | 1.00 | no |
| cell_fall (1 to Z) | 79.4 | 224, 448, 896 | 322.00, 679.10, 1393.75 | -36.01 | -37.25 | 1.24 | 1.00 | no |
| cell_fall (1 to Z) | 223.6 | 224, 448, 896 | 221.27, 568.54, 1262.71 | -125.24 | -125.31 | 0.07 | 2.51 | yes |
| cell_fall (1 to Z) | 630.0 | 224, 448, 896 | -41.62, 303.99, 989.33 | -375.49 | -373.20 | -2.29 | 7.46 | yes |
| cell_fall (1 to Z) | 1774.8 | 224, 448, 896 | -762.45, -416.86, 266.81 | -1093.02 | -1091.88 | -1.14 | 21.84 | yes |
| cell_fall (1 to Z) | 5000.0 | 224, 448, 896 | -2783.05, -2428.47, -1742.68 | -3090.87 | -3091.92 | 1.05 | 61.84 | yes |
| cell_rise (0 to Z) | 10.0 | 34, 67, 134 | 107.01, 175.18, 311.04 | 39.79 | 39.37 | 0.42 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 34, 67, 134 | 117.96, 185.99, 321.58 | 50.86 | 50.46 | 0.40 | 1.01 | yes |
| cell_rise (0 to Z) | 79.4 | 34, 67, 134 | 148.07, 215.81, 350.84 | 81.23 | 80.82 | 0.41 | 1.62 | yes |
| cell_rise (0 to Z) | 223.6 | 34, 67, 134 | 224.62, 291.94, 426.19 | 158.07 | 157.85 | 0.23 | 3.16 | yes |
| cell_rise (0 to Z) | 630.0 | 34, 67, 134 | 394.00, 461.09, 594.83 | 327.79 | 326.12 | 1.68 | 6.52 | yes |
| cell_rise (0 to Z) | 1774.8 | 34, 67, 134 | 758.76, 826.11, 959.66 | 693.73 | 683.74 | 9.99 | 13.67 | yes |
| cell_rise (0 to Z) | 5000.0 | 67, 134, 268 | 1596.04, 1730.00, 1996.43 | 1465.07 | 1436.63 | 28.44 | 28.73 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 4.71 ps against the limit over the load 1.68 ps, 3.03 ps apart, over 1.00 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 44.95 | 44.91 | 0.02 | yes |
| cell_fall (1 to Z) | 19.1 | no | -1.61 | -2.51 | 0.45 | yes |
| cell_rise (0 to Z) | 53.8 | no | 65.80 | 65.64 | 0.05 | yes |
| cell_fall (1 to Z) | 53.8 | no | -21.40 | -21.97 | 0.29 | yes |
| cell_rise (0 to Z) | 151.5 | no | 121.19 | 119.34 | 0.31 | yes |
| cell_fall (1 to Z) | 151.5 | no | -81.55 | -81.28 | 0.07 | yes |
| cell_rise (0 to Z) | 426.8 | no | 247.56 | 241.98 | 0.45 | yes |
| cell_fall (1 to Z) | 426.8 | no | -248.38 | -249.26 | 0.07 | yes |
| cell_rise (0 to Z) | 1202.4 | no | 517.32 | 504.93 | 0.48 | yes |
| cell_fall (1 to Z) | 1202.4 | no | -733.80 | -732.54 | 0.03 | yes |
| cell_rise (0 to Z) | 3387.4 | no | 1086.86 | 1060.19 | 0.49 | yes |
| cell_fall (1 to Z) | 3387.4 | no | -2094.42 | -2091.90 | 0.02 | yes |

## sky130_fd_sc_hd__einvp_1

L is 34.55 fF. The disable work ran 1044 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-08 with the largest step tau/800 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 73.6 | 4L to 16L | -1.70, -1.71, -1.71 | -1.71 | 0.00 of 1.00 | 0.00 | yes | 27.4 to 27.7 |
| 28.2 | TE | 21.1 | 71.1 | 63.0 | 4L to 16L | -9.73, -9.76, -9.77 | -9.78 | 0.00 of 1.00 | 0.01 | yes | 32.1 to 32.2 |
| 79.4 | TE | 59.5 | 109.5 | 38.9 | 4L to 16L | -31.85, -31.98, -32.05 | -32.11 | 0.00 of 1.00 | 0.07 | yes | 11.3 to 11.8 |
| 223.6 | TE | 167.7 | 217.7 | -26.0 | 4L to 16L | -94.31, -95.10, -95.51 | -95.90 | 0.01 of 1.92 | 0.41 | yes | -50.6 to -49.9 |
| 630.0 | TE | 472.5 | 522.5 | -207.5 | 4L to 16L | -264.40, -269.39, -272.04 | -274.54 | 0.15 of 5.49 | 2.65 | yes | -195.2 to -190.9 |
| 1774.8 | TE | 1331.1 | 1381.1 | -718.5 | 4L to 32L | -705.72, -737.86, -756.54, -766.65 | -777.12 | 4.51 of 15.54 | 10.11 | yes | -604.7 to -587.3 |
| 5000.0 | TE | 3750.0 | 3800.0 | -2157.9 | 4L to 64L | -1767.61, -1929.82, -2044.04, -2113.50, -2152.08 | -2188.60 | 3.62 of 43.77 | 38.58 | yes | -1829.1 to -1736.6 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 330.9 | 380.9 | 2022.8 | 4L to 16L | 119.97, 119.82, 119.70 | 119.63 | 0.05 of 2.39 | 0.12 | yes | 460.2 to 460.4 |
| 28.2 | a_27_47# | 339.3 | 389.3 | 2019.4 | 4L to 16L | 129.88, 129.81, 129.76 | 129.72 | 0.02 of 2.59 | 0.05 | yes | 467.9 to 480.9 |
| 79.4 | a_27_47# | 369.8 | 419.8 | 2043.3 | 4L to 16L | 166.39, 166.30, 166.26 | 166.22 | 0.01 of 3.32 | 0.03 | yes | 494.8 to 495.0 |
| 223.6 | a_27_47# | 466.7 | 516.7 | 2145.2 | 4L to 16L | 275.70, 275.96, 276.03 | 276.17 | 0.05 of 5.52 | 0.08 | yes | 604.8 to 612.2 |
| 630.0 | a_27_47# | 749.1 | 799.1 | 2433.6 | 4L to 16L | 577.74, 580.10, 581.15 | 582.32 | 0.13 of 11.65 | 1.05 | yes | 909.0 to 909.5 |
| 1774.8 | a_27_47# | 1552.6 | 1602.6 | 3177.3 | 4L to 16L | 1329.46, 1340.24, 1346.34 | 1351.73 | 0.71 of 27.03 | 6.10 | yes | 1701.5 to 1704.6 |
| 5000.0 | a_27_47# | 3708.0 | 3758.0 | 5034.7 | 4L to 16L | 3143.87, 3177.97, 3200.09 | 3217.14 | 5.08 of 64.34 | 22.13 | yes | 3452.2 to 3477.2 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -2044.04, -2043.90, -2044.08 | -2044.02, -2043.94, -2044.02 | 0.064 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 3198.99, 3197.14, 3200.67 | 3199.96, 3198.34, 3201.46 | 1.194 | no | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | 3199.96, 3198.34, 3201.46 | 3200.09, 3198.42, 3201.70 | 0.234 | no | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 5000.0 | 16L | 3200.09, 3198.42, 3201.70 | 3200.17, 3198.52, 3201.74 | 0.103 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 64L | -2152.08, -2152.15, -2152.02 | -2152.06, -2152.14, -2152.00 | 0.022 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -1.70, -1.70, -1.71 | -1.70, -1.70, -1.70 | 0.005 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 119.97, 118.39, 121.08 | 123.98, 124.02, 123.92 | 5.634 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_1.ss_n40C_1v28.plain: opening the tails 500 ps later moves the fall disable constants by 5.63 ps, over 0.2 ps (slew 10.0 ps, load 138.19 fF; 119.97, 118.39, 121.08 ps against 123.98, 124.02, 123.92 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 9070, 18140, 36280 | 2022.82, 3921.18, 7716.22 | 127.82 | 119.63 | 8.19 | 2.39 | no |
| cell_fall (1 to Z) | 28.2 | 9070, 18140, 36280 | 2019.38, 3904.65, 7674.02 | 136.46 | 129.72 | 6.73 | 2.59 | no |
| cell_fall (1 to Z) | 79.4 | 9070, 18140, 36280 | 2043.29, 3916.54, 7662.18 | 171.73 | 166.22 | 5.51 | 3.32 | no |
| cell_fall (1 to Z) | 223.6 | 9070, 18140, 36280 | 2145.17, 4009.83, 7738.91 | 280.97 | 276.17 | 4.80 | 5.52 | yes |
| cell_fall (1 to Z) | 630.0 | 9070, 18140, 36280 | 2433.59, 4280.33, 7973.74 | 586.98 | 582.32 | 4.66 | 11.65 | yes |
| cell_fall (1 to Z) | 1774.8 | 9070, 18140, 36280 | 3177.27, 4998.04, 8639.03 | 1357.60 | 1351.73 | 5.86 | 27.03 | yes |
| cell_fall (1 to Z) | 5000.0 | 9070, 18140, 36280 | 5034.69, 6841.94, 10455.10 | 3230.13 | 3217.14 | 12.99 | 64.34 | yes |
| cell_rise (0 to Z) | 10.0 | 288, 576, 1152 | 73.56, 148.77, 299.21 | -1.70 | -1.71 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 288, 576, 1152 | 63.01, 135.93, 281.69 | -9.77 | -9.78 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 288, 576, 1152 | 38.92, 111.23, 255.14 | -31.94 | -32.11 | 0.17 | 1.00 | yes |
| cell_rise (0 to Z) | 223.6 | 288, 576, 1152 | -25.99, 46.35, 189.91 | -96.09 | -95.90 | -0.19 | 1.92 | yes |
| cell_rise (0 to Z) | 630.0 | 288, 576, 1152 | -207.53, -133.92, 10.00 | -274.50 | -274.54 | 0.03 | 5.49 | yes |
| cell_rise (0 to Z) | 1774.8 | 288, 576, 1152 | -718.50, -640.81, -494.98 | -777.11 | -777.12 | 0.00 | 15.54 | yes |
| cell_rise (0 to Z) | 5000.0 | 288, 576, 1152 | -2157.87, -2068.58, -1917.05 | -2193.09 | -2188.60 | -4.49 | 43.77 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 127.82 ps against the limit over the load 119.63 ps, 8.19 ps apart, over 2.39 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | -5.77 | -5.75 | 0.01 | yes |
| cell_fall (1 to Z) | 19.1 | no | 124.49 | 124.68 | 0.03 | yes |
| cell_rise (0 to Z) | 53.8 | no | -20.94 | -20.95 | 0.00 | yes |
| cell_fall (1 to Z) | 53.8 | no | 147.07 | 147.97 | 0.12 | yes |
| cell_rise (0 to Z) | 151.5 | no | -63.98 | -64.01 | 0.01 | yes |
| cell_fall (1 to Z) | 151.5 | no | 220.57 | 221.19 | 0.06 | yes |
| cell_rise (0 to Z) | 426.8 | no | -185.43 | -185.22 | 0.02 | yes |
| cell_fall (1 to Z) | 426.8 | no | 431.33 | 429.24 | 0.10 | yes |
| cell_rise (0 to Z) | 1202.4 | no | -524.38 | -525.83 | 0.06 | yes |
| cell_fall (1 to Z) | 1202.4 | no | 980.95 | 967.03 | 0.28 | yes |
| cell_rise (0 to Z) | 3387.4 | no | -1484.14 | -1482.86 | 0.02 | yes |
| cell_fall (1 to Z) | 3387.4 | no | 2318.39 | 2284.44 | 0.29 | yes |

## sky130_fd_sc_hd__einvp_8

L is 170.23 fF. The disable work ran 1055 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 68.4 | 4L to 16L | -1.70, -1.71, -1.71 | -1.71 | 0.00 of 1.00 | 0.00 | yes | 37.1 |
| 28.2 | TE | 21.1 | 71.1 | 58.0 | 4L to 16L | -9.71, -9.75, -9.76 | -9.78 | 0.00 of 1.00 | 0.02 | yes | 40.2 to 42.5 |
| 79.4 | TE | 59.5 | 109.5 | 34.0 | 4L to 16L | -31.69, -31.90, -32.00 | -32.11 | 0.00 of 1.00 | 0.11 | yes | 17.8 to 25.4 |
| 223.6 | TE | 167.7 | 217.7 | -31.0 | 4L to 16L | -93.43, -94.65, -95.30 | -95.91 | 0.03 of 1.92 | 0.65 | yes | -42.2 to -34.9 |
| 630.0 | TE | 472.5 | 522.5 | -212.6 | 4L to 16L | -258.73, -266.25, -270.38 | -274.14 | 0.37 of 5.48 | 4.13 | yes | -183.9 to -167.0 |
| 1774.8 | TE | 1331.1 | 1381.1 | -724.0 | 4L to 64L | -673.19, -717.08, -744.65, -760.28, -768.60 | -776.83 | 0.36 of 15.54 | 8.32 | yes | -594.7 to -531.2 |
| 5000.0 | TE | 3750.0 | 3800.0 | -2078.9 | 4L to 128L | -1625.94, -1821.53, -1969.71, -2069.11, -2127.69, -2159.62 | -2182.43 | 8.08 of 43.65 | 31.94 | yes | -1711.6 to -1605.8 |

### three_state_disable cell_fall (1 to Z)

6 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 737.2 | 787.2 | 513.4 | 4L to 16L | 174.44, 175.78, 176.98 | 177.65 | 0.54 of 3.55 | 1.21 | the ladder at 680.92 fF does not converge (leave-out moves the constant 6.78 ps, over 3.49 ps) | 570.4 to 573.0 |
| 28.2 | a_27_47# | 748.5 | 798.5 | 526.5 | 4L to 16L | 190.35, 190.39, 190.15 | 190.17 | 0.27 of 3.80 | 0.24 | yes | 573.2 to 576.0 |
| 79.4 | a_27_47# | 781.5 | 831.5 | 562.3 | 4L to 16L | 227.05, 226.60, 226.39 | 226.17 | 0.01 of 4.52 | 0.21 | yes | 597.6 to 604.2 |
| 223.6 | a_27_47# | 878.8 | 928.8 | 664.6 | 4L to 16L | 328.77, 328.77, 328.81 | 328.82 | 0.04 of 6.58 | 0.04 | yes | 685.5 to 693.4 |
| 630.0 | a_27_47# | 1160.8 | 1210.8 | 953.6 | 4L to 16L | 615.43, 616.49, 617.11 | 617.64 | 0.10 of 12.35 | 0.63 | yes | 960.5 |
| 1774.8 | a_27_47# | 1963.9 | 2013.9 | 1731.4 | 4L to 16L | 1386.00, 1390.05, 1392.72 | 1394.74 | 0.65 of 27.89 | 2.67 | yes | 1677.1 to 1680.6 |
| 5000.0 | a_27_47# | 4238.0 | 4288.0 | 3677.9 | 4L to 16L | 3316.16, 3323.61, 3331.03 | 3334.75 | 3.70 of 66.70 | 7.42 | yes | 3350.8 to 3366.8 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -1969.71, -1969.07, -1970.02 | -1969.53, -1968.90, -1969.85 | 0.186 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 3331.03, 3332.22, 3329.41 | 3331.14, 3332.33, 3329.51 | 0.117 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 128L | -2159.62, -2159.70, -2159.56 | -2159.63, -2159.71, -2159.55 | 0.013 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -1.70, -1.70, -1.70 | -1.69, -1.69, -1.70 | 0.008 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 174.44, 171.88, 181.22 | 174.36, 171.77, 181.20 | 0.104 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 224, 448, 896 | 513.39, 859.23, 1545.17 | 179.03 | 177.65 | n/a | 3.55 | no |
| cell_fall (1 to Z) | 28.2 | 224, 448, 896 | 526.50, 873.02, 1560.38 | 191.35 | 190.17 | 1.18 | 3.80 | yes |
| cell_fall (1 to Z) | 79.4 | 224, 448, 896 | 562.25, 908.62, 1595.67 | 227.24 | 226.17 | 1.07 | 4.52 | yes |
| cell_fall (1 to Z) | 223.6 | 224, 448, 896 | 664.63, 1010.51, 1696.85 | 329.59 | 328.82 | 0.77 | 6.58 | yes |
| cell_fall (1 to Z) | 630.0 | 224, 448, 896 | 953.61, 1298.74, 1984.11 | 618.29 | 617.64 | 0.64 | 12.35 | yes |
| cell_fall (1 to Z) | 1774.8 | 224, 448, 896 | 1731.43, 2074.71, 2758.60 | 1393.50 | 1394.74 | -1.24 | 27.89 | yes |
| cell_fall (1 to Z) | 5000.0 | 224, 448, 896 | 3677.87, 4020.31, 4701.77 | 3342.24 | 3334.75 | 7.49 | 66.70 | yes |
| cell_rise (0 to Z) | 10.0 | 34, 67, 134 | 68.45, 138.52, 278.71 | -1.69 | -1.71 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 34, 67, 134 | 58.04, 125.98, 261.79 | -9.76 | -9.78 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 34, 67, 134 | 33.98, 101.39, 235.49 | -31.99 | -32.11 | 0.12 | 1.00 | yes |
| cell_rise (0 to Z) | 223.6 | 34, 67, 134 | -30.95, 36.55, 170.34 | -96.04 | -95.91 | -0.13 | 1.92 | yes |
| cell_rise (0 to Z) | 630.0 | 34, 67, 134 | -212.64, -143.74, -9.52 | -274.38 | -274.14 | -0.24 | 5.48 | yes |
| cell_rise (0 to Z) | 1774.8 | 34, 67, 134 | -724.04, -650.75, -514.44 | -776.79 | -776.83 | 0.04 | 15.54 | yes |
| cell_rise (0 to Z) | 5000.0 | 67, 134, 268 | -2078.87, -1936.41, -1665.88 | -2192.56 | -2182.43 | -10.13 | 43.65 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | -5.76 | -5.74 | 0.01 | yes |
| cell_fall (1 to Z) | 19.1 | no | 190.54 | n/a | n/a | the ladder at 680.92 fF does not converge (leave-out moves the constant 3.79 ps, over 3.72 ps); the ladder at 1361.84 fF does not converge (leave-out moves the constant 7.66 ps, over 3.79 ps); the ladder at 2723.68 fF does not converge (leave-out moves the constant 6.97 ps, over 3.78 ps) |
| cell_rise (0 to Z) | 53.8 | no | -20.91 | -20.94 | 0.01 | yes |
| cell_fall (1 to Z) | 53.8 | no | 208.13 | 208.17 | 0.00 | yes |
| cell_rise (0 to Z) | 151.5 | no | -64.00 | -64.01 | 0.00 | yes |
| cell_fall (1 to Z) | 151.5 | no | 277.25 | 277.49 | 0.02 | yes |
| cell_rise (0 to Z) | 426.8 | no | -185.30 | -185.03 | 0.03 | yes |
| cell_fall (1 to Z) | 426.8 | no | 473.63 | 473.23 | 0.02 | yes |
| cell_rise (0 to Z) | 1202.4 | no | -525.71 | -525.48 | 0.01 | yes |
| cell_fall (1 to Z) | 1202.4 | no | 1014.09 | 1006.19 | 0.16 | yes |
| cell_rise (0 to Z) | 3387.4 | no | -1481.13 | -1479.63 | 0.02 | yes |
| cell_fall (1 to Z) | 3387.4 | no | 2396.74 | 2364.75 | 0.27 | yes |

## sky130_fd_sc_hd__einvn_4

L is 114.46 fF. The disable work ran 956 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 63.4 | 113.4 | 96.3 | 4L to 16L | 27.83, 27.83, 27.72 | 27.72 | 0.10 of 1.00 | 0.10 | yes | 101.7 to 101.8 |
| 28.2 | a_27_47# | 73.7 | 123.7 | 107.7 | 4L to 16L | 39.28, 39.26, 39.36 | 39.36 | 0.11 of 1.00 | 0.10 | yes | 112.6 to 113.0 |
| 79.4 | a_27_47# | 102.7 | 152.7 | 138.2 | 4L to 16L | 69.60, 69.84, 69.96 | 70.08 | 0.01 of 1.40 | 0.13 | yes | 146.0 to 146.4 |
| 223.6 | a_27_47# | 185.5 | 235.5 | 209.0 | 4L to 16L | 139.43, 140.49, 141.11 | 141.65 | 0.09 of 2.83 | 0.62 | yes | 235.8 to 236.3 |
| 630.0 | a_27_47# | 382.3 | 432.3 | 361.7 | 4L to 16L | 285.71, 289.26, 291.76 | 293.53 | 0.73 of 5.87 | 2.50 | yes | 452.5 to 454.8 |
| 1774.8 | a_27_47# | 819.5 | 869.5 | 684.4 | 4L to 16L | 593.65, 599.57, 606.24 | 609.20 | 3.72 of 12.18 | 6.68 | yes | 961.4 to 974.6 |
| 5000.0 | a_27_47# | 1795.5 | 1845.5 | 1374.3 | 4L to 16L | 1247.25, 1242.65, 1248.90 | 1246.60 | 8.55 of 24.93 | 6.25 | yes | 2189.2 to 2196.2 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 466.4 | 4L to 16L | 3.10, 3.02, 2.81 | 2.77 | 0.16 of 1.00 | 0.21 | yes | 84.9 to 85.3 |
| 28.2 | TE_B | 21.1 | 71.1 | 441.0 | 4L to 16L | -5.84, -5.85, -5.84 | -5.84 | 0.01 of 1.00 | 0.01 | yes | 97.0 to 97.4 |
| 79.4 | TE_B | 59.5 | 109.5 | 391.0 | 4L to 16L | -36.37, -36.39, -36.39 | -36.40 | 0.02 of 1.00 | 0.01 | yes | 119.6 to 119.9 |
| 223.6 | TE_B | 167.7 | 217.7 | 287.0 | 4L to 16L | -125.19, -125.32, -125.36 | -125.43 | 0.03 of 2.51 | 0.04 | yes | 136.2 to 137.4 |
| 630.0 | TE_B | 472.5 | 522.5 | 23.4 | 4L to 16L | -371.42, -372.24, -372.62 | -373.03 | 0.02 of 7.46 | 0.39 | yes | -100.5 to -100.0 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -697.0 | 4L to 16L | -1080.39, -1085.40, -1087.96 | -1090.47 | 0.05 of 21.81 | 2.56 | yes | -750.6 to -732.7 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -2714.6 | 4L to 16L | -3034.56, -3063.58, -3078.81 | -3093.33 | 0.72 of 61.87 | 15.23 | yes | -2459.2 to -2444.3 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 1248.90, 1248.80, 1249.11 | 1249.07, 1248.96, 1249.20 | 0.170 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -3078.81, -3079.68, -3078.79 | -3078.88, -3079.77, -3078.82 | 0.090 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 27.83, 27.86, 27.81 | 27.83, 27.85, 27.81 | 0.004 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 3.10, 2.98, 3.30 | 4.40, 4.43, 4.36 | 1.451 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvn_4.ss_n40C_1v28.plain: opening the tails 500 ps later moves the fall disable constants by 1.45 ps, over 0.2 ps (slew 10.0 ps, load 457.84 fF; 3.10, 2.98, 3.30 ps against 4.40, 4.43, 4.36 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 532, 1064, 2128 | 466.39, 927.05, 1848.97 | 4.54 | 2.77 | 1.77 | 1.00 | no |
| cell_fall (1 to Z) | 28.2 | 532, 1064, 2128 | 441.00, 886.22, 1777.16 | -5.21 | -5.84 | 0.63 | 1.00 | yes |
| cell_fall (1 to Z) | 79.4 | 532, 1064, 2128 | 391.04, 817.42, 1670.48 | -35.91 | -36.40 | 0.49 | 1.00 | yes |
| cell_fall (1 to Z) | 223.6 | 532, 1064, 2128 | 286.99, 699.91, 1525.37 | -125.19 | -125.43 | 0.23 | 2.51 | yes |
| cell_fall (1 to Z) | 630.0 | 532, 1064, 2128 | 23.41, 433.16, 1246.26 | -373.54 | -373.03 | -0.51 | 7.46 | yes |
| cell_fall (1 to Z) | 1774.8 | 532, 1064, 2128 | -697.05, -288.38, 522.65 | -1093.12 | -1090.47 | -2.65 | 21.81 | yes |
| cell_fall (1 to Z) | 5000.0 | 532, 1064, 2128 | -2714.63, -2299.01, -1487.30 | -3091.22 | -3093.33 | 2.11 | 61.87 | yes |
| cell_rise (0 to Z) | 10.0 | 68, 135, 271 | 96.31, 164.75, 301.53 | 28.07 | 27.72 | 0.35 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 68, 135, 271 | 107.66, 176.07, 312.81 | 39.40 | 39.36 | 0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 68, 135, 271 | 138.17, 206.43, 342.83 | 70.16 | 70.08 | 0.08 | 1.40 | yes |
| cell_rise (0 to Z) | 223.6 | 68, 135, 271 | 208.97, 276.91, 412.36 | 141.90 | 141.65 | 0.25 | 2.83 | yes |
| cell_rise (0 to Z) | 630.0 | 68, 135, 271 | 361.70, 429.38, 564.42 | 294.63 | 293.53 | 1.11 | 5.87 | yes |
| cell_rise (0 to Z) | 1774.8 | 68, 135, 271 | 684.42, 752.24, 887.01 | 618.32 | 609.20 | 9.11 | 12.18 | yes |
| cell_rise (0 to Z) | 5000.0 | 96, 191, 383 | 1374.28, 1470.40, 1660.86 | 1281.70 | 1246.60 | 35.11 | 24.93 | no |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 4.54 ps against the limit over the load 2.77 ps, 1.77 ps apart, over 1.00 ps.

The held runs miss on the cell_rise (0 to Z) edge, so that edge is no value: held runs at slew 5000.0 ps give t_held 1281.70 ps against the limit over the load 1246.60 ps, 35.11 ps apart, over 24.93 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 33.75 | 33.54 | 0.11 | yes |
| cell_fall (1 to Z) | 19.1 | no | -1.04 | -1.54 | 0.25 | yes |
| cell_rise (0 to Z) | 53.8 | no | 54.98 | 54.72 | 0.10 | yes |
| cell_fall (1 to Z) | 53.8 | no | -20.80 | -21.12 | 0.16 | yes |
| cell_rise (0 to Z) | 151.5 | no | 108.22 | 105.86 | 0.43 | yes |
| cell_fall (1 to Z) | 151.5 | no | -80.86 | -80.91 | 0.01 | yes |
| cell_rise (0 to Z) | 426.8 | no | 222.93 | 217.59 | 0.48 | yes |
| cell_fall (1 to Z) | 426.8 | no | -249.01 | -249.23 | 0.02 | yes |
| cell_rise (0 to Z) | 1202.4 | no | 463.38 | 451.37 | 0.52 | yes |
| cell_fall (1 to Z) | 1202.4 | no | -731.92 | -731.75 | 0.00 | yes |
| cell_rise (0 to Z) | 3387.4 | no | 954.92 | 927.90 | 0.57 | yes |
| cell_fall (1 to Z) | 3387.4 | no | -2094.23 | -2091.90 | 0.02 | yes |
