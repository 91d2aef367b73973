# Capacitance and delay tables at tt_025C_1v80, extracted netlist

Written by `unfloat-audit report --corner tt_025C_1v80 --variant extracted` from the cached ngspice runs of `make SET=all PROBES=full JOBS=3`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.960 | 1.960 | 3.163 | 3.163 | 2.857 | 3.461 | 3.461 |
| sky130_fd_sc_hd__ebufn_2 | 2.005 | 2.005 | 4.176 | 4.177 | 4.635 | 5.224 | 5.224 |
| sky130_fd_sc_hd__ebufn_8 | 4.821 | 4.822 | 11.642 | 11.643 | 17.042 | 18.602 | 18.602 |
| sky130_fd_sc_hd__einvp_1 | 2.649 | 2.649 | 2.779 | 2.767 | 2.857 | 2.819 | 2.857 |
| sky130_fd_sc_hd__einvp_8 | 18.924 | 18.928 | 10.366 | 10.265 | 18.092 | 16.063 | 18.092 |
| sky130_fd_sc_hd__einvn_4 | 9.369 | 9.371 | 6.950 | 6.951 | 9.168 | 8.141 | 9.168 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | cell_rise | 0.45 | -5.60 | 249.8 | 1075.4 | 2.760 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | cell_fall | 0.36 | -8.67 | 480.1 | 1075.4 | 6.676 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | rise_transition | 0.10 | +0.59 | 122.9 | 1075.4 | 3.415 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | fall_transition | 0.35 | +0.80 | 45.2 | 202.4 | 2.760 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | cell_rise | 0.44 | -11.16 | 507.8 | 1075.4 | 6.676 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | cell_fall | 0.33 | -4.18 | 253.6 | 466.5 | 3.087 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | rise_transition | 0.39 | +12.21 | 627.1 | 1075.4 | 25.829 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | fall_transition | 0.21 | -0.64 | 60.3 | 1075.4 | 3.415 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | cell_rise | 0.52 | -7.10 | 271.4 | 1075.4 | 3.254 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | cell_fall | 0.40 | -11.26 | 559.2 | 1075.4 | 16.658 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | rise_transition | 0.17 | +1.07 | 127.7 | 1075.4 | 8.290 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | fall_transition | 0.38 | -1.30 | 69.5 | 1075.4 | 4.958 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | cell_rise | 0.53 | -14.23 | 538.9 | 1075.4 | 16.658 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | cell_fall | 0.36 | -7.97 | 437.0 | 1075.4 | 8.290 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | rise_transition | 0.36 | +1.64 | 91.1 | 202.4 | 4.958 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | fall_transition | 0.38 | +0.77 | 32.8 | 202.4 | 3.632 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 9 | 2 | combinational | cell_rise | 0.41 | -4.45 | 215.7 | 466.5 | 10.250 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 9 | 2 | combinational | cell_fall | 0.35 | -5.94 | 334.9 | 466.5 | 12.788 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 9 | 2 | combinational | rise_transition | 0.12 | +0.37 | 61.4 | 202.4 | 11.261 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 9 | 2 | combinational | fall_transition | 0.31 | +4.11 | 264.6 | 1500.0 | 263.200 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 9 | 2 | enable | cell_rise | 0.38 | -3.98 | 207.8 | 466.5 | 10.250 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 9 | 2 | enable | cell_fall | 0.35 | -6.08 | 346.8 | 466.5 | 18.933 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 9 | 2 | enable | rise_transition | 0.35 | +13.76 | 786.0 | 1287.7 | 263.200 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 9 | 2 | enable | fall_transition | 0.22 | +2.93 | 266.8 | 1500.0 | 263.200 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | cell_rise | 0.21 | -5.59 | 536.6 | 863.1 | 10.165 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | cell_fall | 0.34 | -6.14 | 358.7 | 863.1 | 20.999 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | rise_transition | 0.23 | +5.95 | 525.8 | 863.1 | 20.999 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | fall_transition | 0.44 | +0.89 | 35.2 | 38.1 | 3.083 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | cell_rise | 0.17 | -1.68 | 196.2 | 863.1 | 2.426 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | cell_fall | 0.42 | -2.07 | 99.1 | 863.1 | 2.426 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | rise_transition | 0.05 | +0.20 | 89.8 | 38.1 | 2.426 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | fall_transition | 0.32 | +0.68 | 42.8 | 38.1 | 4.224 |
| sky130_fd_sc_hd__einvp_8 | 12 x 16 | 3 | combinational | cell_rise | 0.24 | -12.18 | 1025.5 | 1393.8 | 209.657 |
| sky130_fd_sc_hd__einvp_8 | 12 x 16 | 3 | combinational | cell_fall | 0.51 | -1.17 | 45.8 | 87.8 | 13.358 |
| sky130_fd_sc_hd__einvp_8 | 12 x 16 | 3 | combinational | rise_transition | 0.52 | +1.54 | 59.4 | 87.8 | 11.793 |
| sky130_fd_sc_hd__einvp_8 | 12 x 16 | 3 | combinational | fall_transition | 0.49 | +0.97 | 23.7 | 38.1 | 16.528 |
| sky130_fd_sc_hd__einvp_8 | 12 x 16 | 3 | enable | cell_rise | 0.14 | -1.63 | 229.1 | 374.4 | 12.184 |
| sky130_fd_sc_hd__einvp_8 | 12 x 16 | 3 | enable | cell_fall | 0.44 | -0.95 | 43.0 | 87.8 | 10.497 |
| sky130_fd_sc_hd__einvp_8 | 12 x 16 | 3 | enable | rise_transition | 0.10 | -0.32 | 60.4 | 374.4 | 10.497 |
| sky130_fd_sc_hd__einvp_8 | 12 x 16 | 3 | enable | fall_transition | 0.42 | +1.10 | 52.2 | 87.8 | 45.555 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | cell_rise | 0.30 | -8.56 | 572.9 | 863.1 | 49.726 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | cell_fall | 0.53 | -1.20 | 45.1 | 863.1 | 5.180 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | rise_transition | 0.28 | +10.36 | 747.8 | 863.1 | 131.115 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | fall_transition | 0.53 | +1.06 | 24.0 | 38.1 | 8.619 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | cell_rise | 0.22 | -4.36 | 401.5 | 863.1 | 20.729 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | cell_fall | 0.15 | -3.06 | 406.1 | 863.1 | 20.729 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | rise_transition | 0.19 | +0.67 | 70.7 | 162.4 | 7.351 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | fall_transition | 0.32 | +0.65 | 25.4 | 162.4 | 5.180 |
