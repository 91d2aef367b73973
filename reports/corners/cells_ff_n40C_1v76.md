# Capacitance and delay tables at ff_n40C_1v76, plain netlist

Written by `unfloat-audit report --corner ff_n40C_1v76 --variant plain` from the cached ngspice runs of `make CORNERS=all PROBES=full JOBS=8`.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.333 | 1.332 | 2.288 | 2.288 | 1.283 | 1.489 | 1.489 |
| sky130_fd_sc_hd__ebufn_2 | 1.332 | 1.333 | 3.133 | 3.133 | 2.565 | 2.957 | 2.957 |
| sky130_fd_sc_hd__ebufn_8 | 4.083 | 4.083 | 9.244 | 9.244 | 10.261 | 11.829 | 11.829 |
| sky130_fd_sc_hd__einvp_1 | 2.042 | 2.042 | 1.930 | 1.902 | 1.489 | 1.283 | 1.489 |
| sky130_fd_sc_hd__einvp_8 | 16.336 | 16.335 | 8.658 | 8.434 | 11.830 | 10.261 | 11.830 |
| sky130_fd_sc_hd__einvn_4 | 8.168 | 8.167 | 5.678 | 5.680 | 5.915 | 5.130 | 5.915 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 8 x 7 | 2 | combinational | cell_rise | 0.36 | -2.23 | 124.7 | 466.5 | 2.716 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 7 | 2 | combinational | cell_fall | 0.35 | -3.95 | 223.5 | 466.5 | 3.057 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 7 | 2 | combinational | rise_transition | 0.09 | +0.36 | 80.0 | 466.5 | 3.057 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 7 | 2 | combinational | fall_transition | 0.37 | -0.75 | 26.7 | 202.4 | 2.716 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 7 | 2 | enable | cell_rise | 0.33 | -4.48 | 268.2 | 466.5 | 4.208 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 7 | 2 | enable | cell_fall | 0.31 | -2.77 | 177.5 | 466.5 | 2.716 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 7 | 2 | enable | rise_transition | 0.37 | +5.69 | 304.6 | 466.5 | 13.376 |
| sky130_fd_sc_hd__ebufn_1 | 8 x 7 | 2 | enable | fall_transition | 0.24 | -0.49 | 38.3 | 863.1 | 3.399 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 9 | 2 | combinational | cell_rise | 0.42 | -3.10 | 147.2 | 466.5 | 3.287 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 9 | 2 | combinational | cell_fall | 0.38 | -5.41 | 285.3 | 466.5 | 8.659 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 9 | 2 | combinational | rise_transition | 0.18 | +0.55 | 61.3 | 466.5 | 3.874 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 9 | 2 | combinational | fall_transition | 0.51 | +1.02 | 29.8 | 202.4 | 5.577 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 9 | 2 | enable | cell_rise | 0.40 | -5.45 | 275.0 | 466.5 | 8.659 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 9 | 2 | enable | cell_fall | 0.36 | -3.98 | 222.1 | 466.5 | 8.659 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 9 | 2 | enable | rise_transition | 0.38 | +4.37 | 230.3 | 466.5 | 17.856 |
| sky130_fd_sc_hd__ebufn_2 | 8 x 9 | 2 | enable | fall_transition | 0.37 | -0.75 | 22.6 | 202.4 | 3.287 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 13 | 3 | combinational | cell_rise | 0.45 | -3.62 | 160.6 | 466.5 | 10.193 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 13 | 3 | combinational | cell_fall | 0.35 | -5.63 | 317.8 | 466.5 | 31.892 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 13 | 3 | combinational | rise_transition | 0.18 | +0.44 | 48.8 | 242.4 | 11.233 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 13 | 3 | combinational | fall_transition | 0.40 | +4.38 | 219.6 | 1500.0 | 292.281 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 13 | 3 | enable | cell_rise | 0.37 | -3.60 | 196.9 | 466.5 | 10.193 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 13 | 3 | enable | cell_fall | 0.36 | -4.98 | 276.7 | 466.5 | 10.193 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 13 | 3 | enable | rise_transition | 0.40 | +16.87 | 834.2 | 1287.7 | 292.281 |
| sky130_fd_sc_hd__ebufn_8 | 9 x 13 | 3 | enable | fall_transition | 0.27 | -0.63 | 47.7 | 863.1 | 16.901 |
| sky130_fd_sc_hd__einvp_1 | 11 x 14 | 3 | combinational | cell_rise | 0.18 | -2.37 | 256.7 | 374.4 | 5.620 |
| sky130_fd_sc_hd__einvp_1 | 11 x 14 | 3 | combinational | cell_fall | 0.51 | -1.19 | 46.7 | 87.8 | 3.438 |
| sky130_fd_sc_hd__einvp_1 | 11 x 14 | 3 | combinational | rise_transition | 0.44 | +1.47 | 67.6 | 87.8 | 2.432 |
| sky130_fd_sc_hd__einvp_1 | 11 x 14 | 3 | combinational | fall_transition | 0.51 | +1.40 | 55.1 | 87.8 | 8.510 |
| sky130_fd_sc_hd__einvp_1 | 11 x 14 | 3 | enable | cell_rise | 0.24 | -0.96 | 81.3 | 38.1 | 2.346 |
| sky130_fd_sc_hd__einvp_1 | 11 x 14 | 3 | enable | cell_fall | 0.54 | -1.08 | 40.1 | 1287.7 | 2.603 |
| sky130_fd_sc_hd__einvp_1 | 11 x 14 | 3 | enable | rise_transition | 0.10 | +0.33 | 67.8 | 969.2 | 2.346 |
| sky130_fd_sc_hd__einvp_1 | 11 x 14 | 3 | enable | fall_transition | 0.47 | +0.94 | 18.7 | 38.1 | 2.346 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | combinational | cell_rise | 0.24 | -13.30 | 1109.2 | 1500.0 | 232.902 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | combinational | cell_fall | 0.45 | -5.68 | 252.3 | 374.4 | 232.902 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | combinational | rise_transition | 0.36 | -1.17 | 64.3 | 162.4 | 10.529 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | combinational | fall_transition | 0.42 | +0.84 | 36.6 | 38.1 | 48.143 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | enable | cell_rise | 0.16 | -1.23 | 157.7 | 374.4 | 9.605 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | enable | cell_fall | 0.40 | -8.11 | 402.9 | 1393.8 | 232.902 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | enable | rise_transition | 0.17 | -0.44 | 50.8 | 558.6 | 9.605 |
| sky130_fd_sc_hd__einvp_8 | 13 x 21 | 3 | enable | fall_transition | 0.39 | +0.77 | 36.6 | 38.1 | 48.143 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | cell_rise | 0.21 | -5.87 | 548.5 | 756.9 | 54.270 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | cell_fall | 0.45 | -3.67 | 163.9 | 374.4 | 54.270 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | rise_transition | 0.36 | -1.19 | 65.5 | 162.4 | 5.479 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | combinational | fall_transition | 0.43 | +0.86 | 37.0 | 38.1 | 24.613 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | cell_rise | 0.16 | -6.15 | 766.5 | 1393.8 | 54.270 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | cell_fall | 0.15 | -1.48 | 197.8 | 374.4 | 5.479 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | rise_transition | 0.24 | +0.56 | 46.5 | 70.5 | 5.479 |
| sky130_fd_sc_hd__einvn_4 | 13 x 17 | 3 | enable | fall_transition | 0.33 | +0.66 | 26.8 | 374.4 | 5.946 |
