Cost of one pool across cells and corners, written by `unfloat-audit --kit sky130 --build build bench-pool --corners tt_025C_1v80 ff_n40C_1v95 --variant plain --cells sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__einvp_1 --probes full --jobs-list 1 8 --report reports/bench_pool.md`.

Each run characterises ebufn_1 and einvp_1 at tt_025C_1v80 and ff_n40C_1v95, plain netlist, with the full set
of off-grid disable probes, in one pool fed by a thread per corner, in a fresh folder with an empty cache. The
pool runs the dearest deck first. Calibration and the synthetic drivers are not run. The speed-up is the wall
time at -j 1 over that of the row. The last column is wall time times jobs over the ngspice CPU time, 1.0 when
every job runs ngspice all the time.

    jobs  ngspice processes  transients     wall s  ngspice CPU s  speed-up  wall x jobs / CPU
       1                137       19110     3823.5         3729.8      1.00              1.025
       8                137       19110      840.4         4116.2      4.55              1.633

Every run started 137 ngspice processes and ran 19110 transients. The off-grid disable probes ran
for 1 of the 4 cell records.
