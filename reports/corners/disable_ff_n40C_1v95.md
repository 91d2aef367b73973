# Disable arcs at ff_n40C_1v95, plain netlist

Written by `unfloat-audit report --corner ff_n40C_1v95 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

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

L is 108.45 fF. The disable work ran 956 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 16.0 | 66.0 | 43.8 | 4L to 16L | 11.10, 11.10, 11.10 | 11.09 | 0.01 of 1.00 | 0.00 | yes | 24.8 |
| 23.1 | a_193_369# | 20.3 | 70.3 | 46.2 | 4L to 16L | 13.89, 13.89, 13.89 | 13.89 | 0.00 of 1.00 | 0.00 | yes | 28.8 |
| 53.1 | a_193_369# | 26.2 | 76.2 | 48.1 | 4L to 16L | 16.19, 16.18, 16.19 | 16.19 | 0.02 of 1.00 | 0.01 | yes | 34.8 to 35.3 |
| 122.5 | a_193_369# | 32.0 | 82.0 | 47.3 | 4L to 16L | 15.69, 15.69, 15.69 | 15.69 | 0.01 of 1.00 | 0.00 | yes | 39.6 to 40.3 |
| 282.3 | a_193_369# | 34.0 | 84.0 | 37.6 | 4L to 16L | 6.42, 6.40, 6.40 | 6.39 | 0.01 of 1.00 | 0.00 | yes | 38.2 to 39.2 |
| 650.7 | a_193_369# | 23.6 | 73.6 | 4.0 | 4L to 16L | -26.74, -26.86, -26.90 | -26.96 | 0.01 of 1.00 | 0.04 | yes | 21.8 to 22.6 |
| 1500.0 | a_193_369# | -20.3 | 29.7 | -90.0 | 4L to 16L | -119.44, -119.93, -120.17 | -120.42 | 0.00 of 2.41 | 0.25 | yes | -40.7 to -35.0 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 147.7 | 4L to 16L | 2.41, 2.43, 2.42 | 2.43 | 0.03 of 1.00 | 0.02 | yes | 19.6 |
| 23.1 | TE_B | 17.3 | 67.3 | 138.6 | 4L to 16L | -0.66, -0.64, -0.66 | -0.65 | 0.03 of 1.00 | 0.02 | yes | 18.9 to 19.0 |
| 53.1 | TE_B | 39.8 | 89.8 | 129.4 | 4L to 16L | -7.47, -7.47, -7.49 | -7.50 | 0.03 of 1.00 | 0.03 | yes | 18.0 to 18.3 |
| 122.5 | TE_B | 91.9 | 141.9 | 112.5 | 4L to 16L | -22.42, -22.48, -22.53 | -22.56 | 0.03 of 1.00 | 0.05 | yes | 14.0 to 14.1 |
| 282.3 | TE_B | 211.7 | 261.7 | 75.2 | 4L to 16L | -57.39, -57.80, -58.03 | -58.24 | 0.03 of 1.16 | 0.23 | yes | 6.5 |
| 650.7 | TE_B | 488.1 | 538.1 | -9.9 | 4L to 16L | -138.57, -140.36, -141.28 | -142.18 | 0.02 of 2.84 | 0.92 | yes | -9.7 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -206.3 | 4L to 16L | -316.05, -324.18, -328.41 | -332.48 | 0.16 of 6.65 | 4.23 | yes | -44.6 to -44.3 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -120.17, -120.16, -120.22 | -120.14, -120.12, -120.19 | 0.038 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -328.41, -328.59, -328.29 | -328.38, -328.55, -328.28 | 0.034 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 11.10, 11.10, 11.10 | 11.10, 11.10, 11.11 | 0.004 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.41, 2.41, 2.43 | 2.39, 2.39, 2.41 | 0.022 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 454, 908, 1816 | 147.75, 293.07, 583.71 | 2.45 | 2.43 | 0.02 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 454, 908, 1816 | 138.62, 277.96, 556.60 | -0.62 | -0.65 | 0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 454, 908, 1816 | 129.36, 266.50, 540.61 | -7.43 | -7.50 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 454, 908, 1816 | 112.53, 249.88, 523.21 | -22.08 | -22.56 | 0.48 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 454, 908, 1816 | 75.20, 213.59, 488.37 | -59.21 | -58.24 | -0.97 | 1.16 | yes |
| cell_fall (1 to Z) | 650.7 | 454, 908, 1816 | -9.90, 130.27, 406.68 | -142.20 | -142.18 | -0.03 | 2.84 | yes |
| cell_fall (1 to Z) | 1500.0 | 454, 908, 1816 | -206.26, -62.19, 216.78 | -331.98 | -332.48 | 0.50 | 6.65 | yes |
| cell_rise (0 to Z) | 10.0 | 113, 226, 452 | 43.79, 76.41, 141.68 | 11.13 | 11.09 | 0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 113, 226, 452 | 46.20, 78.46, 143.01 | 13.90 | 13.89 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 113, 226, 452 | 48.11, 80.03, 143.87 | 16.21 | 16.19 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 113, 226, 452 | 47.27, 79.12, 142.64 | 15.78 | 15.69 | 0.09 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 113, 226, 452 | 37.64, 69.51, 132.92 | 6.43 | 6.39 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 113, 226, 452 | 3.99, 35.94, 99.37 | -27.02 | -26.96 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 113, 226, 452 | -89.98, -57.76, 5.72 | -120.30 | -120.42 | 0.12 | 2.41 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 12.77 | 12.49 | 0.14 | yes |
| cell_fall (1 to Z) | 16.5 | no | 0.89 | 0.89 | 0.00 | yes |
| cell_rise (0 to Z) | 38.1 | no | 15.43 | 15.04 | 0.20 | yes |
| cell_fall (1 to Z) | 38.1 | no | -4.10 | -4.07 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 16.48 | 15.94 | 0.27 | yes |
| cell_fall (1 to Z) | 87.8 | no | -15.21 | -15.03 | 0.09 | yes |
| cell_rise (0 to Z) | 202.4 | no | 11.83 | 11.04 | 0.39 | yes |
| cell_fall (1 to Z) | 202.4 | no | -40.13 | -40.40 | 0.14 | yes |
| cell_rise (0 to Z) | 466.5 | no | -9.14 | -10.28 | 0.57 | yes |
| cell_fall (1 to Z) | 466.5 | no | -100.31 | -100.21 | 0.02 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -72.16 | -73.69 | 0.42 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -237.69 | -237.33 | 0.03 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.57 (-1.15 ps at slew 466.5 ps)
- cell_fall: 6 probes, worst share 0.14 (-0.27 ps at slew 202.4 ps)

## sky130_fd_sc_hd__ebufn_2

L is 174.97 fF. The disable work ran 1228 transients, held runs and checks included.
The written tables hold 9 slews, the kit's 7 and 2 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 23.0 | 73.0 | 46.2 | 4L to 16L | 14.27, 14.27, 14.27 | 14.27 | 0.00 of 1.00 | 0.00 | yes | 32.3 to 32.4 |
| 23.1 | a_214_47# | 27.1 | 77.1 | 49.8 | 4L to 16L | 17.98, 17.98, 17.98 | 17.97 | 0.00 of 1.00 | 0.00 | yes | 36.4 |
| 53.1 | a_214_47# | 36.0 | 86.0 | 54.0 | 4L to 16L | 22.59, 22.59, 22.59 | 22.58 | 0.00 of 1.00 | 0.00 | yes | 44.8 to 45.0 |
| 122.5 | a_214_47# | 46.3 | 96.3 | 56.5 | 4L to 16L | 25.49, 25.48, 25.47 | 25.47 | 0.00 of 1.00 | 0.01 | yes | 52.6 to 53.5 |
| 282.3 | a_214_47# | 55.0 | 105.0 | 51.7 | 4L to 16L | 21.09, 21.03, 21.01 | 20.98 | 0.00 of 1.00 | 0.03 | yes | 58.2 |
| 650.7 | a_214_47# | 53.4 | 103.4 | 25.3 | 4L to 16L | -4.72, -4.93, -5.04 | -5.14 | 0.01 of 1.00 | 0.11 | yes | 48.8 to 50.1 |
| 1500.0 | a_214_47# | 20.0 | 70.0 | -58.4 | 4L to 16L | -86.68, -87.53, -87.90 | -88.33 | 0.06 of 1.77 | 0.37 | yes | 2.3 to 2.8 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 142.3 | 4L to 16L | 2.28, 2.26, 2.26 | 2.26 | 0.01 of 1.00 | 0.00 | yes | 25.7 to 25.8 |
| 23.1 | TE_B | 17.3 | 67.3 | 133.1 | 4L to 16L | -0.80, -0.82, -0.82 | -0.83 | 0.01 of 1.00 | 0.00 | yes | 25.1 to 25.2 |
| 53.1 | TE_B | 39.8 | 89.8 | 124.1 | 4L to 16L | -7.65, -7.69, -7.70 | -7.72 | 0.01 of 1.00 | 0.01 | yes | 25.6 to 25.8 |
| 122.5 | TE_B | 91.9 | 141.9 | 107.0 | 4L to 16L | -22.62, -22.73, -22.77 | -22.83 | 0.01 of 1.00 | 0.04 | yes | 20.9 to 21.1 |
| 282.3 | TE_B | 211.7 | 261.7 | 69.3 | 4L to 16L | -57.96, -58.48, -58.74 | -59.00 | 0.01 of 1.18 | 0.26 | yes | 12.8 to 12.9 |
| 650.7 | TE_B | 488.1 | 538.1 | -16.6 | 4L to 16L | -139.24, -141.39, -142.48 | -143.56 | 0.01 of 2.87 | 1.08 | yes | -3.4 to -3.2 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -214.8 | 4L to 16L | -315.38, -325.13, -330.19 | -335.07 | 0.18 of 6.70 | 5.06 | yes | -39.8 to -39.3 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -87.90, -87.88, -87.95 | -87.93, -87.92, -87.96 | 0.040 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -330.19, -330.35, -330.01 | -330.17, -330.33, -329.99 | 0.023 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 14.27, 14.28, 14.27 | 14.29, 14.30, 14.30 | 0.025 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.28, 2.29, 2.26 | 2.27, 2.28, 2.27 | 0.006 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 228, 456, 912 | 142.33, 282.38, 562.47 | 2.30 | 2.26 | 0.04 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 228, 456, 912 | 133.13, 267.16, 535.17 | -0.78 | -0.83 | 0.04 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 228, 456, 912 | 124.08, 256.16, 520.14 | -7.63 | -7.72 | 0.08 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 228, 456, 912 | 107.02, 239.38, 502.55 | -22.26 | -22.83 | 0.57 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 228, 456, 912 | 69.33, 202.52, 467.01 | -60.06 | -59.00 | -1.06 | 1.18 | yes |
| cell_fall (1 to Z) | 650.7 | 228, 456, 912 | -16.59, 118.38, 384.26 | -143.43 | -143.56 | 0.12 | 2.87 | yes |
| cell_fall (1 to Z) | 1500.0 | 228, 456, 912 | -214.82, -75.94, 192.34 | -334.75 | -335.07 | 0.32 | 6.70 | yes |
| cell_rise (0 to Z) | 10.0 | 56, 112, 223 | 46.19, 78.05, 141.81 | 14.27 | 14.27 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 56, 112, 223 | 49.81, 81.62, 145.22 | 18.02 | 17.97 | 0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 56, 112, 223 | 54.00, 85.53, 148.49 | 22.64 | 22.58 | 0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 56, 112, 223 | 56.52, 88.00, 150.69 | 25.59 | 25.47 | 0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 56, 112, 223 | 51.75, 83.24, 145.89 | 20.93 | 20.98 | -0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 56, 112, 223 | 25.30, 56.90, 119.55 | -5.22 | -5.14 | -0.08 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 56, 112, 223 | -58.43, -26.53, 36.18 | -88.17 | -88.33 | 0.16 | 1.77 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 16.20 | 16.12 | 0.04 | yes |
| cell_fall (1 to Z) | 16.5 | no | 0.70 | 0.71 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 20.78 | 20.28 | 0.25 | yes |
| cell_fall (1 to Z) | 38.1 | no | -4.30 | -4.27 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 24.78 | 24.03 | 0.38 | yes |
| cell_fall (1 to Z) | 87.8 | no | -15.42 | -15.27 | 0.07 | yes |
| cell_rise (0 to Z) | 202.4 | no | 24.27 | 23.22 | 0.52 | yes |
| cell_fall (1 to Z) | 202.4 | no | -40.67 | -40.92 | 0.12 | yes |
| cell_rise (0 to Z) | 374.4 | no | 15.72 | 15.20 | 0.26 | yes |
| cell_fall (1 to Z) | 374.4 | no | -80.25 | -80.21 | 0.01 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 9.42 | 9.42 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -101.43 | -101.43 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 2.40 | 2.14 | 0.13 | yes |
| cell_fall (1 to Z) | 558.6 | no | -122.54 | -122.49 | 0.01 | yes |
| cell_rise (0 to Z) | 863.1 | no | -24.16 | -24.88 | 0.36 | yes |
| cell_fall (1 to Z) | 863.1 | no | -191.75 | -191.61 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | -44.62 | -44.62 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -239.67 | -239.67 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | -66.14 | -66.48 | 0.10 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -287.43 | -287.37 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.52 (-1.04 ps at slew 202.4 ps)
- cell_fall: 8 probes, worst share 0.12 (-0.25 ps at slew 202.4 ps)

## sky130_fd_sc_hd__ebufn_8

L is 518.82 fF. The disable work ran 1544 transients, held runs and checks included.
The written tables hold 11 slews, the kit's 7 and 4 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 44.1 | 94.1 | 55.3 | 4L to 16L | 23.98, 23.97, 23.87 | 23.87 | 0.09 of 1.00 | 0.10 | yes | 52.0 to 52.1 |
| 23.1 | a_301_47# | 48.2 | 98.2 | 59.4 | 4L to 16L | 28.09, 28.00, 28.21 | 28.16 | 0.24 of 1.00 | 0.20 | yes | 55.6 |
| 53.1 | a_301_47# | 58.2 | 108.2 | 67.8 | 4L to 16L | 36.68, 36.65, 36.64 | 36.63 | 0.00 of 1.00 | 0.01 | yes | 63.4 to 63.9 |
| 122.5 | a_301_47# | 78.6 | 128.6 | 78.0 | 4L to 16L | 47.32, 47.24, 47.20 | 47.17 | 0.00 of 1.00 | 0.04 | yes | 79.1 to 79.5 |
| 282.3 | a_301_47# | 103.4 | 153.4 | 84.4 | 4L to 16L | 54.23, 54.04, 53.93 | 53.83 | 0.01 of 1.08 | 0.11 | yes | 93.7 to 94.0 |
| 650.7 | a_301_47# | 124.1 | 174.1 | 73.5 | 4L to 16L | 44.42, 43.81, 43.49 | 43.19 | 0.01 of 1.00 | 0.32 | yes | 97.4 to 98.8 |
| 1500.0 | a_301_47# | 119.9 | 169.9 | 10.5 | 4L to 32L | -15.34, -17.20, -18.21, -18.65 | -19.15 | 0.01 of 1.00 | 0.44 | yes | 56.4 to 58.2 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 141.2 | 4L to 16L | 2.29, 2.31, 2.29 | 2.30 | 0.04 of 1.00 | 0.03 | yes | 38.4 |
| 23.1 | TE_B | 17.3 | 67.3 | 132.0 | 4L to 16L | -0.88, -0.86, -0.83 | -0.82 | 0.02 of 1.00 | 0.03 | yes | 38.8 |
| 53.1 | TE_B | 39.8 | 89.8 | 122.0 | 4L to 16L | -7.65, -7.68, -7.69 | -7.70 | 0.01 of 1.00 | 0.01 | yes | 38.8 to 38.9 |
| 122.5 | TE_B | 91.9 | 141.9 | 104.7 | 4L to 16L | -22.57, -22.69, -22.74 | -22.80 | 0.02 of 1.00 | 0.04 | yes | 31.7 to 32.7 |
| 282.3 | TE_B | 211.7 | 261.7 | 66.8 | 4L to 16L | -57.66, -58.34, -58.67 | -59.00 | 0.01 of 1.18 | 0.33 | yes | 22.9 |
| 650.7 | TE_B | 488.1 | 538.1 | -19.3 | 4L to 16L | -137.85, -140.69, -142.14 | -143.55 | 0.03 of 2.87 | 1.45 | yes | 2.1 to 2.9 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -217.8 | 4L to 32L | -308.94, -321.67, -328.39, -331.86 | -335.37 | 0.62 of 6.71 | 3.47 | yes | -40.4 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -18.21, -18.24, -18.17 | -18.18, -18.19, -18.20 | 0.050 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -328.39, -328.55, -328.20 | -328.38, -328.54, -328.19 | 0.013 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 32L | -18.65, -18.66, -18.68 | -18.65, -18.67, -18.66 | 0.019 | yes | yes |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 32L | -331.86, -332.01, -331.63 | -331.85, -332.00, -331.62 | 0.015 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 23.98, 23.93, 23.95 | 24.00, 23.96, 23.97 | 0.029 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.29, 2.31, 2.26 | 2.24, 2.24, 2.27 | 0.075 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 56, 111, 223 | 141.22, 280.15, 557.96 | 2.39 | 2.30 | 0.09 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 56, 111, 223 | 132.04, 264.94, 530.69 | -0.75 | -0.82 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 56, 111, 223 | 122.03, 252.05, 511.89 | -7.61 | -7.70 | 0.09 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 56, 111, 223 | 104.71, 234.81, 493.39 | -22.18 | -22.80 | 0.61 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 56, 111, 223 | 66.84, 197.56, 457.10 | -60.08 | -59.00 | -1.07 | 1.18 | yes |
| cell_fall (1 to Z) | 650.7 | 56, 111, 223 | -19.32, 113.04, 373.59 | -143.36 | -143.55 | 0.19 | 2.87 | yes |
| cell_fall (1 to Z) | 1500.0 | 56, 111, 223 | -217.77, -81.56, 181.18 | -334.60 | -335.37 | 0.77 | 6.71 | yes |
| cell_rise (0 to Z) | 10.0 | 14, 28, 56 | 55.30, 86.78, 149.60 | 24.10 | 23.87 | 0.23 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 14, 28, 56 | 59.44, 90.93, 153.77 | 28.26 | 28.16 | 0.09 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 14, 28, 56 | 67.77, 99.29, 162.06 | 36.78 | 36.63 | 0.15 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 14, 28, 56 | 78.00, 109.44, 172.01 | 47.19 | 47.17 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 14, 28, 56 | 84.41, 115.90, 178.45 | 53.79 | 53.83 | -0.04 | 1.08 | yes |
| cell_rise (0 to Z) | 650.7 | 14, 28, 56 | 73.46, 105.11, 167.67 | 43.28 | 43.19 | 0.10 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 14, 28, 56 | 10.46, 42.46, 105.14 | -18.88 | -19.15 | 0.27 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 25.98 | 26.02 | 0.02 | yes |
| cell_fall (1 to Z) | 16.5 | no | 0.73 | 0.74 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 32.63 | 32.40 | 0.12 | yes |
| cell_fall (1 to Z) | 38.1 | no | -4.29 | -4.26 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 43.03 | 41.90 | 0.53 | yes |
| cell_fall (1 to Z) | 87.8 | no | -15.38 | -15.25 | 0.06 | yes |
| cell_rise (0 to Z) | 162.4 | no | 50.27 | 49.69 | 0.23 | yes |
| cell_fall (1 to Z) | 162.4 | no | -31.60 | -31.72 | 0.06 | yes |
| cell_rise (0 to Z) | 202.4 | yes | 52.21 | 52.21 | 0.00 | yes |
| cell_fall (1 to Z) | 202.4 | yes | -40.64 | -40.64 | 0.00 | yes |
| cell_rise (0 to Z) | 242.4 | no | 53.33 | 53.02 | 0.11 | yes |
| cell_fall (1 to Z) | 242.4 | no | -49.80 | -49.82 | 0.01 | yes |
| cell_rise (0 to Z) | 374.4 | no | 53.27 | 52.42 | 0.32 | yes |
| cell_fall (1 to Z) | 374.4 | no | -80.26 | -80.22 | 0.01 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 51.01 | 51.01 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -101.44 | -101.44 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 47.56 | 47.10 | 0.19 | yes |
| cell_fall (1 to Z) | 558.6 | no | -122.55 | -122.50 | 0.01 | yes |
| cell_rise (0 to Z) | 756.9 | no | 37.33 | 36.94 | 0.19 | yes |
| cell_fall (1 to Z) | 756.9 | no | -167.67 | -167.63 | 0.00 | yes |
| cell_rise (0 to Z) | 863.1 | yes | 30.70 | 30.70 | 0.00 | yes |
| cell_fall (1 to Z) | 863.1 | yes | -191.71 | -191.71 | 0.00 | yes |
| cell_rise (0 to Z) | 969.2 | no | 23.45 | 23.18 | 0.13 | yes |
| cell_fall (1 to Z) | 969.2 | no | -215.68 | -215.64 | 0.00 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 15.66 | 15.66 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -239.57 | -239.57 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | -1.02 | -1.74 | 0.36 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -287.24 | -287.47 | 0.02 | yes |

Off-grid check (full probes):

- cell_rise: 10 probes, worst share 0.53 (-1.14 ps at slew 87.8 ps)
- cell_fall: 10 probes, worst share 0.06 (+0.12 ps at slew 87.8 ps)

## sky130_fd_sc_hd__einvp_1

L is 109.93 fF. The disable work ran 1077 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 32.1 | 4L to 16L | 0.02, 0.02, 0.02 | 0.02 | 0.00 of 1.00 | 0.00 | yes | 8.7 |
| 23.1 | TE | 17.3 | 67.3 | 30.2 | 4L to 16L | -1.32, -1.33, -1.34 | -1.34 | 0.00 of 1.00 | 0.01 | yes | 9.7 to 9.8 |
| 53.1 | TE | 39.8 | 89.8 | 26.4 | 4L to 16L | -4.35, -4.41, -4.45 | -4.48 | 0.00 of 1.00 | 0.03 | yes | 12.3 to 14.1 |
| 122.5 | TE | 91.9 | 141.9 | 18.2 | 4L to 16L | -11.39, -11.70, -11.86 | -12.02 | 0.01 of 1.00 | 0.16 | yes | 22.0 to 22.6 |
| 282.3 | TE | 211.7 | 261.7 | -0.6 | 4L to 16L | -26.20, -27.71, -28.49 | -29.25 | 0.03 of 1.00 | 0.78 | yes | 42.8 to 43.1 |
| 650.7 | TE | 488.1 | 538.1 | -44.0 | 4L to 64L | -53.44, -60.70, -64.65, -66.71, -67.76 | -68.82 | 0.00 of 1.38 | 1.05 | yes | 90.6 to 90.7 |
| 1500.0 | TE | 1125.0 | 1175.0 | -143.9 | 4L to 128L | -88.01, -119.86, -138.74, -149.07, -154.47, -157.24 | -159.94 | 0.09 of 3.20 | 2.77 | yes | 202.3 to 202.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 55.8 | 105.8 | 169.1 | 4L to 16L | 29.02, 29.04, 29.01 | 29.02 | 0.03 of 1.00 | 0.02 | yes | 65.9 |
| 23.1 | a_27_47# | 60.9 | 110.9 | 176.2 | 4L to 16L | 34.05, 34.06, 34.04 | 34.05 | 0.03 of 1.00 | 0.02 | yes | 70.6 to 70.7 |
| 53.1 | a_27_47# | 73.7 | 123.7 | 188.6 | 4L to 16L | 46.02, 46.04, 46.02 | 46.03 | 0.03 of 1.00 | 0.02 | yes | 84.3 |
| 122.5 | a_27_47# | 105.2 | 155.2 | 209.1 | 4L to 16L | 67.76, 67.77, 67.75 | 67.75 | 0.03 of 1.36 | 0.03 | yes | 111.5 to 111.7 |
| 282.3 | a_27_47# | 158.0 | 208.0 | 243.7 | 4L to 16L | 103.60, 103.59, 103.56 | 103.55 | 0.03 of 2.07 | 0.03 | yes | 154.5 to 155.0 |
| 650.7 | a_27_47# | 247.1 | 297.1 | 305.8 | 4L to 16L | 167.36, 167.32, 167.28 | 167.25 | 0.02 of 3.35 | 0.04 | yes | 224.5 to 225.8 |
| 1500.0 | a_27_47# | 416.2 | 466.2 | 428.7 | 4L to 16L | 292.18, 292.00, 291.88 | 291.79 | 0.03 of 5.84 | 0.12 | yes | 361.4 to 364.7 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -138.74, -138.69, -138.76 | -138.72, -138.68, -138.75 | 0.014 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 291.88, 291.81, 292.07 | 291.95, 291.88, 292.13 | 0.079 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -157.24, -157.22, -157.26 | -157.23, -157.20, -157.25 | 0.012 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 0.02, 0.01, 0.02 | 0.02, 0.02, 0.02 | 0.003 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 29.02, 29.03, 29.01 | 29.01, 29.01, 28.99 | 0.018 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 454, 908, 1816 | 169.14, 309.22, 589.37 | 29.07 | 29.02 | 0.05 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 454, 908, 1816 | 176.16, 318.23, 602.35 | 34.12 | 34.05 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 454, 908, 1816 | 188.60, 331.12, 616.16 | 46.10 | 46.03 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 454, 908, 1816 | 209.08, 350.49, 633.22 | 67.82 | 67.75 | 0.07 | 1.36 | yes |
| cell_fall (1 to Z) | 282.3 | 454, 908, 1816 | 243.72, 384.31, 665.23 | 103.67 | 103.55 | 0.12 | 2.07 | yes |
| cell_fall (1 to Z) | 650.7 | 454, 908, 1816 | 305.83, 446.18, 725.83 | 167.60 | 167.25 | 0.34 | 3.35 | yes |
| cell_fall (1 to Z) | 1500.0 | 454, 908, 1816 | 428.66, 569.11, 847.95 | 292.34 | 291.79 | 0.55 | 5.84 | yes |
| cell_rise (0 to Z) | 10.0 | 113, 226, 452 | 32.07, 64.16, 128.32 | 0.02 | 0.02 | 0.00 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 113, 226, 452 | 30.16, 61.94, 125.34 | -1.28 | -1.34 | 0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 113, 226, 452 | 26.42, 58.22, 121.40 | -4.54 | -4.48 | -0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 113, 226, 452 | 18.18, 50.27, 113.52 | -12.05 | -12.02 | -0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 113, 226, 452 | -0.65, 32.25, 95.86 | -29.21 | -29.25 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 113, 226, 452 | -43.99, -9.19, 55.38 | -68.75 | -68.82 | 0.07 | 1.38 | yes |
| cell_rise (0 to Z) | 1500.0 | 113, 226, 452 | -143.89, -104.68, -37.87 | -159.90 | -159.94 | 0.04 | 3.20 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -0.69 | -0.66 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 31.44 | 31.53 | 0.05 | yes |
| cell_rise (0 to Z) | 38.1 | no | -2.88 | -2.91 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | 40.20 | 40.04 | 0.08 | yes |
| cell_rise (0 to Z) | 87.8 | no | -8.24 | -8.25 | 0.00 | yes |
| cell_fall (1 to Z) | 87.8 | no | 57.82 | 56.89 | 0.32 | yes |
| cell_rise (0 to Z) | 202.4 | no | -20.67 | -20.63 | 0.02 | yes |
| cell_fall (1 to Z) | 202.4 | no | 87.02 | 85.65 | 0.31 | yes |
| cell_rise (0 to Z) | 466.5 | no | -49.04 | -49.03 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | no | 136.95 | 135.40 | 0.23 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -114.41 | -114.38 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 231.41 | 229.52 | 0.16 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.02 (+0.04 ps at slew 202.4 ps)
- cell_fall: 6 probes, worst share 0.32 (-0.93 ps at slew 87.8 ps)

## sky130_fd_sc_hd__einvp_8

L is 553.34 fF. The disable work ran 1110 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 31.7 | 4L to 16L | 0.02, 0.01, -0.00 | -0.00 | 0.01 of 1.00 | 0.01 | yes | 17.7 |
| 23.1 | TE | 17.3 | 67.3 | 29.8 | 4L to 16L | -1.31, -1.32, -1.35 | -1.36 | 0.02 of 1.00 | 0.03 | yes | 20.3 to 20.4 |
| 53.1 | TE | 39.8 | 89.8 | 26.1 | 4L to 16L | -4.27, -4.38, -4.43 | -4.48 | 0.00 of 1.00 | 0.05 | yes | 23.9 to 24.1 |
| 122.5 | TE | 91.9 | 141.9 | 17.8 | 4L to 16L | -11.03, -11.52, -11.77 | -12.02 | 0.01 of 1.00 | 0.25 | yes | 35.9 to 36.6 |
| 282.3 | TE | 211.7 | 261.7 | -0.9 | 4L to 32L | -24.51, -26.81, -28.03, -28.66 | -29.30 | 0.12 of 1.00 | 0.63 | yes | 64.0 to 65.5 |
| 650.7 | TE | 488.1 | 538.1 | -44.1 | 4L to 128L | -45.79, -56.33, -62.30, -65.49, -67.14, -68.03 | -68.84 | 0.04 of 1.38 | 0.89 | yes | 127.7 to 131.9 |
| 1500.0 | TE | 1125.0 | 1175.0 | -143.7 | 4L to 256L | -58.14, -100.27, -127.36, -142.90, -151.27, -155.62, -157.89 | -159.79 | 0.24 of 3.20 | 2.27 | yes | 280.6 to 286.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 143.6 | 193.6 | 190.8 | 4L to 16L | 64.43, 64.35, 64.33 | 64.29 | 0.01 of 1.29 | 0.02 | yes | 107.8 to 109.1 |
| 23.1 | a_27_47# | 148.0 | 198.0 | 197.6 | 4L to 16L | 69.09, 69.05, 69.04 | 69.02 | 0.00 of 1.38 | 0.02 | yes | 112.9 to 113.3 |
| 53.1 | a_27_47# | 159.9 | 209.9 | 210.4 | 4L to 16L | 80.65, 80.61, 80.60 | 80.58 | 0.01 of 1.61 | 0.01 | yes | 124.7 to 125.0 |
| 122.5 | a_27_47# | 188.3 | 238.3 | 237.6 | 4L to 16L | 107.46, 107.40, 107.38 | 107.35 | 0.01 of 2.15 | 0.02 | yes | 152.4 to 152.5 |
| 282.3 | a_27_47# | 255.4 | 305.4 | 288.4 | 4L to 16L | 159.58, 159.44, 159.37 | 159.30 | 0.01 of 3.19 | 0.07 | yes | 206.8 to 207.3 |
| 650.7 | a_27_47# | 385.7 | 435.7 | 371.2 | 4L to 16L | 243.97, 243.59, 243.40 | 243.20 | 0.00 of 4.86 | 0.19 | yes | 296.5 to 296.6 |
| 1500.0 | a_27_47# | 603.4 | 653.4 | 512.2 | 4L to 16L | 386.74, 385.79, 385.31 | 384.83 | 0.00 of 7.70 | 0.48 | yes | 451.7 to 455.2 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -127.36, -127.29, -127.39 | -127.34, -127.27, -127.37 | 0.027 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 385.31, 385.82, 385.06 | 385.35, 385.86, 385.10 | 0.045 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 256L | -157.89, -157.86, -157.90 | -157.88, -157.85, -157.89 | 0.015 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 0.02, 0.02, 0.02 | 0.03, 0.03, 0.03 | 0.011 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 64.43, 64.33, 64.50 | 64.40, 64.31, 64.46 | 0.032 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 56, 111, 223 | 190.76, 317.85, 571.59 | 64.58 | 64.29 | 0.28 | 1.29 | yes |
| cell_fall (1 to Z) | 23.1 | 56, 111, 223 | 197.61, 326.93, 585.07 | 69.28 | 69.02 | 0.26 | 1.38 | yes |
| cell_fall (1 to Z) | 53.1 | 56, 111, 223 | 210.39, 341.01, 601.75 | 80.78 | 80.58 | 0.20 | 1.61 | yes |
| cell_fall (1 to Z) | 122.5 | 56, 111, 223 | 237.57, 368.96, 630.99 | 107.67 | 107.35 | 0.32 | 2.15 | yes |
| cell_fall (1 to Z) | 282.3 | 56, 111, 223 | 288.40, 420.21, 682.18 | 159.89 | 159.30 | 0.59 | 3.19 | yes |
| cell_fall (1 to Z) | 650.7 | 56, 111, 223 | 371.22, 503.01, 764.90 | 242.82 | 243.20 | -0.39 | 4.86 | yes |
| cell_fall (1 to Z) | 1500.0 | 56, 111, 223 | 512.21, 644.00, 905.94 | 383.71 | 384.83 | -1.12 | 7.70 | yes |
| cell_rise (0 to Z) | 10.0 | 14, 28, 56 | 31.71, 63.42, 126.82 | 0.04 | -0.00 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 14, 28, 56 | 29.80, 61.20, 123.84 | -1.25 | -1.36 | 0.11 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 14, 28, 56 | 26.06, 57.48, 119.90 | -4.51 | -4.48 | -0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 14, 28, 56 | 17.84, 49.54, 111.99 | -11.97 | -12.02 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 14, 28, 56 | -0.94, 31.57, 94.39 | -29.05 | -29.30 | 0.25 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 14, 28, 56 | -44.15, -9.70, 54.09 | -68.40 | -68.84 | 0.44 | 1.38 | yes |
| cell_rise (0 to Z) | 1500.0 | 14, 28, 56 | -143.74, -104.82, -38.76 | -159.10 | -159.79 | 0.70 | 3.20 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -0.71 | -0.68 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 66.64 | 66.66 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | -2.88 | -2.92 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | 74.76 | 74.80 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | -8.25 | -8.25 | 0.00 | yes |
| cell_fall (1 to Z) | 87.8 | no | 94.08 | 93.96 | 0.02 | yes |
| cell_rise (0 to Z) | 202.4 | no | -20.65 | -20.66 | 0.01 | yes |
| cell_fall (1 to Z) | 202.4 | no | 135.43 | 133.32 | 0.31 | yes |
| cell_rise (0 to Z) | 466.5 | no | -49.04 | -49.07 | 0.01 | yes |
| cell_fall (1 to Z) | 466.5 | no | 204.87 | 201.25 | 0.35 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -114.33 | -114.32 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 318.56 | 314.02 | 0.29 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.02 (-0.04 ps at slew 38.1 ps)
- cell_fall: 6 probes, worst share 0.35 (-3.62 ps at slew 466.5 ps)

## sky130_fd_sc_hd__einvn_4

L is 337.03 fF. The disable work ran 1364 transients, held runs and checks included.
The written tables hold 10 slews, the kit's 7 and 3 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 26.7 | 76.7 | 47.5 | 4L to 16L | 15.97, 15.97, 16.03 | 16.04 | 0.06 of 1.00 | 0.06 | yes | 34.0 to 34.1 |
| 23.1 | a_27_47# | 30.8 | 80.8 | 51.3 | 4L to 16L | 19.98, 19.95, 19.96 | 19.94 | 0.02 of 1.00 | 0.00 | yes | 37.8 to 37.9 |
| 53.1 | a_27_47# | 40.6 | 90.6 | 56.9 | 4L to 16L | 25.77, 25.76, 25.76 | 25.76 | 0.00 of 1.00 | 0.00 | yes | 45.9 |
| 122.5 | a_27_47# | 53.5 | 103.5 | 61.3 | 4L to 16L | 30.47, 30.45, 30.44 | 30.44 | 0.00 of 1.00 | 0.01 | yes | 54.7 |
| 282.3 | a_27_47# | 65.9 | 115.9 | 58.8 | 4L to 16L | 28.32, 28.25, 28.22 | 28.19 | 0.00 of 1.00 | 0.03 | yes | 60.0 |
| 650.7 | a_27_47# | 68.6 | 118.6 | 34.7 | 4L to 16L | 4.96, 4.68, 4.54 | 4.41 | 0.00 of 1.00 | 0.14 | yes | 46.7 to 48.8 |
| 1500.0 | a_27_47# | 40.4 | 90.4 | -47.7 | 4L to 16L | -75.51, -76.52, -76.99 | -77.50 | 0.03 of 1.55 | 0.47 | yes | -11.2 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 141.9 | 4L to 16L | 2.30, 2.32, 2.32 | 2.33 | 0.00 of 1.00 | 0.01 | yes | 28.0 to 28.1 |
| 23.1 | TE_B | 17.3 | 67.3 | 131.6 | 4L to 16L | -0.81, -0.80, -0.80 | -0.80 | 0.00 of 1.00 | 0.00 | yes | 28.8 |
| 53.1 | TE_B | 39.8 | 89.8 | 122.0 | 4L to 16L | -7.68, -7.69, -7.70 | -7.70 | 0.00 of 1.00 | 0.01 | yes | 28.2 |
| 122.5 | TE_B | 91.9 | 141.9 | 104.9 | 4L to 16L | -22.63, -22.72, -22.76 | -22.81 | 0.00 of 1.00 | 0.04 | yes | 22.6 to 23.1 |
| 282.3 | TE_B | 211.7 | 261.7 | 67.1 | 4L to 16L | -57.97, -58.48, -58.75 | -59.00 | 0.01 of 1.18 | 0.26 | yes | 13.8 to 14.5 |
| 650.7 | TE_B | 488.1 | 538.1 | -18.9 | 4L to 16L | -139.14, -141.33, -142.45 | -143.55 | 0.03 of 2.87 | 1.13 | yes | -2.5 to -2.2 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -217.3 | 4L to 16L | -314.64, -324.73, -329.97 | -335.02 | 0.20 of 6.70 | 5.24 | yes | -40.0 to -39.8 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -76.99, -76.99, -76.98 | -76.95, -76.96, -76.98 | 0.044 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -329.97, -330.13, -329.79 | -329.98, -330.14, -329.78 | 0.010 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 15.97, 15.95, 15.99 | 15.97, 15.95, 15.99 | 0.006 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.30, 2.30, 2.31 | 2.29, 2.29, 2.31 | 0.014 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 112, 224, 448 | 141.95, 281.57, 560.80 | 2.35 | 2.33 | 0.02 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 112, 224, 448 | 131.60, 264.08, 528.98 | -0.76 | -0.80 | 0.04 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 112, 224, 448 | 122.03, 252.08, 511.99 | -7.64 | -7.70 | 0.06 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 112, 224, 448 | 104.86, 235.11, 494.05 | -22.23 | -22.81 | 0.57 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 112, 224, 448 | 67.13, 198.17, 458.35 | -60.10 | -59.00 | -1.10 | 1.18 | yes |
| cell_fall (1 to Z) | 650.7 | 112, 224, 448 | -18.90, 113.89, 375.33 | -143.41 | -143.55 | 0.14 | 2.87 | yes |
| cell_fall (1 to Z) | 1500.0 | 112, 224, 448 | -217.26, -80.52, 183.30 | -334.70 | -335.02 | 0.31 | 6.70 | yes |
| cell_rise (0 to Z) | 10.0 | 28, 56, 111 | 47.45, 78.92, 141.84 | 16.01 | 16.04 | -0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 28, 56, 111 | 51.34, 82.76, 145.60 | 19.91 | 19.94 | -0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 28, 56, 111 | 56.92, 88.27, 150.83 | 25.84 | 25.76 | 0.08 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 28, 56, 111 | 61.30, 92.66, 155.09 | 30.54 | 30.44 | 0.10 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 28, 56, 111 | 58.81, 90.21, 152.65 | 28.12 | 28.19 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 28, 56, 111 | 34.74, 66.27, 128.73 | 4.39 | 4.41 | -0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 28, 56, 111 | -47.70, -15.85, 46.71 | -77.24 | -77.50 | 0.25 | 1.55 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 18.02 | 17.99 | 0.02 | yes |
| cell_fall (1 to Z) | 16.5 | no | 0.75 | 0.77 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 23.41 | 22.85 | 0.28 | yes |
| cell_fall (1 to Z) | 38.1 | no | -4.28 | -4.25 | 0.02 | yes |
| cell_rise (0 to Z) | 87.8 | no | 28.96 | 28.10 | 0.43 | yes |
| cell_fall (1 to Z) | 87.8 | no | -15.39 | -15.26 | 0.07 | yes |
| cell_rise (0 to Z) | 162.4 | no | 30.91 | 30.49 | 0.21 | yes |
| cell_fall (1 to Z) | 162.4 | no | -31.61 | -31.73 | 0.06 | yes |
| cell_rise (0 to Z) | 202.4 | yes | 30.55 | 30.55 | 0.00 | yes |
| cell_fall (1 to Z) | 202.4 | yes | -40.65 | -40.65 | 0.00 | yes |
| cell_rise (0 to Z) | 242.4 | no | 29.59 | 29.37 | 0.11 | yes |
| cell_fall (1 to Z) | 242.4 | no | -49.80 | -49.83 | 0.01 | yes |
| cell_rise (0 to Z) | 374.4 | no | 23.74 | 23.14 | 0.30 | yes |
| cell_fall (1 to Z) | 374.4 | no | -80.25 | -80.21 | 0.01 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 18.09 | 18.09 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -101.41 | -101.41 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 11.56 | 11.25 | 0.16 | yes |
| cell_fall (1 to Z) | 558.6 | no | -122.54 | -122.48 | 0.01 | yes |
| cell_rise (0 to Z) | 863.1 | no | -13.83 | -14.80 | 0.49 | yes |
| cell_fall (1 to Z) | 863.1 | no | -191.75 | -191.60 | 0.02 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | -34.00 | -34.00 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -239.65 | -239.65 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | -55.24 | -55.75 | 0.18 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -287.41 | -287.33 | 0.01 | yes |

Off-grid check (full probes):

- cell_rise: 9 probes, worst share 0.49 (-0.97 ps at slew 863.1 ps)
- cell_fall: 9 probes, worst share 0.07 (+0.14 ps at slew 87.8 ps)
