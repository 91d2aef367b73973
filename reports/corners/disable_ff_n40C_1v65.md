# Disable arcs at ff_n40C_1v65, plain netlist

Written by `unfloat-audit report --corner ff_n40C_1v65 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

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

L is 78.20 fF. The disable work ran 1228 transients, held runs and checks included.
The written tables hold 9 slews, the kit's 7 and 2 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 18.6 | 68.6 | 50.1 | 4L to 16L | 12.61, 12.59, 12.60 | 12.59 | 0.01 of 1.00 | 0.00 | yes | 28.4 to 28.5 |
| 23.1 | a_193_369# | 23.6 | 73.6 | 54.1 | 4L to 16L | 16.99, 16.99, 16.99 | 16.99 | 0.01 of 1.00 | 0.01 | yes | 33.5 to 33.6 |
| 53.1 | a_193_369# | 33.8 | 83.8 | 59.5 | 4L to 16L | 22.85, 22.86, 22.88 | 22.88 | 0.01 of 1.00 | 0.02 | yes | 43.3 |
| 122.5 | a_193_369# | 48.2 | 98.2 | 65.8 | 4L to 16L | 29.56, 29.59, 29.61 | 29.63 | 0.01 of 1.00 | 0.02 | yes | 53.9 to 55.1 |
| 282.3 | a_193_369# | 67.5 | 117.5 | 70.0 | 4L to 16L | 34.10, 34.14, 34.17 | 34.19 | 0.01 of 1.00 | 0.03 | yes | 66.4 to 66.9 |
| 650.7 | a_193_369# | 88.5 | 138.5 | 61.3 | 4L to 16L | 25.93, 25.88, 25.88 | 25.86 | 0.02 of 1.00 | 0.00 | yes | 74.7 to 74.8 |
| 1500.0 | a_193_369# | 95.7 | 145.7 | 9.9 | 4L to 16L | -24.14, -24.70, -24.93 | -25.20 | 0.05 of 1.00 | 0.23 | yes | 50.6 to 51.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 174.8 | 4L to 16L | 1.79, 1.77, 1.81 | 1.80 | 0.05 of 1.00 | 0.04 | yes | 22.0 to 22.2 |
| 23.1 | TE_B | 17.3 | 67.3 | 162.5 | 4L to 16L | -2.90, -2.92, -2.89 | -2.90 | 0.05 of 1.00 | 0.04 | yes | 19.4 |
| 53.1 | TE_B | 39.8 | 89.8 | 148.3 | 4L to 16L | -13.64, -13.69, -13.66 | -13.68 | 0.05 of 1.00 | 0.02 | yes | 18.5 to 18.9 |
| 122.5 | TE_B | 91.9 | 141.9 | 122.1 | 4L to 16L | -37.89, -37.99, -37.99 | -38.04 | 0.04 of 1.00 | 0.00 | yes | 10.0 |
| 282.3 | TE_B | 211.7 | 261.7 | 63.6 | 4L to 16L | -93.28, -93.73, -93.92 | -94.15 | 0.04 of 1.88 | 0.19 | yes | -14.0 to -13.6 |
| 650.7 | TE_B | 488.1 | 538.1 | -69.3 | 4L to 16L | -222.55, -224.48, -225.43 | -226.39 | 0.01 of 4.53 | 0.95 | yes | -71.0 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -375.4 | 4L to 16L | -511.14, -519.57, -523.91 | -528.13 | 0.13 of 10.56 | 4.34 | yes | -204.2 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -24.93, -24.90, -24.98 | -24.90, -24.88, -24.96 | 0.026 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -523.91, -524.06, -524.08 | -523.92, -524.07, -524.07 | 0.009 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 12.61, 12.60, 12.60 | 12.60, 12.60, 12.60 | 0.007 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 1.79, 1.79, 1.80 | 1.76, 1.77, 1.77 | 0.031 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 567, 1134, 2268 | 174.81, 347.74, 693.61 | 1.88 | 1.80 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 567, 1134, 2268 | 162.47, 327.85, 658.56 | -2.83 | -2.90 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 567, 1134, 2268 | 148.27, 310.45, 634.64 | -13.58 | -13.68 | 0.10 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 567, 1134, 2268 | 122.07, 283.73, 606.13 | -37.73 | -38.04 | 0.32 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 567, 1134, 2268 | 63.59, 226.38, 549.71 | -94.72 | -94.15 | -0.58 | 1.88 | yes |
| cell_fall (1 to Z) | 650.7 | 567, 1134, 2268 | -69.29, 94.82, 419.80 | -226.90 | -226.39 | -0.51 | 4.53 | yes |
| cell_fall (1 to Z) | 1500.0 | 567, 1134, 2268 | -375.41, -208.13, 118.77 | -527.40 | -528.13 | 0.73 | 10.56 | yes |
| cell_rise (0 to Z) | 10.0 | 131, 262, 524 | 50.12, 87.55, 162.45 | 12.62 | 12.59 | 0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 131, 262, 524 | 54.11, 91.17, 165.33 | 17.00 | 16.99 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 131, 262, 524 | 59.49, 96.08, 169.27 | 22.90 | 22.88 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 131, 262, 524 | 65.82, 102.26, 174.96 | 29.73 | 29.63 | 0.10 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 131, 262, 524 | 69.99, 106.41, 178.92 | 34.22 | 34.19 | 0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 131, 262, 524 | 61.35, 97.81, 170.29 | 25.77 | 25.86 | -0.09 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 131, 262, 524 | 9.89, 46.58, 119.06 | -25.01 | -25.20 | 0.19 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 15.01 | 14.79 | 0.11 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.54 | -0.55 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 20.39 | 19.94 | 0.23 | yes |
| cell_fall (1 to Z) | 38.1 | no | -8.31 | -8.29 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 26.93 | 26.25 | 0.34 | yes |
| cell_fall (1 to Z) | 87.8 | no | -25.97 | -25.86 | 0.06 | yes |
| cell_rise (0 to Z) | 202.4 | no | 33.06 | 31.91 | 0.58 | yes |
| cell_fall (1 to Z) | 202.4 | no | -65.75 | -66.09 | 0.10 | yes |
| cell_rise (0 to Z) | 374.4 | no | 33.73 | 33.09 | 0.32 | yes |
| cell_fall (1 to Z) | 374.4 | no | -127.20 | -127.22 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 32.00 | 32.00 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -160.30 | -160.30 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 29.30 | 28.93 | 0.19 | yes |
| cell_fall (1 to Z) | 558.6 | no | -193.39 | -193.35 | 0.00 | yes |
| cell_rise (0 to Z) | 863.1 | no | 15.81 | 14.74 | 0.54 | yes |
| cell_fall (1 to Z) | 863.1 | no | -302.23 | -302.07 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 3.62 | 3.62 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -377.75 | -377.75 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | -10.15 | -10.79 | 0.32 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -453.05 | -452.94 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.58 (-1.15 ps at slew 202.4 ps)
- cell_fall: 8 probes, worst share 0.10 (-0.34 ps at slew 202.4 ps)

## sky130_fd_sc_hd__ebufn_2

L is 127.27 fF. The disable work ran 1228 transients, held runs and checks included.
The written tables hold 9 slews, the kit's 7 and 2 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 26.6 | 76.6 | 52.2 | 4L to 16L | 15.65, 15.65, 15.61 | 15.61 | 0.04 of 1.00 | 0.04 | yes | 37.4 |
| 23.1 | a_214_47# | 31.6 | 81.6 | 57.1 | 4L to 16L | 20.59, 20.60, 20.59 | 20.59 | 0.01 of 1.00 | 0.01 | yes | 42.5 |
| 53.1 | a_214_47# | 43.6 | 93.6 | 64.8 | 4L to 16L | 28.71, 28.73, 28.74 | 28.75 | 0.00 of 1.00 | 0.01 | yes | 53.7 |
| 122.5 | a_214_47# | 62.9 | 112.9 | 74.8 | 4L to 16L | 39.14, 39.17, 39.18 | 39.20 | 0.01 of 1.00 | 0.01 | yes | 68.7 to 68.8 |
| 282.3 | a_214_47# | 90.3 | 140.3 | 85.1 | 4L to 16L | 49.84, 49.86, 49.86 | 49.87 | 0.00 of 1.00 | 0.01 | yes | 89.2 |
| 650.7 | a_214_47# | 125.1 | 175.1 | 87.4 | 4L to 16L | 52.74, 52.57, 52.49 | 52.41 | 0.01 of 1.05 | 0.08 | yes | 106.2 to 107.4 |
| 1500.0 | a_214_47# | 156.8 | 206.8 | 54.9 | 4L to 16L | 22.40, 21.36, 20.88 | 20.36 | 0.05 of 1.00 | 0.48 | yes | 105.9 to 107.2 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 163.5 | 4L to 16L | 1.66, 1.61, 1.64 | 1.61 | 0.05 of 1.00 | 0.03 | yes | 29.1 to 29.2 |
| 23.1 | TE_B | 17.3 | 67.3 | 151.4 | 4L to 16L | -3.07, -3.12, -3.08 | -3.11 | 0.06 of 1.00 | 0.04 | yes | 27.3 to 28.4 |
| 53.1 | TE_B | 39.8 | 89.8 | 137.4 | 4L to 16L | -13.81, -13.88, -13.87 | -13.90 | 0.05 of 1.00 | 0.01 | yes | 25.1 to 28.1 |
| 122.5 | TE_B | 91.9 | 141.9 | 111.1 | 4L to 16L | -37.95, -38.09, -38.11 | -38.18 | 0.05 of 1.00 | 0.02 | yes | 12.0 to 18.4 |
| 282.3 | TE_B | 211.7 | 261.7 | 52.4 | 4L to 16L | -93.64, -94.21, -94.46 | -94.75 | 0.04 of 1.89 | 0.25 | yes | -18.2 to -7.6 |
| 650.7 | TE_B | 488.1 | 538.1 | -81.0 | 4L to 16L | -222.86, -225.14, -226.28 | -227.42 | 0.01 of 4.55 | 1.14 | yes | -85.9 to -65.7 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -388.3 | 4L to 16L | -509.43, -519.38, -524.55 | -529.52 | 0.20 of 10.59 | 5.17 | yes | -245.7 to -202.0 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 20.88, 20.90, 20.83 | 20.89, 20.88, 20.89 | 0.058 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -524.55, -524.75, -524.56 | -524.56, -524.76, -524.54 | 0.011 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 15.65, 15.64, 15.66 | 15.67, 15.67, 15.68 | 0.026 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 1.66, 1.68, 1.61 | 1.62, 1.63, 1.59 | 0.051 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 277, 554, 1108 | 163.51, 325.30, 648.91 | 1.69 | 1.61 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 277, 554, 1108 | 151.40, 305.88, 614.82 | -3.02 | -3.11 | 0.09 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 277, 554, 1108 | 137.44, 289.02, 592.01 | -13.79 | -13.90 | 0.12 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 277, 554, 1108 | 111.06, 262.34, 563.65 | -37.73 | -38.18 | 0.45 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 277, 554, 1108 | 52.40, 204.50, 506.69 | -95.69 | -94.75 | -0.95 | 1.89 | yes |
| cell_fall (1 to Z) | 650.7 | 277, 554, 1108 | -81.03, 72.40, 375.84 | -227.60 | -227.42 | -0.18 | 4.55 | yes |
| cell_fall (1 to Z) | 1500.0 | 277, 554, 1108 | -388.35, -231.63, 73.72 | -528.91 | -529.52 | 0.61 | 10.59 | yes |
| cell_rise (0 to Z) | 10.0 | 65, 129, 258 | 52.22, 88.74, 161.77 | 15.71 | 15.61 | 0.10 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 65, 129, 258 | 57.06, 93.48, 166.31 | 20.64 | 20.59 | 0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 65, 129, 258 | 64.76, 100.84, 172.94 | 28.82 | 28.75 | 0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 65, 129, 258 | 74.76, 110.73, 182.40 | 39.32 | 39.20 | 0.12 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 65, 129, 258 | 85.10, 121.04, 192.60 | 49.81 | 49.87 | -0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 65, 129, 258 | 87.36, 123.38, 194.88 | 52.39 | 52.41 | -0.02 | 1.05 | yes |
| cell_rise (0 to Z) | 1500.0 | 65, 129, 258 | 54.87, 91.13, 162.65 | 20.62 | 20.36 | 0.26 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 18.17 | 18.10 | 0.03 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.74 | -0.75 | 0.00 | yes |
| cell_rise (0 to Z) | 38.1 | no | 25.20 | 24.67 | 0.27 | yes |
| cell_fall (1 to Z) | 38.1 | no | -8.53 | -8.51 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 34.82 | 33.97 | 0.42 | yes |
| cell_fall (1 to Z) | 87.8 | no | -26.22 | -26.04 | 0.09 | yes |
| cell_rise (0 to Z) | 202.4 | no | 45.89 | 44.53 | 0.59 | yes |
| cell_fall (1 to Z) | 202.4 | no | -66.12 | -66.46 | 0.10 | yes |
| cell_rise (0 to Z) | 374.4 | no | 52.41 | 51.66 | 0.29 | yes |
| cell_fall (1 to Z) | 374.4 | no | -127.97 | -127.98 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 53.45 | 53.45 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -161.21 | -161.21 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 53.36 | 52.93 | 0.16 | yes |
| cell_fall (1 to Z) | 558.6 | no | -194.34 | -194.32 | 0.00 | yes |
| cell_rise (0 to Z) | 863.1 | no | 47.70 | 46.38 | 0.55 | yes |
| cell_fall (1 to Z) | 863.1 | no | -303.33 | -303.19 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 40.36 | 40.36 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -378.96 | -378.96 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 31.07 | 30.36 | 0.36 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -454.30 | -454.24 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.59 (-1.36 ps at slew 202.4 ps)
- cell_fall: 8 probes, worst share 0.10 (-0.34 ps at slew 202.4 ps)

## sky130_fd_sc_hd__ebufn_8

L is 382.26 fF. The disable work ran 956 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 51.0 | 101.0 | 60.9 | 4L to 16L | 25.31, 25.22, 25.21 | 25.16 | 0.03 of 1.00 | 0.01 | yes | 57.2 |
| 23.1 | a_301_47# | 56.2 | 106.2 | 66.0 | 4L to 16L | 30.44, 30.39, 30.40 | 30.38 | 0.03 of 1.00 | 0.01 | yes | 61.1 to 61.4 |
| 53.1 | a_301_47# | 68.1 | 118.1 | 77.0 | 4L to 16L | 41.59, 41.57, 41.57 | 41.56 | 0.00 of 1.00 | 0.01 | yes | 71.6 |
| 122.5 | a_301_47# | 95.8 | 145.8 | 94.9 | 4L to 16L | 59.91, 59.85, 59.84 | 59.82 | 0.02 of 1.20 | 0.01 | yes | 92.9 to 93.2 |
| 282.3 | a_301_47# | 141.4 | 191.4 | 118.4 | 4L to 16L | 83.87, 83.71, 83.65 | 83.57 | 0.03 of 1.67 | 0.05 | yes | 123.1 to 123.3 |
| 650.7 | a_301_47# | 206.5 | 256.5 | 143.2 | 4L to 16L | 109.83, 109.18, 108.89 | 108.56 | 0.04 of 2.17 | 0.29 | yes | 155.2 to 158.5 |
| 1500.0 | a_301_47# | 289.3 | 339.3 | 149.3 | 4L to 16L | 120.30, 117.81, 116.57 | 115.32 | 0.01 of 2.31 | 1.25 | yes | 177.6 to 178.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 159.8 | 4L to 16L | 1.92, 1.91, 1.78 | 1.77 | 0.12 of 1.00 | 0.13 | yes | 42.7 |
| 23.1 | TE_B | 17.3 | 67.3 | 147.9 | 4L to 16L | -2.94, -2.90, -2.95 | -2.93 | 0.08 of 1.00 | 0.06 | yes | 42.9 to 43.0 |
| 53.1 | TE_B | 39.8 | 89.8 | 133.0 | 4L to 16L | -13.82, -13.81, -13.83 | -13.82 | 0.02 of 1.00 | 0.02 | yes | 42.5 |
| 122.5 | TE_B | 91.9 | 141.9 | 106.2 | 4L to 16L | -37.85, -37.94, -38.04 | -38.08 | 0.05 of 1.00 | 0.09 | yes | 29.2 to 29.4 |
| 282.3 | TE_B | 211.7 | 261.7 | 47.3 | 4L to 16L | -93.36, -94.04, -94.42 | -94.76 | 0.04 of 1.90 | 0.38 | yes | -1.6 to -0.6 |
| 650.7 | TE_B | 488.1 | 538.1 | -86.4 | 4L to 16L | -221.54, -224.46, -226.00 | -227.46 | 0.08 of 4.55 | 1.54 | yes | -68.1 to -66.7 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -394.0 | 4L to 16L | -503.23, -516.02, -522.84 | -529.23 | 0.42 of 10.58 | 6.82 | yes | -218.1 to -218.0 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 116.57, 116.57, 116.54 | 116.62, 116.59, 116.63 | 0.097 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -522.84, -523.05, -522.81 | -522.83, -523.05, -522.79 | 0.016 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 25.31, 25.30, 25.29 | 25.35, 25.34, 25.32 | 0.039 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 1.92, 2.06, 1.58 | 1.59, 1.59, 1.61 | 0.469 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_8.ff_n40C_1v65.plain: opening the tails 500 ps later moves the fall disable constants by 0.47 ps, over 0.2 ps (slew 10.0 ps, load 1529.03 fF; 1.92, 2.06, 1.58 ps against 1.59, 1.59, 1.61 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 67, 133, 267 | 159.80, 317.85, 633.98 | 1.69 | 1.77 | -0.08 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 67, 133, 267 | 147.94, 298.97, 600.92 | -2.88 | -2.93 | 0.05 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 67, 133, 267 | 133.02, 280.16, 574.28 | -13.79 | -13.82 | 0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 67, 133, 267 | 106.22, 252.76, 544.47 | -37.60 | -38.08 | 0.48 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 67, 133, 267 | 47.31, 194.38, 486.56 | -95.83 | -94.76 | -1.07 | 1.90 | yes |
| cell_fall (1 to Z) | 650.7 | 67, 133, 267 | -86.39, 61.89, 354.89 | -227.55 | -227.46 | -0.09 | 4.55 | yes |
| cell_fall (1 to Z) | 1500.0 | 67, 133, 267 | -394.02, -242.49, 52.20 | -528.79 | -529.23 | 0.44 | 10.58 | yes |
| cell_rise (0 to Z) | 10.0 | 16, 32, 64 | 60.90, 96.72, 168.21 | 25.38 | 25.16 | 0.22 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 16, 32, 64 | 66.03, 101.88, 173.36 | 30.58 | 30.38 | 0.20 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 16, 32, 64 | 77.02, 112.84, 184.23 | 41.69 | 41.56 | 0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 16, 32, 64 | 94.93, 130.64, 201.74 | 59.84 | 59.82 | 0.03 | 1.20 | yes |
| cell_rise (0 to Z) | 282.3 | 16, 32, 64 | 118.44, 154.14, 225.16 | 83.52 | 83.57 | -0.05 | 1.67 | yes |
| cell_rise (0 to Z) | 650.7 | 16, 32, 64 | 143.16, 179.00, 249.97 | 108.73 | 108.56 | 0.17 | 2.17 | yes |
| cell_rise (0 to Z) | 1500.0 | 16, 32, 64 | 149.29, 185.48, 256.53 | 115.74 | 115.32 | 0.41 | 2.31 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 27.89 | 27.77 | 0.06 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.55 | -0.58 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 36.06 | 35.97 | 0.04 | yes |
| cell_fall (1 to Z) | 38.1 | no | -8.40 | -8.38 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 51.85 | 50.69 | 0.45 | yes |
| cell_fall (1 to Z) | 87.8 | no | -26.16 | -25.95 | 0.10 | yes |
| cell_rise (0 to Z) | 202.4 | no | 73.55 | 71.69 | 0.51 | yes |
| cell_fall (1 to Z) | 202.4 | no | -66.10 | -66.42 | 0.10 | yes |
| cell_rise (0 to Z) | 466.5 | no | 99.13 | 96.06 | 0.62 | yes |
| cell_fall (1 to Z) | 466.5 | no | -161.26 | -161.11 | 0.02 | yes |
| cell_rise (0 to Z) | 1075.4 | no | 117.37 | 111.94 | 0.92 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -378.86 | -378.35 | 0.03 | yes |

## sky130_fd_sc_hd__einvp_1

L is 78.73 fF. The disable work ran 1033 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 35.9 | 4L to 16L | -0.90, -0.90, -0.89 | -0.89 | 0.00 of 1.00 | 0.00 | yes | 10.0 |
| 23.1 | TE | 17.3 | 67.3 | 32.5 | 4L to 16L | -3.67, -3.68, -3.68 | -3.69 | 0.00 of 1.00 | 0.00 | yes | 9.7 to 9.8 |
| 53.1 | TE | 39.8 | 89.8 | 25.4 | 4L to 16L | -9.94, -10.01, -10.05 | -10.08 | 0.00 of 1.00 | 0.03 | yes | 10.3 to 10.7 |
| 122.5 | TE | 91.9 | 141.9 | 9.7 | 4L to 16L | -24.48, -24.82, -24.99 | -25.16 | 0.00 of 1.00 | 0.17 | yes | 12.4 to 14.9 |
| 282.3 | TE | 211.7 | 261.7 | -26.3 | 4L to 16L | -56.51, -58.10, -58.93 | -59.73 | 0.03 of 1.19 | 0.83 | yes | 16.5 to 21.1 |
| 650.7 | TE | 488.1 | 538.1 | -109.2 | 4L to 32L | -123.03, -130.65, -134.78, -136.95 | -139.16 | 0.57 of 2.78 | 2.17 | yes | 26.8 to 28.3 |
| 1500.0 | TE | 1125.0 | 1175.0 | -300.2 | 4L to 64L | -246.90, -280.12, -299.92, -310.77, -316.47 | -322.17 | 0.15 of 6.44 | 5.70 | yes | 49.2 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 70.0 | 120.0 | 198.8 | 4L to 16L | 34.19, 34.12, 34.20 | 34.16 | 0.11 of 1.00 | 0.08 | yes | 82.0 |
| 23.1 | a_27_47# | 75.5 | 125.5 | 206.8 | 4L to 16L | 39.66, 39.61, 39.59 | 39.57 | 0.01 of 1.00 | 0.01 | yes | 87.4 to 87.8 |
| 53.1 | a_27_47# | 90.1 | 140.1 | 221.7 | 4L to 16L | 53.78, 53.75, 53.75 | 53.73 | 0.01 of 1.07 | 0.01 | yes | 103.4 |
| 122.5 | a_27_47# | 125.2 | 175.2 | 248.8 | 4L to 16L | 82.47, 82.44, 82.43 | 82.42 | 0.01 of 1.65 | 0.00 | yes | 137.4 to 137.5 |
| 282.3 | a_27_47# | 200.7 | 250.7 | 295.6 | 4L to 16L | 131.18, 131.11, 131.09 | 131.05 | 0.01 of 2.62 | 0.02 | yes | 197.7 to 198.6 |
| 650.7 | a_27_47# | 327.1 | 377.1 | 374.7 | 4L to 16L | 212.88, 212.71, 212.63 | 212.55 | 0.01 of 4.25 | 0.07 | yes | 285.2 to 288.8 |
| 1500.0 | a_27_47# | 542.7 | 592.7 | 510.8 | 4L to 16L | 351.36, 350.85, 350.60 | 350.35 | 0.00 of 7.01 | 0.25 | yes | 442.4 to 447.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -299.92, -299.88, -299.93 | -299.92, -299.89, -299.93 | 0.003 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 350.60, 350.90, 350.64 | 350.70, 351.00, 350.72 | 0.101 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 64L | -316.47, -316.46, -316.48 | -316.48, -316.46, -316.48 | 0.006 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -0.90, -0.90, -0.89 | -0.89, -0.89, -0.89 | 0.003 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 34.19, 34.35, 33.85 | 34.17, 34.34, 33.84 | 0.017 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 567, 1134, 2268 | 198.77, 363.66, 693.49 | 33.77 | 34.16 | -0.40 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 567, 1134, 2268 | 206.76, 373.84, 707.97 | 39.73 | 39.57 | 0.16 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 567, 1134, 2268 | 221.68, 389.50, 725.15 | 53.86 | 53.73 | 0.13 | 1.07 | yes |
| cell_fall (1 to Z) | 122.5 | 567, 1134, 2268 | 248.83, 415.30, 748.14 | 82.56 | 82.42 | 0.14 | 1.65 | yes |
| cell_fall (1 to Z) | 282.3 | 567, 1134, 2268 | 295.57, 460.70, 790.56 | 131.23 | 131.05 | 0.18 | 2.62 | yes |
| cell_fall (1 to Z) | 650.7 | 567, 1134, 2268 | 374.65, 539.44, 867.42 | 213.03 | 212.55 | 0.48 | 4.25 | yes |
| cell_fall (1 to Z) | 1500.0 | 567, 1134, 2268 | 510.78, 675.34, 1002.57 | 350.02 | 350.35 | -0.33 | 7.01 | yes |
| cell_rise (0 to Z) | 10.0 | 131, 262, 524 | 35.91, 72.74, 146.40 | -0.89 | -0.89 | 0.00 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 131, 262, 524 | 32.46, 68.86, 141.52 | -3.65 | -3.69 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 131, 262, 524 | 25.41, 61.77, 134.09 | -10.13 | -10.08 | -0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 131, 262, 524 | 9.70, 46.28, 118.60 | -25.22 | -25.16 | -0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 131, 262, 524 | -26.29, 11.00, 83.63 | -59.68 | -59.73 | 0.04 | 1.19 | yes |
| cell_rise (0 to Z) | 650.7 | 131, 262, 524 | -109.16, -70.15, 3.33 | -139.11 | -139.16 | 0.05 | 2.78 | yes |
| cell_rise (0 to Z) | 1500.0 | 131, 262, 524 | -300.15, -257.17, -181.68 | -322.20 | -322.17 | -0.03 | 6.44 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -2.32 | -2.29 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 36.54 | 36.87 | 0.16 | yes |
| cell_rise (0 to Z) | 38.1 | no | -6.85 | -6.88 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | 46.64 | 46.65 | 0.00 | yes |
| cell_rise (0 to Z) | 87.8 | no | -17.61 | -17.62 | 0.00 | yes |
| cell_fall (1 to Z) | 87.8 | no | 69.02 | 68.07 | 0.27 | yes |
| cell_rise (0 to Z) | 202.4 | no | -42.49 | -42.44 | 0.02 | yes |
| cell_fall (1 to Z) | 202.4 | no | 108.64 | 106.74 | 0.35 | yes |
| cell_rise (0 to Z) | 466.5 | no | -99.47 | -99.44 | 0.01 | yes |
| cell_fall (1 to Z) | 466.5 | no | 174.96 | 171.80 | 0.36 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -230.72 | -230.66 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 286.32 | 281.45 | 0.34 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.02 (+0.05 ps at slew 202.4 ps)
- cell_fall: 6 probes, worst share 0.36 (-3.16 ps at slew 466.5 ps)

## sky130_fd_sc_hd__einvp_8

L is 406.19 fF. The disable work ran 1066 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 35.2 | 4L to 16L | -0.90, -0.90, -0.89 | -0.90 | 0.01 of 1.00 | 0.01 | yes | 19.0 to 19.1 |
| 23.1 | TE | 17.3 | 67.3 | 31.8 | 4L to 16L | -3.65, -3.67, -3.68 | -3.69 | 0.00 of 1.00 | 0.01 | yes | 21.3 to 21.5 |
| 53.1 | TE | 39.8 | 89.8 | 24.7 | 4L to 16L | -9.87, -9.97, -10.03 | -10.08 | 0.00 of 1.00 | 0.06 | yes | 20.6 to 21.0 |
| 122.5 | TE | 91.9 | 141.9 | 9.0 | 4L to 16L | -24.13, -24.64, -24.91 | -25.17 | 0.01 of 1.00 | 0.26 | yes | 25.2 to 26.3 |
| 282.3 | TE | 211.7 | 261.7 | -26.9 | 4L to 32L | -54.84, -57.23, -58.48, -59.13 | -59.78 | 0.11 of 1.20 | 0.65 | yes | 37.9 to 40.4 |
| 650.7 | TE | 488.1 | 538.1 | -109.7 | 4L to 64L | -115.53, -126.35, -132.47, -135.75, -137.45 | -139.15 | 0.03 of 2.78 | 1.70 | yes | 63.4 to 68.2 |
| 1500.0 | TE | 1125.0 | 1175.0 | -300.6 | 4L to 128L | -217.76, -260.90, -288.73, -304.72, -313.32, -317.79 | -321.95 | 0.32 of 6.44 | 4.46 | yes | 125.0 to 134.6 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 173.8 | 223.8 | 209.4 | 4L to 16L | 67.54, 67.87, 67.53 | 67.70 | 0.50 of 1.35 | 0.34 | yes | 130.0 |
| 23.1 | a_27_47# | 179.5 | 229.5 | 217.8 | 4L to 16L | 73.52, 73.40, 73.37 | 73.31 | 0.02 of 1.47 | 0.04 | yes | 134.9 |
| 53.1 | a_27_47# | 193.7 | 243.7 | 233.3 | 4L to 16L | 87.55, 87.46, 87.42 | 87.37 | 0.01 of 1.75 | 0.04 | yes | 148.5 to 148.8 |
| 122.5 | a_27_47# | 227.2 | 277.2 | 266.2 | 4L to 16L | 120.06, 119.93, 119.89 | 119.83 | 0.02 of 2.40 | 0.04 | yes | 180.6 to 180.9 |
| 282.3 | a_27_47# | 306.4 | 356.4 | 333.4 | 4L to 16L | 188.45, 188.22, 188.13 | 188.02 | 0.02 of 3.76 | 0.09 | yes | 250.3 to 251.0 |
| 650.7 | a_27_47# | 486.6 | 536.6 | 451.8 | 4L to 16L | 308.95, 308.33, 308.04 | 307.73 | 0.02 of 6.15 | 0.29 | yes | 360.0 |
| 1500.0 | a_27_47# | 811.6 | 861.6 | 655.1 | 4L to 16L | 515.01, 513.27, 512.39 | 511.52 | 0.01 of 10.23 | 0.88 | yes | 550.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -288.73, -288.67, -288.75 | -288.72, -288.66, -288.75 | 0.010 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 512.39, 513.00, 511.95 | 512.44, 513.03, 512.01 | 0.065 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -317.79, -317.77, -317.79 | -317.79, -317.79, -317.79 | 0.013 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -0.90, -0.90, -0.89 | -0.88, -0.88, -0.89 | 0.015 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 67.54, 67.42, 67.32 | 67.52, 67.39, 67.31 | 0.024 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 67, 133, 267 | 209.44, 353.03, 637.93 | 70.45 | 67.70 | 2.75 | 1.35 | no |
| cell_fall (1 to Z) | 23.1 | 67, 133, 267 | 217.82, 363.39, 653.80 | 73.70 | 73.31 | 0.39 | 1.47 | yes |
| cell_fall (1 to Z) | 53.1 | 67, 133, 267 | 233.25, 380.33, 673.75 | 87.66 | 87.37 | 0.29 | 1.75 | yes |
| cell_fall (1 to Z) | 122.5 | 67, 133, 267 | 266.19, 414.03, 708.80 | 120.18 | 119.83 | 0.35 | 2.40 | yes |
| cell_fall (1 to Z) | 282.3 | 67, 133, 267 | 333.36, 481.54, 776.21 | 188.57 | 188.02 | 0.55 | 3.76 | yes |
| cell_fall (1 to Z) | 650.7 | 67, 133, 267 | 451.80, 599.81, 894.14 | 307.15 | 307.73 | -0.58 | 6.15 | yes |
| cell_fall (1 to Z) | 1500.0 | 67, 133, 267 | 655.06, 802.96, 1097.11 | 510.46 | 511.52 | -1.06 | 10.23 | yes |
| cell_rise (0 to Z) | 10.0 | 16, 32, 64 | 35.22, 71.34, 143.58 | -0.88 | -0.90 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 16, 32, 64 | 31.77, 67.47, 138.72 | -3.62 | -3.69 | 0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 16, 32, 64 | 24.73, 60.39, 131.31 | -10.10 | -10.08 | -0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 16, 32, 64 | 9.02, 44.90, 115.80 | -25.16 | -25.17 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 16, 32, 64 | -26.95, 9.64, 80.82 | -59.55 | -59.78 | 0.23 | 1.20 | yes |
| cell_rise (0 to Z) | 650.7 | 16, 32, 64 | -109.74, -71.40, 0.65 | -138.82 | -139.15 | 0.33 | 2.78 | yes |
| cell_rise (0 to Z) | 1500.0 | 16, 32, 64 | -300.56, -258.16, -184.06 | -321.54 | -321.95 | 0.42 | 6.44 | yes |

The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 10.0 ps give t_held 70.45 ps against the limit over the load 67.70 ps, 2.75 ps apart, over 1.35 ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -2.32 | -2.29 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 70.33 | 70.50 | 0.05 | yes |
| cell_rise (0 to Z) | 38.1 | no | -6.85 | -6.89 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | 80.27 | 80.34 | 0.02 | yes |
| cell_rise (0 to Z) | 87.8 | no | -17.62 | -17.62 | 0.00 | yes |
| cell_fall (1 to Z) | 87.8 | no | 103.75 | 103.60 | 0.03 | yes |
| cell_rise (0 to Z) | 202.4 | no | -42.47 | -42.47 | 0.00 | yes |
| cell_fall (1 to Z) | 202.4 | no | 155.49 | 153.93 | 0.20 | yes |
| cell_rise (0 to Z) | 466.5 | no | -99.47 | -99.47 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | no | 252.36 | 247.87 | 0.36 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -230.60 | -230.55 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 417.03 | 409.63 | 0.35 | yes |

## sky130_fd_sc_hd__einvn_4

L is 247.93 fF. The disable work ran 1228 transients, held runs and checks included.
The written tables hold 9 slews, the kit's 7 and 2 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 31.0 | 81.0 | 53.2 | 4L to 16L | 17.30, 17.19, 17.07 | 17.02 | 0.07 of 1.00 | 0.12 | yes | 38.5 to 38.6 |
| 23.1 | a_27_47# | 36.0 | 86.0 | 58.2 | 4L to 16L | 22.39, 22.38, 22.36 | 22.36 | 0.02 of 1.00 | 0.02 | yes | 43.2 |
| 53.1 | a_27_47# | 48.1 | 98.1 | 67.3 | 4L to 16L | 31.67, 31.69, 31.69 | 31.70 | 0.00 of 1.00 | 0.01 | yes | 53.9 to 54.0 |
| 122.5 | a_27_47# | 70.5 | 120.5 | 79.5 | 4L to 16L | 44.20, 44.22, 44.24 | 44.25 | 0.00 of 1.00 | 0.02 | yes | 68.6 to 69.2 |
| 282.3 | a_27_47# | 102.7 | 152.7 | 93.3 | 4L to 16L | 58.34, 58.35, 58.36 | 58.36 | 0.00 of 1.17 | 0.01 | yes | 87.8 to 89.1 |
| 650.7 | a_27_47# | 145.5 | 195.5 | 101.3 | 4L to 16L | 67.07, 66.85, 66.76 | 66.65 | 0.02 of 1.33 | 0.10 | yes | 105.0 to 105.9 |
| 1500.0 | a_27_47# | 190.2 | 240.2 | 77.1 | 4L to 16L | 45.40, 44.15, 43.53 | 42.91 | 0.02 of 1.00 | 0.61 | yes | 100.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 162.1 | 4L to 16L | 1.63, 1.63, 1.66 | 1.66 | 0.04 of 1.00 | 0.03 | yes | 32.0 to 32.5 |
| 23.1 | TE_B | 17.3 | 67.3 | 149.0 | 4L to 16L | -3.07, -3.08, -3.05 | -3.06 | 0.03 of 1.00 | 0.03 | yes | 32.8 to 33.0 |
| 53.1 | TE_B | 39.8 | 89.8 | 134.0 | 4L to 16L | -13.85, -13.89, -13.87 | -13.89 | 0.03 of 1.00 | 0.02 | yes | 31.5 |
| 122.5 | TE_B | 91.9 | 141.9 | 107.4 | 4L to 16L | -37.95, -38.06, -38.08 | -38.14 | 0.04 of 1.00 | 0.02 | yes | 18.4 |
| 282.3 | TE_B | 211.7 | 261.7 | 48.7 | 4L to 16L | -93.67, -94.23, -94.49 | -94.77 | 0.02 of 1.90 | 0.26 | yes | -9.8 to -9.7 |
| 650.7 | TE_B | 488.1 | 538.1 | -84.9 | 4L to 16L | -222.84, -225.15, -226.31 | -227.46 | 0.00 of 4.55 | 1.16 | yes | -70.7 to -70.5 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -392.3 | 4L to 16L | -508.98, -519.11, -524.41 | -529.48 | 0.23 of 10.59 | 5.30 | yes | -214.1 to -212.7 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 43.53, 43.54, 43.48 | 43.57, 43.55, 43.54 | 0.052 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -524.41, -524.62, -524.38 | -524.43, -524.63, -524.39 | 0.018 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 17.30, 17.30, 17.30 | 17.30, 17.30, 17.29 | 0.014 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 1.63, 1.64, 1.62 | 1.64, 1.64, 1.64 | 0.013 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 135, 270, 540 | 162.06, 322.40, 643.02 | 1.83 | 1.66 | 0.17 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 135, 270, 540 | 148.95, 300.96, 604.96 | -2.99 | -3.06 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 135, 270, 540 | 134.03, 282.22, 578.41 | -13.80 | -13.89 | 0.09 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 135, 270, 540 | 107.42, 255.15, 549.30 | -37.67 | -38.14 | 0.47 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 135, 270, 540 | 48.68, 197.13, 492.05 | -95.81 | -94.77 | -1.04 | 1.90 | yes |
| cell_fall (1 to Z) | 650.7 | 135, 270, 540 | -84.85, 64.93, 360.97 | -227.59 | -227.46 | -0.13 | 4.55 | yes |
| cell_fall (1 to Z) | 1500.0 | 135, 270, 540 | -392.35, -239.25, 58.66 | -528.87 | -529.48 | 0.61 | 10.59 | yes |
| cell_rise (0 to Z) | 10.0 | 32, 64, 128 | 53.16, 88.99, 160.64 | 17.34 | 17.02 | 0.33 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 32, 64, 128 | 58.20, 94.01, 165.62 | 22.43 | 22.36 | 0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 32, 64, 128 | 67.25, 102.98, 174.32 | 31.76 | 31.70 | 0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 32, 64, 128 | 79.46, 115.17, 186.30 | 44.34 | 44.25 | 0.09 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 32, 64, 128 | 93.32, 129.04, 200.14 | 58.27 | 58.36 | -0.09 | 1.17 | yes |
| cell_rise (0 to Z) | 650.7 | 32, 64, 128 | 101.34, 137.16, 208.24 | 66.66 | 66.65 | 0.01 | 1.33 | yes |
| cell_rise (0 to Z) | 1500.0 | 32, 64, 128 | 77.12, 113.24, 184.37 | 43.21 | 42.91 | 0.31 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 19.86 | 19.69 | 0.09 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.68 | -0.70 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 27.55 | 27.03 | 0.26 | yes |
| cell_fall (1 to Z) | 38.1 | no | -8.50 | -8.47 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 38.91 | 37.98 | 0.46 | yes |
| cell_fall (1 to Z) | 87.8 | no | -26.20 | -26.01 | 0.09 | yes |
| cell_rise (0 to Z) | 202.4 | no | 52.79 | 51.30 | 0.56 | yes |
| cell_fall (1 to Z) | 202.4 | no | -66.13 | -66.45 | 0.10 | yes |
| cell_rise (0 to Z) | 374.4 | no | 62.54 | 61.70 | 0.27 | yes |
| cell_fall (1 to Z) | 374.4 | no | -128.00 | -128.01 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 65.05 | 65.05 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -161.25 | -161.25 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 66.34 | 65.85 | 0.15 | yes |
| cell_fall (1 to Z) | 558.6 | no | -194.38 | -194.35 | 0.00 | yes |
| cell_rise (0 to Z) | 863.1 | no | 64.48 | 63.03 | 0.45 | yes |
| cell_fall (1 to Z) | 863.1 | no | -303.36 | -303.21 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 59.42 | 59.42 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -378.95 | -378.95 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 52.06 | 51.16 | 0.35 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -454.27 | -454.22 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.56 (-1.49 ps at slew 202.4 ps)
- cell_fall: 8 probes, worst share 0.10 (-0.32 ps at slew 202.4 ps)
