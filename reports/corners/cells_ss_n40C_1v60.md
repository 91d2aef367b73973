# Capacitance and delay tables at ss_n40C_1v60, plain netlist

Written by `unfloat-audit report --corner ss_n40C_1v60 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.205 | 1.205 | 2.069 | 2.069 | 1.280 | 1.359 | 1.359 |
| sky130_fd_sc_hd__ebufn_2 | 1.205 | 1.205 | 2.831 | 2.831 | 2.559 | 2.699 | 2.699 |
| sky130_fd_sc_hd__ebufn_8 | 3.753 | 3.752 | 8.382 | 8.381 | 10.237 | 10.798 | 10.798 |
| sky130_fd_sc_hd__einvp_1 | 1.877 | 1.876 | 1.764 | 1.738 | 1.359 | 1.280 | 1.359 |
| sky130_fd_sc_hd__einvp_8 | 15.012 | 15.011 | 8.034 | 7.830 | 10.798 | 10.237 | 10.798 |
| sky130_fd_sc_hd__einvn_4 | 7.506 | 7.505 | 5.167 | 5.167 | 5.399 | 5.118 | 5.399 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | cell_rise | 0.55 | -21.37 | 780.5 | 3387.4 | 2.745 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | cell_fall | 0.37 | -31.60 | 1687.1 | 3387.4 | 7.573 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | rise_transition | 0.38 | +2.80 | 148.2 | 3387.4 | 2.745 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | fall_transition | 0.53 | +1.23 | 46.3 | 426.8 | 3.483 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | cell_rise | 0.38 | -37.62 | 2002.2 | 3387.4 | 7.573 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | cell_fall | 0.37 | -28.18 | 1504.8 | 3387.4 | 7.573 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | rise_transition | 0.57 | +43.00 | 1500.8 | 3387.4 | 34.907 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | fall_transition | 0.29 | +2.42 | 166.0 | 3387.4 | 15.436 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 8 | 2 | combinational | cell_rise | 0.43 | -10.98 | 513.4 | 1202.4 | 3.143 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 8 | 2 | combinational | cell_fall | 0.38 | -16.87 | 884.2 | 1202.4 | 9.302 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 8 | 2 | combinational | rise_transition | 0.17 | +2.05 | 241.2 | 5000.0 | 9.302 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 8 | 2 | combinational | fall_transition | 0.44 | +0.89 | 38.8 | 426.8 | 3.143 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 8 | 2 | enable | cell_rise | 0.32 | -13.69 | 853.6 | 1202.4 | 9.302 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 8 | 2 | enable | cell_fall | 0.37 | -14.04 | 762.7 | 1202.4 | 9.302 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 8 | 2 | enable | rise_transition | 0.56 | +13.63 | 485.3 | 1202.4 | 20.541 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 8 | 2 | enable | fall_transition | 0.32 | +0.63 | 33.7 | 426.8 | 3.143 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | combinational | cell_rise | 0.50 | -12.01 | 483.2 | 1202.4 | 10.099 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | combinational | cell_fall | 0.37 | -17.38 | 931.9 | 1202.4 | 45.887 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | combinational | rise_transition | 0.24 | +3.40 | 285.3 | 5000.0 | 45.887 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | combinational | fall_transition | 0.41 | +9.62 | 471.9 | 5000.0 | 391.843 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | enable | cell_rise | 0.34 | -15.18 | 896.1 | 1202.4 | 45.887 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | enable | cell_fall | 0.39 | -17.59 | 912.3 | 1202.4 | 45.887 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | enable | rise_transition | 0.53 | +3.11 | 118.4 | 426.8 | 14.866 |
| sky130_fd_sc_hd__ebufn_8 | 8 x 10 | 2 | enable | fall_transition | 0.31 | +7.38 | 475.6 | 5000.0 | 391.843 |
| sky130_fd_sc_hd__einvp_1 | 12 x 13 | 2 | combinational | cell_rise | 0.23 | -21.65 | 1852.4 | 2581.1 | 12.256 |
| sky130_fd_sc_hd__einvp_1 | 12 x 13 | 2 | combinational | cell_fall | 0.46 | -7.84 | 344.7 | 2581.1 | 2.510 |
| sky130_fd_sc_hd__einvp_1 | 12 x 13 | 2 | combinational | rise_transition | 0.39 | +23.49 | 1205.5 | 2581.1 | 27.679 |
| sky130_fd_sc_hd__einvp_1 | 12 x 13 | 2 | combinational | fall_transition | 0.45 | +0.90 | 35.5 | 66.6 | 3.065 |
| sky130_fd_sc_hd__einvp_1 | 12 x 13 | 2 | enable | cell_rise | 0.24 | -7.07 | 580.4 | 2581.1 | 2.326 |
| sky130_fd_sc_hd__einvp_1 | 12 x 13 | 2 | enable | cell_fall | 0.39 | -14.24 | 735.8 | 2581.1 | 12.256 |
| sky130_fd_sc_hd__einvp_1 | 12 x 13 | 2 | enable | rise_transition | 0.09 | +0.63 | 131.9 | 2581.1 | 2.510 |
| sky130_fd_sc_hd__einvp_1 | 12 x 13 | 2 | enable | fall_transition | 0.37 | +0.73 | 34.0 | 41.0 | 3.065 |
| sky130_fd_sc_hd__einvp_8 | 12 x 13 | 2 | combinational | cell_rise | 0.31 | -29.19 | 1898.2 | 2581.1 | 103.931 |
| sky130_fd_sc_hd__einvp_8 | 12 x 13 | 2 | combinational | cell_fall | 0.59 | -6.90 | 232.9 | 2581.1 | 9.080 |
| sky130_fd_sc_hd__einvp_8 | 12 x 13 | 2 | combinational | rise_transition | 0.45 | +2.07 | 91.2 | 325.2 | 9.369 |
| sky130_fd_sc_hd__einvp_8 | 12 x 13 | 2 | combinational | fall_transition | 0.44 | +1.20 | 54.1 | 115.4 | 37.341 |
| sky130_fd_sc_hd__einvp_8 | 12 x 13 | 2 | enable | cell_rise | 0.26 | -9.31 | 710.9 | 2581.1 | 9.080 |
| sky130_fd_sc_hd__einvp_8 | 12 x 13 | 2 | enable | cell_fall | 0.53 | -19.83 | 752.3 | 2581.1 | 103.931 |
| sky130_fd_sc_hd__einvp_8 | 12 x 13 | 2 | enable | rise_transition | 0.08 | +0.44 | 110.2 | 2581.1 | 13.115 |
| sky130_fd_sc_hd__einvp_8 | 12 x 13 | 2 | enable | fall_transition | 0.32 | +6.58 | 416.3 | 916.2 | 324.687 |
| sky130_fd_sc_hd__einvn_4 | 12 x 13 | 2 | combinational | cell_rise | 0.25 | -20.04 | 1571.6 | 2581.1 | 24.862 |
| sky130_fd_sc_hd__einvn_4 | 12 x 13 | 2 | combinational | cell_fall | 0.58 | -6.90 | 237.3 | 2581.1 | 4.712 |
| sky130_fd_sc_hd__einvn_4 | 12 x 13 | 2 | combinational | rise_transition | 0.45 | +7.31 | 326.5 | 916.2 | 24.862 |
| sky130_fd_sc_hd__einvn_4 | 12 x 13 | 2 | combinational | fall_transition | 0.46 | +11.32 | 492.5 | 916.2 | 192.140 |
| sky130_fd_sc_hd__einvn_4 | 12 x 13 | 2 | enable | cell_rise | 0.19 | -14.98 | 1581.2 | 2581.1 | 24.862 |
| sky130_fd_sc_hd__einvn_4 | 12 x 13 | 2 | enable | cell_fall | 0.16 | -11.37 | 1396.6 | 2581.1 | 24.862 |
| sky130_fd_sc_hd__einvn_4 | 12 x 13 | 2 | enable | rise_transition | 0.30 | +12.08 | 816.7 | 2581.1 | 66.506 |
| sky130_fd_sc_hd__einvn_4 | 12 x 13 | 2 | enable | fall_transition | 0.54 | +1.08 | 25.9 | 325.2 | 4.712 |
