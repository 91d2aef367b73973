# Audit of the kit's Liberty against the transistors

Written by `unfloat-audit audit --cells sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__ebufn_8 sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__einvp_8 sky130_fd_sc_hd__einvn_4` in the run `make SET=all PROBES=full JOBS=6`. It read 18 files at 16 distinct points for 6 cell(s)
and took 132 s of wall time with 6 ngspice processes at once. Of its decks, 96 were simulated
and 0 taken from the cache.

Each cell runs once at each point, with that point's device models, supply and temperature. Four operating
points with Z pulled to each rail through 1 MOhm show whether Z is driven or floats at each level of the
data and enable pins. The charge bench measures Z with the driver off at both levels of the data pin. Every file
of a point is compared with the runs of that point. `three_state` and `function` are compared as Boolean functions,
`pg_pin` with the pg_type that the subcircuit's transistors give each supply and body port, and Z `capacitance`
with the larger driver-off value, where a ratio beyond 1.35 either way is a finding. Every finding is a row
of `audit_findings.csv`, with the line of the kit's attribute.

## Findings per file (41 in all)

| File | Corner | `three_state` | `timing_type` | `timing_sense` | `related_pin` | `function` | `pg_pin` | `capacitance` | `disable` | All |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__ff_100C_1v65.lib | ff_100C_1v65 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 0 | 3 |
| sky130_fd_sc_hd__ff_100C_1v95.lib | ff_100C_1v95 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 0 | 3 |
| sky130_fd_sc_hd__ff_n40C_1v56.lib | ff_n40C_1v56 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 |
| sky130_fd_sc_hd__ff_n40C_1v65.lib | ff_n40C_1v65 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 |
| sky130_fd_sc_hd__ff_n40C_1v76.lib | ff_n40C_1v76 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 |
| sky130_fd_sc_hd__ff_n40C_1v95.lib | ff_n40C_1v95 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 |
| sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib | ff_n40C_1v95 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 |
| sky130_fd_sc_hd__ss_100C_1v40.lib | ss_100C_1v40 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 0 | 4 |
| sky130_fd_sc_hd__ss_100C_1v60.lib | ss_100C_1v60 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 0 | 4 |
| sky130_fd_sc_hd__ss_n40C_1v28.lib | ss_n40C_1v28 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 2 |
| sky130_fd_sc_hd__ss_n40C_1v35.lib | ss_n40C_1v35 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 2 |
| sky130_fd_sc_hd__ss_n40C_1v40.lib | ss_n40C_1v40 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 2 |
| sky130_fd_sc_hd__ss_n40C_1v44.lib | ss_n40C_1v44 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 2 |
| sky130_fd_sc_hd__ss_n40C_1v60.lib | ss_n40C_1v60 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 |
| sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib | ss_n40C_1v60 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 |
| sky130_fd_sc_hd__ss_n40C_1v76.lib | ss_n40C_1v76 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 |
| sky130_fd_sc_hd__tt_025C_1v80.lib | tt_025C_1v80 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 6 | 8 |
| sky130_fd_sc_hd__tt_100C_1v80.lib | tt_100C_1v80 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 0 | 3 |

## Z capacitance

The error is the kit's Z capacitance over the larger of the two driver-off values, less one. The rows of every file
are in `audit_capacitance.csv`. The last two columns count the files at which the value with the data pin high is
the larger, and those at which the two levels lie within 0.15 fF, the bound of the bench against its
second measurement.

| Cell | Least error | at | Greatest error | at | Larger with the data pin high | Levels within the bound |
|---|---:|---|---:|---|---:|---:|
| sky130_fd_sc_hd__ebufn_1 | +26.9 % | ff_100C_1v95 | +80.2 % | ss_n40C_1v28 | 11 of 18 | 7 |
| sky130_fd_sc_hd__ebufn_2 | -20.9 % | tt_100C_1v80 | +1.7 % | ss_n40C_1v35 | 12 of 18 | 6 |
| sky130_fd_sc_hd__ebufn_8 | -31.7 % | ff_100C_1v95 | -6.5 % | ss_n40C_1v35 | 15 of 18 | 2 |
| sky130_fd_sc_hd__einvp_1 | +12.1 % | ff_100C_1v65 | +44.0 % | ss_n40C_1v28 | 0 of 18 | 7 |
| sky130_fd_sc_hd__einvp_8 | -28.9 % | ff_100C_1v65 | -18.5 % | ss_n40C_1v35 | 1 of 18 | 2 |
| sky130_fd_sc_hd__einvn_4 | -30.2 % | ff_100C_1v65 | -20.1 % | ss_n40C_1v35 | 0 of 18 | 4 |

## Error histograms at tt_025C_1v80

Delays and slews of the combinational and enable arcs are signoff's reference entries of the written library at the
kit's own grid points, as relative errors. The disable class is t_release against the kit's three_state_disable
tables, as a difference in ps, because the kit's disable times cross zero. Each median below is of the signed
error, and the next column is the median of its magnitude.

| Class | Measure | Entries | Median error | Median of the magnitude | Picture |
|---|---|---:|---:|---:|---|
| combinational | delay | 588 | -5.03 % | 9.46 % | `audit_combinational_delay_tt_025C_1v80.png` |
| combinational | slew | 588 | +6.92 % | 12.22 % | `audit_combinational_slew_tt_025C_1v80.png` |
| enable | delay | 588 | -7.80 % | 9.77 % | `audit_enable_delay_tt_025C_1v80.png` |
| enable | slew | 588 | +6.65 % | 12.75 % | `audit_enable_slew_tt_025C_1v80.png` |
| disable | delay | 544 | -43.77 ps | 45.69 ps | `audit_disable_delay_tt_025C_1v80.png` |
| disable | slew | 0 | none | none | none |

The gate for delays and slews is signoff's reference median, 11.833 % for this library over all of its entries.

The disable class compares 544 converged points. 44 points whose t_release did not converge are not
compared. The project writes no disable slew, since Z ends floating, so the disable slew has no histogram. The kit's
disable slews are single values. The disable class is a finding of each cell in `audit_findings.csv`, with its median,
because the kit's disable times may follow another definition. The audit does not search for one that reproduces them.

Pictures under 100 kB are copied beside this report: `audit_combinational_delay_tt_025C_1v80.png`, `audit_combinational_slew_tt_025C_1v80.png`, `audit_enable_delay_tt_025C_1v80.png`, `audit_enable_slew_tt_025C_1v80.png`, `audit_disable_delay_tt_025C_1v80.png`.
