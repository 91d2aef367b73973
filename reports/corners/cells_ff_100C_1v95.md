# Capacitance and delay tables at ff_100C_1v95, plain netlist

Written by `unfloat-audit report --corner ff_100C_1v95 --variant plain` from the cached ngspice runs of `make CORNERS=ff_100C_1v95 PROBES=full JOBS=6`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.438 | 1.438 | 2.543 | 2.543 | 1.390 | 1.777 | 1.777 |
| sky130_fd_sc_hd__ebufn_2 | 1.438 | 1.438 | 3.521 | 3.521 | 2.780 | 3.531 | 3.531 |
| sky130_fd_sc_hd__ebufn_8 | 4.425 | 4.425 | 10.542 | 10.542 | 11.118 | 14.124 | 14.124 |
| sky130_fd_sc_hd__einvp_1 | 2.213 | 2.213 | 2.038 | 2.009 | 1.777 | 1.390 | 1.777 |
| sky130_fd_sc_hd__einvp_8 | 17.704 | 17.701 | 9.123 | 8.890 | 14.124 | 11.119 | 14.124 |
| sky130_fd_sc_hd__einvn_4 | 8.852 | 8.851 | 6.388 | 6.388 | 7.062 | 5.559 | 7.062 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | combinational | cell_rise | 0.21 | -0.93 | 87.6 | 202.4 | 2.941 |
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | combinational | cell_fall | 0.21 | -0.96 | 89.6 | 87.8 | 3.725 |
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | combinational | rise_transition | 0.11 | +0.37 | 69.5 | 756.9 | 2.849 |
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | combinational | fall_transition | 0.33 | +0.66 | 28.9 | 38.1 | 3.219 |
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | enable | cell_rise | 0.53 | -2.35 | 89.2 | 202.4 | 2.756 |
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | enable | cell_fall | 0.19 | -0.62 | 66.7 | 87.8 | 2.941 |
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | enable | rise_transition | 0.32 | +2.16 | 134.1 | 202.4 | 6.469 |
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | enable | fall_transition | 0.29 | +0.57 | 30.1 | 374.4 | 2.756 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | combinational | cell_rise | 0.27 | -1.12 | 84.0 | 87.8 | 3.307 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | combinational | cell_fall | 0.12 | -0.80 | 130.7 | 162.4 | 5.282 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | combinational | rise_transition | 0.17 | +0.43 | 49.6 | 87.8 | 4.045 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | combinational | fall_transition | 0.46 | +0.92 | 28.1 | 162.4 | 3.728 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | enable | cell_rise | 0.48 | -4.58 | 192.6 | 1393.8 | 16.577 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | enable | cell_fall | 0.28 | -1.03 | 73.1 | 87.8 | 3.518 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | enable | rise_transition | 0.37 | +1.03 | 54.9 | 87.8 | 3.939 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | enable | fall_transition | 0.49 | -0.98 | 28.7 | 374.4 | 3.623 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | combinational | cell_rise | 0.26 | -1.14 | 88.6 | 87.8 | 10.153 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | combinational | cell_fall | 0.12 | -1.27 | 214.9 | 374.4 | 30.809 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | combinational | rise_transition | 0.22 | +0.46 | 42.3 | 87.8 | 12.147 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | combinational | fall_transition | 0.40 | +0.81 | 31.6 | 162.4 | 14.368 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | enable | cell_rise | 0.69 | -1.38 | 35.5 | 1393.8 | 30.809 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | enable | cell_fall | 0.13 | -0.85 | 131.1 | 162.4 | 13.480 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | enable | rise_transition | 0.43 | +1.06 | 49.0 | 87.8 | 12.147 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | enable | fall_transition | 0.36 | -0.71 | 29.7 | 162.4 | 13.035 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | cell_rise | 0.32 | -1.08 | 68.2 | 87.8 | 2.500 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | cell_fall | 0.50 | -1.13 | 45.3 | 87.8 | 3.469 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | rise_transition | 0.38 | -1.54 | 80.6 | 162.4 | 2.685 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | fall_transition | 0.53 | +1.06 | 32.4 | 38.1 | 4.158 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | cell_rise | 0.23 | -0.82 | 69.9 | 38.1 | 2.500 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | cell_fall | 0.49 | -0.99 | 37.8 | 87.8 | 3.148 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | rise_transition | 0.10 | +0.27 | 54.5 | 16.5 | 2.500 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | fall_transition | 0.39 | +0.77 | 31.4 | 38.1 | 3.928 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | combinational | cell_rise | 0.21 | +0.48 | 46.4 | 38.1 | 14.645 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | combinational | cell_fall | 0.35 | -0.70 | 27.1 | 38.1 | 14.645 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | combinational | rise_transition | 0.53 | +1.23 | 46.6 | 38.1 | 15.555 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | combinational | fall_transition | 0.48 | +0.97 | 38.8 | 38.1 | 41.713 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | enable | cell_rise | 0.15 | -0.80 | 110.5 | 162.4 | 11.635 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | enable | cell_fall | 1.06 | -2.11 | 35.9 | 1393.8 | 81.161 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | enable | rise_transition | 0.17 | +0.34 | 40.5 | 38.1 | 10.794 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | enable | fall_transition | 0.29 | +0.58 | 39.9 | 70.5 | 36.928 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | combinational | cell_rise | 0.24 | -4.43 | 366.5 | 558.6 | 64.268 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | combinational | cell_fall | 0.45 | -3.83 | 169.1 | 374.4 | 64.268 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | combinational | rise_transition | 0.62 | +1.24 | 40.1 | 38.1 | 5.898 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | combinational | fall_transition | 0.53 | +1.07 | 39.5 | 38.1 | 21.593 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | enable | cell_rise | 0.49 | -1.48 | 60.8 | 374.4 | 5.650 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | enable | cell_fall | 0.16 | +0.45 | 57.3 | 16.5 | 5.526 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | enable | rise_transition | 0.47 | +0.95 | 40.7 | 38.1 | 6.022 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | enable | fall_transition | 0.42 | -0.84 | 26.2 | 242.4 | 5.526 |
