# Capacitance and delay tables at ss_n40C_1v76, plain netlist

Written by `unfloat-audit report --corner ss_n40C_1v76 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.244 | 1.243 | 2.151 | 2.151 | 1.306 | 1.426 | 1.426 |
| sky130_fd_sc_hd__ebufn_2 | 1.244 | 1.244 | 2.950 | 2.950 | 2.613 | 2.832 | 2.832 |
| sky130_fd_sc_hd__ebufn_8 | 3.873 | 3.873 | 8.764 | 8.763 | 10.451 | 11.329 | 11.329 |
| sky130_fd_sc_hd__einvp_1 | 1.936 | 1.937 | 1.812 | 1.787 | 1.426 | 1.306 | 1.426 |
| sky130_fd_sc_hd__einvp_8 | 15.488 | 15.493 | 8.243 | 8.043 | 11.330 | 10.451 | 11.330 |
| sky130_fd_sc_hd__einvn_4 | 7.744 | 7.747 | 5.383 | 5.383 | 5.665 | 5.226 | 5.665 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | cell_rise | 0.35 | -5.37 | 310.9 | 1075.4 | 2.772 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | cell_fall | 0.29 | -8.21 | 573.1 | 1075.4 | 3.053 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | rise_transition | 0.05 | +0.25 | 104.1 | 1075.4 | 2.772 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | fall_transition | 0.29 | +0.59 | 35.0 | 202.4 | 3.053 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | cell_rise | 0.25 | -8.27 | 670.8 | 1075.4 | 5.792 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | cell_fall | 0.29 | -6.94 | 486.6 | 1075.4 | 2.772 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | rise_transition | 0.34 | +9.76 | 570.4 | 1075.4 | 18.135 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | fall_transition | 0.19 | -0.38 | 37.0 | 202.4 | 3.334 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 7 | 2 | combinational | cell_rise | 0.37 | -6.62 | 359.8 | 1075.4 | 3.218 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 7 | 2 | combinational | cell_fall | 0.30 | -10.11 | 675.9 | 1075.4 | 7.134 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 7 | 2 | combinational | rise_transition | 0.12 | +0.51 | 81.5 | 1075.4 | 3.545 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 7 | 2 | combinational | fall_transition | 0.39 | +0.78 | 37.6 | 374.4 | 4.629 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 7 | 2 | enable | cell_rise | 0.29 | -10.24 | 701.1 | 1075.4 | 12.920 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 7 | 2 | enable | cell_fall | 0.29 | -8.03 | 546.5 | 1075.4 | 4.629 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 7 | 2 | enable | rise_transition | 0.39 | +8.89 | 454.4 | 1075.4 | 26.287 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 7 | 2 | enable | fall_transition | 0.38 | +0.76 | 27.0 | 202.4 | 3.218 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 11 | 2 | combinational | cell_rise | 0.43 | -7.27 | 339.1 | 1075.4 | 10.292 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 11 | 2 | combinational | cell_fall | 0.30 | -11.30 | 746.0 | 1075.4 | 66.926 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 11 | 2 | combinational | rise_transition | 0.21 | +0.73 | 69.0 | 1075.4 | 10.292 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 11 | 2 | combinational | fall_transition | 0.31 | +0.62 | 32.0 | 374.4 | 10.292 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 11 | 2 | enable | cell_rise | 0.33 | -12.58 | 755.4 | 1075.4 | 66.926 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 11 | 2 | enable | cell_fall | 0.31 | -11.25 | 720.0 | 1075.4 | 66.926 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 11 | 2 | enable | rise_transition | 0.40 | +13.69 | 677.2 | 1075.4 | 169.032 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 11 | 2 | enable | fall_transition | 0.42 | +0.84 | 33.7 | 374.4 | 13.053 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | cell_rise | 0.15 | -4.86 | 650.5 | 863.1 | 7.988 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | cell_fall | 0.49 | -2.59 | 105.9 | 202.4 | 4.747 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | rise_transition | 0.47 | +2.24 | 94.5 | 202.4 | 2.360 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | fall_transition | 0.50 | +1.00 | 28.0 | 38.1 | 2.922 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | cell_rise | 0.19 | -1.55 | 161.6 | 202.4 | 2.360 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | cell_fall | 0.43 | -1.69 | 78.4 | 202.4 | 2.360 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | rise_transition | 0.04 | +0.17 | 93.3 | 53.1 | 2.501 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | fall_transition | 0.39 | +0.79 | 27.6 | 70.5 | 2.360 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | cell_rise | 0.22 | -6.86 | 638.2 | 863.1 | 58.158 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | cell_fall | 0.42 | -8.22 | 395.4 | 863.1 | 149.967 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | rise_transition | 0.29 | +0.93 | 64.5 | 162.4 | 10.087 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | fall_transition | 0.41 | +0.82 | 17.7 | 38.1 | 11.654 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | cell_rise | 0.15 | -2.44 | 315.5 | 863.1 | 9.388 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | cell_fall | 0.36 | -4.35 | 241.6 | 863.1 | 58.158 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | rise_transition | 0.13 | +0.37 | 59.1 | 162.4 | 9.621 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | fall_transition | 0.25 | +0.50 | 35.6 | 38.1 | 31.563 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | combinational | cell_rise | 0.16 | -5.58 | 683.9 | 863.1 | 35.968 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | combinational | cell_fall | 0.37 | -5.01 | 272.3 | 863.1 | 35.968 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | combinational | rise_transition | 0.28 | +4.77 | 342.7 | 863.1 | 35.968 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | combinational | fall_transition | 0.52 | +1.03 | 18.8 | 38.1 | 6.691 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | enable | cell_rise | 0.11 | -3.71 | 673.2 | 863.1 | 35.968 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | enable | cell_fall | 0.12 | -1.60 | 276.8 | 374.4 | 4.862 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | enable | rise_transition | 0.19 | +0.59 | 61.0 | 162.4 | 4.862 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | enable | fall_transition | 0.38 | +0.76 | 35.9 | 162.4 | 13.079 |
