# unfloat-audit

unfloat-audit characterises the three-state timing arcs of the sky130_fd_sc_hd enable buffers and inverters in ngspice, compares them with the kit's Liberty, and writes a re-characterised Liberty that OpenSTA and Yosys read. Every number in a written table comes from the project's own ngspice runs.

The package writes SPICE decks from the templates in `src/unfloat_audit/decks/`, runs ngspice in batch with one process and one run folder a worker, caches what ngspice printed, and derives delays, slews, disable times and capacitances from the cache on every run. The reference manual is `doc/manual.rst`.

## Set-up and use

Two commands do all set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | creates the Python environment in `.venv` if missing, then for the plain and the extracted netlist in turn calibrates the bench, checks the capacitances against their admittance, characterises the six cells at the corner, writes and merges the corner library, writes the reports, writes the rows of the left-out arcs into `signoff/pending` and, for each variant named in `SIGNED_CELL_VARIANTS` (none at present), runs `signoff` on the six-cell library, then characterises the six cells at the other 15 corners on the plain netlist in one pool and signs them, and last audits every installed corner file of the kit on both netlists |
| `make test` | runs the unit tests (pytest) |

`make ci` is what CI runs after `make test`: the main job on the CI sample (ebufn_1 and einvp_1 on the plain netlist, ebufn_1 alone on the extracted one) with the reduced set of disable held runs and off-grid slews, then a second characterisation of each variant that must take every deck from the cache, then it prints `signoff/pending`. Each characterisation prints its transients, wall time and ngspice CPU time, in all and for each cell. `.ci/run` installs what it needs and calls both. `make synthetic` runs only the calibration and the synthetic drivers, `make capacitance` only the capacitance check, and `make bench` the benchmark. `make median-study` writes the study of the extracted median. `make variant VARIANT=extracted` runs one variant through its signoff step, and `make VARIANTS=plain` runs the main job on one variant. `make corners CORNERS="tt_100C_1v80 ss_100C_1v40"` runs the corner step on the points named, and `CORNERS=none` leaves it out. A single step such as `make characterise` takes `VARIANT`, which is `plain` unless given.

The build today covers the six cells at `tt_025C_1v80` on the kit's plain netlist and on the netlist that the project's Magic script extracts from the kit's layout, and the audit of the kit's attributes, Z capacitance and load index in all 18 installed corner files on both. The disable arcs are written as the limit over the load, over the slew index alone. At `tt_025C_1v80` five of the six cells' disable arcs are written on each netlist. ebufn_2's on the plain netlist and einvp_1's on the extracted one miss the opening check by 0.03 and 0.02 ps and are listed (`reports/disable_tt_025C_1v80.md`, `reports/extracted/disable_tt_025C_1v80.md`, from `make variant SET=all PROBES=full` on each netlist). The committed CI sample holds the disable arcs of ebufn_1 and einvp_1. The extracted library's only corner misses signoff's 10 % median (16.025 %), so it is left out, listed, and not signed. Everything else in the specification, and every arc left out, stands in `signoff/pending`.

Each of the other 15 corners is characterised on the plain netlist, in one `make corners` run that took nine points from the cache of earlier runs, all with the kit's ngspice initialisation. At `ff_100C_1v65`, `ff_n40C_1v56`, `ff_n40C_1v65`, `ff_n40C_1v76`, `ff_n40C_1v95`, `ss_n40C_1v60` and `ss_n40C_1v76` signoff passes every item of the corner configuration, and `ff_n40C_1v95` holds all 18 arcs. At `tt_100C_1v80`, `ff_100C_1v95` and the six other `ss` points signoff's enable runs start from a recent disable, where the tables start from Z held at the rail, and those libraries stay out of the corner configuration with both figures in `signoff/pending`. At the tt and ff points at 100 °C every disable arc is left out, nearly all by the opening check, and at seven `ss` points every disable arc is left out by the linear synthetic driver (`reports/corners.md`).

## Tools the project needs

| Tool | Use |
|---|---|
| Python 3.11 with venv | the package; numpy, scipy, matplotlib and liberty-parser come from PyPI |
| ngspice | every simulation |
| Magic | extracts the cells from the kit's layouts with `extract/extract.tcl` and the kit's `sky130A.magicrc` |
| `signoff` | the project's sign-off, configured in `signoff/unfloat_sky130_cells.toml` (six cells at the typical corner), `signoff/unfloat_sky130_corners.toml` (six cells at the other corners) and `signoff/unfloat_sky130.toml` (CI sample, rebuilt sample and faults) |
| the sky130A kit in `$PDK_ROOT` | Liberty corners, cell netlists and layouts, the Magic set-up, the combined device models and the ngspice initialisation `libs.tech/ngspice/spinit`, which every run reads as its `.spiceinit` |

`signoff run signoff/unfloat_sky130_cells.toml -D variant=plain` judges the six-cell library that `make` writes from the plain netlist, and `signoff run signoff/unfloat_sky130.toml -D variant=plain` the CI sample that `make ci` writes. With `-D variant=extracted` the same configurations judge the extracted libraries. Make does not run those two while the extracted corner is left out, because signoff stops a configuration in which no corner has a library; `signoff/pending` holds the medians that left it out. Make does not run the six-cell configuration on the plain netlist either, because signoff's run of einvp_8's enable fall between points starts from a short hold of Z after a recent disable and disagrees with the project's bench, which starts from Z held at the rail (`miss:signoff:cells_plain_unsigned`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, and no release is cut while that list holds a row.

## Commands

| Command | What it does |
|---|---|
| `unfloat-audit corners` | lists the installed Liberty corners, keyed by operating conditions |
| `unfloat-audit calibrate` | runs the two ideal RC circuits and checks them |
| `unfloat-audit synthetic --corner C` | runs the disable method on the four synthetic drivers and checks each release time within 1 ps |
| `unfloat-audit capacitance --corner C --cells ... [--report F]` | checks every pin capacitance against its AC admittance averaged over the swing, one bound per pin class, and writes the report and a CSV beside it |
| `unfloat-audit characterise --corner C ... --cells ... [--probes full\|ci]` | checks each corner file, calibrates, checks the disable method on the synthetic drivers and the capacitances at each corner, then measures every arc at every corner named, all in one pool; `ci` runs the disable held runs at the fastest and slowest slew and the disable off-grid check in the last slew interval only |
| `unfloat-audit write --corner C --cells ...` | writes one Liberty cell file each and the corner header, leaving out what misses a bound |
| `unfloat-audit report --corner C --output F --cells-output G` | writes the disable report of a corner, and the capacitance and off-grid report |
| `unfloat-audit check-pending --corner C --cells ... [--check]` | writes the rows of what write left out for those cells into `signoff/pending`, replacing that corner's and variant's rows; with `--check` it changes nothing and fails where the list differs |
| `unfloat-audit audit --corner C --variants V ... --cells ... --signed V ... --signoff-report G --pictures D --output E` | compares `three_state`, `function`, the enable arcs' `timing_type`, `timing_sense` and `related_pin`, `pg_pin` and Z `capacitance` of every installed corner file with ngspice runs at each of its 16 points on each netlist variant, compares the pin capacitances at corner C with the kit's, draws the error histograms of each variant's tables against the kit's at corner C, quotes signoff's median of each signed variant from G, which holds `{variant}`, tables the medians at each point of `--points`, and writes `audit.md`, `audit_findings.csv` and `audit_capacitance.csv` into E |
| `unfloat-audit median-study --corner C --cells ... --output F` | compares the combinational and enable arcs at the kit's grid with the kit's tables, taking the extracted and plain variants from their characterisation and simulating the extracted netlist without coupling capacitors, without capacitor cards, with the kit's other model library and with each load less the kit's Z capacitance, and writes each option's median error to F |
| `unfloat-audit bench --corner C --cells ... [--jobs-list 1 N]` | characterises each cell from an empty cache at each job count and prints transients, ngspice processes, wall time and the ratio of wall time to ngspice CPU time |
| `unfloat-audit bench-pool --corners C ... --cells ... [--jobs-list 1 N]` | characterises every cell at every corner in one pool from an empty cache at each job count and prints the speed-up over the first count and wall time times jobs over ngspice CPU time |
| `unfloat-audit corners-report --signoff-report G ... --output F [--failed P ...]` | writes a row per point with the cells and arcs written and left out, signoff's kit median and verdict, and the worst off-grid error of each arc class, marks the points P as failed, and tables the enable delays' spread between the held and the floating start of Z |

Every command that simulates a cell takes `--variant plain`, the default, or `--variant extracted`, which extracts the cell from the kit's layout first and stops if the extraction differs from the kit's subcircuit. `-j N` sets the number of ngspice processes (default: the number of cores). `make` runs the package from `src/` with `python -m unfloat_audit`.
