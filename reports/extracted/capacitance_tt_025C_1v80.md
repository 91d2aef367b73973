# Capacitance against its admittance at tt_025C_1v80, extracted netlist

Written by `unfloat-audit capacitance --corner tt_025C_1v80 --variant extracted`.

Each charge-over-swing capacitance is compared with the AC admittance of the same pin and state, averaged over
144 biases across the swing, at 1000 Hz on the inputs and 50000 Hz on Z.
The bounds per pin class are data input 0.05 fF, enable input 0.30 fF, three-state output 0.15 fF. Each lies under the smallest value of its class, so a
doubled value of the smallest cell fails.

| Cell | Pin | Class | State | Charge (fF) | Admittance (fF) | Error (fF) | Bound (fF) | Passed |
|---|---|---|---|---:|---:|---:|---:|---|
| sky130_fd_sc_hd__ebufn_1 | A | data input | rise | 1.9596 | 1.9604 | -0.0008 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_1 | A | data input | fall | 1.9598 | 1.9604 | -0.0007 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_1 | TE_B | enable input | rise | 3.1628 | 3.1702 | -0.0075 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_1 | TE_B | enable input | fall | 3.1630 | 3.1702 | -0.0073 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_1 | Z | three-state output | A low | 2.8572 | 2.8536 | +0.0036 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_1 | Z | three-state output | A high | 3.4608 | 3.4492 | +0.0115 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_2 | A | data input | rise | 2.0048 | 2.0053 | -0.0006 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_2 | A | data input | fall | 2.0045 | 2.0053 | -0.0008 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_2 | TE_B | enable input | rise | 4.1761 | 4.1853 | -0.0092 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_2 | TE_B | enable input | fall | 4.1766 | 4.1853 | -0.0087 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_2 | Z | three-state output | A low | 4.6347 | 4.6281 | +0.0066 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_2 | Z | three-state output | A high | 5.2241 | 5.2220 | +0.0021 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_8 | A | data input | rise | 4.8212 | 4.8211 | +0.0001 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_8 | A | data input | fall | 4.8216 | 4.8211 | +0.0005 | 0.0500 | yes |
| sky130_fd_sc_hd__ebufn_8 | TE_B | enable input | rise | 11.6420 | 11.7046 | -0.0626 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_8 | TE_B | enable input | fall | 11.6434 | 11.7046 | -0.0612 | 0.3000 | yes |
| sky130_fd_sc_hd__ebufn_8 | Z | three-state output | A low | 17.0422 | 17.0224 | +0.0198 | 0.1500 | yes |
| sky130_fd_sc_hd__ebufn_8 | Z | three-state output | A high | 18.6020 | 18.6083 | -0.0063 | 0.1500 | yes |
| sky130_fd_sc_hd__einvp_1 | A | data input | rise | 2.6494 | 2.6491 | +0.0003 | 0.0500 | yes |
| sky130_fd_sc_hd__einvp_1 | A | data input | fall | 2.6494 | 2.6491 | +0.0003 | 0.0500 | yes |
| sky130_fd_sc_hd__einvp_1 | TE | enable input | rise | 2.7794 | 2.7780 | +0.0014 | 0.3000 | yes |
| sky130_fd_sc_hd__einvp_1 | TE | enable input | fall | 2.7669 | 2.7780 | -0.0111 | 0.3000 | yes |
| sky130_fd_sc_hd__einvp_1 | Z | three-state output | A low | 2.8569 | 2.8480 | +0.0089 | 0.1500 | yes |
| sky130_fd_sc_hd__einvp_1 | Z | three-state output | A high | 2.8192 | 2.8119 | +0.0073 | 0.1500 | yes |
| sky130_fd_sc_hd__einvp_8 | A | data input | rise | 18.9240 | 18.9265 | -0.0025 | 0.0500 | yes |
| sky130_fd_sc_hd__einvp_8 | A | data input | fall | 18.9277 | 18.9265 | +0.0012 | 0.0500 | yes |
| sky130_fd_sc_hd__einvp_8 | TE | enable input | rise | 10.3663 | 10.3493 | +0.0170 | 0.3000 | yes |
| sky130_fd_sc_hd__einvp_8 | TE | enable input | fall | 10.2651 | 10.3493 | -0.0842 | 0.3000 | yes |
| sky130_fd_sc_hd__einvp_8 | Z | three-state output | A low | 18.0915 | 18.0594 | +0.0321 | 0.1500 | yes |
| sky130_fd_sc_hd__einvp_8 | Z | three-state output | A high | 16.0631 | 16.0464 | +0.0166 | 0.1500 | yes |
| sky130_fd_sc_hd__einvn_4 | A | data input | rise | 9.3687 | 9.3702 | -0.0015 | 0.0500 | yes |
| sky130_fd_sc_hd__einvn_4 | A | data input | fall | 9.3709 | 9.3702 | +0.0007 | 0.0500 | yes |
| sky130_fd_sc_hd__einvn_4 | TE_B | enable input | rise | 6.9503 | 6.9818 | -0.0315 | 0.3000 | yes |
| sky130_fd_sc_hd__einvn_4 | TE_B | enable input | fall | 6.9510 | 6.9818 | -0.0308 | 0.3000 | yes |
| sky130_fd_sc_hd__einvn_4 | Z | three-state output | A low | 9.1676 | 9.1422 | +0.0253 | 0.1500 | yes |
| sky130_fd_sc_hd__einvn_4 | Z | three-state output | A high | 8.1415 | 8.1259 | +0.0156 | 0.1500 | yes |
