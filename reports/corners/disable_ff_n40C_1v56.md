# Disable arcs at ff_n40C_1v56, plain netlist

Written by `unfloat-audit report --corner ff_n40C_1v56 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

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

L is 67.19 fF. The disable work ran 1228 transients, held runs and checks included.
The written tables hold 9 slews, the kit's 7 and 2 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 19.8 | 69.8 | 52.9 | 4L to 16L | 13.26, 13.26, 13.26 | 13.26 | 0.00 of 1.00 | 0.00 | yes | 30.0 |
| 23.1 | a_193_369# | 25.1 | 75.1 | 57.5 | 4L to 16L | 18.25, 18.26, 18.27 | 18.27 | 0.00 of 1.00 | 0.01 | yes | 35.3 to 35.4 |
| 53.1 | a_193_369# | 36.8 | 86.8 | 64.3 | 4L to 16L | 25.59, 25.63, 25.65 | 25.67 | 0.01 of 1.00 | 0.02 | yes | 46.8 to 47.0 |
| 122.5 | a_193_369# | 54.5 | 104.5 | 73.7 | 4L to 16L | 35.37, 35.44, 35.48 | 35.51 | 0.01 of 1.00 | 0.04 | yes | 60.0 to 61.0 |
| 282.3 | a_193_369# | 81.2 | 131.2 | 84.2 | 4L to 16L | 46.23, 46.34, 46.41 | 46.46 | 0.01 of 1.00 | 0.07 | yes | 78.5 to 79.3 |
| 650.7 | a_193_369# | 118.0 | 168.0 | 88.5 | 4L to 16L | 50.88, 50.92, 50.97 | 50.99 | 0.03 of 1.02 | 0.05 | yes | 98.1 to 100.9 |
| 1500.0 | a_193_369# | 157.9 | 207.9 | 61.1 | 4L to 16L | 25.08, 24.50, 24.30 | 24.01 | 0.08 of 1.00 | 0.20 | yes | 102.4 to 106.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 193.3 | 4L to 16L | 1.79, 1.75, 1.80 | 1.78 | 0.07 of 1.00 | 0.05 | yes | 23.0 to 23.2 |
| 23.1 | TE_B | 17.3 | 67.3 | 179.5 | 4L to 16L | -3.39, -3.43, -3.38 | -3.40 | 0.07 of 1.00 | 0.05 | yes | 19.5 |
| 53.1 | TE_B | 39.8 | 89.8 | 163.4 | 4L to 16L | -15.36, -15.42, -15.39 | -15.42 | 0.07 of 1.00 | 0.03 | yes | 19.9 to 20.0 |
| 122.5 | TE_B | 91.9 | 141.9 | 134.1 | 4L to 16L | -42.57, -42.68, -42.68 | -42.74 | 0.06 of 1.00 | 0.00 | yes | 10.6 |
| 282.3 | TE_B | 211.7 | 261.7 | 68.9 | 4L to 16L | -104.20, -104.66, -104.84 | -105.07 | 0.05 of 2.10 | 0.18 | yes | -19.8 |
| 650.7 | TE_B | 488.1 | 538.1 | -79.0 | 4L to 16L | -248.45, -250.37, -251.32 | -252.28 | 0.01 of 5.05 | 0.95 | yes | -95.0 to -88.5 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -419.2 | 4L to 16L | -572.26, -580.57, -584.82 | -588.98 | 0.09 of 11.78 | 4.25 | yes | -263.0 to -256.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 24.30, 24.33, 24.23 | 24.34, 24.36, 24.28 | 0.043 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -584.82, -584.92, -585.22 | -584.83, -584.92, -585.22 | 0.004 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 13.26, 13.24, 13.28 | 13.27, 13.24, 13.28 | 0.002 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 1.79, 1.80, 1.77 | 1.76, 1.77, 1.74 | 0.033 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 642, 1284, 2568 | 193.29, 384.68, 767.48 | 1.89 | 1.78 | 0.10 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 642, 1284, 2568 | 179.45, 362.27, 727.87 | -3.30 | -3.40 | 0.10 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 642, 1284, 2568 | 163.36, 342.30, 700.02 | -15.28 | -15.42 | 0.14 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 642, 1284, 2568 | 134.09, 311.99, 667.16 | -42.53 | -42.74 | 0.21 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 642, 1284, 2568 | 68.87, 248.02, 603.71 | -105.08 | -105.07 | -0.01 | 2.10 | yes |
| cell_fall (1 to Z) | 650.7 | 642, 1284, 2568 | -78.95, 101.30, 458.78 | -253.17 | -252.28 | -0.89 | 5.05 | yes |
| cell_fall (1 to Z) | 1500.0 | 642, 1284, 2568 | -419.23, -236.06, 123.15 | -588.13 | -588.98 | 0.85 | 11.78 | yes |
| cell_rise (0 to Z) | 10.0 | 139, 278, 556 | 52.85, 92.33, 171.34 | 13.29 | 13.26 | 0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 139, 278, 556 | 57.48, 96.61, 174.91 | 18.29 | 18.27 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 139, 278, 556 | 64.29, 102.90, 180.12 | 25.67 | 25.67 | 0.00 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 139, 278, 556 | 73.69, 112.10, 188.78 | 35.57 | 35.51 | 0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 139, 278, 556 | 84.23, 122.61, 199.03 | 46.51 | 46.46 | 0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 139, 278, 556 | 88.46, 126.87, 203.25 | 50.92 | 50.99 | -0.07 | 1.02 | yes |
| cell_rise (0 to Z) | 1500.0 | 139, 278, 556 | 61.12, 99.75, 176.10 | 24.29 | 24.01 | 0.28 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 15.94 | 15.77 | 0.09 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.79 | -0.81 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 22.42 | 21.97 | 0.23 | yes |
| cell_fall (1 to Z) | 38.1 | no | -9.43 | -9.41 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 31.30 | 30.59 | 0.35 | yes |
| cell_fall (1 to Z) | 87.8 | no | -29.13 | -29.08 | 0.02 | yes |
| cell_rise (0 to Z) | 202.4 | no | 42.23 | 40.98 | 0.59 | yes |
| cell_fall (1 to Z) | 202.4 | no | -73.57 | -73.90 | 0.09 | yes |
| cell_rise (0 to Z) | 374.4 | no | 49.42 | 48.70 | 0.29 | yes |
| cell_fall (1 to Z) | 374.4 | no | -141.77 | -141.85 | 0.01 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 50.95 | 50.95 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -178.62 | -178.62 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 51.39 | 50.97 | 0.16 | yes |
| cell_fall (1 to Z) | 558.6 | no | -215.50 | -215.45 | 0.00 | yes |
| cell_rise (0 to Z) | 863.1 | no | 47.57 | 46.25 | 0.56 | yes |
| cell_fall (1 to Z) | 863.1 | no | -336.87 | -336.70 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 41.50 | 41.50 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -421.11 | -421.11 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 33.52 | 32.76 | 0.38 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -505.14 | -505.05 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.59 (-1.24 ps at slew 202.4 ps)
- cell_fall: 8 probes, worst share 0.09 (-0.33 ps at slew 202.4 ps)

## sky130_fd_sc_hd__ebufn_2

L is 110.76 fF. The disable work ran 1228 transients, held runs and checks included.
The written tables hold 9 slews, the kit's 7 and 2 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 28.2 | 78.2 | 55.0 | 4L to 16L | 16.27, 16.27, 16.21 | 16.21 | 0.06 of 1.00 | 0.06 | yes | 39.4 |
| 23.1 | a_214_47# | 33.5 | 83.5 | 60.3 | 4L to 16L | 21.68, 21.69, 21.68 | 21.68 | 0.01 of 1.00 | 0.01 | yes | 44.9 |
| 53.1 | a_214_47# | 46.3 | 96.3 | 69.4 | 4L to 16L | 31.18, 31.21, 31.22 | 31.24 | 0.01 of 1.00 | 0.01 | yes | 56.9 |
| 122.5 | a_214_47# | 69.3 | 119.3 | 82.5 | 4L to 16L | 44.67, 44.73, 44.76 | 44.79 | 0.01 of 1.00 | 0.03 | yes | 75.1 to 75.2 |
| 282.3 | a_214_47# | 104.3 | 154.3 | 99.4 | 4L to 16L | 61.86, 61.94, 61.99 | 62.03 | 0.01 of 1.24 | 0.05 | yes | 99.5 to 102.5 |
| 650.7 | a_214_47# | 155.6 | 205.6 | 115.3 | 4L to 16L | 78.41, 78.31, 78.31 | 78.26 | 0.04 of 1.57 | 0.00 | yes | 133.6 |
| 1500.0 | a_214_47# | 222.1 | 272.1 | 110.1 | 4L to 16L | 75.58, 74.44, 74.01 | 73.44 | 0.14 of 1.47 | 0.43 | yes | 158.4 to 164.4 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 178.0 | 4L to 16L | 1.64, 1.64, 1.65 | 1.65 | 0.02 of 1.00 | 0.01 | yes | 30.8 to 30.9 |
| 23.1 | TE_B | 17.3 | 67.3 | 164.7 | 4L to 16L | -3.57, -3.58, -3.59 | -3.59 | 0.01 of 1.00 | 0.01 | yes | 28.7 to 30.0 |
| 53.1 | TE_B | 39.8 | 89.8 | 148.8 | 4L to 16L | -15.54, -15.57, -15.59 | -15.61 | 0.00 of 1.00 | 0.02 | yes | 26.3 to 30.1 |
| 122.5 | TE_B | 91.9 | 141.9 | 119.4 | 4L to 16L | -42.64, -42.74, -42.79 | -42.84 | 0.00 of 1.00 | 0.05 | yes | 11.5 to 19.3 |
| 282.3 | TE_B | 211.7 | 261.7 | 54.0 | 4L to 16L | -104.56, -105.09, -105.35 | -105.62 | 0.01 of 2.11 | 0.27 | yes | -24.4 to -13.1 |
| 650.7 | TE_B | 488.1 | 538.1 | -94.3 | 4L to 16L | -248.80, -251.04, -252.18 | -253.30 | 0.03 of 5.07 | 1.15 | yes | -106.0 to -84.6 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -435.7 | 4L to 16L | -570.76, -580.37, -585.38 | -590.19 | 0.20 of 11.80 | 5.00 | yes | -310.4 to -261.7 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 74.01, 74.03, 73.95 | 74.00, 73.98, 73.96 | 0.050 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -585.38, -585.55, -585.53 | -585.38, -585.55, -585.54 | 0.005 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 16.27, 16.27, 16.27 | 16.31, 16.31, 16.30 | 0.040 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 1.64, 1.66, 1.62 | 1.60, 1.62, 1.54 | 0.084 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 309, 618, 1236 | 177.95, 354.18, 706.66 | 1.68 | 1.65 | 0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 309, 618, 1236 | 164.68, 332.92, 669.37 | -3.52 | -3.59 | 0.08 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 309, 618, 1236 | 148.80, 313.43, 642.52 | -15.52 | -15.61 | 0.09 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 309, 618, 1236 | 119.42, 283.31, 610.11 | -42.48 | -42.84 | 0.36 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 309, 618, 1236 | 54.03, 218.82, 546.17 | -106.30 | -105.62 | -0.69 | 2.11 | yes |
| cell_fall (1 to Z) | 650.7 | 309, 618, 1236 | -94.31, 71.63, 400.27 | -253.79 | -253.30 | -0.48 | 5.07 | yes |
| cell_fall (1 to Z) | 1500.0 | 309, 618, 1236 | -435.71, -266.72, 63.64 | -589.45 | -590.19 | 0.74 | 11.80 | yes |
| cell_rise (0 to Z) | 10.0 | 69, 138, 275 | 55.00, 93.66, 170.99 | 16.31 | 16.21 | 0.10 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 69, 138, 275 | 60.31, 98.87, 176.01 | 21.74 | 21.68 | 0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 69, 138, 275 | 69.40, 107.60, 183.94 | 31.32 | 31.24 | 0.08 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 69, 138, 275 | 82.46, 120.52, 196.38 | 44.92 | 44.79 | 0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 69, 138, 275 | 99.36, 137.36, 213.06 | 61.98 | 62.03 | -0.05 | 1.24 | yes |
| cell_rise (0 to Z) | 650.7 | 69, 138, 275 | 115.34, 153.41, 229.02 | 78.31 | 78.26 | 0.05 | 1.57 | yes |
| cell_rise (0 to Z) | 1500.0 | 69, 138, 275 | 110.06, 148.39, 224.02 | 73.78 | 73.44 | 0.34 | 1.47 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 19.05 | 18.94 | 0.05 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.98 | -0.97 | 0.00 | yes |
| cell_rise (0 to Z) | 38.1 | no | 26.98 | 26.46 | 0.26 | yes |
| cell_fall (1 to Z) | 38.1 | no | -9.63 | -9.60 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 38.89 | 38.01 | 0.44 | yes |
| cell_fall (1 to Z) | 87.8 | no | -29.36 | -29.22 | 0.07 | yes |
| cell_rise (0 to Z) | 202.4 | no | 54.83 | 53.41 | 0.52 | yes |
| cell_fall (1 to Z) | 202.4 | no | -73.86 | -74.23 | 0.10 | yes |
| cell_rise (0 to Z) | 374.4 | no | 68.14 | 67.34 | 0.24 | yes |
| cell_fall (1 to Z) | 374.4 | no | -142.57 | -142.57 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 72.65 | 72.65 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -179.53 | -179.53 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 75.93 | 75.46 | 0.12 | yes |
| cell_fall (1 to Z) | 558.6 | no | -216.47 | -216.42 | 0.00 | yes |
| cell_rise (0 to Z) | 863.1 | no | 80.82 | 79.34 | 0.37 | yes |
| cell_fall (1 to Z) | 863.1 | no | -337.96 | -337.79 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 80.42 | 80.42 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -422.27 | -422.27 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 77.82 | 76.93 | 0.23 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -506.35 | -506.23 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.52 (-1.43 ps at slew 202.4 ps)
- cell_fall: 8 probes, worst share 0.10 (-0.37 ps at slew 202.4 ps)

## sky130_fd_sc_hd__ebufn_8

L is 332.75 fF. The disable work ran 956 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 54.2 | 104.2 | 63.7 | 4L to 16L | 25.90, 25.86, 25.80 | 25.78 | 0.04 of 1.00 | 0.06 | yes | 59.3 to 59.5 |
| 23.1 | a_301_47# | 59.6 | 109.6 | 69.3 | 4L to 16L | 31.43, 31.43, 31.41 | 31.41 | 0.02 of 1.00 | 0.02 | yes | 64.0 to 64.1 |
| 53.1 | a_301_47# | 72.4 | 122.4 | 81.2 | 4L to 16L | 43.51, 43.52, 43.51 | 43.51 | 0.01 of 1.00 | 0.01 | yes | 74.5 to 74.9 |
| 122.5 | a_301_47# | 102.3 | 152.3 | 102.0 | 4L to 16L | 64.74, 64.74, 64.73 | 64.73 | 0.01 of 1.29 | 0.01 | yes | 98.2 to 98.7 |
| 282.3 | a_301_47# | 155.7 | 205.7 | 132.3 | 4L to 16L | 95.40, 95.31, 95.28 | 95.24 | 0.01 of 1.90 | 0.03 | yes | 133.8 to 134.1 |
| 650.7 | a_301_47# | 238.4 | 288.4 | 171.9 | 4L to 16L | 136.17, 135.59, 135.36 | 135.06 | 0.06 of 2.70 | 0.23 | yes | 182.5 to 182.6 |
| 1500.0 | a_301_47# | 359.8 | 409.8 | 210.2 | 4L to 16L | 179.10, 176.45, 175.16 | 173.84 | 0.03 of 3.48 | 1.29 | yes | 230.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 171.8 | 4L to 16L | 1.91, 1.83, 1.71 | 1.68 | 0.09 of 1.00 | 0.12 | yes | 44.8 to 44.9 |
| 23.1 | TE_B | 17.3 | 67.3 | 158.9 | 4L to 16L | -3.26, -3.29, -3.39 | -3.41 | 0.08 of 1.00 | 0.10 | yes | 45.1 to 45.3 |
| 53.1 | TE_B | 39.8 | 89.8 | 142.1 | 4L to 16L | -15.50, -15.49, -15.47 | -15.47 | 0.01 of 1.00 | 0.02 | yes | 44.5 |
| 122.5 | TE_B | 91.9 | 141.9 | 112.2 | 4L to 16L | -42.50, -42.62, -42.68 | -42.74 | 0.01 of 1.00 | 0.07 | yes | 30.7 to 30.9 |
| 282.3 | TE_B | 211.7 | 261.7 | 46.5 | 4L to 16L | -104.28, -104.96, -105.31 | -105.65 | 0.01 of 2.11 | 0.35 | yes | -8.1 to -5.5 |
| 650.7 | TE_B | 488.1 | 538.1 | -102.1 | 4L to 16L | -247.57, -250.45, -251.97 | -253.41 | 0.07 of 5.07 | 1.52 | yes | -89.3 to -84.4 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -443.9 | 4L to 16L | -564.79, -577.18, -583.74 | -589.93 | 0.37 of 11.80 | 6.56 | yes | -278.8 to -256.7 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 175.16, 175.12, 175.16 | 175.21, 175.18, 175.21 | 0.059 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -583.74, -583.93, -583.85 | -583.74, -583.93, -583.84 | 0.008 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 25.90, 25.88, 25.88 | 25.92, 25.91, 25.89 | 0.037 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 1.91, 2.06, 1.56 | 1.58, 1.58, 1.57 | 0.475 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_8.ff_n40C_1v56.plain: opening the tails 500 ps later moves the fall disable constants by 0.47 ps, over 0.2 ps (slew 10.0 ps, load 1331.01 fF; 1.91, 2.06, 1.56 ps against 1.58, 1.58, 1.57 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 74, 147, 294 | 171.83, 341.88, 682.03 | 1.71 | 1.68 | 0.04 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 74, 147, 294 | 158.89, 321.31, 646.15 | -3.51 | -3.41 | -0.10 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 74, 147, 294 | 142.13, 300.07, 615.79 | -15.49 | -15.47 | -0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 74, 147, 294 | 112.20, 269.04, 581.57 | -42.32 | -42.74 | 0.42 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 74, 147, 294 | 46.55, 203.95, 516.59 | -106.54 | -105.65 | -0.89 | 2.11 | yes |
| cell_fall (1 to Z) | 650.7 | 74, 147, 294 | -102.10, 56.30, 369.72 | -253.75 | -253.41 | -0.34 | 5.07 | yes |
| cell_fall (1 to Z) | 1500.0 | 74, 147, 294 | -443.90, -282.43, 32.49 | -589.35 | -589.93 | 0.58 | 11.80 | yes |
| cell_rise (0 to Z) | 10.0 | 17, 34, 68 | 63.75, 101.82, 177.77 | 26.06 | 25.78 | 0.28 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 17, 34, 68 | 69.25, 107.33, 183.29 | 31.57 | 31.41 | 0.15 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 17, 34, 68 | 81.20, 119.23, 195.05 | 43.67 | 43.51 | 0.16 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 17, 34, 68 | 102.05, 139.95, 215.45 | 64.76 | 64.73 | 0.03 | 1.29 | yes |
| cell_rise (0 to Z) | 282.3 | 17, 34, 68 | 132.33, 170.20, 245.58 | 95.19 | 95.24 | -0.05 | 1.90 | yes |
| cell_rise (0 to Z) | 650.7 | 17, 34, 68 | 171.94, 209.93, 285.25 | 135.30 | 135.06 | 0.23 | 2.70 | yes |
| cell_rise (0 to Z) | 1500.0 | 17, 34, 68 | 210.16, 248.50, 323.88 | 174.41 | 173.84 | 0.58 | 3.48 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 28.65 | 28.60 | 0.02 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.79 | -0.87 | 0.04 | yes |
| cell_rise (0 to Z) | 38.1 | no | 37.56 | 37.46 | 0.05 | yes |
| cell_fall (1 to Z) | 38.1 | no | -9.43 | -9.44 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 55.27 | 54.12 | 0.42 | yes |
| cell_fall (1 to Z) | 87.8 | no | -29.31 | -29.10 | 0.10 | yes |
| cell_rise (0 to Z) | 202.4 | no | 81.88 | 79.99 | 0.46 | yes |
| cell_fall (1 to Z) | 202.4 | no | -73.82 | -74.20 | 0.10 | yes |
| cell_rise (0 to Z) | 466.5 | no | 118.33 | 115.15 | 0.54 | yes |
| cell_fall (1 to Z) | 466.5 | no | -179.66 | -179.53 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | no | 160.19 | 154.45 | 0.72 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -422.24 | -421.67 | 0.03 | yes |

## sky130_fd_sc_hd__einvp_1

L is 67.72 fF. The disable work ran 1022 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 37.7 | 4L to 16L | -1.18, -1.19, -1.20 | -1.20 | 0.01 of 1.00 | 0.00 | yes | 10.4 |
| 23.1 | TE | 17.3 | 67.3 | 33.7 | 4L to 16L | -4.45, -4.48, -4.48 | -4.49 | 0.01 of 1.00 | 0.00 | yes | 9.5 to 9.9 |
| 53.1 | TE | 39.8 | 89.8 | 25.5 | 4L to 16L | -11.84, -11.92, -11.96 | -12.00 | 0.01 of 1.00 | 0.04 | yes | 8.4 to 9.2 |
| 122.5 | TE | 91.9 | 141.9 | 7.2 | 4L to 16L | -28.96, -29.33, -29.51 | -29.69 | 0.00 of 1.00 | 0.18 | yes | 10.1 to 10.6 |
| 282.3 | TE | 211.7 | 261.7 | -34.8 | 4L to 16L | -66.93, -68.58, -69.43 | -70.25 | 0.03 of 1.41 | 0.85 | yes | 7.6 to 12.9 |
| 650.7 | TE | 488.1 | 538.1 | -131.3 | 4L to 32L | -146.97, -154.75, -158.99, -161.20 | -163.47 | 0.59 of 3.27 | 2.22 | yes | 1.5 to 17.5 |
| 1500.0 | TE | 1125.0 | 1175.0 | -353.9 | 4L to 64L | -301.43, -335.22, -355.44, -366.56, -372.41 | -378.24 | 0.16 of 7.56 | 5.84 | yes | -6.1 to -5.6 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 77.6 | 127.6 | 218.4 | 4L to 16L | 36.48, 36.45, 36.43 | 36.41 | 0.01 of 1.00 | 0.02 | yes | 90.5 |
| 23.1 | a_27_47# | 83.2 | 133.2 | 226.7 | 4L to 16L | 42.64, 42.59, 42.61 | 42.58 | 0.05 of 1.00 | 0.02 | yes | 96.2 to 96.4 |
| 53.1 | a_27_47# | 98.6 | 148.6 | 242.6 | 4L to 16L | 57.66, 57.63, 57.66 | 57.64 | 0.05 of 1.15 | 0.03 | yes | 112.4 to 112.5 |
| 122.5 | a_27_47# | 134.8 | 184.8 | 272.7 | 4L to 16L | 89.30, 89.28, 89.31 | 89.30 | 0.05 of 1.79 | 0.03 | yes | 147.7 to 148.0 |
| 282.3 | a_27_47# | 218.0 | 268.0 | 325.9 | 4L to 16L | 144.88, 144.82, 144.84 | 144.81 | 0.04 of 2.90 | 0.02 | yes | 218.3 to 218.4 |
| 650.7 | a_27_47# | 363.0 | 413.0 | 418.4 | 4L to 16L | 240.25, 240.08, 240.05 | 239.97 | 0.05 of 4.80 | 0.04 | yes | 321.3 to 322.1 |
| 1500.0 | a_27_47# | 616.4 | 666.4 | 578.7 | 4L to 16L | 403.36, 402.76, 402.50 | 402.20 | 0.04 of 8.04 | 0.26 | yes | 499.4 to 500.8 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -355.44, -355.41, -355.45 | -355.44, -355.42, -355.45 | 0.006 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 402.50, 402.85, 402.49 | 402.55, 402.90, 402.56 | 0.075 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 64L | -372.41, -372.40, -372.41 | -372.40, -372.39, -372.41 | 0.004 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -1.18, -1.18, -1.19 | -1.19, -1.18, -1.19 | 0.008 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 36.48, 36.32, 36.53 | 36.47, 36.31, 36.52 | 0.014 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 642, 1284, 2568 | 218.36, 399.98, 763.42 | 36.36 | 36.41 | -0.05 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 642, 1284, 2568 | 226.68, 410.59, 778.42 | 42.74 | 42.58 | 0.15 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 642, 1284, 2568 | 242.60, 427.45, 797.15 | 57.77 | 57.64 | 0.13 | 1.15 | yes |
| cell_fall (1 to Z) | 122.5 | 642, 1284, 2568 | 272.67, 456.10, 822.89 | 89.41 | 89.30 | 0.11 | 1.79 | yes |
| cell_fall (1 to Z) | 282.3 | 642, 1284, 2568 | 325.90, 507.61, 870.64 | 144.97 | 144.81 | 0.16 | 2.90 | yes |
| cell_fall (1 to Z) | 650.7 | 642, 1284, 2568 | 418.37, 599.52, 960.21 | 240.45 | 239.97 | 0.48 | 4.80 | yes |
| cell_fall (1 to Z) | 1500.0 | 642, 1284, 2568 | 578.67, 759.51, 1119.21 | 401.79 | 402.20 | -0.41 | 8.04 | yes |
| cell_rise (0 to Z) | 10.0 | 139, 278, 556 | 37.67, 76.56, 154.32 | -1.19 | -1.20 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 139, 278, 556 | 33.68, 72.07, 148.71 | -4.46 | -4.49 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 139, 278, 556 | 25.46, 63.80, 140.04 | -12.03 | -12.00 | -0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 139, 278, 556 | 7.16, 45.67, 121.90 | -29.76 | -29.69 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 139, 278, 556 | -34.77, 4.42, 80.93 | -70.20 | -70.25 | 0.05 | 1.41 | yes |
| cell_rise (0 to Z) | 650.7 | 139, 278, 556 | -131.33, -90.47, -13.15 | -163.42 | -163.47 | 0.05 | 3.27 | yes |
| cell_rise (0 to Z) | 1500.0 | 139, 278, 556 | -353.86, -309.16, -229.89 | -378.29 | -378.24 | -0.05 | 7.56 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -2.87 | -2.85 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 39.35 | 39.50 | 0.08 | yes |
| cell_rise (0 to Z) | 38.1 | no | -8.21 | -8.25 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | 49.64 | 50.11 | 0.19 | yes |
| cell_rise (0 to Z) | 87.8 | no | -20.84 | -20.85 | 0.00 | yes |
| cell_fall (1 to Z) | 87.8 | no | 74.30 | 73.47 | 0.22 | yes |
| cell_rise (0 to Z) | 202.4 | no | -50.02 | -49.97 | 0.02 | yes |
| cell_fall (1 to Z) | 202.4 | no | 119.06 | 117.05 | 0.34 | yes |
| cell_rise (0 to Z) | 466.5 | no | -116.68 | -116.86 | 0.03 | yes |
| cell_fall (1 to Z) | 466.5 | no | 195.82 | 192.39 | 0.35 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -270.91 | -270.86 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 327.00 | 321.08 | 0.36 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.03 (-0.18 ps at slew 466.5 ps)
- cell_fall: 6 probes, worst share 0.36 (-5.91 ps at slew 1075.4 ps)

## sky130_fd_sc_hd__einvp_8

L is 356.51 fF. The disable work ran 1055 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 37.2 | 4L to 16L | -1.18, -1.19, -1.20 | -1.20 | 0.01 of 1.00 | 0.01 | yes | 19.7 |
| 23.1 | TE | 17.3 | 67.3 | 33.2 | 4L to 16L | -4.44, -4.46, -4.48 | -4.50 | 0.01 of 1.00 | 0.02 | yes | 21.8 to 22.1 |
| 53.1 | TE | 39.8 | 89.8 | 25.0 | 4L to 16L | -11.76, -11.88, -11.95 | -12.01 | 0.01 of 1.00 | 0.07 | yes | 19.3 to 20.0 |
| 122.5 | TE | 91.9 | 141.9 | 6.7 | 4L to 16L | -28.61, -29.14, -29.43 | -29.69 | 0.02 of 1.00 | 0.28 | yes | 21.2 to 22.1 |
| 282.3 | TE | 211.7 | 261.7 | -35.2 | 4L to 16L | -65.31, -67.71, -68.99 | -70.19 | 0.08 of 1.40 | 1.28 | yes | 28.3 to 30.3 |
| 650.7 | TE | 488.1 | 538.1 | -131.7 | 4L to 64L | -139.73, -150.59, -156.76, -160.04, -161.75 | -163.46 | 0.03 of 3.27 | 1.71 | yes | 40.6 to 46.4 |
| 1500.0 | TE | 1125.0 | 1175.0 | -354.0 | 4L to 128L | -273.39, -316.70, -344.63, -360.71, -369.36, -373.85 | -378.03 | 0.33 of 7.56 | 4.49 | yes | 68.1 to 76.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 191.8 | 241.8 | 222.4 | 4L to 16L | 70.51, 70.39, 70.36 | 70.30 | 0.03 of 1.41 | 0.03 | yes | 135.9 to 140.9 |
| 23.1 | a_27_47# | 198.0 | 248.0 | 231.4 | 4L to 16L | 76.88, 76.53, 76.82 | 76.64 | 0.46 of 1.53 | 0.28 | yes | 141.0 to 146.2 |
| 53.1 | a_27_47# | 212.5 | 262.5 | 247.7 | 4L to 16L | 91.68, 91.60, 91.59 | 91.55 | 0.03 of 1.83 | 0.01 | yes | 153.2 to 160.5 |
| 122.5 | a_27_47# | 248.0 | 298.0 | 282.6 | 4L to 16L | 126.35, 126.25, 126.23 | 126.18 | 0.03 of 2.52 | 0.02 | yes | 186.0 to 194.2 |
| 282.3 | a_27_47# | 331.5 | 381.5 | 356.2 | 4L to 16L | 200.94, 200.74, 200.68 | 200.58 | 0.04 of 4.01 | 0.06 | yes | 260.4 to 270.5 |
| 650.7 | a_27_47# | 526.5 | 576.5 | 491.4 | 4L to 16L | 338.35, 337.75, 337.49 | 337.18 | 0.04 of 6.74 | 0.26 | yes | 381.8 to 395.8 |
| 1500.0 | a_27_47# | 899.6 | 949.6 | 731.0 | 4L to 16L | 581.06, 579.20, 578.28 | 577.35 | 0.01 of 11.55 | 0.92 | yes | 595.1 to 607.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -344.63, -344.58, -344.66 | -344.62, -344.58, -344.64 | 0.014 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 578.28, 578.95, 577.77 | 578.30, 578.96, 577.82 | 0.043 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -373.85, -373.84, -373.85 | -373.86, -373.85, -373.87 | 0.022 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -1.18, -1.17, -1.19 | -1.18, -1.18, -1.19 | 0.007 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 70.51, 70.32, 70.55 | 70.48, 70.29, 70.54 | 0.032 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 74, 147, 294 | 222.35, 375.80, 681.88 | 70.55 | 70.30 | 0.25 | 1.41 | yes |
| cell_fall (1 to Z) | 23.1 | 74, 147, 294 | 231.40, 387.48, 699.01 | 76.60 | 76.64 | -0.04 | 1.53 | yes |
| cell_fall (1 to Z) | 53.1 | 74, 147, 294 | 247.66, 405.22, 719.59 | 91.59 | 91.55 | 0.03 | 1.83 | yes |
| cell_fall (1 to Z) | 122.5 | 74, 147, 294 | 282.63, 440.82, 756.15 | 126.53 | 126.18 | 0.35 | 2.52 | yes |
| cell_fall (1 to Z) | 282.3 | 74, 147, 294 | 356.19, 514.71, 830.02 | 201.12 | 200.58 | 0.54 | 4.01 | yes |
| cell_fall (1 to Z) | 650.7 | 74, 147, 294 | 491.37, 649.65, 964.44 | 336.65 | 337.18 | -0.54 | 6.74 | yes |
| cell_fall (1 to Z) | 1500.0 | 74, 147, 294 | 731.00, 889.08, 1203.63 | 576.14 | 577.35 | -1.20 | 11.55 | yes |
| cell_rise (0 to Z) | 10.0 | 17, 34, 68 | 37.21, 75.62, 152.43 | -1.17 | -1.20 | 0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 17, 34, 68 | 33.22, 71.13, 146.83 | -4.43 | -4.50 | 0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 17, 34, 68 | 25.01, 62.87, 138.17 | -12.01 | -12.01 | 0.00 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 17, 34, 68 | 6.71, 44.75, 120.02 | -29.70 | -29.69 | -0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 17, 34, 68 | -35.20, 3.51, 79.02 | -70.08 | -70.19 | 0.11 | 1.40 | yes |
| cell_rise (0 to Z) | 650.7 | 17, 34, 68 | -131.67, -91.28, -14.95 | -163.15 | -163.46 | 0.31 | 3.27 | yes |
| cell_rise (0 to Z) | 1500.0 | 17, 34, 68 | -353.99, -309.69, -231.40 | -377.68 | -378.03 | 0.35 | 7.56 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -2.87 | -2.85 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 73.68 | 73.47 | 0.06 | yes |
| cell_rise (0 to Z) | 38.1 | no | -8.22 | -8.25 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | 84.05 | 84.10 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | -20.85 | -20.85 | 0.00 | yes |
| cell_fall (1 to Z) | 87.8 | no | 108.94 | 108.87 | 0.01 | yes |
| cell_rise (0 to Z) | 202.4 | no | -50.00 | -49.94 | 0.02 | yes |
| cell_fall (1 to Z) | 202.4 | no | 164.59 | 163.38 | 0.15 | yes |
| cell_rise (0 to Z) | 466.5 | no | -116.91 | -116.83 | 0.01 | yes |
| cell_fall (1 to Z) | 466.5 | no | 273.47 | 268.88 | 0.34 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -270.79 | -270.75 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 465.07 | 457.26 | 0.34 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.02 (+0.06 ps at slew 202.4 ps)
- cell_fall: 6 probes, worst share 0.34 (-7.81 ps at slew 1075.4 ps)

## sky130_fd_sc_hd__einvn_4

L is 218.52 fF. The disable work ran 1228 transients, held runs and checks included.
The written tables hold 9 slews, the kit's 7 and 2 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 32.9 | 82.9 | 55.8 | 4L to 16L | 17.90, 17.82, 17.62 | 17.59 | 0.16 of 1.00 | 0.20 | yes | 40.4 |
| 23.1 | a_27_47# | 38.4 | 88.4 | 61.3 | 4L to 16L | 23.41, 23.42, 23.42 | 23.42 | 0.01 of 1.00 | 0.00 | yes | 45.2 to 45.4 |
| 53.1 | a_27_47# | 51.2 | 101.2 | 71.7 | 4L to 16L | 33.99, 34.01, 34.02 | 34.03 | 0.01 of 1.00 | 0.01 | yes | 56.8 to 56.9 |
| 122.5 | a_27_47# | 77.0 | 127.0 | 87.0 | 4L to 16L | 49.63, 49.69, 49.71 | 49.74 | 0.01 of 1.00 | 0.02 | yes | 74.6 to 74.9 |
| 282.3 | a_27_47# | 117.0 | 167.0 | 107.7 | 4L to 16L | 70.48, 70.55, 70.59 | 70.62 | 0.01 of 1.41 | 0.04 | yes | 99.8 to 100.8 |
| 650.7 | a_27_47# | 176.8 | 226.8 | 130.2 | 4L to 16L | 93.56, 93.44, 93.42 | 93.36 | 0.04 of 1.87 | 0.02 | yes | 130.1 to 132.5 |
| 1500.0 | a_27_47# | 258.6 | 308.6 | 136.2 | 4L to 16L | 102.34, 101.02, 100.46 | 99.80 | 0.10 of 2.00 | 0.56 | yes | 154.1 to 155.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 174.6 | 4L to 16L | 1.58, 1.58, 1.58 | 1.58 | 0.01 of 1.00 | 0.01 | yes | 34.4 |
| 23.1 | TE_B | 17.3 | 67.3 | 160.4 | 4L to 16L | -3.57, -3.58, -3.58 | -3.59 | 0.01 of 1.00 | 0.00 | yes | 35.1 |
| 53.1 | TE_B | 39.8 | 89.8 | 143.5 | 4L to 16L | -15.58, -15.62, -15.63 | -15.65 | 0.01 of 1.00 | 0.01 | yes | 34.0 to 34.1 |
| 122.5 | TE_B | 91.9 | 141.9 | 113.8 | 4L to 16L | -42.61, -42.71, -42.75 | -42.81 | 0.01 of 1.00 | 0.04 | yes | 19.5 to 19.6 |
| 282.3 | TE_B | 211.7 | 261.7 | 48.3 | 4L to 16L | -104.61, -105.16, -105.42 | -105.69 | 0.01 of 2.11 | 0.26 | yes | -18.2 to -17.6 |
| 650.7 | TE_B | 488.1 | 538.1 | -100.2 | 4L to 16L | -248.90, -251.14, -252.30 | -253.42 | 0.03 of 5.07 | 1.15 | yes | -95.4 to -94.5 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -441.8 | 4L to 16L | -570.65, -580.27, -585.34 | -590.15 | 0.25 of 11.80 | 5.07 | yes | -276.2 to -274.1 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 100.46, 100.45, 100.48 | 100.49, 100.48, 100.46 | 0.028 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -585.34, -585.53, -585.43 | -585.34, -585.53, -585.43 | 0.002 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 17.90, 17.91, 17.89 | 17.90, 17.91, 17.89 | 0.008 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 1.58, 1.59, 1.57 | 1.57, 1.57, 1.56 | 0.022 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 149, 298, 596 | 174.62, 347.50, 693.28 | 1.70 | 1.58 | 0.12 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 149, 298, 596 | 160.43, 324.39, 652.29 | -3.49 | -3.59 | 0.10 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 149, 298, 596 | 143.47, 302.77, 621.21 | -15.52 | -15.65 | 0.13 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 149, 298, 596 | 113.77, 272.16, 587.84 | -42.41 | -42.81 | 0.40 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 149, 298, 596 | 48.28, 207.43, 523.54 | -106.50 | -105.69 | -0.81 | 2.11 | yes |
| cell_fall (1 to Z) | 650.7 | 149, 298, 596 | -100.18, 60.10, 377.33 | -253.78 | -253.42 | -0.36 | 5.07 | yes |
| cell_fall (1 to Z) | 1500.0 | 149, 298, 596 | -441.83, -278.42, 40.49 | -589.42 | -590.15 | 0.73 | 11.80 | yes |
| cell_rise (0 to Z) | 10.0 | 34, 68, 137 | 55.83, 93.76, 169.58 | 18.00 | 17.59 | 0.41 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 34, 68, 137 | 61.31, 99.23, 175.03 | 23.44 | 23.42 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 34, 68, 137 | 71.69, 109.51, 185.05 | 34.09 | 34.03 | 0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 34, 68, 137 | 87.03, 124.82, 200.11 | 49.83 | 49.74 | 0.10 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 34, 68, 137 | 107.68, 145.46, 220.69 | 70.55 | 70.62 | -0.07 | 1.41 | yes |
| cell_rise (0 to Z) | 650.7 | 34, 68, 137 | 130.20, 168.08, 243.26 | 93.45 | 93.36 | 0.09 | 1.87 | yes |
| cell_rise (0 to Z) | 1500.0 | 34, 68, 137 | 136.22, 174.39, 249.63 | 100.26 | 99.80 | 0.46 | 2.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 20.59 | 20.50 | 0.04 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.97 | -1.00 | 0.02 | yes |
| cell_rise (0 to Z) | 38.1 | no | 29.19 | 28.73 | 0.23 | yes |
| cell_fall (1 to Z) | 38.1 | no | -9.63 | -9.62 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 42.83 | 41.88 | 0.44 | yes |
| cell_fall (1 to Z) | 87.8 | no | -29.38 | -29.23 | 0.08 | yes |
| cell_rise (0 to Z) | 202.4 | no | 61.73 | 60.18 | 0.50 | yes |
| cell_fall (1 to Z) | 202.4 | no | -73.88 | -74.25 | 0.10 | yes |
| cell_rise (0 to Z) | 374.4 | no | 78.52 | 77.65 | 0.22 | yes |
| cell_fall (1 to Z) | 374.4 | no | -142.67 | -142.67 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 84.69 | 84.69 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -179.65 | -179.65 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 89.53 | 89.02 | 0.11 | yes |
| cell_fall (1 to Z) | 558.6 | no | -216.57 | -216.53 | 0.00 | yes |
| cell_rise (0 to Z) | 863.1 | no | 99.14 | 97.49 | 0.33 | yes |
| cell_fall (1 to Z) | 863.1 | no | -338.04 | -337.86 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 101.61 | 101.61 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -422.30 | -422.30 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 101.68 | 100.71 | 0.19 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -506.35 | -506.22 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.50 (-1.55 ps at slew 202.4 ps)
- cell_fall: 8 probes, worst share 0.10 (-0.37 ps at slew 202.4 ps)
