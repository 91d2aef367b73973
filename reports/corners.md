# Every point on the plain netlist

Written by `unfloat-audit corners-report --variant plain` from the cached runs of `make CORNERS=all PROBES=full JOBS=8`.

Each point is characterised for the 6 cells with its own models, supply, temperature, thresholds and index
grid, and written as a library of its own. A cell is left out where its capacitance bench disagrees with itself, and an
arc where it misses a bound. The kit median and the verdict are signoff's, the verdict counting its items that name the
point. The off-grid columns give the worst share of the bound (5 % or 2 ps, whichever is larger) over the cells and
tables of each arc class, with the error at that probe. A share above 1 misses. The disable class runs its off-grid
probes only where its tables converge on both edges. Signoff's figures come from `build/signoff/unfloat_sky130_corners-plain/report.json`, `build/signoff/unfloat_sky130_corners-plain-ss/report.json`, `build/signoff/unfloat_sky130_corners-plain-first/report.json`, `build/signoff/unfloat_sky130_cells-plain/report.json`, the first that judged a point.

| point | cells written | arcs written | arcs left out | kit median % | signoff | combinational | enable | disable |
|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 6 of 6 | 12 | 6 | 14.470 | pass, 137 items | 0.60 (+1.2 ps) | 0.59 (-2.9 ps) | not run |
| ff_100C_1v95 | 6 of 6 | 11 | 7 | 13.372 | 3 of 130 items not passed | 0.62 (+1.2 ps) | 1.06 (-2.1 ps) | not run |
| ff_n40C_1v56 | 6 of 6 | 17 | 1 | 13.964 | pass, 137 items | 0.60 (+1.3 ps) | 0.55 (+1.2 ps) | 0.59 (-1.2 ps) |
| ff_n40C_1v65 | 6 of 6 | 16 | 2 | 14.696 | pass, 137 items | 0.59 (+1.5 ps) | 0.53 (-18.9 ps) | 0.59 (-1.4 ps) |
| ff_n40C_1v76 | 6 of 6 | 17 | 1 | 13.606 | pass, 137 items | 0.51 (-1.2 ps) | 0.54 (-1.1 ps) | 0.51 (-1.0 ps) |
| ff_n40C_1v95 | 6 of 6 | 18 | 0 | 13.750 | pass, 137 items | 0.56 (+1.2 ps) | 0.50 (-1.7 ps) | 0.57 (-1.1 ps) |
| ss_100C_1v40 | 6 of 6 | 12 | 6 | 16.464 | 4 of 137 items not passed | 0.56 (+1.5 ps) | 0.53 (+2.8 ps) | not run |
| ss_100C_1v60 | 6 of 6 | 12 | 6 | 16.466 | 2 of 137 items not passed | 0.56 (+1.2 ps) | 0.74 (-1.5 ps) | not run |
| ss_n40C_1v28 | 6 of 6 | 12 | 6 | 14.599 | 1 of 137 items not passed | 0.51 (+1.0 ps) | 0.46 (+1.3 ps) | not run |
| ss_n40C_1v35 | 6 of 6 | 12 | 6 | 13.545 | 3 of 137 items not passed | 0.59 (+1.5 ps) | 0.48 (+1.1 ps) | 0.34 (-65.2 ps) |
| ss_n40C_1v40 | 6 of 6 | 12 | 6 | 13.898 | 3 of 137 items not passed | 0.58 (+13.6 ps) | 0.59 (+5.3 ps) | 0.43 (-18.1 ps) |
| ss_n40C_1v44 | 6 of 6 | 12 | 6 | 14.423 | 1 of 137 items not passed | 0.52 (+19.4 ps) | 0.58 (+8.5 ps) | 0.56 (-4.7 ps) |
| ss_n40C_1v60 | 6 of 6 | 12 | 6 | 14.604 | pass, 137 items | 0.59 (-6.9 ps) | 0.57 (+43.0 ps) | 0.58 (-2.6 ps) |
| ss_n40C_1v76 | 6 of 6 | 16 | 2 | 13.872 | pass, 137 items | 0.52 (+1.0 ps) | 0.43 (-1.7 ps) | 0.59 (-2.4 ps) |
| tt_025C_1v80 | 6 of 6 | 17 | 1 | 11.833 | 1 of 137 items not passed | 0.58 (-6.0 ps) | 0.59 (-15.2 ps) | 0.58 (-1.2 ps) |
| tt_100C_1v80 | 6 of 6 | 12 | 6 | 11.533 | 1 of 137 items not passed | 0.57 (+1.1 ps) | 0.54 (-4.6 ps) | not run |

## Enable delay and the start of Z

The enable tables start from an operating point with Z held at the rail it leaves, the slowest start and the case
of a bus that another driver has held. The floating start pulls Z to that rail 1 ns before the edge from an
operating point with Z floating and lets it float again 20 ps before the edge. Each row gives both delays at the
slowest slew and the smallest load of the point, and the spread, the table's value less the floating start's.
It is a finding, and no arc is left out for it.

| point | cell | edge | slew ps | load fF | table ps | floating start ps | spread ps |
|---|---|---|---:|---:|---:|---:|---:|
| ff_100C_1v65 | ebufn_1 | rise | 1500.0 | 2.723 | 143.38 | 137.06 | +6.32 |
| ff_100C_1v65 | ebufn_1 | fall | 1500.0 | 2.723 | 245.54 | 241.18 | +4.37 |
| ff_100C_1v65 | ebufn_2 | rise | 1500.0 | 3.229 | 70.56 | 62.64 | +7.92 |
| ff_100C_1v65 | ebufn_2 | fall | 1500.0 | 3.229 | 280.30 | 273.74 | +6.56 |
| ff_100C_1v65 | ebufn_8 | rise | 1500.0 | 10.045 | 41.56 | 32.65 | +8.91 |
| ff_100C_1v65 | ebufn_8 | fall | 1500.0 | 10.045 | 375.97 | 363.84 | +12.13 |
| ff_100C_1v65 | einvp_1 | rise | 1500.0 | 2.447 | 74.03 | 71.35 | +2.68 |
| ff_100C_1v65 | einvp_1 | fall | 1500.0 | 2.447 | 6.30 | 1.59 | +4.71 |
| ff_100C_1v65 | einvp_8 | rise | 1500.0 | 10.306 | 234.95 | 230.03 | +4.92 |
| ff_100C_1v65 | einvp_8 | fall | 1500.0 | 10.306 | -51.15 | -57.62 | +6.47 |
| ff_100C_1v65 | einvn_4 | rise | 1500.0 | 5.315 | 47.59 | 38.97 | +8.62 |
| ff_100C_1v65 | einvn_4 | fall | 1500.0 | 5.315 | 288.72 | 280.39 | +8.32 |
| ff_100C_1v95 | ebufn_1 | rise | 1500.0 | 2.756 | -36.76 | -41.16 | +4.40 |
| ff_100C_1v95 | ebufn_1 | fall | 1500.0 | 2.756 | 236.85 | 233.90 | +2.94 |
| ff_100C_1v95 | ebufn_2 | rise | 1500.0 | 3.307 | -102.18 | -107.61 | +5.43 |
| ff_100C_1v95 | ebufn_2 | fall | 1500.0 | 3.307 | 257.79 | 253.19 | +4.60 |
| ff_100C_1v95 | ebufn_8 | rise | 1500.0 | 10.153 | -130.31 | -136.45 | +6.14 |
| ff_100C_1v95 | ebufn_8 | fall | 1500.0 | 10.153 | 317.26 | 309.10 | +8.16 |
| ff_100C_1v95 | einvp_1 | rise | 1500.0 | 2.500 | -40.48 | -42.30 | +1.83 |
| ff_100C_1v95 | einvp_1 | fall | 1500.0 | 2.500 | -164.12 | -167.59 | +3.47 |
| ff_100C_1v95 | einvp_8 | rise | 1500.0 | 10.794 | 99.06 | 95.45 | +3.61 |
| ff_100C_1v95 | einvp_8 | fall | 1500.0 | 10.794 | -214.47 | -219.08 | +4.62 |
| ff_100C_1v95 | einvn_4 | rise | 1500.0 | 5.526 | -121.16 | -127.03 | +5.87 |
| ff_100C_1v95 | einvn_4 | fall | 1500.0 | 5.526 | 259.48 | 253.76 | +5.72 |
| ff_n40C_1v56 | ebufn_1 | rise | 1500.0 | 2.681 | 662.11 | 656.45 | +5.66 |
| ff_n40C_1v56 | ebufn_1 | fall | 1500.0 | 2.681 | 483.81 | 478.25 | +5.56 |
| ff_n40C_1v56 | ebufn_2 | rise | 1500.0 | 3.213 | 601.79 | 594.70 | +7.08 |
| ff_n40C_1v56 | ebufn_2 | fall | 1500.0 | 3.213 | 550.55 | 542.71 | +7.84 |
| ff_n40C_1v56 | ebufn_8 | rise | 1500.0 | 10.061 | 577.42 | 569.48 | +7.94 |
| ff_n40C_1v56 | ebufn_8 | fall | 1500.0 | 10.061 | 730.03 | 717.78 | +12.25 |
| ff_n40C_1v56 | einvp_1 | rise | 1500.0 | 2.288 | 206.27 | 202.30 | +3.97 |
| ff_n40C_1v56 | einvp_1 | fall | 1500.0 | 2.288 | 168.33 | 164.83 | +3.50 |
| ff_n40C_1v56 | einvp_8 | rise | 1500.0 | 9.098 | 366.18 | 359.83 | +6.35 |
| ff_n40C_1v56 | einvp_8 | fall | 1500.0 | 9.098 | 115.46 | 110.46 | +5.00 |
| ff_n40C_1v56 | einvn_4 | rise | 1500.0 | 4.779 | 571.78 | 563.77 | +8.01 |
| ff_n40C_1v56 | einvn_4 | fall | 1500.0 | 4.779 | 608.97 | 599.52 | +9.46 |
| ff_n40C_1v65 | ebufn_1 | rise | 1500.0 | 2.698 | 563.81 | 558.67 | +5.13 |
| ff_n40C_1v65 | ebufn_1 | fall | 1500.0 | 2.698 | 405.27 | 400.27 | +5.00 |
| ff_n40C_1v65 | ebufn_2 | rise | 1500.0 | 3.249 | 505.57 | 499.13 | +6.44 |
| ff_n40C_1v65 | ebufn_2 | fall | 1500.0 | 3.249 | 464.53 | 457.35 | +7.17 |
| ff_n40C_1v65 | ebufn_8 | rise | 1500.0 | 10.128 | 481.25 | 474.09 | +7.16 |
| ff_n40C_1v65 | ebufn_8 | fall | 1500.0 | 10.128 | 626.65 | 615.27 | +11.39 |
| ff_n40C_1v65 | einvp_1 | rise | 1500.0 | 2.316 | 130.80 | 127.43 | +3.38 |
| ff_n40C_1v65 | einvp_1 | fall | 1500.0 | 2.316 | 96.17 | 92.92 | +3.26 |
| ff_n40C_1v65 | einvp_8 | rise | 1500.0 | 9.338 | 279.92 | 274.27 | +5.66 |
| ff_n40C_1v65 | einvp_8 | fall | 1500.0 | 9.338 | 45.56 | 41.03 | +4.52 |
| ff_n40C_1v65 | einvn_4 | rise | 1500.0 | 4.889 | 477.27 | 470.03 | +7.24 |
| ff_n40C_1v65 | einvn_4 | fall | 1500.0 | 4.889 | 513.40 | 504.81 | +8.58 |
| ff_n40C_1v76 | ebufn_1 | rise | 1500.0 | 2.716 | 457.63 | 453.08 | +4.56 |
| ff_n40C_1v76 | ebufn_1 | fall | 1500.0 | 2.716 | 341.30 | 337.43 | +3.87 |
| ff_n40C_1v76 | ebufn_2 | rise | 1500.0 | 3.287 | 401.46 | 395.77 | +5.69 |
| ff_n40C_1v76 | ebufn_2 | fall | 1500.0 | 3.287 | 388.18 | 382.15 | +6.03 |
| ff_n40C_1v76 | ebufn_8 | rise | 1500.0 | 10.193 | 377.19 | 370.77 | +6.42 |
| ff_n40C_1v76 | ebufn_8 | fall | 1500.0 | 10.193 | 523.39 | 513.16 | +10.23 |
| ff_n40C_1v76 | einvp_1 | rise | 1500.0 | 2.346 | 59.61 | 56.80 | +2.81 |
| ff_n40C_1v76 | einvp_1 | fall | 1500.0 | 2.346 | 17.98 | 15.03 | +2.95 |
| ff_n40C_1v76 | einvp_8 | rise | 1500.0 | 9.605 | 191.10 | 186.14 | +4.97 |
| ff_n40C_1v76 | einvp_8 | fall | 1500.0 | 9.605 | -30.00 | -34.11 | +4.11 |
| ff_n40C_1v76 | einvn_4 | rise | 1500.0 | 5.011 | 375.02 | 368.59 | +6.43 |
| ff_n40C_1v76 | einvn_4 | fall | 1500.0 | 5.011 | 423.84 | 416.54 | +7.30 |
| ff_n40C_1v95 | ebufn_1 | rise | 1500.0 | 2.742 | 302.81 | 299.01 | +3.79 |
| ff_n40C_1v95 | ebufn_1 | fall | 1500.0 | 2.742 | 293.93 | 291.09 | +2.84 |
| ff_n40C_1v95 | ebufn_2 | rise | 1500.0 | 3.343 | 249.62 | 244.87 | +4.75 |
| ff_n40C_1v95 | ebufn_2 | fall | 1500.0 | 3.343 | 323.02 | 318.79 | +4.23 |
| ff_n40C_1v95 | ebufn_8 | rise | 1500.0 | 10.282 | 225.25 | 219.90 | +5.35 |
| ff_n40C_1v95 | ebufn_8 | fall | 1500.0 | 10.282 | 412.60 | 404.86 | +7.74 |
| ff_n40C_1v95 | einvp_1 | rise | 1500.0 | 2.392 | -26.87 | -29.00 | +2.14 |
| ff_n40C_1v95 | einvp_1 | fall | 1500.0 | 2.392 | -95.99 | -98.42 | +2.43 |
| ff_n40C_1v95 | einvp_8 | rise | 1500.0 | 10.006 | 82.15 | 78.17 | +3.98 |
| ff_n40C_1v95 | einvp_8 | fall | 1500.0 | 10.006 | -139.99 | -143.41 | +3.42 |
| ff_n40C_1v95 | einvn_4 | rise | 1500.0 | 5.189 | 225.53 | 220.24 | +5.29 |
| ff_n40C_1v95 | einvn_4 | fall | 1500.0 | 5.189 | 341.55 | 336.15 | +5.40 |
| ss_100C_1v40 | ebufn_1 | rise | 10000.0 | 2.738 | 2249.18 | 2173.14 | +76.04 |
| ss_100C_1v40 | ebufn_1 | fall | 10000.0 | 2.738 | 1718.06 | 1683.81 | +34.25 |
| ss_100C_1v40 | ebufn_2 | rise | 10000.0 | 3.018 | 1887.54 | 1781.35 | +106.19 |
| ss_100C_1v40 | ebufn_2 | fall | 10000.0 | 3.018 | 2038.48 | 1988.22 | +50.26 |
| ss_100C_1v40 | ebufn_8 | rise | 10000.0 | 9.709 | 1771.54 | 1652.32 | +119.22 |
| ss_100C_1v40 | ebufn_8 | fall | 10000.0 | 9.709 | 2897.33 | 2826.15 | +71.18 |
| ss_100C_1v40 | einvp_1 | rise | 10000.0 | 2.411 | 955.95 | 930.51 | +25.44 |
| ss_100C_1v40 | einvp_1 | fall | 10000.0 | 2.411 | 636.61 | 591.81 | +44.79 |
| ss_100C_1v40 | einvp_8 | rise | 10000.0 | 9.615 | 1504.47 | 1464.38 | +40.09 |
| ss_100C_1v40 | einvp_8 | fall | 10000.0 | 9.615 | 302.77 | 235.88 | +66.89 |
| ss_100C_1v40 | einvn_4 | rise | 10000.0 | 4.958 | 1781.31 | 1662.92 | +118.39 |
| ss_100C_1v40 | einvn_4 | fall | 10000.0 | 4.958 | 2358.22 | 2303.00 | +55.22 |
| ss_100C_1v60 | ebufn_1 | rise | 5000.0 | 2.770 | 910.28 | 878.45 | +31.83 |
| ss_100C_1v60 | ebufn_1 | fall | 5000.0 | 2.770 | 780.24 | 765.76 | +14.48 |
| ss_100C_1v60 | ebufn_2 | rise | 5000.0 | 3.105 | 730.36 | 687.52 | +42.84 |
| ss_100C_1v60 | ebufn_2 | fall | 5000.0 | 3.105 | 913.47 | 891.38 | +22.09 |
| ss_100C_1v60 | ebufn_8 | rise | 5000.0 | 9.957 | 669.56 | 621.52 | +48.04 |
| ss_100C_1v60 | ebufn_8 | fall | 5000.0 | 9.957 | 1311.72 | 1278.16 | +33.56 |
| ss_100C_1v60 | einvp_1 | rise | 5000.0 | 2.454 | 282.66 | 271.07 | +11.59 |
| ss_100C_1v60 | einvp_1 | fall | 5000.0 | 2.454 | 80.66 | 62.27 | +18.40 |
| ss_100C_1v60 | einvp_8 | rise | 5000.0 | 10.016 | 592.46 | 573.54 | +18.92 |
| ss_100C_1v60 | einvp_8 | fall | 5000.0 | 10.016 | -84.01 | -110.58 | +26.58 |
| ss_100C_1v60 | einvn_4 | rise | 5000.0 | 5.138 | 677.11 | 629.64 | +47.47 |
| ss_100C_1v60 | einvn_4 | fall | 5000.0 | 5.138 | 1059.29 | 1034.90 | +24.39 |
| ss_n40C_1v28 | ebufn_1 | rise | 5000.0 | 2.666 | 3849.57 | 3816.82 | +32.75 |
| ss_n40C_1v28 | ebufn_1 | fall | 5000.0 | 2.666 | 3455.92 | 3441.53 | +14.39 |
| ss_n40C_1v28 | ebufn_2 | rise | 5000.0 | 2.934 | 3654.47 | 3613.41 | +41.05 |
| ss_n40C_1v28 | ebufn_2 | fall | 5000.0 | 2.934 | 3649.82 | 3629.39 | +20.43 |
| ss_n40C_1v28 | ebufn_8 | rise | 5000.0 | 9.477 | 3598.96 | 3554.59 | +44.38 |
| ss_n40C_1v28 | ebufn_8 | fall | 5000.0 | 9.477 | 4083.43 | 4054.81 | +28.62 |
| ss_n40C_1v28 | einvp_1 | rise | 5000.0 | 2.231 | 2254.18 | 2226.85 | +27.33 |
| ss_n40C_1v28 | einvp_1 | fall | 5000.0 | 2.231 | 1625.23 | 1609.72 | +15.51 |
| ss_n40C_1v28 | einvp_8 | rise | 5000.0 | 8.214 | 2351.01 | 2318.56 | +32.44 |
| ss_n40C_1v28 | einvp_8 | fall | 5000.0 | 8.214 | 1455.26 | 1431.93 | +23.33 |
| ss_n40C_1v28 | einvn_4 | rise | 5000.0 | 4.325 | 3574.61 | 3529.15 | +45.47 |
| ss_n40C_1v28 | einvn_4 | fall | 5000.0 | 4.325 | 3759.31 | 3736.92 | +22.40 |
| ss_n40C_1v35 | ebufn_1 | rise | 10000.0 | 2.687 | 6179.59 | 6130.31 | +49.28 |
| ss_n40C_1v35 | ebufn_1 | fall | 10000.0 | 2.687 | 5483.64 | 5461.33 | +22.31 |
| ss_n40C_1v35 | ebufn_2 | rise | 10000.0 | 2.986 | 5889.03 | 5822.10 | +66.93 |
| ss_n40C_1v35 | ebufn_2 | fall | 10000.0 | 2.986 | 5808.53 | 5777.64 | +30.89 |
| ss_n40C_1v35 | ebufn_8 | rise | 10000.0 | 9.644 | 5800.73 | 5726.33 | +74.40 |
| ss_n40C_1v35 | ebufn_8 | fall | 10000.0 | 9.644 | 6529.50 | 6487.24 | +42.26 |
| ss_n40C_1v35 | einvp_1 | rise | 10000.0 | 2.252 | 2884.70 | 2857.61 | +27.09 |
| ss_n40C_1v35 | einvp_1 | fall | 10000.0 | 2.252 | 2175.37 | 2148.59 | +26.78 |
| ss_n40C_1v35 | einvp_8 | rise | 10000.0 | 8.472 | 3112.22 | 3076.58 | +35.64 |
| ss_n40C_1v35 | einvp_8 | fall | 10000.0 | 8.472 | 1878.00 | 1837.25 | +40.75 |
| ss_n40C_1v35 | einvn_4 | rise | 10000.0 | 4.408 | 5765.45 | 5687.94 | +77.51 |
| ss_n40C_1v35 | einvn_4 | fall | 10000.0 | 4.408 | 6018.41 | 5983.79 | +34.62 |
| ss_n40C_1v40 | ebufn_1 | rise | 10000.0 | 2.700 | 5684.89 | 5637.90 | +46.99 |
| ss_n40C_1v40 | ebufn_1 | fall | 10000.0 | 2.700 | 4995.14 | 4973.77 | +21.37 |
| ss_n40C_1v40 | ebufn_2 | rise | 10000.0 | 3.022 | 5404.78 | 5340.95 | +63.83 |
| ss_n40C_1v40 | ebufn_2 | fall | 10000.0 | 3.022 | 5311.43 | 5281.92 | +29.51 |
| ss_n40C_1v40 | ebufn_8 | rise | 10000.0 | 9.752 | 5317.69 | 5246.60 | +71.09 |
| ss_n40C_1v40 | ebufn_8 | fall | 10000.0 | 9.752 | 6010.07 | 5969.73 | +40.34 |
| ss_n40C_1v40 | einvp_1 | rise | 10000.0 | 2.267 | 2445.31 | 2421.79 | +23.52 |
| ss_n40C_1v40 | einvp_1 | fall | 10000.0 | 2.267 | 1816.97 | 1792.00 | +24.97 |
| ss_n40C_1v40 | einvp_8 | rise | 10000.0 | 8.580 | 2687.86 | 2655.64 | +32.22 |
| ss_n40C_1v40 | einvp_8 | fall | 10000.0 | 8.580 | 1527.57 | 1489.64 | +37.94 |
| ss_n40C_1v40 | einvn_4 | rise | 10000.0 | 4.470 | 5284.11 | 5210.08 | +74.03 |
| ss_n40C_1v40 | einvn_4 | fall | 10000.0 | 4.470 | 5513.55 | 5480.44 | +33.11 |
| ss_n40C_1v44 | ebufn_1 | rise | 5000.0 | 2.710 | 2971.44 | 2945.60 | +25.85 |
| ss_n40C_1v44 | ebufn_1 | fall | 5000.0 | 2.710 | 2621.45 | 2609.19 | +12.26 |
| ss_n40C_1v44 | ebufn_2 | rise | 5000.0 | 3.048 | 2814.53 | 2780.41 | +34.12 |
| ss_n40C_1v44 | ebufn_2 | fall | 5000.0 | 3.048 | 2800.07 | 2782.74 | +17.33 |
| ss_n40C_1v44 | ebufn_8 | rise | 5000.0 | 9.832 | 2764.74 | 2727.12 | +37.63 |
| ss_n40C_1v44 | ebufn_8 | fall | 5000.0 | 9.832 | 3193.05 | 3168.55 | +24.50 |
| ss_n40C_1v44 | einvp_1 | rise | 5000.0 | 2.278 | 1381.01 | 1365.86 | +15.14 |
| ss_n40C_1v44 | einvp_1 | fall | 5000.0 | 2.278 | 1015.81 | 1003.26 | +12.55 |
| ss_n40C_1v44 | einvp_8 | rise | 5000.0 | 8.587 | 1550.47 | 1530.11 | +20.35 |
| ss_n40C_1v44 | einvp_8 | fall | 5000.0 | 8.587 | 859.10 | 840.37 | +18.73 |
| ss_n40C_1v44 | einvn_4 | rise | 5000.0 | 4.519 | 2745.84 | 2706.91 | +38.93 |
| ss_n40C_1v44 | einvn_4 | fall | 5000.0 | 4.519 | 2898.77 | 2879.43 | +19.34 |
| ss_n40C_1v60 | ebufn_1 | rise | 5000.0 | 2.745 | 2300.75 | 2279.35 | +21.40 |
| ss_n40C_1v60 | ebufn_1 | fall | 5000.0 | 2.745 | 1955.13 | 1944.24 | +10.89 |
| ss_n40C_1v60 | ebufn_2 | rise | 5000.0 | 3.143 | 2157.68 | 2129.44 | +28.24 |
| ss_n40C_1v60 | ebufn_2 | fall | 5000.0 | 3.143 | 2120.60 | 2105.40 | +15.19 |
| ss_n40C_1v60 | ebufn_8 | rise | 5000.0 | 10.099 | 2109.00 | 2077.72 | +31.28 |
| ss_n40C_1v60 | ebufn_8 | fall | 5000.0 | 10.099 | 2481.09 | 2459.57 | +21.53 |
| ss_n40C_1v60 | einvp_1 | rise | 5000.0 | 2.326 | 789.14 | 778.59 | +10.56 |
| ss_n40C_1v60 | einvp_1 | fall | 5000.0 | 2.326 | 527.15 | 516.78 | +10.37 |
| ss_n40C_1v60 | einvp_8 | rise | 5000.0 | 9.080 | 973.32 | 957.76 | +15.56 |
| ss_n40C_1v60 | einvp_8 | fall | 5000.0 | 9.080 | 383.63 | 368.37 | +15.26 |
| ss_n40C_1v60 | einvn_4 | rise | 5000.0 | 4.712 | 2094.07 | 2061.84 | +32.23 |
| ss_n40C_1v60 | einvn_4 | fall | 5000.0 | 4.712 | 2209.80 | 2192.81 | +16.99 |
| ss_n40C_1v76 | ebufn_1 | rise | 1500.0 | 2.772 | 721.19 | 713.45 | +7.74 |
| ss_n40C_1v76 | ebufn_1 | fall | 1500.0 | 2.772 | 609.39 | 605.24 | +4.15 |
| ss_n40C_1v76 | ebufn_2 | rise | 1500.0 | 3.218 | 665.30 | 655.43 | +9.87 |
| ss_n40C_1v76 | ebufn_2 | fall | 1500.0 | 3.218 | 674.43 | 668.16 | +6.27 |
| ss_n40C_1v76 | ebufn_8 | rise | 1500.0 | 10.292 | 644.80 | 633.97 | +10.83 |
| ss_n40C_1v76 | ebufn_8 | fall | 1500.0 | 10.292 | 813.88 | 804.84 | +9.04 |
| ss_n40C_1v76 | einvp_1 | rise | 1500.0 | 2.360 | 283.35 | 278.71 | +4.63 |
| ss_n40C_1v76 | einvp_1 | fall | 1500.0 | 2.360 | 174.64 | 171.22 | +3.41 |
| ss_n40C_1v76 | einvp_8 | rise | 1500.0 | 9.388 | 384.45 | 377.64 | +6.81 |
| ss_n40C_1v76 | einvp_8 | fall | 1500.0 | 9.388 | 121.82 | 117.15 | +4.68 |
| ss_n40C_1v76 | einvn_4 | rise | 1500.0 | 4.862 | 639.27 | 628.26 | +11.01 |
| ss_n40C_1v76 | einvn_4 | fall | 1500.0 | 4.862 | 698.06 | 691.11 | +6.95 |
| tt_025C_1v80 | ebufn_1 | rise | 1500.0 | 2.760 | 399.68 | 392.65 | +7.03 |
| tt_025C_1v80 | ebufn_1 | fall | 1500.0 | 2.760 | 336.39 | 331.74 | +4.64 |
| tt_025C_1v80 | ebufn_2 | rise | 1500.0 | 3.254 | 341.79 | 332.73 | +9.06 |
| tt_025C_1v80 | ebufn_2 | fall | 1500.0 | 3.254 | 383.98 | 377.02 | +6.97 |
| tt_025C_1v80 | ebufn_8 | rise | 1500.0 | 10.250 | 318.50 | 308.43 | +10.08 |
| tt_025C_1v80 | ebufn_8 | fall | 1500.0 | 10.250 | 516.97 | 505.48 | +11.49 |
| tt_025C_1v80 | einvp_1 | rise | 1500.0 | 2.426 | 88.00 | 84.42 | +3.58 |
| tt_025C_1v80 | einvp_1 | fall | 1500.0 | 2.426 | 34.04 | 29.83 | +4.21 |
| tt_025C_1v80 | einvp_8 | rise | 1500.0 | 9.984 | 232.51 | 226.39 | +6.12 |
| tt_025C_1v80 | einvp_8 | fall | 1500.0 | 9.984 | -19.66 | -25.56 | +5.91 |
| tt_025C_1v80 | einvn_4 | rise | 1500.0 | 5.180 | 318.90 | 308.90 | +10.00 |
| tt_025C_1v80 | einvn_4 | fall | 1500.0 | 5.180 | 416.94 | 408.75 | +8.19 |
| tt_100C_1v80 | ebufn_1 | rise | 1500.0 | 2.767 | 211.21 | 203.22 | +7.99 |
| tt_100C_1v80 | ebufn_1 | fall | 1500.0 | 2.767 | 271.75 | 267.41 | +4.34 |
| tt_100C_1v80 | ebufn_2 | rise | 1500.0 | 3.230 | 149.19 | 138.80 | +10.40 |
| tt_100C_1v80 | ebufn_2 | fall | 1500.0 | 3.230 | 308.77 | 301.97 | +6.80 |
| tt_100C_1v80 | ebufn_8 | rise | 1500.0 | 10.167 | 123.96 | 112.39 | +11.57 |
| tt_100C_1v80 | ebufn_8 | fall | 1500.0 | 10.167 | 413.71 | 402.12 | +11.59 |
| tt_100C_1v80 | einvp_1 | rise | 1500.0 | 2.481 | 70.18 | 66.64 | +3.54 |
| tt_100C_1v80 | einvp_1 | fall | 1500.0 | 2.481 | -7.54 | -12.60 | +5.05 |
| tt_100C_1v80 | einvp_8 | rise | 1500.0 | 10.397 | 226.20 | 219.85 | +6.36 |
| tt_100C_1v80 | einvp_8 | fall | 1500.0 | 10.397 | -64.31 | -71.14 | +6.83 |
| tt_100C_1v80 | einvn_4 | rise | 1500.0 | 5.357 | 128.97 | 117.66 | +11.31 |
| tt_100C_1v80 | einvn_4 | fall | 1500.0 | 5.357 | 328.33 | 320.32 | +8.01 |
