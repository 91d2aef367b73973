Design review findings
======================

The plan was reviewed before design work. This table names each finding with the test or run that covers it, or says that it is not built yet. Cases from a second review of the plan, which simulated nothing, follow with the runs that checked them here.

First review
------------

=====  ===========================================================================  ===================================================================
No.    Finding                                                                      Test or run that covers it
=====  ===========================================================================  ===================================================================
DR1    With a fixed R C cap and a slope rule no disable arc could be written; the  Partly built. Pull resistances are chosen per cell, corner, slew and
       constant part depends on slew and load.                                     load, convergence rules decide each point, and the report lists the
                                                                                   spread of every point (``reports/disable_tt_025C_1v80.md``). The
                                                                                   instant-release synthetic driver is recovered within 1 ps
                                                                                   (``tests/test_synthetic.py`` and each ``characterise``). Not built:
                                                                                   the linear-release synthetic driver and the case at the slowest slew
                                                                                   of ``ss_n40C_1v28``. On ebufn_1 at tt the pair constants still drift
                                                                                   with R, so both cells' disable arcs are left out and listed.
DR2    The kit's tables are faster than the C-extracted netlist by more than the    Not built: the extracted variant stands in ``signoff/pending``.
       10 % median bound.
DR3    The sg13g2 Liberty files lack a driver waveform, name processes differently  Partly built. The Liberty default ramp is used where a header lacks the
       and use other units and supplies.                                            waveform, every unit comes from the header, process names map through
                                                                                   the kit description, and a kit named nokit fails
                                                                                   (``tests/test_liberty.py``, ``tests/test_kit.py``). Not built: the
                                                                                   header test on a sg13g2 file and the sg13g2 cells.
DR4    OpenSTA adds the driver's own pin capacitance to its net load.              Not built: the timed-path check stands in ``signoff/pending``.
DR5    ABC cannot map with three-state cells alone, and OpenSTA binds a cell name   Not built: the bus-mux check stands in ``signoff/pending``.
       to the library read last.
DR6    Six cells in two variants exceed CI's time.                                  Built for CI: the sample is ebufn_1 and einvp_1 at ``tt_025C_1v80``;
                                                                                   arcs, off-grid probes, capacitance and disable are separate decks;
                                                                                   ``.ci/run`` prints its wall time. Not built: the benchmark and the
                                                                                   temperature runs.
DR7    Z capacitance at one bias misses by 19 %, and Z differs with A.              Partly built: Z is measured at both data levels and the larger is
                                                                                   written (``tests/test_capacitance.py``). Not built: the AC second
                                                                                   measurement and the bounds per pin class.
DR8    A cache keyed by the deck text alone misses a changed netlist or kit.        ``tests/test_pool.py``: changing an included file changes the key; a
                                                                                   second run of ``make ci`` simulates nothing.
DR9    Two ``_ccsnoise`` files repeat two corners.                                  ``tests/test_liberty.py``: 16 corners from the 18 installed files.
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
2      The convergence rules accept a constant bias of R_on times the change of     Fixed. The tail from the measured C(v) is subtracted at every point
       C(v) between the rail and the threshold, since V0 moves with R.              and an extra capacitance is fitted, for real cells and the synthetic
                                                                                   driver alike. The synthetic-driver decks that ``unfloat-audit
                                                                                   characterise`` runs first show the case in ngspice: with a release
                                                                                   of 30 ps and a junction of 1.85 fF near 0.1 V and 1.14 fF near
                                                                                   1.7 V, the straight line through the raw crossings reads 23.6 to
                                                                                   24.3 ps for 0 to Z and 32.9 to 33.0 ps for 1 to Z at both loads,
                                                                                   and the subtracted fit is within 0.52 ps of 30 ps.
                                                                                   ``tests/test_disable.py`` keeps the case with a known two-level C(v)
                                                                                   and R_on = 8.4 kOhm, where the raw intercept is off by 16.8 ps.
=====  ===========================================================================  ===================================================================
