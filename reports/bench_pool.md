Cost of one pool across cells and corners, written by `unfloat-audit --kit sky130 --build /work/bench-build bench-pool --corners tt_025C_1v80 ff_n40C_1v95 --variant plain --cells sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__einvp_1 --probes full --jobs-list 1 8 --report /work/bench-build/bench_pool.md`.

Each run characterises ebufn_1 and einvp_1 at tt_025C_1v80 and ff_n40C_1v95, plain netlist, with the full set
of off-grid disable probes, in one pool fed by a thread per corner, in a fresh folder with an empty cache. The
pool runs the dearest deck first. Calibration and the synthetic drivers are not run. The speed-up is the wall
time at -j 1 over that of the row. The last column is wall time times jobs over the ngspice CPU time, 1.0 when
every job runs ngspice all the time.

    jobs  ngspice processes  transients     wall s  ngspice CPU s  speed-up  wall x jobs / CPU
       1                291       16073     6522.6         6176.9      1.00              1.056
       8                291       16073      727.9         5040.9      8.96              1.155

Every run started 291 ngspice processes and ran 16073 transients. The off-grid disable probes ran
for 4 of the 4 cell records.
