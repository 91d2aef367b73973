# Capacitance and delay tables at ff_n40C_1v95, plain netlist

Written by `unfloat-audit report --corner ff_n40C_1v95 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.366 | 1.366 | 2.362 | 2.361 | 1.306 | 1.542 | 1.542 |
| sky130_fd_sc_hd__ebufn_2 | 1.366 | 1.366 | 3.240 | 3.240 | 2.612 | 3.062 | 3.062 |
| sky130_fd_sc_hd__ebufn_8 | 4.193 | 4.193 | 9.593 | 9.594 | 10.449 | 12.250 | 12.250 |
| sky130_fd_sc_hd__einvp_1 | 2.097 | 2.096 | 1.972 | 1.947 | 1.542 | 1.306 | 1.542 |
| sky130_fd_sc_hd__einvp_8 | 16.776 | 16.771 | 8.849 | 8.644 | 12.250 | 10.449 | 12.250 |
| sky130_fd_sc_hd__einvn_4 | 8.388 | 8.385 | 5.877 | 5.877 | 6.125 | 5.224 | 6.125 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | combinational | cell_rise | 0.40 | -1.66 | 83.3 | 466.5 | 2.742 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | combinational | cell_fall | 0.30 | -1.85 | 124.7 | 202.4 | 3.283 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | combinational | rise_transition | 0.13 | +0.42 | 66.2 | 466.5 | 2.922 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | combinational | fall_transition | 0.47 | +0.94 | 28.2 | 87.8 | 4.344 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | enable | cell_rise | 0.42 | -3.92 | 185.4 | 466.5 | 2.922 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | enable | cell_fall | 0.30 | -1.03 | 69.2 | 87.8 | 2.742 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | enable | rise_transition | 0.37 | +5.38 | 288.8 | 466.5 | 14.786 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 10 | 2 | enable | fall_transition | 0.31 | +0.62 | 21.3 | 38.1 | 3.102 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | combinational | cell_rise | 0.49 | -2.55 | 104.8 | 466.5 | 3.343 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | combinational | cell_fall | 0.35 | -4.18 | 235.5 | 466.5 | 7.791 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | combinational | rise_transition | 0.19 | +0.49 | 51.6 | 466.5 | 3.549 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | combinational | fall_transition | 0.41 | -0.81 | 39.3 | 466.5 | 6.347 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | enable | cell_rise | 0.46 | -3.62 | 156.6 | 466.5 | 3.343 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | enable | cell_fall | 0.32 | -1.80 | 114.0 | 202.4 | 4.712 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | enable | rise_transition | 0.36 | +0.93 | 52.1 | 87.8 | 3.755 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 11 | 2 | enable | fall_transition | 0.30 | -0.61 | 26.9 | 466.5 | 3.755 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | combinational | cell_rise | 0.38 | -2.04 | 106.3 | 202.4 | 12.229 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | combinational | cell_fall | 0.28 | -2.29 | 166.0 | 202.4 | 10.282 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | combinational | rise_transition | 0.27 | +0.54 | 38.4 | 87.8 | 10.282 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | combinational | fall_transition | 0.51 | +1.09 | 42.3 | 202.4 | 43.059 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | enable | cell_rise | 0.40 | -21.83 | 1103.7 | 1500.0 | 344.550 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | enable | cell_fall | 0.32 | -2.51 | 155.2 | 202.4 | 13.090 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | enable | rise_transition | 0.40 | +16.54 | 834.3 | 1287.7 | 344.550 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | enable | fall_transition | 0.29 | +3.28 | 224.8 | 1500.0 | 344.550 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | cell_rise | 0.15 | -5.47 | 720.1 | 969.2 | 26.422 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | cell_fall | 0.38 | -3.90 | 203.7 | 374.4 | 26.422 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | rise_transition | 0.22 | +0.63 | 57.4 | 70.5 | 2.392 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | combinational | fall_transition | 0.49 | +0.98 | 40.0 | 38.1 | 7.611 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | cell_rise | 0.16 | -0.55 | 69.7 | 374.4 | 2.664 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | cell_fall | 0.47 | -0.96 | 40.5 | 374.4 | 3.339 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | rise_transition | 0.10 | +0.34 | 68.4 | 374.4 | 3.117 |
| sky130_fd_sc_hd__einvp_1 | 13 x 20 | 3 | enable | fall_transition | 0.43 | +0.86 | 24.6 | 38.1 | 4.005 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | combinational | cell_rise | 0.22 | +0.43 | 36.7 | 16.5 | 10.006 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | combinational | cell_fall | 0.34 | -1.40 | 81.8 | 1393.8 | 76.974 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | combinational | rise_transition | 0.56 | +1.18 | 41.7 | 38.1 | 12.436 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | combinational | fall_transition | 0.38 | +0.75 | 38.5 | 38.1 | 57.838 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | enable | cell_rise | 0.14 | -0.72 | 103.6 | 162.4 | 10.006 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | enable | cell_fall | 0.50 | -1.74 | 69.3 | 1393.8 | 76.974 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | enable | rise_transition | 0.24 | +0.49 | 39.4 | 38.1 | 10.557 |
| sky130_fd_sc_hd__einvp_8 | 15 x 23 | 3 | enable | fall_transition | 0.29 | +0.58 | 20.5 | 38.1 | 24.577 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | cell_rise | 0.21 | -12.08 | 1153.1 | 1500.0 | 172.151 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | cell_fall | 0.42 | -8.65 | 412.1 | 1393.8 | 172.151 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | rise_transition | 0.54 | +1.09 | 38.0 | 38.1 | 5.189 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | fall_transition | 0.48 | +0.95 | 39.4 | 38.1 | 30.175 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | cell_rise | 0.18 | -1.25 | 142.8 | 374.4 | 6.888 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | cell_fall | 0.14 | -0.78 | 107.6 | 162.4 | 5.189 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | rise_transition | 0.22 | +0.44 | 38.3 | 38.1 | 5.189 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | fall_transition | 0.25 | +0.50 | 23.2 | 70.5 | 12.250 |
