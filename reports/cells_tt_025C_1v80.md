# Capacitance and delay tables at tt_025C_1v80, plain netlist

Written by `unfloat-audit report --corner tt_025C_1v80 --variant plain` from the cached ngspice runs of `make SET=all PROBES=full JOBS=4`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.331 | 1.331 | 2.314 | 2.314 | 1.341 | 1.595 | 1.595 |
| sky130_fd_sc_hd__ebufn_2 | 1.331 | 1.331 | 3.183 | 3.184 | 2.682 | 3.167 | 3.167 |
| sky130_fd_sc_hd__ebufn_8 | 4.113 | 4.112 | 9.465 | 9.466 | 10.730 | 12.669 | 12.669 |
| sky130_fd_sc_hd__einvp_1 | 2.057 | 2.056 | 1.910 | 1.883 | 1.595 | 1.341 | 1.595 |
| sky130_fd_sc_hd__einvp_8 | 16.457 | 16.451 | 8.615 | 8.398 | 12.670 | 10.730 | 12.670 |
| sky130_fd_sc_hd__einvn_4 | 8.228 | 8.225 | 5.814 | 5.814 | 6.335 | 5.365 | 6.335 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | cell_rise | 0.53 | -4.15 | 157.6 | 1075.4 | 2.760 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | cell_fall | 0.34 | -3.99 | 233.3 | 466.5 | 3.087 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | rise_transition | 0.12 | +0.54 | 86.7 | 1075.4 | 3.087 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | fall_transition | 0.30 | -0.78 | 52.4 | 1075.4 | 3.087 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | cell_rise | 0.51 | -11.89 | 463.8 | 1075.4 | 6.676 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | cell_fall | 0.30 | -2.73 | 184.8 | 466.5 | 3.087 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | rise_transition | 0.40 | +11.93 | 602.7 | 1075.4 | 25.829 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | fall_transition | 0.32 | +0.63 | 28.8 | 38.1 | 2.760 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | cell_rise | 0.58 | -5.97 | 207.7 | 1075.4 | 3.254 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | cell_fall | 0.40 | -9.06 | 456.0 | 1075.4 | 8.290 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | rise_transition | 0.18 | +1.00 | 113.9 | 1075.4 | 8.290 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | fall_transition | 0.56 | +1.11 | 29.0 | 202.4 | 3.254 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | cell_rise | 0.59 | -15.25 | 515.1 | 1075.4 | 16.658 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | cell_fall | 0.35 | -3.81 | 216.9 | 466.5 | 4.958 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | rise_transition | 0.35 | +17.64 | 1004.4 | 1075.4 | 90.446 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | fall_transition | 0.41 | -0.83 | 40.2 | 1075.4 | 3.254 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | combinational | cell_rise | 0.44 | -4.07 | 185.2 | 466.5 | 10.250 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | combinational | cell_fall | 0.37 | -5.73 | 312.6 | 466.5 | 18.933 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | combinational | rise_transition | 0.16 | +0.39 | 48.1 | 87.8 | 10.755 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | combinational | fall_transition | 0.45 | +0.90 | 32.2 | 202.4 | 14.316 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | enable | cell_rise | 0.43 | -4.69 | 216.1 | 466.5 | 18.933 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | enable | cell_fall | 0.37 | -5.38 | 291.5 | 466.5 | 18.933 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | enable | rise_transition | 0.37 | +14.56 | 777.8 | 1287.7 | 263.200 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | enable | fall_transition | 0.51 | +1.03 | 27.5 | 202.4 | 10.250 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | cell_rise | 0.22 | -5.73 | 512.0 | 863.1 | 10.165 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | cell_fall | 0.49 | -1.39 | 56.5 | 87.8 | 3.463 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | rise_transition | 0.42 | +1.58 | 75.3 | 87.8 | 2.754 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | fall_transition | 0.50 | +1.26 | 50.6 | 87.8 | 5.485 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | cell_rise | 0.22 | -1.23 | 113.7 | 863.1 | 2.426 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | cell_fall | 0.56 | -1.95 | 69.0 | 863.1 | 2.426 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | rise_transition | 0.07 | +0.24 | 71.4 | 202.4 | 2.590 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | fall_transition | 0.36 | +0.71 | 39.4 | 87.8 | 3.844 |
| sky130_fd_sc_hd__einvp_8 | 13 x 19 | 3 | combinational | cell_rise | 0.25 | -12.51 | 1018.2 | 1393.8 | 209.657 |
| sky130_fd_sc_hd__einvp_8 | 13 x 19 | 3 | combinational | cell_fall | 0.45 | -3.60 | 160.3 | 374.4 | 75.081 |
| sky130_fd_sc_hd__einvp_8 | 13 x 19 | 3 | combinational | rise_transition | 0.46 | -1.49 | 65.1 | 162.4 | 10.369 |
| sky130_fd_sc_hd__einvp_8 | 13 x 19 | 3 | combinational | fall_transition | 0.46 | +0.92 | 23.3 | 38.1 | 18.917 |
| sky130_fd_sc_hd__einvp_8 | 13 x 19 | 3 | enable | cell_rise | 0.15 | -1.38 | 179.9 | 374.4 | 9.984 |
| sky130_fd_sc_hd__einvp_8 | 13 x 19 | 3 | enable | cell_fall | 0.43 | -4.61 | 212.7 | 1393.8 | 75.081 |
| sky130_fd_sc_hd__einvp_8 | 13 x 19 | 3 | enable | rise_transition | 0.18 | +0.44 | 49.4 | 242.4 | 10.241 |
| sky130_fd_sc_hd__einvp_8 | 13 x 19 | 3 | enable | fall_transition | 0.26 | +0.52 | 21.5 | 38.1 | 16.528 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | cell_rise | 0.31 | -8.72 | 566.1 | 863.1 | 49.726 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | cell_fall | 0.57 | -1.31 | 45.9 | 863.1 | 6.717 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | rise_transition | 0.46 | -1.49 | 65.4 | 162.4 | 5.180 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | fall_transition | 0.50 | +1.00 | 24.5 | 38.1 | 10.398 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | cell_rise | 0.24 | -4.66 | 382.8 | 863.1 | 20.729 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | cell_fall | 0.15 | -1.48 | 199.5 | 374.4 | 5.180 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | rise_transition | 0.23 | +0.78 | 69.1 | 162.4 | 7.985 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | fall_transition | 0.28 | +0.55 | 27.9 | 374.4 | 5.180 |
