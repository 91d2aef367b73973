# Capacitance and delay tables at tt_025C_1v80, plain netlist

Written by `unfloat-audit report --corner tt_025C_1v80 --variant plain` from the cached ngspice runs.

Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger
is written.

| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 1.323 | 1.331 | 2.321 | 2.314 | 1.341 | 1.595 | 1.595 |
| sky130_fd_sc_hd__einvp_1 | 2.054 | 2.057 | 1.914 | 1.880 | 1.595 | 1.341 | 1.595 |

Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval
and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is
larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.

| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | cell_rise | 0.53 | -4.15 | 157.6 | 1075.4 | 2.760 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | cell_fall | 0.34 | -3.99 | 233.3 | 466.5 | 3.087 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | rise_transition | 0.12 | +0.54 | 86.7 | 1075.4 | 3.087 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | combinational | fall_transition | 0.30 | -0.78 | 52.4 | 1075.4 | 3.087 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | cell_rise | 0.51 | -11.89 | 463.8 | 1075.4 | 6.676 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | cell_fall | 0.30 | -2.73 | 184.8 | 466.5 | 3.087 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | rise_transition | 0.40 | +11.93 | 602.7 | 1075.4 | 25.829 |
| sky130_fd_sc_hd__ebufn_1 | 7 x 7 | 1 | enable | fall_transition | 0.32 | +0.63 | 28.8 | 38.1 | 2.760 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | cell_rise | 0.22 | -5.73 | 512.0 | 863.1 | 10.165 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | cell_fall | 0.49 | -1.39 | 56.5 | 87.8 | 3.463 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | rise_transition | 0.42 | +1.58 | 75.3 | 87.8 | 2.754 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | combinational | fall_transition | 0.50 | +1.26 | 50.6 | 87.8 | 5.485 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | cell_rise | 0.22 | -1.23 | 113.7 | 863.1 | 2.426 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | cell_fall | 0.56 | -1.95 | 69.0 | 863.1 | 2.426 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | rise_transition | 0.07 | +0.24 | 71.4 | 202.4 | 2.590 |
| sky130_fd_sc_hd__einvp_1 | 10 x 13 | 2 | enable | fall_transition | 0.36 | +0.71 | 39.4 | 87.8 | 3.844 |
