# Audit of the kit's Liberty against the transistors

Written by `unfloat-audit audit --variants plain extracted --cells sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__ebufn_8 sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__einvp_8 sky130_fd_sc_hd__einvn_4` in the run `unfloat-audit characterise --corner tt_025C_1v80 --variant plain --probes full -j 6, then the same with --variant extracted`. It read 18 files at 16 distinct points for 6 cell(s)
on the plain and extracted netlists, and took 127 s of wall time with 6 ngspice processes at once.
Of its decks, 0 were simulated and 192 taken from the cache.

Each cell runs once at each point and on each netlist, with that point's device models, supply and temperature. Four
operating points with Z pulled to each rail through 1 MOhm show whether Z is driven or floats at each level
of the data and enable pins. The charge bench measures Z with the driver off at both levels of the data pin. Every file
of a point is compared with the runs of that point. `three_state` and `function` are compared as Boolean functions,
`pg_pin` with the pg_type that the subcircuit's transistors give each supply and body port, and Z `capacitance`
with the larger driver-off value, where a ratio beyond 1.35 either way is a finding. Every finding is a row
of `audit_findings.csv`, with its netlist and the line of the kit's attribute.

## Findings per file (41 / 114 in all)

Each count is plain / extracted.

| File | Corner | `three_state` | `timing_type` | `timing_sense` | `related_pin` | `function` | `pg_pin` | `capacitance` | `disable` | All |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__ff_100C_1v65.lib | ff_100C_1v65 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 3 / 6 | 0 / 0 | 3 / 6 |
| sky130_fd_sc_hd__ff_100C_1v95.lib | ff_100C_1v95 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 3 / 6 | 0 / 0 | 3 / 6 |
| sky130_fd_sc_hd__ff_n40C_1v56.lib | ff_n40C_1v56 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 0 / 0 | 1 / 6 |
| sky130_fd_sc_hd__ff_n40C_1v65.lib | ff_n40C_1v65 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 0 / 0 | 1 / 6 |
| sky130_fd_sc_hd__ff_n40C_1v76.lib | ff_n40C_1v76 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 0 / 0 | 1 / 6 |
| sky130_fd_sc_hd__ff_n40C_1v95.lib | ff_n40C_1v95 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 0 / 0 | 1 / 6 |
| sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib | ff_n40C_1v95 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 0 / 0 | 1 / 6 |
| sky130_fd_sc_hd__ss_100C_1v40.lib | ss_100C_1v40 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 4 / 6 | 0 / 0 | 4 / 6 |
| sky130_fd_sc_hd__ss_100C_1v60.lib | ss_100C_1v60 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 4 / 6 | 0 / 0 | 4 / 6 |
| sky130_fd_sc_hd__ss_n40C_1v28.lib | ss_n40C_1v28 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 2 / 6 | 0 / 0 | 2 / 6 |
| sky130_fd_sc_hd__ss_n40C_1v35.lib | ss_n40C_1v35 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 2 / 6 | 0 / 0 | 2 / 6 |
| sky130_fd_sc_hd__ss_n40C_1v40.lib | ss_n40C_1v40 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 2 / 6 | 0 / 0 | 2 / 6 |
| sky130_fd_sc_hd__ss_n40C_1v44.lib | ss_n40C_1v44 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 2 / 6 | 0 / 0 | 2 / 6 |
| sky130_fd_sc_hd__ss_n40C_1v60.lib | ss_n40C_1v60 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 0 / 0 | 1 / 6 |
| sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib | ss_n40C_1v60 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 0 / 0 | 1 / 6 |
| sky130_fd_sc_hd__ss_n40C_1v76.lib | ss_n40C_1v76 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 0 / 0 | 1 / 6 |
| sky130_fd_sc_hd__tt_025C_1v80.lib | tt_025C_1v80 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 2 / 6 | 6 / 6 | 8 / 12 |
| sky130_fd_sc_hd__tt_100C_1v80.lib | tt_100C_1v80 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 3 / 6 | 0 / 0 | 3 / 6 |

## Z capacitance

The error is the kit's Z capacitance over the larger of the two driver-off values, less one. The rows of every file
and netlist are in `audit_capacitance.csv`. The last two columns count the files at which the value with the data pin
high is the larger, and those at which the two levels lie within 0.15 fF, the bound of the bench
against its second measurement.

| Cell | Netlist | Least error | at | Greatest error | at | Larger with the data pin high | Levels within the bound |
|---|---|---:|---|---:|---|---:|---:|
| sky130_fd_sc_hd__ebufn_1 | plain | +26.9 % | ff_100C_1v95 | +80.2 % | ss_n40C_1v28 | 11 of 18 | 7 |
| sky130_fd_sc_hd__ebufn_1 | extracted | -38.9 % | ss_100C_1v40 | -27.5 % | ss_n40C_1v28 | 18 of 18 | 0 |
| sky130_fd_sc_hd__ebufn_2 | plain | -20.9 % | tt_100C_1v80 | +1.7 % | ss_n40C_1v35 | 12 of 18 | 6 |
| sky130_fd_sc_hd__ebufn_2 | extracted | -53.5 % | ss_100C_1v40 | -41.6 % | ff_n40C_1v56 | 12 of 18 | 5 |
| sky130_fd_sc_hd__ebufn_8 | plain | -31.7 % | ff_100C_1v95 | -6.5 % | ss_n40C_1v35 | 15 of 18 | 2 |
| sky130_fd_sc_hd__ebufn_8 | extracted | -51.9 % | ss_100C_1v40 | -41.9 % | ss_n40C_1v60 | 12 of 18 | 2 |
| sky130_fd_sc_hd__einvp_1 | plain | +12.1 % | ff_100C_1v65 | +44.0 % | ss_n40C_1v28 | 0 of 18 | 7 |
| sky130_fd_sc_hd__einvp_1 | extracted | -36.3 % | ss_100C_1v40 | -29.9 % | ff_n40C_1v95 | 6 of 18 | 10 |
| sky130_fd_sc_hd__einvp_8 | plain | -28.9 % | ff_100C_1v65 | -18.5 % | ss_n40C_1v35 | 1 of 18 | 2 |
| sky130_fd_sc_hd__einvp_8 | extracted | -51.1 % | ss_100C_1v40 | -44.6 % | ff_n40C_1v95 | 3 of 18 | 1 |
| sky130_fd_sc_hd__einvn_4 | plain | -30.2 % | ff_100C_1v65 | -20.1 % | ss_n40C_1v35 | 0 of 18 | 4 |
| sky130_fd_sc_hd__einvn_4 | extracted | -52.8 % | ss_100C_1v40 | -46.0 % | ff_n40C_1v95 | 3 of 18 | 3 |

## Pin capacitance at tt_025C_1v80

Each pin's capacitance as the writer gives it, the larger edge of an input and the larger data level of Z, against the
kit's `capacitance` of the same pin. The last column sums the capacitor cards on the pin in the extracted netlist, the
layout's wiring alone. A card to a node that swings against the pin, such as the output of the data pin's own inverter,
counts about twice in the measured value.

| Cell | Pin | Kit (fF) | plain (fF) | error | extracted (fF) | error | Extracted wiring (fF) |
|---|---|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__ebufn_1 | A | 1.807 | 1.331 | -26.3 % | 1.960 | +8.5 % | 0.478 |
| sky130_fd_sc_hd__ebufn_1 | TE_B | 3.134 | 2.314 | -26.2 % | 3.163 | +0.9 % | 0.692 |
| sky130_fd_sc_hd__ebufn_1 | Z | 2.260 | 1.595 | -29.4 % | 3.461 | +53.1 % | 0.753 |
| sky130_fd_sc_hd__ebufn_2 | A | 1.818 | 1.331 | -26.8 % | 2.005 | +10.3 % | 0.546 |
| sky130_fd_sc_hd__ebufn_2 | TE_B | 4.083 | 3.184 | -22.0 % | 4.177 | +2.3 % | 0.799 |
| sky130_fd_sc_hd__ebufn_2 | Z | 2.754 | 3.168 | +15.0 % | 5.224 | +89.7 % | 0.771 |
| sky130_fd_sc_hd__ebufn_8 | A | 4.474 | 4.113 | -8.1 % | 4.822 | +7.8 % | 0.592 |
| sky130_fd_sc_hd__ebufn_8 | TE_B | 10.539 | 9.466 | -10.2 % | 11.643 | +10.5 % | 1.683 |
| sky130_fd_sc_hd__ebufn_8 | Z | 9.750 | 12.671 | +30.0 % | 18.602 | +90.8 % | 2.448 |
| sky130_fd_sc_hd__einvp_1 | A | 2.403 | 2.057 | -14.4 % | 2.649 | +10.3 % | 0.422 |
| sky130_fd_sc_hd__einvp_1 | TE | 2.523 | 1.910 | -24.3 % | 2.779 | +10.2 % | 0.645 |
| sky130_fd_sc_hd__einvp_1 | Z | 1.926 | 1.595 | -17.2 % | 2.857 | +48.3 % | 0.575 |
| sky130_fd_sc_hd__einvp_8 | A | 16.535 | 16.457 | -0.5 % | 18.928 | +14.5 % | 1.823 |
| sky130_fd_sc_hd__einvp_8 | TE | 9.071 | 8.615 | -5.0 % | 10.366 | +14.3 % | 1.304 |
| sky130_fd_sc_hd__einvp_8 | Z | 9.484 | 12.671 | +33.6 % | 18.092 | +90.8 % | 1.652 |
| sky130_fd_sc_hd__einvn_4 | A | 8.227 | 8.228 | +0.0 % | 9.371 | +13.9 % | 0.951 |
| sky130_fd_sc_hd__einvn_4 | TE_B | 6.683 | 5.814 | -13.0 % | 6.951 | +4.0 % | 0.875 |
| sky130_fd_sc_hd__einvn_4 | Z | 4.680 | 6.336 | +35.4 % | 9.168 | +95.9 % | 0.681 |

On the inputs the plain values lie -26.8 % to +0.0 % from the kit's and the extracted ones +0.9 % to +14.5 %. The extracted value lies nearer the kit's on 8 of 12 input pins.

## Error histograms at tt_025C_1v80

Delays and slews of the combinational and enable arcs are the project's tables of each variant at the kit's own grid
points against the kit's, as relative errors. The disable class is c_inf, the limit over the load at each slew,
against every entry of the kit's three_state_disable tables at that slew, as a difference in ps, because the kit's
disable times cross zero. Each median below is of the signed error, and the next column is the median of its
magnitude.

| Netlist | Class | Measure | Entries | Median error | Median of the magnitude | Picture |
|---|---|---|---:|---:|---:|---|
| plain | combinational | delay | 588 | -5.03 % | 9.46 % | `audit_combinational_delay_tt_025C_1v80_plain.png` |
| plain | combinational | slew | 588 | +6.92 % | 12.22 % | `audit_combinational_slew_tt_025C_1v80_plain.png` |
| plain | enable | delay | 588 | -7.80 % | 9.77 % | `audit_enable_delay_tt_025C_1v80_plain.png` |
| plain | enable | slew | 588 | +6.65 % | 12.75 % | `audit_enable_slew_tt_025C_1v80_plain.png` |
| plain | disable | delay | 588 | -59.23 ps | 59.23 ps | `audit_disable_delay_tt_025C_1v80_plain.png` |
| plain | disable | slew | 0 | none | none | none |
| extracted | combinational | delay | 588 | +9.49 % | 12.79 % | `audit_combinational_delay_tt_025C_1v80_extracted.png` |
| extracted | combinational | slew | 588 | +15.98 % | 21.22 % | `audit_combinational_slew_tt_025C_1v80_extracted.png` |
| extracted | enable | delay | 588 | +10.27 % | 13.16 % | `audit_enable_delay_tt_025C_1v80_extracted.png` |
| extracted | enable | slew | 588 | +14.92 % | 19.45 % | `audit_enable_slew_tt_025C_1v80_extracted.png` |
| extracted | disable | delay | 588 | -45.73 ps | 45.73 ps | `audit_disable_delay_tt_025C_1v80_extracted.png` |
| extracted | disable | slew | 0 | none | none | none |

On the plain netlist no library is signed at this corner. It is left out of signoff, and its row in `signoff/pending` gives the reason and the figures that left it out. The disable class compares 588 kit entries with c_inf of the converged limits, and the entries of 0 limits over the load that did not converge are not compared.

On the extracted netlist no library is signed at this corner. It is left out of signoff, and its row in `signoff/pending` gives the reason and the figures that left it out. The disable class compares 588 kit entries with c_inf of the converged limits, and the entries of 0 limits over the load that did not converge are not compared.

The project writes no disable slew, since Z ends floating, so the disable slew has no histogram. The kit's disable
slews are single values. The disable class is a finding of each cell in `audit_findings.csv`, with its median, because
the kit's disable times may follow another definition. The audit does not search for one that reproduces them.

Pictures under 100 kB are copied beside this report: `audit_combinational_delay_tt_025C_1v80_plain.png`, `audit_combinational_slew_tt_025C_1v80_plain.png`, `audit_enable_delay_tt_025C_1v80_plain.png`, `audit_enable_slew_tt_025C_1v80_plain.png`, `audit_disable_delay_tt_025C_1v80_plain.png`, `audit_combinational_delay_tt_025C_1v80_extracted.png`, `audit_combinational_slew_tt_025C_1v80_extracted.png`, `audit_enable_delay_tt_025C_1v80_extracted.png`, `audit_enable_slew_tt_025C_1v80_extracted.png`, `audit_disable_delay_tt_025C_1v80_extracted.png`.
