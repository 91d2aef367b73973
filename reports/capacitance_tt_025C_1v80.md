# Capacitance against its admittance at tt_025C_1v80, plain netlist

Written by `unfloat-audit capacitance --corner tt_025C_1v80 --variant plain`.

Each charge-over-swing capacitance is compared with the AC admittance of the same pin and state, averaged over
144 biases across the swing, at 1 MHz on the inputs and 50000 Hz on Z.
The bounds per pin class are data input 0.05 fF, enable input 0.30 fF, three-state output 0.15 fF. Each lies under the smallest value of its class, so a
doubled value of the smallest cell fails.

| Cell | Pin | Class | State | Charge (fF) | Admittance (fF) | Error (fF) | Bound (fF) | Passed |
|---|---|---|---|---:|---:|---:|---:|---|
| sky130_fd_sc_hd__ebufn_1 | A | data input | rise | 1.3235 | 1.3314 | -0.0080 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_1 | A | data input | fall | 1.3314 | 1.3314 | -0.0001 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_1 | TE_B | enable input | rise | 2.3211 | 2.3304 | -0.0093 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_1 | TE_B | enable input | fall | 2.3143 | 2.3304 | -0.0161 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_1 | Z | three-state output | A low | 1.3413 | 1.3395 | +0.0018 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_1 | Z | three-state output | A high | 1.5954 | 1.5904 | +0.0050 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_2 | A | data input | rise | 1.3323 | 1.3314 | +0.0009 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_2 | A | data input | fall | 1.3316 | 1.3314 | +0.0001 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_2 | TE_B | enable input | rise | 3.1698 | 3.2139 | -0.0441 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_2 | TE_B | enable input | fall | 3.1832 | 3.2139 | -0.0307 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_2 | Z | three-state output | A low | 2.6826 | 2.6790 | +0.0036 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_2 | Z | three-state output | A high | 3.1676 | 3.1582 | +0.0094 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_8 | A | data input | rise | 4.1021 | 4.1124 | -0.0103 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_8 | A | data input | fall | 4.1104 | 4.1124 | -0.0020 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_8 | TE_B | enable input | rise | 9.4511 | 9.5859 | -0.1348 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_8 | TE_B | enable input | fall | 9.4653 | 9.5859 | -0.1206 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_8 | Z | three-state output | A low | 10.7308 | 10.7159 | +0.0149 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_8 | Z | three-state output | A high | 12.6713 | 12.6326 | +0.0387 | 0.1500 | yes |
| sky130_fd_sc_hd__einvp_1 | A | data input | rise | 2.0538 | 2.0563 | -0.0025 | 0.0500 | yes |
| sky130_fd_sc_hd__einvp_1 | A | data input | fall | 2.0572 | 2.0563 | +0.0010 | 0.0500 | yes |
| sky130_fd_sc_hd__einvp_1 | TE | enable input | rise | 1.9141 | 1.8987 | +0.0154 | 0.3000 | yes |
| sky130_fd_sc_hd__einvp_1 | TE | enable input | fall | 1.8800 | 1.8987 | -0.0187 | 0.3000 | yes |
| sky130_fd_sc_hd__einvp_1 | Z | three-state output | A low | 1.5954 | 1.5904 | +0.0050 | 0.1500 | yes |
| sky130_fd_sc_hd__einvp_1 | Z | three-state output | A high | 1.3413 | 1.3395 | +0.0018 | 0.1500 | yes |
| sky130_fd_sc_hd__einvp_8 | A | data input | rise | 16.4299 | 16.4510 | -0.0211 | 0.0500 | yes |
| sky130_fd_sc_hd__einvp_8 | A | data input | fall | 16.4587 | 16.4510 | +0.0077 | 0.0500 | yes |
| sky130_fd_sc_hd__einvp_8 | TE | enable input | rise | 8.5941 | 8.5256 | +0.0684 | 0.3000 | yes |
| sky130_fd_sc_hd__einvp_8 | TE | enable input | fall | 8.3932 | 8.5256 | -0.1324 | 0.3000 | yes |
| sky130_fd_sc_hd__einvp_8 | Z | three-state output | A low | 12.6715 | 12.6326 | +0.0388 | 0.1500 | yes |
| sky130_fd_sc_hd__einvp_8 | Z | three-state output | A high | 10.7309 | 10.7159 | +0.0150 | 0.1500 | yes |
| sky130_fd_sc_hd__einvn_4 | A | data input | rise | 8.2141 | 8.2255 | -0.0114 | 0.0500 | yes |
| sky130_fd_sc_hd__einvn_4 | A | data input | fall | 8.2289 | 8.2255 | +0.0035 | 0.0500 | yes |
| sky130_fd_sc_hd__einvn_4 | TE_B | enable input | rise | 5.7973 | 5.8285 | -0.0312 | 0.3000 | yes |
| sky130_fd_sc_hd__einvn_4 | TE_B | enable input | fall | 5.8165 | 5.8285 | -0.0120 | 0.3000 | yes |
| sky130_fd_sc_hd__einvn_4 | Z | three-state output | A low | 6.3357 | 6.3163 | +0.0194 | 0.1500 | yes |
| sky130_fd_sc_hd__einvn_4 | Z | three-state output | A high | 5.3652 | 5.3580 | +0.0073 | 0.1500 | yes |
