# Disable arcs at ss_n40C_1v35, plain netlist

Written by `unfloat-audit report --corner ss_n40C_1v35 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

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

L is 103.67 fF. The disable work ran 978 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-08 with the largest step tau/800 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 38.1 | 88.1 | 88.8 | 4L to 16L | 22.19, 22.20, 22.19 | 22.20 | 0.01 of 1.00 | 0.00 | yes | 66.0 to 66.1 |
| 31.6 | a_193_369# | 50.1 | 100.1 | 102.5 | 4L to 16L | 36.26, 36.29, 36.29 | 36.31 | 0.01 of 1.00 | 0.00 | yes | 82.5 |
| 100.0 | a_193_369# | 88.5 | 138.5 | 139.3 | 4L to 16L | 73.90, 74.08, 74.17 | 74.26 | 0.00 of 1.49 | 0.09 | yes | 126.2 to 126.4 |
| 316.2 | a_193_369# | 193.6 | 243.6 | 226.0 | 4L to 16L | 160.43, 161.27, 161.71 | 162.13 | 0.02 of 3.24 | 0.44 | yes | 242.7 |
| 1000.0 | a_193_369# | 450.4 | 500.4 | 428.9 | 4L to 16L | 358.23, 361.60, 363.54 | 365.23 | 0.26 of 7.30 | 1.94 | yes | 507.3 |
| 3162.3 | a_193_369# | 1086.2 | 1136.2 | 890.6 | 4L to 16L | 802.15, 812.12, 819.16 | 824.15 | 2.05 of 16.48 | 7.03 | yes | 1191.5 to 1192.5 |
| 10000.0 | a_193_369# | 2630.3 | 2680.3 | 1860.3 | 4L to 16L | 1747.24, 1757.31, 1772.28 | 1777.31 | 9.94 of 35.55 | 14.97 | yes | 2855.7 |

### three_state_disable cell_fall (1 to Z)

6 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 1050.6 | 4L to 16L | -0.57, -1.40, -1.45 | -1.86 | 0.36 of 1.00 | 0.05 | yes | 54.2 to 54.7 |
| 31.6 | TE_B | 23.7 | 73.7 | 987.0 | 4L to 16L | -10.29, -11.14, -11.32 | -11.74 | 0.25 of 1.00 | 0.17 | the ladder at 829.34 fF does not converge (leave-out moves the constant 1.11 ps, over 1.00 ps); the ladder at 1658.69 fF does not converge (leave-out moves the constant 1.05 ps, over 1.00 ps) | 52.4 to 52.7 |
| 100.0 | TE_B | 75.0 | 125.0 | 902.2 | 4L to 16L | -46.84, -47.60, -47.71 | -48.09 | 0.27 of 1.00 | 0.11 | yes | 58.6 |
| 316.2 | TE_B | 237.2 | 287.2 | 751.6 | 4L to 16L | -173.18, -173.97, -174.03 | -174.42 | 0.34 of 3.49 | 0.06 | yes | 32.2 |
| 1000.0 | TE_B | 750.0 | 800.0 | 340.4 | 4L to 16L | -568.75, -570.06, -570.38 | -571.03 | 0.33 of 11.42 | 0.32 | yes | -312.0 to -311.6 |
| 3162.3 | TE_B | 2371.7 | 2421.7 | -932.2 | 4L to 16L | -1823.89, -1830.60, -1833.76 | -1837.11 | 0.19 of 36.74 | 3.16 | yes | -1268.4 |
| 10000.0 | TE_B | 7500.0 | 7550.0 | -4939.7 | 4L to 16L | -5730.35, -5781.64, -5808.21 | -5833.85 | 0.93 of 116.68 | 26.57 | yes | -4495.4 to -4388.6 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 1771.32, 1771.18, 1771.33 | 1771.92, 1771.86, 1772.00 | 0.678 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -5808.21, -5808.67, -5808.68 | -5808.22, -5808.68, -5808.68 | 0.007 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 1771.92, 1771.86, 1772.00 | 1772.28, 1772.23, 1772.35 | 0.368 | no | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 1772.28, 1772.23, 1772.35 | 1772.32, 1772.27, 1772.39 | 0.049 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 22.19, 22.19, 22.19 | 22.26, 22.26, 22.26 | 0.070 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | -0.57, -0.67, -1.21 | 4.60, 4.82, 4.01 | 5.496 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_1.ss_n40C_1v35.plain: opening the tails 500 ps later moves the fall disable constants by 5.50 ps, over 0.2 ps (slew 10.0 ps, load 414.67 fF; -0.57, -0.67, -1.21 ps against 4.60, 4.82, 4.01 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 4310, 8620, 17240 | 1050.59, 2096.87, 4189.19 | 4.81 | -1.86 | 6.67 | 1.00 | no |
| cell_fall (1 to Z) | 31.6 | 4310, 8620, 17240 | 986.97, 1981.22, 3969.43 | -6.71 | -11.74 | n/a | 1.00 | no |
| cell_fall (1 to Z) | 100.0 | 4310, 8620, 17240 | 902.16, 1851.43, 3749.60 | -46.39 | -48.09 | 1.70 | 1.00 | no |
| cell_fall (1 to Z) | 316.2 | 4310, 8620, 17240 | 751.63, 1677.48, 3528.57 | -173.00 | -174.42 | 1.42 | 3.49 | yes |
| cell_fall (1 to Z) | 1000.0 | 4310, 8620, 17240 | 340.35, 1259.20, 3092.80 | -570.32 | -571.03 | 0.71 | 11.42 | yes |
| cell_fall (1 to Z) | 3162.3 | 4310, 8620, 17240 | -932.17, -14.71, 1815.61 | -1840.47 | -1837.11 | -3.36 | 36.74 | yes |
| cell_fall (1 to Z) | 10000.0 | 4310, 8620, 17240 | -4939.74, -4017.63, -2188.08 | -5832.53 | -5833.85 | 1.32 | 116.68 | yes |
| cell_rise (0 to Z) | 10.0 | 253, 506, 1012 | 88.81, 155.16, 287.85 | 22.47 | 22.20 | 0.27 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 253, 506, 1012 | 102.52, 168.47, 300.44 | 36.45 | 36.31 | 0.14 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 253, 506, 1012 | 139.27, 204.13, 333.90 | 74.33 | 74.26 | 0.07 | 1.49 | yes |
| cell_rise (0 to Z) | 316.2 | 253, 506, 1012 | 226.01, 290.33, 418.65 | 162.32 | 162.13 | 0.19 | 3.24 | yes |
| cell_rise (0 to Z) | 1000.0 | 253, 506, 1012 | 428.93, 492.97, 620.83 | 365.34 | 365.23 | 0.11 | 7.30 | yes |
| cell_rise (0 to Z) | 3162.3 | 253, 506, 1012 | 890.59, 954.97, 1082.65 | 828.37 | 824.15 | 4.22 | 16.48 | yes |
| cell_rise (0 to Z) | 10000.0 | 253, 506, 1012 | 1860.26, 1926.55, 2055.03 | 1802.16 | 1777.31 | 24.85 | 35.55 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 4.81 ps against the limit over the load -1.86 ps, 6.67 ps apart, over 1.00 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | 29.33 | 29.25 | 0.04 | yes |
| cell_fall (1 to Z) | 20.8 | no | -6.69 | n/a | n/a | yes |
| cell_rise (0 to Z) | 65.8 | no | 56.64 | 55.28 | 0.48 | yes |
| cell_fall (1 to Z) | 65.8 | no | -29.42 | n/a | n/a | the ladder at 829.34 fF does not converge (leave-out moves the constant 1.01 ps, over 1.00 ps) |
| cell_rise (0 to Z) | 208.1 | no | 121.51 | 118.20 | 0.54 | yes |
| cell_fall (1 to Z) | 208.1 | no | -111.13 | -111.26 | 0.02 | yes |
| cell_rise (0 to Z) | 658.1 | no | 271.28 | 263.68 | 0.56 | yes |
| cell_fall (1 to Z) | 658.1 | no | -374.48 | -372.73 | 0.09 | yes |
| cell_rise (0 to Z) | 2081.1 | no | 614.70 | 594.69 | 0.65 | yes |
| cell_fall (1 to Z) | 2081.1 | no | -1202.26 | -1204.07 | 0.03 | yes |
| cell_rise (0 to Z) | 6581.1 | no | 1355.66 | 1300.73 | 0.81 | yes |
| cell_fall (1 to Z) | 6581.1 | no | -3837.76 | -3835.48 | 0.01 | yes |

## sky130_fd_sc_hd__ebufn_2

L is 167.29 fF. The disable work ran 978 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-08 with the largest step tau/800 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 55.2 | 105.2 | 90.1 | 4L to 16L | 26.69, 26.69, 26.68 | 26.68 | 0.00 of 1.00 | 0.00 | yes | 83.9 to 84.4 |
| 31.6 | a_214_47# | 67.1 | 117.1 | 103.5 | 4L to 16L | 40.23, 40.25, 40.26 | 40.27 | 0.00 of 1.00 | 0.01 | yes | 100.5 to 100.7 |
| 100.0 | a_214_47# | 105.6 | 155.6 | 142.0 | 4L to 16L | 79.25, 79.42, 79.51 | 79.59 | 0.00 of 1.59 | 0.09 | yes | 144.8 to 144.9 |
| 316.2 | a_214_47# | 221.2 | 271.2 | 235.6 | 4L to 16L | 172.60, 173.40, 173.82 | 174.22 | 0.02 of 3.48 | 0.42 | yes | 262.7 |
| 1000.0 | a_214_47# | 505.7 | 555.7 | 456.0 | 4L to 16L | 388.16, 391.21, 393.05 | 394.57 | 0.31 of 7.89 | 1.83 | yes | 546.2 |
| 3162.3 | a_214_47# | 1210.3 | 1260.3 | 969.9 | 4L to 16L | 888.45, 895.72, 901.69 | 905.33 | 2.33 of 18.11 | 5.97 | yes | 1284.6 to 1302.9 |
| 10000.0 | a_214_47# | 2944.4 | 2994.4 | 2104.1 | 4L to 16L | 2019.18, 2016.71, 2024.32 | 2023.09 | 8.84 of 40.46 | 7.61 | yes | 3135.7 to 3149.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 425.0 | 4L to 16L | 2.51, 2.50, 2.60 | 2.60 | 0.10 of 1.00 | 0.10 | yes | 69.6 to 69.7 |
| 31.6 | TE_B | 23.7 | 73.7 | 392.7 | 4L to 16L | -7.94, -7.97, -7.94 | -7.96 | 0.04 of 1.00 | 0.03 | yes | 72.9 |
| 100.0 | TE_B | 75.0 | 125.0 | 335.6 | 4L to 16L | -46.89, -47.03, -47.13 | -47.20 | 0.03 of 1.00 | 0.10 | yes | 80.0 to 80.4 |
| 316.2 | TE_B | 237.2 | 287.2 | 198.9 | 4L to 16L | -173.26, -173.41, -173.45 | -173.53 | 0.04 of 3.47 | 0.04 | yes | 45.4 to 46.7 |
| 1000.0 | TE_B | 750.0 | 800.0 | -209.9 | 4L to 16L | -570.45, -571.47, -571.96 | -572.47 | 0.02 of 11.45 | 0.49 | yes | -315.4 to -309.8 |
| 3162.3 | TE_B | 2371.7 | 2421.7 | -1484.3 | 4L to 16L | -1827.74, -1834.59, -1838.04 | -1841.46 | 0.03 of 36.83 | 3.45 | yes | -1330.7 to -1312.5 |
| 10000.0 | TE_B | 7500.0 | 7550.0 | -5507.7 | 4L to 16L | -5704.49, -5764.49, -5796.19 | -5826.19 | 1.70 of 116.52 | 31.70 | yes | -4608.5 to -4492.8 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 2023.78, 2023.73, 2023.88 | 2024.09, 2024.05, 2024.20 | 0.322 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -5796.19, -5796.46, -5795.92 | -5796.30, -5796.59, -5796.03 | 0.132 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 2024.09, 2024.05, 2024.20 | 2024.32, 2024.27, 2024.35 | 0.234 | no | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 2024.32, 2024.27, 2024.35 | 2024.39, 2024.32, 2024.44 | 0.090 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 26.69, 26.68, 26.70 | 26.83, 26.82, 26.84 | 0.143 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.51, 1.99, 3.42 | 3.67, 3.72, 3.57 | 1.730 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.ss_n40C_1v35.plain: opening the tails 500 ps later moves the fall disable constants by 1.73 ps, over 0.2 ps (slew 10.0 ps, load 669.16 fF; 2.51, 1.99, 3.42 ps against 3.67, 3.72, 3.57 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 915, 1830, 3660 | 424.97, 845.70, 1687.42 | 3.72 | 2.60 | 1.12 | 1.00 | no |
| cell_fall (1 to Z) | 31.6 | 915, 1830, 3660 | 392.74, 792.93, 1593.43 | -7.67 | -7.96 | 0.28 | 1.00 | yes |
| cell_fall (1 to Z) | 100.0 | 915, 1830, 3660 | 335.57, 718.70, 1484.96 | -47.55 | -47.20 | -0.35 | 1.00 | yes |
| cell_fall (1 to Z) | 316.2 | 915, 1830, 3660 | 198.91, 574.26, 1323.28 | -173.07 | -173.53 | 0.47 | 3.47 | yes |
| cell_fall (1 to Z) | 1000.0 | 915, 1830, 3660 | -209.90, 164.40, 909.20 | -576.59 | -572.47 | -4.12 | 11.45 | yes |
| cell_fall (1 to Z) | 3162.3 | 915, 1830, 3660 | -1484.29, -1106.88, -363.16 | -1839.49 | -1841.46 | 1.97 | 36.83 | yes |
| cell_fall (1 to Z) | 10000.0 | 915, 1830, 3660 | -5507.69, -5114.37, -4364.06 | -5828.35 | -5826.19 | -2.15 | 116.52 | yes |
| cell_rise (0 to Z) | 10.0 | 122, 244, 488 | 90.14, 153.36, 279.84 | 26.87 | 26.68 | 0.19 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 122, 244, 488 | 103.46, 166.46, 292.45 | 40.48 | 40.27 | 0.21 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 122, 244, 488 | 142.02, 204.50, 329.33 | 79.79 | 79.59 | 0.20 | 1.59 | yes |
| cell_rise (0 to Z) | 316.2 | 122, 244, 488 | 235.64, 297.67, 421.37 | 174.32 | 174.22 | 0.09 | 3.48 | yes |
| cell_rise (0 to Z) | 1000.0 | 122, 244, 488 | 456.04, 517.89, 641.19 | 394.99 | 394.57 | 0.42 | 7.89 | yes |
| cell_rise (0 to Z) | 3162.3 | 122, 244, 488 | 969.87, 1032.23, 1155.51 | 910.40 | 905.33 | 5.07 | 18.11 | yes |
| cell_rise (0 to Z) | 10000.0 | 122, 244, 488 | 2104.05, 2168.57, 2292.77 | 2049.18 | 2023.09 | 26.09 | 40.46 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 3.72 ps against the limit over the load 2.60 ps, 1.12 ps apart, over 1.00 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | 33.53 | 33.47 | 0.03 | yes |
| cell_fall (1 to Z) | 20.8 | no | -2.29 | -2.68 | 0.19 | yes |
| cell_rise (0 to Z) | 65.8 | no | 60.73 | 59.93 | 0.26 | yes |
| cell_fall (1 to Z) | 65.8 | no | -27.55 | -27.58 | 0.02 | yes |
| cell_rise (0 to Z) | 208.1 | no | 130.42 | 126.91 | 0.54 | yes |
| cell_fall (1 to Z) | 208.1 | no | -110.32 | -110.37 | 0.01 | yes |
| cell_rise (0 to Z) | 658.1 | no | 292.27 | 284.40 | 0.54 | yes |
| cell_fall (1 to Z) | 658.1 | no | -370.31 | -373.00 | 0.15 | yes |
| cell_rise (0 to Z) | 2081.1 | no | 670.00 | 649.95 | 0.60 | yes |
| cell_fall (1 to Z) | 2081.1 | no | -1208.76 | -1206.96 | 0.03 | yes |
| cell_rise (0 to Z) | 6581.1 | no | 1519.02 | 1464.21 | 0.72 | yes |
| cell_fall (1 to Z) | 6581.1 | no | -3834.88 | -3833.83 | 0.01 | yes |

## sky130_fd_sc_hd__ebufn_8

L is 498.20 fF. The disable work ran 978 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-08 with the largest step tau/800 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 93.4 | 143.4 | 98.3 | 4L to 16L | 37.20, 37.16, 37.13 | 37.12 | 0.01 of 1.00 | 0.03 | yes | 109.4 to 110.8 |
| 31.6 | a_301_47# | 105.2 | 155.2 | 110.6 | 4L to 16L | 49.61, 49.60, 49.59 | 49.59 | 0.01 of 1.00 | 0.01 | yes | 121.8 to 123.5 |
| 100.0 | a_301_47# | 142.2 | 192.2 | 147.9 | 4L to 16L | 87.11, 87.19, 87.22 | 87.26 | 0.00 of 1.75 | 0.04 | yes | 159.2 to 162.1 |
| 316.2 | a_301_47# | 260.8 | 310.8 | 244.1 | 4L to 16L | 183.18, 183.63, 183.88 | 184.11 | 0.03 of 3.68 | 0.25 | yes | 284.1 to 286.8 |
| 1000.0 | a_301_47# | 565.3 | 615.3 | 462.9 | 4L to 16L | 399.36, 400.96, 402.08 | 402.87 | 0.33 of 8.06 | 1.12 | yes | 608.4 to 610.1 |
| 3162.3 | a_301_47# | 1279.2 | 1329.2 | 948.9 | 4L to 16L | 883.60, 884.14, 886.37 | 886.64 | 1.96 of 17.73 | 2.23 | yes | 1423.4 to 1435.7 |
| 10000.0 | a_301_47# | 2955.1 | 3005.1 | 1988.0 | 4L to 16L | 1937.68, 1913.48, 1904.30 | 1892.20 | 2.93 of 37.84 | 9.17 | yes | 3442.6 to 3448.1 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 306.3 | 4L to 16L | 2.49, 2.44, 1.85 | 1.82 | 0.56 of 1.00 | 0.58 | yes | 91.7 |
| 31.6 | TE_B | 23.7 | 73.7 | 279.8 | 4L to 16L | -8.53, -8.57, -8.76 | -8.78 | 0.18 of 1.00 | 0.20 | yes | 99.5 to 100.8 |
| 100.0 | TE_B | 75.0 | 125.0 | 227.2 | 4L to 16L | -48.03, -48.08, -48.24 | -48.27 | 0.14 of 1.00 | 0.16 | yes | 111.7 |
| 316.2 | TE_B | 237.2 | 287.2 | 91.6 | 4L to 16L | -171.87, -171.90, -171.85 | -171.86 | 0.06 of 3.44 | 0.05 | yes | 58.8 to 60.3 |
| 1000.0 | TE_B | 750.0 | 800.0 | -316.9 | 4L to 16L | -572.59, -573.86, -574.53 | -575.16 | 0.02 of 11.50 | 0.66 | yes | -325.1 to -323.2 |
| 3162.3 | TE_B | 2371.7 | 2421.7 | -1594.8 | 4L to 16L | -1824.09, -1832.81, -1837.25 | -1841.61 | 0.08 of 36.83 | 4.44 | yes | -1353.4 |
| 10000.0 | TE_B | 7500.0 | 7550.0 | -5631.3 | 4L to 16L | -5664.06, -5742.51, -5784.54 | -5823.77 | 2.82 of 116.48 | 42.04 | yes | -4743.4 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 1903.83, 1903.75, 1903.92 | 1904.08, 1904.01, 1904.11 | 0.268 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -5784.54, -5784.89, -5784.31 | -5784.59, -5784.98, -5784.33 | 0.084 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 1904.08, 1904.01, 1904.11 | 1904.30, 1904.23, 1904.34 | 0.230 | no | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 1904.30, 1904.23, 1904.34 | 1904.43, 1904.36, 1904.46 | 0.128 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 37.20, 37.12, 37.24 | 37.31, 37.24, 37.36 | 0.118 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.49, 2.47, 2.52 | 3.54, 3.55, 3.54 | 1.083 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_8.ss_n40C_1v35.plain: opening the tails 500 ps later moves the fall disable constants by 1.08 ps, over 0.2 ps (slew 10.0 ps, load 1992.79 fF; 2.49, 2.47, 2.52 ps against 3.54, 3.55, 3.54 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 164, 328, 656 | 306.25, 607.94, 1211.81 | 3.57 | 1.82 | 1.75 | 1.00 | no |
| cell_fall (1 to Z) | 31.6 | 164, 328, 656 | 279.78, 566.72, 1140.98 | -7.90 | -8.78 | 0.87 | 1.00 | yes |
| cell_fall (1 to Z) | 100.0 | 164, 328, 656 | 227.22, 501.99, 1051.54 | -47.58 | -48.27 | 0.69 | 1.00 | yes |
| cell_fall (1 to Z) | 316.2 | 164, 328, 656 | 91.58, 362.17, 899.53 | -171.40 | -171.86 | 0.47 | 3.44 | yes |
| cell_fall (1 to Z) | 1000.0 | 164, 328, 656 | -316.86, -47.04, 488.18 | -577.87 | -575.16 | -2.70 | 11.50 | yes |
| cell_fall (1 to Z) | 3162.3 | 164, 328, 656 | -1594.84, -1319.11, -783.35 | -1839.18 | -1841.61 | 2.43 | 36.83 | yes |
| cell_fall (1 to Z) | 10000.0 | 164, 328, 656 | -5631.30, -5332.53, -4786.37 | -5827.30 | -5823.77 | -3.53 | 116.48 | yes |
| cell_rise (0 to Z) | 10.0 | 30, 60, 120 | 98.27, 159.90, 282.76 | 37.45 | 37.12 | 0.34 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 30, 60, 120 | 110.58, 172.07, 294.66 | 49.89 | 49.59 | 0.30 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 30, 60, 120 | 147.90, 209.13, 331.12 | 87.58 | 87.26 | 0.33 | 1.75 | yes |
| cell_rise (0 to Z) | 316.2 | 30, 60, 120 | 244.13, 304.98, 426.32 | 183.99 | 184.11 | -0.12 | 3.68 | yes |
| cell_rise (0 to Z) | 1000.0 | 30, 60, 120 | 462.91, 523.79, 644.80 | 403.55 | 402.87 | 0.67 | 8.06 | yes |
| cell_rise (0 to Z) | 3162.3 | 30, 60, 120 | 948.87, 1010.53, 1131.70 | 891.50 | 886.64 | 4.85 | 17.73 | yes |
| cell_rise (0 to Z) | 10000.0 | 42, 85, 169 | 1988.05, 2076.02, 2247.64 | 1908.73 | 1892.20 | 16.54 | 37.84 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 3.57 ps against the limit over the load 1.82 ps, 1.75 ps apart, over 1.00 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | 43.39 | 43.35 | 0.02 | yes |
| cell_fall (1 to Z) | 20.8 | no | -3.07 | -3.48 | 0.21 | yes |
| cell_rise (0 to Z) | 65.8 | no | 68.76 | 68.42 | 0.10 | yes |
| cell_fall (1 to Z) | 65.8 | no | -28.40 | -28.52 | 0.06 | yes |
| cell_rise (0 to Z) | 208.1 | no | 139.47 | 135.68 | 0.54 | yes |
| cell_fall (1 to Z) | 208.1 | no | -109.94 | -110.07 | 0.02 | yes |
| cell_rise (0 to Z) | 658.1 | no | 302.44 | 293.49 | 0.59 | yes |
| cell_fall (1 to Z) | 658.1 | no | -372.10 | -373.51 | 0.08 | yes |
| cell_rise (0 to Z) | 2081.1 | no | 666.53 | 644.76 | 0.65 | yes |
| cell_fall (1 to Z) | 2081.1 | no | -1210.31 | -1208.39 | 0.03 | yes |
| cell_rise (0 to Z) | 6581.1 | no | 1445.84 | 1389.42 | 0.78 | yes |
| cell_fall (1 to Z) | 6581.1 | no | -3832.65 | -3832.69 | 0.00 | yes |

## sky130_fd_sc_hd__einvp_1

L is 101.71 fF. The disable work ran 1055 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-07 with the largest step tau/400 on the cell_rise (0 to Z) edge and reltol 1e-08 with the largest step tau/800 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 65.2 | 4L to 16L | -1.61, -1.61, -1.61 | -1.61 | 0.00 of 1.00 | 0.00 | yes | 23.5 to 24.0 |
| 31.6 | TE | 23.7 | 73.7 | 54.2 | 4L to 16L | -10.36, -10.37, -10.38 | -10.38 | 0.00 of 1.00 | 0.00 | yes | 27.8 to 28.0 |
| 100.0 | TE | 75.0 | 125.0 | 25.2 | 4L to 16L | -37.57, -37.65, -37.69 | -37.73 | 0.00 of 1.00 | 0.04 | yes | -2.8 |
| 316.2 | TE | 237.2 | 287.2 | -63.6 | 4L to 16L | -123.92, -124.54, -124.85 | -125.16 | 0.00 of 2.50 | 0.31 | yes | -74.9 to -74.3 |
| 1000.0 | TE | 750.0 | 800.0 | -343.5 | 4L to 16L | -388.58, -394.02, -396.84 | -399.56 | 0.11 of 7.99 | 2.83 | yes | -304.0 to -295.2 |
| 3162.3 | TE | 2371.7 | 2421.7 | -1228.1 | 4L to 32L | -1167.23, -1213.85, -1239.91, -1253.76 | -1267.97 | 4.75 of 25.36 | 13.85 | yes | -991.8 to -975.1 |
| 10000.0 | TE | 7500.0 | 7550.0 | -4025.5 | 4L to 64L | -3242.35, -3548.44, -3754.69, -3876.69, -3943.44 | -4007.71 | 4.94 of 80.15 | 66.74 | yes | -3275.4 to -3163.1 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 235.9 | 285.9 | 1052.5 | 4L to 16L | 93.94, 93.95, 93.76 | 93.77 | 0.19 of 1.88 | 0.19 | yes | 351.6 |
| 31.6 | a_27_47# | 246.5 | 296.5 | 1060.0 | 4L to 16L | 106.73, 106.15, 106.06 | 105.77 | 0.20 of 2.12 | 0.09 | yes | 359.6 to 359.8 |
| 100.0 | a_27_47# | 288.8 | 338.8 | 1102.1 | 4L to 16L | 153.63, 153.58, 153.49 | 153.46 | 0.06 of 3.07 | 0.09 | yes | 410.0 to 410.4 |
| 316.2 | a_27_47# | 433.2 | 483.2 | 1248.6 | 4L to 16L | 308.20, 308.36, 308.32 | 308.40 | 0.11 of 6.17 | 0.03 | yes | 557.5 to 558.4 |
| 1000.0 | a_27_47# | 897.3 | 947.3 | 1675.1 | 4L to 16L | 747.29, 748.36, 748.93 | 749.47 | 0.03 of 14.99 | 0.57 | yes | 1025.0 to 1025.1 |
| 3162.3 | a_27_47# | 2280.7 | 2330.7 | 2840.2 | 4L to 16L | 1913.86, 1919.67, 1922.79 | 1925.69 | 0.21 of 38.51 | 3.12 | yes | 2159.2 to 2189.9 |
| 10000.0 | a_27_47# | 6046.7 | 6096.7 | 5960.7 | 4L to 16L | 5007.56, 5027.71, 5040.03 | 5050.11 | 2.26 of 101.00 | 12.33 | yes | 5445.8 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -3755.03, -3754.82, -3755.08 | -3754.69, -3754.47, -3754.70 | 0.378 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 5038.89, 5040.23, 5038.72 | 5039.65, 5041.00, 5039.43 | 0.763 | no | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | -3754.69, -3754.47, -3754.70 | -3754.60, -3754.38, -3754.70 | 0.093 | yes | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 5039.65, 5041.00, 5039.43 | 5040.03, 5041.39, 5039.75 | 0.391 | no | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 5040.03, 5041.39, 5039.75 | 5040.19, 5041.55, 5039.95 | 0.196 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 64L | -3943.44, -3943.50, -3943.34 | -3943.11, -3943.24, -3943.05 | 0.321 | no | yes |

The solver check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_solver_rise_1e-08_64L.einvp_1.ss_n40C_1v35.plain: a tighter solver moves the rise disable constants at slew 10000.0 ps and 6509.2 fF by 0.32 ps, over 0.2 ps.

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -1.61, -1.61, -1.61 | -1.61, -1.61, -1.61 | 0.002 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 93.94, 93.84, 94.73 | 93.07, 93.09, 93.05 | 1.682 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_1.ss_n40C_1v35.plain: opening the tails 500 ps later moves the fall disable constants by 1.68 ps, over 0.2 ps (slew 10.0 ps, load 406.83 fF; 93.94, 93.84, 94.73 ps against 93.07, 93.09, 93.05 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 4310, 8620, 17240 | 1052.55, 2011.80, 3929.81 | 94.27 | 93.77 | 0.51 | 1.88 | yes |
| cell_fall (1 to Z) | 31.6 | 4310, 8620, 17240 | 1060.02, 2014.67, 3923.44 | 106.45 | 105.77 | 0.68 | 2.12 | yes |
| cell_fall (1 to Z) | 100.0 | 4310, 8620, 17240 | 1102.12, 2051.39, 3949.91 | 152.88 | 153.46 | -0.58 | 3.07 | yes |
| cell_fall (1 to Z) | 316.2 | 4310, 8620, 17240 | 1248.55, 2189.13, 4070.32 | 307.89 | 308.40 | -0.51 | 6.17 | yes |
| cell_fall (1 to Z) | 1000.0 | 4310, 8620, 17240 | 1675.06, 2601.35, 4453.64 | 749.33 | 749.47 | -0.14 | 14.99 | yes |
| cell_fall (1 to Z) | 3162.3 | 4310, 8620, 17240 | 2840.19, 3758.34, 5593.03 | 1925.26 | 1925.69 | -0.43 | 38.51 | yes |
| cell_fall (1 to Z) | 10000.0 | 4310, 8620, 17240 | 5960.72, 6876.39, 8704.56 | 5051.40 | 5050.11 | 1.29 | 101.00 | yes |
| cell_rise (0 to Z) | 10.0 | 253, 506, 1012 | 65.18, 131.93, 265.45 | -1.61 | -1.61 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 253, 506, 1012 | 54.17, 118.91, 248.28 | -10.37 | -10.38 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 253, 506, 1012 | 25.17, 89.55, 217.68 | -37.94 | -37.73 | -0.20 | 1.00 | yes |
| cell_rise (0 to Z) | 316.2 | 253, 506, 1012 | -63.64, 1.22, 129.22 | -125.06 | -125.16 | 0.10 | 2.50 | yes |
| cell_rise (0 to Z) | 1000.0 | 253, 506, 1012 | -343.49, -276.15, -147.08 | -399.61 | -399.56 | -0.05 | 7.99 | yes |
| cell_rise (0 to Z) | 3162.3 | 253, 506, 1012 | -1228.14, -1152.65, -1019.58 | -1267.80 | -1267.97 | 0.18 | 25.36 | yes |
| cell_rise (0 to Z) | 10000.0 | 253, 506, 1012 | -4025.54, -3924.19, -3778.32 | -4013.23 | -4007.71 | -5.52 | 80.15 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | -6.02 | -6.00 | 0.01 | yes |
| cell_fall (1 to Z) | 20.8 | no | 99.29 | 99.77 | 0.10 | yes |
| cell_rise (0 to Z) | 65.8 | no | -23.96 | -24.06 | 0.05 | yes |
| cell_fall (1 to Z) | 65.8 | no | 129.27 | 129.61 | 0.05 | yes |
| cell_rise (0 to Z) | 208.1 | no | -81.52 | -81.45 | 0.02 | yes |
| cell_fall (1 to Z) | 208.1 | no | 231.39 | 230.93 | 0.04 | yes |
| cell_rise (0 to Z) | 658.1 | no | -262.51 | -262.36 | 0.01 | yes |
| cell_fall (1 to Z) | 658.1 | no | 538.30 | 528.94 | 0.35 | yes |
| cell_rise (0 to Z) | 2081.1 | no | -832.44 | -833.77 | 0.03 | yes |
| cell_fall (1 to Z) | 2081.1 | no | 1361.71 | 1337.58 | 0.35 | yes |
| cell_rise (0 to Z) | 6581.1 | no | -2639.74 | -2637.84 | 0.01 | yes |
| cell_fall (1 to Z) | 6581.1 | no | 3554.94 | 3487.90 | 0.38 | yes |

## sky130_fd_sc_hd__einvp_8

L is 539.75 fF. The disable work ran 1066 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-08 with the largest step tau/800 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 61.6 | 4L to 16L | -1.61, -1.61, -1.59 | -1.59 | 0.02 of 1.00 | 0.02 | yes | 33.0 to 33.2 |
| 31.6 | TE | 23.7 | 73.7 | 50.7 | 4L to 16L | -10.35, -10.36, -10.36 | -10.37 | 0.00 of 1.00 | 0.00 | yes | 37.0 to 37.2 |
| 100.0 | TE | 75.0 | 125.0 | 21.7 | 4L to 16L | -37.50, -37.63, -37.69 | -37.75 | 0.00 of 1.00 | 0.06 | yes | 6.7 |
| 316.2 | TE | 237.2 | 287.2 | -67.1 | 4L to 16L | -123.33, -124.25, -124.72 | -125.17 | 0.01 of 2.50 | 0.47 | yes | -62.5 to -61.6 |
| 1000.0 | TE | 750.0 | 800.0 | -347.1 | 4L to 16L | -383.29, -391.19, -395.37 | -399.32 | 0.23 of 7.99 | 4.18 | yes | -259.4 |
| 3162.3 | TE | 2371.7 | 2421.7 | -1232.3 | 4L to 32L | -1126.28, -1189.36, -1226.45, -1246.65 | -1267.60 | 9.60 of 25.35 | 20.20 | yes | -868.5 |
| 10000.0 | TE | 7500.0 | 7550.0 | -3983.0 | 4L to 128L | -3015.61, -3379.67, -3644.94, -3813.26, -3909.13, -3960.41 | -4001.61 | 9.33 of 80.03 | 51.28 | yes | -2927.1 to -2911.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 516.8 | 566.8 | 402.3 | 4L to 16L | 139.54, 139.40, 139.30 | 139.23 | 0.03 of 2.78 | 0.10 | yes | 365.0 to 369.1 |
| 31.6 | a_27_47# | 530.0 | 580.0 | 417.2 | 4L to 16L | 153.81, 153.63, 153.51 | 153.42 | 0.02 of 3.07 | 0.12 | yes | 372.0 to 376.7 |
| 100.0 | a_27_47# | 573.7 | 623.7 | 463.4 | 4L to 16L | 199.91, 199.85, 199.85 | 199.82 | 0.03 of 4.00 | 0.00 | yes | 415.2 to 416.0 |
| 316.2 | a_27_47# | 717.8 | 767.8 | 610.8 | 4L to 16L | 347.39, 347.44, 347.50 | 347.52 | 0.03 of 6.95 | 0.05 | yes | 538.8 to 547.7 |
| 1000.0 | a_27_47# | 1181.8 | 1231.8 | 1062.6 | 4L to 16L | 799.21, 799.77, 800.11 | 800.39 | 0.06 of 16.01 | 0.34 | yes | 972.7 |
| 3162.3 | a_27_47# | 2658.9 | 2708.9 | 2316.9 | 4L to 16L | 2051.28, 2053.08, 2054.22 | 2055.12 | 0.23 of 41.10 | 1.13 | yes | 2078.9 to 2085.0 |
| 10000.0 | a_27_47# | 6917.7 | 6967.7 | 5692.4 | 4L to 16L | 5430.87, 5430.95, 5432.50 | 5432.54 | 1.51 of 108.65 | 1.55 | yes | 5001.8 to 5005.0 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -3644.94, -3644.22, -3645.24 | -3644.80, -3644.10, -3645.09 | 0.152 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 5431.70, 5431.24, 5431.52 | 5432.22, 5431.76, 5432.03 | 0.513 | no | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 5432.22, 5431.76, 5432.03 | 5432.50, 5432.05, 5432.31 | 0.297 | no | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 5432.50, 5432.05, 5432.31 | 5432.64, 5432.19, 5432.41 | 0.137 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 128L | -3960.41, -3960.53, -3960.30 | -3960.42, -3960.55, -3960.31 | 0.016 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -1.61, -1.61, -1.61 | -1.61, -1.61, -1.60 | 0.002 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 139.54, 139.11, 139.86 | 139.51, 139.08, 139.84 | 0.033 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 164, 328, 656 | 402.28, 672.51, 1208.71 | 140.56 | 139.23 | 1.33 | 2.78 | yes |
| cell_fall (1 to Z) | 31.6 | 164, 328, 656 | 417.22, 688.05, 1225.55 | 154.74 | 153.42 | 1.32 | 3.07 | yes |
| cell_fall (1 to Z) | 100.0 | 164, 328, 656 | 463.39, 734.12, 1271.39 | 201.04 | 199.82 | 1.23 | 4.00 | yes |
| cell_fall (1 to Z) | 316.2 | 164, 328, 656 | 610.80, 881.08, 1417.55 | 348.71 | 347.52 | 1.19 | 6.95 | yes |
| cell_fall (1 to Z) | 1000.0 | 164, 328, 656 | 1062.59, 1331.84, 1867.03 | 799.95 | 800.39 | -0.44 | 16.01 | yes |
| cell_fall (1 to Z) | 3162.3 | 164, 328, 656 | 2316.88, 2584.90, 3118.49 | 2053.76 | 2055.12 | -1.35 | 41.10 | yes |
| cell_fall (1 to Z) | 10000.0 | 164, 328, 656 | 5692.38, 5962.70, 6495.44 | 5437.86 | 5432.54 | 5.32 | 108.65 | yes |
| cell_rise (0 to Z) | 10.0 | 30, 60, 120 | 61.65, 124.85, 251.27 | -1.59 | -1.59 | -0.00 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 30, 60, 120 | 50.73, 112.03, 234.51 | -10.35 | -10.37 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 30, 60, 120 | 21.75, 82.73, 204.05 | -37.96 | -37.75 | -0.21 | 1.00 | yes |
| cell_rise (0 to Z) | 316.2 | 30, 60, 120 | -67.11, -5.58, 115.65 | -124.99 | -125.17 | 0.18 | 2.50 | yes |
| cell_rise (0 to Z) | 1000.0 | 30, 60, 120 | -347.13, -282.96, -160.57 | -399.40 | -399.32 | -0.08 | 7.99 | yes |
| cell_rise (0 to Z) | 3162.3 | 30, 60, 120 | -1232.32, -1159.51, -1032.88 | -1267.15 | -1267.60 | 0.45 | 25.35 | yes |
| cell_rise (0 to Z) | 10000.0 | 42, 85, 169 | -3983.02, -3869.75, -3685.57 | -4011.54 | -4001.61 | -9.92 | 80.03 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | -6.02 | -5.98 | 0.02 | yes |
| cell_fall (1 to Z) | 20.8 | no | 146.37 | 146.33 | 0.01 | yes |
| cell_rise (0 to Z) | 65.8 | no | -23.96 | -24.06 | 0.05 | yes |
| cell_fall (1 to Z) | 65.8 | no | 176.56 | 176.62 | 0.01 | yes |
| cell_rise (0 to Z) | 208.1 | no | -81.55 | -81.46 | 0.02 | yes |
| cell_fall (1 to Z) | 208.1 | no | 273.65 | 273.67 | 0.00 | yes |
| cell_rise (0 to Z) | 658.1 | no | -262.43 | -262.25 | 0.01 | yes |
| cell_fall (1 to Z) | 658.1 | no | 577.80 | 573.96 | 0.13 | yes |
| cell_rise (0 to Z) | 2081.1 | no | -833.82 | -833.46 | 0.01 | yes |
| cell_fall (1 to Z) | 2081.1 | no | 1452.04 | 1427.75 | 0.33 | yes |
| cell_rise (0 to Z) | 6581.1 | no | -2636.91 | -2634.61 | 0.02 | yes |
| cell_fall (1 to Z) | 6581.1 | no | 3809.04 | 3743.83 | 0.34 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.05 (-0.10 ps at slew 65.8 ps)
- cell_fall: 6 probes, worst share 0.34 (-65.22 ps at slew 6581.1 ps)

## sky130_fd_sc_hd__einvn_4

L is 331.98 fF. The disable work ran 978 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-08 with the largest step tau/800 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 56.4 | 106.4 | 88.0 | 4L to 16L | 26.14, 26.12, 26.12 | 26.11 | 0.01 of 1.00 | 0.00 | yes | 88.0 to 88.2 |
| 31.6 | a_27_47# | 68.1 | 118.1 | 100.7 | 4L to 16L | 38.89, 38.90, 38.91 | 38.92 | 0.01 of 1.00 | 0.01 | yes | 101.1 to 101.3 |
| 100.0 | a_27_47# | 105.2 | 155.2 | 137.0 | 4L to 16L | 75.52, 75.64, 75.70 | 75.75 | 0.00 of 1.52 | 0.06 | yes | 143.0 to 143.2 |
| 316.2 | a_27_47# | 215.5 | 265.5 | 222.0 | 4L to 16L | 160.36, 160.94, 161.25 | 161.54 | 0.02 of 3.23 | 0.31 | yes | 263.0 to 264.8 |
| 1000.0 | a_27_47# | 476.2 | 526.2 | 411.7 | 4L to 16L | 346.54, 348.77, 350.14 | 351.26 | 0.24 of 7.03 | 1.36 | yes | 565.4 |
| 3162.3 | a_27_47# | 1090.4 | 1140.4 | 820.1 | 4L to 16L | 746.93, 751.49, 755.55 | 757.83 | 1.78 of 15.16 | 4.06 | yes | 1347.0 to 1347.1 |
| 10000.0 | a_27_47# | 2506.6 | 2556.6 | 1609.5 | 4L to 16L | 1549.58, 1540.48, 1542.02 | 1537.47 | 6.09 of 30.75 | 1.54 | yes | 3242.4 to 3253.6 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 335.3 | 4L to 16L | 3.02, 3.00, 2.76 | 2.75 | 0.22 of 1.00 | 0.24 | yes | 73.7 |
| 31.6 | TE_B | 23.7 | 73.7 | 307.6 | 4L to 16L | -8.14, -8.13, -8.20 | -8.20 | 0.07 of 1.00 | 0.07 | yes | 85.4 to 85.8 |
| 100.0 | TE_B | 75.0 | 125.0 | 252.4 | 4L to 16L | -47.65, -47.65, -47.71 | -47.71 | 0.05 of 1.00 | 0.06 | yes | 105.7 to 106.7 |
| 316.2 | TE_B | 237.2 | 287.2 | 115.7 | 4L to 16L | -172.37, -172.42, -172.36 | -172.38 | 0.09 of 3.45 | 0.06 | yes | 35.7 to 37.7 |
| 1000.0 | TE_B | 750.0 | 800.0 | -292.8 | 4L to 16L | -572.64, -573.61, -574.10 | -574.59 | 0.01 of 11.49 | 0.50 | yes | -329.9 to -324.3 |
| 3162.3 | TE_B | 2371.7 | 2421.7 | -1569.8 | 4L to 16L | -1828.38, -1835.01, -1838.37 | -1841.68 | 0.05 of 36.83 | 3.36 | yes | -1350.4 to -1331.8 |
| 10000.0 | TE_B | 7500.0 | 7550.0 | -5602.5 | 4L to 16L | -5702.38, -5763.38, -5795.49 | -5825.99 | 1.61 of 116.52 | 32.11 | yes | -4657.7 to -4656.9 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 1541.57, 1541.44, 1541.60 | 1541.76, 1541.70, 1541.78 | 0.254 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -5795.49, -5795.82, -5795.25 | -5795.50, -5795.83, -5795.24 | 0.014 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 1541.76, 1541.70, 1541.78 | 1542.02, 1541.96, 1542.05 | 0.264 | no | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 1542.02, 1541.96, 1542.05 | 1542.13, 1542.06, 1542.17 | 0.119 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 26.14, 26.13, 26.14 | 26.14, 26.13, 26.14 | 0.002 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 3.02, 3.03, 3.05 | 3.29, 3.30, 3.29 | 0.278 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvn_4.ss_n40C_1v35.plain: opening the tails 500 ps later moves the fall disable constants by 0.28 ps, over 0.2 ps (slew 10.0 ps, load 1327.93 fF; 3.02, 3.03, 3.05 ps against 3.29, 3.30, 3.29 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 357, 714, 1428 | 335.30, 666.41, 1329.04 | 3.37 | 2.75 | 0.62 | 1.00 | yes |
| cell_fall (1 to Z) | 31.6 | 357, 714, 1428 | 307.63, 622.65, 1252.99 | -7.99 | -8.20 | 0.21 | 1.00 | yes |
| cell_fall (1 to Z) | 100.0 | 357, 714, 1428 | 252.42, 552.40, 1152.34 | -47.52 | -47.71 | 0.20 | 1.00 | yes |
| cell_fall (1 to Z) | 316.2 | 357, 714, 1428 | 115.73, 409.90, 994.91 | -171.78 | -172.38 | 0.60 | 3.45 | yes |
| cell_fall (1 to Z) | 1000.0 | 357, 714, 1428 | -292.82, 0.37, 582.70 | -577.89 | -574.59 | -3.30 | 11.49 | yes |
| cell_fall (1 to Z) | 3162.3 | 357, 714, 1428 | -1569.76, -1271.45, -689.22 | -1839.30 | -1841.68 | 2.38 | 36.83 | yes |
| cell_fall (1 to Z) | 10000.0 | 357, 714, 1428 | -5602.51, -5283.21, -4691.68 | -5827.70 | -5825.99 | -1.71 | 116.52 | yes |
| cell_rise (0 to Z) | 10.0 | 60, 121, 241 | 88.00, 149.84, 273.54 | 26.15 | 26.11 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 60, 121, 241 | 100.68, 162.47, 286.02 | 38.96 | 38.92 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 60, 121, 241 | 136.97, 198.54, 321.47 | 75.83 | 75.75 | 0.08 | 1.52 | yes |
| cell_rise (0 to Z) | 316.2 | 60, 121, 241 | 222.00, 283.30, 405.52 | 161.45 | 161.54 | -0.09 | 3.23 | yes |
| cell_rise (0 to Z) | 1000.0 | 60, 121, 241 | 411.70, 472.93, 594.85 | 351.58 | 351.26 | 0.32 | 7.03 | yes |
| cell_rise (0 to Z) | 3162.3 | 60, 121, 241 | 820.12, 881.99, 1003.96 | 761.77 | 757.83 | 3.94 | 15.16 | yes |
| cell_rise (0 to Z) | 10000.0 | 60, 121, 241 | 1609.46, 1673.74, 1796.79 | 1556.20 | 1537.47 | 18.73 | 30.75 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | 32.58 | 32.52 | 0.03 | yes |
| cell_fall (1 to Z) | 20.8 | no | -2.41 | -2.73 | 0.16 | yes |
| cell_rise (0 to Z) | 65.8 | no | 58.18 | 57.34 | 0.29 | yes |
| cell_fall (1 to Z) | 65.8 | no | -27.80 | -27.96 | 0.08 | yes |
| cell_rise (0 to Z) | 208.1 | no | 122.25 | 118.65 | 0.59 | yes |
| cell_fall (1 to Z) | 208.1 | no | -110.60 | -110.05 | 0.10 | yes |
| cell_rise (0 to Z) | 658.1 | no | 264.65 | 256.40 | 0.62 | yes |
| cell_fall (1 to Z) | 658.1 | no | -371.49 | -373.48 | 0.11 | yes |
| cell_rise (0 to Z) | 2081.1 | no | 575.16 | 554.54 | 0.72 | yes |
| cell_fall (1 to Z) | 2081.1 | no | -1209.97 | -1208.14 | 0.03 | yes |
| cell_rise (0 to Z) | 6581.1 | no | 1202.87 | 1147.65 | 0.92 | yes |
| cell_fall (1 to Z) | 6581.1 | no | -3833.65 | -3833.84 | 0.00 | yes |
