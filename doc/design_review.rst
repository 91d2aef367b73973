Design review findings
======================

The plan was reviewed before design work. This table names each finding with the test or run that covers it, or says that it is not built yet. Cases from a second review of the plan, which simulated nothing, follow with the runs that checked them here.

First review
------------

=====  ===========================================================================  ===================================================================
No.    Finding                                                                      Test or run that covers it
=====  ===========================================================================  ===================================================================
DR1    With a fixed R C cap and a slope rule no disable arc could be written; the   Built as the disable estimator below (DE1 to DE8). Pull resistances
       constant part depends on slew and load.                                      are chosen per cell, corner, slew and load, convergence rules decide
                                                                                    each point, and ``reports/disable_tt_025C_1v80.md`` lists every
                                                                                    arc's figures for the six cells. Under the post-edge tail at tt every
                                                                                    point of einvp_1 converges, einvp_8 misses one point of 98, and the
                                                                                    other four miss 9 to 13, all on 1 to Z from the 282 ps slew up. Every
                                                                                    edge misses the opening check (DE5), so every disable arc is left
                                                                                    out and listed.
DR2    The kit's tables are faster than the C-extracted netlist by more than the    Measured, and the corner is left out. ``extract/extract.tcl``
       10 % median bound.                                                           extracts the six cells, and each extraction matches the kit's
                                                                                    subcircuit in ports, transistors and connections
                                                                                    (``tests/test_extraction.py`` fails a changed width, swapped ports,
                                                                                    a missing transistor and swapped gates). Signoff's reference median
                                                                                    of the extracted six-cell library at tt is 16.025 %, and of the CI
                                                                                    sample 19.812 %, so the tt corner is left out of both extracted
                                                                                    libraries and listed. Signoff's arcs check passed the extracted
                                                                                    tables against the extracted netlist (108 of 108). ``make
                                                                                    median-study`` (``reports/extracted/median_study_tt_025C_1v80.md``)
                                                                                    puts the cause mostly in the kit's load convention. With each load
                                                                                    less the kit's own Z capacitance the median over the kit's grid
                                                                                    falls from 15.73 % to 8.13 %. The kit's other model library gives
                                                                                    12.20 %, coupling capacitors off 12.84 %, no capacitor cards
                                                                                    11.74 % and the plain netlist 10.96 %. The extracted configurations
                                                                                    are not signed while their only corner is left out, and their row
                                                                                    says that this is the project's miss. The plain variant carries the
                                                                                    committed sample.
DR3    The sg13g2 Liberty files lack a driver waveform, name processes differently  Partly built. The Liberty default ramp is used where a header lacks the
       and use other units and supplies.                                            waveform, every unit comes from the header, process names map through
                                                                                    the kit description, and a kit named nokit fails
                                                                                    (``tests/test_liberty.py``, ``tests/test_kit.py``). Not built: the
                                                                                    header test on a sg13g2 file and the sg13g2 cells.
DR4    OpenSTA adds the driver's own pin capacitance to its net load.               Not built: the timed-path check stands in ``signoff/pending``. The
                                                                                    median study of DR2 bears on the choice. The kit's tables fit the
                                                                                    extracted netlist within 8.13 % once each load is taken less the
                                                                                    kit's own Z capacitance, against 15.73 % as indexed, so the kit
                                                                                    appears to index its tables by total net capacitance.
DR5    ABC cannot map with three-state cells alone, and OpenSTA binds a cell name   Not built: the bus-mux check stands in ``signoff/pending``.
       to the library read last.
DR6    Six cells in two variants exceed CI's time.                                  Built for CI: the sample is ebufn_1 and einvp_1 at
                                                                                    ``tt_025C_1v80``, in both variants; arcs, off-grid probes,
                                                                                    capacitance, admittance and disable are separate decks; ``.ci/run``
                                                                                    prints its wall time, each variant's part prints its own, and each
                                                                                    ``characterise`` prints the transients, wall time and ngspice CPU
                                                                                    time of its own work (DE7). On a clean clone pinned to two cores
                                                                                    ``.ci/run`` took 2353 s on the commit that added the corner step,
                                                                                    with 836 s for the plain part, 802 s for the extracted part and 345
                                                                                    s for the audit. The other corners run only under ``make``, all in
                                                                                    one pool with a thread per corner and the dearest deck first. The
                                                                                    pooled case of ``make bench``, ebufn_1 and einvp_1 at
                                                                                    ``tt_025C_1v80`` and ``ff_n40C_1v95``, took 3824 s at ``-j 1`` and
                                                                                    840 s at ``-j 8``, a speed-up of 4.55 against the aim of 6, because
                                                                                    each cell's arc rounds still run as two long decks
                                                                                    (``reports/bench_pool.md``). The run of three corners took 44 682 s
                                                                                    of ngspice CPU. Not built: the temperature runs, and the 16-point
                                                                                    run in one piece.
DR7    Z capacitance at one bias misses by 19 %, and Z differs with A.              Built. Z is measured at both data levels and the larger is written.
                                                                                    Every charge value is compared with the AC admittance of the same
                                                                                    pin and state averaged over 144 biases, within 0.05 fF (data
                                                                                    input), 0.30 fF (enable input) and 0.15 fF (three-state output), on
                                                                                    both netlists. Z's admittance is taken at 50 kHz, the time scale of
                                                                                    the charge ramp, because at 100 Hz the extracted ebufn_8 and
                                                                                    einvp_8 read 0.16 to 0.19 fF above their charge.
                                                                                    ``tests/test_admittance.py`` doubles the smallest value of each
                                                                                    class in the committed capacitance reports of both variants and
                                                                                    shows that it fails, and compares the admittance of a synthetic
                                                                                    junction with its closed form. ``tests/test_extraction.py`` runs
                                                                                    both measurements of Z on the extracted ebufn_1. The fault
                                                                                    ``z_cap_driver_on`` is caught by the three-state output bound.
DR8    A cache keyed by the deck text alone misses a changed netlist or kit.        ``tests/test_pool.py``: changing an included file changes the key; a
                                                                                    second run of ``make ci`` simulates nothing.
DR9    Two ``_ccsnoise`` files repeat two corners.                                  ``tests/test_liberty.py``: 16 corners from the 18 installed files.
                                                                                    The audit reads the attributes of all 18 files and runs one deck
                                                                                    for each cell at each of the 16 points, whose results both files of
                                                                                    a point are compared with. ``reports/audit.md`` counts the findings
                                                                                    of each file. ``make corners`` characterises each point once and
                                                                                    writes one library for it. Before any run it checks that each
                                                                                    cell's grid is the same in both files of a point
                                                                                    (``tests/test_corners.py`` fails a load index that differs).
                                                                                    ``ff_n40C_1v95`` was characterised so, and every item of
                                                                                    ``signoff/unfloat_sky130_corners.toml`` that names it passes, with
                                                                                    a kit median of 13.704 %. ``ss_n40C_1v60`` is not characterised
                                                                                    yet.
DR10   No kit file exists at -40 C or 125 C at the typical supply.                  Not built: the temperature runs stand in ``signoff/pending``.
=====  ===========================================================================  ===================================================================

Second review
-------------

=====  ===========================================================================  ===================================================================
Case   Finding                                                                      Outcome here
=====  ===========================================================================  ===================================================================
1      Cells and corners outside the CI sample would be written with no accuracy    Fixed for every cell that is characterised. The off-grid comparison
       check.                                                                       runs inside ``characterise`` for each cell and corner, adds index
                                                                                    points where interpolation misses, and ``write`` leaves out any arc
                                                                                    still outside 5 % or 2 ps and lists it. ``make`` then checks the
                                                                                    pending list and runs signoff. The first signoff run on the kit grid
                                                                                    showed the case: einvp_1's A to Z fall table read 5.7 % fast between
                                                                                    0.65 and 1.5 ns. The other cells and corners are not built and stand
                                                                                    in ``signoff/pending``.
2      The convergence rules accept a constant bias of R_on times the change of     Superseded. The quasi-static C(v) tail that fixed it first is replaced
       C(v) between the rail and the threshold, since V0 moves with R.              by a tail that starts at the same V0 as its run, so the bias does not
                                                                                    arise. The straight line through the raw crossings stays in the
                                                                                    disable report, where it reads 9.8 ps against a fitted 15.1 to 15.2 ps
                                                                                    on ebufn_1 (0 to Z, 10 ps slew), and ``tests/test_synthetic.py``
                                                                                    keeps the case on the instant synthetic driver, whose straight line
                                                                                    misses its release time.
=====  ===========================================================================  ===================================================================

Disable estimator
-----------------

A third review, of the changed disable method, ran short ngspice checks on ebufn_1  and einvp_1 at tt.

=====  ===========================================================================  ===================================================================
No.    Finding                                                                      Test or run that covers it
=====  ===========================================================================  ===================================================================
DE1    ``option reltol`` inside ``.control`` is lost at every ``reset``, so every   Fixed. Every deck sets its solver options on a ``.options`` line.
       deck ran at ngspice's default of 1e-3.                                       ``tests/test_solver_options.py`` shows that changing a deck's
                                                                                    ``reltol`` changes its number of time points, and that an ``option``
                                                                                    command before ``reset`` is lost. The solver check of every cell,
                                                                                    corner and edge runs inside ``characterise`` and is reported.
DE2    The model c + a R + b R ln R cannot carry a release spread over the ramp,    Fixed. The model has a 1/R term, eleven resistances span 32, and the
       and the leave-out rule accepted it with a 33 ps bias at 8.33 ns.             lowest R C is four input ramps. ``tests/test_synthetic.py`` runs the
                                                                                    linear release at the shortest ramp and at 8.3 ns with the loads of
                                                                                    ``ss_n40C_1v28``, and keeps the case without the 1/R term, which
                                                                                    must miss. The longest ramp installed is 16.7 ns, not 8.3 ns (10 ns
                                                                                    slews at ``ss_100C_1v40``, ``ss_n40C_1v35`` and ``ss_n40C_1v40``).
                                                                                    Under the post-edge tail that case passes at ``ss_n40C_1v35`` and
                                                                                    misses the solver check at the other two, which stand in
                                                                                    ``signoff/pending``. Slow-slew points of the real cells that do not
                                                                                    converge leave their arcs out, listed.
DE3    References and off-grid checks as first built cost more than CI's time.      Fixed, and restated by DE7. ``make ci`` probes the last interval of
                                                                                    each axis and the three cell centres of largest estimated curvature;
                                                                                    ``make`` probes all. No disable arc reaches its off-grid probes yet,
                                                                                    since every edge misses the opening check.
DE4    The held-current turn-off is set by the enable edge's coupling, not by the   Reported only, for every arc and slew, in the disable report. The
       driver.                                                                      synthetic drivers release the two edges at different known times
                                                                                    and are the reference for ``t_release`` (``tests/test_synthetic.py``).
=====  ===========================================================================  ===================================================================

Post-edge tail
--------------

A fourth review, of the change to a post-edge tail, ran short ngspice and OpenSTA checks of its own.

=====  ===========================================================================  ===================================================================
No.    Finding                                                                      Test or run that covers it
=====  ===========================================================================  ===================================================================
DE5    A tail opened 50 ps after the ramp opens before a release that comes         Built. The opening is the released gate's settling within 5 % of the
       through an internal enable inverter (einvp_8, 1 to Z, 10 ps: 57.1 ps         supply of its off level, plus 50 ps, per cell, corner, edge and slew.
       against 77.8 ps with a later opening, both accepted).                        At tt einvp_8 opens its 1 to Z tails 212 ps after the input midpoint
                                                                                    at 10 ps and returns 70.2 to 78.2 ps over the loads. The opening
                                                                                    check runs at the fastest slew and the smallest load of each edge,
                                                                                    and its moves are in the disable report. The late synthetic driver
                                                                                    (``tests/test_synthetic.py``) and the fault ``early_tail_opening``
                                                                                    guard the opening. At tt all twelve edges of the six cells miss the
                                                                                    check, by 0.21 ps (einvp_1, 1 to Z) to 2.72 ps (ebufn_8, 0 to Z), so
                                                                                    no disable arc is written.
DE6    A disable table over part of the slews is extrapolated by OpenSTA without    Built. An arc is written only when every point of the kit's index
       a timing failure.                                                            converges on both edges and both checks hold, and its row in
                                                                                    ``signoff/pending`` names the first point that does not converge, by
                                                                                    slew, load and edge, with its leave-out spread
                                                                                    (``tests/test_selection.py``). No written library holds a partial
                                                                                    disable table.
DE7    The post-edge tail needs about 2200 disable transients per cell and corner,  Built. A run and its tail share one transient as two instances of
       and the one-job benchmark in CI no longer fits 60 minutes on two cores.      the cell, so a cell at tt takes 1180 to 1202 disable transients,
                                                                                    and the benchmark left CI for ``make bench``. Each ``characterise``
                                                                                    prints its transients, wall time and ngspice CPU time, and
                                                                                    ``.ci/run`` its wall time, measured pinned to two cores in the
                                                                                    closing note of each landing.
DE8    The longest ramp installed is 16.7 ns, not 8.3 ns.                           The linear synthetic driver runs at the longest ramp read from the
                                                                                    installed files (``tests/test_synthetic.py``). It passes at
                                                                                    ``ss_n40C_1v35``, and its misses at ``ss_100C_1v40`` and
                                                                                    ``ss_n40C_1v40`` stand in ``signoff/pending``.
=====  ===========================================================================  ===================================================================
