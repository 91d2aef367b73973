# Capacitance and delay tables at ff_n40C_1v95, plain netlist

Written by `unfloat-audit report --corner ff_n40C_1v95 --variant plain` from the cached ngspice runs of `make CORNERS=ff_n40C_1v95 tt_100C_1v80 ss_100C_1v40 PROBES=full JOBS=6`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.366 | 1.366 | 2.360 | 2.359 | 1.306 | 1.539 | 1.539 |
| sky130_fd_sc_hd__ebufn_2 | 1.366 | 1.366 | 3.240 | 3.240 | 2.612 | 3.057 | 3.057 |
| sky130_fd_sc_hd__ebufn_8 | 4.189 | 4.189 | 9.591 | 9.592 | 10.449 | 12.227 | 12.227 |
| sky130_fd_sc_hd__einvp_1 | 2.095 | 2.094 | 1.972 | 1.947 | 1.539 | 1.306 | 1.539 |
| sky130_fd_sc_hd__einvp_8 | 16.759 | 16.754 | 8.847 | 8.642 | 12.227 | 10.449 | 12.227 |
| sky130_fd_sc_hd__einvn_4 | 8.379 | 8.377 | 5.875 | 5.875 | 6.113 | 5.225 | 6.113 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | combinational | cell_rise | 0.39 | -1.63 | 83.8 | 466.5 | 2.742 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | combinational | cell_fall | 0.30 | -1.85 | 124.7 | 202.4 | 3.283 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | combinational | rise_transition | 0.14 | +0.46 | 67.1 | 466.5 | 2.922 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | combinational | fall_transition | 0.46 | +0.93 | 28.2 | 87.8 | 4.344 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | enable | cell_rise | 0.42 | -3.94 | 185.9 | 466.5 | 2.922 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | enable | cell_fall | 0.30 | -1.03 | 69.2 | 87.8 | 2.742 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | enable | rise_transition | 0.37 | +5.45 | 293.3 | 466.5 | 14.786 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | enable | fall_transition | 0.31 | +0.62 | 21.3 | 38.1 | 3.102 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | combinational | cell_rise | 0.49 | -2.56 | 104.9 | 466.5 | 3.343 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | combinational | cell_fall | 0.36 | -4.18 | 235.4 | 466.5 | 7.791 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | combinational | rise_transition | 0.20 | +0.53 | 52.0 | 466.5 | 3.549 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | combinational | fall_transition | 0.40 | -0.80 | 39.3 | 466.5 | 6.347 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | enable | cell_rise | 0.46 | -3.61 | 156.7 | 466.5 | 3.343 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | enable | cell_fall | 0.32 | -1.80 | 114.0 | 202.4 | 4.712 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | enable | rise_transition | 0.34 | +7.68 | 450.2 | 466.5 | 47.633 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | enable | fall_transition | 0.30 | -0.61 | 26.9 | 466.5 | 3.755 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | combinational | cell_rise | 0.54 | -3.17 | 116.6 | 466.5 | 10.282 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | combinational | cell_fall | 0.36 | -4.83 | 268.5 | 466.5 | 34.397 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | combinational | rise_transition | 0.23 | +0.46 | 38.7 | 87.8 | 10.282 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | combinational | fall_transition | 0.48 | -0.97 | 40.5 | 466.5 | 17.543 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | enable | cell_rise | 0.48 | -3.46 | 145.1 | 466.5 | 10.282 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | enable | cell_fall | 0.35 | -4.29 | 248.4 | 466.5 | 34.397 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | enable | rise_transition | 0.39 | +16.57 | 840.4 | 1287.7 | 344.550 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | enable | fall_transition | 0.37 | -0.75 | 34.9 | 466.5 | 13.951 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | cell_rise | 0.15 | -5.45 | 721.6 | 969.2 | 26.422 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | cell_fall | 0.38 | -3.91 | 203.7 | 374.4 | 26.422 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | rise_transition | 0.25 | +0.72 | 58.2 | 70.5 | 2.392 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | fall_transition | 0.49 | +0.98 | 40.0 | 38.1 | 7.611 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | cell_rise | 0.16 | -0.55 | 69.4 | 374.4 | 2.573 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | cell_fall | 0.47 | -0.96 | 40.5 | 374.4 | 3.339 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | rise_transition | 0.10 | +0.34 | 70.2 | 558.6 | 3.117 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | fall_transition | 0.43 | +0.86 | 24.6 | 38.1 | 4.005 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | combinational | cell_rise | 0.19 | -0.54 | 56.3 | 70.5 | 10.006 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | combinational | cell_fall | 0.34 | -1.40 | 81.5 | 1393.8 | 76.974 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | combinational | rise_transition | 0.61 | +1.29 | 41.9 | 38.1 | 12.436 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | combinational | fall_transition | 0.38 | +0.75 | 38.5 | 38.1 | 57.838 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | enable | cell_rise | 0.14 | -0.72 | 103.8 | 162.4 | 10.006 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | enable | cell_fall | 0.50 | -1.74 | 69.3 | 1393.8 | 76.974 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | enable | rise_transition | 0.23 | +0.46 | 39.6 | 38.1 | 10.557 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | enable | fall_transition | 0.29 | +0.58 | 20.5 | 38.1 | 24.577 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | cell_rise | 0.21 | -12.10 | 1152.3 | 1500.0 | 172.151 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | cell_fall | 0.42 | -8.66 | 412.0 | 1393.8 | 172.151 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | rise_transition | 0.55 | +1.10 | 38.2 | 38.1 | 5.189 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | fall_transition | 0.48 | +0.95 | 39.4 | 38.1 | 30.175 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | cell_rise | 0.18 | -1.25 | 142.8 | 374.4 | 6.888 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | cell_fall | 0.14 | -0.78 | 107.8 | 162.4 | 5.189 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | rise_transition | 0.21 | +0.43 | 38.5 | 38.1 | 5.189 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | fall_transition | 0.30 | +0.61 | 39.9 | 1393.8 | 5.433 |
