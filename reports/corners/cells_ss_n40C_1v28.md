# Capacitance and delay tables at ss_n40C_1v28, plain netlist

Written by `unfloat-audit report --corner ss_n40C_1v28 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.102 | 1.102 | 1.852 | 1.852 | 1.202 | 1.175 | 1.202 |
| sky130_fd_sc_hd__ebufn_2 | 1.102 | 1.102 | 2.515 | 2.515 | 2.403 | 2.332 | 2.403 |
| sky130_fd_sc_hd__ebufn_8 | 3.434 | 3.434 | 7.370 | 7.371 | 9.613 | 9.327 | 9.613 |
| sky130_fd_sc_hd__einvp_1 | 1.717 | 1.717 | 1.635 | 1.604 | 1.175 | 1.202 | 1.202 |
| sky130_fd_sc_hd__einvp_8 | 13.734 | 13.736 | 7.477 | 7.229 | 9.327 | 9.613 | 9.613 |
| sky130_fd_sc_hd__einvn_4 | 6.867 | 6.868 | 4.593 | 4.593 | 4.663 | 4.806 | 4.806 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 8 x 9 | 2 | combinational | cell_rise | 0.17 | -9.63 | 1108.5 | 1202.4 | 2.666 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 9 | 2 | combinational | cell_fall | 0.10 | -10.49 | 2122.8 | 2581.1 | 2.666 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 9 | 2 | combinational | rise_transition | 0.01 | +0.28 | 513.1 | 1202.4 | 2.666 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 9 | 2 | combinational | fall_transition | 0.45 | +2.03 | 90.1 | 2581.1 | 2.666 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 9 | 2 | enable | cell_rise | 0.04 | -2.47 | 1318.3 | 1202.4 | 2.666 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 9 | 2 | enable | cell_fall | 0.10 | -10.24 | 1993.9 | 2581.1 | 2.793 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 9 | 2 | enable | rise_transition | 0.27 | +7.08 | 533.8 | 2581.1 | 2.666 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 9 | 2 | enable | fall_transition | 0.34 | +1.27 | 73.6 | 1202.4 | 2.666 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 12 | 2 | combinational | cell_rise | 0.22 | -11.70 | 1054.9 | 1202.4 | 2.934 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 12 | 2 | combinational | cell_fall | 0.04 | -7.11 | 3439.4 | 4193.7 | 5.541 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 12 | 2 | combinational | rise_transition | 0.03 | +0.55 | 340.0 | 1202.4 | 2.934 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 12 | 2 | combinational | fall_transition | 0.39 | +1.94 | 99.2 | 2581.1 | 2.934 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 12 | 2 | enable | cell_rise | 0.07 | -7.48 | 2111.4 | 2581.1 | 2.934 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 12 | 2 | enable | cell_fall | 0.10 | -10.84 | 2108.7 | 2581.1 | 2.934 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 12 | 2 | enable | rise_transition | 0.36 | +6.85 | 380.2 | 2581.1 | 2.934 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 12 | 2 | enable | fall_transition | 0.32 | +1.26 | 78.0 | 2581.1 | 3.529 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 17 | 3 | combinational | cell_rise | 0.26 | -12.90 | 986.4 | 1202.4 | 9.477 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 17 | 3 | combinational | cell_fall | 0.07 | -2.46 | 706.0 | 10.0 | 50.673 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 17 | 3 | combinational | rise_transition | 0.03 | +0.55 | 322.3 | 1202.4 | 10.805 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 17 | 3 | combinational | fall_transition | 0.25 | +3.74 | 302.4 | 4596.8 | 117.703 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 17 | 3 | enable | cell_rise | 0.08 | -7.97 | 2072.8 | 2581.1 | 9.477 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 17 | 3 | enable | cell_fall | 0.10 | -4.09 | 851.2 | 10.0 | 117.703 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 17 | 3 | enable | rise_transition | 0.40 | +5.86 | 294.9 | 1202.4 | 9.477 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 17 | 3 | enable | fall_transition | 0.17 | +0.82 | 94.4 | 3790.5 | 10.805 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | cell_rise | 0.09 | +2.15 | 461.4 | 53.8 | 2.231 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | cell_fall | 0.24 | -18.84 | 1585.4 | 2581.1 | 22.190 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | rise_transition | 0.45 | +11.57 | 517.3 | 2581.1 | 2.231 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | fall_transition | 0.38 | +0.93 | 48.6 | 115.4 | 2.231 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | cell_rise | 0.11 | -8.03 | 1501.6 | 2581.1 | 2.231 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | cell_fall | 0.19 | -13.15 | 1357.3 | 2581.1 | 11.918 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | rise_transition | 0.01 | -0.21 | 758.6 | 2581.1 | 4.257 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | fall_transition | 0.24 | +3.74 | 307.6 | 916.2 | 16.020 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | cell_rise | 0.17 | +2.72 | 312.5 | 53.8 | 8.214 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | cell_fall | 0.30 | -19.66 | 1328.4 | 2581.1 | 94.827 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | rise_transition | 0.48 | +11.85 | 491.0 | 2581.1 | 15.334 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | fall_transition | 0.51 | +1.02 | 33.7 | 115.4 | 9.556 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | cell_rise | 0.13 | -10.23 | 1539.7 | 2581.1 | 8.214 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | cell_fall | 0.25 | -16.80 | 1355.7 | 2581.1 | 94.827 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | rise_transition | 0.01 | +0.14 | 268.3 | 2581.1 | 8.416 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | fall_transition | 0.37 | +0.74 | 38.2 | 115.4 | 12.546 |
| sky130_fd_sc_hd__einvn_4 | 12 x 20 | 3 | combinational | cell_rise | 0.18 | +2.90 | 322.0 | 53.8 | 4.325 |
| sky130_fd_sc_hd__einvn_4 | 12 x 20 | 3 | combinational | cell_fall | 0.26 | -7.37 | 565.0 | 916.2 | 28.790 |
| sky130_fd_sc_hd__einvn_4 | 12 x 20 | 3 | combinational | rise_transition | 0.34 | +4.59 | 271.1 | 916.2 | 4.325 |
| sky130_fd_sc_hd__einvn_4 | 12 x 20 | 3 | combinational | fall_transition | 0.50 | +1.00 | 33.9 | 115.4 | 5.054 |
| sky130_fd_sc_hd__einvn_4 | 12 x 20 | 3 | enable | cell_rise | 0.03 | -5.52 | 3406.1 | 4193.7 | 12.619 |
| sky130_fd_sc_hd__einvn_4 | 12 x 20 | 3 | enable | cell_fall | 0.04 | +0.81 | 370.4 | 19.1 | 4.689 |
| sky130_fd_sc_hd__einvn_4 | 12 x 20 | 3 | enable | rise_transition | 0.14 | +4.88 | 687.9 | 4193.7 | 12.619 |
| sky130_fd_sc_hd__einvn_4 | 12 x 20 | 3 | enable | fall_transition | 0.46 | +1.33 | 57.9 | 2177.9 | 4.963 |
