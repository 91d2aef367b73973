# Disable arcs at ss_n40C_1v40, plain netlist

Written by `unfloat-audit report --corner ss_n40C_1v40 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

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

L is 128.09 fF. The disable work ran 978 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-08 with the largest step tau/800 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 35.3 | 85.3 | 83.2 | 4L to 16L | 21.07, 21.07, 21.07 | 21.07 | 0.00 of 1.00 | 0.00 | yes | 60.8 to 61.0 |
| 31.6 | a_193_369# | 46.9 | 96.9 | 96.1 | 4L to 16L | 34.39, 34.40, 34.39 | 34.40 | 0.02 of 1.00 | 0.01 | yes | 76.1 |
| 100.0 | a_193_369# | 84.2 | 134.2 | 129.6 | 4L to 16L | 68.74, 68.87, 68.92 | 68.98 | 0.01 of 1.38 | 0.05 | yes | 117.9 to 118.0 |
| 316.2 | a_193_369# | 180.2 | 230.2 | 206.1 | 4L to 16L | 145.51, 146.08, 146.36 | 146.65 | 0.01 of 2.93 | 0.29 | yes | 222.3 to 222.5 |
| 1000.0 | a_193_369# | 410.1 | 460.1 | 380.8 | 4L to 16L | 317.29, 319.42, 320.63 | 321.70 | 0.14 of 6.43 | 1.21 | yes | 463.3 to 463.6 |
| 3162.3 | a_193_369# | 965.6 | 1015.6 | 763.0 | 4L to 16L | 689.51, 695.70, 699.85 | 702.94 | 1.06 of 14.06 | 4.15 | yes | 1058.5 to 1079.2 |
| 10000.0 | a_193_369# | 2269.5 | 2319.5 | 1506.4 | 4L to 16L | 1425.59, 1430.30, 1438.00 | 1440.36 | 5.34 of 28.81 | 7.70 | yes | 2475.4 to 2517.1 |

### three_state_disable cell_fall (1 to Z)

4 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 622.2 | 4L to 16L | 1.53, 2.12, 0.95 | 1.25 | 1.47 of 1.00 | 1.17 | the ladder at 1024.76 fF does not converge (leave-out moves the constant 1.32 ps, over 1.00 ps); leaving a load out moves the limit 1.47 ps, over 1.00 ps; the last doubling of the load moves the constant 1.17 ps, over 1.00 ps | 50.1 to 50.4 |
| 31.6 | TE_B | 23.7 | 73.7 | 576.9 | 4L to 16L | -7.73, -7.06, -8.12 | -7.79 | 1.40 of 1.00 | 1.07 | the ladder at 1024.76 fF does not converge (leave-out moves the constant 1.56 ps, over 1.00 ps); leaving a load out moves the limit 1.40 ps, over 1.00 ps; the last doubling of the load moves the constant 1.07 ps, over 1.00 ps | 47.5 to 47.6 |
| 100.0 | TE_B | 75.0 | 125.0 | 512.7 | 4L to 16L | -45.88, -45.17, -46.06 | -45.70 | 1.25 of 1.00 | 0.89 | the ladder at 1024.76 fF does not converge (leave-out moves the constant 1.96 ps, over 1.00 ps); leaving a load out moves the limit 1.25 ps, over 1.00 ps | 53.5 |
| 316.2 | TE_B | 237.2 | 287.2 | 378.8 | 4L to 16L | -166.39, -165.73, -166.65 | -166.32 | 1.25 of 3.33 | 0.92 | yes | 14.2 to 14.5 |
| 1000.0 | TE_B | 750.0 | 800.0 | -11.9 | 4L to 16L | -543.86, -543.86, -545.11 | -545.11 | 1.25 of 10.90 | 1.25 | yes | -311.6 to -301.8 |
| 3162.3 | TE_B | 2371.7 | 2421.7 | -1227.7 | 4L to 16L | -1746.75, -1752.89, -1756.05 | -1759.13 | 0.09 of 35.18 | 3.16 | yes | -1184.9 to -1183.7 |
| 10000.0 | TE_B | 7500.0 | 7550.0 | -5063.9 | 4L to 16L | -5466.15, -5518.88, -5546.43 | -5572.80 | 1.19 of 111.46 | 27.55 | yes | -4179.7 to -4150.9 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 1437.24, 1437.15, 1437.36 | 1437.56, 1437.54, 1437.58 | 0.386 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -5546.43, -5547.02, -5545.20 | -5546.46, -5547.02, -5545.28 | 0.072 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 1437.56, 1437.54, 1437.58 | 1438.00, 1437.97, 1438.05 | 0.465 | no | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 1438.00, 1437.97, 1438.05 | 1438.09, 1438.04, 1438.13 | 0.086 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 21.07, 21.07, 21.07 | 21.12, 21.12, 21.13 | 0.053 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 1.53, 0.88, 2.18 | 3.50, 3.53, 3.42 | 2.658 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_1.ss_n40C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 2.66 ps, over 0.2 ps (slew 10.0 ps, load 512.38 fF; 1.53, 0.88, 2.18 ps against 3.50, 3.53, 3.42 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 2450, 4900, 9800 | 622.15, 1240.59, 2477.48 | 3.68 | 1.25 | n/a | 1.00 | no |
| cell_fall (1 to Z) | 31.6 | 2450, 4900, 9800 | 576.87, 1161.33, 2330.17 | -7.44 | -7.79 | n/a | 1.00 | no |
| cell_fall (1 to Z) | 100.0 | 2450, 4900, 9800 | 512.66, 1071.27, 2188.34 | -45.64 | -45.70 | n/a | 1.00 | no |
| cell_fall (1 to Z) | 316.2 | 2450, 4900, 9800 | 378.77, 925.48, 2018.09 | -166.32 | -166.32 | -0.01 | 3.33 | yes |
| cell_fall (1 to Z) | 1000.0 | 2450, 4900, 9800 | -11.89, 533.00, 1617.91 | -547.04 | -545.11 | -1.93 | 10.90 | yes |
| cell_fall (1 to Z) | 3162.3 | 2450, 4900, 9800 | -1227.67, -682.33, 401.32 | -1758.94 | -1759.13 | 0.18 | 35.18 | yes |
| cell_fall (1 to Z) | 10000.0 | 2450, 4900, 9800 | -5063.95, -4509.20, -3422.48 | -5573.13 | -5572.80 | -0.34 | 111.46 | yes |
| cell_rise (0 to Z) | 10.0 | 234, 468, 936 | 83.19, 145.06, 268.83 | 21.23 | 21.07 | 0.16 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 234, 468, 936 | 96.12, 157.59, 280.59 | 34.52 | 34.40 | 0.12 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 234, 468, 936 | 129.55, 190.02, 310.99 | 69.04 | 68.98 | 0.06 | 1.38 | yes |
| cell_rise (0 to Z) | 316.2 | 234, 468, 936 | 206.13, 266.16, 385.87 | 146.79 | 146.65 | 0.15 | 2.93 | yes |
| cell_rise (0 to Z) | 1000.0 | 234, 468, 936 | 380.85, 440.67, 560.00 | 321.64 | 321.70 | -0.06 | 6.43 | yes |
| cell_rise (0 to Z) | 3162.3 | 234, 468, 936 | 762.95, 823.20, 942.44 | 705.22 | 702.94 | 2.28 | 14.06 | yes |
| cell_rise (0 to Z) | 10000.0 | 234, 468, 936 | 1506.43, 1568.70, 1688.81 | 1453.02 | 1440.36 | 12.66 | 28.81 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | 27.84 | 27.73 | 0.05 | yes |
| cell_fall (1 to Z) | 20.8 | no | -2.80 | n/a | n/a | the ladder at 1024.76 fF does not converge (leave-out moves the constant 1.29 ps, over 1.00 ps); leaving a load out moves the limit 1.44 ps, over 1.00 ps; the last doubling of the load moves the constant 1.13 ps, over 1.00 ps |
| cell_rise (0 to Z) | 65.8 | no | 53.10 | 51.69 | 0.53 | yes |
| cell_fall (1 to Z) | 65.8 | no | -26.37 | n/a | n/a | the ladder at 1024.76 fF does not converge (leave-out moves the constant 1.98 ps, over 1.00 ps); leaving a load out moves the limit 1.25 ps, over 1.00 ps |
| cell_rise (0 to Z) | 208.1 | no | 110.97 | 107.81 | 0.57 | yes |
| cell_fall (1 to Z) | 208.1 | no | -106.08 | n/a | n/a | yes |
| cell_rise (0 to Z) | 658.1 | no | 241.32 | 234.17 | 0.59 | yes |
| cell_fall (1 to Z) | 658.1 | no | -354.47 | -355.71 | 0.07 | yes |
| cell_rise (0 to Z) | 2081.1 | no | 531.14 | 512.32 | 0.71 | yes |
| cell_fall (1 to Z) | 2081.1 | no | -1153.43 | -1152.12 | 0.02 | yes |
| cell_rise (0 to Z) | 6581.1 | no | 1123.44 | 1071.65 | 0.92 | yes |
| cell_fall (1 to Z) | 6581.1 | no | -3667.88 | -3665.96 | 0.01 | yes |

## sky130_fd_sc_hd__ebufn_2

L is 207.00 fF. The disable work ran 978 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-08 with the largest step tau/800 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 51.0 | 101.0 | 85.3 | 4L to 16L | 25.49, 25.49, 25.48 | 25.48 | 0.00 of 1.00 | 0.00 | yes | 77.8 to 78.1 |
| 31.6 | a_214_47# | 62.7 | 112.7 | 98.0 | 4L to 16L | 38.42, 38.43, 38.43 | 38.44 | 0.01 of 1.00 | 0.00 | yes | 93.3 to 93.6 |
| 100.0 | a_214_47# | 99.6 | 149.6 | 133.9 | 4L to 16L | 74.89, 75.01, 75.06 | 75.13 | 0.01 of 1.50 | 0.05 | yes | 135.1 to 135.3 |
| 316.2 | a_214_47# | 207.8 | 257.8 | 218.1 | 4L to 16L | 159.19, 159.74, 160.02 | 160.29 | 0.01 of 3.21 | 0.28 | yes | 244.8 to 245.0 |
| 1000.0 | a_214_47# | 465.6 | 515.6 | 411.4 | 4L to 16L | 349.71, 351.69, 352.85 | 353.84 | 0.17 of 7.08 | 1.16 | yes | 507.1 to 507.3 |
| 3162.3 | a_214_47# | 1088.4 | 1138.4 | 848.1 | 4L to 16L | 778.96, 783.55, 787.14 | 789.44 | 1.29 of 15.79 | 3.59 | yes | 1171.6 to 1187.6 |
| 10000.0 | a_214_47# | 2577.6 | 2627.6 | 1759.3 | 4L to 16L | 1696.87, 1692.92, 1696.10 | 1694.13 | 5.16 of 33.88 | 3.18 | yes | 2772.0 to 2772.8 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 331.1 | 4L to 16L | 2.74, 2.71, 2.73 | 2.71 | 0.03 of 1.00 | 0.02 | yes | 64.2 to 64.4 |
| 31.6 | TE_B | 23.7 | 73.7 | 302.2 | 4L to 16L | -7.58, -7.64, -7.70 | -7.73 | 0.02 of 1.00 | 0.05 | yes | 66.3 to 66.6 |
| 100.0 | TE_B | 75.0 | 125.0 | 250.8 | 4L to 16L | -45.07, -45.11, -45.16 | -45.18 | 0.02 of 1.00 | 0.04 | yes | 73.4 to 73.5 |
| 316.2 | TE_B | 237.2 | 287.2 | 121.5 | 4L to 16L | -165.52, -165.66, -165.69 | -165.76 | 0.05 of 3.32 | 0.02 | yes | 19.2 to 26.9 |
| 1000.0 | TE_B | 750.0 | 800.0 | -268.1 | 4L to 16L | -548.01, -549.01, -549.49 | -549.99 | 0.02 of 11.00 | 0.48 | yes | -299.1 to -296.6 |
| 3162.3 | TE_B | 2371.7 | 2421.7 | -1487.9 | 4L to 16L | -1746.81, -1753.69, -1757.18 | -1760.62 | 0.04 of 35.21 | 3.48 | yes | -1272.8 to -1220.8 |
| 10000.0 | TE_B | 7500.0 | 7550.0 | -5340.8 | 4L to 16L | -5440.83, -5504.23, -5537.67 | -5569.37 | 1.74 of 111.39 | 33.44 | yes | -4262.7 to -4222.9 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 1695.22, 1695.09, 1695.29 | 1695.89, 1695.86, 1695.92 | 0.771 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -5537.67, -5537.91, -5537.49 | -5537.75, -5537.98, -5537.59 | 0.097 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 1695.89, 1695.86, 1695.92 | 1696.10, 1696.07, 1696.11 | 0.217 | no | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 1696.10, 1696.07, 1696.11 | 1696.20, 1696.14, 1696.24 | 0.126 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 25.49, 25.48, 25.50 | 25.61, 25.60, 25.62 | 0.118 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.74, 2.38, 3.65 | 3.11, 3.14, 3.06 | 0.753 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.ss_n40C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 0.75 ps, over 0.2 ps (slew 10.0 ps, load 828.00 fF; 2.74, 2.38, 3.65 ps against 3.11, 3.14, 3.06 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 685, 1370, 2740 | 331.11, 658.54, 1313.69 | 3.13 | 2.71 | 0.41 | 1.00 | yes |
| cell_fall (1 to Z) | 31.6 | 685, 1370, 2740 | 302.21, 612.19, 1232.30 | -8.07 | -7.73 | -0.34 | 1.00 | yes |
| cell_fall (1 to Z) | 100.0 | 685, 1370, 2740 | 250.83, 548.07, 1142.45 | -46.17 | -45.18 | -1.00 | 1.00 | yes |
| cell_fall (1 to Z) | 316.2 | 685, 1370, 2740 | 121.55, 414.53, 997.23 | -164.88 | -165.76 | 0.88 | 3.32 | yes |
| cell_fall (1 to Z) | 1000.0 | 685, 1370, 2740 | -268.09, 24.17, 604.87 | -552.72 | -549.99 | -2.73 | 11.00 | yes |
| cell_fall (1 to Z) | 3162.3 | 685, 1370, 2740 | -1487.86, -1190.84, -609.96 | -1758.58 | -1760.62 | 2.04 | 35.21 | yes |
| cell_fall (1 to Z) | 10000.0 | 685, 1370, 2740 | -5340.77, -5024.71, -4435.28 | -5571.46 | -5569.37 | -2.09 | 111.39 | yes |
| cell_rise (0 to Z) | 10.0 | 114, 228, 456 | 85.25, 144.83, 264.00 | 25.67 | 25.48 | 0.19 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 114, 228, 456 | 97.96, 157.29, 275.94 | 38.64 | 38.44 | 0.20 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 114, 228, 456 | 133.88, 192.74, 310.32 | 75.30 | 75.13 | 0.18 | 1.50 | yes |
| cell_rise (0 to Z) | 316.2 | 114, 228, 456 | 218.09, 276.57, 393.18 | 160.32 | 160.29 | 0.03 | 3.21 | yes |
| cell_rise (0 to Z) | 1000.0 | 114, 228, 456 | 411.44, 469.81, 586.08 | 354.01 | 353.84 | 0.17 | 7.08 | yes |
| cell_rise (0 to Z) | 3162.3 | 114, 228, 456 | 848.07, 906.99, 1023.28 | 792.27 | 789.44 | 2.83 | 15.79 | yes |
| cell_rise (0 to Z) | 10000.0 | 114, 228, 456 | 1759.34, 1820.47, 1937.74 | 1708.22 | 1694.13 | 14.10 | 33.88 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | 32.04 | 31.96 | 0.04 | yes |
| cell_fall (1 to Z) | 20.8 | no | -2.16 | -2.51 | 0.17 | yes |
| cell_rise (0 to Z) | 65.8 | no | 57.75 | 56.78 | 0.33 | yes |
| cell_fall (1 to Z) | 65.8 | no | -26.39 | -26.45 | 0.03 | yes |
| cell_rise (0 to Z) | 208.1 | no | 121.17 | 117.71 | 0.57 | yes |
| cell_fall (1 to Z) | 208.1 | no | -106.54 | -105.47 | 0.20 | yes |
| cell_rise (0 to Z) | 658.1 | no | 264.55 | 257.06 | 0.57 | yes |
| cell_fall (1 to Z) | 658.1 | no | -356.20 | -357.87 | 0.09 | yes |
| cell_rise (0 to Z) | 2081.1 | no | 590.66 | 571.64 | 0.64 | yes |
| cell_fall (1 to Z) | 2081.1 | no | -1156.94 | -1155.30 | 0.03 | yes |
| cell_rise (0 to Z) | 6581.1 | no | 1294.17 | 1241.78 | 0.81 | yes |
| cell_fall (1 to Z) | 6581.1 | no | -3664.86 | -3665.00 | 0.00 | yes |

## sky130_fd_sc_hd__ebufn_8

L is 629.53 fF. The disable work ran 978 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-08 with the largest step tau/800 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 86.8 | 136.8 | 93.4 | 4L to 16L | 35.93, 35.91, 35.88 | 35.87 | 0.01 of 1.00 | 0.02 | yes | 103.4 to 103.5 |
| 31.6 | a_301_47# | 98.1 | 148.1 | 105.2 | 4L to 16L | 47.88, 47.87, 47.86 | 47.86 | 0.01 of 1.00 | 0.01 | yes | 114.2 to 115.6 |
| 100.0 | a_301_47# | 134.3 | 184.3 | 140.9 | 4L to 16L | 83.75, 83.80, 83.82 | 83.84 | 0.01 of 1.68 | 0.02 | yes | 152.2 to 153.7 |
| 316.2 | a_301_47# | 247.9 | 297.9 | 229.5 | 4L to 16L | 172.47, 172.77, 172.93 | 173.08 | 0.01 of 3.46 | 0.16 | yes | 270.8 to 273.5 |
| 1000.0 | a_301_47# | 526.0 | 576.0 | 424.2 | 4L to 16L | 365.89, 366.89, 367.56 | 368.06 | 0.18 of 7.36 | 0.67 | yes | 570.8 to 578.1 |
| 3162.3 | a_301_47# | 1161.3 | 1211.3 | 839.8 | 4L to 16L | 782.39, 782.26, 783.32 | 783.26 | 1.13 of 15.67 | 1.06 | yes | 1306.7 to 1324.3 |
| 10000.0 | a_301_47# | 2598.8 | 2648.8 | 1645.2 | 4L to 16L | 1628.64, 1607.27, 1598.46 | 1587.77 | 1.87 of 31.76 | 8.81 | yes | 3082.9 to 3095.0 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 269.7 | 4L to 16L | 2.36, 2.29, 1.70 | 1.66 | 0.55 of 1.00 | 0.59 | yes | 84.8 |
| 31.6 | TE_B | 23.7 | 73.7 | 244.1 | 4L to 16L | -8.49, -8.51, -8.72 | -8.73 | 0.20 of 1.00 | 0.21 | yes | 91.6 |
| 100.0 | TE_B | 75.0 | 125.0 | 194.9 | 4L to 16L | -46.49, -46.50, -46.65 | -46.66 | 0.15 of 1.00 | 0.16 | yes | 99.1 to 99.3 |
| 316.2 | TE_B | 237.2 | 287.2 | 66.0 | 4L to 16L | -165.14, -165.21, -165.15 | -165.19 | 0.09 of 3.30 | 0.05 | yes | 33.9 to 38.7 |
| 1000.0 | TE_B | 750.0 | 800.0 | -323.8 | 4L to 16L | -548.75, -549.97, -550.60 | -551.22 | 0.03 of 11.02 | 0.64 | yes | -316.2 to -314.4 |
| 3162.3 | TE_B | 2371.7 | 2421.7 | -1546.1 | 4L to 16L | -1742.66, -1751.45, -1755.90 | -1760.30 | 0.06 of 35.21 | 4.46 | yes | -1308.4 |
| 10000.0 | TE_B | 7500.0 | 7550.0 | -5407.9 | 4L to 16L | -5403.12, -5483.62, -5526.76 | -5567.01 | 2.89 of 111.34 | 43.14 | yes | -4528.1 to -4524.6 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 1597.86, 1597.72, 1598.01 | 1598.24, 1598.20, 1598.28 | 0.485 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -5526.76, -5527.02, -5526.57 | -5526.83, -5527.11, -5526.63 | 0.085 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 1598.24, 1598.20, 1598.28 | 1598.46, 1598.39, 1598.49 | 0.212 | no | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 1598.46, 1598.39, 1598.49 | 1598.59, 1598.53, 1598.62 | 0.139 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 35.93, 35.86, 35.98 | 36.03, 35.96, 36.08 | 0.097 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.36, 2.37, 2.33 | 3.05, 3.07, 3.03 | 0.694 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_8.ss_n40C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 0.69 ps, over 0.2 ps (slew 10.0 ps, load 2518.13 fF; 2.36, 2.37, 2.33 ps against 3.05, 3.07, 3.03 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 139, 278, 556 | 269.72, 535.68, 1067.92 | 3.12 | 1.66 | 1.46 | 1.00 | no |
| cell_fall (1 to Z) | 31.6 | 139, 278, 556 | 244.05, 495.77, 999.43 | -8.13 | -8.73 | 0.60 | 1.00 | yes |
| cell_fall (1 to Z) | 100.0 | 139, 278, 556 | 194.92, 436.29, 918.89 | -46.17 | -46.66 | 0.48 | 1.00 | yes |
| cell_fall (1 to Z) | 316.2 | 139, 278, 556 | 66.03, 304.77, 778.09 | -164.38 | -165.19 | 0.80 | 3.30 | yes |
| cell_fall (1 to Z) | 1000.0 | 139, 278, 556 | -323.76, -85.43, 386.52 | -552.66 | -551.22 | -1.45 | 11.02 | yes |
| cell_fall (1 to Z) | 3162.3 | 139, 278, 556 | -1546.12, -1301.26, -827.87 | -1758.35 | -1760.30 | 1.95 | 35.21 | yes |
| cell_fall (1 to Z) | 10000.0 | 139, 278, 556 | -5407.94, -5139.24, -4654.78 | -5570.73 | -5567.01 | -3.73 | 111.34 | yes |
| cell_rise (0 to Z) | 10.0 | 28, 56, 112 | 93.37, 151.34, 266.89 | 36.18 | 35.87 | 0.31 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 28, 56, 112 | 105.24, 163.06, 278.37 | 48.09 | 47.86 | 0.23 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 28, 56, 112 | 140.87, 198.46, 313.24 | 84.10 | 83.84 | 0.26 | 1.68 | yes |
| cell_rise (0 to Z) | 316.2 | 28, 56, 112 | 229.50, 286.80, 401.03 | 172.93 | 173.08 | -0.15 | 3.46 | yes |
| cell_rise (0 to Z) | 1000.0 | 28, 56, 112 | 424.25, 481.62, 595.57 | 368.47 | 368.06 | 0.41 | 7.36 | yes |
| cell_rise (0 to Z) | 3162.3 | 28, 56, 112 | 839.85, 898.02, 1012.17 | 786.07 | 783.26 | 2.82 | 15.67 | yes |
| cell_rise (0 to Z) | 10000.0 | 28, 56, 112 | 1645.24, 1706.06, 1821.42 | 1597.01 | 1587.77 | 9.24 | 31.76 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 3.12 ps against the limit over the load 1.66 ps, 1.46 ps apart, over 1.00 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | 41.90 | 41.86 | 0.02 | yes |
| cell_fall (1 to Z) | 20.8 | no | -3.13 | -3.54 | 0.21 | yes |
| cell_rise (0 to Z) | 65.8 | no | 66.24 | 65.85 | 0.12 | yes |
| cell_fall (1 to Z) | 65.8 | no | -27.69 | -27.70 | 0.00 | yes |
| cell_rise (0 to Z) | 208.1 | no | 132.33 | 128.46 | 0.58 | yes |
| cell_fall (1 to Z) | 208.1 | no | -105.25 | -105.92 | 0.13 | yes |
| cell_rise (0 to Z) | 658.1 | no | 279.32 | 270.57 | 0.63 | yes |
| cell_fall (1 to Z) | 658.1 | no | -357.82 | -358.20 | 0.02 | yes |
| cell_rise (0 to Z) | 2081.1 | no | 596.65 | 575.66 | 0.70 | yes |
| cell_fall (1 to Z) | 2081.1 | no | -1157.46 | -1155.76 | 0.03 | yes |
| cell_rise (0 to Z) | 6581.1 | no | 1240.63 | 1185.52 | 0.89 | yes |
| cell_fall (1 to Z) | 6581.1 | no | -3663.72 | -3663.65 | 0.00 | yes |

## sky130_fd_sc_hd__einvp_1

L is 126.90 fF. The disable work ran 1055 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-07 with the largest step tau/400 on the cell_rise (0 to Z) edge and reltol 1e-08 with the largest step tau/800 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 60.6 | 4L to 16L | -1.51, -1.52, -1.51 | -1.51 | 0.00 of 1.00 | 0.00 | yes | 21.9 to 22.0 |
| 31.6 | TE | 23.7 | 73.7 | 50.4 | 4L to 16L | -9.70, -9.71, -9.72 | -9.72 | 0.00 of 1.00 | 0.00 | yes | 26.4 |
| 100.0 | TE | 75.0 | 125.0 | 23.3 | 4L to 16L | -35.21, -35.28, -35.31 | -35.35 | 0.00 of 1.00 | 0.04 | yes | -4.9 to -4.3 |
| 316.2 | TE | 237.2 | 287.2 | -60.0 | 4L to 16L | -116.10, -116.66, -116.94 | -117.22 | 0.00 of 2.34 | 0.28 | yes | -68.7 to -65.1 |
| 1000.0 | TE | 750.0 | 800.0 | -322.6 | 4L to 16L | -364.04, -369.08, -371.69 | -374.21 | 0.09 of 7.48 | 2.61 | yes | -274.4 to -258.8 |
| 3162.3 | TE | 2371.7 | 2421.7 | -1152.7 | 4L to 32L | -1093.74, -1137.46, -1161.70, -1174.47 | -1187.61 | 4.05 of 23.75 | 12.77 | yes | -899.3 to -898.2 |
| 10000.0 | TE | 7500.0 | 7550.0 | -3777.7 | 4L to 64L | -3027.40, -3323.25, -3518.53, -3632.61, -3694.43 | -3754.57 | 3.98 of 75.09 | 61.82 | yes | -2904.9 to -2858.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 195.2 | 245.2 | 646.6 | 4L to 16L | 80.52, 80.53, 80.63 | 80.63 | 0.09 of 1.61 | 0.10 | yes | 304.5 to 307.1 |
| 31.6 | a_27_47# | 206.0 | 256.0 | 655.5 | 4L to 16L | 92.75, 92.82, 92.85 | 92.88 | 0.01 of 1.86 | 0.03 | yes | 303.5 to 306.0 |
| 100.0 | a_27_47# | 247.9 | 297.9 | 697.6 | 4L to 16L | 138.73, 138.74, 138.78 | 138.79 | 0.03 of 2.78 | 0.04 | yes | 352.7 to 353.1 |
| 316.2 | a_27_47# | 389.7 | 439.7 | 841.1 | 4L to 16L | 285.91, 286.02, 286.22 | 286.28 | 0.14 of 5.73 | 0.20 | yes | 502.2 to 502.3 |
| 1000.0 | a_27_47# | 844.2 | 894.2 | 1237.5 | 4L to 16L | 690.83, 691.67, 692.12 | 692.54 | 0.04 of 13.85 | 0.46 | yes | 949.1 to 949.5 |
| 3162.3 | a_27_47# | 2129.3 | 2179.3 | 2301.5 | 4L to 16L | 1757.19, 1760.58, 1762.43 | 1764.12 | 0.15 of 35.28 | 1.85 | yes | 2018.4 to 2039.4 |
| 10000.0 | a_27_47# | 5588.4 | 5638.4 | 5127.2 | 4L to 16L | 4568.38, 4578.59, 4584.85 | 4589.96 | 1.16 of 91.80 | 6.26 | yes | 4990.6 to 5031.2 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -3518.84, -3518.66, -3518.92 | -3518.53, -3518.30, -3518.59 | 0.355 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 4583.73, 4585.22, 4582.30 | 4584.51, 4586.04, 4582.98 | 0.819 | no | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | -3518.53, -3518.30, -3518.59 | -3518.45, -3518.26, -3518.52 | 0.078 | yes | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 4584.51, 4586.04, 4582.98 | 4584.85, 4586.36, 4583.30 | 0.344 | no | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 4584.85, 4586.36, 4583.30 | 4584.94, 4586.44, 4583.40 | 0.103 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 64L | -3694.43, -3694.52, -3694.39 | -3694.13, -3694.23, -3694.03 | 0.353 | no | yes |

The solver check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_solver_rise_1e-08_64L.einvp_1.ss_n40C_1v40.plain: a tighter solver moves the rise disable constants at slew 10000.0 ps and 8121.5 fF by 0.35 ps, over 0.2 ps.

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -1.51, -1.51, -1.52 | -1.51, -1.51, -1.52 | 0.002 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 80.52, 80.82, 80.03 | 79.58, 79.59, 79.57 | 1.226 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_1.ss_n40C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 1.23 ps, over 0.2 ps (slew 10.0 ps, load 507.60 fF; 80.52, 80.82, 80.03 ps against 79.58, 79.59, 79.57 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 2450, 4900, 9800 | 646.58, 1213.64, 2347.91 | 79.25 | 80.63 | -1.39 | 1.61 | yes |
| cell_fall (1 to Z) | 31.6 | 2450, 4900, 9800 | 655.55, 1219.39, 2347.16 | 91.54 | 92.88 | -1.33 | 1.86 | yes |
| cell_fall (1 to Z) | 100.0 | 2450, 4900, 9800 | 697.62, 1256.37, 2374.62 | 137.39 | 138.79 | -1.40 | 2.78 | yes |
| cell_fall (1 to Z) | 316.2 | 2450, 4900, 9800 | 841.14, 1397.04, 2508.96 | 284.98 | 286.28 | -1.30 | 5.73 | yes |
| cell_fall (1 to Z) | 1000.0 | 2450, 4900, 9800 | 1237.54, 1784.70, 2878.40 | 691.61 | 692.54 | -0.93 | 13.85 | yes |
| cell_fall (1 to Z) | 3162.3 | 2450, 4900, 9800 | 2301.48, 2845.56, 3930.44 | 1763.94 | 1764.12 | -0.18 | 35.28 | yes |
| cell_fall (1 to Z) | 10000.0 | 2450, 4900, 9800 | 5127.17, 5669.50, 6752.00 | 4589.16 | 4589.96 | -0.80 | 91.80 | yes |
| cell_rise (0 to Z) | 10.0 | 234, 468, 936 | 60.65, 122.78, 247.07 | -1.51 | -1.51 | 0.00 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 234, 468, 936 | 50.43, 110.78, 231.38 | -9.71 | -9.72 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 234, 468, 936 | 23.27, 83.36, 202.92 | -35.58 | -35.35 | -0.23 | 1.00 | yes |
| cell_rise (0 to Z) | 316.2 | 234, 468, 936 | -60.04, 0.60, 120.10 | -117.11 | -117.22 | 0.12 | 2.34 | yes |
| cell_rise (0 to Z) | 1000.0 | 234, 468, 936 | -322.63, -259.41, -138.77 | -374.25 | -374.21 | -0.04 | 7.48 | yes |
| cell_rise (0 to Z) | 3162.3 | 234, 468, 936 | -1152.74, -1081.10, -956.32 | -1187.39 | -1187.61 | 0.22 | 23.75 | yes |
| cell_rise (0 to Z) | 10000.0 | 234, 468, 936 | -3777.69, -3679.38, -3541.37 | -3758.77 | -3754.57 | -4.20 | 75.09 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | -5.64 | -5.62 | 0.01 | yes |
| cell_fall (1 to Z) | 20.8 | no | 86.30 | 86.76 | 0.10 | yes |
| cell_rise (0 to Z) | 65.8 | no | -22.43 | -22.54 | 0.05 | yes |
| cell_fall (1 to Z) | 65.8 | no | 115.31 | 115.83 | 0.09 | yes |
| cell_rise (0 to Z) | 208.1 | no | -76.37 | -76.29 | 0.02 | yes |
| cell_fall (1 to Z) | 208.1 | no | 213.42 | 212.53 | 0.08 | yes |
| cell_rise (0 to Z) | 658.1 | no | -245.82 | -245.72 | 0.01 | yes |
| cell_fall (1 to Z) | 658.1 | no | 498.53 | 489.41 | 0.37 | yes |
| cell_rise (0 to Z) | 2081.1 | no | -779.77 | -780.91 | 0.03 | yes |
| cell_fall (1 to Z) | 2081.1 | no | 1250.96 | 1228.33 | 0.36 | yes |
| cell_rise (0 to Z) | 6581.1 | no | -2472.59 | -2471.09 | 0.01 | yes |
| cell_fall (1 to Z) | 6581.1 | no | 3239.34 | 3177.04 | 0.38 | yes |

## sky130_fd_sc_hd__einvp_8

L is 687.87 fF. The disable work ran 1066 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-08 with the largest step tau/800 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 57.9 | 4L to 16L | -1.51, -1.51, -1.53 | -1.53 | 0.02 of 1.00 | 0.02 | yes | 31.0 to 31.1 |
| 31.6 | TE | 23.7 | 73.7 | 47.7 | 4L to 16L | -9.69, -9.70, -9.71 | -9.72 | 0.00 of 1.00 | 0.01 | yes | 34.7 |
| 100.0 | TE | 75.0 | 125.0 | 20.6 | 4L to 16L | -35.15, -35.26, -35.31 | -35.36 | 0.00 of 1.00 | 0.05 | yes | 5.6 to 6.2 |
| 316.2 | TE | 237.2 | 287.2 | -62.7 | 4L to 16L | -115.59, -116.41, -116.82 | -117.23 | 0.01 of 2.34 | 0.42 | yes | -54.4 to -54.3 |
| 1000.0 | TE | 750.0 | 800.0 | -325.5 | 4L to 16L | -359.42, -366.63, -370.42 | -374.03 | 0.19 of 7.48 | 3.79 | yes | -243.0 to -224.4 |
| 3162.3 | TE | 2371.7 | 2421.7 | -1155.9 | 4L to 32L | -1057.18, -1115.94, -1149.94, -1168.32 | -1187.32 | 8.00 of 23.75 | 18.37 | yes | -780.4 to -764.1 |
| 10000.0 | TE | 7500.0 | 7550.0 | -3782.1 | 4L to 128L | -2824.94, -3170.28, -3421.16, -3577.02, -3664.61, -3711.16 | -3750.46 | 6.83 of 75.01 | 46.55 | yes | -2625.8 to -2621.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 424.6 | 474.6 | 354.7 | 4L to 16L | 122.54, 122.45, 122.47 | 122.43 | 0.07 of 2.45 | 0.02 | yes | 317.5 |
| 31.6 | a_27_47# | 437.4 | 487.4 | 369.2 | 4L to 16L | 136.40, 136.29, 136.27 | 136.22 | 0.04 of 2.72 | 0.02 | yes | 323.7 to 325.4 |
| 100.0 | a_27_47# | 480.7 | 530.7 | 414.1 | 4L to 16L | 181.26, 181.23, 181.24 | 181.22 | 0.04 of 3.62 | 0.02 | yes | 367.6 to 367.9 |
| 316.2 | a_27_47# | 621.9 | 671.9 | 556.9 | 4L to 16L | 324.36, 324.40, 324.45 | 324.46 | 0.03 of 6.49 | 0.05 | yes | 496.3 |
| 1000.0 | a_27_47# | 1075.9 | 1125.9 | 986.9 | 4L to 16L | 755.23, 755.56, 755.70 | 755.87 | 0.02 of 15.12 | 0.14 | yes | 909.4 |
| 3162.3 | a_27_47# | 2505.6 | 2555.6 | 2152.5 | 4L to 16L | 1920.64, 1921.24, 1921.76 | 1922.06 | 0.22 of 38.44 | 0.52 | yes | 1922.4 to 1943.9 |
| 10000.0 | a_27_47# | 6448.4 | 6498.4 | 5261.4 | 4L to 16L | 5039.96, 5036.94, 5036.15 | 5034.64 | 0.72 of 100.69 | 0.79 | yes | 4634.7 to 4636.0 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -3421.16, -3420.59, -3421.39 | -3421.02, -3420.46, -3421.25 | 0.147 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 5035.33, 5034.86, 5035.30 | 5035.88, 5035.40, 5035.84 | 0.544 | no | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 5035.88, 5035.40, 5035.84 | 5036.15, 5035.65, 5036.15 | 0.307 | no | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 5036.15, 5035.65, 5036.15 | 5036.24, 5035.76, 5036.21 | 0.109 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 128L | -3711.16, -3711.26, -3711.07 | -3711.24, -3711.35, -3711.17 | 0.100 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -1.51, -1.51, -1.51 | -1.51, -1.51, -1.51 | 0.004 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 122.54, 122.01, 122.87 | 122.52, 121.99, 122.85 | 0.022 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 139, 278, 556 | 354.66, 592.97, 1066.01 | 123.49 | 122.43 | 1.06 | 2.45 | yes |
| cell_fall (1 to Z) | 31.6 | 139, 278, 556 | 369.17, 608.07, 1082.35 | 137.31 | 136.22 | 1.09 | 2.72 | yes |
| cell_fall (1 to Z) | 100.0 | 139, 278, 556 | 414.08, 652.84, 1126.91 | 182.20 | 181.22 | 0.98 | 3.62 | yes |
| cell_fall (1 to Z) | 316.2 | 139, 278, 556 | 556.92, 795.29, 1268.65 | 325.30 | 324.46 | 0.84 | 6.49 | yes |
| cell_fall (1 to Z) | 1000.0 | 139, 278, 556 | 986.85, 1224.26, 1696.30 | 754.97 | 755.87 | -0.90 | 15.12 | yes |
| cell_fall (1 to Z) | 3162.3 | 139, 278, 556 | 2152.55, 2389.21, 2859.90 | 1921.16 | 1922.06 | -0.90 | 38.44 | yes |
| cell_fall (1 to Z) | 10000.0 | 139, 278, 556 | 5261.44, 5500.56, 5970.89 | 5038.16 | 5034.64 | 3.52 | 100.69 | yes |
| cell_rise (0 to Z) | 10.0 | 28, 56, 112 | 57.89, 117.25, 235.98 | -1.50 | -1.53 | 0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 28, 56, 112 | 47.73, 105.39, 220.59 | -9.68 | -9.72 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 28, 56, 112 | 20.59, 78.01, 192.23 | -35.58 | -35.36 | -0.22 | 1.00 | yes |
| cell_rise (0 to Z) | 316.2 | 28, 56, 112 | -62.75, -4.72, 109.47 | -117.03 | -117.23 | 0.21 | 2.34 | yes |
| cell_rise (0 to Z) | 1000.0 | 28, 56, 112 | -325.45, -264.71, -149.31 | -374.02 | -374.03 | 0.01 | 7.48 | yes |
| cell_rise (0 to Z) | 3162.3 | 28, 56, 112 | -1155.93, -1086.35, -966.60 | -1186.69 | -1187.32 | 0.63 | 23.75 | yes |
| cell_rise (0 to Z) | 10000.0 | 28, 56, 112 | -3782.06, -3684.47, -3550.83 | -3756.56 | -3750.46 | -6.10 | 75.01 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | -5.72 | -5.62 | 0.05 | yes |
| cell_fall (1 to Z) | 20.8 | no | 129.26 | 129.32 | 0.01 | yes |
| cell_rise (0 to Z) | 65.8 | no | -22.45 | -22.54 | 0.05 | yes |
| cell_fall (1 to Z) | 65.8 | no | 158.64 | 158.72 | 0.01 | yes |
| cell_rise (0 to Z) | 208.1 | no | -76.39 | -76.30 | 0.02 | yes |
| cell_fall (1 to Z) | 208.1 | no | 252.94 | 252.84 | 0.01 | yes |
| cell_rise (0 to Z) | 658.1 | no | -245.77 | -245.63 | 0.01 | yes |
| cell_fall (1 to Z) | 658.1 | no | 545.65 | 540.17 | 0.20 | yes |
| cell_rise (0 to Z) | 2081.1 | no | -780.98 | -780.67 | 0.01 | yes |
| cell_fall (1 to Z) | 2081.1 | no | 1362.87 | 1338.97 | 0.35 | yes |
| cell_rise (0 to Z) | 6581.1 | no | -2470.48 | -2468.89 | 0.01 | yes |
| cell_fall (1 to Z) | 6581.1 | no | 3541.45 | 3478.35 | 0.36 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.05 (+0.09 ps at slew 20.8 ps)
- cell_fall: 6 probes, worst share 0.36 (-63.10 ps at slew 6581.1 ps)

## sky130_fd_sc_hd__einvn_4

L is 412.15 fF. The disable work ran 1522 transients, held runs and checks included.
The written tables hold 11 slews, the kit's 7 and 4 added between them.
The limits ran at reltol 1e-08 with the largest step tau/800 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 52.4 | 102.4 | 83.3 | 4L to 16L | 25.16, 25.15, 25.15 | 25.14 | 0.01 of 1.00 | 0.00 | yes | 81.1 |
| 31.6 | a_27_47# | 63.8 | 113.8 | 95.5 | 4L to 16L | 37.38, 37.39, 37.40 | 37.40 | 0.01 of 1.00 | 0.01 | yes | 93.8 |
| 100.0 | a_27_47# | 99.7 | 149.7 | 129.4 | 4L to 16L | 71.73, 71.81, 71.86 | 71.90 | 0.00 of 1.44 | 0.04 | yes | 134.2 |
| 316.2 | a_27_47# | 202.7 | 252.7 | 205.9 | 4L to 16L | 148.30, 148.69, 148.90 | 149.10 | 0.02 of 2.98 | 0.21 | yes | 246.7 to 247.4 |
| 1000.0 | a_27_47# | 437.5 | 487.5 | 370.6 | 4L to 16L | 311.08, 312.50, 313.35 | 314.06 | 0.14 of 6.28 | 0.85 | yes | 523.0 to 529.8 |
| 3162.3 | a_27_47# | 974.2 | 1024.2 | 707.8 | 4L to 16L | 644.75, 647.36, 649.64 | 650.95 | 0.97 of 13.02 | 2.28 | yes | 1216.5 to 1229.0 |
| 10000.0 | a_27_47# | 2158.8 | 2208.8 | 1290.6 | 4L to 16L | 1246.59, 1237.26, 1235.97 | 1231.31 | 3.37 of 24.63 | 1.29 | yes | 2921.5 to 2922.8 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 288.4 | 4L to 16L | 2.74, 2.72, 2.52 | 2.50 | 0.19 of 1.00 | 0.20 | yes | 67.7 |
| 31.6 | TE_B | 23.7 | 73.7 | 261.6 | 4L to 16L | -8.25, -8.25, -8.32 | -8.32 | 0.07 of 1.00 | 0.07 | yes | 77.4 to 77.9 |
| 100.0 | TE_B | 75.0 | 125.0 | 210.3 | 4L to 16L | -46.22, -46.23, -46.28 | -46.29 | 0.04 of 1.00 | 0.05 | yes | 96.8 |
| 316.2 | TE_B | 237.2 | 287.2 | 80.7 | 4L to 16L | -165.33, -165.39, -165.32 | -165.35 | 0.11 of 3.31 | 0.08 | yes | 14.4 to 20.4 |
| 1000.0 | TE_B | 750.0 | 800.0 | -309.1 | 4L to 16L | -549.01, -549.96, -550.44 | -550.91 | 0.01 of 11.02 | 0.48 | yes | -322.2 to -319.7 |
| 3162.3 | TE_B | 2371.7 | 2421.7 | -1530.7 | 4L to 16L | -1746.84, -1753.64, -1757.08 | -1760.48 | 0.04 of 35.21 | 3.44 | yes | -1245.0 to -1244.2 |
| 10000.0 | TE_B | 7500.0 | 7550.0 | -5389.8 | 4L to 16L | -5440.24, -5503.82, -5537.33 | -5569.11 | 1.73 of 111.38 | 33.51 | yes | -4346.2 to -4340.3 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 1235.52, 1235.43, 1235.76 | 1235.68, 1235.63, 1235.63 | 0.201 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -5537.33, -5537.60, -5537.12 | -5537.40, -5537.67, -5537.20 | 0.085 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 1235.68, 1235.63, 1235.63 | 1235.97, 1235.92, 1235.97 | 0.340 | no | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 1235.97, 1235.92, 1235.97 | 1236.09, 1236.03, 1236.12 | 0.144 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 25.16, 25.15, 25.17 | 25.16, 25.15, 25.17 | 0.002 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.74, 2.74, 2.73 | 2.85, 2.86, 2.83 | 0.118 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 295, 590, 1180 | 288.41, 573.33, 1143.47 | 2.88 | 2.50 | 0.38 | 1.00 | yes |
| cell_fall (1 to Z) | 31.6 | 295, 590, 1180 | 261.58, 530.93, 1069.84 | -8.17 | -8.32 | 0.15 | 1.00 | yes |
| cell_fall (1 to Z) | 100.0 | 295, 590, 1180 | 210.27, 467.01, 980.35 | -46.18 | -46.29 | 0.11 | 1.00 | yes |
| cell_fall (1 to Z) | 316.2 | 295, 590, 1180 | 80.71, 333.82, 836.11 | -164.52 | -165.35 | 0.83 | 3.31 | yes |
| cell_fall (1 to Z) | 1000.0 | 295, 590, 1180 | -309.07, -56.52, 444.11 | -552.70 | -550.91 | -1.79 | 11.02 | yes |
| cell_fall (1 to Z) | 3162.3 | 295, 590, 1180 | -1530.65, -1272.14, -770.47 | -1758.46 | -1760.48 | 2.02 | 35.21 | yes |
| cell_fall (1 to Z) | 10000.0 | 295, 590, 1180 | -5389.81, -5108.93, -4596.98 | -5571.05 | -5569.11 | -1.94 | 111.38 | yes |
| cell_rise (0 to Z) | 10.0 | 56, 112, 225 | 83.34, 141.53, 257.88 | 25.22 | 25.14 | 0.08 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 56, 112, 225 | 95.47, 153.57, 269.71 | 37.46 | 37.40 | 0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 56, 112, 225 | 129.40, 187.29, 302.83 | 71.98 | 71.90 | 0.08 | 1.44 | yes |
| cell_rise (0 to Z) | 316.2 | 56, 112, 225 | 205.88, 263.53, 378.45 | 148.97 | 149.10 | -0.13 | 2.98 | yes |
| cell_rise (0 to Z) | 1000.0 | 56, 112, 225 | 370.62, 428.26, 542.92 | 314.20 | 314.06 | 0.14 | 6.28 | yes |
| cell_rise (0 to Z) | 3162.3 | 56, 112, 225 | 707.77, 766.08, 880.86 | 653.16 | 650.95 | 2.22 | 13.02 | yes |
| cell_rise (0 to Z) | 10000.0 | 56, 112, 225 | 1290.62, 1351.38, 1467.25 | 1241.14 | 1231.31 | 9.84 | 24.63 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | 31.35 | 31.27 | 0.04 | yes |
| cell_fall (1 to Z) | 20.8 | no | -2.62 | -2.91 | 0.14 | yes |
| cell_rise (0 to Z) | 65.8 | no | 55.65 | 54.65 | 0.36 | yes |
| cell_fall (1 to Z) | 65.8 | no | -27.23 | -27.31 | 0.04 | yes |
| cell_rise (0 to Z) | 154.1 | no | 94.24 | 92.98 | 0.27 | yes |
| cell_fall (1 to Z) | 154.1 | no | -76.41 | -76.26 | 0.04 | yes |
| cell_rise (0 to Z) | 208.1 | yes | 114.06 | 114.06 | 0.00 | yes |
| cell_fall (1 to Z) | 208.1 | yes | -106.22 | -106.22 | 0.00 | yes |
| cell_rise (0 to Z) | 262.2 | no | 132.19 | 131.58 | 0.09 | yes |
| cell_fall (1 to Z) | 262.2 | no | -135.66 | -135.79 | 0.02 | yes |
| cell_rise (0 to Z) | 487.2 | no | 197.05 | 194.28 | 0.28 | yes |
| cell_fall (1 to Z) | 487.2 | no | -260.43 | -261.36 | 0.07 | yes |
| cell_rise (0 to Z) | 658.1 | yes | 239.46 | 239.46 | 0.00 | yes |
| cell_fall (1 to Z) | 658.1 | yes | -357.37 | -357.37 | 0.00 | yes |
| cell_rise (0 to Z) | 829.1 | no | 278.14 | 276.76 | 0.10 | yes |
| cell_fall (1 to Z) | 829.1 | no | -454.39 | -454.14 | 0.01 | yes |
| cell_rise (0 to Z) | 1540.6 | no | 414.89 | 408.14 | 0.32 | yes |
| cell_fall (1 to Z) | 1540.6 | no | -854.79 | -854.14 | 0.02 | yes |
| cell_rise (0 to Z) | 2081.1 | yes | 502.23 | 502.23 | 0.00 | yes |
| cell_fall (1 to Z) | 2081.1 | yes | -1157.37 | -1157.37 | 0.00 | yes |
| cell_rise (0 to Z) | 2621.7 | no | 580.18 | 576.59 | 0.12 | yes |
| cell_fall (1 to Z) | 2621.7 | no | -1459.10 | -1458.93 | 0.00 | yes |
| cell_rise (0 to Z) | 4871.7 | no | 840.69 | 822.58 | 0.43 | yes |
| cell_fall (1 to Z) | 4871.7 | no | -2712.41 | -2712.46 | 0.00 | yes |
| cell_rise (0 to Z) | 6581.1 | yes | 994.22 | 994.22 | 0.00 | yes |
| cell_fall (1 to Z) | 6581.1 | yes | -3664.44 | -3664.44 | 0.00 | yes |
| cell_rise (0 to Z) | 8290.6 | no | 1122.41 | 1112.77 | 0.17 | yes |
| cell_fall (1 to Z) | 8290.6 | no | -4617.06 | -4616.78 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 10 probes, worst share 0.43 (-18.11 ps at slew 4871.7 ps)
- cell_fall: 10 probes, worst share 0.14 (-0.29 ps at slew 20.8 ps)
