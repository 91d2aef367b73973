# Every point on the plain netlist

Written by `unfloat-audit corners-report --variant plain` from the cached runs of `unfloat-audit characterise --corner POINT --variant plain --probes full`.

Each point is characterised for the 6 cells with its own models, supply, temperature, thresholds and index
grid, and written as a library of its own. A cell is left out where its capacitance bench disagrees with itself, and an
arc where it misses a bound. The kit median and the verdict are signoff's, the verdict counting its items that name the
point. The off-grid columns give the worst share of the bound (5 % or 2 ps, whichever is larger) over the cells and
tables of each arc class, with the error at that probe. A share above 1 misses. The disable class runs its off-grid
probes only where its tables converge on both edges.

| point | cells written | arcs written | arcs left out | kit median % | signoff | combinational | enable | disable |
|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | not characterised | | | | | | | |
| ff_100C_1v95 | 6 of 6 | 11 | 7 | 13.568 | 4 of 130 items not passed | 0.62 (+1.2 ps) | 1.06 (-2.1 ps) | not run |
| ff_n40C_1v56 | not characterised | | | | | | | |
| ff_n40C_1v65 | not characterised | | | | | | | |
| ff_n40C_1v76 | not characterised | | | | | | | |
| ff_n40C_1v95 | not characterised | | | | | | | |
| ss_100C_1v40 | not characterised | | | | | | | |
| ss_100C_1v60 | not characterised | | | | | | | |
| ss_n40C_1v28 | not characterised | | | | | | | |
| ss_n40C_1v35 | not characterised | | | | | | | |
| ss_n40C_1v40 | not characterised | | | | | | | |
| ss_n40C_1v44 | not characterised | | | | | | | |
| ss_n40C_1v60 | not characterised | | | | | | | |
| ss_n40C_1v76 | not characterised | | | | | | | |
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
| ff_100C_1v95 | ebufn_1 | rise | 1500.0 | 2.756 | -45.32 | -49.49 | +4.17 |
| ff_100C_1v95 | ebufn_1 | fall | 1500.0 | 2.756 | 236.85 | 233.90 | +2.94 |
| ff_100C_1v95 | ebufn_2 | rise | 1500.0 | 3.307 | -102.47 | -107.83 | +5.35 |
| ff_100C_1v95 | ebufn_2 | fall | 1500.0 | 3.307 | 257.79 | 253.18 | +4.60 |
| ff_100C_1v95 | ebufn_8 | rise | 1500.0 | 10.153 | -130.62 | -136.68 | +6.07 |
| ff_100C_1v95 | ebufn_8 | fall | 1500.0 | 10.153 | 315.57 | 307.38 | +8.19 |
| ff_100C_1v95 | einvp_1 | rise | 1500.0 | 2.500 | -40.51 | -42.25 | +1.73 |
| ff_100C_1v95 | einvp_1 | fall | 1500.0 | 2.500 | -164.12 | -167.59 | +3.47 |
| ff_100C_1v95 | einvp_8 | rise | 1500.0 | 10.794 | 99.69 | 96.14 | +3.55 |
| ff_100C_1v95 | einvp_8 | fall | 1500.0 | 10.794 | -214.47 | -219.08 | +4.61 |
| ff_100C_1v95 | einvn_4 | rise | 1500.0 | 5.526 | -121.47 | -127.26 | +5.79 |
| ff_100C_1v95 | einvn_4 | fall | 1500.0 | 5.526 | 257.79 | 252.11 | +5.67 |
| tt_025C_1v80 | the results predate the start bench | | | | | | |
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
