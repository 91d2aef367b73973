# Capacitance and delay tables at ff_n40C_1v65, plain netlist

Written by `unfloat-audit report --corner ff_n40C_1v65 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.310 | 1.310 | 2.239 | 2.240 | 1.266 | 1.452 | 1.452 |
| sky130_fd_sc_hd__ebufn_2 | 1.310 | 1.310 | 3.061 | 3.061 | 2.532 | 2.884 | 2.884 |
| sky130_fd_sc_hd__ebufn_8 | 4.010 | 4.010 | 9.009 | 9.010 | 10.128 | 11.536 | 11.536 |
| sky130_fd_sc_hd__einvp_1 | 2.006 | 2.005 | 1.902 | 1.873 | 1.452 | 1.266 | 1.452 |
| sky130_fd_sc_hd__einvp_8 | 16.046 | 16.039 | 8.529 | 8.291 | 11.537 | 10.128 | 11.537 |
| sky130_fd_sc_hd__einvn_4 | 8.022 | 8.019 | 5.545 | 5.546 | 5.768 | 5.064 | 5.768 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | cell_rise | 0.52 | -4.69 | 180.8 | 1075.4 | 2.698 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | cell_fall | 0.37 | -8.02 | 436.1 | 1075.4 | 6.614 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | rise_transition | 0.18 | +0.86 | 93.7 | 1075.4 | 3.025 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | fall_transition | 0.34 | -0.81 | 47.8 | 1075.4 | 2.698 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | cell_rise | 0.39 | -11.39 | 584.1 | 1075.4 | 6.614 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | cell_fall | 0.34 | -3.50 | 208.6 | 466.5 | 2.698 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | rise_transition | 0.43 | +14.19 | 659.8 | 1075.4 | 25.767 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | fall_transition | 0.41 | +0.82 | 26.1 | 16.5 | 3.025 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | cell_rise | 0.55 | -6.21 | 227.3 | 1075.4 | 3.249 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | cell_fall | 0.39 | -10.52 | 540.8 | 1075.4 | 16.590 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | rise_transition | 0.20 | +0.79 | 77.5 | 1075.4 | 4.003 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | combinational | fall_transition | 0.59 | +1.18 | 26.3 | 202.4 | 3.626 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | cell_rise | 0.46 | -14.77 | 636.3 | 1075.4 | 16.590 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | cell_fall | 0.38 | -8.24 | 433.7 | 1075.4 | 16.590 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | rise_transition | 0.46 | +12.18 | 526.5 | 1075.4 | 37.467 |
| sky130_fd_sc_hd__ebufn_2 | 7 x 7 | 1 | enable | fall_transition | 0.35 | +0.70 | 30.7 | 202.4 | 5.895 |
| sky130_fd_sc_hd__ebufn_8 | 7 x 7 | 1 | combinational | cell_rise | 0.56 | -7.06 | 253.6 | 1075.4 | 10.128 |
| sky130_fd_sc_hd__ebufn_8 | 7 x 7 | 1 | combinational | cell_fall | 0.39 | -12.26 | 622.1 | 1075.4 | 92.055 |
| sky130_fd_sc_hd__ebufn_8 | 7 x 7 | 1 | combinational | rise_transition | 0.25 | +1.70 | 137.8 | 1075.4 | 37.003 |
| sky130_fd_sc_hd__ebufn_8 | 7 x 7 | 1 | combinational | fall_transition | 0.35 | +3.82 | 215.7 | 1500.0 | 257.820 |
| sky130_fd_sc_hd__ebufn_8 | 7 x 7 | 1 | enable | cell_rise | 0.53 | -18.94 | 712.9 | 1075.4 | 92.055 |
| sky130_fd_sc_hd__ebufn_8 | 7 x 7 | 1 | enable | cell_fall | 0.41 | -12.46 | 603.0 | 1075.4 | 92.055 |
| sky130_fd_sc_hd__ebufn_8 | 7 x 7 | 1 | enable | rise_transition | 0.48 | +20.00 | 828.8 | 1075.4 | 257.820 |
| sky130_fd_sc_hd__ebufn_8 | 7 x 7 | 1 | enable | fall_transition | 0.41 | -0.98 | 48.3 | 1075.4 | 11.134 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | cell_rise | 0.21 | -6.00 | 576.0 | 863.1 | 10.056 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | cell_fall | 0.48 | -1.09 | 45.8 | 87.8 | 2.481 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | rise_transition | 0.38 | +1.40 | 73.1 | 87.8 | 2.316 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | fall_transition | 0.56 | -1.11 | 31.1 | 87.8 | 2.481 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | cell_rise | 0.20 | -1.42 | 140.4 | 863.1 | 2.316 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | cell_fall | 0.41 | -0.93 | 45.5 | 87.8 | 2.481 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | rise_transition | 0.06 | -0.24 | 77.1 | 282.3 | 2.481 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | fall_transition | 0.50 | -1.00 | 27.9 | 87.8 | 2.316 |
| sky130_fd_sc_hd__einvp_8 | 12 x 15 | 3 | combinational | cell_rise | 0.23 | -8.24 | 709.0 | 1287.7 | 73.651 |
| sky130_fd_sc_hd__einvp_8 | 12 x 15 | 3 | combinational | cell_fall | 0.47 | -2.73 | 117.1 | 1287.7 | 30.134 |
| sky130_fd_sc_hd__einvp_8 | 12 x 15 | 3 | combinational | rise_transition | 0.31 | +11.07 | 726.0 | 1287.7 | 206.094 |
| sky130_fd_sc_hd__einvp_8 | 12 x 15 | 3 | combinational | fall_transition | 0.37 | +0.74 | 27.2 | 38.1 | 30.134 |
| sky130_fd_sc_hd__einvp_8 | 12 x 15 | 3 | enable | cell_rise | 0.14 | -1.34 | 188.3 | 374.4 | 9.721 |
| sky130_fd_sc_hd__einvp_8 | 12 x 15 | 3 | enable | cell_fall | 0.41 | -5.15 | 250.8 | 1287.7 | 73.651 |
| sky130_fd_sc_hd__einvp_8 | 12 x 15 | 3 | enable | rise_transition | 0.17 | +0.43 | 49.5 | 242.4 | 9.338 |
| sky130_fd_sc_hd__einvp_8 | 12 x 15 | 3 | enable | fall_transition | 0.24 | +0.48 | 35.6 | 70.5 | 37.335 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | combinational | cell_rise | 0.22 | -8.69 | 794.2 | 1287.7 | 49.309 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | combinational | cell_fall | 0.53 | -1.22 | 46.1 | 87.8 | 10.098 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | combinational | rise_transition | 0.59 | +1.51 | 50.8 | 87.8 | 4.889 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | combinational | fall_transition | 0.50 | +0.99 | 27.4 | 38.1 | 15.424 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | enable | cell_rise | 0.16 | -6.61 | 812.0 | 1287.7 | 49.309 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | enable | cell_fall | 0.14 | -1.75 | 254.1 | 374.4 | 20.403 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | enable | rise_transition | 0.38 | +1.04 | 54.6 | 87.8 | 5.791 |
| sky130_fd_sc_hd__einvn_4 | 11 x 14 | 3 | enable | fall_transition | 0.41 | +0.82 | 18.9 | 38.1 | 5.114 |
