# Capacitance and delay tables at tt_100C_1v80, plain netlist

Written by `unfloat-audit report --corner tt_100C_1v80 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.372 | 1.372 | 2.413 | 2.413 | 1.383 | 1.739 | 1.739 |
| sky130_fd_sc_hd__ebufn_2 | 1.372 | 1.372 | 3.333 | 3.333 | 2.766 | 3.451 | 3.451 |
| sky130_fd_sc_hd__ebufn_8 | 4.243 | 4.243 | 9.963 | 9.963 | 11.065 | 13.806 | 13.806 |
| sky130_fd_sc_hd__einvp_1 | 2.122 | 2.122 | 1.948 | 1.918 | 1.739 | 1.383 | 1.739 |
| sky130_fd_sc_hd__einvp_8 | 16.975 | 16.976 | 8.780 | 8.538 | 13.806 | 11.065 | 13.806 |
| sky130_fd_sc_hd__einvn_4 | 8.488 | 8.488 | 6.090 | 6.090 | 6.903 | 5.532 | 6.903 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 8 x 11 | 2 | combinational | cell_rise | 0.32 | -2.20 | 138.8 | 466.5 | 2.767 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 11 | 2 | combinational | cell_fall | 0.31 | -2.29 | 145.8 | 202.4 | 2.934 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 11 | 2 | combinational | rise_transition | 0.08 | +0.32 | 80.4 | 863.1 | 2.934 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 11 | 2 | combinational | fall_transition | 0.22 | -0.48 | 42.7 | 466.5 | 2.767 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 11 | 2 | enable | cell_rise | 0.54 | -4.62 | 169.5 | 466.5 | 2.767 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 11 | 2 | enable | cell_fall | 0.27 | -1.23 | 89.5 | 87.8 | 3.100 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 11 | 2 | enable | rise_transition | 0.31 | +1.74 | 111.8 | 202.4 | 4.211 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 11 | 2 | enable | fall_transition | 0.24 | +0.50 | 41.6 | 863.1 | 2.767 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | combinational | cell_rise | 0.31 | -2.10 | 134.4 | 202.4 | 3.230 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | combinational | cell_fall | 0.30 | -2.54 | 172.2 | 202.4 | 3.230 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | combinational | rise_transition | 0.14 | +0.42 | 59.9 | 558.6 | 3.230 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | combinational | fall_transition | 0.46 | +0.93 | 35.2 | 202.4 | 3.996 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | enable | cell_rise | 0.36 | -2.85 | 159.5 | 863.1 | 3.230 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | enable | cell_fall | 0.33 | -2.09 | 127.6 | 202.4 | 3.230 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | enable | rise_transition | 0.31 | +1.81 | 115.2 | 202.4 | 8.393 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | enable | fall_transition | 0.41 | +0.81 | 28.1 | 16.5 | 3.613 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 12 | 2 | combinational | cell_rise | 0.19 | -2.01 | 213.3 | 863.1 | 11.972 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 12 | 2 | combinational | cell_fall | 0.16 | -3.41 | 428.1 | 863.1 | 74.928 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 12 | 2 | combinational | rise_transition | 0.21 | +0.50 | 47.0 | 38.1 | 10.679 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 12 | 2 | combinational | fall_transition | 0.25 | +3.88 | 306.4 | 1500.0 | 275.952 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 12 | 2 | enable | cell_rise | 0.50 | -24.39 | 974.6 | 1500.0 | 275.952 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 12 | 2 | enable | cell_fall | 0.15 | -3.07 | 398.2 | 863.1 | 74.928 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 12 | 2 | enable | rise_transition | 0.40 | +14.57 | 734.1 | 863.1 | 275.952 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 12 | 2 | enable | fall_transition | 0.27 | -0.54 | 32.0 | 87.8 | 12.752 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | combinational | cell_rise | 0.19 | -2.15 | 223.2 | 374.4 | 5.608 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | combinational | cell_fall | 0.49 | -1.36 | 55.2 | 87.8 | 2.897 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | combinational | rise_transition | 0.44 | +1.59 | 72.8 | 87.8 | 2.730 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | combinational | fall_transition | 0.57 | +1.15 | 29.6 | 38.1 | 2.730 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | enable | cell_rise | 0.20 | -0.93 | 95.1 | 87.8 | 2.481 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | enable | cell_fall | 0.39 | -0.93 | 47.7 | 87.8 | 2.481 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | enable | rise_transition | 0.07 | +0.28 | 79.3 | 1393.8 | 2.730 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | enable | fall_transition | 0.36 | +0.80 | 43.6 | 87.8 | 3.730 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | combinational | cell_rise | 0.27 | -11.30 | 843.3 | 1181.5 | 218.798 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | combinational | cell_fall | 0.38 | -6.83 | 358.7 | 558.6 | 218.798 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | combinational | rise_transition | 0.50 | -1.85 | 74.4 | 162.4 | 13.828 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | combinational | fall_transition | 0.57 | +1.14 | 23.7 | 38.1 | 15.852 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | enable | cell_rise | 0.15 | -1.34 | 177.1 | 374.4 | 10.397 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | enable | cell_fall | 0.45 | -1.06 | 47.6 | 374.4 | 11.434 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | enable | rise_transition | 0.14 | +0.39 | 55.1 | 162.4 | 13.030 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | enable | fall_transition | 0.32 | +0.64 | 27.7 | 38.1 | 19.532 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | cell_rise | 0.32 | -7.92 | 495.2 | 863.1 | 51.158 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | cell_fall | 0.45 | -10.85 | 480.6 | 863.1 | 135.613 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | rise_transition | 0.44 | -1.64 | 74.8 | 162.4 | 6.913 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | fall_transition | 0.57 | +1.14 | 25.1 | 38.1 | 8.844 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | cell_rise | 0.38 | -2.79 | 148.4 | 863.1 | 5.585 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | cell_fall | 0.15 | -0.92 | 122.0 | 162.4 | 5.357 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | rise_transition | 0.21 | +7.48 | 720.6 | 863.1 | 135.613 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | fall_transition | 0.29 | -0.59 | 38.7 | 558.6 | 7.556 |
