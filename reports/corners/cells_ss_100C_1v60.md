# Capacitance and delay tables at ss_100C_1v60, plain netlist

Written by `unfloat-audit report --corner ss_100C_1v60 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.287 | 1.287 | 2.256 | 2.256 | 1.378 | 1.657 | 1.657 |
| sky130_fd_sc_hd__ebufn_2 | 1.287 | 1.287 | 3.110 | 3.110 | 2.755 | 3.288 | 3.288 |
| sky130_fd_sc_hd__ebufn_8 | 4.010 | 4.010 | 9.297 | 9.298 | 11.022 | 13.153 | 13.153 |
| sky130_fd_sc_hd__einvp_1 | 2.005 | 2.005 | 1.836 | 1.807 | 1.657 | 1.378 | 1.657 |
| sky130_fd_sc_hd__einvp_8 | 16.040 | 16.041 | 8.347 | 8.110 | 13.153 | 11.022 | 13.153 |
| sky130_fd_sc_hd__einvn_4 | 8.020 | 8.020 | 5.707 | 5.707 | 6.576 | 5.511 | 6.576 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | combinational | cell_rise | 0.39 | -4.89 | 249.2 | 426.8 | 2.770 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | combinational | cell_fall | 0.50 | -7.25 | 290.2 | 426.8 | 2.770 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | combinational | rise_transition | 0.13 | +1.03 | 161.6 | 2581.1 | 4.098 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | combinational | fall_transition | 0.19 | -0.94 | 99.8 | 2581.1 | 3.373 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | enable | cell_rise | 0.41 | -5.46 | 268.8 | 426.8 | 2.770 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | enable | cell_fall | 0.49 | -5.84 | 236.0 | 426.8 | 2.770 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | enable | rise_transition | 0.47 | +4.62 | 197.5 | 426.8 | 5.146 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | enable | fall_transition | 0.22 | +0.54 | 49.5 | 151.5 | 2.971 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | combinational | cell_rise | 0.33 | -9.39 | 562.5 | 2581.1 | 3.335 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | combinational | cell_fall | 0.28 | -12.87 | 935.4 | 2581.1 | 8.508 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | combinational | rise_transition | 0.17 | +1.52 | 179.0 | 2581.1 | 8.508 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | combinational | fall_transition | 0.56 | +1.17 | 42.0 | 325.2 | 3.105 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | enable | cell_rise | 0.41 | -16.76 | 807.8 | 2581.1 | 8.508 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | enable | cell_fall | 0.25 | -8.67 | 698.0 | 2581.1 | 8.508 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | enable | rise_transition | 0.46 | +1.78 | 77.8 | 151.5 | 3.105 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | enable | fall_transition | 0.30 | +0.63 | 41.6 | 151.5 | 3.796 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | combinational | cell_rise | 0.37 | -9.62 | 518.8 | 2581.1 | 9.957 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | combinational | cell_fall | 0.27 | -14.33 | 1058.4 | 2581.1 | 42.351 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | combinational | rise_transition | 0.20 | +2.12 | 207.9 | 2581.1 | 42.351 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | combinational | fall_transition | 0.54 | +1.17 | 43.0 | 325.2 | 11.179 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | enable | cell_rise | 0.48 | -21.00 | 873.9 | 2581.1 | 42.351 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | enable | cell_fall | 0.26 | -13.12 | 990.6 | 2581.1 | 42.351 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | enable | rise_transition | 0.50 | +1.79 | 71.9 | 151.5 | 10.568 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | enable | fall_transition | 0.36 | +0.74 | 40.5 | 325.2 | 9.957 |
| sky130_fd_sc_hd__einvp_1 | 14 x 18 | 3 | combinational | cell_rise | 0.28 | -8.75 | 634.5 | 916.2 | 9.470 |
| sky130_fd_sc_hd__einvp_1 | 14 x 18 | 3 | combinational | cell_fall | 0.46 | -9.99 | 438.7 | 916.2 | 14.416 |
| sky130_fd_sc_hd__einvp_1 | 14 x 18 | 3 | combinational | rise_transition | 0.38 | +9.51 | 506.9 | 916.2 | 14.416 |
| sky130_fd_sc_hd__einvp_1 | 14 x 18 | 3 | combinational | fall_transition | 0.39 | +1.28 | 65.2 | 115.4 | 4.309 |
| sky130_fd_sc_hd__einvp_1 | 14 x 18 | 3 | enable | cell_rise | 0.26 | -3.39 | 264.8 | 916.2 | 2.454 |
| sky130_fd_sc_hd__einvp_1 | 14 x 18 | 3 | enable | cell_fall | 0.44 | -3.95 | 178.2 | 916.2 | 2.454 |
| sky130_fd_sc_hd__einvp_1 | 14 x 18 | 3 | enable | rise_transition | 0.06 | +0.30 | 103.0 | 916.2 | 2.554 |
| sky130_fd_sc_hd__einvp_1 | 14 x 18 | 3 | enable | fall_transition | 0.29 | +0.63 | 42.7 | 41.0 | 2.856 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | combinational | cell_rise | 0.25 | -2.64 | 212.4 | 325.2 | 17.666 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | combinational | cell_fall | 0.35 | -2.89 | 162.8 | 325.2 | 38.210 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | combinational | rise_transition | 0.38 | +1.25 | 65.9 | 115.4 | 10.016 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | combinational | fall_transition | 0.46 | +0.92 | 30.3 | 41.0 | 14.604 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | enable | cell_rise | 0.20 | -2.53 | 258.0 | 325.2 | 10.803 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | enable | cell_fall | 0.74 | -1.47 | 39.1 | 3790.5 | 11.118 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | enable | rise_transition | 0.08 | -0.27 | 68.5 | 66.6 | 10.331 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | enable | fall_transition | 0.29 | +0.59 | 40.8 | 41.0 | 21.571 |
| sky130_fd_sc_hd__einvn_4 | 14 x 21 | 3 | combinational | cell_rise | 0.30 | -8.12 | 543.8 | 916.2 | 25.169 |
| sky130_fd_sc_hd__einvn_4 | 14 x 21 | 3 | combinational | cell_fall | 0.45 | -2.79 | 124.7 | 916.2 | 5.274 |
| sky130_fd_sc_hd__einvn_4 | 14 x 21 | 3 | combinational | rise_transition | 0.35 | +1.28 | 72.3 | 115.4 | 5.820 |
| sky130_fd_sc_hd__einvn_4 | 14 x 21 | 3 | combinational | fall_transition | 0.45 | +0.90 | 26.3 | 41.0 | 5.956 |
| sky130_fd_sc_hd__einvn_4 | 14 x 21 | 3 | enable | cell_rise | 0.30 | -4.96 | 336.0 | 916.2 | 5.138 |
| sky130_fd_sc_hd__einvn_4 | 14 x 21 | 3 | enable | cell_fall | 0.24 | -5.05 | 416.5 | 916.2 | 5.274 |
| sky130_fd_sc_hd__einvn_4 | 14 x 21 | 3 | enable | rise_transition | 0.25 | +0.87 | 68.0 | 115.4 | 5.411 |
| sky130_fd_sc_hd__einvn_4 | 14 x 21 | 3 | enable | fall_transition | 0.35 | +0.69 | 30.8 | 41.0 | 5.138 |
