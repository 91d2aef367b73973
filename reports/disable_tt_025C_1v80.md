# Disable arcs at tt_025C_1v80, plain netlist

Written by `unfloat-audit report --corner tt_025C_1v80 --variant plain` from the cached ngspice runs.

Each table point is fitted over three pull resistances at its own load. The output's own tail, from the measured
off-state C(v) of Z, is subtracted at every point before the fit. A point is a value when the constants of successive
resistance pairs agree within 1 ps or 2 %, whichever is larger, and V0 is within 2 % of the rail. One row covers the
seven loads of one slew. The intercept column is the straight line through the raw crossings at the two smallest
resistances, at the two smallest loads, without the C(v) subtraction. Times are in ps, resistances in kOhm and
capacitances in fF.

## sky130_fd_sc_hd__ebufn_1 three_state_disable cell_rise (0 to Z)

10 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst spread | extra C | two-load intercept |
|---|---|---|---|---|---|---|
| 10.0 | 288 to 1152 | 0.97 | 7.0 to 12.4 | 4.8 | 0.165 to 0.203 | 7.3 |
| 23.1 | 288 to 1152 | 0.97 | 10.9 to 16.7 | 4.7 | 0.176 to 0.219 | 11.2 |
| 53.1 | 288 to 1152 | 0.97 | 16.1 to 22.8 | 4.4 | 0.173 to 0.235 | 16.3 |
| 122.5 | 288 to 1152 | 0.97 | 20.4 to 28.8 | 6.8 | 0.164 to 0.246 | 21.8 |
| 282.3 | 288 to 1728 | 0.97 | 17.6 to 30.2 | 11.7 | 0.156 to 0.253 | 22.1 |
| 650.7 | 288 to 3984 | 0.97 | -8.0 to 17.4 | 15.4 | 0.151 to 0.253 | -0.3 |
| 1500.0 | 288 to 9200 | 0.97 | -72.3 to -34.9 | 15.4 | 0.138 to 0.248 | -66.3 |

## sky130_fd_sc_hd__ebufn_1 three_state_disable cell_fall (1 to Z)

6 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst spread | extra C | two-load intercept |
|---|---|---|---|---|---|---|
| 10.0 | 902 to 3608 | 0.92 | -53.8 to -17.7 | 30.9 | 0.174 to 0.226 | -48.5 |
| 23.1 | 902 to 3608 | 0.92 | -56.2 to -21.8 | 30.8 | 0.152 to 0.213 | -51.0 |
| 53.1 | 902 to 3608 | 0.92 | -60.9 to -29.3 | 30.1 | 0.133 to 0.216 | -56.2 |
| 122.5 | 902 to 3608 | 0.92 | -71.4 to -46.3 | 28.8 | 0.101 to 0.219 | -67.6 |
| 282.3 | 902 to 3608 | 0.92 | -93.1 to -85.3 | 26.8 | 0.062 to 0.216 | -85.7 |
| 650.7 | 902 to 3984 | 0.92 | -168.7 to -114.8 | 12.6 | 0.037 to 0.203 | -122.3 |
| 1500.0 | 902 to 9200 | 0.92 | -330.6 to -168.0 | 27.1 | 0.040 to 0.184 | -166.6 |

## sky130_fd_sc_hd__einvp_1 three_state_disable cell_rise (0 to Z)

13 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst spread | extra C | two-load intercept |
|---|---|---|---|---|---|---|
| 10.0 | 288 to 1152 | 0.97 | -9.6 to -2.5 | 5.3 | 0.177 to 0.224 | -9.0 |
| 23.1 | 288 to 1152 | 0.97 | -10.3 to -4.5 | 5.0 | 0.142 to 0.216 | -9.9 |
| 53.1 | 288 to 1152 | 0.97 | -11.4 to -9.0 | 4.4 | 0.102 to 0.209 | -10.6 |
| 122.5 | 288 to 1152 | 0.97 | -18.5 to -8.9 | 2.2 | 0.078 to 0.203 | -10.4 |
| 282.3 | 288 to 1872 | 0.97 | -36.5 to -0.6 | 1.9 | 0.073 to 0.193 | -2.8 |
| 650.7 | 288 to 4320 | 0.97 | -62.0 to 35.5 | 7.6 | 0.075 to 0.172 | 34.1 |
| 1500.0 | 288 to 9960 | 0.97 | -74.2 to 172.9 | 21.4 | 0.072 to 0.156 | 164.2 |

## sky130_fd_sc_hd__einvp_1 three_state_disable cell_fall (1 to Z)

3 of 49 points converge; the arc is left out.

| slew | R | worst V0 off rail % | t_release | worst spread | extra C | two-load intercept |
|---|---|---|---|---|---|---|
| 10.0 | 902 to 3608 | 0.92 | -18.6 to 15.8 | 30.7 | 0.146 to 0.214 | -13.3 |
| 23.1 | 902 to 3608 | 0.92 | -14.5 to 21.7 | 29.5 | 0.167 to 0.235 | -9.8 |
| 53.1 | 902 to 3608 | 0.92 | -6.4 to 35.0 | 30.6 | 0.177 to 0.249 | -0.9 |
| 122.5 | 902 to 3608 | 0.92 | 16.0 to 61.4 | 34.3 | 0.165 to 0.255 | 23.1 |
| 282.3 | 902 to 3608 | 0.92 | 60.8 to 104.6 | 36.6 | 0.143 to 0.258 | 69.0 |
| 650.7 | 902 to 4320 | 0.92 | 130.5 to 176.1 | 43.2 | 0.122 to 0.259 | 145.0 |
| 1500.0 | 902 to 9960 | 0.92 | 183.2 to 301.9 | 91.3 | 0.127 to 0.260 | 226.5 |
