# Capacitance and delay tables at ff_n40C_1v56, plain netlist

Written by `unfloat-audit report --corner ff_n40C_1v56 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.289 | 1.290 | 2.194 | 2.195 | 1.250 | 1.418 | 1.418 |
| sky130_fd_sc_hd__ebufn_2 | 1.289 | 1.290 | 2.994 | 2.995 | 2.501 | 2.816 | 2.816 |
| sky130_fd_sc_hd__ebufn_8 | 3.943 | 3.942 | 8.793 | 8.795 | 10.004 | 11.263 | 11.263 |
| sky130_fd_sc_hd__einvp_1 | 1.971 | 1.971 | 1.876 | 1.845 | 1.418 | 1.251 | 1.418 |
| sky130_fd_sc_hd__einvp_8 | 15.772 | 15.769 | 8.411 | 8.161 | 11.264 | 10.004 | 11.264 |
| sky130_fd_sc_hd__einvn_4 | 7.886 | 7.885 | 5.423 | 5.424 | 5.632 | 5.002 | 5.632 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | cell_rise | 0.42 | -5.13 | 241.7 | 1075.4 | 2.681 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | cell_fall | 0.35 | -8.33 | 475.2 | 1075.4 | 2.994 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | rise_transition | 0.15 | +0.73 | 97.6 | 1075.4 | 2.681 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | fall_transition | 0.34 | +0.69 | 36.5 | 202.4 | 4.010 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | cell_rise | 0.33 | -10.87 | 653.8 | 1075.4 | 6.298 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | cell_fall | 0.35 | -7.05 | 405.4 | 1075.4 | 4.010 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | rise_transition | 0.40 | +13.45 | 679.0 | 1075.4 | 23.040 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | fall_transition | 0.30 | -0.59 | 27.5 | 16.5 | 2.681 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | cell_rise | 0.44 | -6.39 | 287.8 | 1075.4 | 3.213 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | cell_fall | 0.36 | -10.92 | 606.2 | 1075.4 | 15.391 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | rise_transition | 0.27 | +1.09 | 80.3 | 1075.4 | 3.576 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | fall_transition | 0.53 | +1.06 | 29.5 | 202.4 | 3.938 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | cell_rise | 0.40 | -13.93 | 701.6 | 1075.4 | 15.391 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | cell_fall | 0.36 | -9.02 | 498.5 | 1075.4 | 15.391 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | rise_transition | 0.49 | +13.21 | 540.3 | 1075.4 | 33.768 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | fall_transition | 0.39 | -0.78 | 26.9 | 38.1 | 3.938 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 8 | 2 | combinational | cell_rise | 0.46 | -7.20 | 315.4 | 1075.4 | 10.061 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 8 | 2 | combinational | cell_fall | 0.36 | -12.40 | 690.6 | 1075.4 | 83.207 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 8 | 2 | combinational | rise_transition | 0.23 | +0.85 | 73.0 | 1075.4 | 11.032 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 8 | 2 | combinational | fall_transition | 0.55 | +1.10 | 32.6 | 374.4 | 10.061 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 8 | 2 | enable | cell_rise | 0.44 | -16.84 | 772.9 | 1075.4 | 83.207 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 8 | 2 | enable | cell_fall | 0.37 | -12.66 | 676.8 | 1075.4 | 83.207 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 8 | 2 | enable | rise_transition | 0.43 | +18.05 | 842.6 | 1075.4 | 226.112 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 8 | 2 | enable | fall_transition | 0.32 | -0.82 | 50.2 | 1075.4 | 12.458 |
| sky130_fd_sc_hd__einvp_1 | 9 x 13 | 2 | combinational | cell_rise | 0.21 | -1.75 | 165.3 | 202.4 | 2.288 |
| sky130_fd_sc_hd__einvp_1 | 9 x 13 | 2 | combinational | cell_fall | 0.48 | -1.82 | 75.1 | 202.4 | 2.602 |
| sky130_fd_sc_hd__einvp_1 | 9 x 13 | 2 | combinational | rise_transition | 0.51 | +2.40 | 94.0 | 202.4 | 2.288 |
| sky130_fd_sc_hd__einvp_1 | 9 x 13 | 2 | combinational | fall_transition | 0.60 | +1.30 | 43.6 | 87.8 | 5.132 |
| sky130_fd_sc_hd__einvp_1 | 9 x 13 | 2 | enable | cell_rise | 0.19 | -1.31 | 139.0 | 202.4 | 2.288 |
| sky130_fd_sc_hd__einvp_1 | 9 x 13 | 2 | enable | cell_fall | 0.46 | -1.74 | 76.4 | 202.4 | 2.445 |
| sky130_fd_sc_hd__einvp_1 | 9 x 13 | 2 | enable | rise_transition | 0.06 | +0.28 | 87.2 | 10.0 | 2.445 |
| sky130_fd_sc_hd__einvp_1 | 9 x 13 | 2 | enable | fall_transition | 0.55 | +1.16 | 42.2 | 87.8 | 5.132 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | cell_rise | 0.27 | -8.12 | 606.0 | 863.1 | 67.263 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | cell_fall | 0.44 | -5.31 | 241.4 | 863.1 | 67.263 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | rise_transition | 0.36 | +0.98 | 55.3 | 70.5 | 10.087 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | fall_transition | 0.43 | +0.87 | 22.9 | 38.1 | 21.788 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | cell_rise | 0.16 | -2.39 | 298.0 | 863.1 | 9.098 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | cell_fall | 0.39 | -4.94 | 252.4 | 863.1 | 67.263 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | rise_transition | 0.15 | +0.45 | 59.2 | 558.6 | 9.345 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | fall_transition | 0.24 | +0.48 | 33.3 | 38.1 | 34.824 |
| sky130_fd_sc_hd__einvn_4 | 10 x 13 | 2 | combinational | cell_rise | 0.21 | -5.35 | 499.0 | 863.1 | 19.146 |
| sky130_fd_sc_hd__einvn_4 | 10 x 13 | 2 | combinational | cell_fall | 0.46 | -1.31 | 56.5 | 87.8 | 12.984 |
| sky130_fd_sc_hd__einvn_4 | 10 x 13 | 2 | combinational | rise_transition | 0.56 | +1.55 | 55.3 | 87.8 | 4.779 |
| sky130_fd_sc_hd__einvn_4 | 10 x 13 | 2 | combinational | fall_transition | 0.54 | +1.13 | 41.7 | 87.8 | 19.146 |
| sky130_fd_sc_hd__einvn_4 | 10 x 13 | 2 | enable | cell_rise | 0.16 | -4.27 | 530.8 | 863.1 | 19.146 |
| sky130_fd_sc_hd__einvn_4 | 10 x 13 | 2 | enable | cell_fall | 0.14 | -3.22 | 462.9 | 863.1 | 19.146 |
| sky130_fd_sc_hd__einvn_4 | 10 x 13 | 2 | enable | rise_transition | 0.27 | +0.79 | 57.8 | 87.8 | 5.215 |
| sky130_fd_sc_hd__einvn_4 | 10 x 13 | 2 | enable | fall_transition | 0.36 | +0.71 | 23.5 | 38.1 | 6.850 |
