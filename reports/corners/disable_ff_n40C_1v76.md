# Disable arcs at ff_n40C_1v76, plain netlist

Written by `unfloat-audit report --corner ff_n40C_1v76 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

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

L is 90.12 fF. The disable work ran 1228 transients, held runs and checks included.
The written tables hold 9 slews, the kit's 7 and 2 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 17.5 | 67.5 | 47.4 | 4L to 16L | 11.94, 11.94, 11.95 | 11.94 | 0.01 of 1.00 | 0.00 | yes | 26.9 to 27.0 |
| 23.1 | a_193_369# | 22.2 | 72.2 | 50.7 | 4L to 16L | 15.67, 15.67, 15.68 | 15.68 | 0.00 of 1.00 | 0.01 | yes | 31.6 |
| 53.1 | a_193_369# | 30.7 | 80.7 | 54.6 | 4L to 16L | 20.01, 20.02, 20.03 | 20.04 | 0.01 of 1.00 | 0.01 | yes | 39.9 |
| 122.5 | a_193_369# | 41.4 | 91.4 | 57.8 | 4L to 16L | 23.58, 23.60, 23.62 | 23.63 | 0.01 of 1.00 | 0.01 | yes | 47.6 to 47.8 |
| 282.3 | a_193_369# | 53.0 | 103.0 | 55.6 | 4L to 16L | 21.78, 21.79, 21.80 | 21.80 | 0.01 of 1.00 | 0.01 | yes | 54.6 to 54.7 |
| 650.7 | a_193_369# | 58.4 | 108.4 | 35.1 | 4L to 16L | 1.75, 1.66, 1.64 | 1.59 | 0.02 of 1.00 | 0.03 | yes | 50.9 |
| 1500.0 | a_193_369# | 38.1 | 88.1 | -36.5 | 4L to 16L | -68.62, -69.11, -69.35 | -69.60 | 0.01 of 1.39 | 0.24 | yes | 6.2 to 13.2 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 160.7 | 4L to 16L | 1.96, 1.91, 1.94 | 1.92 | 0.06 of 1.00 | 0.03 | yes | 21.1 |
| 23.1 | TE_B | 17.3 | 67.3 | 149.8 | 4L to 16L | -2.14, -2.19, -2.16 | -2.19 | 0.06 of 1.00 | 0.03 | yes | 19.3 |
| 53.1 | TE_B | 39.8 | 89.8 | 137.5 | 4L to 16L | -11.41, -11.48, -11.46 | -11.49 | 0.05 of 1.00 | 0.02 | yes | 18.0 to 18.3 |
| 122.5 | TE_B | 91.9 | 141.9 | 114.9 | 4L to 16L | -32.16, -32.28, -32.28 | -32.34 | 0.05 of 1.00 | 0.01 | yes | 10.3 to 10.7 |
| 282.3 | TE_B | 211.7 | 261.7 | 64.4 | 4L to 16L | -79.98, -80.46, -80.66 | -80.90 | 0.04 of 1.62 | 0.20 | yes | -6.7 |
| 650.7 | TE_B | 488.1 | 538.1 | -50.7 | 4L to 16L | -191.30, -193.25, -194.19 | -195.17 | 0.03 of 3.90 | 0.95 | yes | -47.8 to -47.5 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -315.9 | 4L to 16L | -438.04, -446.58, -450.98 | -455.25 | 0.12 of 9.11 | 4.40 | yes | -142.8 to -142.3 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -69.35, -69.32, -69.43 | -69.33, -69.30, -69.38 | 0.040 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -450.98, -451.16, -450.98 | -450.96, -451.13, -450.97 | 0.031 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 11.94, 11.94, 11.95 | 11.94, 11.93, 11.95 | 0.003 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 1.96, 1.97, 1.93 | 1.94, 1.94, 1.91 | 0.026 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 509, 1018, 2036 | 160.67, 319.35, 636.71 | 2.00 | 1.92 | 0.08 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 509, 1018, 2036 | 149.75, 301.70, 605.55 | -2.10 | -2.19 | 0.09 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 509, 1018, 2036 | 137.54, 286.81, 585.17 | -11.39 | -11.49 | 0.10 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 509, 1018, 2036 | 114.88, 264.04, 561.16 | -31.91 | -32.34 | 0.43 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 509, 1018, 2036 | 64.36, 214.55, 512.88 | -81.73 | -80.90 | -0.83 | 1.62 | yes |
| cell_fall (1 to Z) | 650.7 | 509, 1018, 2036 | -50.70, 101.01, 400.91 | -195.37 | -195.17 | -0.21 | 3.90 | yes |
| cell_fall (1 to Z) | 1500.0 | 509, 1018, 2036 | -315.91, -160.77, 141.29 | -454.60 | -455.25 | 0.66 | 9.11 | yes |
| cell_rise (0 to Z) | 10.0 | 123, 246, 492 | 47.35, 82.67, 153.33 | 12.02 | 11.94 | 0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 123, 246, 492 | 50.68, 85.64, 155.56 | 15.70 | 15.68 | 0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 123, 246, 492 | 54.58, 89.12, 158.20 | 20.05 | 20.04 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 123, 246, 492 | 57.78, 92.20, 160.88 | 23.71 | 23.63 | 0.08 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 123, 246, 492 | 55.60, 90.02, 158.54 | 21.82 | 21.80 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 123, 246, 492 | 35.08, 69.54, 138.05 | 1.48 | 1.59 | -0.11 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 123, 246, 492 | -36.52, -1.82, 66.70 | -69.46 | -69.60 | 0.14 | 1.39 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 14.02 | 13.81 | 0.10 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.13 | -0.13 | 0.00 | yes |
| cell_rise (0 to Z) | 38.1 | no | 18.29 | 17.86 | 0.21 | yes |
| cell_fall (1 to Z) | 38.1 | no | -6.87 | -6.84 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 22.47 | 21.83 | 0.32 | yes |
| cell_fall (1 to Z) | 87.8 | no | -22.09 | -21.92 | 0.09 | yes |
| cell_rise (0 to Z) | 202.4 | no | 23.74 | 22.71 | 0.51 | yes |
| cell_fall (1 to Z) | 202.4 | no | -56.31 | -56.62 | 0.11 | yes |
| cell_rise (0 to Z) | 374.4 | no | 18.09 | 17.54 | 0.27 | yes |
| cell_fall (1 to Z) | 374.4 | no | -109.50 | -109.52 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 13.28 | 13.28 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -138.14 | -138.14 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 7.73 | 7.44 | 0.15 | yes |
| cell_fall (1 to Z) | 558.6 | no | -166.67 | -166.65 | 0.00 | yes |
| cell_rise (0 to Z) | 863.1 | no | -14.21 | -15.05 | 0.42 | yes |
| cell_fall (1 to Z) | 863.1 | no | -260.55 | -260.41 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | -31.70 | -31.70 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -325.65 | -325.65 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | -50.22 | -50.65 | 0.17 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -390.50 | -390.45 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 8 probes, worst share 0.51 (-1.02 ps at slew 202.4 ps)
- cell_fall: 8 probes, worst share 0.11 (-0.31 ps at slew 202.4 ps)

## sky130_fd_sc_hd__ebufn_2

L is 145.62 fF. The disable work ran 1364 transients, held runs and checks included.
The written tables hold 10 slews, the kit's 7 and 3 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 25.0 | 75.0 | 49.6 | 4L to 16L | 15.03, 15.03, 15.02 | 15.01 | 0.01 of 1.00 | 0.01 | yes | 35.3 |
| 23.1 | a_214_47# | 29.7 | 79.7 | 53.9 | 4L to 16L | 19.47, 19.47, 19.46 | 19.45 | 0.01 of 1.00 | 0.01 | yes | 39.9 to 40.0 |
| 53.1 | a_214_47# | 40.5 | 90.5 | 60.2 | 4L to 16L | 26.14, 26.15, 26.15 | 26.15 | 0.00 of 1.00 | 0.00 | yes | 50.0 to 50.3 |
| 122.5 | a_214_47# | 56.0 | 106.0 | 67.0 | 4L to 16L | 33.36, 33.37, 33.38 | 33.38 | 0.01 of 1.00 | 0.01 | yes | 62.4 to 62.6 |
| 282.3 | a_214_47# | 75.5 | 125.5 | 70.6 | 4L to 16L | 37.36, 37.33, 37.32 | 37.30 | 0.01 of 1.00 | 0.01 | yes | 74.9 |
| 650.7 | a_214_47# | 93.3 | 143.3 | 59.5 | 4L to 16L | 26.90, 26.68, 26.59 | 26.47 | 0.02 of 1.00 | 0.09 | yes | 79.8 to 81.3 |
| 1500.0 | a_214_47# | 91.8 | 141.8 | 2.6 | 4L to 16L | -28.05, -28.97, -29.41 | -29.87 | 0.02 of 1.00 | 0.44 | yes | 54.1 to 56.7 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 152.4 | 4L to 16L | 1.79, 1.79, 1.80 | 1.80 | 0.02 of 1.00 | 0.01 | yes | 27.5 to 27.8 |
| 23.1 | TE_B | 17.3 | 67.3 | 141.5 | 4L to 16L | -2.32, -2.33, -2.33 | -2.33 | 0.01 of 1.00 | 0.01 | yes | 26.9 |
| 53.1 | TE_B | 39.8 | 89.8 | 129.6 | 4L to 16L | -11.61, -11.64, -11.64 | -11.65 | 0.02 of 1.00 | 0.00 | yes | 26.6 to 26.8 |
| 122.5 | TE_B | 91.9 | 141.9 | 106.7 | 4L to 16L | -32.31, -32.40, -32.44 | -32.49 | 0.01 of 1.00 | 0.03 | yes | 17.9 to 18.1 |
| 282.3 | TE_B | 211.7 | 261.7 | 55.9 | 4L to 16L | -80.46, -81.01, -81.27 | -81.55 | 0.01 of 1.63 | 0.26 | yes | -1.0 to -0.8 |
| 650.7 | TE_B | 488.1 | 538.1 | -59.8 | 4L to 16L | -191.72, -193.98, -195.12 | -196.26 | 0.01 of 3.93 | 1.14 | yes | -42.4 to -41.7 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -326.4 | 4L to 16L | -436.57, -446.69, -451.98 | -457.04 | 0.22 of 9.14 | 5.28 | yes | -138.0 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -29.41, -29.40, -29.45 | -29.39, -29.38, -29.44 | 0.025 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -451.98, -452.19, -451.87 | -451.98, -452.18, -451.86 | 0.006 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 15.03, 15.02, 15.05 | 15.06, 15.05, 15.06 | 0.027 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 1.79, 1.80, 1.78 | 1.77, 1.78, 1.76 | 0.025 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 252, 504, 1008 | 152.40, 302.97, 604.10 | 1.82 | 1.80 | 0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 252, 504, 1008 | 141.51, 285.40, 573.13 | -2.30 | -2.33 | 0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 252, 504, 1008 | 129.57, 271.09, 553.94 | -11.59 | -11.65 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 252, 504, 1008 | 106.71, 248.24, 529.88 | -31.99 | -32.49 | 0.50 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 252, 504, 1008 | 55.94, 198.27, 481.03 | -82.61 | -81.55 | -1.06 | 1.63 | yes |
| cell_fall (1 to Z) | 650.7 | 252, 504, 1008 | -59.76, 84.08, 368.10 | -196.27 | -196.26 | -0.01 | 3.93 | yes |
| cell_fall (1 to Z) | 1500.0 | 252, 504, 1008 | -326.41, -179.05, 107.07 | -456.58 | -457.04 | 0.46 | 9.14 | yes |
| cell_rise (0 to Z) | 10.0 | 61, 121, 243 | 49.59, 84.07, 153.05 | 15.10 | 15.01 | 0.09 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 61, 121, 243 | 53.93, 88.33, 157.14 | 19.53 | 19.45 | 0.08 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 61, 121, 243 | 60.15, 94.24, 162.34 | 26.21 | 26.15 | 0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 61, 121, 243 | 66.95, 100.96, 168.71 | 33.50 | 33.38 | 0.11 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 61, 121, 243 | 70.58, 104.58, 172.24 | 37.25 | 37.30 | -0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 61, 121, 243 | 59.47, 93.54, 161.17 | 26.44 | 26.47 | -0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 61, 121, 243 | 2.63, 36.97, 104.64 | -29.69 | -29.87 | 0.18 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 17.41 | 17.23 | 0.09 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.27 | -0.27 | 0.00 | yes |
| cell_rise (0 to Z) | 38.1 | no | 23.34 | 22.80 | 0.27 | yes |
| cell_fall (1 to Z) | 38.1 | no | -7.03 | -6.99 | 0.02 | yes |
| cell_rise (0 to Z) | 87.8 | no | 30.59 | 29.77 | 0.41 | yes |
| cell_fall (1 to Z) | 87.8 | no | -22.27 | -22.07 | 0.10 | yes |
| cell_rise (0 to Z) | 162.4 | no | 35.40 | 34.99 | 0.21 | yes |
| cell_fall (1 to Z) | 162.4 | no | -44.49 | -44.61 | 0.05 | yes |
| cell_rise (0 to Z) | 202.4 | yes | 36.60 | 36.60 | 0.00 | yes |
| cell_fall (1 to Z) | 202.4 | yes | -56.74 | -56.74 | 0.00 | yes |
| cell_rise (0 to Z) | 242.4 | no | 37.18 | 36.95 | 0.12 | yes |
| cell_fall (1 to Z) | 242.4 | no | -69.09 | -69.14 | 0.02 | yes |
| cell_rise (0 to Z) | 374.4 | no | 36.26 | 35.59 | 0.33 | yes |
| cell_fall (1 to Z) | 374.4 | no | -110.29 | -110.29 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 33.89 | 33.89 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -139.04 | -139.04 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 30.55 | 30.18 | 0.19 | yes |
| cell_fall (1 to Z) | 558.6 | no | -167.69 | -167.65 | 0.00 | yes |
| cell_rise (0 to Z) | 863.1 | no | 14.98 | 13.95 | 0.51 | yes |
| cell_fall (1 to Z) | 863.1 | no | -261.80 | -261.67 | 0.01 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 1.43 | 1.43 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -327.08 | -327.08 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | -13.62 | -14.22 | 0.30 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -392.09 | -392.06 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 9 probes, worst share 0.51 (-1.03 ps at slew 863.1 ps)
- cell_fall: 9 probes, worst share 0.10 (+0.20 ps at slew 87.8 ps)

## sky130_fd_sc_hd__ebufn_8

L is 436.34 fF. The disable work ran 978 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 48.0 | 98.0 | 58.5 | 4L to 16L | 24.73, 24.66, 24.52 | 24.48 | 0.11 of 1.00 | 0.15 | yes | 54.6 to 54.8 |
| 23.1 | a_301_47# | 52.6 | 102.6 | 63.2 | 4L to 16L | 29.44, 29.38, 29.37 | 29.34 | 0.03 of 1.00 | 0.00 | yes | 58.9 |
| 53.1 | a_301_47# | 63.8 | 113.8 | 73.2 | 4L to 16L | 39.55, 39.53, 39.52 | 39.51 | 0.00 of 1.00 | 0.01 | yes | 68.0 to 68.2 |
| 122.5 | a_301_47# | 88.8 | 138.8 | 87.9 | 4L to 16L | 54.70, 54.64, 54.61 | 54.58 | 0.00 of 1.09 | 0.03 | yes | 86.7 to 87.5 |
| 282.3 | a_301_47# | 125.7 | 175.7 | 104.2 | 4L to 16L | 71.51, 71.32, 71.23 | 71.13 | 0.00 of 1.42 | 0.09 | yes | 110.0 to 111.5 |
| 650.7 | a_301_47# | 172.0 | 222.0 | 113.3 | 4L to 16L | 81.80, 81.16, 80.83 | 80.51 | 0.01 of 1.61 | 0.33 | yes | 131.2 |
| 1500.0 | a_301_47# | 214.6 | 264.6 | 87.1 | 4L to 32L | 59.47, 57.25, 56.13, 55.60 | 55.05 | 0.03 of 1.10 | 0.53 | yes | 123.0 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 150.0 | 4L to 16L | 2.01, 1.96, 1.92 | 1.89 | 0.01 of 1.00 | 0.04 | yes | 40.6 to 40.7 |
| 23.1 | TE_B | 17.3 | 67.3 | 139.3 | 4L to 16L | -2.26, -2.29, -2.26 | -2.27 | 0.04 of 1.00 | 0.03 | yes | 40.9 to 41.0 |
| 53.1 | TE_B | 39.8 | 89.8 | 126.3 | 4L to 16L | -11.57, -11.67, -11.64 | -11.69 | 0.07 of 1.00 | 0.03 | yes | 40.4 |
| 122.5 | TE_B | 91.9 | 141.9 | 103.2 | 4L to 16L | -32.15, -32.34, -32.38 | -32.47 | 0.06 of 1.00 | 0.04 | yes | 29.3 to 29.7 |
| 282.3 | TE_B | 211.7 | 261.7 | 52.2 | 4L to 16L | -80.12, -80.88, -81.20 | -81.58 | 0.06 of 1.63 | 0.32 | yes | 6.8 |
| 650.7 | TE_B | 488.1 | 538.1 | -63.8 | 4L to 16L | -190.30, -193.30, -194.80 | -196.30 | 0.00 of 3.93 | 1.50 | yes | -40.2 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -330.7 | 4L to 16L | -430.12, -443.25, -450.20 | -456.76 | 0.39 of 9.14 | 6.95 | yes | -149.5 to -147.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 56.13, 56.13, 56.11 | 56.15, 56.13, 56.14 | 0.029 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -450.20, -450.40, -450.11 | -450.20, -450.40, -450.08 | 0.022 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 32L | 55.60, 55.59, 55.58 | 55.59, 55.54, 55.60 | 0.053 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 24.73, 24.70, 24.74 | 24.75, 24.72, 24.75 | 0.014 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.01, 2.13, 1.69 | 1.81, 1.83, 1.73 | 0.302 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_8.ff_n40C_1v76.plain: opening the tails 500 ps later moves the fall disable constants by 0.30 ps, over 0.2 ps (slew 10.0 ps, load 1745.35 fF; 2.01, 2.13, 1.69 ps against 1.81, 1.83, 1.73 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 61, 122, 244 | 150.02, 298.20, 594.54 | 1.87 | 1.89 | -0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 61, 122, 244 | 139.31, 280.97, 564.24 | -2.25 | -2.27 | 0.02 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 61, 122, 244 | 126.34, 264.61, 540.98 | -11.56 | -11.69 | 0.13 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 61, 122, 244 | 103.15, 241.19, 515.78 | -31.91 | -32.47 | 0.57 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 61, 122, 244 | 52.16, 190.76, 466.07 | -82.67 | -81.58 | -1.09 | 1.63 | yes |
| cell_fall (1 to Z) | 650.7 | 61, 122, 244 | -63.78, 76.21, 352.41 | -196.21 | -196.30 | 0.09 | 3.93 | yes |
| cell_fall (1 to Z) | 1500.0 | 61, 122, 244 | -330.69, -187.22, 90.85 | -456.44 | -456.76 | 0.32 | 9.14 | yes |
| cell_rise (0 to Z) | 10.0 | 15, 30, 60 | 58.50, 92.49, 160.32 | 24.82 | 24.48 | 0.34 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 15, 30, 60 | 63.22, 97.24, 165.08 | 29.60 | 29.34 | 0.26 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 15, 30, 60 | 73.15, 107.16, 174.92 | 39.65 | 39.51 | 0.14 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 15, 30, 60 | 87.89, 121.80, 189.30 | 54.60 | 54.58 | 0.02 | 1.09 | yes |
| cell_rise (0 to Z) | 282.3 | 15, 30, 60 | 104.20, 138.13, 205.58 | 71.09 | 71.13 | -0.05 | 1.42 | yes |
| cell_rise (0 to Z) | 650.7 | 15, 30, 60 | 113.29, 147.36, 214.79 | 80.66 | 80.51 | 0.16 | 1.61 | yes |
| cell_rise (0 to Z) | 1500.0 | 15, 30, 60 | 87.11, 121.52, 189.04 | 55.31 | 55.05 | 0.26 | 1.10 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 27.03 | 26.91 | 0.06 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.19 | -0.19 | 0.00 | yes |
| cell_rise (0 to Z) | 38.1 | no | 34.63 | 34.43 | 0.10 | yes |
| cell_fall (1 to Z) | 38.1 | no | -7.03 | -6.98 | 0.02 | yes |
| cell_rise (0 to Z) | 87.8 | no | 48.21 | 47.04 | 0.48 | yes |
| cell_fall (1 to Z) | 87.8 | no | -22.26 | -22.08 | 0.09 | yes |
| cell_rise (0 to Z) | 202.4 | no | 64.67 | 62.86 | 0.56 | yes |
| cell_fall (1 to Z) | 202.4 | no | -56.75 | -57.03 | 0.10 | yes |
| cell_rise (0 to Z) | 466.5 | no | 78.75 | 75.82 | 0.74 | yes |
| cell_fall (1 to Z) | 466.5 | no | -139.09 | -138.94 | 0.02 | yes |
| cell_rise (0 to Z) | 1075.4 | no | 72.65 | 67.78 | 1.34 | yes |
| cell_fall (1 to Z) | 1075.4 | no | -327.01 | -326.53 | 0.03 | yes |

## sky130_fd_sc_hd__einvp_1

L is 90.66 fF. The disable work ran 1044 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 34.2 | 4L to 16L | -0.54, -0.55, -0.54 | -0.55 | 0.01 of 1.00 | 0.00 | yes | 9.5 |
| 23.1 | TE | 17.3 | 67.3 | 31.3 | 4L to 16L | -2.75, -2.77, -2.77 | -2.78 | 0.01 of 1.00 | 0.00 | yes | 9.8 |
| 53.1 | TE | 39.8 | 89.8 | 25.6 | 4L to 16L | -7.75, -7.83, -7.86 | -7.90 | 0.01 of 1.00 | 0.03 | yes | 12.4 |
| 122.5 | TE | 91.9 | 141.9 | 12.8 | 4L to 16L | -19.36, -19.69, -19.86 | -20.03 | 0.00 of 1.00 | 0.17 | yes | 16.9 to 17.9 |
| 282.3 | TE | 211.7 | 261.7 | -16.5 | 4L to 16L | -44.64, -46.21, -47.02 | -47.81 | 0.02 of 1.00 | 0.81 | yes | 28.2 |
| 650.7 | TE | 488.1 | 538.1 | -83.9 | 4L to 32L | -95.75, -103.25, -107.32, -109.45 | -111.63 | 0.56 of 2.23 | 2.13 | yes | 52.8 to 53.2 |
| 1500.0 | TE | 1125.0 | 1175.0 | -239.2 | 4L to 128L | -184.46, -217.25, -236.75, -247.44, -253.04, -255.91 | -258.70 | 0.10 of 5.17 | 2.87 | yes | 111.1 to 112.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 63.1 | 113.1 | 183.6 | 4L to 16L | 31.41, 31.42, 31.45 | 31.46 | 0.02 of 1.00 | 0.02 | yes | 74.6 to 74.9 |
| 23.1 | a_27_47# | 68.6 | 118.6 | 191.1 | 4L to 16L | 36.87, 36.86, 36.87 | 36.87 | 0.01 of 1.00 | 0.01 | yes | 80.1 to 80.3 |
| 53.1 | a_27_47# | 82.5 | 132.5 | 205.0 | 4L to 16L | 50.16, 50.17, 50.19 | 50.19 | 0.01 of 1.00 | 0.02 | yes | 94.4 to 94.5 |
| 122.5 | a_27_47# | 116.0 | 166.0 | 229.1 | 4L to 16L | 75.77, 75.77, 75.78 | 75.78 | 0.01 of 1.52 | 0.01 | yes | 126.2 to 126.8 |
| 282.3 | a_27_47# | 182.5 | 232.5 | 269.8 | 4L to 16L | 118.05, 118.01, 118.01 | 117.99 | 0.01 of 2.36 | 0.00 | yes | 178.9 to 179.3 |
| 650.7 | a_27_47# | 290.5 | 340.5 | 337.9 | 4L to 16L | 188.46, 188.35, 188.31 | 188.25 | 0.02 of 3.77 | 0.04 | yes | 254.1 to 257.7 |
| 1500.0 | a_27_47# | 474.4 | 524.4 | 459.5 | 4L to 16L | 312.17, 311.78, 311.62 | 311.43 | 0.03 of 6.23 | 0.16 | yes | 396.8 to 400.9 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -236.75, -236.72, -236.77 | -236.75, -236.71, -236.76 | 0.010 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 311.62, 311.79, 311.70 | 311.65, 311.81, 311.76 | 0.058 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -255.91, -255.90, -255.92 | -255.91, -255.90, -255.92 | 0.005 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -0.54, -0.54, -0.54 | -0.55, -0.55, -0.55 | 0.010 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 31.41, 31.43, 31.43 | 31.39, 31.42, 31.41 | 0.017 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 509, 1018, 2036 | 183.55, 335.58, 639.73 | 31.36 | 31.46 | -0.10 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 509, 1018, 2036 | 191.11, 345.25, 653.53 | 36.97 | 36.87 | 0.10 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 509, 1018, 2036 | 205.02, 359.82, 669.39 | 50.26 | 50.19 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 509, 1018, 2036 | 229.13, 382.57, 689.37 | 75.83 | 75.78 | 0.05 | 1.52 | yes |
| cell_fall (1 to Z) | 282.3 | 509, 1018, 2036 | 269.78, 422.18, 726.60 | 118.13 | 117.99 | 0.14 | 2.36 | yes |
| cell_fall (1 to Z) | 650.7 | 509, 1018, 2036 | 337.93, 490.12, 793.01 | 188.75 | 188.25 | 0.50 | 3.77 | yes |
| cell_fall (1 to Z) | 1500.0 | 509, 1018, 2036 | 459.54, 611.63, 913.82 | 311.42 | 311.43 | -0.01 | 6.23 | yes |
| cell_rise (0 to Z) | 10.0 | 123, 246, 492 | 34.17, 68.92, 138.40 | -0.54 | -0.55 | 0.00 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 123, 246, 492 | 31.33, 65.70, 134.30 | -2.73 | -2.78 | 0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 123, 246, 492 | 25.58, 59.94, 128.25 | -7.96 | -7.90 | -0.06 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 123, 246, 492 | 12.80, 47.41, 115.75 | -20.07 | -20.03 | -0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 123, 246, 492 | -16.46, 18.89, 87.56 | -47.76 | -47.81 | 0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 123, 246, 492 | -83.85, -46.72, 22.85 | -111.57 | -111.63 | 0.06 | 2.23 | yes |
| cell_rise (0 to Z) | 1500.0 | 123, 246, 492 | -239.17, -197.90, -126.23 | -258.67 | -258.70 | 0.03 | 5.17 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -1.69 | -1.66 | 0.01 | yes |
| cell_fall (1 to Z) | 16.5 | no | 34.07 | 34.16 | 0.05 | yes |
| cell_rise (0 to Z) | 38.1 | no | -5.31 | -5.34 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | 43.57 | 43.53 | 0.02 | yes |
| cell_rise (0 to Z) | 87.8 | no | -13.96 | -13.96 | 0.00 | yes |
| cell_fall (1 to Z) | 87.8 | no | 63.98 | 62.99 | 0.31 | yes |
| cell_rise (0 to Z) | 202.4 | no | -33.96 | -33.92 | 0.02 | yes |
| cell_fall (1 to Z) | 202.4 | no | 98.64 | 96.89 | 0.36 | yes |
| cell_rise (0 to Z) | 466.5 | no | -79.73 | -79.72 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | no | 155.76 | 153.12 | 0.34 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -185.19 | -185.17 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 253.26 | 249.84 | 0.27 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.02 (+0.04 ps at slew 202.4 ps)
- cell_fall: 6 probes, worst share 0.36 (-1.75 ps at slew 202.4 ps)

## sky130_fd_sc_hd__einvp_8

L is 465.05 fF. The disable work ran 1088 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 33.7 | 4L to 16L | -0.54, -0.55, -0.54 | -0.54 | 0.01 of 1.00 | 0.00 | yes | 18.4 to 18.5 |
| 23.1 | TE | 17.3 | 67.3 | 30.9 | 4L to 16L | -2.74, -2.76, -2.78 | -2.79 | 0.01 of 1.00 | 0.02 | yes | 20.8 to 20.9 |
| 53.1 | TE | 39.8 | 89.8 | 25.1 | 4L to 16L | -7.68, -7.79, -7.85 | -7.90 | 0.00 of 1.00 | 0.06 | yes | 21.8 to 22.2 |
| 122.5 | TE | 91.9 | 141.9 | 12.3 | 4L to 16L | -19.01, -19.51, -19.78 | -20.03 | 0.02 of 1.00 | 0.27 | yes | 28.7 to 30.9 |
| 282.3 | TE | 211.7 | 261.7 | -16.9 | 4L to 32L | -42.97, -45.32, -46.57, -47.21 | -47.86 | 0.12 of 1.00 | 0.64 | yes | 48.7 to 50.3 |
| 650.7 | TE | 488.1 | 538.1 | -84.2 | 4L to 64L | -88.23, -98.95, -105.01, -108.26, -109.94 | -111.62 | 0.03 of 2.23 | 1.68 | yes | 90.8 to 95.1 |
| 1500.0 | TE | 1125.0 | 1175.0 | -239.2 | 4L to 128L | -155.20, -198.02, -225.56, -241.38, -249.89, -254.31 | -258.42 | 0.32 of 5.17 | 4.42 | yes | 186.6 to 194.6 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 159.2 | 209.2 | 199.3 | 4L to 16L | 65.32, 65.33, 65.27 | 65.28 | 0.06 of 1.31 | 0.06 | yes | 120.2 |
| 23.1 | a_27_47# | 164.3 | 214.3 | 207.0 | 4L to 16L | 70.86, 70.87, 70.81 | 70.82 | 0.06 of 1.42 | 0.06 | yes | 124.8 |
| 53.1 | a_27_47# | 177.2 | 227.2 | 221.4 | 4L to 16L | 83.86, 83.88, 83.82 | 83.83 | 0.06 of 1.68 | 0.05 | yes | 137.6 to 137.9 |
| 122.5 | a_27_47# | 209.0 | 259.0 | 251.9 | 4L to 16L | 114.06, 114.05, 113.99 | 113.99 | 0.05 of 2.28 | 0.06 | yes | 168.1 to 168.2 |
| 282.3 | a_27_47# | 283.7 | 333.7 | 312.1 | 4L to 16L | 175.59, 175.47, 175.35 | 175.29 | 0.06 of 3.51 | 0.12 | yes | 231.1 |
| 650.7 | a_27_47# | 444.0 | 494.0 | 413.8 | 4L to 16L | 279.08, 278.62, 278.32 | 278.09 | 0.07 of 5.56 | 0.30 | yes | 332.6 |
| 1500.0 | a_27_47# | 719.6 | 769.6 | 583.3 | 4L to 16L | 451.02, 449.65, 448.88 | 448.19 | 0.09 of 8.96 | 0.77 | yes | 492.2 to 497.9 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -225.56, -225.50, -225.59 | -225.56, -225.49, -225.58 | 0.006 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | 448.88, 449.44, 448.50 | 448.93, 449.50, 448.54 | 0.055 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 128L | -254.31, -254.29, -254.32 | -254.30, -254.28, -254.31 | 0.005 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -0.54, -0.54, -0.55 | -0.53, -0.53, -0.53 | 0.014 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 65.32, 65.13, 65.45 | 65.31, 65.12, 65.42 | 0.021 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 61, 122, 244 | 199.29, 334.10, 603.10 | 65.71 | 65.28 | 0.43 | 1.31 | yes |
| cell_fall (1 to Z) | 23.1 | 61, 122, 244 | 207.03, 344.18, 617.88 | 71.09 | 70.82 | 0.27 | 1.42 | yes |
| cell_fall (1 to Z) | 53.1 | 61, 122, 244 | 221.39, 359.96, 636.46 | 84.11 | 83.83 | 0.28 | 1.68 | yes |
| cell_fall (1 to Z) | 122.5 | 61, 122, 244 | 251.94, 391.26, 669.05 | 114.34 | 113.99 | 0.35 | 2.28 | yes |
| cell_fall (1 to Z) | 282.3 | 61, 122, 244 | 312.12, 451.79, 729.46 | 175.81 | 175.29 | 0.52 | 3.51 | yes |
| cell_fall (1 to Z) | 650.7 | 61, 122, 244 | 413.78, 553.35, 830.86 | 277.47 | 278.09 | -0.62 | 5.56 | yes |
| cell_fall (1 to Z) | 1500.0 | 61, 122, 244 | 583.33, 722.87, 1000.28 | 447.13 | 448.19 | -1.06 | 8.96 | yes |
| cell_rise (0 to Z) | 10.0 | 15, 30, 60 | 33.70, 67.96, 136.46 | -0.53 | -0.54 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 15, 30, 60 | 30.86, 64.75, 132.37 | -2.70 | -2.79 | 0.08 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 15, 30, 60 | 25.12, 58.99, 126.33 | -7.92 | -7.90 | -0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 15, 30, 60 | 12.34, 46.46, 113.80 | -20.00 | -20.03 | 0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 15, 30, 60 | -16.88, 17.98, 85.64 | -47.61 | -47.86 | 0.25 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 15, 30, 60 | -84.17, -47.49, 21.08 | -111.25 | -111.62 | 0.36 | 2.23 | yes |
| cell_rise (0 to Z) | 1500.0 | 15, 30, 60 | -239.24, -198.35, -127.66 | -257.95 | -258.42 | 0.47 | 5.17 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | -1.70 | -1.67 | 0.02 | yes |
| cell_fall (1 to Z) | 16.5 | no | 68.08 | 68.05 | 0.01 | yes |
| cell_rise (0 to Z) | 38.1 | no | -5.31 | -5.34 | 0.02 | yes |
| cell_fall (1 to Z) | 38.1 | no | 77.30 | 77.32 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | -13.96 | -13.97 | 0.00 | yes |
| cell_fall (1 to Z) | 87.8 | no | 99.07 | 98.91 | 0.03 | yes |
| cell_rise (0 to Z) | 202.4 | no | -33.94 | -33.94 | 0.00 | yes |
| cell_fall (1 to Z) | 202.4 | no | 146.56 | 144.64 | 0.26 | yes |
| cell_rise (0 to Z) | 466.5 | no | -79.74 | -79.74 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | no | 230.97 | 226.69 | 0.37 | yes |
| cell_rise (0 to Z) | 1075.4 | no | -185.12 | -185.02 | 0.01 | yes |
| cell_fall (1 to Z) | 1075.4 | no | 369.72 | 363.14 | 0.36 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.02 (-0.03 ps at slew 38.1 ps)
- cell_fall: 6 probes, worst share 0.37 (-4.28 ps at slew 466.5 ps)

## sky130_fd_sc_hd__einvn_4

L is 283.76 fF. The disable work ran 1500 transients, held runs and checks included.
The written tables hold 11 slews, the kit's 7 and 4 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 29.1 | 79.1 | 50.7 | 4L to 16L | 16.73, 16.64, 16.55 | 16.51 | 0.05 of 1.00 | 0.09 | yes | 36.6 to 36.7 |
| 23.1 | a_27_47# | 33.7 | 83.7 | 55.2 | 4L to 16L | 21.33, 21.31, 21.28 | 21.28 | 0.02 of 1.00 | 0.03 | yes | 41.0 |
| 53.1 | a_27_47# | 45.1 | 95.1 | 62.9 | 4L to 16L | 29.23, 29.22, 29.23 | 29.22 | 0.00 of 1.00 | 0.00 | yes | 50.6 to 50.7 |
| 122.5 | a_27_47# | 63.5 | 113.5 | 71.8 | 4L to 16L | 38.45, 38.45, 38.45 | 38.44 | 0.00 of 1.00 | 0.00 | yes | 62.5 to 63.4 |
| 282.3 | a_27_47# | 87.4 | 137.4 | 78.5 | 4L to 16L | 45.57, 45.51, 45.49 | 45.47 | 0.01 of 1.00 | 0.02 | yes | 75.2 to 75.9 |
| 650.7 | a_27_47# | 112.3 | 162.3 | 71.8 | 4L to 16L | 39.54, 39.26, 39.16 | 39.02 | 0.05 of 1.00 | 0.10 | yes | 80.4 |
| 1500.0 | a_27_47# | 120.3 | 170.3 | 19.1 | 4L to 16L | -10.93, -12.08, -12.62 | -13.20 | 0.04 of 1.00 | 0.54 | yes | 47.7 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is written.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 151.2 | 4L to 16L | 1.78, 1.82, 1.84 | 1.86 | 0.00 of 1.00 | 0.02 | yes | 30.4 to 30.5 |
| 23.1 | TE_B | 17.3 | 67.3 | 139.3 | 4L to 16L | -2.35, -2.31, -2.30 | -2.28 | 0.00 of 1.00 | 0.02 | yes | 31.1 to 31.2 |
| 53.1 | TE_B | 39.8 | 89.8 | 126.5 | 4L to 16L | -11.65, -11.65, -11.64 | -11.64 | 0.00 of 1.00 | 0.01 | yes | 29.9 |
| 122.5 | TE_B | 91.9 | 141.9 | 103.5 | 4L to 16L | -32.32, -32.39, -32.42 | -32.45 | 0.00 of 1.00 | 0.03 | yes | 19.1 to 19.2 |
| 282.3 | TE_B | 211.7 | 261.7 | 52.7 | 4L to 16L | -80.52, -81.04, -81.31 | -81.57 | 0.01 of 1.63 | 0.27 | yes | -1.0 to -0.7 |
| 650.7 | TE_B | 488.1 | 538.1 | -63.1 | 4L to 16L | -191.70, -193.97, -195.14 | -196.27 | 0.04 of 3.93 | 1.17 | yes | -44.7 |
| 1500.0 | TE_B | 1125.0 | 1175.0 | -329.9 | 4L to 16L | -436.08, -446.43, -451.84 | -457.02 | 0.24 of 9.14 | 5.41 | yes | -145.4 to -145.3 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -12.62, -12.62, -12.65 | -12.60, -12.60, -12.65 | 0.025 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 1500.0 | 16L | -451.84, -452.05, -451.71 | -451.84, -452.04, -451.70 | 0.009 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 16.73, 16.72, 16.72 | 16.72, 16.71, 16.72 | 0.010 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 1.78, 1.77, 1.84 | 1.77, 1.76, 1.83 | 0.011 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 123, 246, 492 | 151.22, 300.57, 599.27 | 1.86 | 1.86 | -0.00 | 1.00 | yes |
| cell_fall (1 to Z) | 23.1 | 123, 246, 492 | 139.28, 280.91, 564.11 | -2.25 | -2.28 | 0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 53.1 | 123, 246, 492 | 126.54, 265.05, 541.88 | -11.60 | -11.64 | 0.04 | 1.00 | yes |
| cell_fall (1 to Z) | 122.5 | 123, 246, 492 | 103.50, 241.91, 517.25 | -31.96 | -32.45 | 0.50 | 1.00 | yes |
| cell_fall (1 to Z) | 282.3 | 123, 246, 492 | 52.67, 191.80, 468.18 | -82.69 | -81.57 | -1.12 | 1.63 | yes |
| cell_fall (1 to Z) | 650.7 | 123, 246, 492 | -63.13, 77.51, 355.04 | -196.25 | -196.27 | 0.02 | 3.93 | yes |
| cell_fall (1 to Z) | 1500.0 | 123, 246, 492 | -329.94, -185.74, 93.85 | -456.54 | -457.02 | 0.48 | 9.14 | yes |
| cell_rise (0 to Z) | 10.0 | 30, 60, 121 | 50.67, 84.60, 152.45 | 16.77 | 16.51 | 0.26 | 1.00 | yes |
| cell_rise (0 to Z) | 23.1 | 30, 60, 121 | 55.24, 89.14, 156.94 | 21.34 | 21.28 | 0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 53.1 | 30, 60, 121 | 62.86, 96.68, 164.19 | 29.29 | 29.22 | 0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 122.5 | 30, 60, 121 | 71.77, 105.58, 172.92 | 38.55 | 38.44 | 0.11 | 1.00 | yes |
| cell_rise (0 to Z) | 282.3 | 30, 60, 121 | 78.54, 112.38, 179.70 | 45.39 | 45.47 | -0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 650.7 | 30, 60, 121 | 71.79, 105.74, 173.06 | 39.00 | 39.02 | -0.01 | 1.00 | yes |
| cell_rise (0 to Z) | 1500.0 | 30, 60, 121 | 19.06, 53.31, 120.69 | -12.97 | -13.20 | 0.23 | 1.00 | yes |

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 16.5 | no | 19.07 | 18.89 | 0.09 | yes |
| cell_fall (1 to Z) | 16.5 | no | -0.21 | -0.21 | 0.00 | yes |
| cell_rise (0 to Z) | 38.1 | no | 25.83 | 25.25 | 0.29 | yes |
| cell_fall (1 to Z) | 38.1 | no | -6.99 | -6.96 | 0.01 | yes |
| cell_rise (0 to Z) | 87.8 | no | 34.76 | 33.83 | 0.46 | yes |
| cell_fall (1 to Z) | 87.8 | no | -22.24 | -22.05 | 0.10 | yes |
| cell_rise (0 to Z) | 162.4 | no | 41.38 | 40.91 | 0.23 | yes |
| cell_fall (1 to Z) | 162.4 | no | -44.47 | -44.59 | 0.06 | yes |
| cell_rise (0 to Z) | 202.4 | yes | 43.37 | 43.37 | 0.00 | yes |
| cell_fall (1 to Z) | 202.4 | yes | -56.73 | -56.73 | 0.00 | yes |
| cell_rise (0 to Z) | 242.4 | no | 44.68 | 44.42 | 0.12 | yes |
| cell_fall (1 to Z) | 242.4 | no | -69.09 | -69.15 | 0.02 | yes |
| cell_rise (0 to Z) | 374.4 | no | 45.77 | 45.00 | 0.34 | yes |
| cell_fall (1 to Z) | 374.4 | no | -110.32 | -110.31 | 0.00 | yes |
| cell_rise (0 to Z) | 466.5 | yes | 44.54 | 44.54 | 0.00 | yes |
| cell_fall (1 to Z) | 466.5 | yes | -139.06 | -139.06 | 0.00 | yes |
| cell_rise (0 to Z) | 558.6 | no | 42.20 | 41.78 | 0.20 | yes |
| cell_fall (1 to Z) | 558.6 | no | -167.71 | -167.67 | 0.01 | yes |
| cell_rise (0 to Z) | 756.9 | no | 34.45 | 34.06 | 0.19 | yes |
| cell_fall (1 to Z) | 756.9 | no | -229.08 | -229.04 | 0.00 | yes |
| cell_rise (0 to Z) | 863.1 | yes | 29.10 | 29.10 | 0.00 | yes |
| cell_fall (1 to Z) | 863.1 | yes | -261.81 | -261.81 | 0.00 | yes |
| cell_rise (0 to Z) | 969.2 | no | 23.16 | 22.89 | 0.13 | yes |
| cell_fall (1 to Z) | 969.2 | no | -294.48 | -294.44 | 0.00 | yes |
| cell_rise (0 to Z) | 1075.4 | yes | 16.68 | 16.68 | 0.00 | yes |
| cell_fall (1 to Z) | 1075.4 | yes | -327.07 | -327.07 | 0.00 | yes |
| cell_rise (0 to Z) | 1287.7 | no | 2.44 | 1.74 | 0.35 | yes |
| cell_fall (1 to Z) | 1287.7 | no | -392.08 | -392.04 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 10 probes, worst share 0.46 (-0.92 ps at slew 87.8 ps)
- cell_fall: 10 probes, worst share 0.10 (+0.19 ps at slew 87.8 ps)
