# Extracted median against the kit at tt_025C_1v80

Written by `unfloat-audit median-study --corner tt_025C_1v80 --cells sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__ebufn_8 sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__einvp_8 sky130_fd_sc_hd__einvn_4` in the run `make median-study JOBS=7` in 34 s; 0 decks were simulated and 24 taken from the cache.

Each option gives the combinational and enable arcs of ebufn_1, ebufn_2, ebufn_8, einvp_1, einvp_8, einvn_4 at every point of
the kit's own grid, and compares delays and slews with the kit's tables at the same point. The extracted and plain
rows are the characterisation's own tables of those variants, and the other options are simulated here. The first
figure is the median magnitude of the relative error over every entry, the measure of signoff's reference median,
here over the kit's grid alone. The signed medians show which way each option moves the tables.

| Option | Netlist and models | Entries | Median magnitude | Delay, signed | Slew, signed | Delay magnitude | Slew magnitude |
|---|---|---:|---:|---:|---:|---:|---:|
| extracted | the extracted netlist as built: capacitance only, coupling capacitors kept, combined models | 2352 | 15.73 % | +9.89 % | +15.58 % | 13.04 % | 19.99 % |
| no_coupling | extracted with Magic's coupling capacitance off, so that each coupling capacitor goes to the substrate | 2352 | 12.84 % | +4.52 % | +12.82 % | 9.23 % | 17.83 % |
| no_wiring | extracted with every capacitor card removed, the transistors' diffusion areas and perimeters kept | 2352 | 11.74 % | -2.10 % | +9.75 % | 8.49 % | 15.17 % |
| plain | the kit's subcircuit, transistors with width and length only | 2352 | 10.96 % | -6.42 % | +6.82 % | 9.67 % | 12.43 % |
| models | extracted as built, simulated with the kit's other model library | 2352 | 12.20 % | +1.31 % | +4.31 % | 9.73 % | 16.14 % |
| own_pin | extracted as built, each load less the kit's Z capacitance, as if the kit's index counted the driving pin | 2352 | 8.13 % | -1.74 % | -5.53 % | 7.97 % | 8.23 % |
