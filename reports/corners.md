# Every point on the plain netlist

Written by `unfloat-audit corners-report --variant plain` from the cached runs of `make CORNERS=ff_n40C_1v95 tt_100C_1v80 ss_100C_1v40 PROBES=full JOBS=6`.

Each point is characterised for the 6 cells with its own models, supply, temperature, thresholds and index
grid, and written as a library of its own. A cell is left out where its capacitance bench disagrees with itself, and an
arc where it misses a bound. The kit median and the verdict are signoff's, the verdict counting its items that name the
point. The off-grid columns give the worst share of the bound (5 % or 2 ps, whichever is larger) over the cells and
tables of each arc class, with the error at that probe. A share above 1 misses. The disable class runs its off-grid
probes only where its tables converge on both edges.

| point | cells written | arcs written | arcs left out | kit median % | signoff | combinational | enable | disable |
|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | not characterised | | | | | | | |
| ff_100C_1v95 | not characterised | | | | | | | |
| ff_n40C_1v56 | not characterised | | | | | | | |
| ff_n40C_1v65 | not characterised | | | | | | | |
| ff_n40C_1v76 | not characterised | | | | | | | |
| ff_n40C_1v95 | 6 of 6 | 12 | 6 | 13.704 | pass, 137 items | 0.61 (+1.3 ps) | 0.50 (-1.7 ps) | 5.86 (+11.7 ps) |
| ss_100C_1v40 | 6 of 6 | 12 | 6 | not judged | 1 of 1 items not passed | 0.56 (+1.5 ps) | 0.54 (+2.8 ps) | not run |
| ss_100C_1v60 | not characterised | | | | | | | |
| ss_n40C_1v28 | not characterised | | | | | | | |
| ss_n40C_1v35 | not characterised | | | | | | | |
| ss_n40C_1v40 | not characterised | | | | | | | |
| ss_n40C_1v44 | not characterised | | | | | | | |
| ss_n40C_1v60 | not characterised | | | | | | | |
| ss_n40C_1v76 | not characterised | | | | | | | |
| tt_025C_1v80 | 6 of 6 | 12 | 6 | 11.833 | pass, 137 items | 0.58 (-6.0 ps) | 0.59 (-15.2 ps) | not run |
| tt_100C_1v80 | 6 of 6 | 12 | 6 | not judged | 1 of 1 items not passed | 0.57 (+1.1 ps) | 0.54 (-4.6 ps) | not run |
