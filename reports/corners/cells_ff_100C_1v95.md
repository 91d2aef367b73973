# Capacitance and delay tables at ff_100C_1v95, plain netlist

Written by `unfloat-audit report --corner ff_100C_1v95 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.438 | 1.438 | 2.543 | 2.543 | 1.389 | 1.780 | 1.780 |
| sky130_fd_sc_hd__ebufn_2 | 1.438 | 1.438 | 3.519 | 3.519 | 2.777 | 3.533 | 3.533 |
| sky130_fd_sc_hd__ebufn_8 | 4.428 | 4.427 | 10.536 | 10.537 | 11.108 | 14.134 | 14.134 |
| sky130_fd_sc_hd__einvp_1 | 2.214 | 2.214 | 2.038 | 2.009 | 1.780 | 1.389 | 1.780 |
| sky130_fd_sc_hd__einvp_8 | 17.714 | 17.711 | 9.125 | 8.891 | 14.135 | 11.108 | 14.135 |
| sky130_fd_sc_hd__einvn_4 | 8.856 | 8.856 | 6.389 | 6.390 | 7.067 | 5.554 | 7.067 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | combinational | cell_rise | 0.21 | -0.92 | 87.2 | 202.4 | 2.941 |
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | combinational | cell_fall | 0.21 | -0.96 | 89.6 | 87.8 | 3.725 |
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | combinational | rise_transition | 0.10 | +0.36 | 69.0 | 756.9 | 2.849 |
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | combinational | fall_transition | 0.33 | +0.66 | 28.9 | 38.1 | 3.219 |
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | enable | cell_rise | 0.52 | -2.32 | 89.3 | 202.4 | 2.756 |
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | enable | cell_fall | 0.19 | -0.62 | 66.7 | 87.8 | 2.941 |
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | enable | rise_transition | 0.31 | +2.09 | 132.9 | 202.4 | 6.469 |
| sky130_fd_sc_hd__ebufn_1 | 11 x 15 | 3 | enable | fall_transition | 0.28 | +0.57 | 30.1 | 374.4 | 2.756 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | combinational | cell_rise | 0.27 | -1.13 | 84.4 | 87.8 | 3.412 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | combinational | cell_fall | 0.12 | -0.80 | 130.8 | 162.4 | 5.282 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | combinational | rise_transition | 0.16 | +0.40 | 49.4 | 87.8 | 4.045 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | combinational | fall_transition | 0.46 | +0.92 | 28.1 | 162.4 | 3.728 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | enable | cell_rise | 0.48 | -4.58 | 192.7 | 1393.8 | 16.577 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | enable | cell_fall | 0.28 | -1.03 | 73.1 | 87.8 | 3.518 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | enable | rise_transition | 0.37 | +1.03 | 55.6 | 87.8 | 4.045 |
| sky130_fd_sc_hd__ebufn_2 | 12 x 17 | 3 | enable | fall_transition | 0.49 | -0.98 | 28.7 | 374.4 | 3.623 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | combinational | cell_rise | 0.27 | -1.20 | 89.3 | 87.8 | 10.706 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | combinational | cell_fall | 0.12 | -1.25 | 214.3 | 374.4 | 30.809 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | combinational | rise_transition | 0.24 | +0.48 | 38.6 | 87.8 | 10.153 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | combinational | fall_transition | 0.36 | +0.73 | 32.7 | 162.4 | 16.239 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | enable | cell_rise | 0.69 | -1.38 | 35.7 | 1393.8 | 30.809 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | enable | cell_fall | 0.13 | -0.85 | 130.9 | 162.4 | 13.924 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | enable | rise_transition | 0.44 | +1.07 | 48.9 | 87.8 | 12.147 |
| sky130_fd_sc_hd__ebufn_8 | 12 x 21 | 3 | enable | fall_transition | 0.35 | -0.70 | 30.1 | 162.4 | 13.924 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | cell_rise | 0.32 | -1.08 | 68.1 | 87.8 | 2.500 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | cell_fall | 0.50 | -1.13 | 45.3 | 87.8 | 3.469 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | rise_transition | 0.38 | -1.50 | 78.7 | 162.4 | 2.593 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | fall_transition | 0.53 | +1.06 | 32.4 | 38.1 | 4.158 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | cell_rise | 0.24 | -0.83 | 69.1 | 38.1 | 2.500 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | cell_fall | 0.49 | -0.99 | 37.8 | 87.8 | 3.148 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | rise_transition | 0.11 | +0.34 | 60.5 | 558.6 | 2.593 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | fall_transition | 0.39 | +0.77 | 31.4 | 38.1 | 3.928 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | combinational | cell_rise | 0.19 | +0.45 | 47.6 | 38.1 | 15.555 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | combinational | cell_fall | 0.35 | -0.69 | 27.2 | 38.1 | 14.645 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | combinational | rise_transition | 0.50 | +1.03 | 41.5 | 38.1 | 12.826 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | combinational | fall_transition | 0.49 | +0.97 | 38.8 | 38.1 | 41.713 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | enable | cell_rise | 0.15 | -0.81 | 110.2 | 162.4 | 11.635 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | enable | cell_fall | 1.06 | -2.11 | 35.9 | 1393.8 | 81.161 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | enable | rise_transition | 0.19 | +0.40 | 40.9 | 38.1 | 11.075 |
| sky130_fd_sc_hd__einvp_8 | 15 x 19 | 3 | enable | fall_transition | 0.29 | +0.58 | 39.9 | 70.5 | 36.928 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | combinational | cell_rise | 0.24 | -4.45 | 366.9 | 558.6 | 64.268 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | combinational | cell_fall | 0.45 | -3.84 | 169.1 | 374.4 | 64.268 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | combinational | rise_transition | 0.62 | +1.25 | 39.9 | 38.1 | 5.898 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | combinational | fall_transition | 0.53 | +1.07 | 39.5 | 38.1 | 21.593 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | enable | cell_rise | 0.49 | -1.49 | 60.8 | 374.4 | 5.650 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | enable | cell_fall | 0.14 | +0.41 | 58.6 | 16.5 | 6.887 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | enable | rise_transition | 0.46 | +0.94 | 40.6 | 38.1 | 6.022 |
| sky130_fd_sc_hd__einvn_4 | 13 x 20 | 3 | enable | fall_transition | 0.43 | -0.85 | 26.0 | 242.4 | 5.526 |
