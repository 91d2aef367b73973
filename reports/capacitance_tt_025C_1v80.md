# Capacitance against its admittance at tt_025C_1v80, plain netlist

Written by `unfloat-audit capacitance --corner tt_025C_1v80 --variant plain`.

Each charge-over-swing capacitance is compared with the AC admittance of the same pin and state, averaged over
144 biases across the swing, at 1000 Hz on the inputs and 50000 Hz on Z.
The bounds per pin class are data input 0.05 fF, enable input 0.30 fF, three-state output 0.15 fF. Each lies under the smallest value of its class, so a
doubled value of the smallest cell fails.

| Cell | Pin | Class | State | Charge (fF) | Admittance (fF) | Error (fF) | Bound (fF) | Passed |
|---|---|---|---|---:|---:|---:|---:|---|
| sky130_fd_sc_hd__ebufn_1 | A | data input | rise | 1.3311 | 1.3315 | -0.0003 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_1 | A | data input | fall | 1.3313 | 1.3315 | -0.0001 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_1 | TE_B | enable input | rise | 2.3138 | 2.3339 | -0.0200 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_1 | TE_B | enable input | fall | 2.3141 | 2.3339 | -0.0198 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_1 | Z | three-state output | A low | 1.3412 | 1.3395 | +0.0017 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_1 | Z | three-state output | A high | 1.5952 | 1.5904 | +0.0048 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_2 | A | data input | rise | 1.3314 | 1.3315 | -0.0001 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_2 | A | data input | fall | 1.3312 | 1.3315 | -0.0003 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_2 | TE_B | enable input | rise | 3.1833 | 3.2202 | -0.0369 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_2 | TE_B | enable input | fall | 3.1835 | 3.2202 | -0.0367 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_2 | Z | three-state output | A low | 2.6824 | 2.6790 | +0.0034 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_2 | Z | three-state output | A high | 3.1671 | 3.1582 | +0.0090 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_8 | A | data input | rise | 4.1131 | 4.1124 | +0.0007 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_8 | A | data input | fall | 4.1124 | 4.1124 | -0.0000 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_8 | TE_B | enable input | rise | 9.4650 | 9.6113 | -0.1463 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_8 | TE_B | enable input | fall | 9.4660 | 9.6113 | -0.1453 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_8 | Z | three-state output | A low | 10.7301 | 10.7159 | +0.0141 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_8 | Z | three-state output | A high | 12.6694 | 12.6326 | +0.0368 | 0.1500 | yes |
| sky130_fd_sc_hd__einvp_1 | A | data input | rise | 2.0572 | 2.0563 | +0.0009 | 0.0500 | yes |
| sky130_fd_sc_hd__einvp_1 | A | data input | fall | 2.0564 | 2.0563 | +0.0001 | 0.0500 | yes |
| sky130_fd_sc_hd__einvp_1 | TE | enable input | rise | 1.9098 | 1.9082 | +0.0016 | 0.3000 | yes |
| sky130_fd_sc_hd__einvp_1 | TE | enable input | fall | 1.8828 | 1.9082 | -0.0254 | 0.3000 | yes |
| sky130_fd_sc_hd__einvp_1 | Z | three-state output | A low | 1.5952 | 1.5904 | +0.0048 | 0.1500 | yes |
| sky130_fd_sc_hd__einvp_1 | Z | three-state output | A high | 1.3413 | 1.3395 | +0.0018 | 0.1500 | yes |
| sky130_fd_sc_hd__einvp_8 | A | data input | rise | 16.4573 | 16.4510 | +0.0064 | 0.0500 | yes |
| sky130_fd_sc_hd__einvp_8 | A | data input | fall | 16.4508 | 16.4510 | -0.0001 | 0.0500 | yes |
| sky130_fd_sc_hd__einvp_8 | TE | enable input | rise | 8.6153 | 8.6035 | +0.0118 | 0.3000 | yes |
| sky130_fd_sc_hd__einvp_8 | TE | enable input | fall | 8.3979 | 8.6035 | -0.2056 | 0.3000 | yes |
| sky130_fd_sc_hd__einvp_8 | Z | three-state output | A low | 12.6697 | 12.6326 | +0.0371 | 0.1500 | yes |
| sky130_fd_sc_hd__einvp_8 | Z | three-state output | A high | 10.7302 | 10.7159 | +0.0143 | 0.1500 | yes |
| sky130_fd_sc_hd__einvn_4 | A | data input | rise | 8.2282 | 8.2255 | +0.0027 | 0.0500 | yes |
| sky130_fd_sc_hd__einvn_4 | A | data input | fall | 8.2254 | 8.2255 | -0.0000 | 0.0500 | yes |
| sky130_fd_sc_hd__einvn_4 | TE_B | enable input | rise | 5.8137 | 5.8533 | -0.0396 | 0.3000 | yes |
| sky130_fd_sc_hd__einvn_4 | TE_B | enable input | fall | 5.8137 | 5.8533 | -0.0396 | 0.3000 | yes |
| sky130_fd_sc_hd__einvn_4 | Z | three-state output | A low | 6.3348 | 6.3163 | +0.0185 | 0.1500 | yes |
| sky130_fd_sc_hd__einvn_4 | Z | three-state output | A high | 5.3649 | 5.3580 | +0.0069 | 0.1500 | yes |
