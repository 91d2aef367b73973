# Disable arcs at tt_025C_1v80, extracted netlist

Written by `unfloat-audit report --corner tt_025C_1v80 --variant extracted` from the cached ngspice runs of `make SET=all PROBES=full JOBS=3`.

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

L is 78.26 fF. The disable work ran 1228 transients, held runs and checks included.
The written tables hold 9 slews, the kit's 7 and 2 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 40.0 | 90.0 | 85.9 | 4L to 16L | 22.69, 22.67, 22.66 | 22.65 | 0.01 of 1.00 | 0.02 | yes | 35.6 to 35.7 |
| 23.1 | a_193_369# | 44.7 | 94.7 | 91.3 | 4L to 16L | 27.50, 27.50, 27.45 | 27.45 | 0.05 of 1.00 | 0.05 | yes | 41.0 |
| 53.1 | a_193_369# | 55.8 | 105.8 | 100.1 | 4L to 16L | 36.56, 36.54, 36.55 | 36.54 | 0.02 of 1.00 | 0.01 | yes | 52.4 |
| 122.5 | a_193_369# | 78.3 | 128.3 | 111.1 | 4L to 16L | 48.10, 48.11, 48.11 | 48.11 | 0.01 of 1.00 | 0.00 | yes | 67.8 to 68.0 |
| 282.3 | a_193_369# | 108.1 | 158.1 | 121.7 | 4L to 16L | 59.05, 59.03, 59.02 | 59.01 | 0.01 of 1.18 | 0.00 | yes | 84.1 to 84.9 |
| 650.7 | a_193_369# | 143.0 | 193.0 | 122.7 | 4L to 16L | 60.51, 60.32, 60.24 | 60.15 | 0.02 of 1.20 | 0.08 | yes | 100.6 to 102.4 |
| 1500.0 | a_193_369# | 171.0 | 221.0 | 88.8 | 4L to 16L | 28.20, 27.36, 26.97 | 26.55 | 0.03 of 1.00 | 0.39 | yes | 101.9 to 106.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 148.9 | 4L to 16L | 5.45, 5.45, 5.42 | 5.42 | 0.04 of 1.00 | 0.04 | yes | 29.7 to 31.8 |
| 23.1 | TE_B | 17.3 | 67.3 | 131.6 | 4L to 16L | 2.03, 2.03, 2.00 | 2.00 | 0.04 of 1.00 | 0.04 | yes | 27.1 to 27.2 |
| 53.1 | TE_B | 39.8 | 89.8 | 115.2 | 4L to 16L | -5.93, -5.94, -5.97 | -5.98 | 0.03 of 1.00 | 0.03 | yes | 28.3 to 28.5 |
| 122.5 | TE_B | 91.9 | 141.9 | 93.3 | 4L to 16L | -23.47, -23.55, -23.61 | -23.65 | 0.02 of 1.00 | 0.06 | yes | 25.1 to 25.2 |
| 282.3 | TE_B | 211.7 | 261.7 | 49.0 | 4L to 16L | -63.19, -63.70, -63.98 | -64.23 | 0.02 of 1.28 | 0.28 | yes | 15.6 to 16.0 |
| 650.7 | TE_B | 488.1 | 538.1 | -48.4 | 4L to 16L | -154.52, -156.91, -158.14 | -159.33 | 0.04 of 3.19 | 1.23 | yes | -6.4 to -6.0 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -270.5 | 4L to 16L | -352.58, -363.75, -369.59 | -375.18 | 0.26 of 7.50 | 5.84 | yes | -58.6 to -58.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 26.97, 27.02, 26.88 | 27.04, 27.10, 26.90 | 0.085 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -369.59, -369.76, -369.58 | -369.60, -369.76, -369.59 | 0.011 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 22.69, 22.69, 22.67 | 22.68, 22.67, 22.68 | 0.024 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 5.45, 5.45, 5.45 | 5.47, 5.49, 5.44 | 0.042 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 541, 1082, 2164 | 148.91, 292.15, 578.61 | 5.70 | 5.42 | 0.28 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 541, 1082, 2164 | 131.57, 261.09, 519.90 | 2.52 | 2.00 | 0.52 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 541, 1082, 2164 | 115.19, 236.68, 479.30 | -5.57 | -5.98 | 0.41 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 541, 1082, 2164 | 93.27, 211.97, 448.26 | -23.18 | -23.65 | 0.47 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 541, 1082, 2164 | 48.98, 166.79, 400.41 | -64.85 | -64.23 | -0.61 | 1.28 | yes |
| cell_fall (1 to Z) | 650.7 | 541, 1082, 2164 | -48.39, 69.66, 302.27 | -159.49 | -159.33 | -0.15 | 3.19 | yes |
| cell_fall (1 to Z) | 1500.0 | 541, 1082, 2164 | -270.55, -149.91, 83.21 | -374.89 | -375.18 | 0.29 | 7.50 | yes |
| cell_rise (0 to Z) | 10.0 | 173, 346, 692 | 85.92, 149.15, 275.57 | 22.78 | 22.65 | 0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 173, 346, 692 | 91.33, 155.19, 282.92 | 27.46 | 27.45 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 173, 346, 692 | 100.08, 163.69, 290.84 | 36.59 | 36.54 | 0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 173, 346, 692 | 111.14, 174.63, 301.33 | 48.23 | 48.11 | 0.12 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 173, 346, 692 | 121.73, 185.36, 312.17 | 59.00 | 59.01 | -0.01 | 1.18 | yes |
| cell_rise (0 to Z) | 650.7 | 173, 346, 692 | 122.67, 186.54, 313.69 | 59.98 | 60.15 | -0.16 | 1.20 | yes |
| cell_rise (0 to Z) | 1500.0 | 173, 346, 692 | 88.78, 153.07, 280.55 | 26.67 | 26.55 | 0.12 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 25.20 | 25.05 | 0.07 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.73 | 3.71 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 32.44 | 31.99 | 0.22 | yes |
| cell_fall (1 to Z) | 38.1 | no | -1.99 | -1.99 | 0.00 | yes |
| cell_rise (0 to Z) | 87.8 | no | 43.35 | 42.33 | 0.47 | yes |
| cell_fall (1 to Z) | 87.8 | no | -14.94 | -14.81 | 0.06 | yes |
| cell_rise (0 to Z) | 202.4 | no | 55.12 | 53.56 | 0.56 | yes |
| cell_fall (1 to Z) | 202.4 | no | -43.70 | -43.94 | 0.11 | yes |
| cell_rise (0 to Z) | 374.4 | no | 61.27 | 60.47 | 0.26 | yes |
| cell_fall (1 to Z) | 374.4 | no | -88.08 | -88.07 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 61.93 | 61.93 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -111.91 | -111.91 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 61.47 | 61.04 | 0.14 | yes |
| cell_fall (1 to Z) | 558.6 | no | -135.65 | -135.62 | 0.00 | yes |
| cell_rise (0 to Z) | 863.1 | no | 54.70 | 53.51 | 0.43 | yes |
| cell_fall (1 to Z) | 863.1 | no | -213.64 | -213.51 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 46.88 | 46.88 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -267.68 | -267.68 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 37.36 | 36.71 | 0.33 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -321.52 | -321.43 | 0.01 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.56 (-1.55 ps at slew 202.4 ps)
- cell_fall: 8 probes, worst share 0.11 (-0.24 ps at slew 202.4 ps)

## sky130_fd_sc_hd__ebufn_2

L is 128.19 fF. The disable work ran 1228 transients, held runs and checks included.
The written tables hold 9 slews, the kit's 7 and 2 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 52.2 | 102.2 | 93.2 | 4L to 16L | 28.25, 28.20, 28.11 | 28.08 | 0.07 of 1.00 | 0.10 | yes | 46.7 |
| 23.1 | a_214_47# | 56.9 | 106.9 | 98.4 | 4L to 16L | 33.07, 33.06, 33.02 | 33.01 | 0.03 of 1.00 | 0.04 | yes | 52.0 |
| 53.1 | a_214_47# | 68.0 | 118.0 | 108.9 | 4L to 16L | 43.26, 43.30, 43.29 | 43.31 | 0.03 of 1.00 | 0.01 | yes | 63.4 to 63.7 |
| 122.5 | a_214_47# | 93.5 | 143.5 | 123.8 | 4L to 16L | 58.55, 58.55, 58.55 | 58.55 | 0.00 of 1.17 | 0.00 | yes | 83.5 |
| 282.3 | a_214_47# | 130.5 | 180.5 | 140.2 | 4L to 16L | 75.32, 75.26, 75.22 | 75.19 | 0.00 of 1.50 | 0.03 | yes | 108.4 to 109.4 |
| 650.7 | a_214_47# | 177.1 | 227.1 | 150.0 | 4L to 16L | 85.95, 85.60, 85.44 | 85.27 | 0.01 of 1.71 | 0.16 | yes | 137.0 |
| 1500.0 | a_214_47# | 222.8 | 272.8 | 129.7 | 4L to 16L | 68.07, 66.76, 66.09 | 65.44 | 0.02 of 1.31 | 0.67 | yes | 157.1 to 159.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 153.0 | 4L to 16L | 5.40, 5.38, 5.37 | 5.36 | 0.00 of 1.00 | 0.01 | yes | 37.4 to 37.7 |
| 23.1 | TE_B | 17.3 | 67.3 | 136.6 | 4L to 16L | 1.98, 1.96, 1.94 | 1.93 | 0.01 of 1.00 | 0.02 | yes | 35.8 to 37.1 |
| 53.1 | TE_B | 39.8 | 89.8 | 119.2 | 4L to 16L | -5.99, -6.03, -6.06 | -6.08 | 0.00 of 1.00 | 0.02 | yes | 35.3 to 38.5 |
| 122.5 | TE_B | 91.9 | 141.9 | 96.0 | 4L to 16L | -23.53, -23.66, -23.74 | -23.80 | 0.01 of 1.00 | 0.07 | yes | 27.9 to 34.4 |
| 282.3 | TE_B | 211.7 | 261.7 | 51.3 | 4L to 16L | -63.58, -64.24, -64.59 | -64.92 | 0.02 of 1.30 | 0.35 | yes | 11.9 to 22.7 |
| 650.7 | TE_B | 488.1 | 538.1 | -46.6 | 4L to 16L | -155.04, -157.91, -159.38 | -160.82 | 0.04 of 3.22 | 1.47 | yes | -23.2 to -2.2 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -270.2 | 4L to 16L | -351.21, -364.41, -371.38 | -377.98 | 0.37 of 7.56 | 6.96 | yes | -103.7 to -60.9 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 66.09, 66.15, 65.99 | 66.03, 66.07, 65.98 | 0.083 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -371.38, -371.52, -371.31 | -371.37, -371.52, -371.29 | 0.016 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 28.25, 28.24, 28.27 | 28.29, 28.27, 28.30 | 0.036 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 5.40, 5.42, 5.30 | 5.51, 5.54, 5.43 | 0.129 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 269, 538, 1076 | 153.01, 300.40, 595.12 | 5.75 | 5.36 | 0.40 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 269, 538, 1076 | 136.56, 271.12, 540.09 | 2.29 | 1.93 | 0.36 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 269, 538, 1076 | 119.17, 244.74, 495.58 | -5.79 | -6.08 | 0.28 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 269, 538, 1076 | 96.02, 217.87, 460.36 | -23.42 | -23.80 | 0.39 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 269, 538, 1076 | 51.31, 172.06, 411.69 | -65.69 | -64.92 | -0.77 | 1.30 | yes |
| cell_fall (1 to Z) | 650.7 | 269, 538, 1076 | -46.58, 74.81, 314.03 | -160.84 | -160.82 | -0.02 | 3.22 | yes |
| cell_fall (1 to Z) | 1500.0 | 269, 538, 1076 | -270.16, -145.43, 95.59 | -378.02 | -377.98 | -0.05 | 7.56 | yes |
| cell_rise (0 to Z) | 10.0 | 85, 170, 341 | 93.21, 158.14, 288.00 | 28.29 | 28.08 | 0.21 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 85, 170, 341 | 98.42, 163.81, 294.53 | 33.14 | 33.01 | 0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 85, 170, 341 | 108.88, 174.55, 305.83 | 43.35 | 43.31 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 85, 170, 341 | 123.81, 189.58, 320.79 | 58.69 | 58.55 | 0.14 | 1.17 | yes |
| cell_rise (0 to Z) | 282.3 | 85, 170, 341 | 140.19, 206.12, 337.52 | 75.19 | 75.19 | -0.01 | 1.50 | yes |
| cell_rise (0 to Z) | 650.7 | 85, 170, 341 | 150.02, 216.17, 347.84 | 85.13 | 85.27 | -0.14 | 1.71 | yes |
| cell_rise (0 to Z) | 1500.0 | 85, 170, 341 | 129.66, 196.13, 327.92 | 65.49 | 65.44 | 0.06 | 1.31 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 30.73 | 30.55 | 0.09 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.69 | 3.64 | 0.02 | yes |
| cell_rise (0 to Z) | 38.1 | no | 38.37 | 38.16 | 0.10 | yes |
| cell_fall (1 to Z) | 38.1 | no | -2.10 | -2.07 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 52.11 | 50.93 | 0.45 | yes |
| cell_fall (1 to Z) | 87.8 | no | -15.10 | -14.94 | 0.08 | yes |
| cell_rise (0 to Z) | 202.4 | no | 68.70 | 66.87 | 0.53 | yes |
| cell_fall (1 to Z) | 202.4 | no | -44.14 | -44.36 | 0.10 | yes |
| cell_rise (0 to Z) | 374.4 | no | 80.05 | 79.11 | 0.24 | yes |
| cell_fall (1 to Z) | 374.4 | no | -89.01 | -88.99 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 83.02 | 83.02 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -113.05 | -113.05 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 84.65 | 84.14 | 0.12 | yes |
| cell_fall (1 to Z) | 558.6 | no | -136.96 | -136.94 | 0.00 | yes |
| cell_rise (0 to Z) | 863.1 | no | 83.83 | 82.41 | 0.34 | yes |
| cell_fall (1 to Z) | 863.1 | no | -215.46 | -215.32 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 79.55 | 79.55 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -269.83 | -269.83 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 73.25 | 72.49 | 0.21 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -323.98 | -323.90 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.53 (-1.83 ps at slew 202.4 ps)
- cell_fall: 8 probes, worst share 0.10 (-0.23 ps at slew 202.4 ps)

## sky130_fd_sc_hd__ebufn_8

L is 390.62 fF. The disable work ran 1125 transients, held runs and checks included.
The written tables hold 8 slews, the kit's 7 and 1 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 85.3 | 135.3 | 95.4 | 4L to 16L | 41.93, 42.03, 42.02 | 42.07 | 0.05 of 1.00 | 0.01 | yes | 70.5 to 70.6 |
| 23.1 | a_301_47# | 89.9 | 139.9 | 104.6 | 4L to 16L | 47.14, 47.05, 47.03 | 46.98 | 0.03 of 1.00 | 0.02 | yes | 74.5 to 75.1 |
| 53.1 | a_301_47# | 101.1 | 151.1 | 116.3 | 4L to 16L | 58.01, 57.95, 57.90 | 57.87 | 0.02 of 1.16 | 0.05 | yes | 84.5 to 85.5 |
| 122.5 | a_301_47# | 127.7 | 177.7 | 137.9 | 4L to 16L | 79.80, 79.73, 79.72 | 79.69 | 0.02 of 1.59 | 0.01 | yes | 110.0 to 110.5 |
| 282.3 | a_301_47# | 181.0 | 231.0 | 166.5 | 4L to 16L | 108.84, 108.60, 108.49 | 108.38 | 0.02 of 2.17 | 0.10 | yes | 149.1 to 150.2 |
| 650.7 | a_301_47# | 253.3 | 303.3 | 194.5 | 4L to 16L | 138.31, 137.46, 137.08 | 136.66 | 0.04 of 2.73 | 0.38 | yes | 201.5 to 201.7 |
| 1500.0 | a_301_47# | 337.2 | 387.2 | 199.9 | 4L to 16L | 148.01, 145.30, 143.97 | 142.61 | 0.02 of 2.85 | 1.34 | yes | 251.3 to 253.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 168.4 | 4L to 16L | 4.55, 4.46, 4.45 | 4.41 | 0.04 of 1.00 | 0.01 | yes | 51.5 to 51.6 |
| 23.1 | TE_B | 17.3 | 67.3 | 153.2 | 4L to 16L | 1.08, 0.99, 1.00 | 0.95 | 0.06 of 1.00 | 0.01 | yes | 52.6 to 52.7 |
| 53.1 | TE_B | 39.8 | 89.8 | 137.5 | 4L to 16L | -6.86, -6.99, -6.99 | -7.05 | 0.07 of 1.00 | 0.00 | yes | 53.1 to 53.2 |
| 122.5 | TE_B | 91.9 | 141.9 | 115.0 | 4L to 16L | -24.23, -24.50, -24.56 | -24.70 | 0.07 of 1.00 | 0.07 | yes | 48.5 |
| 282.3 | TE_B | 211.7 | 261.7 | 70.7 | 4L to 16L | -63.85, -64.83, -65.28 | -65.76 | 0.04 of 1.32 | 0.45 | yes | 31.9 |
| 650.7 | TE_B | 488.1 | 538.1 | -27.3 | 4L to 16L | -153.77, -157.64, -159.59 | -161.52 | 0.01 of 3.23 | 1.94 | yes | -0.5 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -251.2 | 4L to 32L | -343.63, -360.65, -369.77, -374.53 | -379.35 | 1.08 of 7.59 | 4.76 | yes | -68.8 to -68.2 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 143.97, 143.99, 143.89 | 143.96, 143.97, 143.91 | 0.021 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -369.77, -369.94, -369.71 | -369.80, -369.98, -369.73 | 0.040 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 32L | -374.53, -374.70, -374.41 | -374.53, -374.70, -374.41 | 0.004 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 41.93, 41.80, 42.15 | 41.89, 41.75, 42.10 | 0.055 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.55, 4.59, 4.43 | 4.53, 4.55, 4.45 | 0.035 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 65, 130, 261 | 168.40, 332.26, 659.94 | 4.65 | 4.41 | 0.24 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 65, 130, 261 | 153.23, 305.55, 610.07 | 1.12 | 0.95 | 0.18 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 65, 130, 261 | 137.50, 282.39, 571.91 | -6.89 | -7.05 | 0.16 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 65, 130, 261 | 114.98, 256.76, 539.01 | -24.18 | -24.70 | 0.52 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 65, 130, 261 | 70.66, 211.62, 491.68 | -66.55 | -65.76 | -0.79 | 1.32 | yes |
| cell_fall (1 to Z) | 650.7 | 65, 130, 261 | -27.27, 114.32, 393.82 | -161.46 | -161.52 | 0.06 | 3.23 | yes |
| cell_fall (1 to Z) | 1500.0 | 65, 130, 261 | -251.22, -106.52, 174.17 | -378.49 | -379.35 | 0.87 | 7.59 | yes |
| cell_rise (0 to Z) | 10.0 | 21, 42, 84 | 95.45, 149.17, 256.33 | 42.32 | 42.07 | 0.25 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 21, 42, 84 | 104.57, 162.59, 278.30 | 47.21 | 46.98 | 0.23 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 21, 42, 84 | 116.28, 175.00, 292.16 | 58.12 | 57.87 | 0.25 | 1.16 | yes |
| cell_rise (0 to Z) | 122.5 | 21, 42, 84 | 137.92, 196.90, 314.42 | 79.80 | 79.69 | 0.11 | 1.59 | yes |
| cell_rise (0 to Z) | 282.3 | 21, 42, 84 | 166.47, 225.58, 343.33 | 108.30 | 108.38 | -0.08 | 2.17 | yes |
| cell_rise (0 to Z) | 650.7 | 21, 42, 84 | 194.55, 253.94, 371.93 | 136.72 | 136.66 | 0.06 | 2.73 | yes |
| cell_rise (0 to Z) | 1500.0 | 21, 42, 84 | 199.93, 259.79, 378.10 | 142.86 | 142.61 | 0.26 | 2.85 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 44.49 | 44.53 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 2.71 | 2.68 | 0.02 | yes |
| cell_rise (0 to Z) | 38.1 | no | 52.49 | 52.43 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | -3.08 | -3.05 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 69.79 | 68.78 | 0.29 | yes |
| cell_fall (1 to Z) | 87.8 | no | -16.06 | -15.88 | 0.09 | yes |
| cell_rise (0 to Z) | 202.4 | no | 96.45 | 94.03 | 0.50 | yes |
| cell_fall (1 to Z) | 202.4 | no | -45.02 | -45.23 | 0.10 | yes |
| cell_rise (0 to Z) | 466.5 | no | 126.30 | 122.52 | 0.60 | yes |
| cell_fall (1 to Z) | 466.5 | no | -113.81 | -113.64 | 0.03 | yes |
| cell_rise (0 to Z) | 863.1 | no | 143.09 | 141.09 | 0.28 | yes |
| cell_fall (1 to Z) | 863.1 | no | -216.12 | -215.97 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 145.51 | 145.51 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -270.42 | -270.42 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 145.13 | 144.06 | 0.15 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -325.09 | -324.89 | 0.01 | yes |

Off-grid check (full probes):

- cell_rise: 7 probes, worst share 0.60 (-3.78 ps at slew 466.5 ps)
- cell_fall: 7 probes, worst share 0.10 (-0.22 ps at slew 202.4 ps)

## sky130_fd_sc_hd__einvp_1

L is 78.84 fF. The disable work ran 1055 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-07 with the largest step tau/400 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 28.1 | 4L to 16L | 0.88, 0.87, 0.88 | 0.88 | 0.02 of 1.00 | 0.01 | yes | 12.9 |
| 23.1 | TE | 17.3 | 67.3 | 24.1 | 4L to 16L | -1.24, -1.26, -1.25 | -1.26 | 0.02 of 1.00 | 0.01 | yes | 13.9 |
| 53.1 | TE | 39.8 | 89.8 | 18.3 | 4L to 16L | -5.76, -5.82, -5.83 | -5.86 | 0.01 of 1.00 | 0.02 | yes | 13.2 to 13.3 |
| 122.5 | TE | 91.9 | 141.9 | 6.5 | 4L to 16L | -16.22, -16.50, -16.64 | -16.79 | 0.01 of 1.00 | 0.14 | yes | 16.4 |
| 282.3 | TE | 211.7 | 261.7 | -19.8 | 4L to 16L | -38.97, -40.36, -41.07 | -41.77 | 0.02 of 1.00 | 0.71 | yes | 17.0 |
| 650.7 | TE | 488.1 | 538.1 | -80.2 | 4L to 32L | -84.41, -91.24, -94.91, -96.82 | -98.76 | 0.43 of 1.98 | 1.91 | yes | 28.3 |
| 1500.0 | TE | 1125.0 | 1175.0 | -219.0 | 4L to 128L | -160.54, -191.72, -209.88, -219.70, -224.83, -227.45 | -230.01 | 0.07 of 4.60 | 2.62 | yes | 43.9 to 44.2 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 137.9 | 187.9 | 305.0 | 4L to 16L | 61.67, 61.46, 61.46 | 61.36 | 0.11 of 1.23 | 0.00 | yes | 95.7 to 95.9 |
| 23.1 | a_27_47# | 142.1 | 192.1 | 309.3 | 4L to 16L | 65.99, 65.90, 65.88 | 65.83 | 0.03 of 1.32 | 0.02 | yes | 100.9 |
| 53.1 | a_27_47# | 154.8 | 204.8 | 321.4 | 4L to 16L | 78.43, 78.39, 78.39 | 78.36 | 0.03 of 1.57 | 0.00 | yes | 115.7 |
| 122.5 | a_27_47# | 186.9 | 236.9 | 350.1 | 4L to 16L | 108.13, 108.13, 108.12 | 108.12 | 0.00 of 2.16 | 0.00 | yes | 148.8 to 149.5 |
| 282.3 | a_27_47# | 263.0 | 313.0 | 403.5 | 4L to 16L | 163.97, 163.91, 163.89 | 163.86 | 0.01 of 3.28 | 0.02 | yes | 212.1 |
| 650.7 | a_27_47# | 410.2 | 460.2 | 492.4 | 4L to 16L | 255.88, 255.63, 255.55 | 255.43 | 0.05 of 5.11 | 0.08 | yes | 309.0 to 309.2 |
| 1500.0 | a_27_47# | 650.6 | 700.6 | 644.2 | 4L to 16L | 410.17, 409.46, 409.12 | 408.76 | 0.01 of 8.18 | 0.34 | yes | 457.1 to 459.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -209.88, -209.88, -209.87 | -209.87, -209.87, -209.87 | 0.008 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 409.13, 409.57, 408.81 | 409.12, 409.51, 409.04 | 0.230 | no | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 1500.0 | 16L | 409.12, 409.51, 409.04 | 409.15, 409.54, 409.04 | 0.033 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -227.45, -227.45, -227.44 | -227.45, -227.46, -227.45 | 0.007 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 0.88, 0.89, 0.87 | 0.66, 0.66, 0.66 | 0.224 | no |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 61.67, 61.72, 61.54 | 61.69, 61.73, 61.55 | 0.014 | yes |

The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise.einvp_1.tt_025C_1v80.extracted: opening the tails 500 ps later moves the rise disable constants by 0.22 ps, over 0.2 ps (slew 10.0 ps, load 315.36 fF; 0.88, 0.89, 0.87 ps against 0.66, 0.66, 0.66 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 541, 1082, 2164 | 304.95, 548.68, 1035.86 | 61.79 | 61.36 | 0.44 | 1.23 | yes |
| cell_fall (1 to Z) | 23.1 | 541, 1082, 2164 | 309.34, 553.11, 1040.44 | 66.01 | 65.83 | 0.19 | 1.32 | yes |
| cell_fall (1 to Z) | 53.1 | 541, 1082, 2164 | 321.38, 564.77, 1051.34 | 78.43 | 78.36 | 0.07 | 1.57 | yes |
| cell_fall (1 to Z) | 122.5 | 541, 1082, 2164 | 350.13, 592.74, 1077.61 | 108.20 | 108.12 | 0.08 | 2.16 | yes |
| cell_fall (1 to Z) | 282.3 | 541, 1082, 2164 | 403.46, 644.39, 1125.53 | 163.96 | 163.86 | 0.10 | 3.28 | yes |
| cell_fall (1 to Z) | 650.7 | 541, 1082, 2164 | 492.39, 732.62, 1211.28 | 255.76 | 255.43 | 0.33 | 5.11 | yes |
| cell_fall (1 to Z) | 1500.0 | 541, 1082, 2164 | 644.16, 883.80, 1361.40 | 407.90 | 408.76 | -0.86 | 8.18 | yes |
| cell_rise (0 to Z) | 10.0 | 173, 346, 692 | 28.05, 55.48, 110.30 | 0.67 | 0.88 | -0.21 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 173, 346, 692 | 24.11, 49.83, 101.18 | -1.45 | -1.26 | -0.19 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 173, 346, 692 | 18.25, 43.41, 93.23 | -5.94 | -5.86 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 173, 346, 692 | 6.50, 31.57, 80.93 | -17.01 | -16.79 | -0.22 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 173, 346, 692 | -19.84, 5.75, 55.08 | -41.73 | -41.77 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 173, 346, 692 | -80.17, -53.05, -3.10 | -98.68 | -98.76 | 0.07 | 1.98 | yes |
| cell_rise (0 to Z) | 1500.0 | 173, 346, 692 | -219.04, -188.16, -136.39 | -229.95 | -230.01 | 0.06 | 4.60 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -0.21 | -0.19 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 63.50 | 63.59 | 0.03 | yes |
| cell_rise (0 to Z) | 38.1 | no | -3.55 | -3.56 | 0.01 | yes |
| cell_fall (1 to Z) | 38.1 | no | 71.95 | 72.10 | 0.04 | yes |
| cell_rise (0 to Z) | 87.8 | no | -11.31 | -11.32 | 0.01 | yes |
| cell_fall (1 to Z) | 87.8 | no | 93.39 | 93.24 | 0.03 | yes |
| cell_rise (0 to Z) | 202.4 | no | -29.33 | -29.28 | 0.03 | yes |
| cell_fall (1 to Z) | 202.4 | no | 138.27 | 135.99 | 0.33 | yes |
| cell_rise (0 to Z) | 466.5 | no | -70.32 | -70.26 | 0.02 | yes |
| cell_fall (1 to Z) | 466.5 | no | 213.50 | 209.64 | 0.36 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -164.40 | -164.38 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 337.45 | 332.09 | 0.32 | yes |

## sky130_fd_sc_hd__einvp_8

L is 413.24 fF. The disable work ran 1088 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 42.6 | 4L to 16L | 0.76, 0.73, 0.73 | 0.72 | 0.01 of 1.00 | 0.00 | yes | 22.7 |
| 23.1 | TE | 17.3 | 67.3 | 38.9 | 4L to 16L | -1.31, -1.35, -1.37 | -1.39 | 0.00 of 1.00 | 0.02 | yes | 25.1 to 25.3 |
| 53.1 | TE | 39.8 | 89.8 | 33.2 | 4L to 16L | -5.72, -5.83, -5.89 | -5.94 | 0.00 of 1.00 | 0.06 | yes | 24.2 to 24.8 |
| 122.5 | TE | 91.9 | 141.9 | 21.5 | 4L to 16L | -15.86, -16.32, -16.56 | -16.80 | 0.01 of 1.00 | 0.24 | yes | 26.7 to 28.8 |
| 282.3 | TE | 211.7 | 261.7 | -4.7 | 4L to 32L | -37.41, -39.52, -40.63, -41.20 | -41.78 | 0.10 of 1.00 | 0.57 | yes | 37.8 to 41.1 |
| 650.7 | TE | 488.1 | 538.1 | -64.9 | 4L to 64L | -77.60, -87.42, -92.89, -95.77, -97.26 | -98.76 | 0.01 of 1.98 | 1.49 | yes | 63.8 to 67.6 |
| 1500.0 | TE | 1125.0 | 1175.0 | -203.5 | 4L to 128L | -132.84, -174.24, -199.96, -214.40, -222.09, -226.07 | -229.84 | 0.21 of 4.60 | 3.98 | yes | 116.1 to 124.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 222.1 | 272.1 | 272.1 | 4L to 16L | 91.65, 90.73, 90.96 | 90.51 | 0.69 of 1.81 | 0.23 | yes | 149.5 to 150.4 |
| 23.1 | a_27_47# | 227.3 | 277.3 | 278.1 | 4L to 16L | 97.18, 97.00, 96.91 | 96.82 | 0.01 of 1.94 | 0.10 | yes | 153.3 to 154.7 |
| 53.1 | a_27_47# | 239.9 | 289.9 | 291.2 | 4L to 16L | 109.94, 109.81, 109.73 | 109.67 | 0.01 of 2.19 | 0.08 | yes | 167.2 |
| 122.5 | a_27_47# | 271.0 | 321.0 | 321.2 | 4L to 16L | 140.10, 139.97, 139.90 | 139.83 | 0.01 of 2.80 | 0.07 | yes | 196.5 |
| 282.3 | a_27_47# | 345.1 | 395.1 | 386.2 | 4L to 16L | 206.15, 205.90, 205.77 | 205.65 | 0.00 of 4.11 | 0.13 | yes | 262.4 to 262.8 |
| 650.7 | a_27_47# | 516.5 | 566.5 | 499.7 | 4L to 16L | 322.17, 321.47, 321.12 | 320.77 | 0.00 of 6.42 | 0.35 | yes | 366.7 to 369.4 |
| 1500.0 | a_27_47# | 815.4 | 865.4 | 685.5 | 4L to 16L | 511.48, 509.58, 508.60 | 507.65 | 0.02 of 10.15 | 0.98 | yes | 529.8 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -199.96, -199.95, -199.96 | -199.94, -199.93, -199.95 | 0.018 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 508.60, 509.11, 508.26 | 508.64, 509.13, 508.33 | 0.070 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -226.07, -226.07, -226.06 | -226.07, -226.07, -226.07 | 0.004 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 0.76, 0.78, 0.71 | 0.63, 0.65, 0.60 | 0.126 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 91.65, 91.44, 91.76 | 91.66, 91.44, 91.77 | 0.015 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 65, 130, 261 | 272.07, 453.82, 816.39 | 92.15 | 90.51 | 1.64 | 1.81 | yes |
| cell_fall (1 to Z) | 23.1 | 65, 130, 261 | 278.12, 460.69, 825.28 | 96.64 | 96.82 | -0.18 | 1.94 | yes |
| cell_fall (1 to Z) | 53.1 | 65, 130, 261 | 291.18, 474.44, 840.04 | 109.75 | 109.67 | 0.08 | 2.19 | yes |
| cell_fall (1 to Z) | 122.5 | 65, 130, 261 | 321.23, 504.53, 870.07 | 140.07 | 139.83 | 0.24 | 2.80 | yes |
| cell_fall (1 to Z) | 282.3 | 65, 130, 261 | 386.17, 569.24, 933.96 | 205.94 | 205.65 | 0.29 | 4.11 | yes |
| cell_fall (1 to Z) | 650.7 | 65, 130, 261 | 499.66, 682.14, 1045.49 | 320.42 | 320.77 | -0.34 | 6.42 | yes |
| cell_fall (1 to Z) | 1500.0 | 65, 130, 261 | 685.54, 867.66, 1230.25 | 506.70 | 507.65 | -0.95 | 10.15 | yes |
| cell_rise (0 to Z) | 10.0 | 21, 42, 84 | 42.60, 84.60, 168.60 | 0.62 | 0.72 | -0.10 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 21, 42, 84 | 38.90, 79.44, 160.42 | -1.47 | -1.39 | -0.08 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 21, 42, 84 | 33.18, 73.25, 152.92 | -5.93 | -5.94 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 21, 42, 84 | 21.49, 61.56, 140.88 | -16.97 | -16.80 | -0.17 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 21, 42, 84 | -4.73, 35.95, 115.43 | -41.63 | -41.78 | 0.15 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 21, 42, 84 | -64.87, -22.45, 57.97 | -98.45 | -98.76 | 0.31 | 1.98 | yes |
| cell_rise (0 to Z) | 1500.0 | 21, 42, 84 | -203.49, -157.09, -74.53 | -229.41 | -229.84 | 0.43 | 4.60 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -0.35 | -0.34 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 94.14 | 93.66 | 0.10 | yes |
| cell_rise (0 to Z) | 38.1 | no | -3.65 | -3.67 | 0.01 | yes |
| cell_fall (1 to Z) | 38.1 | no | 103.20 | 103.24 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | -11.35 | -11.37 | 0.01 | yes |
| cell_fall (1 to Z) | 87.8 | no | 124.76 | 124.75 | 0.00 | yes |
| cell_rise (0 to Z) | 202.4 | no | -29.28 | -29.29 | 0.00 | yes |
| cell_fall (1 to Z) | 202.4 | no | 173.91 | 172.74 | 0.13 | yes |
| cell_rise (0 to Z) | 466.5 | no | -70.31 | -70.27 | 0.01 | yes |
| cell_fall (1 to Z) | 466.5 | no | 268.19 | 263.21 | 0.37 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -164.36 | -164.30 | 0.01 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 422.00 | 414.21 | 0.37 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.01 (+0.04 ps at slew 466.5 ps)
- cell_fall: 6 probes, worst share 0.37 (-4.98 ps at slew 466.5 ps)

## sky130_fd_sc_hd__einvn_4

L is 249.13 fF. The disable work ran 1228 transients, held runs and checks included.
The written tables hold 9 slews, the kit's 7 and 2 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 53.1 | 103.1 | 83.0 | 4L to 16L | 28.91, 28.05, 28.58 | 28.15 | 0.95 of 1.00 | 0.52 | yes | 48.4 to 48.5 |
| 23.1 | a_27_47# | 57.7 | 107.7 | 89.0 | 4L to 16L | 33.36, 33.29, 33.22 | 33.19 | 0.04 of 1.00 | 0.07 | yes | 53.4 |
| 53.1 | a_27_47# | 68.9 | 118.9 | 99.4 | 4L to 16L | 43.71, 43.69, 43.68 | 43.68 | 0.00 of 1.00 | 0.01 | yes | 64.6 to 64.9 |
| 122.5 | a_27_47# | 94.8 | 144.8 | 114.8 | 4L to 16L | 59.58, 59.58, 59.56 | 59.56 | 0.02 of 1.19 | 0.01 | yes | 85.1 to 85.9 |
| 282.3 | a_27_47# | 132.8 | 182.8 | 131.7 | 4L to 16L | 76.95, 76.88, 76.83 | 76.80 | 0.01 of 1.54 | 0.05 | yes | 113.0 to 113.5 |
| 650.7 | a_27_47# | 180.1 | 230.1 | 141.3 | 4L to 16L | 87.49, 87.12, 86.93 | 86.74 | 0.01 of 1.73 | 0.20 | yes | 145.3 to 146.5 |
| 1500.0 | a_27_47# | 223.9 | 273.9 | 117.6 | 4L to 16L | 66.60, 65.16, 64.42 | 63.70 | 0.02 of 1.27 | 0.74 | yes | 171.6 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 166.4 | 4L to 16L | 4.84, 4.82, 4.83 | 4.83 | 0.02 of 1.00 | 0.02 | yes | 39.1 |
| 23.1 | TE_B | 17.3 | 67.3 | 150.5 | 4L to 16L | 1.36, 1.33, 1.34 | 1.33 | 0.02 of 1.00 | 0.01 | yes | 40.4 to 40.5 |
| 53.1 | TE_B | 39.8 | 89.8 | 133.9 | 4L to 16L | -6.63, -6.69, -6.69 | -6.72 | 0.02 of 1.00 | 0.01 | yes | 41.1 to 42.2 |
| 122.5 | TE_B | 91.9 | 141.9 | 111.5 | 4L to 16L | -24.12, -24.28, -24.34 | -24.42 | 0.01 of 1.00 | 0.06 | yes | 33.4 to 36.0 |
| 282.3 | TE_B | 211.7 | 261.7 | 67.2 | 4L to 16L | -64.12, -64.83, -65.18 | -65.54 | 0.01 of 1.31 | 0.35 | yes | 18.3 to 22.0 |
| 650.7 | TE_B | 488.1 | 538.1 | -30.5 | 4L to 16L | -155.42, -158.42, -159.95 | -161.45 | 0.02 of 3.23 | 1.53 | yes | -12.6 to -5.3 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -254.0 | 4L to 16L | -350.84, -364.45, -371.71 | -378.51 | 0.45 of 7.57 | 7.26 | yes | -81.2 to -65.8 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 64.42, 64.45, 64.35 | 64.40, 64.41, 64.32 | 0.043 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -371.71, -371.84, -371.65 | -371.68, -371.82, -371.62 | 0.033 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 28.91, 29.15, 28.69 | 28.91, 29.13, 28.69 | 0.015 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 4.84, 4.85, 4.79 | 4.75, 4.76, 4.71 | 0.091 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 132, 264, 528 | 166.45, 328.03, 651.06 | 5.15 | 4.83 | 0.33 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 132, 264, 528 | 150.48, 299.66, 597.89 | 1.59 | 1.33 | 0.26 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 132, 264, 528 | 133.87, 274.80, 556.36 | -6.43 | -6.72 | 0.29 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 132, 264, 528 | 111.47, 249.42, 524.06 | -23.95 | -24.42 | 0.47 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 132, 264, 528 | 67.17, 204.40, 476.99 | -66.30 | -65.54 | -0.76 | 1.31 | yes |
| cell_fall (1 to Z) | 650.7 | 132, 264, 528 | -30.54, 107.59, 380.19 | -161.37 | -161.45 | 0.09 | 3.23 | yes |
| cell_fall (1 to Z) | 1500.0 | 132, 264, 528 | -254.04, -112.31, 162.54 | -378.55 | -378.51 | -0.04 | 7.57 | yes |
| cell_rise (0 to Z) | 10.0 | 42, 85, 169 | 83.02, 137.56, 246.55 | 28.68 | 28.15 | 0.53 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 42, 85, 169 | 88.98, 144.72, 256.11 | 33.39 | 33.19 | 0.20 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 42, 85, 169 | 99.44, 155.31, 266.97 | 43.75 | 43.68 | 0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 42, 85, 169 | 114.84, 170.70, 282.06 | 59.69 | 59.56 | 0.12 | 1.19 | yes |
| cell_rise (0 to Z) | 282.3 | 42, 85, 169 | 131.70, 187.57, 298.85 | 76.73 | 76.80 | -0.06 | 1.54 | yes |
| cell_rise (0 to Z) | 650.7 | 42, 85, 169 | 141.30, 197.26, 308.52 | 86.64 | 86.74 | -0.10 | 1.73 | yes |
| cell_rise (0 to Z) | 1500.0 | 42, 85, 169 | 117.64, 173.82, 285.00 | 63.83 | 63.70 | 0.13 | 1.27 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 30.49 | 30.67 | 0.09 | yes |
| cell_fall (1 to Z) | 16.5 | no | 3.10 | 3.08 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 38.67 | 38.43 | 0.12 | yes |
| cell_fall (1 to Z) | 38.1 | no | -2.74 | -2.70 | 0.02 | yes |
| cell_rise (0 to Z) | 87.8 | no | 52.87 | 51.62 | 0.47 | yes |
| cell_fall (1 to Z) | 87.8 | no | -15.72 | -15.57 | 0.08 | yes |
| cell_rise (0 to Z) | 202.4 | no | 70.09 | 68.18 | 0.55 | yes |
| cell_fall (1 to Z) | 202.4 | no | -44.76 | -44.98 | 0.10 | yes |
| cell_rise (0 to Z) | 374.4 | no | 81.75 | 80.76 | 0.24 | yes |
| cell_fall (1 to Z) | 374.4 | no | -89.64 | -89.62 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 84.72 | 84.72 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -113.69 | -113.69 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 86.27 | 85.73 | 0.13 | yes |
| cell_fall (1 to Z) | 558.6 | no | -137.61 | -137.57 | 0.00 | yes |
| cell_rise (0 to Z) | 863.1 | no | 84.78 | 83.24 | 0.36 | yes |
| cell_fall (1 to Z) | 863.1 | no | -216.07 | -215.93 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 79.73 | 79.73 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -270.40 | -270.40 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 72.53 | 71.71 | 0.23 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -324.52 | -324.46 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.55 (-1.91 ps at slew 202.4 ps)
- cell_fall: 8 probes, worst share 0.10 (-0.22 ps at slew 202.4 ps)
