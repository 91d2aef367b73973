# Disable arcs at tt_025C_1v80, plain netlist

Written by `unfloat-audit report --corner tt_025C_1v80 --variant plain` from the cached ngspice runs of `make SET=all PROBES=full JOBS=4`.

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
| 10.0 | a_193_369# | 22.4 | 72.4 | 54.7 | 4L to 16L | 15.07, 15.10, 15.08 | 15.09 | 0.03 of 1.00 | 0.02 | yes | 35.6 to 35.7 |
| 23.1 | a_193_369# | 27.0 | 77.0 | 61.7 | 4L to 16L | 19.47, 19.47, 19.45 | 19.45 | 0.02 of 1.00 | 0.02 | yes | 41.0 |
| 53.1 | a_193_369# | 37.4 | 87.4 | 70.4 | 4L to 16L | 25.42, 25.43, 25.42 | 25.43 | 0.02 of 1.00 | 0.01 | yes | 52.4 |
| 122.5 | a_193_369# | 51.0 | 101.0 | 78.5 | 4L to 16L | 31.52, 31.54, 31.53 | 31.54 | 0.02 of 1.00 | 0.01 | yes | 67.8 to 68.0 |
| 282.3 | a_193_369# | 67.1 | 117.1 | 81.5 | 4L to 16L | 34.08, 34.08, 34.06 | 34.06 | 0.01 of 1.00 | 0.02 | yes | 84.1 to 84.9 |
| 650.7 | a_193_369# | 80.3 | 130.3 | 69.3 | 4L to 16L | 22.34, 22.22, 22.16 | 22.10 | 0.01 of 1.00 | 0.06 | yes | 100.6 to 102.4 |
| 1500.0 | a_193_369# | 74.6 | 124.6 | 15.4 | 4L to 16L | -30.32, -30.87, -31.13 | -31.40 | 0.02 of 1.00 | 0.26 | yes | 101.9 to 106.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 162.6 | 4L to 16L | 3.28, 3.27, 3.31 | 3.30 | 0.05 of 1.00 | 0.04 | yes | 29.7 to 31.8 |
| 23.1 | TE_B | 17.3 | 67.3 | 152.2 | 4L to 16L | -0.12, -0.14, -0.11 | -0.11 | 0.04 of 1.00 | 0.03 | yes | 27.1 to 27.2 |
| 53.1 | TE_B | 39.8 | 89.8 | 146.6 | 4L to 16L | -7.80, -7.84, -7.82 | -7.83 | 0.04 of 1.00 | 0.02 | yes | 28.3 to 28.5 |
| 122.5 | TE_B | 91.9 | 141.9 | 131.7 | 4L to 16L | -24.92, -25.03, -25.04 | -25.09 | 0.04 of 1.00 | 0.01 | yes | 25.1 to 25.2 |
| 282.3 | TE_B | 211.7 | 261.7 | 92.5 | 4L to 16L | -64.33, -64.92, -65.19 | -65.48 | 0.04 of 1.31 | 0.26 | yes | 15.6 to 16.0 |
| 650.7 | TE_B | 488.1 | 538.1 | -1.4 | 4L to 16L | -155.98, -158.56, -159.85 | -161.14 | 0.01 of 3.22 | 1.29 | yes | -6.4 to -6.0 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -221.4 | 4L to 16L | -354.24, -365.72, -371.71 | -377.45 | 0.25 of 7.55 | 5.99 | yes | -58.6 to -58.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -31.13, -31.04, -31.22 | -31.08, -30.99, -31.17 | 0.055 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -371.71, -371.93, -371.76 | -371.71, -371.93, -371.75 | 0.012 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 15.07, 15.05, 15.10 | 15.11, 15.13, 15.08 | 0.082 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 3.28, 3.29, 3.28 | 3.12, 3.12, 3.11 | 0.166 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 541, 1082, 2164 | 162.57, 322.07, 640.85 | 3.50 | 3.30 | 0.20 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 541, 1082, 2164 | 152.22, 304.87, 609.90 | 0.12 | -0.11 | 0.23 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 541, 1082, 2164 | 146.63, 301.60, 611.14 | -7.53 | -7.83 | 0.30 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 541, 1082, 2164 | 131.73, 290.86, 607.61 | -24.41 | -25.09 | 0.68 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 541, 1082, 2164 | 92.50, 255.92, 580.38 | -66.15 | -65.48 | -0.66 | 1.31 | yes |
| cell_fall (1 to Z) | 650.7 | 541, 1082, 2164 | -1.37, 165.68, 496.15 | -161.15 | -161.14 | -0.02 | 3.22 | yes |
| cell_fall (1 to Z) | 1500.0 | 541, 1082, 2164 | -221.37, -49.60, 285.65 | -376.57 | -377.45 | 0.88 | 7.55 | yes |
| cell_rise (0 to Z) | 10.0 | 173, 346, 692 | 54.66, 94.18, 173.23 | 15.10 | 15.09 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 173, 346, 692 | 61.71, 103.96, 188.43 | 19.52 | 19.45 | 0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 173, 346, 692 | 70.45, 115.48, 205.51 | 25.48 | 25.43 | 0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 173, 346, 692 | 78.47, 125.62, 219.76 | 31.65 | 31.54 | 0.11 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 173, 346, 692 | 81.51, 129.68, 225.56 | 34.24 | 34.06 | 0.17 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 173, 346, 692 | 69.32, 117.59, 213.68 | 21.97 | 22.10 | -0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 173, 346, 692 | 15.41, 63.77, 159.72 | -31.39 | -31.40 | 0.02 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 17.39 | 17.27 | 0.06 | yes |
| cell_fall (1 to Z) | 16.5 | no | 1.63 | 1.59 | 0.02 | yes |
| cell_rise (0 to Z) | 38.1 | no | 22.95 | 22.44 | 0.25 | yes |
| cell_fall (1 to Z) | 38.1 | no | -3.99 | -3.97 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 29.22 | 28.48 | 0.37 | yes |
| cell_fall (1 to Z) | 87.8 | no | -16.63 | -16.46 | 0.08 | yes |
| cell_rise (0 to Z) | 202.4 | no | 33.95 | 32.80 | 0.58 | yes |
| cell_fall (1 to Z) | 202.4 | no | -44.92 | -45.29 | 0.17 | yes |
| cell_rise (0 to Z) | 374.4 | no | 32.51 | 31.93 | 0.29 | yes |
| cell_fall (1 to Z) | 374.4 | no | -89.46 | -89.47 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 29.81 | 29.81 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -113.46 | -113.46 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 26.27 | 25.95 | 0.16 | yes |
| cell_fall (1 to Z) | 558.6 | no | -137.33 | -137.30 | 0.00 | yes |
| cell_rise (0 to Z) | 863.1 | no | 10.79 | 9.96 | 0.41 | yes |
| cell_fall (1 to Z) | 863.1 | no | -215.66 | -215.49 | 0.02 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | -2.17 | -2.17 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -269.84 | -269.84 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | -16.30 | -16.79 | 0.24 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -323.75 | -323.64 | 0.01 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.58 (-1.16 ps at slew 202.4 ps)
- cell_fall: 8 probes, worst share 0.17 (-0.37 ps at slew 202.4 ps)

## sky130_fd_sc_hd__ebufn_2

L is 128.19 fF. The disable work ran 956 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 32.3 | 82.3 | 58.2 | 4L to 16L | 19.29, 19.26, 19.10 | 19.09 | 0.14 of 1.00 | 0.15 | yes | 46.7 |
| 23.1 | a_214_47# | 37.0 | 87.0 | 65.7 | 4L to 16L | 23.69, 23.70, 23.68 | 23.69 | 0.03 of 1.00 | 0.02 | yes | 52.0 |
| 53.1 | a_214_47# | 48.3 | 98.3 | 77.0 | 4L to 16L | 32.40, 32.40, 32.41 | 32.41 | 0.01 of 1.00 | 0.01 | yes | 63.4 to 63.7 |
| 122.5 | a_214_47# | 67.8 | 117.8 | 89.0 | 4L to 16L | 42.78, 42.77, 42.77 | 42.77 | 0.01 of 1.00 | 0.00 | yes | 83.5 |
| 282.3 | a_214_47# | 93.0 | 143.0 | 98.5 | 4L to 16L | 51.92, 51.86, 51.85 | 51.82 | 0.01 of 1.04 | 0.02 | yes | 108.4 to 109.4 |
| 650.7 | a_214_47# | 120.2 | 170.2 | 96.4 | 4L to 16L | 50.53, 50.27, 50.15 | 50.02 | 0.02 of 1.00 | 0.11 | yes | 137.0 |
| 1500.0 | a_214_47# | 135.0 | 185.0 | 57.9 | 4L to 16L | 13.96, 12.95, 12.46 | 11.96 | 0.01 of 1.00 | 0.49 | yes | 157.1 to 159.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 161.1 | 4L to 16L | 3.18, 3.17, 3.23 | 3.22 | 0.07 of 1.00 | 0.06 | yes | 37.4 to 37.7 |
| 23.1 | TE_B | 17.3 | 67.3 | 149.8 | 4L to 16L | -0.29, -0.34, -0.33 | -0.35 | 0.03 of 1.00 | 0.01 | yes | 35.8 to 37.1 |
| 53.1 | TE_B | 39.8 | 89.8 | 141.2 | 4L to 16L | -8.02, -8.08, -8.09 | -8.12 | 0.03 of 1.00 | 0.01 | yes | 35.3 to 38.5 |
| 122.5 | TE_B | 91.9 | 141.9 | 125.1 | 4L to 16L | -25.13, -25.28, -25.34 | -25.42 | 0.03 of 1.00 | 0.05 | yes | 27.9 to 34.4 |
| 282.3 | TE_B | 211.7 | 261.7 | 84.9 | 4L to 16L | -64.94, -65.69, -66.06 | -66.43 | 0.02 of 1.33 | 0.36 | yes | 11.9 to 22.7 |
| 650.7 | TE_B | 488.1 | 538.1 | -10.3 | 4L to 16L | -156.71, -159.76, -161.31 | -162.84 | 0.02 of 3.26 | 1.55 | yes | -23.2 to -2.2 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -232.6 | 4L to 16L | -352.98, -366.50, -373.61 | -380.37 | 0.34 of 7.61 | 7.11 | yes | -103.7 to -60.9 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 12.46, 12.52, 12.36 | 12.43, 12.47, 12.34 | 0.055 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -373.61, -373.87, -373.52 | -373.60, -373.85, -373.51 | 0.019 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 19.29, 19.29, 19.27 | 19.26, 19.25, 19.26 | 0.039 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 3.18, 3.24, 3.07 | 2.99, 3.01, 2.97 | 0.230 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.tt_025C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 0.23 ps, over 0.2 ps (slew 10.0 ps, load 512.76 fF; 3.18, 3.24, 3.07 ps against 2.99, 3.01, 2.97 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 269, 538, 1076 | 161.09, 319.18, 635.17 | 3.40 | 3.22 | 0.18 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 269, 538, 1076 | 149.76, 300.07, 600.46 | -0.07 | -0.35 | 0.28 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 269, 538, 1076 | 141.17, 290.94, 590.05 | -7.76 | -8.12 | 0.37 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 269, 538, 1076 | 125.11, 278.29, 582.89 | -24.56 | -25.42 | 0.86 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 269, 538, 1076 | 84.93, 241.53, 552.57 | -67.34 | -66.43 | -0.91 | 1.33 | yes |
| cell_fall (1 to Z) | 650.7 | 269, 538, 1076 | -10.31, 149.46, 465.24 | -162.58 | -162.84 | 0.26 | 3.26 | yes |
| cell_fall (1 to Z) | 1500.0 | 269, 538, 1076 | -232.60, -68.33, 251.62 | -379.70 | -380.37 | 0.67 | 7.61 | yes |
| cell_rise (0 to Z) | 10.0 | 85, 170, 341 | 58.25, 97.19, 175.07 | 19.31 | 19.09 | 0.22 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 85, 170, 341 | 65.68, 107.43, 190.90 | 24.00 | 23.69 | 0.32 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 85, 170, 341 | 76.95, 121.57, 210.72 | 32.48 | 32.41 | 0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 85, 170, 341 | 88.98, 135.62, 228.60 | 42.95 | 42.77 | 0.18 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 85, 170, 341 | 98.46, 145.94, 240.47 | 51.85 | 51.82 | 0.03 | 1.04 | yes |
| cell_rise (0 to Z) | 650.7 | 85, 170, 341 | 96.44, 144.02, 238.67 | 49.86 | 50.02 | -0.16 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 85, 170, 341 | 57.94, 105.64, 200.12 | 12.07 | 11.96 | 0.11 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 21.53 | 21.39 | 0.07 | yes |
| cell_fall (1 to Z) | 16.5 | no | 1.39 | 1.44 | 0.02 | yes |
| cell_rise (0 to Z) | 38.1 | no | 28.71 | 28.05 | 0.33 | yes |
| cell_fall (1 to Z) | 38.1 | no | -4.26 | -4.24 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 38.54 | 37.59 | 0.48 | yes |
| cell_fall (1 to Z) | 87.8 | no | -16.96 | -16.77 | 0.10 | yes |
| cell_rise (0 to Z) | 202.4 | no | 48.77 | 47.29 | 0.60 | yes |
| cell_fall (1 to Z) | 202.4 | no | -45.59 | -45.92 | 0.15 | yes |
| cell_rise (0 to Z) | 466.5 | no | 53.14 | 50.92 | 0.84 | yes |
| cell_fall (1 to Z) | 466.5 | no | -114.83 | -114.64 | 0.03 | yes |
| cell_rise (0 to Z) | 1075.4 | no | 34.27 | 30.99 | 1.64 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -272.14 | -271.61 | 0.04 | yes |

## sky130_fd_sc_hd__ebufn_8

L is 390.62 fF. The disable work ran 1261 transients, held runs and checks included.
The written tables hold 9 slews, the kit's 7 and 2 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 61.1 | 111.1 | 69.1 | 4L to 16L | 31.47, 31.35, 31.53 | 31.47 | 0.24 of 1.00 | 0.18 | yes | 70.5 to 70.6 |
| 23.1 | a_301_47# | 65.7 | 115.7 | 76.8 | 4L to 16L | 36.24, 36.19, 36.02 | 35.99 | 0.15 of 1.00 | 0.18 | yes | 74.5 to 75.1 |
| 53.1 | a_301_47# | 77.1 | 127.1 | 90.7 | 4L to 16L | 46.95, 46.90, 46.83 | 46.80 | 0.04 of 1.00 | 0.07 | yes | 84.5 to 85.5 |
| 122.5 | a_301_47# | 103.7 | 153.7 | 111.1 | 4L to 16L | 65.69, 65.61, 65.55 | 65.51 | 0.02 of 1.31 | 0.06 | yes | 110.0 to 110.5 |
| 282.3 | a_301_47# | 147.5 | 197.5 | 133.9 | 4L to 16L | 88.25, 88.02, 87.90 | 87.79 | 0.00 of 1.76 | 0.11 | yes | 149.1 to 150.2 |
| 650.7 | a_301_47# | 203.7 | 253.7 | 151.9 | 4L to 16L | 107.44, 106.69, 106.32 | 105.95 | 0.00 of 2.12 | 0.37 | yes | 201.5 to 201.7 |
| 1500.0 | a_301_47# | 260.8 | 310.8 | 141.2 | 4L to 16L | 100.64, 98.33, 97.15 | 95.99 | 0.02 of 1.92 | 1.18 | yes | 251.3 to 253.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 164.6 | 4L to 16L | 2.93, 2.95, 2.93 | 2.94 | 0.02 of 1.00 | 0.01 | yes | 51.5 to 51.6 |
| 23.1 | TE_B | 17.3 | 67.3 | 153.8 | 4L to 16L | -0.45, -0.36, -0.44 | -0.40 | 0.14 of 1.00 | 0.09 | yes | 52.6 to 52.7 |
| 53.1 | TE_B | 39.8 | 89.8 | 141.8 | 4L to 16L | -8.09, -8.11, -8.15 | -8.16 | 0.03 of 1.00 | 0.04 | yes | 53.1 to 53.2 |
| 122.5 | TE_B | 91.9 | 141.9 | 123.1 | 4L to 16L | -25.03, -25.19, -25.26 | -25.34 | 0.00 of 1.00 | 0.08 | yes | 48.5 |
| 282.3 | TE_B | 211.7 | 261.7 | 81.9 | 4L to 16L | -64.58, -65.51, -65.98 | -66.45 | 0.00 of 1.33 | 0.47 | yes | 31.9 |
| 650.7 | TE_B | 488.1 | 538.1 | -14.2 | 4L to 16L | -154.97, -158.88, -160.89 | -162.84 | 0.06 of 3.26 | 2.01 | yes | -0.5 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -237.1 | 4L to 32L | -345.02, -362.16, -371.36, -376.09 | -380.94 | 1.01 of 7.62 | 4.72 | yes | -68.8 to -68.2 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 97.15, 97.14, 97.08 | 97.15, 97.13, 97.07 | 0.009 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -371.36, -371.62, -371.27 | -371.36, -371.62, -371.26 | 0.007 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 32L | -376.09, -376.35, -375.91 | -376.09, -376.34, -375.90 | 0.006 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 31.47, 31.41, 31.51 | 31.42, 31.36, 31.46 | 0.051 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.93, 2.93, 2.96 | 2.98, 2.99, 3.01 | 0.054 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 65, 130, 261 | 164.61, 326.00, 648.97 | 2.81 | 2.94 | -0.13 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 65, 130, 261 | 153.79, 307.99, 616.06 | 0.23 | -0.40 | 0.63 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 65, 130, 261 | 141.83, 292.21, 592.53 | -7.70 | -8.16 | 0.46 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 65, 130, 261 | 123.15, 274.43, 575.19 | -24.50 | -25.34 | 0.83 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 65, 130, 261 | 81.89, 235.49, 540.58 | -67.47 | -66.45 | -1.02 | 1.33 | yes |
| cell_fall (1 to Z) | 650.7 | 65, 130, 261 | -14.16, 141.92, 450.23 | -162.55 | -162.84 | 0.30 | 3.26 | yes |
| cell_fall (1 to Z) | 1500.0 | 65, 130, 261 | -237.09, -76.94, 234.54 | -379.59 | -380.94 | 1.35 | 7.62 | yes |
| cell_rise (0 to Z) | 10.0 | 21, 42, 84 | 69.07, 107.10, 182.94 | 31.49 | 31.47 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 21, 42, 84 | 76.81, 117.73, 199.40 | 36.23 | 35.99 | 0.24 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 21, 42, 84 | 90.67, 134.85, 222.91 | 47.06 | 46.80 | 0.26 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 21, 42, 84 | 111.08, 157.36, 249.47 | 65.68 | 65.51 | 0.17 | 1.31 | yes |
| cell_rise (0 to Z) | 282.3 | 21, 42, 84 | 133.91, 181.00, 274.75 | 87.68 | 87.79 | -0.10 | 1.76 | yes |
| cell_rise (0 to Z) | 650.7 | 21, 42, 84 | 151.88, 199.14, 292.99 | 105.98 | 105.95 | 0.03 | 2.12 | yes |
| cell_rise (0 to Z) | 1500.0 | 21, 42, 84 | 141.24, 188.73, 282.48 | 96.19 | 95.99 | 0.20 | 1.92 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 33.54 | 33.73 | 0.10 | yes |
| cell_fall (1 to Z) | 16.5 | no | 1.25 | 1.27 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 41.65 | 41.40 | 0.12 | yes |
| cell_fall (1 to Z) | 38.1 | no | -4.32 | -4.28 | 0.02 | yes |
| cell_rise (0 to Z) | 87.8 | no | 57.45 | 56.16 | 0.45 | yes |
| cell_fall (1 to Z) | 87.8 | no | -16.93 | -16.75 | 0.09 | yes |
| cell_rise (0 to Z) | 202.4 | no | 78.78 | 76.65 | 0.54 | yes |
| cell_fall (1 to Z) | 202.4 | no | -45.56 | -45.89 | 0.15 | yes |
| cell_rise (0 to Z) | 374.4 | no | 95.09 | 93.98 | 0.23 | yes |
| cell_fall (1 to Z) | 374.4 | no | -90.67 | -90.66 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 100.17 | 100.17 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -114.87 | -114.87 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 103.68 | 103.06 | 0.12 | yes |
| cell_fall (1 to Z) | 558.6 | no | -138.90 | -138.86 | 0.01 | yes |
| cell_rise (0 to Z) | 863.1 | no | 107.77 | 106.03 | 0.32 | yes |
| cell_fall (1 to Z) | 863.1 | no | -217.61 | -217.43 | 0.02 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 106.12 | 106.12 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -272.01 | -272.01 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 101.96 | 101.05 | 0.18 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -326.69 | -326.48 | 0.01 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.54 (-2.13 ps at slew 202.4 ps)
- cell_fall: 8 probes, worst share 0.15 (-0.34 ps at slew 202.4 ps)

## sky130_fd_sc_hd__einvp_1

L is 78.84 fF. The disable work ran 1044 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 43.4 | 4L to 16L | 0.16, 0.17, 0.15 | 0.15 | 0.02 of 1.00 | 0.02 | yes | 12.9 |
| 23.1 | TE | 17.3 | 67.3 | 40.3 | 4L to 16L | -1.86, -1.87, -1.88 | -1.88 | 0.00 of 1.00 | 0.00 | yes | 13.9 |
| 53.1 | TE | 39.8 | 89.8 | 35.0 | 4L to 16L | -6.25, -6.32, -6.35 | -6.38 | 0.00 of 1.00 | 0.03 | yes | 13.2 to 13.3 |
| 122.5 | TE | 91.9 | 141.9 | 24.5 | 4L to 16L | -16.62, -16.94, -17.09 | -17.25 | 0.00 of 1.00 | 0.16 | yes | 16.4 |
| 282.3 | TE | 211.7 | 261.7 | -0.0 | 4L to 16L | -39.27, -40.73, -41.48 | -42.20 | 0.02 of 1.00 | 0.75 | yes | 17.0 |
| 650.7 | TE | 488.1 | 538.1 | -58.9 | 4L to 32L | -84.48, -91.49, -95.24, -97.18 | -99.16 | 0.42 of 1.98 | 1.94 | yes | 28.3 |
| 1500.0 | TE | 1125.0 | 1175.0 | -196.8 | 4L to 128L | -160.07, -191.73, -210.09, -220.02, -225.19, -227.82 | -230.41 | 0.06 of 4.61 | 2.63 | yes | 43.9 to 44.2 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 74.2 | 124.2 | 190.5 | 4L to 16L | 37.93, 37.81, 37.86 | 37.80 | 0.11 of 1.00 | 0.05 | yes | 95.7 to 95.9 |
| 23.1 | a_27_47# | 79.4 | 129.4 | 206.7 | 4L to 16L | 42.89, 42.85, 42.89 | 42.87 | 0.06 of 1.00 | 0.04 | yes | 100.9 |
| 53.1 | a_27_47# | 92.9 | 142.9 | 225.4 | 4L to 16L | 55.86, 55.85, 55.90 | 55.89 | 0.05 of 1.12 | 0.05 | yes | 115.7 |
| 122.5 | a_27_47# | 125.5 | 175.5 | 253.1 | 4L to 16L | 82.62, 82.59, 82.63 | 82.61 | 0.05 of 1.65 | 0.04 | yes | 148.8 to 149.5 |
| 282.3 | a_27_47# | 194.2 | 244.2 | 296.7 | 4L to 16L | 127.24, 127.16, 127.18 | 127.15 | 0.05 of 2.54 | 0.02 | yes | 212.1 |
| 650.7 | a_27_47# | 305.0 | 355.0 | 368.6 | 4L to 16L | 201.39, 201.21, 201.18 | 201.10 | 0.05 of 4.02 | 0.03 | yes | 309.0 to 309.2 |
| 1500.0 | a_27_47# | 493.1 | 543.1 | 496.5 | 4L to 16L | 331.47, 330.99, 330.80 | 330.56 | 0.05 of 6.61 | 0.19 | yes | 457.1 to 459.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -210.09, -210.09, -210.09 | -210.09, -210.09, -210.08 | 0.011 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 330.80, 330.99, 330.86 | 330.84, 331.02, 330.86 | 0.034 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -227.82, -227.82, -227.82 | -227.82, -227.83, -227.82 | 0.008 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 0.16, 0.17, 0.15 | 0.10, 0.10, 0.13 | 0.070 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 37.93, 37.93, 38.40 | 37.80, 37.80, 38.28 | 0.126 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 541, 1082, 2164 | 190.45, 343.44, 649.03 | 38.22 | 37.80 | 0.42 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 541, 1082, 2164 | 206.66, 370.52, 697.99 | 43.29 | 42.87 | 0.42 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 541, 1082, 2164 | 225.41, 395.05, 734.09 | 56.24 | 55.89 | 0.35 | 1.12 | yes |
| cell_fall (1 to Z) | 122.5 | 541, 1082, 2164 | 253.11, 423.92, 765.22 | 82.93 | 82.61 | 0.32 | 1.65 | yes |
| cell_fall (1 to Z) | 282.3 | 541, 1082, 2164 | 296.65, 467.06, 807.30 | 127.42 | 127.15 | 0.28 | 2.54 | yes |
| cell_fall (1 to Z) | 650.7 | 541, 1082, 2164 | 368.62, 538.93, 877.93 | 201.55 | 201.10 | 0.45 | 4.02 | yes |
| cell_fall (1 to Z) | 1500.0 | 541, 1082, 2164 | 496.46, 666.74, 1005.03 | 330.73 | 330.56 | 0.17 | 6.61 | yes |
| cell_rise (0 to Z) | 10.0 | 173, 346, 692 | 43.36, 86.64, 173.17 | 0.15 | 0.15 | -0.00 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 173, 346, 692 | 40.35, 82.78, 167.54 | -1.88 | -1.88 | -0.00 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 173, 346, 692 | 34.96, 77.30, 161.45 | -6.31 | -6.38 | 0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 173, 346, 692 | 24.50, 68.03, 154.27 | -17.42 | -17.25 | -0.17 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 173, 346, 692 | -0.04, 45.76, 135.51 | -42.12 | -42.20 | 0.09 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 173, 346, 692 | -58.92, -10.13, 83.13 | -99.05 | -99.16 | 0.11 | 1.98 | yes |
| cell_rise (0 to Z) | 1500.0 | 173, 346, 692 | -196.80, -143.28, -46.24 | -230.32 | -230.41 | 0.10 | 4.61 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -0.87 | -0.87 | 0.00 | yes |
| cell_fall (1 to Z) | 16.5 | no | 40.15 | 40.34 | 0.09 | yes |
| cell_rise (0 to Z) | 38.1 | no | -4.10 | -4.13 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | 49.40 | 49.38 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | -11.79 | -11.81 | 0.01 | yes |
| cell_fall (1 to Z) | 87.8 | no | 70.13 | 69.25 | 0.25 | yes |
| cell_rise (0 to Z) | 202.4 | no | -29.78 | -29.73 | 0.03 | yes |
| cell_fall (1 to Z) | 202.4 | no | 106.74 | 104.88 | 0.35 | yes |
| cell_rise (0 to Z) | 466.5 | no | -70.74 | -70.68 | 0.02 | yes |
| cell_fall (1 to Z) | 466.5 | no | 166.88 | 164.12 | 0.33 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -164.79 | -164.79 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 269.49 | 265.83 | 0.27 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.03 (+0.05 ps at slew 202.4 ps)
- cell_fall: 6 probes, worst share 0.35 (-1.87 ps at slew 202.4 ps)

## sky130_fd_sc_hd__einvp_8

L is 413.24 fF. The disable work ran 1088 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 46.3 | 4L to 16L | 0.14, 0.15, 0.15 | 0.16 | 0.00 of 1.00 | 0.01 | yes | 22.7 |
| 23.1 | TE | 17.3 | 67.3 | 43.3 | 4L to 16L | -1.87, -1.88, -1.89 | -1.89 | 0.01 of 1.00 | 0.01 | yes | 25.1 to 25.3 |
| 53.1 | TE | 39.8 | 89.8 | 37.9 | 4L to 16L | -6.21, -6.30, -6.35 | -6.40 | 0.01 of 1.00 | 0.05 | yes | 24.2 to 24.8 |
| 122.5 | TE | 91.9 | 141.9 | 26.3 | 4L to 16L | -16.33, -16.80, -17.05 | -17.28 | 0.02 of 1.00 | 0.25 | yes | 26.7 to 28.8 |
| 282.3 | TE | 211.7 | 261.7 | 0.5 | 4L to 32L | -37.81, -39.96, -41.10, -41.67 | -42.27 | 0.10 of 1.00 | 0.58 | yes | 37.8 to 41.1 |
| 650.7 | TE | 488.1 | 538.1 | -58.8 | 4L to 64L | -77.75, -87.71, -93.25, -96.16, -97.65 | -99.16 | 0.01 of 1.98 | 1.50 | yes | 63.8 to 67.6 |
| 1500.0 | TE | 1125.0 | 1175.0 | -197.0 | 4L to 128L | -132.52, -174.31, -200.19, -214.73, -222.45, -226.44 | -230.23 | 0.21 of 4.60 | 3.99 | yes | 116.1 to 124.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 162.2 | 212.2 | 204.4 | 4L to 16L | 69.70, 69.60, 69.58 | 69.53 | 0.03 of 1.39 | 0.02 | yes | 149.5 to 150.4 |
| 23.1 | a_27_47# | 167.6 | 217.6 | 221.1 | 4L to 16L | 75.35, 75.29, 75.24 | 75.20 | 0.02 of 1.50 | 0.05 | yes | 153.3 to 154.7 |
| 53.1 | a_27_47# | 181.0 | 231.0 | 240.5 | 4L to 16L | 88.51, 88.46, 88.42 | 88.39 | 0.02 of 1.77 | 0.04 | yes | 167.2 |
| 122.5 | a_27_47# | 212.7 | 262.7 | 273.5 | 4L to 16L | 119.13, 119.04, 118.98 | 118.93 | 0.01 of 2.38 | 0.06 | yes | 196.5 |
| 282.3 | a_27_47# | 288.0 | 338.0 | 335.7 | 4L to 16L | 181.98, 181.76, 181.64 | 181.54 | 0.01 of 3.63 | 0.12 | yes | 262.4 to 262.8 |
| 650.7 | a_27_47# | 446.4 | 496.4 | 439.2 | 4L to 16L | 287.44, 286.79, 286.45 | 286.13 | 0.02 of 5.72 | 0.34 | yes | 366.7 to 369.4 |
| 1500.0 | a_27_47# | 712.0 | 762.0 | 608.8 | 4L to 16L | 459.62, 457.89, 457.00 | 456.14 | 0.02 of 9.12 | 0.89 | yes | 529.8 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -200.19, -200.18, -200.18 | -200.18, -200.17, -200.19 | 0.005 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 457.00, 457.68, 456.59 | 457.06, 457.74, 456.64 | 0.064 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -226.44, -226.43, -226.44 | -226.43, -226.43, -226.43 | 0.007 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 0.14, 0.13, 0.16 | 0.14, 0.14, 0.16 | 0.004 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 69.70, 69.70, 69.67 | 69.55, 69.56, 69.53 | 0.146 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 65, 130, 261 | 204.43, 340.51, 611.87 | 69.94 | 69.53 | 0.40 | 1.39 | yes |
| cell_fall (1 to Z) | 23.1 | 65, 130, 261 | 221.12, 368.15, 661.42 | 75.71 | 75.20 | 0.51 | 1.50 | yes |
| cell_fall (1 to Z) | 53.1 | 65, 130, 261 | 240.48, 393.69, 699.28 | 88.91 | 88.39 | 0.52 | 1.77 | yes |
| cell_fall (1 to Z) | 122.5 | 65, 130, 261 | 273.50, 429.48, 740.51 | 119.37 | 118.93 | 0.44 | 2.38 | yes |
| cell_fall (1 to Z) | 282.3 | 65, 130, 261 | 335.74, 492.83, 805.23 | 182.19 | 181.54 | 0.65 | 3.63 | yes |
| cell_fall (1 to Z) | 650.7 | 65, 130, 261 | 439.20, 596.36, 908.78 | 285.87 | 286.13 | -0.26 | 5.72 | yes |
| cell_fall (1 to Z) | 1500.0 | 65, 130, 261 | 608.81, 765.78, 1078.23 | 454.84 | 456.14 | -1.30 | 9.12 | yes |
| cell_rise (0 to Z) | 10.0 | 21, 42, 84 | 46.30, 92.47, 184.77 | 0.19 | 0.16 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 21, 42, 84 | 43.29, 88.63, 179.19 | -1.84 | -1.89 | 0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 21, 42, 84 | 37.85, 83.04, 172.89 | -6.27 | -6.40 | 0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 21, 42, 84 | 26.31, 71.61, 161.39 | -17.35 | -17.28 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 21, 42, 84 | 0.48, 46.79, 137.49 | -42.00 | -42.27 | 0.27 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 21, 42, 84 | -58.85, -10.01, 83.22 | -98.81 | -99.16 | 0.35 | 1.98 | yes |
| cell_rise (0 to Z) | 1500.0 | 21, 42, 84 | -197.03, -143.79, -47.56 | -229.77 | -230.23 | 0.46 | 4.60 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -0.88 | -0.87 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 72.37 | 72.37 | 0.00 | yes |
| cell_rise (0 to Z) | 38.1 | no | -4.11 | -4.15 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | 81.51 | 81.80 | 0.07 | yes |
| cell_rise (0 to Z) | 87.8 | no | -11.81 | -11.84 | 0.01 | yes |
| cell_fall (1 to Z) | 87.8 | no | 103.78 | 103.66 | 0.02 | yes |
| cell_rise (0 to Z) | 202.4 | no | -29.78 | -29.77 | 0.00 | yes |
| cell_fall (1 to Z) | 202.4 | no | 152.01 | 150.24 | 0.23 | yes |
| cell_rise (0 to Z) | 466.5 | no | -70.74 | -70.72 | 0.01 | yes |
| cell_fall (1 to Z) | 466.5 | no | 238.43 | 233.83 | 0.39 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -164.74 | -164.70 | 0.01 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 378.03 | 371.13 | 0.37 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.02 (-0.03 ps at slew 38.1 ps)
- cell_fall: 6 probes, worst share 0.39 (-4.60 ps at slew 466.5 ps)

## sky130_fd_sc_hd__einvn_4

L is 249.13 fF. The disable work ran 1364 transients, held runs and checks included.
The written tables hold 10 slews, the kit's 7 and 3 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 36.9 | 86.9 | 58.1 | 4L to 16L | 20.97, 20.92, 20.92 | 20.89 | 0.03 of 1.00 | 0.00 | yes | 48.4 to 48.5 |
| 23.1 | a_27_47# | 41.6 | 91.6 | 66.4 | 4L to 16L | 25.72, 25.67, 25.56 | 25.53 | 0.08 of 1.00 | 0.11 | yes | 53.4 |
| 53.1 | a_27_47# | 52.8 | 102.8 | 79.0 | 4L to 16L | 35.08, 35.09, 35.09 | 35.10 | 0.00 of 1.00 | 0.01 | yes | 64.6 to 64.9 |
| 122.5 | a_27_47# | 74.8 | 124.8 | 92.9 | 4L to 16L | 47.18, 47.18, 47.18 | 47.18 | 0.01 of 1.00 | 0.01 | yes | 85.1 to 85.9 |
| 282.3 | a_27_47# | 103.6 | 153.6 | 104.7 | 4L to 16L | 58.62, 58.55, 58.51 | 58.48 | 0.00 of 1.17 | 0.03 | yes | 113.0 to 113.5 |
| 650.7 | a_27_47# | 135.5 | 185.5 | 105.1 | 4L to 16L | 59.72, 59.39, 59.22 | 59.06 | 0.00 of 1.18 | 0.16 | yes | 145.3 to 146.5 |
| 1500.0 | a_27_47# | 155.1 | 205.1 | 67.1 | 4L to 16L | 23.90, 22.68, 22.08 | 21.47 | 0.00 of 1.00 | 0.61 | yes | 171.6 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 162.1 | 4L to 16L | 3.09, 3.10, 3.09 | 3.09 | 0.02 of 1.00 | 0.01 | yes | 39.1 |
| 23.1 | TE_B | 17.3 | 67.3 | 149.9 | 4L to 16L | -0.33, -0.33, -0.35 | -0.35 | 0.02 of 1.00 | 0.02 | yes | 40.4 to 40.5 |
| 53.1 | TE_B | 39.8 | 89.8 | 139.3 | 4L to 16L | -8.07, -8.10, -8.13 | -8.14 | 0.02 of 1.00 | 0.03 | yes | 41.1 to 42.2 |
| 122.5 | TE_B | 91.9 | 141.9 | 122.8 | 4L to 16L | -25.15, -25.27, -25.35 | -25.41 | 0.02 of 1.00 | 0.08 | yes | 33.4 to 36.0 |
| 282.3 | TE_B | 211.7 | 261.7 | 82.4 | 4L to 16L | -64.99, -65.72, -66.11 | -66.47 | 0.03 of 1.33 | 0.39 | yes | 18.3 to 22.0 |
| 650.7 | TE_B | 488.1 | 538.1 | -13.0 | 4L to 16L | -156.63, -159.71, -161.32 | -162.86 | 0.07 of 3.26 | 1.61 | yes | -12.6 to -5.3 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -235.6 | 4L to 16L | -352.23, -366.11, -373.41 | -380.35 | 0.36 of 7.61 | 7.30 | yes | -81.2 to -65.8 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 22.08, 22.12, 21.97 | 22.10, 22.14, 21.99 | 0.027 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -373.41, -373.68, -373.29 | -373.39, -373.64, -373.27 | 0.032 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 20.97, 21.00, 20.91 | 20.88, 20.92, 20.81 | 0.095 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 3.09, 3.11, 3.08 | 2.96, 2.94, 2.96 | 0.174 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 132, 264, 528 | 162.14, 321.26, 639.29 | 3.45 | 3.09 | 0.36 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 132, 264, 528 | 149.88, 300.29, 600.85 | -0.01 | -0.35 | 0.34 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 132, 264, 528 | 139.33, 287.29, 582.78 | -7.77 | -8.14 | 0.37 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 132, 264, 528 | 122.84, 273.83, 574.02 | -24.57 | -25.41 | 0.84 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 132, 264, 528 | 82.41, 236.55, 542.69 | -67.44 | -66.47 | -0.96 | 1.33 | yes |
| cell_fall (1 to Z) | 650.7 | 132, 264, 528 | -13.02, 144.16, 454.71 | -162.57 | -162.86 | 0.29 | 3.26 | yes |
| cell_fall (1 to Z) | 1500.0 | 132, 264, 528 | -235.57, -74.00, 240.40 | -379.67 | -380.35 | 0.69 | 7.61 | yes |
| cell_rise (0 to Z) | 10.0 | 42, 85, 169 | 58.14, 95.41, 169.91 | 20.95 | 20.89 | 0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 42, 85, 169 | 66.44, 107.18, 188.64 | 25.76 | 25.53 | 0.23 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 42, 85, 169 | 79.02, 123.09, 211.15 | 35.11 | 35.10 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 42, 85, 169 | 92.88, 139.16, 231.34 | 47.33 | 47.18 | 0.15 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 42, 85, 169 | 104.72, 151.86, 245.71 | 58.43 | 58.48 | -0.04 | 1.17 | yes |
| cell_rise (0 to Z) | 650.7 | 42, 85, 169 | 105.13, 152.40, 246.40 | 58.94 | 59.06 | -0.12 | 1.18 | yes |
| cell_rise (0 to Z) | 1500.0 | 42, 85, 169 | 67.08, 114.52, 208.38 | 21.65 | 21.47 | 0.18 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 23.26 | 23.21 | 0.03 | yes |
| cell_fall (1 to Z) | 16.5 | no | 1.38 | 1.37 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 30.88 | 30.31 | 0.28 | yes |
| cell_fall (1 to Z) | 38.1 | no | -4.27 | -4.25 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 42.19 | 41.14 | 0.50 | yes |
| cell_fall (1 to Z) | 87.8 | no | -16.97 | -16.78 | 0.10 | yes |
| cell_rise (0 to Z) | 162.4 | no | 51.37 | 50.82 | 0.21 | yes |
| cell_fall (1 to Z) | 162.4 | no | -35.37 | -35.51 | 0.07 | yes |
| cell_rise (0 to Z) | 202.4 | yes | 54.46 | 54.46 | 0.00 | yes |
| cell_fall (1 to Z) | 202.4 | yes | -45.61 | -45.61 | 0.00 | yes |
| cell_rise (0 to Z) | 242.4 | no | 56.77 | 56.47 | 0.11 | yes |
| cell_fall (1 to Z) | 242.4 | no | -55.99 | -56.04 | 0.02 | yes |
| cell_rise (0 to Z) | 374.4 | no | 60.73 | 59.88 | 0.28 | yes |
| cell_fall (1 to Z) | 374.4 | no | -90.69 | -90.67 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 61.29 | 61.29 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -114.87 | -114.87 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 60.64 | 60.17 | 0.15 | yes |
| cell_fall (1 to Z) | 558.6 | no | -138.91 | -138.87 | 0.01 | yes |
| cell_rise (0 to Z) | 863.1 | no | 52.92 | 51.58 | 0.50 | yes |
| cell_fall (1 to Z) | 863.1 | no | -217.68 | -217.51 | 0.02 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 44.11 | 44.11 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -272.15 | -272.15 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 33.46 | 32.79 | 0.34 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -326.32 | -326.25 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 9 probes, worst share 0.50 (-1.33 ps at slew 863.1 ps)
- cell_fall: 9 probes, worst share 0.10 (+0.19 ps at slew 87.8 ps)
