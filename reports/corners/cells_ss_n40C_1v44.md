# Capacitance and delay tables at ss_n40C_1v44, plain netlist

Written by `unfloat-audit report --corner ss_n40C_1v44 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.158 | 1.158 | 1.970 | 1.970 | 1.246 | 1.277 | 1.277 |
| sky130_fd_sc_hd__ebufn_2 | 1.158 | 1.158 | 2.688 | 2.687 | 2.491 | 2.535 | 2.535 |
| sky130_fd_sc_hd__ebufn_8 | 3.608 | 3.608 | 7.922 | 7.921 | 9.965 | 10.142 | 10.142 |
| sky130_fd_sc_hd__einvp_1 | 1.804 | 1.804 | 1.706 | 1.678 | 1.277 | 1.246 | 1.277 |
| sky130_fd_sc_hd__einvp_8 | 14.433 | 14.433 | 7.783 | 7.560 | 10.142 | 9.965 | 10.142 |
| sky130_fd_sc_hd__einvn_4 | 7.217 | 7.216 | 4.906 | 4.906 | 5.071 | 4.982 | 5.071 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 8 x 8 | 2 | combinational | cell_rise | 0.28 | -9.54 | 680.2 | 1202.4 | 2.710 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 8 | 2 | combinational | cell_fall | 0.30 | -14.04 | 934.9 | 1202.4 | 3.033 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 8 | 2 | combinational | rise_transition | 0.03 | +0.33 | 232.2 | 4193.7 | 2.710 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 8 | 2 | combinational | fall_transition | 0.29 | +0.91 | 61.8 | 1202.4 | 3.033 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 8 | 2 | enable | cell_rise | 0.18 | -8.76 | 958.7 | 1202.4 | 2.710 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 8 | 2 | enable | cell_fall | 0.29 | -12.43 | 848.9 | 1202.4 | 2.710 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 8 | 2 | enable | rise_transition | 0.58 | +8.47 | 292.0 | 1202.4 | 3.356 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 8 | 2 | enable | fall_transition | 0.24 | +0.62 | 52.5 | 426.8 | 3.033 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 10 | 2 | combinational | cell_rise | 0.38 | -25.40 | 1324.0 | 3387.4 | 3.048 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 10 | 2 | combinational | cell_fall | 0.32 | -38.22 | 2376.3 | 3387.4 | 15.955 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 10 | 2 | combinational | rise_transition | 0.23 | +1.84 | 163.7 | 3387.4 | 3.048 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 10 | 2 | combinational | fall_transition | 0.33 | +0.90 | 54.2 | 916.2 | 3.048 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 10 | 2 | enable | cell_rise | 0.28 | -35.62 | 2567.5 | 3387.4 | 15.955 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 10 | 2 | enable | cell_fall | 0.31 | -33.21 | 2141.1 | 3387.4 | 15.955 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 10 | 2 | enable | rise_transition | 0.58 | +38.29 | 1328.7 | 3387.4 | 35.888 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 10 | 2 | enable | fall_transition | 0.29 | +0.69 | 48.2 | 916.2 | 3.606 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 11 | 2 | combinational | cell_rise | 0.29 | -5.90 | 401.8 | 426.8 | 9.832 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 11 | 2 | combinational | cell_fall | 0.15 | -14.41 | 1965.8 | 2581.1 | 36.093 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 11 | 2 | combinational | rise_transition | 0.07 | +0.54 | 154.8 | 4193.7 | 10.081 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 11 | 2 | combinational | fall_transition | 0.49 | +1.50 | 60.9 | 1488.6 | 10.081 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 11 | 2 | enable | cell_rise | 0.18 | -16.49 | 1876.8 | 2581.1 | 36.093 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 11 | 2 | enable | cell_fall | 0.15 | -14.30 | 1947.7 | 2581.1 | 36.093 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 11 | 2 | enable | rise_transition | 0.44 | +2.95 | 135.6 | 426.8 | 10.081 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 11 | 2 | enable | fall_transition | 0.23 | +0.78 | 67.5 | 1488.6 | 18.273 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | cell_rise | 0.16 | -15.06 | 1884.2 | 2581.1 | 5.238 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | cell_fall | 0.32 | -25.16 | 1557.0 | 2581.1 | 43.222 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | rise_transition | 0.42 | +16.24 | 778.2 | 2581.1 | 9.695 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | combinational | fall_transition | 0.51 | +1.03 | 35.6 | 53.8 | 2.439 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | cell_rise | 0.16 | -7.53 | 927.9 | 2581.1 | 2.278 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | cell_fall | 0.28 | -16.24 | 1172.0 | 2581.1 | 19.892 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | rise_transition | 0.03 | +0.38 | 229.2 | 4193.7 | 2.761 |
| sky130_fd_sc_hd__einvp_1 | 11 x 13 | 2 | enable | fall_transition | 0.37 | +0.74 | 35.9 | 53.8 | 2.439 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | cell_rise | 0.20 | +1.51 | 152.1 | 53.8 | 8.587 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | cell_fall | 0.43 | -27.23 | 1262.6 | 2581.1 | 194.968 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | rise_transition | 0.52 | +19.42 | 748.7 | 2581.1 | 70.097 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | combinational | fall_transition | 0.51 | +1.02 | 25.3 | 53.8 | 11.869 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | cell_rise | 0.19 | -9.71 | 1040.1 | 2581.1 | 8.587 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | cell_fall | 0.37 | -22.82 | 1248.0 | 2581.1 | 194.968 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | rise_transition | 0.06 | +0.41 | 126.1 | 2581.1 | 8.587 |
| sky130_fd_sc_hd__einvp_8 | 11 x 13 | 2 | enable | fall_transition | 0.41 | +0.81 | 29.3 | 53.8 | 14.914 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | combinational | cell_rise | 0.19 | -18.25 | 1873.5 | 2581.1 | 19.735 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | combinational | cell_fall | 0.40 | -27.75 | 1386.4 | 2581.1 | 126.338 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | combinational | rise_transition | 0.46 | +21.61 | 929.7 | 2581.1 | 47.863 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | combinational | fall_transition | 0.48 | +0.96 | 22.7 | 41.0 | 5.414 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | enable | cell_rise | 0.13 | -12.39 | 1903.9 | 2581.1 | 19.735 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | enable | cell_fall | 0.13 | -11.63 | 1758.2 | 2581.1 | 19.735 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | enable | rise_transition | 0.29 | +13.21 | 907.5 | 2581.1 | 47.863 |
| sky130_fd_sc_hd__einvn_4 | 13 x 14 | 3 | enable | fall_transition | 0.52 | +1.13 | 43.2 | 916.2 | 7.287 |
