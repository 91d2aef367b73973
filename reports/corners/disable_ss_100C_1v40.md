# Disable arcs at ss_100C_1v40, plain netlist

Written by `unfloat-audit report --corner ss_100C_1v40 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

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

L is 228.08 fF. The disable work ran 978 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-08 with the largest step tau/800 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 42.9 | 92.9 | 87.8 | 4L to 16L | 26.38, 26.39, 26.41 | 26.41 | 0.02 of 1.00 | 0.02 | yes | 79.5 to 79.8 |
| 31.6 | a_193_369# | 52.9 | 102.9 | 115.1 | 4L to 16L | 37.37, 37.37, 37.36 | 37.36 | 0.01 of 1.00 | 0.01 | yes | 92.6 |
| 100.0 | a_193_369# | 86.2 | 136.2 | 153.9 | 4L to 16L | 64.93, 64.96, 64.96 | 64.98 | 0.01 of 1.30 | 0.00 | yes | 131.2 to 131.4 |
| 316.2 | a_193_369# | 166.3 | 216.3 | 209.5 | 4L to 16L | 116.61, 116.67, 116.70 | 116.74 | 0.01 of 2.33 | 0.03 | yes | 229.3 to 229.7 |
| 1000.0 | a_193_369# | 328.9 | 378.9 | 296.7 | 4L to 16L | 203.72, 203.81, 203.86 | 203.91 | 0.01 of 4.08 | 0.05 | yes | 406.7 to 411.2 |
| 3162.3 | a_193_369# | 635.6 | 685.6 | 404.2 | 4L to 16L | 313.04, 312.65, 312.46 | 312.27 | 0.01 of 6.25 | 0.19 | yes | 786.4 to 797.8 |
| 10000.0 | a_193_369# | 1124.8 | 1174.8 | 398.2 | 4L to 16L | 318.61, 314.12, 311.91 | 309.67 | 0.04 of 6.19 | 2.21 | yes | 1509.6 to 1511.1 |

### three_state_disable cell_fall (1 to Z)

6 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 316.1 | 4L to 16L | 6.34, 6.62, 6.42 | 6.56 | 0.35 of 1.00 | 0.21 | the ladder at 912.31 fF does not converge (leave-out moves the constant 1.56 ps, over 1.00 ps); the ladder at 1824.62 fF does not converge (leave-out moves the constant 1.20 ps, over 1.00 ps); the ladder at 3649.25 fF does not converge (leave-out moves the constant 1.22 ps, over 1.00 ps) | 62.4 to 63.9 |
| 31.6 | TE_B | 23.7 | 73.7 | 284.9 | 4L to 16L | 0.06, 0.41, 0.25 | 0.43 | 0.33 of 1.00 | 0.15 | yes | 62.9 to 63.3 |
| 100.0 | TE_B | 75.0 | 125.0 | 261.5 | 4L to 16L | -25.28, -24.97, -24.87 | -24.71 | 0.06 of 1.00 | 0.10 | yes | 62.5 to 62.6 |
| 316.2 | TE_B | 237.2 | 287.2 | 192.4 | 4L to 16L | -100.30, -100.02, -100.08 | -99.94 | 0.20 of 2.00 | 0.06 | yes | 45.0 to 47.6 |
| 1000.0 | TE_B | 750.0 | 800.0 | -46.5 | 4L to 16L | -344.26, -345.10, -345.74 | -346.16 | 0.23 of 6.92 | 0.65 | yes | -53.4 to -53.2 |
| 3162.3 | TE_B | 2371.7 | 2421.7 | -818.5 | 4L to 16L | -1093.25, -1103.29, -1108.60 | -1113.62 | 0.29 of 22.27 | 5.31 | yes | -426.6 to -384.1 |
| 10000.0 | TE_B | 7500.0 | 7550.0 | -3271.5 | 4L to 16L | -3323.09, -3423.11, -3475.60 | -3525.61 | 2.49 of 70.51 | 52.50 | yes | -1532.1 to -1411.0 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 311.22, 311.14, 311.36 | 311.73, 311.60, 311.91 | 0.549 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -3475.60, -3475.74, -3475.51 | -3475.62, -3475.75, -3475.53 | 0.024 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 311.73, 311.60, 311.91 | 311.91, 311.84, 312.06 | 0.235 | no | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 311.91, 311.84, 312.06 | 311.96, 311.86, 312.14 | 0.081 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 26.38, 26.39, 26.39 | 26.18, 26.18, 26.19 | 0.206 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 6.34, 5.80, 7.90 | 6.06, 5.96, 6.41 | 1.497 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_1.ss_100C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 1.50 ps, over 0.2 ps (slew 10.0 ps, load 912.31 fF; 6.34, 5.80, 7.90 ps against 6.06, 5.96, 6.41 ps).

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.ebufn_1.ss_100C_1v40.plain: opening the tails 500 ps later moves the rise disable constants by 0.21 ps, over 0.2 ps (slew 10.0 ps, load 912.31 fF; 26.38, 26.39, 26.39 ps against 26.18, 26.18, 26.19 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 1070, 2140, 4280 | 316.15, 625.89, 1243.89 | 9.36 | 6.56 | n/a | 1.00 | no |
| cell_fall (1 to Z) | 31.6 | 1070, 2140, 4280 | 284.88, 571.05, 1141.81 | 1.85 | 0.43 | 1.42 | 1.00 | no |
| cell_fall (1 to Z) | 100.0 | 1070, 2140, 4280 | 261.49, 549.04, 1122.38 | -22.57 | -24.71 | 2.14 | 1.00 | no |
| cell_fall (1 to Z) | 316.2 | 1070, 2140, 4280 | 192.42, 492.58, 1087.43 | -96.82 | -99.94 | 3.12 | 2.00 | no |
| cell_fall (1 to Z) | 1000.0 | 1070, 2140, 4280 | -46.48, 262.87, 876.54 | -345.76 | -346.16 | 0.40 | 6.92 | yes |
| cell_fall (1 to Z) | 3162.3 | 1070, 2140, 4280 | -818.52, -498.78, 126.92 | -1110.69 | -1113.62 | 2.93 | 22.27 | yes |
| cell_fall (1 to Z) | 10000.0 | 1070, 2140, 4280 | -3271.46, -2930.67, -2291.09 | -3528.26 | -3525.61 | -2.65 | 70.51 | yes |
| cell_rise (0 to Z) | 10.0 | 351, 702, 1404 | 87.77, 149.57, 273.09 | 26.10 | 26.41 | -0.31 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 351, 702, 1404 | 115.09, 192.94, 348.54 | 37.45 | 37.36 | 0.10 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 351, 702, 1404 | 153.86, 242.93, 420.87 | 65.17 | 64.98 | 0.19 | 1.30 | yes |
| cell_rise (0 to Z) | 316.2 | 351, 702, 1404 | 209.51, 303.38, 490.42 | 117.04 | 116.74 | 0.30 | 2.33 | yes |
| cell_rise (0 to Z) | 1000.0 | 351, 702, 1404 | 296.70, 391.18, 579.53 | 203.45 | 203.91 | -0.46 | 4.08 | yes |
| cell_rise (0 to Z) | 3162.3 | 351, 702, 1404 | 404.19, 498.79, 686.51 | 312.57 | 312.27 | 0.31 | 6.25 | yes |
| cell_rise (0 to Z) | 10000.0 | 351, 702, 1404 | 398.22, 494.07, 681.91 | 310.08 | 309.67 | 0.42 | 6.19 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 31.6 ps give t_held 1.85 ps against the limit over the load 0.43 ps, 1.42 ps apart, over 1.00 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | 31.95 | 31.88 | 0.03 | yes |
| cell_fall (1 to Z) | 20.8 | no | 3.86 | n/a | n/a | the ladder at 912.31 fF does not converge (leave-out moves the constant 1.14 ps, over 1.00 ps) |
| cell_rise (0 to Z) | 65.8 | no | 52.75 | 51.17 | 0.60 | yes |
| cell_fall (1 to Z) | 65.8 | no | -11.83 | -12.14 | 0.16 | yes |
| cell_rise (0 to Z) | 208.1 | no | 94.28 | 90.86 | 0.73 | yes |
| cell_fall (1 to Z) | 208.1 | no | -62.70 | -62.33 | 0.12 | yes |
| cell_rise (0 to Z) | 658.1 | no | 167.86 | 160.32 | 0.90 | yes |
| cell_fall (1 to Z) | 658.1 | no | -221.76 | -223.05 | 0.12 | yes |
| cell_rise (0 to Z) | 2081.1 | no | 274.44 | 258.09 | 1.19 | yes |
| cell_fall (1 to Z) | 2081.1 | no | -731.51 | -729.89 | 0.04 | yes |
| cell_rise (0 to Z) | 6581.1 | no | 342.27 | 310.97 | 1.83 | yes |
| cell_fall (1 to Z) | 6581.1 | no | -2319.79 | -2319.61 | 0.00 | yes |

## sky130_fd_sc_hd__ebufn_2

L is 381.71 fF. The disable work ran 956 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 62.5 | 112.5 | 93.0 | 4L to 16L | 32.44, 32.14, 32.40 | 32.25 | 0.41 of 1.00 | 0.26 | yes | 103.8 to 104.0 |
| 31.6 | a_214_47# | 72.7 | 122.7 | 119.3 | 4L to 16L | 43.70, 43.61, 43.66 | 43.62 | 0.10 of 1.00 | 0.06 | yes | 117.1 to 117.3 |
| 100.0 | a_214_47# | 105.7 | 155.7 | 161.5 | 4L to 16L | 74.83, 74.84, 74.84 | 74.85 | 0.01 of 1.50 | 0.00 | yes | 154.6 to 154.9 |
| 316.2 | a_214_47# | 200.5 | 250.5 | 228.5 | 4L to 16L | 138.50, 138.55, 138.58 | 138.61 | 0.01 of 2.77 | 0.03 | yes | 257.2 to 258.0 |
| 1000.0 | a_214_47# | 398.2 | 448.2 | 343.3 | 4L to 16L | 253.25, 253.29, 253.33 | 253.36 | 0.02 of 5.07 | 0.04 | yes | 463.1 to 468.6 |
| 3162.3 | a_214_47# | 786.8 | 836.8 | 515.7 | 4L to 16L | 428.27, 427.46, 427.10 | 426.69 | 0.05 of 8.53 | 0.36 | yes | 919.1 to 938.0 |
| 10000.0 | a_214_47# | 1463.3 | 1513.3 | 643.7 | 4L to 16L | 573.16, 565.51, 562.20 | 558.38 | 0.51 of 11.17 | 3.31 | yes | 1793.0 to 1817.2 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 288.5 | 4L to 16L | 5.59, 5.57, 5.43 | 5.42 | 0.14 of 1.00 | 0.15 | yes | 72.5 to 73.5 |
| 31.6 | TE_B | 23.7 | 73.7 | 261.0 | 4L to 16L | -1.12, -1.28, -1.56 | -1.64 | 0.20 of 1.00 | 0.28 | yes | 77.2 |
| 100.0 | TE_B | 75.0 | 125.0 | 229.6 | 4L to 16L | -24.20, -24.19, -24.39 | -24.38 | 0.21 of 1.00 | 0.20 | yes | 79.2 |
| 316.2 | TE_B | 237.2 | 287.2 | 156.9 | 4L to 16L | -100.94, -101.04, -101.05 | -101.11 | 0.04 of 2.02 | 0.01 | yes | 48.2 to 51.6 |
| 1000.0 | TE_B | 750.0 | 800.0 | -85.5 | 4L to 16L | -346.76, -348.15, -348.89 | -349.58 | 0.05 of 6.99 | 0.74 | yes | -69.0 to -64.8 |
| 3162.3 | TE_B | 2371.7 | 2421.7 | -864.2 | 4L to 16L | -1095.85, -1107.93, -1114.11 | -1120.16 | 0.14 of 22.40 | 6.18 | yes | -415.7 |
| 10000.0 | TE_B | 7500.0 | 7550.0 | -3336.2 | 4L to 16L | -3311.90, -3427.07, -3487.91 | -3545.50 | 3.26 of 70.91 | 60.85 | yes | -1756.4 to -1634.3 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 562.20, 562.20, 562.34 | 562.31, 562.26, 562.36 | 0.113 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -3487.91, -3488.07, -3487.83 | -3487.91, -3488.07, -3487.83 | 0.008 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 32.44, 32.49, 32.31 | 32.35, 32.39, 32.25 | 0.091 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 5.59, 5.65, 5.43 | 6.13, 6.17, 6.12 | 0.693 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.ss_100C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 0.69 ps, over 0.2 ps (slew 10.0 ps, load 1526.84 fF; 5.59, 5.65, 5.43 ps against 6.13, 6.17, 6.12 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 494, 988, 1976 | 288.46, 570.89, 1134.42 | 8.70 | 5.42 | 3.29 | 1.00 | no |
| cell_fall (1 to Z) | 31.6 | 494, 988, 1976 | 261.00, 523.54, 1047.41 | 0.87 | -1.64 | 2.51 | 1.00 | no |
| cell_fall (1 to Z) | 100.0 | 494, 988, 1976 | 229.62, 486.01, 997.17 | -23.54 | -24.38 | 0.84 | 1.00 | yes |
| cell_fall (1 to Z) | 316.2 | 494, 988, 1976 | 156.93, 423.18, 950.49 | -98.94 | -101.11 | 2.16 | 2.02 | no |
| cell_fall (1 to Z) | 1000.0 | 494, 988, 1976 | -85.45, 188.15, 730.06 | -348.48 | -349.58 | 1.10 | 6.99 | yes |
| cell_fall (1 to Z) | 3162.3 | 494, 988, 1976 | -864.23, -580.36, -27.75 | -1117.83 | -1120.16 | 2.33 | 22.40 | yes |
| cell_fall (1 to Z) | 10000.0 | 494, 988, 1976 | -3336.25, -3029.42, -2462.49 | -3549.64 | -3545.50 | -4.15 | 70.91 | yes |
| cell_rise (0 to Z) | 10.0 | 170, 340, 680 | 93.05, 153.79, 275.14 | 32.59 | 32.25 | 0.34 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 170, 340, 680 | 119.28, 195.03, 346.26 | 44.07 | 43.62 | 0.45 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 170, 340, 680 | 161.46, 248.31, 421.70 | 75.23 | 74.85 | 0.38 | 1.50 | yes |
| cell_rise (0 to Z) | 316.2 | 170, 340, 680 | 228.48, 319.61, 501.09 | 138.93 | 138.61 | 0.33 | 2.77 | yes |
| cell_rise (0 to Z) | 1000.0 | 170, 340, 680 | 343.32, 434.84, 617.27 | 253.03 | 253.36 | -0.33 | 5.07 | yes |
| cell_rise (0 to Z) | 3162.3 | 170, 340, 680 | 515.72, 607.46, 789.27 | 427.31 | 426.69 | 0.61 | 8.53 | yes |
| cell_rise (0 to Z) | 10000.0 | 170, 340, 680 | 643.72, 736.95, 919.05 | 559.19 | 558.38 | 0.81 | 11.17 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 8.70 ps against the limit over the load 5.42 ps, 3.29 ps apart, over 1.00 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | 37.14 | 37.93 | 0.40 | yes |
| cell_fall (1 to Z) | 20.8 | no | 1.94 | 1.89 | 0.02 | yes |
| cell_rise (0 to Z) | 65.8 | no | 60.20 | 59.23 | 0.32 | yes |
| cell_fall (1 to Z) | 65.8 | no | -12.86 | -13.01 | 0.07 | yes |
| cell_rise (0 to Z) | 208.1 | no | 110.75 | 106.73 | 0.73 | yes |
| cell_fall (1 to Z) | 208.1 | no | -63.19 | -62.74 | 0.14 | yes |
| cell_rise (0 to Z) | 658.1 | no | 204.40 | 195.98 | 0.82 | yes |
| cell_fall (1 to Z) | 658.1 | no | -225.12 | -225.34 | 0.02 | yes |
| cell_rise (0 to Z) | 2081.1 | no | 358.98 | 340.02 | 1.06 | yes |
| cell_fall (1 to Z) | 2081.1 | no | -736.30 | -734.87 | 0.04 | yes |
| cell_rise (0 to Z) | 6581.1 | no | 532.15 | 492.53 | 1.49 | yes |
| cell_fall (1 to Z) | 6581.1 | no | -2333.52 | -2332.83 | 0.01 | yes |

## sky130_fd_sc_hd__ebufn_8

L is 1207.80 fF. The disable work ran 1088 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-08 with the largest step tau/800 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 109.1 | 159.1 | 104.5 | 4L to 16L | 47.55, 47.53, 47.40 | 47.38 | 0.12 of 1.00 | 0.13 | yes | 142.1 to 143.0 |
| 31.6 | a_301_47# | 119.4 | 169.4 | 130.2 | 4L to 16L | 58.09, 58.06, 57.92 | 57.91 | 0.13 of 1.16 | 0.14 | yes | 152.5 to 153.8 |
| 100.0 | a_301_47# | 151.7 | 201.7 | 173.6 | 4L to 16L | 90.12, 90.12, 89.99 | 89.99 | 0.12 of 1.80 | 0.13 | yes | 184.2 to 185.5 |
| 316.2 | a_301_47# | 255.5 | 305.5 | 254.3 | 4L to 16L | 166.89, 166.91, 166.86 | 166.87 | 0.05 of 3.34 | 0.04 | yes | 295.5 to 295.9 |
| 1000.0 | a_301_47# | 491.0 | 541.0 | 394.5 | 4L to 16L | 307.10, 306.96, 306.93 | 306.86 | 0.03 of 6.14 | 0.04 | yes | 559.5 to 564.4 |
| 3162.3 | a_301_47# | 945.0 | 995.0 | 607.6 | 4L to 16L | 525.32, 523.31, 522.33 | 521.33 | 0.04 of 10.43 | 0.97 | yes | 1149.8 to 1150.2 |
| 10000.0 | a_301_47# | 1714.5 | 1764.5 | 755.0 | 4L to 16L | 703.95, 689.12, 681.33 | 673.91 | 0.38 of 13.48 | 7.79 | yes | 2298.8 to 2299.5 |

### three_state_disable cell_fall (1 to Z)

6 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 278.3 | 4L to 256L | 5.97, 5.55, 3.36, -6.06, -35.29, -105.81, -256.24 | -142.32 | 69.70 of 2.85 | 150.43 | leaving a load out moves the limit 69.70 ps, over 2.85 ps; the last doubling of the load moves the constant 150.43 ps, over 2.85 ps; not converged by 256L (309196.8 fF) | 92.1 to 92.5 |
| 31.6 | TE_B | 23.7 | 73.7 | 252.5 | 4L to 16L | -1.69, -1.79, -2.65 | -2.70 | 0.82 of 1.00 | 0.87 | yes | 97.5 to 100.2 |
| 100.0 | TE_B | 75.0 | 125.0 | 218.3 | 4L to 16L | -25.99, -26.13, -26.66 | -26.73 | 0.47 of 1.00 | 0.53 | yes | 90.3 to 96.8 |
| 316.2 | TE_B | 237.2 | 287.2 | 139.3 | 4L to 16L | -100.79, -100.78, -100.42 | -100.42 | 0.35 of 2.01 | 0.36 | yes | 41.0 to 54.1 |
| 1000.0 | TE_B | 750.0 | 800.0 | -105.5 | 4L to 16L | -346.45, -348.23, -349.06 | -349.95 | 0.06 of 7.00 | 0.83 | yes | -110.6 to -89.5 |
| 3162.3 | TE_B | 2371.7 | 2421.7 | -886.3 | 4L to 16L | -1089.29, -1104.50, -1112.24 | -1119.85 | 0.14 of 22.40 | 7.75 | yes | -575.6 to -527.3 |
| 10000.0 | TE_B | 7500.0 | 7550.0 | -3361.8 | 4L to 32L | -3254.33, -3395.72, -3471.55, -3510.81 | -3550.89 | 8.64 of 71.02 | 39.26 | yes | -2195.7 to -1910.7 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 680.91, 680.88, 680.85 | 681.10, 681.04, 681.09 | 0.237 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -3471.55, -3471.75, -3471.43 | -3471.54, -3471.75, -3471.40 | 0.027 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 681.10, 681.04, 681.09 | 681.33, 681.25, 681.40 | 0.307 | no | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 681.33, 681.25, 681.40 | 681.39, 681.31, 681.48 | 0.081 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 32L | -3510.81, -3510.99, -3510.70 | -3510.81, -3511.02, -3510.69 | 0.025 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 47.55, 47.46, 47.59 | 47.40, 47.31, 47.43 | 0.159 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 5.97, 6.18, 5.72 | 6.07, 6.12, 6.03 | 0.308 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_8.ss_100C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 0.31 ps, over 0.2 ps (slew 10.0 ps, load 4831.20 fF; 5.97, 6.18, 5.72 ps against 6.07, 6.12, 6.03 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 114, 228, 456 | 278.34, 550.56, 1093.89 | 8.31 | -142.32 | n/a | 2.85 | no |
| cell_fall (1 to Z) | 31.6 | 114, 228, 456 | 252.47, 506.42, 1013.33 | 0.50 | -2.70 | 3.20 | 1.00 | no |
| cell_fall (1 to Z) | 100.0 | 114, 228, 456 | 218.28, 463.36, 952.06 | -23.88 | -26.73 | 2.85 | 1.00 | no |
| cell_fall (1 to Z) | 316.2 | 114, 228, 456 | 139.29, 388.20, 881.15 | -99.91 | -100.42 | 0.51 | 2.01 | yes |
| cell_fall (1 to Z) | 1000.0 | 114, 228, 456 | -105.46, 148.85, 651.96 | -348.74 | -349.95 | 1.20 | 7.00 | yes |
| cell_fall (1 to Z) | 3162.3 | 114, 228, 456 | -886.27, -622.15, -110.16 | -1117.86 | -1119.85 | 1.99 | 22.40 | yes |
| cell_fall (1 to Z) | 10000.0 | 114, 228, 456 | -3361.84, -3073.34, -2546.94 | -3549.13 | -3550.89 | 1.76 | 71.02 | yes |
| cell_rise (0 to Z) | 10.0 | 41, 83, 166 | 104.54, 162.55, 278.18 | 47.29 | 47.38 | -0.09 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 41, 83, 166 | 130.16, 203.18, 348.67 | 58.25 | 57.91 | 0.34 | 1.16 | yes |
| cell_rise (0 to Z) | 100.0 | 41, 83, 166 | 173.64, 258.09, 426.28 | 90.62 | 89.99 | 0.63 | 1.80 | yes |
| cell_rise (0 to Z) | 316.2 | 41, 83, 166 | 254.26, 343.00, 519.82 | 166.86 | 166.87 | -0.02 | 3.34 | yes |
| cell_rise (0 to Z) | 1000.0 | 41, 83, 166 | 394.45, 483.70, 661.43 | 306.73 | 306.86 | -0.13 | 6.14 | yes |
| cell_rise (0 to Z) | 3162.3 | 41, 83, 166 | 607.58, 697.21, 874.50 | 521.89 | 521.33 | 0.56 | 10.43 | yes |
| cell_rise (0 to Z) | 10000.0 | 41, 83, 166 | 755.01, 846.48, 1024.26 | 673.88 | 673.91 | -0.03 | 13.48 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 31.6 ps give t_held 0.50 ps against the limit over the load -2.70 ps, 3.20 ps apart, over 1.00 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | 52.66 | 52.65 | 0.00 | yes |
| cell_fall (1 to Z) | 20.8 | no | -137.55 | n/a | n/a | leaving a load out moves the limit 68.68 ps, over 2.75 ps; the last doubling of the load moves the constant 148.82 ps, over 2.75 ps; not converged by 256L (309196.8 fF) |
| cell_rise (0 to Z) | 65.8 | no | 74.26 | 73.95 | 0.08 | yes |
| cell_fall (1 to Z) | 65.8 | no | -14.69 | -14.71 | 0.01 | yes |
| cell_rise (0 to Z) | 208.1 | no | 132.97 | 128.43 | 0.68 | yes |
| cell_fall (1 to Z) | 208.1 | no | -62.71 | -63.57 | 0.28 | yes |
| cell_rise (0 to Z) | 658.1 | no | 246.98 | 236.87 | 0.82 | yes |
| cell_fall (1 to Z) | 658.1 | no | -225.64 | -225.18 | 0.04 | yes |
| cell_rise (0 to Z) | 2081.1 | no | 437.25 | 414.09 | 1.06 | yes |
| cell_fall (1 to Z) | 2081.1 | no | -736.26 | -734.90 | 0.04 | yes |
| cell_rise (0 to Z) | 6581.1 | no | 650.01 | 597.62 | 1.61 | yes |
| cell_fall (1 to Z) | 6581.1 | no | -2332.52 | -2335.37 | 0.02 | yes |

## sky130_fd_sc_hd__einvp_1

L is 228.51 fF. The disable work ran 1022 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-08 with the largest step tau/800 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 89.1 | 4L to 16L | 0.60, 0.59, 0.60 | 0.59 | 0.00 of 1.00 | 0.00 | yes | 31.3 to 31.6 |
| 31.6 | TE | 23.7 | 73.7 | 78.8 | 4L to 16L | -5.80, -5.81, -5.81 | -5.82 | 0.00 of 1.00 | 0.00 | yes | 34.8 |
| 100.0 | TE | 75.0 | 125.0 | 56.6 | 4L to 16L | -25.54, -25.58, -25.60 | -25.62 | 0.00 of 1.00 | 0.02 | yes | 21.3 to 22.6 |
| 316.2 | TE | 237.2 | 287.2 | -6.3 | 4L to 16L | -89.13, -89.44, -89.59 | -89.75 | 0.00 of 1.79 | 0.16 | yes | -17.9 to -17.8 |
| 1000.0 | TE | 750.0 | 800.0 | -205.6 | 4L to 16L | -284.22, -286.98, -288.37 | -289.75 | 0.02 of 5.80 | 1.40 | yes | -126.5 |
| 3162.3 | TE | 2371.7 | 2421.7 | -849.1 | 4L to 16L | -867.42, -893.60, -907.31 | -920.40 | 0.63 of 18.41 | 13.71 | yes | -529.7 to -509.0 |
| 10000.0 | TE | 7500.0 | 7550.0 | -2891.2 | 4L to 64L | -2441.63, -2658.64, -2782.85, -2849.53, -2884.12 | -2918.84 | 0.57 of 58.38 | 34.59 | yes | -1685.6 to -1650.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 155.7 | 205.7 | 335.1 | 4L to 16L | 74.13, 74.15, 74.15 | 74.16 | 0.01 of 1.48 | 0.00 | yes | 245.7 to 246.6 |
| 31.6 | a_27_47# | 164.8 | 214.8 | 380.4 | 4L to 16L | 84.28, 84.29, 84.34 | 84.35 | 0.04 of 1.69 | 0.05 | yes | 255.1 to 255.6 |
| 100.0 | a_27_47# | 200.8 | 250.8 | 433.8 | 4L to 16L | 120.82, 120.85, 120.90 | 120.91 | 0.04 of 2.42 | 0.05 | yes | 292.6 |
| 316.2 | a_27_47# | 321.1 | 371.1 | 543.8 | 4L to 16L | 227.76, 227.79, 227.84 | 227.86 | 0.03 of 4.56 | 0.05 | yes | 412.3 to 413.0 |
| 1000.0 | a_27_47# | 665.2 | 715.2 | 779.5 | 4L to 16L | 467.40, 467.33, 467.39 | 467.36 | 0.09 of 9.35 | 0.06 | yes | 737.7 to 739.7 |
| 3162.3 | a_27_47# | 1424.5 | 1474.5 | 1275.1 | 4L to 16L | 966.00, 965.29, 964.96 | 964.60 | 0.02 of 19.29 | 0.34 | yes | 1379.4 to 1410.8 |
| 10000.0 | a_27_47# | 3064.8 | 3114.8 | 2284.8 | 4L to 16L | 1983.31, 1978.87, 1976.61 | 1974.38 | 0.04 of 39.49 | 2.26 | yes | 2722.3 to 2776.1 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -2782.85, -2783.03, -2782.72 | -2782.85, -2783.03, -2782.73 | 0.017 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 1975.93, 1976.27, 1974.90 | 1976.32, 1976.67, 1975.27 | 0.403 | no | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 1976.32, 1976.67, 1975.27 | 1976.61, 1976.96, 1975.58 | 0.308 | no | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 1976.61, 1976.96, 1975.58 | 1976.64, 1976.99, 1975.59 | 0.034 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 64L | -2884.12, -2884.29, -2884.01 | -2884.11, -2884.30, -2883.97 | 0.041 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 0.60, 0.61, 0.59 | 0.61, 0.62, 0.60 | 0.014 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 74.13, 74.20, 74.03 | 73.78, 73.81, 73.74 | 0.384 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_1.ss_100C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 0.38 ps, over 0.2 ps (slew 10.0 ps, load 914.06 fF; 74.13, 74.20, 74.03 ps against 73.78, 73.81, 73.74 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 1070, 2140, 4280 | 335.09, 597.22, 1119.92 | 76.09 | 74.16 | 1.92 | 1.48 | no |
| cell_fall (1 to Z) | 31.6 | 1070, 2140, 4280 | 380.45, 677.32, 1269.44 | 86.80 | 84.35 | 2.45 | 1.69 | no |
| cell_fall (1 to Z) | 100.0 | 1070, 2140, 4280 | 433.81, 747.33, 1372.92 | 123.21 | 120.91 | 2.30 | 2.42 | yes |
| cell_fall (1 to Z) | 316.2 | 1070, 2140, 4280 | 543.81, 861.32, 1494.85 | 229.30 | 227.86 | 1.44 | 4.56 | yes |
| cell_fall (1 to Z) | 1000.0 | 1070, 2140, 4280 | 779.55, 1097.36, 1729.56 | 468.60 | 467.36 | 1.24 | 9.35 | yes |
| cell_fall (1 to Z) | 3162.3 | 1070, 2140, 4280 | 1275.06, 1592.36, 2224.53 | 962.60 | 964.60 | -2.01 | 19.29 | yes |
| cell_fall (1 to Z) | 10000.0 | 1070, 2140, 4280 | 2284.78, 2602.71, 3234.32 | 1975.34 | 1974.38 | 0.96 | 39.49 | yes |
| cell_rise (0 to Z) | 10.0 | 351, 702, 1404 | 89.08, 177.66, 354.68 | 0.77 | 0.59 | 0.17 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 351, 702, 1404 | 78.77, 163.71, 333.32 | -5.65 | -5.82 | 0.17 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 351, 702, 1404 | 56.64, 140.82, 308.12 | -25.40 | -25.62 | 0.22 | 1.00 | yes |
| cell_rise (0 to Z) | 316.2 | 351, 702, 1404 | -6.26, 80.34, 251.93 | -89.61 | -89.75 | 0.13 | 1.79 | yes |
| cell_rise (0 to Z) | 1000.0 | 351, 702, 1404 | -205.60, -111.83, 70.69 | -289.35 | -289.75 | 0.41 | 5.80 | yes |
| cell_rise (0 to Z) | 3162.3 | 351, 702, 1404 | -849.05, -745.58, -554.37 | -921.05 | -920.40 | -0.66 | 18.41 | yes |
| cell_rise (0 to Z) | 10000.0 | 351, 702, 1404 | -2891.23, -2764.46, -2560.62 | -2918.59 | -2918.84 | 0.25 | 58.38 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 76.09 ps against the limit over the load 74.16 ps, 1.92 ps apart, over 1.48 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | -2.63 | -2.61 | 0.01 | yes |
| cell_fall (1 to Z) | 20.8 | no | 79.05 | 79.25 | 0.05 | yes |
| cell_rise (0 to Z) | 65.8 | no | -15.66 | -15.72 | 0.03 | yes |
| cell_fall (1 to Z) | 65.8 | no | 102.40 | 102.63 | 0.04 | yes |
| cell_rise (0 to Z) | 208.1 | no | -57.74 | -57.68 | 0.02 | yes |
| cell_fall (1 to Z) | 208.1 | no | 177.37 | 174.38 | 0.34 | yes |
| cell_rise (0 to Z) | 658.1 | no | -190.00 | -189.75 | 0.03 | yes |
| cell_fall (1 to Z) | 658.1 | no | 358.83 | 347.61 | 0.63 | yes |
| cell_rise (0 to Z) | 2081.1 | no | -605.22 | -605.07 | 0.00 | yes |
| cell_fall (1 to Z) | 2081.1 | no | 741.97 | 715.98 | 0.70 | yes |
| cell_rise (0 to Z) | 6581.1 | no | -1920.28 | -1919.62 | 0.01 | yes |
| cell_fall (1 to Z) | 6581.1 | no | 1522.47 | 1469.49 | 0.70 | yes |

## sky130_fd_sc_hd__einvp_8

L is 1347.32 fF. The disable work ran 1077 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-08 with the largest step tau/800 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

6 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 90.8 | 4L to 256L | 0.59, 0.62, -1.10, -11.04, -44.03, -123.30, -291.49 | -163.81 | 78.09 of 3.28 | 168.19 | leaving a load out moves the limit 78.09 ps, over 3.28 ps; the last doubling of the load moves the constant 168.19 ps, over 3.28 ps; not converged by 256L (344913.9 fF) | 41.8 to 41.9 |
| 31.6 | TE | 23.7 | 73.7 | 80.7 | 4L to 16L | -5.81, -5.86, -6.41 | -6.44 | 0.53 of 1.00 | 0.55 | yes | 45.4 to 45.5 |
| 100.0 | TE | 75.0 | 125.0 | 58.6 | 4L to 16L | -25.55, -25.59, -25.69 | -25.71 | 0.07 of 1.00 | 0.09 | yes | 30.7 |
| 316.2 | TE | 237.2 | 287.2 | -6.7 | 4L to 16L | -88.99, -89.37, -89.50 | -89.69 | 0.06 of 1.79 | 0.13 | yes | -10.1 to -8.9 |
| 1000.0 | TE | 750.0 | 800.0 | -209.4 | 4L to 16L | -282.26, -285.96, -287.85 | -289.70 | 0.03 of 5.79 | 1.88 | yes | -98.8 to -96.4 |
| 3162.3 | TE | 2371.7 | 2421.7 | -854.5 | 4L to 16L | -849.65, -884.05, -902.34 | -919.54 | 1.10 of 18.39 | 18.30 | yes | -430.0 to -423.6 |
| 10000.0 | TE | 7500.0 | 7550.0 | -2898.7 | 4L to 64L | -2308.03, -2576.70, -2737.13, -2825.29, -2871.61 | -2917.83 | 1.26 of 58.36 | 46.32 | yes | -1479.3 to -1469.0 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 290.1 | 340.1 | 310.9 | 4L to 16L | 110.56, 110.66, 110.91 | 110.96 | 0.19 of 2.22 | 0.24 | yes | 266.6 to 266.9 |
| 31.6 | a_27_47# | 301.4 | 351.4 | 354.1 | 4L to 16L | 122.09, 122.21, 122.47 | 122.53 | 0.19 of 2.45 | 0.26 | yes | 276.4 to 276.5 |
| 100.0 | a_27_47# | 337.1 | 387.1 | 405.9 | 4L to 16L | 158.63, 158.75, 158.99 | 159.05 | 0.19 of 3.18 | 0.25 | yes | 309.1 to 309.3 |
| 316.2 | a_27_47# | 454.3 | 504.3 | 522.2 | 4L to 16L | 269.84, 269.93, 270.16 | 270.21 | 0.19 of 5.40 | 0.24 | yes | 413.4 to 415.7 |
| 1000.0 | a_27_47# | 828.3 | 878.3 | 799.8 | 4L to 16L | 548.64, 548.50, 548.65 | 548.58 | 0.23 of 10.97 | 0.16 | yes | 690.3 to 695.1 |
| 3162.3 | a_27_47# | 1734.9 | 1784.9 | 1377.4 | 4L to 16L | 1128.45, 1126.73, 1125.98 | 1125.12 | 0.11 of 22.50 | 0.75 | yes | 1219.2 to 1243.2 |
| 10000.0 | a_27_47# | 3664.5 | 3714.5 | 2521.2 | 4L to 16L | 2291.94, 2282.06, 2277.01 | 2272.07 | 0.11 of 45.44 | 5.05 | yes | 2125.2 to 2160.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -2737.13, -2737.33, -2737.03 | -2737.10, -2737.31, -2736.95 | 0.077 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 2276.40, 2276.03, 2276.35 | 2276.78, 2276.40, 2276.75 | 0.398 | no | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 2276.78, 2276.40, 2276.75 | 2277.01, 2276.63, 2276.99 | 0.243 | no | no |
| cell_fall (1 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 2277.01, 2276.63, 2276.99 | 2277.05, 2276.67, 2277.00 | 0.044 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 64L | -2871.61, -2871.80, -2871.48 | -2871.61, -2871.82, -2871.48 | 0.012 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 0.59, 0.61, 0.59 | 0.58, 0.58, 0.62 | 0.025 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 110.56, 110.27, 110.64 | 110.18, 109.87, 110.30 | 0.400 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.einvp_8.ss_100C_1v40.plain: opening the tails 500 ps later moves the fall disable constants by 0.40 ps, over 0.2 ps (slew 10.0 ps, load 5389.28 fF; 110.56, 110.27, 110.64 ps against 110.18, 109.87, 110.30 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 114, 228, 456 | 310.95, 515.41, 921.65 | 111.84 | 110.96 | 0.88 | 2.22 | yes |
| cell_fall (1 to Z) | 31.6 | 114, 228, 456 | 354.13, 589.91, 1058.56 | 124.16 | 122.53 | 1.62 | 2.45 | yes |
| cell_fall (1 to Z) | 100.0 | 114, 228, 456 | 405.94, 656.89, 1156.14 | 160.30 | 159.05 | 1.25 | 3.18 | yes |
| cell_fall (1 to Z) | 316.2 | 114, 228, 456 | 522.25, 779.21, 1290.32 | 270.93 | 270.21 | 0.73 | 5.40 | yes |
| cell_fall (1 to Z) | 1000.0 | 114, 228, 456 | 799.76, 1058.05, 1571.70 | 547.35 | 548.58 | -1.23 | 10.97 | yes |
| cell_fall (1 to Z) | 3162.3 | 114, 228, 456 | 1377.35, 1635.58, 2149.40 | 1124.41 | 1125.12 | -0.70 | 22.50 | yes |
| cell_fall (1 to Z) | 10000.0 | 114, 228, 456 | 2521.23, 2781.41, 3295.45 | 2273.70 | 2272.07 | 1.63 | 45.44 | yes |
| cell_rise (0 to Z) | 10.0 | 41, 83, 166 | 90.83, 181.08, 361.46 | 0.80 | -163.81 | n/a | 3.28 | no |
| cell_rise (0 to Z) | 31.6 | 41, 83, 166 | 80.73, 167.56, 340.98 | -5.60 | -6.44 | 0.83 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 41, 83, 166 | 58.59, 144.68, 315.85 | -25.47 | -25.71 | 0.24 | 1.00 | yes |
| cell_rise (0 to Z) | 316.2 | 41, 83, 166 | -6.67, 79.60, 250.46 | -89.55 | -89.69 | 0.15 | 1.79 | yes |
| cell_rise (0 to Z) | 1000.0 | 41, 83, 166 | -209.36, -118.93, 56.62 | -289.19 | -289.70 | 0.51 | 5.79 | yes |
| cell_rise (0 to Z) | 3162.3 | 41, 83, 166 | -854.52, -755.16, -573.12 | -920.51 | -919.54 | -0.97 | 18.39 | yes |
| cell_rise (0 to Z) | 10000.0 | 41, 83, 166 | -2898.71, -2775.11, -2580.66 | -2916.80 | -2917.83 | 1.04 | 58.36 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | -3.66 | n/a | n/a | yes |
| cell_fall (1 to Z) | 20.8 | no | 116.72 | 116.75 | 0.00 | yes |
| cell_rise (0 to Z) | 65.8 | no | -15.84 | -16.07 | 0.12 | yes |
| cell_fall (1 to Z) | 65.8 | no | 140.83 | 140.79 | 0.01 | yes |
| cell_rise (0 to Z) | 208.1 | no | -57.70 | -57.70 | 0.00 | yes |
| cell_fall (1 to Z) | 208.1 | no | 215.71 | 214.63 | 0.10 | yes |
| cell_rise (0 to Z) | 658.1 | no | -190.00 | -189.70 | 0.03 | yes |
| cell_fall (1 to Z) | 658.1 | no | 422.38 | 409.39 | 0.62 | yes |
| cell_rise (0 to Z) | 2081.1 | no | -604.96 | -604.62 | 0.01 | yes |
| cell_fall (1 to Z) | 2081.1 | no | 867.34 | 836.85 | 0.70 | yes |
| cell_rise (0 to Z) | 6581.1 | no | -1920.11 | -1918.69 | 0.01 | yes |
| cell_fall (1 to Z) | 6581.1 | no | 1764.60 | 1698.59 | 0.75 | yes |

## sky130_fd_sc_hd__einvn_4

L is 755.96 fF. The disable work ran 978 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-08 with the largest step tau/800 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 65.4 | 115.4 | 88.4 | 4L to 16L | 32.45, 32.45, 32.44 | 32.44 | 0.01 of 1.00 | 0.01 | yes | 110.4 |
| 31.6 | a_27_47# | 75.4 | 125.4 | 115.7 | 4L to 16L | 43.28, 43.28, 43.25 | 43.25 | 0.03 of 1.00 | 0.03 | yes | 121.2 to 121.3 |
| 100.0 | a_27_47# | 107.9 | 157.9 | 157.8 | 4L to 16L | 73.53, 73.55, 73.54 | 73.55 | 0.03 of 1.47 | 0.01 | yes | 157.8 to 158.3 |
| 316.2 | a_27_47# | 199.7 | 249.7 | 221.6 | 4L to 16L | 133.61, 133.67, 133.71 | 133.73 | 0.01 of 2.67 | 0.04 | yes | 265.0 to 265.9 |
| 1000.0 | a_27_47# | 383.4 | 433.4 | 322.1 | 4L to 16L | 233.99, 233.99, 233.99 | 233.99 | 0.00 of 4.68 | 0.00 | yes | 495.3 to 499.6 |
| 3162.3 | a_27_47# | 719.5 | 769.5 | 441.3 | 4L to 16L | 356.39, 355.29, 354.77 | 354.22 | 0.02 of 7.08 | 0.53 | yes | 999.7 to 1024.7 |
| 10000.0 | a_27_47# | 1213.5 | 1263.5 | 380.4 | 4L to 16L | 315.41, 306.57, 302.07 | 297.65 | 0.08 of 5.95 | 4.50 | yes | 2039.8 to 2051.7 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 278.1 | 4L to 16L | 5.97, 5.92, 5.35 | 5.32 | 0.55 of 1.00 | 0.57 | yes | 73.1 |
| 31.6 | TE_B | 23.7 | 73.7 | 250.3 | 4L to 16L | -1.36, -1.36, -1.57 | -1.57 | 0.22 of 1.00 | 0.22 | yes | 83.4 to 83.7 |
| 100.0 | TE_B | 75.0 | 125.0 | 217.2 | 4L to 16L | -25.67, -25.67, -25.83 | -25.83 | 0.16 of 1.00 | 0.16 | yes | 95.7 to 95.8 |
| 316.2 | TE_B | 237.2 | 287.2 | 143.1 | 4L to 16L | -100.99, -100.98, -100.63 | -100.62 | 0.34 of 2.01 | 0.35 | yes | 53.0 to 53.2 |
| 1000.0 | TE_B | 750.0 | 800.0 | -100.0 | 4L to 16L | -347.04, -348.44, -349.06 | -349.76 | 0.07 of 7.00 | 0.63 | yes | -73.8 to -69.6 |
| 3162.3 | TE_B | 2371.7 | 2421.7 | -879.7 | 4L to 16L | -1095.46, -1107.67, -1113.90 | -1120.01 | 0.13 of 22.40 | 6.23 | yes | -423.7 to -416.4 |
| 10000.0 | TE_B | 7500.0 | 7550.0 | -3354.1 | 4L to 16L | -3309.65, -3425.83, -3487.25 | -3545.34 | 3.34 of 70.91 | 61.43 | yes | -1623.3 to -1597.0 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | 301.52, 301.46, 301.55 | 301.83, 301.72, 301.96 | 0.413 | no | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 10000.0 | 16L | -3487.25, -3487.44, -3487.14 | -3487.26, -3487.46, -3487.13 | 0.018 | yes | no |
| cell_rise (0 to Z) | 1e-07 | tau/400 | 10000.0 | 16L | 301.83, 301.72, 301.96 | 302.07, 302.00, 302.19 | 0.287 | no | no |
| cell_rise (0 to Z) | 1e-08 | tau/800 | 10000.0 | 16L | 302.07, 302.00, 302.19 | 302.14, 302.06, 302.28 | 0.096 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 32.45, 32.46, 32.44 | 32.20, 32.21, 32.19 | 0.248 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 5.97, 6.01, 5.91 | 6.02, 6.07, 5.98 | 0.069 | yes |

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvn_4.ss_100C_1v40.plain: opening the tails 500 ps later moves the rise disable constants by 0.25 ps, over 0.2 ps (slew 10.0 ps, load 3023.85 fF; 32.45, 32.46, 32.44 ps against 32.20, 32.21, 32.19 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 234, 468, 936 | 278.15, 550.47, 1094.06 | 7.93 | 5.32 | 2.61 | 1.00 | no |
| cell_fall (1 to Z) | 31.6 | 234, 468, 936 | 250.32, 502.24, 1004.99 | 0.59 | -1.57 | 2.17 | 1.00 | no |
| cell_fall (1 to Z) | 100.0 | 234, 468, 936 | 217.16, 461.21, 947.76 | -23.79 | -25.83 | 2.04 | 1.00 | no |
| cell_fall (1 to Z) | 316.2 | 234, 468, 936 | 143.13, 395.85, 896.27 | -99.57 | -100.62 | 1.06 | 2.01 | yes |
| cell_fall (1 to Z) | 1000.0 | 234, 468, 936 | -99.99, 159.60, 673.31 | -348.65 | -349.76 | 1.11 | 7.00 | yes |
| cell_fall (1 to Z) | 3162.3 | 234, 468, 936 | -879.74, -609.76, -85.72 | -1117.89 | -1120.01 | 2.12 | 22.40 | yes |
| cell_fall (1 to Z) | 10000.0 | 234, 468, 936 | -3354.12, -3060.14, -2521.48 | -3549.47 | -3545.34 | -4.13 | 70.91 | yes |
| cell_rise (0 to Z) | 10.0 | 83, 167, 334 | 88.44, 145.06, 258.13 | 32.18 | 32.44 | -0.26 | 1.00 | yes |
| cell_rise (0 to Z) | 31.6 | 83, 167, 334 | 115.68, 188.48, 333.77 | 43.53 | 43.25 | 0.28 | 1.00 | yes |
| cell_rise (0 to Z) | 100.0 | 83, 167, 334 | 157.78, 242.49, 411.58 | 73.75 | 73.55 | 0.19 | 1.47 | yes |
| cell_rise (0 to Z) | 316.2 | 83, 167, 334 | 221.61, 310.94, 488.80 | 133.90 | 133.73 | 0.17 | 2.67 | yes |
| cell_rise (0 to Z) | 1000.0 | 83, 167, 334 | 322.14, 411.95, 590.93 | 233.63 | 233.99 | -0.36 | 4.68 | yes |
| cell_rise (0 to Z) | 3162.3 | 83, 167, 334 | 441.27, 531.38, 709.85 | 354.68 | 354.22 | 0.46 | 7.08 | yes |
| cell_rise (0 to Z) | 10000.0 | 83, 167, 334 | 380.38, 472.10, 650.92 | 297.90 | 297.65 | 0.25 | 5.95 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 7.93 ps against the limit over the load 5.32 ps, 2.61 ps apart, over 1.00 ps.

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 20.8 | no | 37.91 | 37.84 | 0.03 | yes |
| cell_fall (1 to Z) | 20.8 | no | 2.14 | 1.87 | 0.13 | yes |
| cell_rise (0 to Z) | 65.8 | no | 59.34 | 58.40 | 0.32 | yes |
| cell_fall (1 to Z) | 65.8 | no | -13.72 | -13.70 | 0.01 | yes |
| cell_rise (0 to Z) | 208.1 | no | 107.80 | 103.64 | 0.77 | yes |
| cell_fall (1 to Z) | 208.1 | no | -62.86 | -63.23 | 0.12 | yes |
| cell_rise (0 to Z) | 658.1 | no | 192.57 | 183.86 | 0.90 | yes |
| cell_fall (1 to Z) | 658.1 | no | -225.47 | -225.19 | 0.02 | yes |
| cell_rise (0 to Z) | 2081.1 | no | 313.97 | 294.10 | 1.27 | yes |
| cell_fall (1 to Z) | 2081.1 | no | -736.20 | -734.89 | 0.04 | yes |
| cell_rise (0 to Z) | 6581.1 | no | 367.65 | 325.93 | 2.27 | yes |
| cell_fall (1 to Z) | 6581.1 | no | -2333.45 | -2332.68 | 0.01 | yes |
