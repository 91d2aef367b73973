Design review findings
======================

The plan was reviewed before design work. This table names each finding with the test or run that covers it, or says that it is not built yet. Cases from a second review of the plan, which simulated nothing, follow with the runs that checked them here.

First review
------------

=====  ===========================================================================  ===================================================================
No.    Finding                                                                      Test or run that covers it
=====  ===========================================================================  ===================================================================
DR1    With a fixed R C cap and a slope rule no disable arc could be written; the   Built as the disable estimator below (DE1 to DE16). Pull
       constant part depends on slew and load.                                      resistances are chosen per cell, corner, slew and load, and the
                                                                                    written value is the limit of the cell's part as the load grows
                                                                                    without bound, fitted over loads of four to 256 times the kit's
                                                                                    largest disable load. At tt every limit of both edges of the six
                                                                                    cells converges on both netlists, most by 16L and the slowest 0 to
                                                                                    Z slews of einvp_1 and einvp_8 by 128L, and held runs agree with
                                                                                    the limits within 0.86 of their allowance (plain) and 0.91
                                                                                    (extracted). Five disable arcs are written on each netlist.
                                                                                    ebufn_2's on the plain netlist and einvp_1's on the extracted one
                                                                                    miss the opening check, by 0.23 and 0.22 ps against 0.2 ps, and are
                                                                                    listed. At the kit's own loads every edge had missed it
                                                                                    (``reports/disable_tt_025C_1v80.md`` and
                                                                                    ``reports/extracted/disable_tt_025C_1v80.md``).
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
                                                                                    12.20 %, coupling capacitors off 12.84 %, no capacitor cards 11.74
                                                                                    % and the plain netlist 10.96 %. The extracted configurations are
                                                                                    not signed while their only corner is left out, and their row says
                                                                                    that this is the project's miss. The plain variant carries the
                                                                                    committed sample.
DR3    The sg13g2 Liberty files lack a driver waveform, name processes differently  Partly built. The Liberty default ramp is used where a header lacks
       and use other units and supplies.                                            the waveform, every unit comes from the header, process names map
                                                                                    through the kit description, and a kit named nokit fails
                                                                                    (``tests/test_liberty.py``, ``tests/test_kit.py``). Not built: the
                                                                                    header test on a sg13g2 file and the sg13g2 cells.
DR4    OpenSTA adds the driver's own pin capacitance to its net load.               Fails on the written library where a three-state net carries little
                                                                                    wire, because the tables place the load outside the cell. The
                                                                                    timed-path check is not built and stands in ``signoff/pending``.
                                                                                    The median study of DR2 bears on the choice. The kit's tables fit
                                                                                    the extracted netlist within 8.13 % once each load is taken less
                                                                                    the kit's own Z capacitance, against 15.73 % as indexed, so the kit
                                                                                    appears to index its tables by total net capacitance.
DR5    ABC cannot map with three-state cells alone, and OpenSTA binds a cell name   Not built: the bus-mux check stands in ``signoff/pending``.
       to the library read last.
DR6    Six cells in two variants exceed CI's time.                                  Built for CI: the sample is ebufn_1 and einvp_1 at ``tt_025C_1v80``
                                                                                    on the plain netlist and ebufn_1 alone on the extracted one; arcs,
                                                                                    off-grid probes, capacitance, admittance and disable are separate
                                                                                    decks, and the disable work runs beside the arc rounds in the same
                                                                                    pool; ``.ci/run`` prints its wall time, each variant's part prints
                                                                                    its own, and each ``characterise`` prints the transients, wall time
                                                                                    and ngspice CPU time of its own work, in all and for each cell
                                                                                    (DE7). On a clean clone pinned to two cores ``.ci/run`` took 2527 s
                                                                                    under the limit over the load (DE11), against 2353 s on the commit
                                                                                    that added the corner step, and 1170 s for commit 07854a4, with a
                                                                                    corner run at the lowest priority on all eight cores beside it. The
                                                                                    other corners run only under ``make``, all in one pool with a
                                                                                    thread per corner and the dearest deck first. Arc and off-grid
                                                                                    decks are cut to a bounded estimated cost. The pooled case of
                                                                                    ``make bench``, ebufn_1 and einvp_1 at ``tt_025C_1v80`` and
                                                                                    ``ff_n40C_1v95``, took 6523 s at ``-j 1`` beside other work and 728
                                                                                    s at ``-j 8`` alone, with wall time times jobs over ngspice CPU at
                                                                                    1.155, about 7.3 against a lone single job
                                                                                    (``reports/bench_pool.md``). The run of three corners before the
                                                                                    limit over the load took 44 682 s of ngspice CPU, and the first run
                                                                                    of four points under it 3915 s of wall time and 28 109 s of ngspice
                                                                                    CPU at eight jobs. The run of the 15 other points at seven jobs,
                                                                                    with nine from the cache, took 9875 s and 48 492 s for its
                                                                                    characterisation. Not built: the temperature runs, and a 16-point
                                                                                    run from an empty cache.
DR7    Z capacitance at one bias misses by 19 %, and Z differs with A.              Built. Z is measured at both data levels and the larger is written.
                                                                                    Every charge value is compared with the AC admittance of the same
                                                                                    pin and state averaged over 144 biases, within 0.05 fF (data
                                                                                    input), 0.30 fF (enable input) and 0.15 fF (three-state output), on
                                                                                    both netlists. Z's admittance is taken at 50 kHz, the time scale of
                                                                                    the charge ramp, because at 100 Hz the extracted ebufn_8 and
                                                                                    einvp_8 read 0.16 to 0.19 fF above their charge.
                                                                                    The inputs' admittance is taken at 1 kHz, because at 1 MHz
                                                                                    ebufn_1's data input at ``ss_n40C_1v28`` read 0.958 fF against
                                                                                    1.102 fF by charge, and 1.102 fF at 1 kHz; ``tests/test_admittance.py``
                                                                                    runs that pin at both frequencies.
                                                                                    ``tests/test_admittance.py`` doubles the smallest value of each
                                                                                    class in the committed capacitance reports of both variants and
                                                                                    shows that it fails, and compares the admittance of a synthetic
                                                                                    junction with its closed form. ``tests/test_extraction.py`` runs
                                                                                    both measurements of Z on the extracted ebufn_1. The fault
                                                                                    ``z_cap_driver_on`` is caught by the three-state output bound.
DR8    A cache keyed by the deck text alone misses a changed netlist or kit.        ``tests/test_pool.py``: changing an included file changes the key;
                                                                                    a second run of ``make ci`` simulates nothing.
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
                                                                                    pending list and runs signoff. The first signoff run on the kit
                                                                                    grid showed the case: einvp_1's A to Z fall table read 5.7 % fast
                                                                                    between 0.65 and 1.5 ns. The other cells and corners are not built
                                                                                    and stand in ``signoff/pending``.
2      The convergence rules accept a constant bias of R_on times the change of     Superseded. The quasi-static C(v) tail that fixed it first is
       C(v) between the rail and the threshold, since V0 moves with R.              replaced by a tail that starts at the same V0 as its run, so the
                                                                                    bias does not arise. The straight line through the raw crossings
                                                                                    read 9.8 ps against a fitted 15.1 to 15.2 ps on ebufn_1 (0 to Z, 10
                                                                                    ps slew) under the post-edge tail at the kit's loads. It went with
                                                                                    the per-point tables when the disable arcs became the limit over
                                                                                    the load, and so did its test on the instant synthetic driver.
=====  ===========================================================================  ===================================================================

Disable estimator
-----------------

A third review, of the changed disable method, ran short ngspice checks on ebufn_1  and einvp_1 at tt.

=====  ===========================================================================  ===================================================================
No.    Finding                                                                      Test or run that covers it
=====  ===========================================================================  ===================================================================
DE1    ``option reltol`` inside ``.control`` is lost at every ``reset``, so every   Fixed. Every deck sets its solver options on a ``.options`` line.
       deck ran at ngspice's default of 1e-3.                                       ``tests/test_solver_options.py`` shows that changing a deck's
                                                                                    ``reltol`` changes its number of time points, and that an
                                                                                    ``option`` command before ``reset`` is lost. The solver check of
                                                                                    every cell, corner and edge runs inside ``characterise`` and is
                                                                                    reported.
DE2    The model c + a R + b R ln R cannot carry a release spread over the ramp,    Fixed. The model has a 1/R term, eleven resistances span 32, and
       and the leave-out rule accepted it with a 33 ps bias at 8.33 ns.             the lowest R C is four input ramps. ``tests/test_synthetic.py``
                                                                                    runs the linear release at the shortest ramp and at 8.3 ns with the
                                                                                    loads of ``ss_n40C_1v28``, and keeps the case without the 1/R term,
                                                                                    which must miss. The longest ramp installed is 16.7 ns, not 8.3 ns
                                                                                    (10 ns slews at ``ss_100C_1v40``, ``ss_n40C_1v35`` and
                                                                                    ``ss_n40C_1v40``). Under the post-edge tail that case passes at
                                                                                    ``ss_n40C_1v35`` and misses the solver check at the other two,
                                                                                    which stand in ``signoff/pending``. Slow-slew points of the real
                                                                                    cells that do not converge leave their arcs out, listed.
DE3    References and off-grid checks as first built cost more than CI's time.      Restated by DE7 and DE11. ``make ci`` runs the held runs at the
                                                                                    fastest and the slowest slew and the disable off-grid check in the
                                                                                    last slew interval only; ``make`` runs every slew and interval.
DE4    The held-current turn-off is set by the enable edge's coupling, not by the   Reported only, for every arc and slew, in the disable report. The
       driver.                                                                      synthetic drivers release the two edges at different known times
                                                                                    and are the reference for ``t_release``
                                                                                    (``tests/test_synthetic.py``).
=====  ===========================================================================  ===================================================================

Post-edge tail
--------------

A fourth review, of the change to a post-edge tail, ran short ngspice and OpenSTA checks of its own.

=====  ===========================================================================  ===================================================================
No.    Finding                                                                      Test or run that covers it
=====  ===========================================================================  ===================================================================
DE5    A tail opened 50 ps after the ramp opens before a release that comes         Built. The opening is the released gate's settling within 5 % of
       through an internal enable inverter (einvp_8, 1 to Z, 10 ps: 57.1 ps         the supply of its off level, plus 50 ps, per cell, corner, edge and
       against 77.8 ps with a later opening, both accepted).                        slew. The opening check now runs at the fastest slew at 4L, where
                                                                                    it holds: at tt ebufn_1 and einvp_1 move their constants by 0.024
                                                                                    to 0.156 ps on both netlists in the CI sample run. The late
                                                                                    synthetic driver (``tests/test_synthetic.py``) and the fault
                                                                                    ``early_tail_opening`` guard the opening. At the kit's own loads
                                                                                    every edge missed the check, which is why the loads start at 4L.
DE6    A disable table over part of the slews is extrapolated by OpenSTA without a  Built. A disable arc is written only when every slew of both edges
       timing failure.                                                              converges over the load and every check holds, and its row in
                                                                                    ``signoff/pending`` names the first failing slew and edge with the
                                                                                    figure that failed (``tests/test_selection.py``). No written
                                                                                    library holds a partial disable table.
DE7    The post-edge tail needs about 2200 disable transients per cell and corner,  Built. A run and its tail share one transient as two instances of
       and the one-job benchmark in CI no longer fits 60 minutes on two cores.      the cell. Each ``characterise`` prints its transients, wall time
                                                                                    and ngspice CPU time, in all and for each cell, and ``.ci/run`` its
                                                                                    wall time, measured pinned to two cores in the closing note of each
                                                                                    landing. DE11 restates the budget for the limit over the load.
DE8    The longest ramp installed is 16.7 ns, not 8.3 ns.                           The linear synthetic driver runs at the longest ramp read from the
                                                                                    installed files (``tests/test_synthetic.py``). Under the limit over
                                                                                    the load it misses at all three corners that hold the 16.7 ns ramp,
                                                                                    because the last doubling of the load still moves its constant 4 to
                                                                                    10 ps at 256L while the limit lies within 0.44 ps of the release,
                                                                                    and the miss stands in ``signoff/pending``.
=====  ===========================================================================  ===================================================================

Limit over the load, and the load convention
--------------------------------------------

A fifth review, of the change to the limit over the load and of the load convention, ran short ngspice, OpenSTA and Yosys checks of its own (DE9 to DE13). A sixth, of a change that was then withdrawn, worked from the kit's files, the study and signoff's help (DE14 to DE16).

=====  ===========================================================================  ===================================================================
No.    Finding                                                                      Test or run that covers it
=====  ===========================================================================  ===================================================================
DE9    A fixture of minus the written Z capacitance on Z, meant to tell signoff     Withdrawn. The tables keep signoff's convention, the load outside
       the total-net-capacitance convention, leaves a net negative capacitance in   the cell, and the manual states it. Built: the audit reports the
       signoff's benches, and OpenSTA refuses a negative load.                      kit's load index on every installed file, its smallest Z load 0.5
                                                                                    fF plus its own Z capacitance (``reports/audit.md``). Not built: the
                                                                                    per-path figure of the timed-path check, which stands in
                                                                                    ``signoff/pending`` (``unbuilt:busmux:timed_paths``).
DE10   A disable arc with one-dimensional delay tables and no transition group      Built. Each disable arc carries scalar ``rise_transition`` and
       makes OpenSTA warn about missing rise and fall transitions.                  ``fall_transition`` of zero, with the reason in the manual.
                                                                                    ``tests/test_writer.py`` has OpenSTA read a written library that
                                                                                    holds a disable arc and fails on any warning, and shows the two
                                                                                    warnings when the transitions are cut out. Yosys reads the same
                                                                                    file. Signoff's ``liberty`` check reads the committed sample, which
                                                                                    holds the disable arcs of ebufn_1 and einvp_1.
DE11   The CI budget was not recomputed for disable transients at 4L to 16L and     Built. CI runs the held runs at the fastest and the slowest slew
       held runs of 24 ns.                                                          and the disable off-grid check in the last slew interval, and the
                                                                                    extracted CI sample is ebufn_1 alone. The resistance ladder keeps
                                                                                    its eleven rungs. A clean-clone ``.ci/run`` of commit 092ed4a with
                                                                                    an empty HOME, pinned to two cores with other work on the other
                                                                                    six, took 2527 s. Of that the plain part took 1283 s, with the two
                                                                                    cells' characterisation at 995 s of wall time and 1667 s of ngspice
                                                                                    CPU and SIGNOFF PASS with faults 6 of 6. The extracted part took
                                                                                    454 s and the audit 369 s.
DE12   Indexing by total net capacitance less the kit's Z capacitance would ask     Falls with DE9: the load outside the cell is the index itself on
       for negative loads at sg13g2 ``typ_1p20V_25C``.                              every kit. Not built: the sg13g2 header test stands in
                                                                                    ``signoff/pending`` (``unbuilt:sg13g2:cells``).
DE13   The plan's 33 CPU-hours for the main job did not match the three-point       Restated from the runs at tt, six jobs each. The plain netlist took
       corner run.                                                                  1884 s of wall time and 9806 s of ngspice CPU, with the first two
                                                                                    arc rounds taken from the cache of an interrupted run, and the
                                                                                    extracted netlist 2631 s and 13 581 s for 21 112 transients. The
                                                                                    disable work of a cell and netlist took 978 to 1386 transients. The
                                                                                    16-point run has not been made under the limit over the load.
DE14   Setting signoff's ``unlike_kit`` on the corners whose kit tables carry the   Withdrawn. Signoff's ``reference`` stays the gate. The extracted
       offset would switch the ``reference`` check off everywhere and move the      corner stays out of both extracted libraries and is listed with its
       gate to the one frame that passes.                                           median in ``signoff/pending``.
DE15   The IHP tables start at 1 fF plus the edge's own rise or fall capacitance,   Built on sky130 and tested on a sg13g2 table: the audit derives each
       not plus ``capacitance``.                                                    table's offset and names the attribute it matches
                                                                                    (``tests/test_audit.py``). The audit does not run on the installed
                                                                                    sg13g2 files yet (``unbuilt:sg13g2:cells``,
                                                                                    ``miss:audit:sg13g2_max_capacitance_precision``).
DE16   Interpolating the kit at the load plus its Z capacitance leaves the largest  Built. The median in the kit's convention counts the entries past the
       load of every table outside the kit's index.                                 kit's index and leaves them out, as a figure that gates nothing
                                                                                    (``reports/audit.md``).
=====  ===========================================================================  ===================================================================
