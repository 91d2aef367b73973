# Capacitance and delay tables at ss_100C_1v40, plain netlist

Written by `unfloat-audit report --corner ss_100C_1v40 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.241 | 1.241 | 2.162 | 2.161 | 1.352 | 1.598 | 1.598 |
| sky130_fd_sc_hd__ebufn_2 | 1.241 | 1.240 | 2.974 | 2.974 | 2.703 | 3.170 | 3.170 |
| sky130_fd_sc_hd__ebufn_8 | 3.866 | 3.865 | 8.867 | 8.865 | 10.812 | 12.680 | 12.680 |
| sky130_fd_sc_hd__einvp_1 | 1.933 | 1.933 | 1.774 | 1.743 | 1.598 | 1.352 | 1.598 |
| sky130_fd_sc_hd__einvp_8 | 15.464 | 15.461 | 8.078 | 7.823 | 12.680 | 10.812 | 12.680 |
| sky130_fd_sc_hd__einvn_4 | 7.732 | 7.731 | 5.457 | 5.456 | 6.340 | 5.406 | 6.340 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 10 x 12 | 2 | combinational | cell_rise | 0.41 | -20.98 | 1027.4 | 4871.7 | 2.738 |
| sky130_fd_sc_hd__ebufn_1 | 10 x 12 | 2 | combinational | cell_fall | 0.35 | -26.85 | 1513.2 | 4871.7 | 4.236 |
| sky130_fd_sc_hd__ebufn_1 | 10 x 12 | 2 | combinational | rise_transition | 0.26 | +3.20 | 244.6 | 4871.7 | 4.236 |
| sky130_fd_sc_hd__ebufn_1 | 10 x 12 | 2 | combinational | fall_transition | 0.24 | +3.83 | 321.8 | 4871.7 | 17.567 |
| sky130_fd_sc_hd__ebufn_1 | 10 x 12 | 2 | enable | cell_rise | 0.40 | -40.67 | 2032.6 | 4871.7 | 7.772 |
| sky130_fd_sc_hd__ebufn_1 | 10 x 12 | 2 | enable | cell_fall | 0.35 | -21.16 | 1208.1 | 4871.7 | 4.236 |
| sky130_fd_sc_hd__ebufn_1 | 10 x 12 | 2 | enable | rise_transition | 0.36 | +39.14 | 2160.1 | 4871.7 | 44.697 |
| sky130_fd_sc_hd__ebufn_1 | 10 x 12 | 2 | enable | fall_transition | 0.18 | +0.64 | 70.3 | 208.1 | 3.402 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | combinational | cell_rise | 0.40 | -24.66 | 1245.9 | 4871.7 | 3.270 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | combinational | cell_fall | 0.35 | -32.71 | 1873.2 | 4871.7 | 9.380 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | combinational | rise_transition | 0.32 | +4.43 | 279.2 | 4871.7 | 9.380 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | combinational | fall_transition | 0.56 | +1.53 | 55.1 | 487.2 | 3.270 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | enable | cell_rise | 0.45 | -40.24 | 1771.6 | 4871.7 | 9.380 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | enable | cell_fall | 0.36 | -26.46 | 1460.6 | 4871.7 | 9.380 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | enable | rise_transition | 0.53 | +2.77 | 103.7 | 208.1 | 3.018 |
| sky130_fd_sc_hd__ebufn_2 | 10 x 12 | 2 | enable | fall_transition | 0.19 | -1.04 | 111.4 | 4871.7 | 3.270 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 13 | 2 | combinational | cell_rise | 0.44 | -25.02 | 1133.6 | 4871.7 | 9.709 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 13 | 2 | combinational | cell_fall | 0.34 | -35.41 | 2108.1 | 4871.7 | 49.959 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 13 | 2 | combinational | rise_transition | 0.34 | +5.67 | 338.3 | 4871.7 | 49.959 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 13 | 2 | combinational | fall_transition | 0.34 | +0.91 | 53.0 | 487.2 | 9.709 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 13 | 2 | enable | cell_rise | 0.52 | -50.26 | 1926.9 | 4871.7 | 49.959 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 13 | 2 | enable | cell_fall | 0.34 | -34.17 | 2017.9 | 4871.7 | 49.959 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 13 | 2 | enable | rise_transition | 0.44 | +69.30 | 3170.7 | 4871.7 | 554.581 |
| sky130_fd_sc_hd__ebufn_8 | 11 x 13 | 2 | enable | fall_transition | 0.41 | +1.07 | 51.8 | 487.2 | 9.709 |
| sky130_fd_sc_hd__einvp_1 | 12 x 18 | 3 | combinational | cell_rise | 0.32 | -15.22 | 950.3 | 1540.6 | 6.602 |
| sky130_fd_sc_hd__einvp_1 | 12 x 18 | 3 | combinational | cell_fall | 0.44 | -7.92 | 356.6 | 1540.6 | 2.522 |
| sky130_fd_sc_hd__einvp_1 | 12 x 18 | 3 | combinational | rise_transition | 0.44 | +4.35 | 199.9 | 487.2 | 3.186 |
| sky130_fd_sc_hd__einvp_1 | 12 x 18 | 3 | combinational | fall_transition | 0.53 | +1.76 | 66.6 | 154.1 | 3.076 |
| sky130_fd_sc_hd__einvp_1 | 12 x 18 | 3 | enable | cell_rise | 0.30 | -7.85 | 516.6 | 1540.6 | 2.411 |
| sky130_fd_sc_hd__einvp_1 | 12 x 18 | 3 | enable | cell_fall | 0.44 | -8.39 | 382.8 | 1540.6 | 2.411 |
| sky130_fd_sc_hd__einvp_1 | 12 x 18 | 3 | enable | rise_transition | 0.08 | +0.57 | 138.3 | 1540.6 | 2.411 |
| sky130_fd_sc_hd__einvp_1 | 12 x 18 | 3 | enable | fall_transition | 0.36 | +0.97 | 53.3 | 65.8 | 2.744 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | combinational | cell_rise | 0.30 | -5.24 | 344.4 | 487.2 | 18.423 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | combinational | cell_fall | 0.40 | -5.47 | 272.9 | 487.2 | 43.797 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | combinational | rise_transition | 0.52 | +2.28 | 88.3 | 154.1 | 10.126 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | combinational | fall_transition | 0.52 | +1.86 | 71.6 | 154.1 | 27.885 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | enable | cell_rise | 0.23 | -4.45 | 393.1 | 487.2 | 9.615 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | enable | cell_fall | 0.35 | -3.06 | 175.0 | 487.2 | 9.956 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | enable | rise_transition | 0.07 | +2.67 | 817.3 | 9145.3 | 138.344 |
| sky130_fd_sc_hd__einvp_8 | 15 x 22 | 3 | enable | fall_transition | 0.36 | +0.72 | 30.0 | 48.7 | 9.785 |
| sky130_fd_sc_hd__einvn_4 | 14 x 22 | 3 | combinational | cell_rise | 0.29 | -4.61 | 315.0 | 487.2 | 6.654 |
| sky130_fd_sc_hd__einvn_4 | 14 x 22 | 3 | combinational | cell_fall | 0.40 | -6.06 | 304.3 | 8290.6 | 4.958 |
| sky130_fd_sc_hd__einvn_4 | 14 x 22 | 3 | combinational | rise_transition | 0.51 | +2.23 | 88.3 | 154.1 | 4.958 |
| sky130_fd_sc_hd__einvn_4 | 14 x 22 | 3 | combinational | fall_transition | 0.49 | +0.99 | 33.1 | 48.7 | 6.001 |
| sky130_fd_sc_hd__einvn_4 | 14 x 22 | 3 | enable | cell_rise | 0.21 | -3.38 | 320.3 | 487.2 | 4.958 |
| sky130_fd_sc_hd__einvn_4 | 14 x 22 | 3 | enable | cell_fall | 0.25 | -4.83 | 386.4 | 487.2 | 5.405 |
| sky130_fd_sc_hd__einvn_4 | 14 x 22 | 3 | enable | rise_transition | 0.33 | +2.96 | 181.5 | 487.2 | 11.892 |
| sky130_fd_sc_hd__einvn_4 | 14 x 22 | 3 | enable | fall_transition | 0.39 | +0.78 | 39.2 | 262.2 | 5.107 |
