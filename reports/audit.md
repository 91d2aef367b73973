# Audit of the kit's Liberty against the transistors

Written by `unfloat-audit audit --variants plain extracted --cells sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__ebufn_8 sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__einvp_8 sky130_fd_sc_hd__einvn_4` in the run `make variant SET=all PROBES=full on each netlist and the make corners runs named in reports/corners.md`. It read 18 files at 16 distinct points for 6 cell(s)
on the plain and extracted netlists, and took 151 s of wall time with 6 ngspice processes at once.
Of its decks, 0 were simulated and 192 taken from the cache.

Each cell runs once at each point and on each netlist, with that point's device models, supply and temperature. Four
operating points with Z pulled to each rail through 1 MOhm show whether Z is driven or floats at each level
of the data and enable pins. The charge bench measures Z with the driver off at both levels of the data pin. Every file
of a point is compared with the runs of that point. `three_state` and `function` are compared as Boolean functions,
`pg_pin` with the pg_type that the subcircuit's transistors give each supply and body port, and Z `capacitance`
with the larger driver-off value, where a ratio beyond 1.35 either way is a finding. Every finding is a row
of `audit_findings.csv`, with its netlist and the line of the kit's attribute.

## Findings per file (239 / 222 in all)

Each count is plain / extracted.

| File | Corner | `three_state` | `timing_type` | `timing_sense` | `related_pin` | `function` | `pg_pin` | `capacitance` | `load_index` | `disable` | All |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__ff_100C_1v65.lib | ff_100C_1v65 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 3 / 6 | 6 / 6 | 6 / 0 | 15 / 12 |
| sky130_fd_sc_hd__ff_100C_1v95.lib | ff_100C_1v95 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 3 / 6 | 6 / 6 | 6 / 0 | 15 / 12 |
| sky130_fd_sc_hd__ff_n40C_1v56.lib | ff_n40C_1v56 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 6 / 6 | 6 / 0 | 13 / 12 |
| sky130_fd_sc_hd__ff_n40C_1v65.lib | ff_n40C_1v65 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 6 / 6 | 6 / 0 | 13 / 12 |
| sky130_fd_sc_hd__ff_n40C_1v76.lib | ff_n40C_1v76 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 6 / 6 | 6 / 0 | 13 / 12 |
| sky130_fd_sc_hd__ff_n40C_1v95.lib | ff_n40C_1v95 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 6 / 6 | 6 / 0 | 13 / 12 |
| sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib | ff_n40C_1v95 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 6 / 6 | 0 / 0 | 7 / 12 |
| sky130_fd_sc_hd__ss_100C_1v40.lib | ss_100C_1v40 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 4 / 6 | 6 / 6 | 6 / 0 | 16 / 12 |
| sky130_fd_sc_hd__ss_100C_1v60.lib | ss_100C_1v60 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 4 / 6 | 6 / 6 | 6 / 0 | 16 / 12 |
| sky130_fd_sc_hd__ss_n40C_1v28.lib | ss_n40C_1v28 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 2 / 6 | 6 / 6 | 6 / 0 | 14 / 12 |
| sky130_fd_sc_hd__ss_n40C_1v35.lib | ss_n40C_1v35 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 2 / 6 | 6 / 6 | 6 / 0 | 14 / 12 |
| sky130_fd_sc_hd__ss_n40C_1v40.lib | ss_n40C_1v40 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 2 / 6 | 6 / 6 | 6 / 0 | 14 / 12 |
| sky130_fd_sc_hd__ss_n40C_1v44.lib | ss_n40C_1v44 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 2 / 6 | 6 / 6 | 6 / 0 | 14 / 12 |
| sky130_fd_sc_hd__ss_n40C_1v60.lib | ss_n40C_1v60 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 6 / 6 | 6 / 0 | 13 / 12 |
| sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib | ss_n40C_1v60 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 6 / 6 | 0 / 0 | 7 / 12 |
| sky130_fd_sc_hd__ss_n40C_1v76.lib | ss_n40C_1v76 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 6 | 6 / 6 | 6 / 0 | 13 / 12 |
| sky130_fd_sc_hd__tt_025C_1v80.lib | tt_025C_1v80 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 2 / 6 | 6 / 6 | 6 / 6 | 14 / 18 |
| sky130_fd_sc_hd__tt_100C_1v80.lib | tt_100C_1v80 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 3 / 6 | 6 / 6 | 6 / 0 | 15 / 12 |

## Z capacitance

The error is the kit's Z capacitance over the larger of the two driver-off values, less one. The rows of every file
and netlist are in `audit_capacitance.csv`. The last two columns count the files at which the value with the data pin
high is the larger, and those at which the two levels lie within 0.15 fF, the bound of the bench
against its second measurement.

| Cell | Netlist | Least error | at | Greatest error | at | Larger with the data pin high | Levels within the bound |
|---|---|---:|---|---:|---|---:|---:|
| sky130_fd_sc_hd__ebufn_1 | plain | +26.7 % | ff_100C_1v95 | +80.2 % | ss_n40C_1v28 | 11 of 18 | 7 |
| sky130_fd_sc_hd__ebufn_1 | extracted | -38.9 % | ss_100C_1v40 | -27.4 % | ss_n40C_1v28 | 18 of 18 | 0 |
| sky130_fd_sc_hd__ebufn_2 | plain | -20.9 % | ff_100C_1v65 | +1.7 % | ss_n40C_1v35 | 12 of 18 | 6 |
| sky130_fd_sc_hd__ebufn_2 | extracted | -53.5 % | ss_100C_1v40 | -41.7 % | ff_n40C_1v56 | 12 of 18 | 5 |
| sky130_fd_sc_hd__ebufn_8 | plain | -31.7 % | ff_100C_1v95 | -6.5 % | ss_n40C_1v35 | 15 of 18 | 2 |
| sky130_fd_sc_hd__ebufn_8 | extracted | -51.9 % | ff_100C_1v95 | -41.9 % | ss_n40C_1v60 | 12 of 18 | 2 |
| sky130_fd_sc_hd__einvp_1 | plain | +11.9 % | ff_100C_1v65 | +44.1 % | ss_n40C_1v28 | 0 of 18 | 7 |
| sky130_fd_sc_hd__einvp_1 | extracted | -36.3 % | ss_100C_1v40 | -30.0 % | ff_n40C_1v95 | 6 of 18 | 10 |
| sky130_fd_sc_hd__einvp_8 | plain | -29.0 % | ff_100C_1v65 | -18.5 % | ss_n40C_1v35 | 1 of 18 | 2 |
| sky130_fd_sc_hd__einvp_8 | extracted | -51.0 % | ss_100C_1v40 | -44.7 % | ff_n40C_1v95 | 4 of 18 | 0 |
| sky130_fd_sc_hd__einvn_4 | plain | -30.3 % | ff_100C_1v65 | -20.1 % | ss_n40C_1v35 | 0 of 18 | 4 |
| sky130_fd_sc_hd__einvn_4 | extracted | -52.8 % | ss_100C_1v40 | -46.1 % | ff_n40C_1v95 | 3 of 18 | 3 |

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
| sky130_fd_sc_hd__ebufn_2 | Z | 2.754 | 3.167 | +15.0 % | 5.224 | +89.7 % | 0.771 |
| sky130_fd_sc_hd__ebufn_8 | A | 4.474 | 4.113 | -8.1 % | 4.822 | +7.8 % | 0.592 |
| sky130_fd_sc_hd__ebufn_8 | TE_B | 10.539 | 9.466 | -10.2 % | 11.643 | +10.5 % | 1.683 |
| sky130_fd_sc_hd__ebufn_8 | Z | 9.750 | 12.669 | +29.9 % | 18.602 | +90.8 % | 2.448 |
| sky130_fd_sc_hd__einvp_1 | A | 2.403 | 2.057 | -14.4 % | 2.649 | +10.3 % | 0.422 |
| sky130_fd_sc_hd__einvp_1 | TE | 2.523 | 1.910 | -24.3 % | 2.779 | +10.2 % | 0.645 |
| sky130_fd_sc_hd__einvp_1 | Z | 1.926 | 1.595 | -17.2 % | 2.857 | +48.3 % | 0.575 |
| sky130_fd_sc_hd__einvp_8 | A | 16.535 | 16.457 | -0.5 % | 18.928 | +14.5 % | 1.823 |
| sky130_fd_sc_hd__einvp_8 | TE | 9.071 | 8.615 | -5.0 % | 10.366 | +14.3 % | 1.304 |
| sky130_fd_sc_hd__einvp_8 | Z | 9.484 | 12.670 | +33.6 % | 18.092 | +90.8 % | 1.652 |
| sky130_fd_sc_hd__einvn_4 | A | 8.227 | 8.228 | +0.0 % | 9.371 | +13.9 % | 0.951 |
| sky130_fd_sc_hd__einvn_4 | TE_B | 6.683 | 5.814 | -13.0 % | 6.951 | +4.0 % | 0.875 |
| sky130_fd_sc_hd__einvn_4 | Z | 4.680 | 6.335 | +35.4 % | 9.168 | +95.9 % | 0.681 |

On the inputs the plain values lie -26.8 % to +0.0 % from the kit's and the extracted ones +0.9 % to +14.5 %. The extracted value lies nearer the kit's on 8 of 12 input pins.

## Load index

The kit indexes the timing tables of Z by the total net capacitance, the driving pin's own capacitance included,
while the project's tables and signoff place the load outside the cell. Each two-dimensional table of Z starts at the
kit's base load plus an attribute of Z, so its smallest load less that attribute, the remainder, is the base load.
The kit's base load is 0.5000 fF, the remainder that the most tables share within 0.002 fF, here 1080 of 1080 tables over all files.
A table matches each attribute (`capacitance`, `rise_capacitance` or `fall_capacitance`) whose remainder lies within
0.002 fF of the base, and the first match is named. The last two columns compare Z's `max_capacitance` with the
largest load of each table less the attribute it matches. Each cell and file is a `load_index` row of
`audit_findings.csv`.

| File | Corner | Z tables | Attribute matched | Smallest load less it (fF) | max_capacitance within 0.002 fF | Greatest difference (fF) |
|---|---|---:|---|---|---:|---:|
| sky130_fd_sc_hd__ff_100C_1v65.lib | ff_100C_1v65 | 60 | `capacitance` 60 | 0.4996 to 0.5003 | 6 of 6 cells | +0.0010 |
| sky130_fd_sc_hd__ff_100C_1v95.lib | ff_100C_1v95 | 60 | `capacitance` 60 | 0.4997 to 0.5002 | 6 of 6 cells | +0.0000 |
| sky130_fd_sc_hd__ff_n40C_1v56.lib | ff_n40C_1v56 | 60 | `capacitance` 60 | 0.4997 to 0.5004 | 6 of 6 cells | -0.0010 |
| sky130_fd_sc_hd__ff_n40C_1v65.lib | ff_n40C_1v65 | 60 | `capacitance` 60 | 0.4996 to 0.5004 | 6 of 6 cells | -0.0010 |
| sky130_fd_sc_hd__ff_n40C_1v76.lib | ff_n40C_1v76 | 60 | `capacitance` 60 | 0.4995 to 0.5005 | 6 of 6 cells | +0.0010 |
| sky130_fd_sc_hd__ff_n40C_1v95.lib | ff_n40C_1v95 | 60 | `capacitance` 60 | 0.4995 to 0.5001 | 6 of 6 cells | +0.0000 |
| sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib | ff_n40C_1v95 | 60 | `capacitance` 60 | 0.4995 to 0.5001 | 6 of 6 cells | +0.0000 |
| sky130_fd_sc_hd__ss_100C_1v40.lib | ss_100C_1v40 | 60 | `capacitance` 60 | 0.4995 to 0.5004 | 6 of 6 cells | -0.0020 |
| sky130_fd_sc_hd__ss_100C_1v60.lib | ss_100C_1v60 | 60 | `capacitance` 60 | 0.4996 to 0.5005 | 0 of 6 cells | -698.5480 |
| sky130_fd_sc_hd__ss_n40C_1v28.lib | ss_n40C_1v28 | 60 | `capacitance` 60 | 0.4996 to 0.5004 | 6 of 6 cells | -0.0008 |
| sky130_fd_sc_hd__ss_n40C_1v35.lib | ss_n40C_1v35 | 60 | `capacitance` 60 | 0.4997 to 0.5004 | 6 of 6 cells | +0.0010 |
| sky130_fd_sc_hd__ss_n40C_1v40.lib | ss_n40C_1v40 | 60 | `capacitance` 60 | 0.4996 to 0.5003 | 6 of 6 cells | +0.0010 |
| sky130_fd_sc_hd__ss_n40C_1v44.lib | ss_n40C_1v44 | 60 | `capacitance` 60 | 0.4998 to 0.5005 | 6 of 6 cells | -0.0010 |
| sky130_fd_sc_hd__ss_n40C_1v60.lib | ss_n40C_1v60 | 60 | `capacitance` 60 | 0.4995 to 0.5004 | 0 of 6 cells | -485.2290 |
| sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib | ss_n40C_1v60 | 60 | `capacitance` 60 | 0.4995 to 0.5004 | 0 of 6 cells | -485.2290 |
| sky130_fd_sc_hd__ss_n40C_1v76.lib | ss_n40C_1v76 | 60 | `capacitance` 60 | 0.4996 to 0.5005 | 6 of 6 cells | -0.0010 |
| sky130_fd_sc_hd__tt_025C_1v80.lib | tt_025C_1v80 | 60 | `capacitance` 60 | 0.4996 to 0.5003 | 6 of 6 cells | -0.0010 |
| sky130_fd_sc_hd__tt_100C_1v80.lib | tt_100C_1v80 | 60 | `capacitance` 60 | 0.4996 to 0.5003 | 6 of 6 cells | -0.0007 |

### Median in the kit's convention at tt_025C_1v80

Every written value of the combinational and enable tables, refined points included, against the kit's table of the
point's first file interpolated at the same load, and at the load plus the attribute that the kit's table adds. A
value whose load plus the attribute lies past the kit's largest load is not compared in the kit's convention. This
figure gates nothing. Signoff's `reference` check compares the tables with the kit's at the same index and stays the
gate. The written disable tables have no load axis, so the disable class has no figure here.

| Netlist | Class | Measure | Written values | Past the kit's index | Median of the magnitude, same load | Median of the magnitude, kit's convention | Signed median, kit's convention |
|---|---|---|---:|---:|---:|---:|---:|
| plain | combinational | delay | 1396 | 112 | 10.41 % | 15.97 % | -15.97 % |
| plain | combinational | slew | 1396 | 112 | 13.06 % | 15.91 % | -15.91 % |
| plain | enable | delay | 1396 | 112 | 11.66 % | 20.50 % | -20.29 % |
| plain | enable | slew | 1396 | 112 | 12.57 % | 16.37 % | -16.37 % |
| extracted | combinational | delay | 1296 | 112 | 14.88 % | 9.39 % | -5.98 % |
| extracted | combinational | slew | 1296 | 112 | 21.14 % | 9.36 % | -8.58 % |
| extracted | enable | delay | 1296 | 112 | 12.58 % | 7.70 % | -0.64 % |
| extracted | enable | slew | 1296 | 112 | 18.51 % | 10.82 % | -8.30 % |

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

## Every other point

Signed medians of the project's tables against the kit's at each point's own grid, as above, on each netlist with
results there for every cell. The disable median is taken over the kit entries compared with c_inf. The kit median and
the verdict are signoff's, the verdict counting its items that name the point. The histograms of every point are
drawn under the build folder. Only those of the typical point are committed.

| Point | Netlist | Kit median | Signoff | Arcs written | Arcs left out | Combinational delay | Combinational slew | Enable delay | Enable slew | Disable |
|---|---|---:|---|---:|---:|---:|---:|---:|---:|---|
| ff_100C_1v65 | plain | 14.47 % | pass, 137 items | 12 | 6 | +6.51 % | +17.80 % | +3.42 % | +15.49 % | -50.4 ps (588 kit entries) |
| ff_100C_1v95 | plain | 13.37 % | 3 of 130 items not passed | 11 | 7 | +4.81 % | +12.87 % | +1.98 % | +10.71 % | -40.3 ps (581 kit entries) |
| ff_n40C_1v56 | plain | 13.96 % | pass, 137 items | 17 | 1 | +7.23 % | +14.99 % | +3.64 % | +16.92 % | -50.0 ps (588 kit entries) |
| ff_n40C_1v65 | plain | 14.70 % | pass, 137 items | 16 | 2 | +5.95 % | +14.73 % | +3.03 % | +14.30 % | -48.0 ps (588 kit entries) |
| ff_n40C_1v76 | plain | 13.61 % | pass, 137 items | 17 | 1 | +4.94 % | +14.15 % | +1.47 % | +11.61 % | -43.7 ps (588 kit entries) |
| ff_n40C_1v95 | plain | 13.75 % | pass, 137 items | 18 | 0 | +3.79 % | +13.07 % | -0.92 % | +10.08 % | -41.2 ps (588 kit entries) |
| ss_100C_1v40 | plain | 16.46 % | 4 of 137 items not passed | 12 | 6 | -19.82 % | -11.90 % | -20.81 % | -10.36 % | -153.6 ps (567 kit entries) |
| ss_100C_1v60 | plain | 16.47 % | 2 of 137 items not passed | 12 | 6 | -19.46 % | -11.23 % | -21.26 % | -8.90 % | -112.7 ps (588 kit entries) |
| ss_n40C_1v28 | plain | 14.60 % | 1 of 137 items not passed | 12 | 6 | -15.12 % | -4.33 % | -15.63 % | -4.53 % | -168.2 ps (567 kit entries) |
| ss_n40C_1v35 | plain | 13.54 % | 3 of 137 items not passed | 12 | 6 | -14.89 % | -7.41 % | -15.10 % | -7.15 % | -172.3 ps (581 kit entries) |
| ss_n40C_1v40 | plain | 13.90 % | 3 of 137 items not passed | 12 | 6 | -15.41 % | -8.79 % | -15.20 % | -8.67 % | -171.9 ps (567 kit entries) |
| ss_n40C_1v44 | plain | 14.42 % | 1 of 137 items not passed | 12 | 6 | -15.95 % | -8.41 % | -16.13 % | -8.11 % | -145.2 ps (588 kit entries) |
| ss_n40C_1v60 | plain | 14.60 % | pass, 137 items | 12 | 6 | -16.51 % | -9.01 % | -16.56 % | -6.57 % | -109.3 ps (588 kit entries) |
| ss_n40C_1v76 | plain | 13.87 % | pass, 137 items | 16 | 2 | -15.20 % | -4.82 % | -16.97 % | -3.10 % | -75.7 ps (581 kit entries) |
| tt_100C_1v80 | plain | 11.53 % | 1 of 137 items not passed | 12 | 6 | -6.22 % | +5.89 % | -9.64 % | +5.54 % | -59.5 ps (588 kit entries) |

Not characterised on the extracted netlist: ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ss_n40C_1v60, ss_n40C_1v76, tt_100C_1v80.

Pictures under 100 kB are copied beside this report: `audit_combinational_delay_tt_025C_1v80_plain.png`, `audit_combinational_slew_tt_025C_1v80_plain.png`, `audit_enable_delay_tt_025C_1v80_plain.png`, `audit_enable_slew_tt_025C_1v80_plain.png`, `audit_disable_delay_tt_025C_1v80_plain.png`, `audit_combinational_delay_tt_025C_1v80_extracted.png`, `audit_combinational_slew_tt_025C_1v80_extracted.png`, `audit_enable_delay_tt_025C_1v80_extracted.png`, `audit_enable_slew_tt_025C_1v80_extracted.png`, `audit_disable_delay_tt_025C_1v80_extracted.png`.
