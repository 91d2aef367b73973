# Capacitance and delay tables at ss_n40C_1v40, plain netlist

Written by `unfloat-audit report --corner ss_n40C_1v40 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.145 | 1.145 | 1.943 | 1.943 | 1.236 | 1.253 | 1.253 |
| sky130_fd_sc_hd__ebufn_2 | 1.145 | 1.145 | 2.648 | 2.647 | 2.471 | 2.488 | 2.488 |
| sky130_fd_sc_hd__ebufn_8 | 3.567 | 3.566 | 7.796 | 7.794 | 9.886 | 9.954 | 9.954 |
| sky130_fd_sc_hd__einvp_1 | 1.784 | 1.783 | 1.689 | 1.661 | 1.254 | 1.236 | 1.254 |
| sky130_fd_sc_hd__einvp_8 | 14.270 | 14.267 | 7.711 | 7.489 | 9.954 | 9.886 | 9.954 |
| sky130_fd_sc_hd__einvn_4 | 7.135 | 7.133 | 4.834 | 4.833 | 4.977 | 4.943 | 4.977 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | combinational | cell_rise | 0.25 | -7.30 | 575.5 | 658.1 | 2.700 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | combinational | cell_fall | 0.16 | -23.80 | 3037.4 | 4871.7 | 6.552 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | combinational | rise_transition | 0.11 | +1.78 | 315.1 | 8290.6 | 3.078 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | combinational | fall_transition | 0.35 | +8.94 | 509.0 | 10000.0 | 37.218 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | enable | cell_rise | 0.13 | -23.41 | 3480.1 | 4871.7 | 6.552 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | enable | cell_fall | 0.26 | -7.37 | 575.3 | 658.1 | 2.700 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | enable | rise_transition | 0.36 | +22.03 | 1210.7 | 4871.7 | 13.135 |
| sky130_fd_sc_hd__ebufn_1 | 9 x 10 | 2 | enable | fall_transition | 0.37 | +0.98 | 53.4 | 658.1 | 2.700 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 17 | 3 | combinational | cell_rise | 0.32 | -9.12 | 562.5 | 658.1 | 3.022 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 17 | 3 | combinational | cell_fall | 0.16 | -27.19 | 3352.9 | 4871.7 | 16.992 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 17 | 3 | combinational | rise_transition | 0.20 | +1.94 | 195.9 | 4871.7 | 3.022 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 17 | 3 | combinational | fall_transition | 0.38 | +1.20 | 62.3 | 1270.3 | 3.237 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 17 | 3 | enable | cell_rise | 0.16 | -28.38 | 3661.1 | 4871.7 | 16.992 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 17 | 3 | enable | cell_fall | 0.16 | -24.08 | 3050.9 | 4871.7 | 16.992 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 17 | 3 | enable | rise_transition | 0.59 | +5.33 | 181.3 | 658.1 | 3.022 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 17 | 3 | enable | fall_transition | 0.33 | +0.77 | 47.0 | 658.1 | 3.022 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 18 | 3 | combinational | cell_rise | 0.24 | -20.08 | 1672.1 | 4871.7 | 9.752 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 18 | 3 | combinational | cell_fall | 0.16 | -27.75 | 3435.2 | 4871.7 | 36.892 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 18 | 3 | combinational | rise_transition | 0.22 | +1.99 | 179.8 | 4871.7 | 10.037 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 18 | 3 | combinational | fall_transition | 0.51 | +17.74 | 693.9 | 10000.0 | 414.006 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 18 | 3 | enable | cell_rise | 0.16 | -27.36 | 3321.3 | 4871.7 | 36.892 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 18 | 3 | enable | cell_fall | 0.16 | -28.87 | 3524.3 | 4871.7 | 99.854 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 18 | 3 | enable | rise_transition | 0.42 | +25.26 | 1204.4 | 4871.7 | 99.854 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 18 | 3 | enable | fall_transition | 0.33 | +11.33 | 696.4 | 10000.0 | 414.006 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | cell_rise | 0.20 | -33.30 | 3381.3 | 4871.7 | 6.107 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | cell_fall | 0.40 | -58.95 | 2928.7 | 4871.7 | 70.435 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | rise_transition | 0.54 | +33.91 | 1263.1 | 4871.7 | 12.663 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | fall_transition | 0.54 | +1.07 | 39.0 | 65.8 | 2.456 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | cell_rise | 0.23 | -17.57 | 1535.5 | 4871.7 | 2.267 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | cell_fall | 0.36 | -30.75 | 1727.4 | 4871.7 | 12.663 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | rise_transition | 0.10 | +1.10 | 232.0 | 4871.7 | 2.267 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | fall_transition | 0.37 | +0.80 | 43.6 | 65.8 | 2.833 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | combinational | cell_rise | 0.19 | -10.82 | 1149.0 | 1540.6 | 16.844 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | combinational | cell_fall | 0.41 | -11.82 | 569.8 | 1540.6 | 37.248 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | combinational | rise_transition | 0.58 | +13.63 | 467.7 | 1540.6 | 37.248 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | combinational | fall_transition | 0.51 | +1.79 | 70.5 | 154.1 | 37.248 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | enable | cell_rise | 0.20 | -8.35 | 845.3 | 1540.6 | 8.580 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | enable | cell_fall | 0.36 | -10.68 | 597.4 | 1540.6 | 37.248 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | enable | rise_transition | 0.08 | +1.75 | 446.8 | 8290.6 | 37.248 |
| sky130_fd_sc_hd__einvp_8 | 13 x 14 | 3 | enable | fall_transition | 0.36 | +10.72 | 588.9 | 1540.6 | 331.207 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | combinational | cell_rise | 0.18 | -10.74 | 1202.3 | 1540.6 | 11.046 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | combinational | cell_fall | 0.42 | -13.03 | 625.9 | 1540.6 | 25.603 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | combinational | rise_transition | 0.49 | +10.38 | 421.7 | 1540.6 | 15.853 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | combinational | fall_transition | 0.58 | +20.82 | 722.3 | 1540.6 | 206.154 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | enable | cell_rise | 0.12 | -6.80 | 1150.4 | 1540.6 | 6.285 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | enable | cell_fall | 0.16 | -9.55 | 1194.9 | 1540.6 | 4.470 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | enable | rise_transition | 0.34 | +5.37 | 312.7 | 1540.6 | 11.046 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | enable | fall_transition | 0.28 | +0.57 | 39.0 | 48.7 | 5.241 |
