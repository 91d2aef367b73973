# Capacitance and delay tables at ss_n40C_1v35, plain netlist

Written by `unfloat-audit report --corner ss_n40C_1v35 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.128 | 1.127 | 1.907 | 1.906 | 1.222 | 1.222 | 1.222 |
| sky130_fd_sc_hd__ebufn_2 | 1.128 | 1.127 | 2.595 | 2.594 | 2.445 | 2.426 | 2.445 |
| sky130_fd_sc_hd__ebufn_8 | 3.514 | 3.513 | 7.627 | 7.623 | 9.779 | 9.705 | 9.779 |
| sky130_fd_sc_hd__einvp_1 | 1.757 | 1.757 | 1.668 | 1.639 | 1.222 | 1.222 | 1.222 |
| sky130_fd_sc_hd__einvp_8 | 14.055 | 14.053 | 7.618 | 7.388 | 9.705 | 9.779 | 9.779 |
| sky130_fd_sc_hd__einvn_4 | 7.027 | 7.027 | 4.738 | 4.736 | 4.852 | 4.889 | 4.889 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | combinational | cell_rise | 0.21 | -6.93 | 670.4 | 658.1 | 2.687 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | combinational | cell_fall | 0.15 | -24.99 | 3293.0 | 4871.7 | 7.218 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | combinational | rise_transition | 0.06 | +1.13 | 353.9 | 8290.6 | 2.687 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | combinational | fall_transition | 0.43 | +1.54 | 71.3 | 1540.6 | 2.865 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | enable | cell_rise | 0.14 | -26.37 | 3832.0 | 4871.7 | 7.218 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | enable | cell_fall | 0.15 | -23.09 | 3071.9 | 4871.7 | 7.218 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | enable | rise_transition | 0.35 | +16.49 | 934.6 | 4871.7 | 7.218 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | enable | fall_transition | 0.20 | +0.61 | 62.2 | 658.1 | 2.865 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | combinational | cell_rise | 0.28 | -8.81 | 637.7 | 658.1 | 2.986 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | combinational | cell_fall | 0.15 | -27.38 | 3593.6 | 4871.7 | 15.259 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | combinational | rise_transition | 0.12 | +1.56 | 260.2 | 8290.6 | 2.986 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | combinational | fall_transition | 0.44 | +1.60 | 72.3 | 1540.6 | 2.986 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | enable | cell_rise | 0.13 | -22.41 | 3489.2 | 4871.7 | 7.346 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | enable | cell_fall | 0.15 | -23.94 | 3233.2 | 4871.7 | 7.346 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | enable | rise_transition | 0.38 | +5.43 | 282.8 | 1540.6 | 3.597 |
| sky130_fd_sc_hd__ebufn_2 | 9 x 12 | 2 | enable | fall_transition | 0.36 | +1.03 | 58.0 | 1540.6 | 3.190 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | combinational | cell_rise | 0.32 | -9.72 | 601.9 | 658.1 | 9.644 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | combinational | cell_fall | 0.15 | -28.02 | 3681.0 | 4871.7 | 33.189 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | combinational | rise_transition | 0.13 | +1.36 | 213.7 | 4871.7 | 9.644 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | combinational | fall_transition | 0.50 | +15.97 | 632.5 | 10000.0 | 331.283 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | enable | cell_rise | 0.14 | -25.25 | 3544.5 | 4871.7 | 33.189 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | enable | cell_fall | 0.15 | -28.87 | 3773.0 | 4871.7 | 84.901 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | enable | rise_transition | 0.43 | +27.27 | 1263.8 | 4871.7 | 84.901 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 12 | 2 | enable | fall_transition | 0.32 | +1.54 | 94.9 | 2621.7 | 22.113 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | cell_rise | 0.18 | -32.92 | 3615.3 | 4871.7 | 5.712 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | cell_fall | 0.37 | -54.27 | 2943.0 | 4871.7 | 57.743 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | rise_transition | 0.54 | +36.66 | 1345.6 | 4871.7 | 11.328 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | fall_transition | 0.59 | +1.47 | 49.9 | 154.1 | 2.429 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | cell_rise | 0.20 | -17.97 | 1784.6 | 4871.7 | 2.252 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | cell_fall | 0.32 | -29.73 | 1870.6 | 4871.7 | 11.328 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | rise_transition | 0.06 | +0.84 | 298.8 | 8290.6 | 2.252 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | fall_transition | 0.42 | +0.90 | 42.5 | 65.8 | 2.429 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | combinational | cell_rise | 0.16 | -9.21 | 1163.2 | 1540.6 | 10.446 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | combinational | cell_fall | 0.38 | -22.06 | 1157.2 | 1540.6 | 265.750 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | combinational | rise_transition | 0.56 | +9.15 | 327.3 | 1540.6 | 15.876 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | combinational | fall_transition | 0.58 | +1.43 | 49.1 | 154.1 | 18.677 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | enable | cell_rise | 0.18 | -8.50 | 949.4 | 1540.6 | 8.472 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | enable | cell_fall | 0.32 | -10.18 | 644.5 | 1540.6 | 33.225 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | enable | rise_transition | 0.05 | +1.36 | 509.5 | 8290.6 | 33.225 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | enable | fall_transition | 0.40 | +0.94 | 46.6 | 154.1 | 18.677 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | cell_rise | 0.22 | -39.69 | 3635.8 | 4871.7 | 22.953 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | cell_fall | 0.45 | -59.20 | 2656.4 | 4871.7 | 169.397 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | rise_transition | 0.56 | +47.44 | 1708.7 | 4871.7 | 60.048 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | fall_transition | 0.58 | +1.17 | 24.3 | 48.7 | 4.652 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | cell_rise | 0.15 | -27.17 | 3711.4 | 4871.7 | 22.953 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | cell_fall | 0.15 | -25.59 | 3384.4 | 4871.7 | 22.953 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | rise_transition | 0.37 | +20.33 | 1099.2 | 4871.7 | 35.426 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | fall_transition | 0.48 | +1.06 | 43.9 | 1270.3 | 4.652 |
