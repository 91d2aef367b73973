# Capacitance and delay tables at ff_100C_1v65, plain netlist

Written by `unfloat-audit report --corner ff_100C_1v65 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.398 | 1.397 | 2.456 | 2.456 | 1.364 | 1.740 | 1.740 |
| sky130_fd_sc_hd__ebufn_2 | 1.398 | 1.398 | 3.392 | 3.392 | 2.727 | 3.452 | 3.452 |
| sky130_fd_sc_hd__ebufn_8 | 4.292 | 4.293 | 10.123 | 10.124 | 10.908 | 13.808 | 13.808 |
| sky130_fd_sc_hd__einvp_1 | 2.146 | 2.146 | 1.981 | 1.948 | 1.740 | 1.364 | 1.740 |
| sky130_fd_sc_hd__einvp_8 | 17.170 | 17.172 | 8.862 | 8.591 | 13.808 | 10.908 | 13.808 |
| sky130_fd_sc_hd__einvn_4 | 8.585 | 8.586 | 6.158 | 6.158 | 6.904 | 5.454 | 6.904 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | combinational | cell_rise | 0.21 | -1.23 | 116.8 | 202.4 | 2.723 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | combinational | cell_fall | 0.34 | -2.29 | 136.5 | 202.4 | 2.723 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | combinational | rise_transition | 0.11 | +0.43 | 80.2 | 863.1 | 2.723 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | combinational | fall_transition | 0.41 | -0.82 | 38.2 | 202.4 | 3.070 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | enable | cell_rise | 0.40 | -16.24 | 813.9 | 1287.7 | 29.710 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | enable | cell_fall | 0.30 | -1.24 | 82.6 | 87.8 | 2.723 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | enable | rise_transition | 0.37 | +2.14 | 116.9 | 202.4 | 4.244 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 11 | 2 | enable | fall_transition | 0.23 | +0.46 | 39.0 | 10.0 | 3.831 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | combinational | cell_rise | 0.30 | -1.91 | 127.2 | 202.4 | 3.229 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | combinational | cell_fall | 0.34 | -2.82 | 164.9 | 202.4 | 3.229 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | combinational | rise_transition | 0.14 | +0.39 | 54.3 | 87.8 | 3.428 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | combinational | fall_transition | 0.44 | +0.88 | 29.6 | 87.8 | 3.428 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | enable | cell_rise | 0.50 | -2.96 | 119.7 | 863.1 | 3.229 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | enable | cell_fall | 0.33 | -2.06 | 126.6 | 202.4 | 4.539 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | enable | rise_transition | 0.34 | +2.10 | 122.7 | 202.4 | 8.752 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | enable | fall_transition | 0.43 | +0.87 | 28.8 | 87.8 | 4.024 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | combinational | cell_rise | 0.18 | -2.09 | 225.8 | 863.1 | 16.924 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | combinational | cell_fall | 0.18 | -3.62 | 413.0 | 863.1 | 80.869 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | combinational | rise_transition | 0.19 | +0.48 | 49.9 | 242.4 | 10.045 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | combinational | fall_transition | 0.25 | +0.50 | 37.8 | 162.4 | 16.924 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | enable | cell_rise | 0.59 | -2.93 | 100.1 | 863.1 | 10.045 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | enable | cell_fall | 0.17 | -3.25 | 385.8 | 863.1 | 80.869 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | enable | rise_transition | 0.42 | +1.11 | 52.6 | 87.8 | 11.099 |
| sky130_fd_sc_hd__ebufn_8 | 10 x 13 | 2 | enable | fall_transition | 0.34 | +0.69 | 32.3 | 87.8 | 13.557 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | combinational | cell_rise | 0.21 | -2.22 | 214.7 | 374.4 | 5.783 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | combinational | cell_fall | 0.48 | -1.32 | 55.3 | 87.8 | 3.140 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | combinational | rise_transition | 0.43 | +1.77 | 82.1 | 87.8 | 3.140 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | combinational | fall_transition | 0.60 | +1.20 | 29.4 | 38.1 | 2.967 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | enable | cell_rise | 0.17 | -0.80 | 94.3 | 87.8 | 2.447 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | enable | cell_fall | 0.40 | -0.94 | 46.8 | 87.8 | 2.447 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | enable | rise_transition | 0.07 | +0.30 | 79.6 | 1181.5 | 2.620 |
| sky130_fd_sc_hd__einvp_1 | 12 x 16 | 3 | enable | fall_transition | 0.38 | +0.76 | 40.4 | 87.8 | 3.554 |
| sky130_fd_sc_hd__einvp_8 | 12 x 21 | 3 | combinational | cell_rise | 0.41 | -1.32 | 64.0 | 87.8 | 10.306 |
| sky130_fd_sc_hd__einvp_8 | 12 x 21 | 3 | combinational | cell_fall | 0.49 | -1.12 | 45.7 | 87.8 | 16.043 |
| sky130_fd_sc_hd__einvp_8 | 12 x 21 | 3 | combinational | rise_transition | 0.55 | +1.20 | 44.0 | 38.1 | 10.573 |
| sky130_fd_sc_hd__einvp_8 | 12 x 21 | 3 | combinational | fall_transition | 0.53 | +1.38 | 52.4 | 87.8 | 41.755 |
| sky130_fd_sc_hd__einvp_8 | 12 x 21 | 3 | enable | cell_rise | 0.15 | -1.31 | 178.6 | 374.4 | 11.108 |
| sky130_fd_sc_hd__einvp_8 | 12 x 21 | 3 | enable | cell_fall | 0.48 | -0.95 | 37.3 | 87.8 | 10.306 |
| sky130_fd_sc_hd__einvp_8 | 12 x 21 | 3 | enable | rise_transition | 0.20 | +0.50 | 50.0 | 87.8 | 11.108 |
| sky130_fd_sc_hd__einvp_8 | 12 x 21 | 3 | enable | fall_transition | 0.33 | +0.66 | 38.9 | 38.1 | 33.502 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | cell_rise | 0.35 | -8.45 | 488.7 | 863.1 | 55.790 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | cell_fall | 0.45 | -11.23 | 498.4 | 863.1 | 151.885 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | rise_transition | 0.51 | +1.16 | 45.0 | 38.1 | 5.315 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | combinational | fall_transition | 0.58 | +1.15 | 27.4 | 38.1 | 10.939 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | cell_rise | 0.56 | -2.91 | 103.9 | 863.1 | 5.315 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | cell_fall | 0.18 | -1.08 | 122.7 | 162.4 | 6.022 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | rise_transition | 0.23 | +9.41 | 815.7 | 863.1 | 151.885 |
| sky130_fd_sc_hd__einvn_4 | 11 x 13 | 2 | enable | fall_transition | 0.33 | -0.65 | 32.4 | 374.4 | 5.551 |
