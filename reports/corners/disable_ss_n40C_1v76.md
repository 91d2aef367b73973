# Disable arcs at ss_n40C_1v76, plain netlist

Written by `unfloat-audit report --corner ss_n40C_1v76 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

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

L is 48.06 fF. The disable work ran 1092 transients, held runs and checks included.
The written tables hold 8 slews, the kit's 7 and 1 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 25.0 | 75.0 | 62.2 | 4L to 16L | 16.41, 16.40, 16.40 | 16.39 | 0.00 of 1.00 | 0.00 | yes | 40.8 to 41.0 |
| 23.1 | a_193_369# | 30.5 | 80.5 | 67.6 | 4L to 16L | 22.07, 22.07, 22.07 | 22.07 | 0.00 of 1.00 | 0.00 | yes | 47.5 to 47.8 |
| 53.1 | a_193_369# | 43.6 | 93.6 | 76.8 | 4L to 16L | 31.78, 31.82, 31.84 | 31.86 | 0.00 of 1.00 | 0.02 | yes | 62.4 |
| 122.5 | a_193_369# | 65.3 | 115.3 | 90.6 | 4L to 16L | 46.00, 46.09, 46.14 | 46.19 | 0.01 of 1.00 | 0.05 | yes | 90.1 |
| 282.3 | a_193_369# | 99.6 | 149.6 | 110.1 | 4L to 16L | 65.93, 66.08, 66.19 | 66.26 | 0.03 of 1.33 | 0.10 | yes | 129.3 to 129.4 |
| 650.7 | a_193_369# | 151.9 | 201.9 | 133.9 | 4L to 16L | 90.11, 90.23, 90.36 | 90.42 | 0.07 of 1.81 | 0.13 | yes | 197.4 to 198.4 |
| 1500.0 | a_193_369# | 224.6 | 274.6 | 149.3 | 4L to 16L | 107.10, 106.54, 106.36 | 106.08 | 0.11 of 2.12 | 0.17 | yes | 306.3 to 306.9 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 197.8 | 4L to 16L | 2.49, 2.48, 2.50 | 2.50 | 0.03 of 1.00 | 0.02 | yes | 31.4 to 51.1 |
| 23.1 | TE_B | 17.3 | 67.3 | 182.7 | 4L to 16L | -2.48, -2.49, -2.48 | -2.49 | 0.02 of 1.00 | 0.01 | yes | 26.4 to 33.1 |
| 53.1 | TE_B | 39.8 | 89.8 | 164.8 | 4L to 16L | -14.12, -14.16, -14.16 | -14.18 | 0.02 of 1.00 | 0.00 | yes | 24.1 to 32.3 |
| 122.5 | TE_B | 91.9 | 141.9 | 134.4 | 4L to 16L | -40.65, -40.77, -40.82 | -40.87 | 0.01 of 1.00 | 0.05 | yes | 7.2 to 28.3 |
| 282.3 | TE_B | 211.7 | 261.7 | 69.1 | 4L to 16L | -100.55, -101.10, -101.37 | -101.65 | 0.01 of 2.03 | 0.27 | yes | -43.2 to -6.2 |
| 650.7 | TE_B | 488.1 | 538.1 | -76.6 | 4L to 16L | -240.79, -243.17, -244.39 | -245.59 | 0.03 of 4.91 | 1.22 | yes | -158.5 to -82.8 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -410.1 | 4L to 16L | -554.11, -564.11, -569.34 | -574.35 | 0.23 of 11.49 | 5.23 | yes | -405.6 to -252.8 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 106.36, 106.42, 106.28 | 106.35, 106.40, 106.26 | 0.024 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -569.34, -569.43, -569.84 | -569.36, -569.45, -569.83 | 0.023 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 16.41, 16.41, 16.41 | 16.43, 16.42, 16.43 | 0.019 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.49, 2.50, 2.49 | 2.47, 2.48, 2.46 | 0.030 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 657, 1314, 2628 | 197.82, 393.08, 783.63 | 2.47 | 2.50 | -0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 657, 1314, 2628 | 182.72, 367.95, 738.39 | -2.49 | -2.49 | -0.00 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 657, 1314, 2628 | 164.77, 344.03, 702.38 | -14.17 | -14.18 | 0.02 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 657, 1314, 2628 | 134.37, 310.91, 663.31 | -40.79 | -40.87 | 0.09 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 657, 1314, 2628 | 69.08, 245.69, 596.01 | -101.72 | -101.65 | -0.07 | 2.03 | yes |
| cell_fall (1 to Z) | 650.7 | 657, 1314, 2628 | -76.59, 100.22, 450.51 | -246.74 | -245.59 | -1.15 | 4.91 | yes |
| cell_fall (1 to Z) | 1500.0 | 657, 1314, 2628 | -410.13, -230.76, 120.04 | -573.63 | -574.35 | 0.72 | 11.49 | yes |
| cell_rise (0 to Z) | 10.0 | 166, 332, 664 | 62.19, 107.84, 199.20 | 16.43 | 16.39 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 166, 332, 664 | 67.61, 113.03, 203.92 | 22.12 | 22.07 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 166, 332, 664 | 76.79, 121.66, 211.41 | 31.89 | 31.86 | 0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 166, 332, 664 | 90.55, 135.09, 224.04 | 46.29 | 46.19 | 0.10 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 166, 332, 664 | 110.08, 154.53, 243.04 | 66.43 | 66.26 | 0.17 | 1.33 | yes |
| cell_rise (0 to Z) | 650.7 | 166, 332, 664 | 133.89, 178.30, 266.68 | 90.36 | 90.42 | -0.06 | 1.81 | yes |
| cell_rise (0 to Z) | 1500.0 | 166, 332, 664 | 149.27, 193.86, 282.17 | 106.42 | 106.08 | 0.34 | 2.12 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 19.32 | 19.23 | 0.04 | yes |
| cell_fall (1 to Z) | 16.5 | no | 0.03 | 0.01 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 27.51 | 26.97 | 0.27 | yes |
| cell_fall (1 to Z) | 38.1 | no | -8.35 | -8.34 | 0.00 | yes |
| cell_rise (0 to Z) | 87.8 | no | 39.83 | 39.03 | 0.40 | yes |
| cell_fall (1 to Z) | 87.8 | no | -27.56 | -27.53 | 0.02 | yes |
| cell_rise (0 to Z) | 202.4 | no | 57.57 | 56.23 | 0.47 | yes |
| cell_fall (1 to Z) | 202.4 | no | -70.92 | -71.26 | 0.10 | yes |
| cell_rise (0 to Z) | 466.5 | no | 80.71 | 78.34 | 0.59 | yes |
| cell_fall (1 to Z) | 466.5 | no | -173.56 | -173.62 | 0.01 | yes |
| cell_rise (0 to Z) | 863.1 | no | 97.95 | 96.52 | 0.29 | yes |
| cell_fall (1 to Z) | 863.1 | no | -328.25 | -328.05 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 102.62 | 102.62 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -410.52 | -410.52 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 105.20 | 104.35 | 0.16 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -492.52 | -492.43 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 7 probes, worst share 0.59 (-2.37 ps at slew 466.5 ps)
- cell_fall: 7 probes, worst share 0.10 (-0.34 ps at slew 202.4 ps)

## sky130_fd_sc_hd__ebufn_2

L is 78.72 fF. The disable work ran 956 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 36.0 | 86.0 | 65.3 | 4L to 16L | 20.85, 20.84, 20.90 | 20.90 | 0.06 of 1.00 | 0.06 | yes | 53.6 to 53.8 |
| 23.1 | a_214_47# | 41.5 | 91.5 | 71.0 | 4L to 16L | 26.46, 26.47, 26.46 | 26.46 | 0.02 of 1.00 | 0.01 | yes | 60.7 |
| 53.1 | a_214_47# | 54.5 | 104.5 | 82.4 | 4L to 16L | 38.14, 38.19, 38.21 | 38.23 | 0.00 of 1.00 | 0.02 | yes | 75.2 to 75.4 |
| 122.5 | a_214_47# | 81.9 | 131.9 | 100.3 | 4L to 16L | 56.55, 56.64, 56.68 | 56.73 | 0.00 of 1.13 | 0.04 | yes | 106.3 |
| 282.3 | a_214_47# | 125.3 | 175.3 | 126.7 | 4L to 16L | 83.28, 83.41, 83.49 | 83.55 | 0.02 of 1.67 | 0.08 | yes | 151.4 to 152.9 |
| 650.7 | a_214_47# | 193.0 | 243.0 | 162.7 | 4L to 16L | 119.78, 119.74, 119.79 | 119.77 | 0.07 of 2.40 | 0.05 | yes | 233.3 to 234.3 |
| 1500.0 | a_214_47# | 293.4 | 343.4 | 201.2 | 4L to 16L | 160.78, 159.58, 159.12 | 158.52 | 0.14 of 3.17 | 0.45 | yes | 363.4 to 364.4 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 182.4 | 4L to 16L | 2.47, 2.50, 2.54 | 2.55 | 0.03 of 1.00 | 0.05 | yes | 45.6 to 45.7 |
| 23.1 | TE_B | 17.3 | 67.3 | 168.6 | 4L to 16L | -2.70, -2.71, -2.70 | -2.71 | 0.01 of 1.00 | 0.01 | yes | 44.4 to 44.5 |
| 53.1 | TE_B | 39.8 | 89.8 | 151.4 | 4L to 16L | -14.37, -14.41, -14.43 | -14.45 | 0.00 of 1.00 | 0.02 | yes | 44.3 to 44.4 |
| 122.5 | TE_B | 91.9 | 141.9 | 121.2 | 4L to 16L | -40.83, -40.95, -41.02 | -41.08 | 0.00 of 1.00 | 0.06 | yes | 39.2 to 39.3 |
| 282.3 | TE_B | 211.7 | 261.7 | 55.9 | 4L to 16L | -101.03, -101.69, -102.03 | -102.36 | 0.01 of 2.05 | 0.35 | yes | 3.8 to 4.4 |
| 650.7 | TE_B | 488.1 | 538.1 | -90.3 | 4L to 16L | -241.36, -244.12, -245.57 | -246.95 | 0.06 of 4.94 | 1.45 | yes | -85.3 to -83.7 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -425.3 | 4L to 16L | -552.76, -564.34, -570.44 | -576.24 | 0.31 of 11.52 | 6.10 | yes | -290.2 to -280.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 159.12, 159.18, 159.04 | 159.14, 159.17, 159.06 | 0.020 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -570.44, -570.61, -570.72 | -570.46, -570.63, -570.72 | 0.018 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 20.85, 20.81, 20.89 | 20.90, 20.86, 20.92 | 0.050 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.47, 2.57, 2.32 | 2.25, 2.27, 2.23 | 0.305 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.ss_n40C_1v76.plain: opening the tails 500 ps later moves the fall disable constants by 0.31 ps, over 0.2 ps (slew 10.0 ps, load 314.87 fF; 2.47, 2.57, 2.32 ps against 2.25, 2.27, 2.23 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 319, 638, 1276 | 182.37, 362.39, 722.48 | 2.25 | 2.55 | -0.31 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 319, 638, 1276 | 168.55, 339.87, 682.49 | -2.75 | -2.71 | -0.05 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 319, 638, 1276 | 151.40, 317.60, 649.82 | -14.44 | -14.45 | 0.01 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 319, 638, 1276 | 121.19, 285.31, 612.50 | -40.84 | -41.08 | 0.23 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 319, 638, 1276 | 55.88, 219.96, 545.60 | -103.16 | -102.36 | -0.80 | 2.05 | yes |
| cell_fall (1 to Z) | 650.7 | 319, 638, 1276 | -90.32, 74.18, 399.62 | -247.68 | -246.95 | -0.73 | 4.94 | yes |
| cell_fall (1 to Z) | 1500.0 | 319, 638, 1276 | -425.34, -257.99, 68.20 | -575.67 | -576.24 | 0.57 | 11.52 | yes |
| cell_rise (0 to Z) | 10.0 | 82, 164, 328 | 65.29, 109.81, 198.89 | 20.69 | 20.90 | -0.21 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 82, 164, 328 | 70.98, 115.42, 204.29 | 26.55 | 26.46 | 0.09 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 82, 164, 328 | 82.44, 126.67, 215.07 | 38.31 | 38.23 | 0.08 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 82, 164, 328 | 100.33, 144.34, 232.08 | 56.89 | 56.73 | 0.16 | 1.13 | yes |
| cell_rise (0 to Z) | 282.3 | 82, 164, 328 | 126.70, 170.61, 258.04 | 83.55 | 83.55 | 0.00 | 1.67 | yes |
| cell_rise (0 to Z) | 650.7 | 82, 164, 328 | 162.66, 206.58, 293.90 | 119.76 | 119.77 | -0.01 | 2.40 | yes |
| cell_rise (0 to Z) | 1500.0 | 82, 164, 328 | 201.19, 245.34, 332.61 | 159.06 | 158.52 | 0.53 | 3.17 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 23.59 | 23.68 | 0.04 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.06 | -0.08 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | 32.72 | 32.35 | 0.19 | yes |
| cell_fall (1 to Z) | 38.1 | no | -8.60 | -8.58 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 48.48 | 47.48 | 0.41 | yes |
| cell_fall (1 to Z) | 87.8 | no | -27.89 | -27.76 | 0.06 | yes |
| cell_rise (0 to Z) | 202.4 | no | 71.73 | 70.14 | 0.44 | yes |
| cell_fall (1 to Z) | 202.4 | no | -71.32 | -71.72 | 0.11 | yes |
| cell_rise (0 to Z) | 466.5 | no | 104.33 | 101.66 | 0.51 | yes |
| cell_fall (1 to Z) | 466.5 | no | -174.71 | -174.66 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | no | 144.00 | 139.15 | 0.67 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -412.20 | -411.60 | 0.03 | yes |

## sky130_fd_sc_hd__ebufn_8

L is 244.18 fF. The disable work ran 1092 transients, held runs and checks included.
The written tables hold 8 slews, the kit's 7 and 1 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 62.5 | 112.5 | 74.5 | 4L to 16L | 31.32, 31.21, 30.96 | 30.91 | 0.20 of 1.00 | 0.26 | yes | 77.4 to 77.7 |
| 23.1 | a_301_47# | 67.8 | 117.8 | 80.1 | 4L to 16L | 36.81, 36.72, 36.66 | 36.61 | 0.01 of 1.00 | 0.06 | yes | 82.7 to 83.4 |
| 53.1 | a_301_47# | 80.7 | 130.7 | 92.4 | 4L to 16L | 49.10, 49.06, 49.03 | 49.01 | 0.00 of 1.00 | 0.02 | yes | 96.0 to 96.6 |
| 122.5 | a_301_47# | 110.3 | 160.3 | 115.5 | 4L to 16L | 72.70, 72.64, 72.64 | 72.61 | 0.02 of 1.45 | 0.01 | yes | 127.7 to 128.6 |
| 282.3 | a_301_47# | 166.3 | 216.3 | 149.5 | 4L to 16L | 107.28, 107.07, 107.01 | 106.90 | 0.04 of 2.14 | 0.06 | yes | 189.9 |
| 650.7 | a_301_47# | 250.8 | 300.8 | 194.5 | 4L to 16L | 153.76, 152.88, 152.53 | 152.09 | 0.09 of 3.04 | 0.35 | yes | 291.8 to 293.9 |
| 1500.0 | a_301_47# | 371.0 | 421.0 | 241.1 | 4L to 16L | 205.78, 202.53, 200.87 | 199.24 | 0.03 of 3.98 | 1.65 | yes | 461.3 to 465.7 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 174.4 | 4L to 16L | 2.15, 2.12, 2.12 | 2.11 | 0.02 of 1.00 | 0.00 | yes | 59.9 to 60.5 |
| 23.1 | TE_B | 17.3 | 67.3 | 160.9 | 4L to 16L | -2.89, -2.93, -2.96 | -2.98 | 0.00 of 1.00 | 0.02 | yes | 62.0 to 62.1 |
| 53.1 | TE_B | 39.8 | 89.8 | 144.0 | 4L to 16L | -14.38, -14.45, -14.48 | -14.52 | 0.01 of 1.00 | 0.03 | yes | 60.9 to 62.1 |
| 122.5 | TE_B | 91.9 | 141.9 | 113.7 | 4L to 16L | -40.66, -40.83, -40.90 | -40.99 | 0.01 of 1.00 | 0.07 | yes | 48.4 to 53.1 |
| 282.3 | TE_B | 211.7 | 261.7 | 48.4 | 4L to 16L | -100.71, -101.56, -101.99 | -102.42 | 0.00 of 2.05 | 0.43 | yes | -1.3 to 7.5 |
| 650.7 | TE_B | 488.1 | 538.1 | -97.8 | 4L to 16L | -239.99, -243.47, -245.31 | -247.05 | 0.10 of 4.94 | 1.84 | yes | -103.0 to -95.9 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -433.1 | 4L to 16L | -546.61, -560.99, -568.69 | -575.88 | 0.52 of 11.52 | 7.70 | yes | -318.4 to -294.2 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 200.87, 200.85, 200.78 | 200.94, 200.92, 200.89 | 0.104 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -568.69, -568.88, -568.93 | -568.70, -568.89, -568.94 | 0.011 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 31.32, 31.30, 31.32 | 31.35, 31.33, 31.36 | 0.042 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.15, 2.16, 2.13 | 2.26, 2.27, 2.24 | 0.109 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 76, 152, 304 | 174.38, 346.39, 690.46 | 2.28 | 2.11 | 0.17 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 76, 152, 304 | 160.95, 324.65, 652.05 | -2.73 | -2.98 | 0.25 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 76, 152, 304 | 144.01, 302.82, 620.25 | -14.43 | -14.52 | 0.09 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 76, 152, 304 | 113.74, 270.58, 583.05 | -40.69 | -40.99 | 0.30 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 76, 152, 304 | 48.44, 205.20, 516.25 | -103.41 | -102.42 | -0.99 | 2.05 | yes |
| cell_fall (1 to Z) | 650.7 | 76, 152, 304 | -97.85, 59.42, 370.21 | -247.63 | -247.05 | -0.58 | 4.94 | yes |
| cell_fall (1 to Z) | 1500.0 | 76, 152, 304 | -433.13, -272.85, 38.77 | -575.56 | -575.88 | 0.32 | 11.52 | yes |
| cell_rise (0 to Z) | 10.0 | 20, 41, 81 | 74.49, 118.27, 205.59 | 31.17 | 30.91 | 0.26 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 20, 41, 81 | 80.07, 123.80, 211.03 | 36.82 | 36.61 | 0.21 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 20, 41, 81 | 92.41, 136.11, 223.22 | 49.29 | 49.01 | 0.28 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 20, 41, 81 | 115.54, 159.15, 245.99 | 72.72 | 72.61 | 0.11 | 1.45 | yes |
| cell_rise (0 to Z) | 282.3 | 20, 41, 81 | 149.52, 193.06, 279.72 | 106.81 | 106.90 | -0.09 | 2.14 | yes |
| cell_rise (0 to Z) | 650.7 | 20, 41, 81 | 194.50, 238.13, 324.68 | 152.28 | 152.09 | 0.19 | 3.04 | yes |
| cell_rise (0 to Z) | 1500.0 | 20, 41, 81 | 241.07, 285.03, 371.63 | 199.75 | 199.24 | 0.50 | 3.98 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 33.85 | 33.76 | 0.05 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.35 | -0.44 | 0.04 | yes |
| cell_rise (0 to Z) | 38.1 | no | 42.86 | 42.81 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | -8.71 | -8.75 | 0.02 | yes |
| cell_rise (0 to Z) | 87.8 | no | 61.96 | 60.81 | 0.37 | yes |
| cell_fall (1 to Z) | 87.8 | no | -27.90 | -27.75 | 0.08 | yes |
| cell_rise (0 to Z) | 202.4 | no | 91.87 | 89.75 | 0.46 | yes |
| cell_fall (1 to Z) | 202.4 | no | -71.31 | -71.70 | 0.11 | yes |
| cell_rise (0 to Z) | 466.5 | no | 132.98 | 129.49 | 0.52 | yes |
| cell_fall (1 to Z) | 466.5 | no | -174.86 | -174.73 | 0.01 | yes |
| cell_rise (0 to Z) | 863.1 | no | 168.88 | 166.93 | 0.23 | yes |
| cell_fall (1 to Z) | 863.1 | no | -329.82 | -329.59 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 181.77 | 181.77 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -412.13 | -412.13 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 191.71 | 190.50 | 0.13 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -494.17 | -494.00 | 0.01 | yes |

Off-grid check (full probes):

- cell_rise: 7 probes, worst share 0.52 (-3.49 ps at slew 466.5 ps)
- cell_fall: 7 probes, worst share 0.11 (-0.40 ps at slew 202.4 ps)

## sky130_fd_sc_hd__einvp_1

L is 47.65 fF. The disable work ran 1044 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 44.9 | 4L to 16L | -0.56, -0.57, -0.57 | -0.58 | 0.00 of 1.00 | 0.00 | yes | 14.8 |
| 23.1 | TE | 17.3 | 67.3 | 41.0 | 4L to 16L | -3.44, -3.46, -3.47 | -3.49 | 0.00 of 1.00 | 0.01 | yes | 15.5 |
| 53.1 | TE | 39.8 | 89.8 | 33.6 | 4L to 16L | -9.76, -9.87, -9.91 | -9.97 | 0.00 of 1.00 | 0.05 | yes | 9.3 |
| 122.5 | TE | 91.9 | 141.9 | 17.4 | 4L to 16L | -24.46, -24.92, -25.15 | -25.38 | 0.00 of 1.00 | 0.23 | yes | -1.3 to -1.1 |
| 282.3 | TE | 211.7 | 261.7 | -19.4 | 4L to 16L | -56.64, -58.69, -59.77 | -60.79 | 0.05 of 1.22 | 1.07 | yes | -15.7 to -15.2 |
| 650.7 | TE | 488.1 | 538.1 | -104.0 | 4L to 32L | -121.86, -131.24, -136.45, -139.21 | -142.04 | 0.89 of 2.84 | 2.75 | yes | -51.3 to -51.1 |
| 1500.0 | TE | 1125.0 | 1175.0 | -299.0 | 4L to 128L | -237.61, -276.51, -300.78, -314.45, -321.73, -325.49 | -329.06 | 0.20 of 6.58 | 3.76 | yes | -147.4 to -142.9 |

### three_state_disable cell_fall (1 to Z)

6 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 93.6 | 143.6 | 225.5 | 4L to 16L | 44.11, 45.37, 44.12 | 44.75 | 1.88 of 1.00 | 1.25 | the ladder at 381.17 fF does not converge (leave-out moves the constant 1.16 ps, over 1.00 ps); leaving a load out moves the limit 1.88 ps, over 1.00 ps; the last doubling of the load moves the constant 1.25 ps, over 1.00 ps | 142.5 |
| 23.1 | a_27_47# | 99.7 | 149.7 | 231.8 | 4L to 16L | 50.83, 50.78, 50.76 | 50.74 | 0.00 of 1.01 | 0.02 | yes | 146.9 to 148.3 |
| 53.1 | a_27_47# | 115.3 | 165.3 | 247.4 | 4L to 16L | 66.87, 66.85, 66.84 | 66.82 | 0.00 of 1.34 | 0.01 | yes | 162.9 to 163.6 |
| 122.5 | a_27_47# | 153.6 | 203.6 | 283.0 | 4L to 16L | 103.53, 103.53, 103.54 | 103.54 | 0.00 of 2.07 | 0.01 | yes | 204.7 |
| 282.3 | a_27_47# | 243.4 | 293.4 | 352.3 | 4L to 16L | 175.61, 175.62, 175.63 | 175.64 | 0.01 of 3.51 | 0.01 | yes | 294.2 to 295.0 |
| 650.7 | a_27_47# | 420.3 | 470.3 | 483.5 | 4L to 16L | 309.81, 309.75, 309.73 | 309.70 | 0.01 of 6.19 | 0.02 | yes | 468.3 |
| 1500.0 | a_27_47# | 750.4 | 800.4 | 731.6 | 4L to 16L | 561.01, 560.56, 560.34 | 560.12 | 0.01 of 11.20 | 0.22 | yes | 753.6 to 758.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -300.78, -300.75, -300.80 | -300.78, -300.75, -300.78 | 0.011 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 560.34, 560.61, 560.37 | 560.37, 560.62, 560.42 | 0.046 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -325.49, -325.49, -325.49 | -325.49, -325.49, -325.49 | 0.004 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -0.56, -0.56, -0.56 | -0.57, -0.57, -0.56 | 0.012 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 44.11, 43.89, 44.09 | 44.10, 43.89, 44.08 | 0.010 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 657, 1314, 2628 | 225.51, 406.41, 768.26 | 44.51 | 44.75 | n/a | 1.00 | no |
| cell_fall (1 to Z) | 23.1 | 657, 1314, 2628 | 231.81, 412.92, 775.06 | 50.83 | 50.74 | 0.09 | 1.01 | yes |
| cell_fall (1 to Z) | 53.1 | 657, 1314, 2628 | 247.43, 428.07, 789.40 | 66.70 | 66.82 | -0.12 | 1.34 | yes |
| cell_fall (1 to Z) | 122.5 | 657, 1314, 2628 | 282.96, 462.59, 821.72 | 103.59 | 103.54 | 0.04 | 2.07 | yes |
| cell_fall (1 to Z) | 282.3 | 657, 1314, 2628 | 352.33, 529.79, 884.28 | 175.71 | 175.64 | 0.07 | 3.51 | yes |
| cell_fall (1 to Z) | 650.7 | 657, 1314, 2628 | 483.54, 660.12, 1011.75 | 310.04 | 309.70 | 0.34 | 6.19 | yes |
| cell_fall (1 to Z) | 1500.0 | 657, 1314, 2628 | 731.61, 907.92, 1258.16 | 560.07 | 560.12 | -0.05 | 11.20 | yes |
| cell_rise (0 to Z) | 10.0 | 166, 332, 664 | 44.86, 90.32, 181.21 | -0.57 | -0.58 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 166, 332, 664 | 41.01, 85.63, 174.81 | -3.47 | -3.49 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 166, 332, 664 | 33.60, 78.08, 166.56 | -9.89 | -9.97 | 0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 166, 332, 664 | 17.45, 62.04, 150.41 | -25.53 | -25.38 | -0.15 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 166, 332, 664 | -19.35, 25.87, 114.41 | -60.76 | -60.79 | 0.03 | 1.22 | yes |
| cell_rise (0 to Z) | 650.7 | 166, 332, 664 | -104.00, -57.13, 32.17 | -141.98 | -142.04 | 0.06 | 2.84 | yes |
| cell_rise (0 to Z) | 1500.0 | 166, 332, 664 | -299.02, -248.26, -157.03 | -329.18 | -329.06 | -0.12 | 6.58 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -2.04 | -2.03 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 47.56 | n/a | n/a | yes |
| cell_rise (0 to Z) | 38.1 | no | -6.70 | -6.73 | 0.01 | yes |
| cell_fall (1 to Z) | 38.1 | no | 58.62 | 58.78 | 0.05 | yes |
| cell_rise (0 to Z) | 87.8 | no | -17.65 | -17.67 | 0.01 | yes |
| cell_fall (1 to Z) | 87.8 | no | 85.47 | 85.18 | 0.07 | yes |
| cell_rise (0 to Z) | 202.4 | no | -43.14 | -43.09 | 0.02 | yes |
| cell_fall (1 to Z) | 202.4 | no | 141.53 | 139.59 | 0.27 | yes |
| cell_rise (0 to Z) | 466.5 | no | -101.48 | -101.41 | 0.01 | yes |
| cell_fall (1 to Z) | 466.5 | no | 246.07 | 242.67 | 0.28 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -235.58 | -235.55 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 441.27 | 434.91 | 0.29 | yes |

## sky130_fd_sc_hd__einvp_8

L is 284.47 fF. The disable work ran 1077 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 44.0 | 4L to 16L | -0.55, -0.57, -0.66 | -0.66 | 0.08 of 1.00 | 0.09 | yes | 24.0 |
| 23.1 | TE | 17.3 | 67.3 | 40.1 | 4L to 16L | -3.41, -3.45, -3.55 | -3.57 | 0.08 of 1.00 | 0.10 | yes | 25.6 |
| 53.1 | TE | 39.8 | 89.8 | 32.7 | 4L to 16L | -9.69, -9.83, -9.98 | -10.05 | 0.08 of 1.00 | 0.15 | yes | 19.6 |
| 122.5 | TE | 91.9 | 141.9 | 16.6 | 4L to 16L | -24.17, -24.77, -25.14 | -25.45 | 0.07 of 1.00 | 0.37 | yes | 10.3 to 11.2 |
| 282.3 | TE | 211.7 | 261.7 | -20.2 | 4L to 32L | -55.33, -57.99, -59.43, -60.13 | -60.88 | 0.13 of 1.22 | 0.70 | yes | -1.6 to -1.5 |
| 650.7 | TE | 488.1 | 538.1 | -104.8 | 4L to 64L | -116.21, -127.92, -134.65, -138.26, -140.14 | -142.02 | 0.03 of 2.84 | 1.88 | yes | -31.8 to -31.7 |
| 1500.0 | TE | 1125.0 | 1175.0 | -299.7 | 4L to 128L | -216.64, -262.06, -292.10, -309.68, -319.22, -324.21 | -328.76 | 0.44 of 6.58 | 4.99 | yes | -104.2 to -88.0 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 200.9 | 250.9 | 232.0 | 4L to 16L | 76.99, 76.95, 76.96 | 76.94 | 0.02 of 1.54 | 0.00 | yes | 172.3 to 172.7 |
| 23.1 | a_27_47# | 207.6 | 257.6 | 239.2 | 4L to 16L | 84.58, 84.46, 84.40 | 84.34 | 0.00 of 1.69 | 0.06 | yes | 178.4 |
| 53.1 | a_27_47# | 223.5 | 273.5 | 255.3 | 4L to 16L | 100.60, 100.52, 100.48 | 100.44 | 0.00 of 2.01 | 0.04 | yes | 193.6 to 193.7 |
| 122.5 | a_27_47# | 261.4 | 311.4 | 292.7 | 4L to 16L | 138.29, 138.20, 138.16 | 138.11 | 0.00 of 2.76 | 0.04 | yes | 229.3 to 229.4 |
| 282.3 | a_27_47# | 350.6 | 400.6 | 376.3 | 4L to 16L | 222.80, 222.63, 222.55 | 222.47 | 0.00 of 4.45 | 0.08 | yes | 313.6 to 313.7 |
| 650.7 | a_27_47# | 557.3 | 607.3 | 541.0 | 4L to 16L | 390.02, 389.50, 389.24 | 388.98 | 0.00 of 7.78 | 0.26 | yes | 476.9 to 480.5 |
| 1500.0 | a_27_47# | 974.3 | 1024.3 | 850.1 | 4L to 16L | 702.03, 700.39, 699.56 | 698.74 | 0.01 of 13.97 | 0.83 | yes | 767.1 to 767.8 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -292.10, -292.05, -292.12 | -292.08, -292.03, -292.12 | 0.020 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 699.56, 700.29, 699.12 | 699.62, 700.35, 699.18 | 0.065 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -324.21, -324.20, -324.21 | -324.21, -324.20, -324.20 | 0.001 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -0.55, -0.55, -0.56 | -0.55, -0.55, -0.56 | 0.007 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 76.99, 76.37, 77.51 | 76.98, 76.36, 77.50 | 0.011 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 76, 152, 304 | 232.05, 388.62, 700.58 | 77.87 | 76.94 | 0.93 | 1.54 | yes |
| cell_fall (1 to Z) | 23.1 | 76, 152, 304 | 239.20, 396.42, 709.38 | 84.94 | 84.34 | 0.60 | 1.69 | yes |
| cell_fall (1 to Z) | 53.1 | 76, 152, 304 | 255.28, 412.66, 725.77 | 101.20 | 100.44 | 0.76 | 2.01 | yes |
| cell_fall (1 to Z) | 122.5 | 76, 152, 304 | 292.73, 449.58, 761.99 | 138.44 | 138.11 | 0.33 | 2.76 | yes |
| cell_fall (1 to Z) | 282.3 | 76, 152, 304 | 376.26, 533.07, 844.94 | 222.96 | 222.47 | 0.49 | 4.45 | yes |
| cell_fall (1 to Z) | 650.7 | 76, 152, 304 | 540.98, 697.54, 1008.45 | 388.85 | 388.98 | -0.13 | 7.78 | yes |
| cell_fall (1 to Z) | 1500.0 | 76, 152, 304 | 850.05, 1006.25, 1316.91 | 697.33 | 698.74 | -1.41 | 13.97 | yes |
| cell_rise (0 to Z) | 10.0 | 20, 41, 81 | 43.98, 88.53, 177.62 | -0.55 | -0.66 | 0.12 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 20, 41, 81 | 40.13, 83.87, 171.26 | -3.44 | -3.57 | 0.13 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 20, 41, 81 | 32.73, 76.33, 163.04 | -9.87 | -10.05 | 0.18 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 20, 41, 81 | 16.59, 60.31, 146.91 | -25.47 | -25.45 | -0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 20, 41, 81 | -20.19, 24.18, 110.96 | -60.65 | -60.88 | 0.23 | 1.22 | yes |
| cell_rise (0 to Z) | 650.7 | 20, 41, 81 | -104.78, -58.73, 28.83 | -141.74 | -142.02 | 0.28 | 2.84 | yes |
| cell_rise (0 to Z) | 1500.0 | 20, 41, 81 | -299.69, -249.66, -160.13 | -328.65 | -328.76 | 0.10 | 6.58 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -2.13 | -2.12 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 80.92 | 80.64 | 0.07 | yes |
| cell_rise (0 to Z) | 38.1 | no | -6.78 | -6.81 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | 92.35 | 92.39 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | -17.73 | -17.75 | 0.01 | yes |
| cell_fall (1 to Z) | 87.8 | no | 119.20 | 119.28 | 0.01 | yes |
| cell_rise (0 to Z) | 202.4 | no | -43.16 | -43.17 | 0.00 | yes |
| cell_fall (1 to Z) | 202.4 | no | 180.97 | 180.29 | 0.08 | yes |
| cell_rise (0 to Z) | 466.5 | no | -101.47 | -101.45 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | no | 310.18 | 305.72 | 0.29 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -235.51 | -235.39 | 0.01 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 551.69 | 543.86 | 0.28 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.02 (-0.03 ps at slew 38.1 ps)
- cell_fall: 6 probes, worst share 0.29 (-4.45 ps at slew 466.5 ps)

## sky130_fd_sc_hd__einvn_4

L is 156.35 fF. The disable work ran 1228 transients, held runs and checks included.
The written tables hold 9 slews, the kit's 7 and 2 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 37.9 | 87.9 | 65.1 | 4L to 16L | 21.10, 21.09, 21.16 | 21.15 | 0.07 of 1.00 | 0.07 | yes | 55.1 to 55.2 |
| 23.1 | a_27_47# | 43.4 | 93.4 | 70.6 | 4L to 16L | 26.69, 26.67, 26.59 | 26.59 | 0.07 of 1.00 | 0.08 | yes | 61.4 |
| 53.1 | a_27_47# | 56.1 | 106.1 | 81.8 | 4L to 16L | 38.09, 38.12, 38.12 | 38.14 | 0.01 of 1.00 | 0.00 | yes | 75.8 |
| 122.5 | a_27_47# | 82.8 | 132.8 | 98.9 | 4L to 16L | 55.64, 55.69, 55.70 | 55.73 | 0.01 of 1.11 | 0.02 | yes | 106.4 to 107.2 |
| 282.3 | a_27_47# | 124.0 | 174.0 | 122.1 | 4L to 16L | 79.26, 79.29, 79.31 | 79.33 | 0.01 of 1.59 | 0.02 | yes | 155.0 to 157.1 |
| 650.7 | a_27_47# | 184.0 | 234.0 | 148.5 | 4L to 16L | 106.53, 106.27, 106.18 | 106.05 | 0.04 of 2.12 | 0.09 | yes | 244.5 to 244.7 |
| 1500.0 | a_27_47# | 261.9 | 311.9 | 161.5 | 4L to 16L | 122.67, 120.92, 120.19 | 119.31 | 0.14 of 2.39 | 0.73 | yes | 380.5 to 389.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 179.7 | 4L to 16L | 2.22, 2.22, 2.22 | 2.22 | 0.00 of 1.00 | 0.00 | yes | 46.6 to 46.7 |
| 23.1 | TE_B | 17.3 | 67.3 | 165.0 | 4L to 16L | -2.74, -2.75, -2.75 | -2.75 | 0.00 of 1.00 | 0.00 | yes | 48.9 to 49.4 |
| 53.1 | TE_B | 39.8 | 89.8 | 147.1 | 4L to 16L | -14.41, -14.45, -14.46 | -14.48 | 0.00 of 1.00 | 0.01 | yes | 52.0 to 53.3 |
| 122.5 | TE_B | 91.9 | 141.9 | 116.6 | 4L to 16L | -40.82, -40.95, -41.00 | -41.06 | 0.00 of 1.00 | 0.06 | yes | 34.7 to 40.3 |
| 282.3 | TE_B | 211.7 | 261.7 | 51.3 | 4L to 16L | -101.10, -101.76, -102.10 | -102.43 | 0.01 of 2.05 | 0.34 | yes | -11.9 to -3.1 |
| 650.7 | TE_B | 488.1 | 538.1 | -95.0 | 4L to 16L | -241.44, -244.21, -245.66 | -247.04 | 0.07 of 4.94 | 1.45 | yes | -107.4 to -96.6 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -430.2 | 4L to 16L | -552.69, -564.31, -570.44 | -576.25 | 0.32 of 11.52 | 6.13 | yes | -323.1 to -296.2 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 120.19, 120.22, 120.04 | 120.27, 120.28, 120.20 | 0.161 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -570.44, -570.63, -570.65 | -570.44, -570.64, -570.64 | 0.003 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 21.10, 21.12, 21.09 | 21.10, 21.12, 21.08 | 0.005 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.22, 2.23, 2.23 | 2.21, 2.22, 2.22 | 0.008 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 155, 310, 620 | 179.68, 357.02, 711.74 | 2.25 | 2.22 | 0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 155, 310, 620 | 165.02, 332.77, 668.27 | -2.72 | -2.75 | 0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 155, 310, 620 | 147.08, 308.96, 632.56 | -14.45 | -14.48 | 0.04 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 155, 310, 620 | 116.59, 276.25, 594.42 | -40.79 | -41.06 | 0.27 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 155, 310, 620 | 51.26, 210.82, 527.45 | -103.34 | -102.43 | -0.90 | 2.05 | yes |
| cell_fall (1 to Z) | 650.7 | 155, 310, 620 | -94.99, 65.05, 381.45 | -247.67 | -247.04 | -0.62 | 4.94 | yes |
| cell_fall (1 to Z) | 1500.0 | 155, 310, 620 | -430.18, -267.20, 50.00 | -575.63 | -576.25 | 0.61 | 11.52 | yes |
| cell_rise (0 to Z) | 10.0 | 41, 81, 163 | 65.08, 109.04, 196.95 | 21.13 | 21.15 | -0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 41, 81, 163 | 70.60, 114.48, 202.23 | 26.76 | 26.59 | 0.17 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 41, 81, 163 | 81.80, 125.56, 213.00 | 38.20 | 38.14 | 0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 41, 81, 163 | 98.86, 142.51, 229.47 | 55.87 | 55.73 | 0.14 | 1.11 | yes |
| cell_rise (0 to Z) | 282.3 | 41, 81, 163 | 122.07, 165.65, 252.41 | 79.29 | 79.33 | -0.04 | 1.59 | yes |
| cell_rise (0 to Z) | 650.7 | 41, 81, 163 | 148.55, 192.17, 278.85 | 106.05 | 106.05 | 0.00 | 2.12 | yes |
| cell_rise (0 to Z) | 1500.0 | 41, 81, 163 | 161.49, 205.39, 292.07 | 119.81 | 119.31 | 0.49 | 2.39 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 24.04 | 23.87 | 0.09 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.22 | -0.26 | 0.02 | yes |
| cell_rise (0 to Z) | 38.1 | no | 32.74 | 32.36 | 0.19 | yes |
| cell_fall (1 to Z) | 38.1 | no | -8.63 | -8.62 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 48.00 | 46.93 | 0.44 | yes |
| cell_fall (1 to Z) | 87.8 | no | -27.91 | -27.77 | 0.07 | yes |
| cell_rise (0 to Z) | 202.4 | no | 69.24 | 67.53 | 0.49 | yes |
| cell_fall (1 to Z) | 202.4 | no | -71.35 | -71.75 | 0.11 | yes |
| cell_rise (0 to Z) | 374.4 | no | 88.35 | 87.47 | 0.20 | yes |
| cell_fall (1 to Z) | 374.4 | no | -138.63 | -138.63 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 95.61 | 95.61 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -174.82 | -174.82 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 101.36 | 100.83 | 0.10 | yes |
| cell_fall (1 to Z) | 558.6 | no | -211.01 | -210.93 | 0.01 | yes |
| cell_rise (0 to Z) | 863.1 | no | 113.66 | 112.01 | 0.29 | yes |
| cell_fall (1 to Z) | 863.1 | no | -329.87 | -329.65 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 117.97 | 117.97 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -412.26 | -412.26 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 119.62 | 118.64 | 0.16 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -494.40 | -494.25 | 0.01 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.49 (-1.71 ps at slew 202.4 ps)
- cell_fall: 8 probes, worst share 0.11 (-0.40 ps at slew 202.4 ps)
