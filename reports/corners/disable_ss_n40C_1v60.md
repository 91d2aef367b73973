# Disable arcs at ss_n40C_1v60, plain netlist

Written by `unfloat-audit report --corner ss_n40C_1v60 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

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

L is 117.46 fF. The disable work ran 1364 transients, held runs and checks included.
The written tables hold 10 slews, the kit's 7 and 3 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_193_369# | 28.4 | 78.4 | 69.1 | 4L to 16L | 18.01, 18.01, 18.01 | 18.01 | 0.01 of 1.00 | 0.01 | yes | 47.1 |
| 28.2 | a_193_369# | 36.7 | 86.7 | 77.9 | 4L to 16L | 27.07, 27.07, 27.08 | 27.08 | 0.00 of 1.00 | 0.01 | yes | 57.5 to 57.7 |
| 79.4 | a_193_369# | 60.8 | 110.8 | 96.1 | 4L to 16L | 46.00, 46.04, 46.07 | 46.10 | 0.01 of 1.00 | 0.03 | yes | 84.7 |
| 223.6 | a_193_369# | 109.5 | 159.5 | 130.0 | 4L to 16L | 80.55, 80.70, 80.79 | 80.87 | 0.01 of 1.62 | 0.09 | yes | 139.6 to 140.8 |
| 630.0 | a_193_369# | 205.3 | 255.3 | 191.9 | 4L to 16L | 142.46, 142.87, 143.11 | 143.32 | 0.03 of 2.87 | 0.23 | yes | 249.7 to 250.0 |
| 1774.8 | a_193_369# | 391.4 | 441.4 | 292.2 | 4L to 16L | 242.44, 243.09, 243.54 | 243.87 | 0.13 of 4.88 | 0.45 | yes | 475.7 to 476.3 |
| 5000.0 | a_193_369# | 727.9 | 777.9 | 397.7 | 4L to 16L | 353.52, 351.87, 351.68 | 350.86 | 0.63 of 7.02 | 0.19 | yes | 911.2 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 243.6 | 4L to 16L | 2.57, 2.54, 2.59 | 2.58 | 0.07 of 1.00 | 0.06 | yes | 41.7 |
| 28.2 | TE_B | 21.1 | 71.1 | 221.1 | 4L to 16L | -5.57, -5.59, -5.57 | -5.58 | 0.04 of 1.00 | 0.03 | yes | 36.8 |
| 79.4 | TE_B | 59.5 | 109.5 | 188.8 | 4L to 16L | -29.16, -29.21, -29.20 | -29.23 | 0.04 of 1.00 | 0.01 | yes | 37.9 |
| 223.6 | TE_B | 167.7 | 217.7 | 117.1 | 4L to 16L | -94.46, -94.58, -94.61 | -94.68 | 0.03 of 1.89 | 0.03 | yes | 14.6 to 16.2 |
| 630.0 | TE_B | 472.5 | 522.5 | -74.6 | 4L to 16L | -280.92, -281.66, -282.01 | -282.39 | 0.02 of 5.65 | 0.35 | yes | -119.5 to -111.5 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -607.9 | 4L to 16L | -802.58, -806.85, -809.00 | -811.13 | 0.01 of 16.22 | 2.15 | yes | -454.8 to -444.1 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -2107.9 | 4L to 16L | -2226.53, -2256.86, -2272.84 | -2288.01 | 0.81 of 45.76 | 15.98 | yes | -1492.9 to -1425.3 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 351.68, 351.67, 351.86 | 351.64, 351.62, 351.68 | 0.174 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -2272.84, -2272.96, -2272.61 | -2272.88, -2273.00, -2272.65 | 0.046 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 18.01, 18.02, 18.01 | 18.03, 18.04, 18.03 | 0.020 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.57, 2.58, 2.58 | 2.51, 2.52, 2.48 | 0.098 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 856, 1712, 3424 | 243.56, 484.42, 966.25 | 2.49 | 2.58 | -0.09 | 1.00 | yes |
| cell_fall (1 to Z) | 28.2 | 856, 1712, 3424 | 221.11, 447.77, 901.12 | -5.59 | -5.58 | -0.01 | 1.00 | yes |
| cell_fall (1 to Z) | 79.4 | 856, 1712, 3424 | 188.75, 407.12, 843.63 | -29.16 | -29.23 | 0.07 | 1.00 | yes |
| cell_fall (1 to Z) | 223.6 | 856, 1712, 3424 | 117.05, 333.00, 762.44 | -93.99 | -94.68 | 0.69 | 1.89 | yes |
| cell_fall (1 to Z) | 630.0 | 856, 1712, 3424 | -74.63, 141.04, 569.58 | -284.69 | -282.39 | -2.31 | 5.65 | yes |
| cell_fall (1 to Z) | 1774.8 | 856, 1712, 3424 | -607.93, -389.60, 38.88 | -809.91 | -811.13 | 1.22 | 16.22 | yes |
| cell_fall (1 to Z) | 5000.0 | 856, 1712, 3424 | -2107.90, -1879.76, -1447.01 | -2289.01 | -2288.01 | -1.00 | 45.76 | yes |
| cell_rise (0 to Z) | 10.0 | 188, 376, 752 | 69.12, 120.09, 222.10 | 18.03 | 18.01 | 0.02 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 188, 376, 752 | 77.90, 128.59, 229.99 | 27.15 | 27.08 | 0.07 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 188, 376, 752 | 96.05, 145.97, 245.81 | 46.13 | 46.10 | 0.04 | 1.00 | yes |
| cell_rise (0 to Z) | 223.6 | 188, 376, 752 | 130.00, 179.63, 278.55 | 81.04 | 80.87 | 0.17 | 1.62 | yes |
| cell_rise (0 to Z) | 630.0 | 188, 376, 752 | 191.91, 241.42, 340.04 | 143.17 | 143.32 | -0.15 | 2.87 | yes |
| cell_rise (0 to Z) | 1774.8 | 188, 376, 752 | 292.19, 341.91, 440.43 | 244.31 | 243.87 | 0.44 | 4.88 | yes |
| cell_rise (0 to Z) | 5000.0 | 188, 376, 752 | 397.73, 448.43, 547.30 | 352.09 | 350.86 | 1.23 | 7.02 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 22.65 | 22.54 | 0.05 | yes |
| cell_fall (1 to Z) | 19.1 | no | -1.40 | -1.50 | 0.05 | yes |
| cell_rise (0 to Z) | 53.8 | no | 37.60 | 36.59 | 0.51 | yes |
| cell_fall (1 to Z) | 53.8 | no | -17.42 | -17.40 | 0.01 | yes |
| cell_rise (0 to Z) | 151.5 | no | 65.29 | 63.48 | 0.55 | yes |
| cell_fall (1 to Z) | 151.5 | no | -62.27 | -61.95 | 0.10 | yes |
| cell_rise (0 to Z) | 325.2 | no | 99.52 | 98.28 | 0.25 | yes |
| cell_fall (1 to Z) | 325.2 | no | -140.95 | -141.26 | 0.04 | yes |
| cell_rise (0 to Z) | 426.8 | yes | 115.70 | 115.70 | 0.00 | yes |
| cell_fall (1 to Z) | 426.8 | yes | -187.85 | -187.85 | 0.00 | yes |
| cell_rise (0 to Z) | 528.4 | no | 130.16 | 129.51 | 0.10 | yes |
| cell_fall (1 to Z) | 528.4 | no | -235.05 | -235.12 | 0.01 | yes |
| cell_rise (0 to Z) | 916.2 | no | 175.24 | 172.54 | 0.31 | yes |
| cell_fall (1 to Z) | 916.2 | no | -415.25 | -414.99 | 0.01 | yes |
| cell_rise (0 to Z) | 1202.4 | yes | 201.76 | 201.76 | 0.00 | yes |
| cell_fall (1 to Z) | 1202.4 | yes | -547.59 | -547.59 | 0.00 | yes |
| cell_rise (0 to Z) | 1488.6 | no | 224.35 | 222.82 | 0.14 | yes |
| cell_fall (1 to Z) | 1488.6 | no | -679.50 | -679.36 | 0.00 | yes |
| cell_rise (0 to Z) | 2581.1 | no | 286.98 | 280.43 | 0.46 | yes |
| cell_fall (1 to Z) | 2581.1 | no | -1180.98 | -1180.63 | 0.01 | yes |
| cell_rise (0 to Z) | 3387.4 | yes | 316.98 | 316.98 | 0.00 | yes |
| cell_fall (1 to Z) | 3387.4 | yes | -1550.12 | -1550.12 | 0.00 | yes |
| cell_rise (0 to Z) | 4193.7 | no | 337.44 | 333.92 | 0.21 | yes |
| cell_fall (1 to Z) | 4193.7 | no | -1919.13 | -1919.06 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 9 probes, worst share 0.55 (-1.81 ps at slew 151.5 ps)
- cell_fall: 9 probes, worst share 0.10 (+0.32 ps at slew 151.5 ps)

## sky130_fd_sc_hd__ebufn_2

L is 191.10 fF. The disable work ran 956 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_214_47# | 40.6 | 90.6 | 71.7 | 4L to 16L | 22.25, 22.24, 22.21 | 22.21 | 0.02 of 1.00 | 0.03 | yes | 61.5 |
| 28.2 | a_214_47# | 49.2 | 99.2 | 80.6 | 4L to 16L | 31.40, 31.40, 31.38 | 31.38 | 0.02 of 1.00 | 0.02 | yes | 72.1 to 72.2 |
| 79.4 | a_214_47# | 73.7 | 123.7 | 102.0 | 4L to 16L | 53.21, 53.26, 53.28 | 53.30 | 0.00 of 1.07 | 0.02 | yes | 99.1 to 99.2 |
| 223.6 | a_214_47# | 132.2 | 182.2 | 142.6 | 4L to 16L | 94.38, 94.53, 94.61 | 94.69 | 0.00 of 1.89 | 0.08 | yes | 160.0 |
| 630.0 | a_214_47# | 246.2 | 296.2 | 218.1 | 4L to 16L | 169.76, 170.14, 170.36 | 170.55 | 0.03 of 3.41 | 0.22 | yes | 280.8 to 281.2 |
| 1774.8 | a_214_47# | 469.9 | 519.9 | 350.2 | 4L to 16L | 302.14, 302.51, 302.83 | 303.01 | 0.13 of 6.06 | 0.32 | yes | 550.3 to 550.6 |
| 5000.0 | a_214_47# | 892.4 | 942.4 | 536.5 | 4L to 16L | 497.03, 493.52, 492.32 | 490.57 | 0.56 of 9.81 | 1.19 | yes | 1057.0 to 1065.6 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 213.8 | 4L to 16L | 3.00, 3.01, 2.94 | 2.95 | 0.08 of 1.00 | 0.07 | yes | 50.5 to 51.0 |
| 28.2 | TE_B | 21.1 | 71.1 | 193.6 | 4L to 16L | -5.48, -5.40, -5.36 | -5.32 | 0.00 of 1.00 | 0.04 | yes | 51.0 |
| 79.4 | TE_B | 59.5 | 109.5 | 162.7 | 4L to 16L | -29.42, -29.41, -29.42 | -29.42 | 0.01 of 1.00 | 0.01 | yes | 52.4 to 52.9 |
| 223.6 | TE_B | 167.7 | 217.7 | 91.3 | 4L to 16L | -94.66, -94.76, -94.84 | -94.89 | 0.03 of 1.90 | 0.08 | yes | 25.5 to 27.3 |
| 630.0 | TE_B | 472.5 | 522.5 | -100.6 | 4L to 16L | -282.08, -282.92, -283.37 | -283.79 | 0.03 of 5.68 | 0.45 | yes | -118.2 to -109.9 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -635.5 | 4L to 16L | -802.73, -807.67, -810.21 | -812.68 | 0.07 of 16.25 | 2.54 | yes | -470.4 to -454.8 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -2140.4 | 4L to 16L | -2218.22, -2254.20, -2273.39 | -2291.38 | 1.20 of 45.83 | 19.19 | yes | -1484.4 to -1470.0 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 492.32, 492.24, 492.47 | 492.40, 492.36, 492.47 | 0.117 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -2273.39, -2273.43, -2273.36 | -2273.39, -2273.42, -2273.34 | 0.016 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 22.25, 22.24, 22.25 | 22.31, 22.30, 22.32 | 0.068 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 3.00, 3.21, 2.97 | 2.22, 2.23, 2.23 | 0.980 | no |

The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_opening_fall.ebufn_2.ss_n40C_1v60.plain: opening the tails 500 ps later moves the fall disable constants by 0.98 ps, over 0.2 ps (slew 10.0 ps, load 764.40 fF; 3.00, 3.21, 2.97 ps against 2.22, 2.23, 2.23 ps).

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 396, 792, 1584 | 213.81, 425.17, 847.98 | 2.27 | 2.95 | -0.68 | 1.00 | yes |
| cell_fall (1 to Z) | 28.2 | 396, 792, 1584 | 193.62, 393.08, 792.02 | -5.89 | -5.32 | -0.57 | 1.00 | yes |
| cell_fall (1 to Z) | 79.4 | 396, 792, 1584 | 162.72, 355.44, 740.62 | -29.47 | -29.42 | -0.05 | 1.00 | yes |
| cell_fall (1 to Z) | 223.6 | 396, 792, 1584 | 91.27, 282.53, 662.09 | -94.10 | -94.89 | 0.80 | 1.90 | yes |
| cell_fall (1 to Z) | 630.0 | 396, 792, 1584 | -100.59, 90.41, 469.34 | -285.46 | -283.79 | -1.66 | 5.68 | yes |
| cell_fall (1 to Z) | 1774.8 | 396, 792, 1584 | -635.49, -441.24, -61.90 | -811.40 | -812.68 | 1.28 | 16.25 | yes |
| cell_fall (1 to Z) | 5000.0 | 396, 792, 1584 | -2140.35, -1934.99, -1550.64 | -2292.98 | -2291.38 | -1.59 | 45.83 | yes |
| cell_rise (0 to Z) | 10.0 | 92, 184, 368 | 71.67, 120.97, 219.58 | 22.35 | 22.21 | 0.14 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 92, 184, 368 | 80.64, 129.78, 228.07 | 31.50 | 31.38 | 0.11 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 92, 184, 368 | 101.99, 150.79, 248.27 | 53.43 | 53.30 | 0.13 | 1.07 | yes |
| cell_rise (0 to Z) | 223.6 | 92, 184, 368 | 142.61, 191.18, 287.94 | 94.82 | 94.69 | 0.14 | 1.89 | yes |
| cell_rise (0 to Z) | 630.0 | 92, 184, 368 | 218.05, 266.54, 363.08 | 170.43 | 170.55 | -0.12 | 3.41 | yes |
| cell_rise (0 to Z) | 1774.8 | 92, 184, 368 | 350.16, 398.93, 495.40 | 303.54 | 303.01 | 0.53 | 6.06 | yes |
| cell_rise (0 to Z) | 5000.0 | 92, 184, 368 | 536.51, 586.33, 683.20 | 492.24 | 490.57 | 1.68 | 9.81 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 26.73 | 26.79 | 0.03 | yes |
| cell_fall (1 to Z) | 19.1 | no | -1.03 | -1.19 | 0.08 | yes |
| cell_rise (0 to Z) | 53.8 | no | 43.21 | 42.34 | 0.40 | yes |
| cell_fall (1 to Z) | 53.8 | no | -17.53 | -17.37 | 0.08 | yes |
| cell_rise (0 to Z) | 151.5 | no | 76.13 | 73.99 | 0.56 | yes |
| cell_fall (1 to Z) | 151.5 | no | -62.39 | -62.16 | 0.08 | yes |
| cell_rise (0 to Z) | 426.8 | no | 136.60 | 132.62 | 0.58 | yes |
| cell_fall (1 to Z) | 426.8 | no | -188.95 | -189.34 | 0.04 | yes |
| cell_rise (0 to Z) | 1202.4 | no | 245.34 | 236.78 | 0.70 | yes |
| cell_fall (1 to Z) | 1202.4 | no | -549.13 | -548.23 | 0.03 | yes |
| cell_rise (0 to Z) | 3387.4 | no | 417.35 | 396.79 | 0.99 | yes |
| cell_fall (1 to Z) | 3387.4 | no | -1552.35 | -1552.03 | 0.00 | yes |

## sky130_fd_sc_hd__ebufn_8

L is 594.02 fF. The disable work ran 1364 transients, held runs and checks included.
The written tables hold 10 slews, the kit's 7 and 3 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_301_47# | 70.3 | 120.3 | 80.5 | 4L to 16L | 32.59, 32.54, 32.30 | 32.27 | 0.22 of 1.00 | 0.24 | yes | 86.0 to 86.1 |
| 28.2 | a_301_47# | 78.6 | 128.6 | 89.2 | 4L to 16L | 41.29, 41.19, 40.80 | 40.76 | 0.34 of 1.00 | 0.39 | yes | 93.8 to 95.0 |
| 79.4 | a_301_47# | 102.4 | 152.4 | 112.0 | 4L to 16L | 64.37, 64.38, 64.38 | 64.39 | 0.01 of 1.29 | 0.00 | yes | 119.0 to 119.9 |
| 223.6 | a_301_47# | 168.5 | 218.5 | 159.7 | 4L to 16L | 112.50, 112.54, 112.55 | 112.57 | 0.00 of 2.25 | 0.02 | yes | 188.9 to 190.6 |
| 630.0 | a_301_47# | 301.5 | 351.5 | 243.8 | 4L to 16L | 196.92, 196.93, 196.96 | 196.96 | 0.02 of 3.94 | 0.03 | yes | 339.2 |
| 1774.8 | a_301_47# | 547.0 | 597.0 | 380.6 | 4L to 16L | 336.33, 335.19, 334.77 | 334.20 | 0.14 of 6.68 | 0.43 | yes | 641.5 to 652.2 |
| 5000.0 | a_301_47# | 977.5 | 1027.5 | 548.9 | 4L to 16L | 522.40, 513.57, 509.24 | 504.83 | 0.08 of 10.10 | 4.33 | yes | 1258.7 to 1263.3 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 198.5 | 4L to 16L | 2.04, 2.02, 1.87 | 1.86 | 0.14 of 1.00 | 0.15 | yes | 67.9 |
| 28.2 | TE_B | 21.1 | 71.1 | 179.1 | 4L to 16L | -6.04, -6.07, -6.13 | -6.14 | 0.05 of 1.00 | 0.06 | yes | 70.8 to 71.1 |
| 79.4 | TE_B | 59.5 | 109.5 | 148.7 | 4L to 16L | -29.39, -29.47, -29.56 | -29.60 | 0.06 of 1.00 | 0.10 | yes | 66.6 to 69.8 |
| 223.6 | TE_B | 167.7 | 217.7 | 77.2 | 4L to 16L | -94.52, -94.69, -94.71 | -94.80 | 0.07 of 1.90 | 0.02 | yes | 24.6 to 35.4 |
| 630.0 | TE_B | 472.5 | 522.5 | -114.7 | 4L to 16L | -281.91, -283.01, -283.55 | -284.10 | 0.00 of 5.68 | 0.55 | yes | -133.9 to -117.7 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -650.2 | 4L to 16L | -800.00, -806.29, -809.50 | -812.64 | 0.06 of 16.25 | 3.21 | yes | -511.5 to -492.1 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -2156.7 | 4L to 16L | -2198.62, -2243.44, -2267.77 | -2290.18 | 1.92 of 45.80 | 24.33 | yes | -1703.2 to -1589.3 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 509.24, 509.20, 509.41 | 509.39, 509.34, 509.47 | 0.148 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -2267.77, -2267.80, -2267.73 | -2267.76, -2267.79, -2267.73 | 0.008 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 32.59, 32.51, 32.63 | 32.63, 32.56, 32.68 | 0.046 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.04, 2.05, 2.05 | 2.24, 2.25, 2.23 | 0.199 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 92, 183, 367 | 198.49, 394.47, 786.54 | 2.28 | 1.86 | 0.42 | 1.00 | yes |
| cell_fall (1 to Z) | 28.2 | 92, 183, 367 | 179.13, 364.08, 733.99 | -5.87 | -6.14 | 0.27 | 1.00 | yes |
| cell_fall (1 to Z) | 79.4 | 92, 183, 367 | 148.67, 327.36, 684.47 | -29.47 | -29.60 | 0.13 | 1.00 | yes |
| cell_fall (1 to Z) | 223.6 | 92, 183, 367 | 77.20, 254.70, 606.54 | -93.98 | -94.80 | 0.82 | 1.90 | yes |
| cell_fall (1 to Z) | 630.0 | 92, 183, 367 | -114.74, 62.55, 413.83 | -285.41 | -284.10 | -1.31 | 5.68 | yes |
| cell_fall (1 to Z) | 1774.8 | 92, 183, 367 | -650.20, -469.28, -117.36 | -811.30 | -812.64 | 1.35 | 16.25 | yes |
| cell_fall (1 to Z) | 5000.0 | 92, 183, 367 | -2156.71, -1963.74, -1606.29 | -2292.69 | -2290.18 | -2.52 | 45.80 | yes |
| cell_rise (0 to Z) | 10.0 | 23, 45, 91 | 80.52, 128.84, 225.21 | 32.76 | 32.27 | 0.49 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 23, 45, 91 | 89.16, 137.39, 233.56 | 41.52 | 40.76 | 0.76 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 23, 45, 91 | 112.03, 160.18, 256.14 | 64.59 | 64.39 | 0.20 | 1.29 | yes |
| cell_rise (0 to Z) | 223.6 | 23, 45, 91 | 159.71, 207.68, 303.24 | 112.49 | 112.57 | -0.08 | 2.25 | yes |
| cell_rise (0 to Z) | 630.0 | 23, 45, 91 | 243.77, 291.78, 387.14 | 197.05 | 196.96 | 0.09 | 3.94 | yes |
| cell_rise (0 to Z) | 1774.8 | 23, 45, 91 | 380.57, 429.00, 524.40 | 335.04 | 334.20 | 0.84 | 6.68 | yes |
| cell_rise (0 to Z) | 5000.0 | 23, 45, 91 | 548.90, 598.57, 694.50 | 506.08 | 504.83 | 1.25 | 10.10 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 36.77 | 36.51 | 0.13 | yes |
| cell_fall (1 to Z) | 19.1 | no | -1.98 | -2.14 | 0.08 | yes |
| cell_rise (0 to Z) | 53.8 | no | 53.16 | 52.57 | 0.22 | yes |
| cell_fall (1 to Z) | 53.8 | no | -17.93 | -17.87 | 0.03 | yes |
| cell_rise (0 to Z) | 151.5 | no | 91.12 | 88.48 | 0.58 | yes |
| cell_fall (1 to Z) | 151.5 | no | -62.14 | -62.20 | 0.02 | yes |
| cell_rise (0 to Z) | 325.2 | no | 137.96 | 136.20 | 0.25 | yes |
| cell_fall (1 to Z) | 325.2 | no | -141.67 | -141.98 | 0.04 | yes |
| cell_rise (0 to Z) | 426.8 | yes | 159.83 | 159.83 | 0.00 | yes |
| cell_fall (1 to Z) | 426.8 | yes | -189.16 | -189.16 | 0.00 | yes |
| cell_rise (0 to Z) | 528.4 | no | 179.30 | 178.39 | 0.10 | yes |
| cell_fall (1 to Z) | 528.4 | no | -236.68 | -236.63 | 0.00 | yes |
| cell_rise (0 to Z) | 916.2 | no | 239.94 | 236.45 | 0.29 | yes |
| cell_fall (1 to Z) | 916.2 | no | -417.04 | -416.71 | 0.02 | yes |
| cell_rise (0 to Z) | 1202.4 | yes | 275.93 | 275.93 | 0.00 | yes |
| cell_fall (1 to Z) | 1202.4 | yes | -549.32 | -549.32 | 0.00 | yes |
| cell_rise (0 to Z) | 1488.6 | no | 307.05 | 305.07 | 0.13 | yes |
| cell_fall (1 to Z) | 1488.6 | no | -681.14 | -680.98 | 0.00 | yes |
| cell_rise (0 to Z) | 2581.1 | no | 396.43 | 388.52 | 0.40 | yes |
| cell_fall (1 to Z) | 2581.1 | no | -1182.41 | -1182.21 | 0.00 | yes |
| cell_rise (0 to Z) | 3387.4 | yes | 442.84 | 442.84 | 0.00 | yes |
| cell_fall (1 to Z) | 3387.4 | yes | -1551.77 | -1551.77 | 0.00 | yes |
| cell_rise (0 to Z) | 4193.7 | no | 478.07 | 473.83 | 0.18 | yes |
| cell_fall (1 to Z) | 4193.7 | no | -1920.95 | -1920.98 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 9 probes, worst share 0.58 (-2.64 ps at slew 151.5 ps)
- cell_fall: 9 probes, worst share 0.08 (-0.16 ps at slew 19.1 ps)

## sky130_fd_sc_hd__einvp_1

L is 117.80 fF. The disable work ran 1022 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 49.9 | 4L to 16L | -1.01, -1.01, -1.01 | -1.01 | 0.01 of 1.00 | 0.01 | yes | 17.0 |
| 28.2 | TE | 21.1 | 71.1 | 43.3 | 4L to 16L | -6.20, -6.20, -6.21 | -6.21 | 0.01 of 1.00 | 0.01 | yes | 17.3 to 17.4 |
| 79.4 | TE | 59.5 | 109.5 | 27.7 | 4L to 16L | -20.51, -20.58, -20.62 | -20.65 | 0.01 of 1.00 | 0.04 | yes | 2.4 to 2.8 |
| 223.6 | TE | 167.7 | 217.7 | -14.7 | 4L to 16L | -61.09, -61.54, -61.78 | -62.01 | 0.01 of 1.24 | 0.24 | yes | -25.9 to -22.8 |
| 630.0 | TE | 472.5 | 522.5 | -133.8 | 4L to 16L | -170.91, -174.19, -175.88 | -177.52 | 0.06 of 3.55 | 1.70 | yes | -88.6 to -88.2 |
| 1774.8 | TE | 1331.1 | 1381.1 | -469.1 | 4L to 32L | -453.78, -476.89, -489.56, -496.21 | -503.03 | 1.92 of 10.06 | 6.65 | yes | -329.0 to -277.1 |
| 5000.0 | TE | 3750.0 | 3800.0 | -1413.5 | 4L to 64L | -1099.14, -1234.00, -1319.07, -1367.35, -1393.13 | -1418.57 | 1.16 of 28.37 | 25.78 | yes | -897.7 to -832.7 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 118.3 | 168.3 | 274.8 | 4L to 16L | 53.04, 52.87, 52.61 | 52.52 | 0.17 of 1.05 | 0.26 | yes | 183.8 to 184.8 |
| 28.2 | a_27_47# | 127.2 | 177.2 | 284.2 | 4L to 16L | 62.79, 62.74, 62.75 | 62.73 | 0.04 of 1.25 | 0.02 | yes | 191.6 to 193.2 |
| 79.4 | a_27_47# | 156.4 | 206.4 | 313.7 | 4L to 16L | 93.01, 92.98, 93.00 | 92.99 | 0.04 of 1.86 | 0.02 | yes | 220.2 to 222.9 |
| 223.6 | a_27_47# | 243.0 | 293.0 | 393.6 | 4L to 16L | 175.64, 175.66, 175.71 | 175.72 | 0.04 of 3.51 | 0.05 | yes | 311.8 to 312.2 |
| 630.0 | a_27_47# | 482.3 | 532.3 | 581.2 | 4L to 16L | 367.13, 367.22, 367.31 | 367.36 | 0.04 of 7.35 | 0.09 | yes | 548.1 |
| 1774.8 | a_27_47# | 1035.3 | 1085.3 | 1014.3 | 4L to 16L | 803.73, 803.93, 804.07 | 804.16 | 0.04 of 16.08 | 0.14 | yes | 1020.1 to 1037.2 |
| 5000.0 | a_27_47# | 2316.0 | 2366.0 | 2018.0 | 4L to 16L | 1809.15, 1808.78, 1808.69 | 1808.50 | 0.09 of 36.17 | 0.09 | yes | 2156.5 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -1319.07, -1318.98, -1319.11 | -1319.01, -1318.90, -1319.02 | 0.091 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 1808.69, 1809.47, 1807.92 | 1808.87, 1809.67, 1808.08 | 0.197 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 64L | -1393.13, -1393.13, -1393.13 | -1393.16, -1393.18, -1393.14 | 0.053 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -1.01, -1.01, -1.01 | -1.01, -1.01, -1.01 | 0.002 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 53.04, 53.21, 52.30 | 53.05, 53.23, 52.30 | 0.014 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 856, 1712, 3424 | 274.85, 496.43, 939.59 | 53.26 | 52.52 | 0.74 | 1.05 | yes |
| cell_fall (1 to Z) | 28.2 | 856, 1712, 3424 | 284.17, 505.55, 948.38 | 62.65 | 62.73 | -0.07 | 1.25 | yes |
| cell_fall (1 to Z) | 79.4 | 856, 1712, 3424 | 313.74, 534.52, 976.03 | 93.07 | 92.99 | 0.08 | 1.86 | yes |
| cell_fall (1 to Z) | 223.6 | 856, 1712, 3424 | 393.63, 611.97, 1048.42 | 175.76 | 175.72 | 0.04 | 3.51 | yes |
| cell_fall (1 to Z) | 630.0 | 856, 1712, 3424 | 581.20, 797.14, 1227.86 | 367.58 | 367.36 | 0.23 | 7.35 | yes |
| cell_fall (1 to Z) | 1774.8 | 856, 1712, 3424 | 1014.30, 1229.66, 1657.78 | 804.14 | 804.16 | -0.02 | 16.08 | yes |
| cell_fall (1 to Z) | 5000.0 | 856, 1712, 3424 | 2018.04, 2232.94, 2660.39 | 1807.86 | 1808.50 | -0.64 | 36.17 | yes |
| cell_rise (0 to Z) | 10.0 | 188, 376, 752 | 49.90, 100.82, 202.66 | -1.01 | -1.01 | 0.00 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 188, 376, 752 | 43.34, 93.11, 192.53 | -6.19 | -6.21 | 0.03 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 188, 376, 752 | 27.72, 77.34, 176.04 | -20.80 | -20.65 | -0.15 | 1.00 | yes |
| cell_rise (0 to Z) | 223.6 | 188, 376, 752 | -14.74, 35.28, 133.93 | -61.98 | -62.01 | 0.03 | 1.24 | yes |
| cell_rise (0 to Z) | 630.0 | 188, 376, 752 | -133.82, -82.14, 17.22 | -177.49 | -177.52 | 0.03 | 3.55 | yes |
| cell_rise (0 to Z) | 1774.8 | 188, 376, 752 | -469.07, -412.51, -310.74 | -502.90 | -503.03 | 0.13 | 10.06 | yes |
| cell_rise (0 to Z) | 5000.0 | 188, 376, 752 | -1413.52, -1343.14, -1234.50 | -1419.65 | -1418.57 | -1.07 | 28.37 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | -3.63 | -3.61 | 0.01 | yes |
| cell_fall (1 to Z) | 19.1 | no | 58.20 | 57.62 | 0.20 | yes |
| cell_rise (0 to Z) | 53.8 | no | -13.36 | -13.43 | 0.04 | yes |
| cell_fall (1 to Z) | 53.8 | no | 77.72 | 77.86 | 0.04 | yes |
| cell_rise (0 to Z) | 151.5 | no | -41.36 | -41.33 | 0.01 | yes |
| cell_fall (1 to Z) | 151.5 | no | 135.59 | 134.35 | 0.18 | yes |
| cell_rise (0 to Z) | 426.8 | no | -119.87 | -119.77 | 0.02 | yes |
| cell_fall (1 to Z) | 426.8 | no | 276.55 | 271.54 | 0.36 | yes |
| cell_rise (0 to Z) | 1202.4 | no | -339.67 | -340.28 | 0.04 | yes |
| cell_fall (1 to Z) | 1202.4 | no | 596.74 | 585.76 | 0.37 | yes |
| cell_rise (0 to Z) | 3387.4 | no | -961.23 | -960.80 | 0.01 | yes |
| cell_fall (1 to Z) | 3387.4 | no | 1330.17 | 1306.33 | 0.36 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.04 (-0.08 ps at slew 53.8 ps)
- cell_fall: 6 probes, worst share 0.37 (-10.98 ps at slew 1202.4 ps)

## sky130_fd_sc_hd__einvp_8

L is 672.35 fF. The disable work ran 1055 transients, held runs and checks included.
The written tables hold the kit's 7 slews.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-07 with the largest step tau/400 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE | 7.5 | 57.5 | 48.3 | 4L to 16L | -1.00, -1.01, -1.04 | -1.04 | 0.03 of 1.00 | 0.03 | yes | 26.0 to 26.1 |
| 28.2 | TE | 21.1 | 71.1 | 41.7 | 4L to 16L | -6.17, -6.19, -6.23 | -6.24 | 0.04 of 1.00 | 0.05 | yes | 28.0 to 28.2 |
| 79.4 | TE | 59.5 | 109.5 | 26.1 | 4L to 16L | -20.45, -20.56, -20.62 | -20.68 | 0.02 of 1.00 | 0.07 | yes | 13.2 to 13.5 |
| 223.6 | TE | 167.7 | 217.7 | -16.3 | 4L to 16L | -60.73, -61.37, -61.70 | -62.02 | 0.01 of 1.24 | 0.33 | yes | -13.0 to -11.5 |
| 630.0 | TE | 472.5 | 522.5 | -135.4 | 4L to 16L | -168.38, -172.85, -175.19 | -177.43 | 0.11 of 3.55 | 2.35 | yes | -68.8 |
| 1774.8 | TE | 1331.1 | 1381.1 | -470.7 | 4L to 32L | -437.20, -467.28, -484.38, -493.52 | -502.95 | 3.54 of 10.06 | 9.15 | yes | -229.4 |
| 5000.0 | TE | 3750.0 | 3800.0 | -1415.2 | 4L to 128L | -1015.57, -1175.01, -1283.21, -1347.46, -1382.65, -1401.08 | -1417.65 | 1.87 of 28.35 | 18.44 | yes | -743.8 to -736.5 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 254.0 | 304.0 | 262.2 | 4L to 16L | 88.73, 88.69, 88.66 | 88.64 | 0.00 of 1.77 | 0.02 | yes | 207.9 to 209.5 |
| 28.2 | a_27_47# | 264.1 | 314.1 | 273.2 | 4L to 16L | 99.07, 99.03, 99.00 | 98.97 | 0.00 of 1.98 | 0.03 | yes | 217.9 to 218.1 |
| 79.4 | a_27_47# | 293.7 | 343.7 | 303.4 | 4L to 16L | 129.15, 129.10, 129.13 | 129.11 | 0.06 of 2.58 | 0.04 | yes | 247.2 to 247.6 |
| 223.6 | a_27_47# | 379.4 | 429.4 | 387.9 | 4L to 16L | 214.22, 214.21, 214.21 | 214.21 | 0.00 of 4.28 | 0.00 | yes | 325.6 to 327.2 |
| 630.0 | a_27_47# | 625.6 | 675.6 | 607.9 | 4L to 16L | 436.03, 435.95, 435.91 | 435.87 | 0.01 of 8.72 | 0.04 | yes | 544.4 to 546.5 |
| 1774.8 | a_27_47# | 1287.2 | 1337.2 | 1116.9 | 4L to 16L | 946.82, 946.29, 946.03 | 945.77 | 0.00 of 18.92 | 0.26 | yes | 1006.0 to 1009.5 |
| 5000.0 | a_27_47# | 2817.0 | 2867.0 | 2292.1 | 4L to 16L | 2128.64, 2125.43, 2123.85 | 2122.24 | 0.03 of 42.44 | 1.58 | yes | 2043.7 to 2046.7 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -1283.21, -1283.02, -1283.31 | -1283.17, -1282.99, -1283.23 | 0.081 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 2123.65, 2123.80, 2122.95 | 2123.85, 2123.98, 2123.20 | 0.246 | no | no |
| cell_fall (1 to Z) | 1e-07 | tau/400 | 5000.0 | 16L | 2123.85, 2123.98, 2123.20 | 2123.99, 2124.12, 2123.35 | 0.148 | yes | no |
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 128L | -1401.08, -1401.09, -1401.07 | -1401.10, -1401.10, -1401.08 | 0.017 | yes | yes |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | -1.00, -1.00, -1.01 | -1.00, -1.00, -1.01 | 0.003 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 88.73, 88.25, 88.77 | 88.71, 88.24, 88.76 | 0.012 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 92, 183, 367 | 262.21, 438.90, 790.45 | 89.21 | 88.64 | 0.57 | 1.77 | yes |
| cell_fall (1 to Z) | 28.2 | 92, 183, 367 | 273.18, 450.38, 803.10 | 99.35 | 98.97 | 0.38 | 1.98 | yes |
| cell_fall (1 to Z) | 79.4 | 92, 183, 367 | 303.43, 480.90, 834.13 | 129.39 | 129.11 | 0.28 | 2.58 | yes |
| cell_fall (1 to Z) | 223.6 | 92, 183, 367 | 387.95, 565.28, 917.54 | 215.43 | 214.21 | 1.22 | 4.28 | yes |
| cell_fall (1 to Z) | 630.0 | 92, 183, 367 | 607.87, 784.81, 1136.17 | 435.96 | 435.87 | 0.09 | 8.72 | yes |
| cell_fall (1 to Z) | 1774.8 | 92, 183, 367 | 1116.89, 1293.22, 1644.07 | 944.20 | 945.77 | -1.57 | 18.92 | yes |
| cell_fall (1 to Z) | 5000.0 | 92, 183, 367 | 2292.06, 2469.23, 2819.40 | 2123.24 | 2122.24 | 1.00 | 42.44 | yes |
| cell_rise (0 to Z) | 10.0 | 23, 45, 91 | 48.27, 97.55, 196.09 | -0.99 | -1.04 | 0.05 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 23, 45, 91 | 41.73, 89.89, 186.08 | -6.15 | -6.24 | 0.09 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 23, 45, 91 | 26.13, 74.15, 169.65 | -20.79 | -20.68 | -0.11 | 1.00 | yes |
| cell_rise (0 to Z) | 223.6 | 23, 45, 91 | -16.34, 32.12, 127.59 | -61.91 | -62.02 | 0.12 | 1.24 | yes |
| cell_rise (0 to Z) | 630.0 | 23, 45, 91 | -135.42, -85.24, 10.97 | -177.29 | -177.43 | 0.14 | 3.55 | yes |
| cell_rise (0 to Z) | 1774.8 | 23, 45, 91 | -470.69, -415.45, -316.75 | -502.36 | -502.95 | 0.59 | 10.06 | yes |
| cell_rise (0 to Z) | 5000.0 | 23, 45, 91 | -1415.19, -1345.64, -1239.81 | -1418.17 | -1417.65 | -0.52 | 28.35 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | -3.70 | -3.64 | 0.03 | yes |
| cell_fall (1 to Z) | 19.1 | no | 93.66 | 93.81 | 0.03 | yes |
| cell_rise (0 to Z) | 53.8 | no | -13.38 | -13.46 | 0.04 | yes |
| cell_fall (1 to Z) | 53.8 | no | 113.98 | 114.04 | 0.01 | yes |
| cell_rise (0 to Z) | 151.5 | no | -41.37 | -41.35 | 0.01 | yes |
| cell_fall (1 to Z) | 151.5 | no | 171.78 | 171.66 | 0.01 | yes |
| cell_rise (0 to Z) | 426.8 | no | -119.85 | -119.73 | 0.02 | yes |
| cell_fall (1 to Z) | 426.8 | no | 329.42 | 325.04 | 0.27 | yes |
| cell_rise (0 to Z) | 1202.4 | no | -340.29 | -340.19 | 0.01 | yes |
| cell_fall (1 to Z) | 1202.4 | no | 703.57 | 690.82 | 0.36 | yes |
| cell_rise (0 to Z) | 3387.4 | no | -960.69 | -960.30 | 0.01 | yes |
| cell_fall (1 to Z) | 3387.4 | no | 1561.42 | 1534.00 | 0.35 | yes |

Off-grid check (full probes):

- cell_rise: 6 probes, worst share 0.04 (-0.08 ps at slew 53.8 ps)
- cell_fall: 6 probes, worst share 0.36 (-12.75 ps at slew 1202.4 ps)

## sky130_fd_sc_hd__einvn_4

L is 381.11 fF. The disable work ran 1500 transients, held runs and checks included.
The written tables hold 11 slews, the kit's 7 and 4 added between them.
The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) edge and reltol 1e-06 with the largest step tau/200 on the cell_fall (1 to Z) edge.

### three_state_disable cell_rise (0 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | a_27_47# | 42.5 | 92.5 | 71.0 | 4L to 16L | 22.46, 22.48, 22.40 | 22.40 | 0.09 of 1.00 | 0.08 | yes | 63.1 to 63.2 |
| 28.2 | a_27_47# | 50.8 | 100.8 | 79.7 | 4L to 16L | 31.21, 31.17, 31.16 | 31.14 | 0.01 of 1.00 | 0.01 | yes | 72.5 |
| 79.4 | a_27_47# | 74.6 | 124.6 | 100.2 | 4L to 16L | 52.13, 52.16, 52.19 | 52.20 | 0.01 of 1.04 | 0.02 | yes | 99.5 |
| 223.6 | a_27_47# | 131.0 | 181.0 | 137.5 | 4L to 16L | 89.95, 90.06, 90.12 | 90.17 | 0.01 of 1.80 | 0.06 | yes | 163.3 |
| 630.0 | a_27_47# | 235.2 | 285.2 | 200.6 | 4L to 16L | 153.21, 153.41, 153.54 | 153.64 | 0.03 of 3.07 | 0.13 | yes | 292.8 to 295.3 |
| 1774.8 | a_27_47# | 423.7 | 473.7 | 291.9 | 4L to 16L | 245.59, 245.39, 245.45 | 245.35 | 0.15 of 4.91 | 0.05 | yes | 569.0 to 573.1 |
| 5000.0 | a_27_47# | 731.0 | 781.0 | 352.0 | 4L to 16L | 317.11, 312.06, 309.79 | 307.27 | 0.26 of 6.15 | 2.27 | yes | 1118.7 to 1128.2 |

### three_state_disable cell_fall (1 to Z)

7 of 7 limits converge, and the arc is left out.

| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | TE_B | 7.5 | 57.5 | 205.7 | 4L to 16L | 2.16, 2.17, 2.15 | 2.15 | 0.03 of 1.00 | 0.03 | yes | 52.8 |
| 28.2 | TE_B | 21.1 | 71.1 | 185.0 | 4L to 16L | -5.89, -5.88, -5.90 | -5.89 | 0.02 of 1.00 | 0.02 | yes | 57.5 to 57.8 |
| 79.4 | TE_B | 59.5 | 109.5 | 153.3 | 4L to 16L | -29.49, -29.49, -29.51 | -29.51 | 0.02 of 1.00 | 0.02 | yes | 61.0 to 61.1 |
| 223.6 | TE_B | 167.7 | 217.7 | 81.6 | 4L to 16L | -94.68, -94.80, -94.84 | -94.89 | 0.01 of 1.90 | 0.04 | yes | 17.2 to 18.7 |
| 630.0 | TE_B | 472.5 | 522.5 | -110.3 | 4L to 16L | -282.31, -283.15, -283.58 | -284.00 | 0.01 of 5.68 | 0.43 | yes | -126.8 to -120.9 |
| 1774.8 | TE_B | 1331.1 | 1381.1 | -645.6 | 4L to 16L | -802.74, -807.69, -810.21 | -812.68 | 0.04 of 16.25 | 2.52 | yes | -493.5 to -485.7 |
| 5000.0 | TE_B | 3750.0 | 3800.0 | -2151.6 | 4L to 16L | -2217.87, -2254.05, -2273.33 | -2291.42 | 1.19 of 45.83 | 19.28 | yes | -1566.4 to -1473.7 |

### Solver checks

A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.

| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | 309.79, 309.72, 309.84 | 309.93, 309.88, 310.02 | 0.181 | yes | no |
| cell_fall (1 to Z) | 1e-06 | tau/200 | 5000.0 | 16L | -2273.33, -2273.38, -2273.31 | -2273.31, -2273.31, -2273.26 | 0.067 | yes | no |

### Opening checks

| edge | slew | load | delay | constants | later constants | move | holds |
|---|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 10.0 | 4L | 500 | 22.46, 22.47, 22.46 | 22.46, 22.47, 22.46 | 0.001 | yes |
| cell_fall (1 to Z) | 10.0 | 4L | 500 | 2.16, 2.16, 2.16 | 2.16, 2.16, 2.16 | 0.002 | yes |

### Held runs

| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |
|---|---|---|---|---|---|---|---|---|
| cell_fall (1 to Z) | 10.0 | 188, 376, 752 | 205.73, 409.07, 815.84 | 2.20 | 2.15 | 0.04 | 1.00 | yes |
| cell_fall (1 to Z) | 28.2 | 188, 376, 752 | 185.04, 375.89, 757.61 | -5.86 | -5.89 | 0.03 | 1.00 | yes |
| cell_fall (1 to Z) | 79.4 | 188, 376, 752 | 153.32, 336.69, 703.13 | -29.46 | -29.51 | 0.06 | 1.00 | yes |
| cell_fall (1 to Z) | 223.6 | 188, 376, 752 | 81.62, 263.46, 624.06 | -94.04 | -94.89 | 0.86 | 1.90 | yes |
| cell_fall (1 to Z) | 630.0 | 188, 376, 752 | -110.31, 71.30, 431.28 | -285.45 | -284.00 | -1.44 | 5.68 | yes |
| cell_fall (1 to Z) | 1774.8 | 188, 376, 752 | -645.60, -460.50, -99.96 | -811.37 | -812.68 | 1.31 | 16.25 | yes |
| cell_fall (1 to Z) | 5000.0 | 188, 376, 752 | -2151.62, -1954.78, -1588.90 | -2292.88 | -2291.42 | -1.45 | 45.83 | yes |
| cell_rise (0 to Z) | 10.0 | 46, 91, 182 | 71.00, 119.55, 216.63 | 22.49 | 22.40 | 0.08 | 1.00 | yes |
| cell_rise (0 to Z) | 28.2 | 46, 91, 182 | 79.65, 128.10, 224.95 | 31.30 | 31.14 | 0.16 | 1.00 | yes |
| cell_rise (0 to Z) | 79.4 | 46, 91, 182 | 100.18, 148.45, 244.79 | 52.28 | 52.20 | 0.08 | 1.04 | yes |
| cell_rise (0 to Z) | 223.6 | 46, 91, 182 | 137.52, 185.65, 281.51 | 90.20 | 90.17 | 0.03 | 1.80 | yes |
| cell_rise (0 to Z) | 630.0 | 46, 91, 182 | 200.64, 248.74, 344.45 | 153.54 | 153.64 | -0.10 | 3.07 | yes |
| cell_rise (0 to Z) | 1774.8 | 46, 91, 182 | 291.90, 340.36, 436.05 | 245.89 | 245.35 | 0.54 | 4.91 | yes |
| cell_rise (0 to Z) | 5000.0 | 46, 91, 182 | 352.02, 401.63, 497.79 | 308.55 | 307.27 | 1.28 | 6.15 | yes |

The synthetic drivers miss at this corner, so no disable arc is written: the disable method misses the linear synthetic driver by inf ps.

### Off the grid

Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the
difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the
table's index reads its own limit there.

| edge | slew | added to the index | c_inf | table | share | converged |
|---|---|---|---|---|---|---|
| cell_rise (0 to Z) | 19.1 | no | 26.90 | 26.77 | 0.06 | yes |
| cell_fall (1 to Z) | 19.1 | no | -1.76 | -1.87 | 0.06 | yes |
| cell_rise (0 to Z) | 53.8 | no | 42.57 | 41.67 | 0.42 | yes |
| cell_fall (1 to Z) | 53.8 | no | -17.72 | -17.70 | 0.01 | yes |
| cell_rise (0 to Z) | 115.4 | no | 63.61 | 62.82 | 0.25 | yes |
| cell_fall (1 to Z) | 115.4 | no | -46.08 | -45.91 | 0.07 | yes |
| cell_rise (0 to Z) | 151.5 | yes | 73.44 | 73.44 | 0.00 | yes |
| cell_fall (1 to Z) | 151.5 | yes | -62.30 | -62.30 | 0.00 | yes |
| cell_rise (0 to Z) | 187.5 | no | 82.20 | 81.81 | 0.10 | yes |
| cell_fall (1 to Z) | 187.5 | no | -78.52 | -78.60 | 0.02 | yes |
| cell_rise (0 to Z) | 325.2 | no | 109.66 | 108.18 | 0.27 | yes |
| cell_fall (1 to Z) | 325.2 | no | -141.73 | -141.99 | 0.04 | yes |
| cell_rise (0 to Z) | 426.8 | yes | 126.19 | 126.19 | 0.00 | yes |
| cell_fall (1 to Z) | 426.8 | yes | -189.09 | -189.09 | 0.00 | yes |
| cell_rise (0 to Z) | 528.4 | no | 140.72 | 139.91 | 0.12 | yes |
| cell_fall (1 to Z) | 528.4 | no | -236.60 | -236.55 | 0.00 | yes |
| cell_rise (0 to Z) | 916.2 | no | 184.28 | 181.17 | 0.34 | yes |
| cell_fall (1 to Z) | 916.2 | no | -416.98 | -416.64 | 0.02 | yes |
| cell_rise (0 to Z) | 1202.4 | yes | 208.69 | 208.69 | 0.00 | yes |
| cell_fall (1 to Z) | 1202.4 | yes | -549.28 | -549.28 | 0.00 | yes |
| cell_rise (0 to Z) | 1488.6 | no | 228.65 | 227.02 | 0.14 | yes |
| cell_fall (1 to Z) | 1488.6 | no | -681.15 | -680.98 | 0.00 | yes |
| cell_rise (0 to Z) | 2581.1 | no | 278.92 | 271.60 | 0.53 | yes |
| cell_fall (1 to Z) | 2581.1 | no | -1182.61 | -1182.44 | 0.00 | yes |
| cell_rise (0 to Z) | 3387.4 | yes | 297.85 | 297.85 | 0.00 | yes |
| cell_fall (1 to Z) | 3387.4 | yes | -1552.20 | -1552.20 | 0.00 | yes |
| cell_rise (0 to Z) | 4193.7 | no | 306.59 | 302.56 | 0.26 | yes |
| cell_fall (1 to Z) | 4193.7 | no | -1921.69 | -1921.81 | 0.00 | yes |

Off-grid check (full probes):

- cell_rise: 10 probes, worst share 0.53 (-7.32 ps at slew 2581.1 ps)
- cell_fall: 10 probes, worst share 0.07 (+0.17 ps at slew 115.4 ps)
