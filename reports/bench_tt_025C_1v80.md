Characterisation cost per cell, written by `unfloat-audit --kit sky130 --build build bench --corner tt_025C_1v80 --variant plain --cells sky130_fd_sc_hd__ebufn_1 --probes full --jobs-list 1 8 --report reports/bench_tt_025C_1v80.md`.

Each run characterises one cell at tt_025C_1v80, plain netlist, with the full set of off-grid disable probes,
in a fresh folder with an empty cache. It covers the capacitance, the arc rounds with their off-grid runs, and
the disable openings, solver check, grid and opening check. The off-grid disable probes run only where the
disable tables converge on both edges. Calibration and the synthetic drivers are not run. Wall time is taken around the
characterisation. CPU time is the user and system time of the ngspice processes, summed.

sky130_fd_sc_hd__ebufn_1

    jobs  ngspice processes  transients     wall s  ngspice CPU s  wall / CPU
       1                 26        1860      504.4          494.7       1.020
       8                 26        1860      124.7          474.2       0.263

Every run started 26 ngspice processes and ran 1860 transients.
The disable tables did not converge on both edges, so no off-grid disable probe ran and none is in these figures.
