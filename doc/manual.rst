unfloat-audit reference manual
==============================

Design
------

unfloat-audit measures the three-state arcs of the sky130_fd_sc_hd enable buffers and inverters in ngspice and writes them as Liberty. A kit description, ``kits/sky130.toml``, names the cells, their ports and enable polarity, the supplies, the model library and the mapping from Liberty process names to model sections. Nothing in the code assumes sky130 names.

Each installed Liberty file of the kit is read for its header. Corners are keyed by process, voltage and temperature, so the 18 installed files give 16 corners. The header gives the thresholds, the slew derate, the units, the driver waveform and the operating conditions. A header without ``normalized_driver_waveform`` gets Liberty's default, a straight ramp whose slew thresholds lie one table slew apart. A missing threshold, derate or unit stops the run with the file and attribute named.

The benches are SPICE templates filled by Python string substitution. Each deck loads the combined model library once, includes one netlist and steps through its points with ``alter`` and ``alterparam``. ngspice runs one thread a process and one process a worker, each worker in its own folder under ``build/run``. The cache under ``build/cache`` holds what ngspice printed, keyed by a hash of the deck, of every file that it includes (followed through ``.include`` and ``.lib``) and of the ngspice version. Every derived figure is computed again from the cache on each run.

Normal operation
----------------

``make`` runs the main job on the six cells and ``make test`` the unit tests. ``make ci`` runs the same steps on the CI sample, ebufn_1 and einvp_1 on the plain netlist and ebufn_1 alone on the extracted one, with the disable held runs at the fastest and slowest slew and the disable off-grid check in the last slew interval, then characterises the sample again, which must take every deck from the cache. The make variable ``SET`` chooses the cells (``all`` or ``sample``), and with them the folders, the reports and the signoff configuration. Both run every step up to signoff once for each netlist variant in ``VARIANTS``, ``plain`` and then ``extracted``, each in a make of its own, and then one audit of both. A single step such as ``make characterise`` takes the variant from ``VARIANT``, which is ``plain`` unless given. ``make`` then characterises the other corners on the plain netlist (Corners, below), which ``make ci`` leaves out.

=======  ==========================  ======================================  =====================================  ==========================================
SET      Cells                       Library                                 Reports                                Signoff configuration
=======  ==========================  ======================================  =====================================  ==========================================
all      the six of the kit          ``build/lib/<variant>/<corner>.lib``    ``reports/``, ``reports/extracted/``   ``signoff/unfloat_sky130_cells.toml``
sample   ebufn_1 and einvp_1, and    ``build/lib/<variant>/sample/``         ``build/reports/sample/``              ``signoff/unfloat_sky130.toml``
         ebufn_1 alone if extracted  ``<corner>.lib``
=======  ==========================  ======================================  =====================================  ==========================================

The main job runs these steps.

=====================  ==========================================================================================
Step                   What happens
=====================  ==========================================================================================
netlist                the kit's subcircuit copied, or the cell extracted from the kit's layout by Magic and compared
                       with that subcircuit; a difference stops the run
calibrate              the two ideal RC circuits of Lab 03, Part 1; a miss stops the run
synthetic drivers      the disable method on four drivers of known release; a miss of more than 1 ps stops
                       ``make synthetic``, and within ``characterise`` leaves the corner's disable arcs out
capacitance            charge over swing of every pin against its admittance average; a miss stops
                       ``make capacitance``, and within ``characterise`` leaves the cell out at that corner
arcs and off-grid      combinational and enable tables on the cell's kit grid, refined where interpolation misses
disable                the held runs and openings, the solver check, then eleven pull resistances with their
                       post-edge tails at each of four to 256 times the kit's largest load for every slew, the
                       opening check, the held-run check and the slews between index points; it runs beside the
                       arc rounds in the same pool
write and merge        one cell file each, merged by make under the corner header
report                 ``disable_<corner>.md``, ``cells_<corner>.md`` and ``capacitance_<corner>.md`` with its CSV,
                       under ``extracted/`` for the extracted variant
check-pending          the rows of the set's left-out arcs written to ``signoff/pending``, or, in CI, checked
                       against it
sign                   ``signoff run`` on the set's configuration with ``-D variant=<variant>``, for the variants
                       that ``SIGNED_VARIANTS`` (sample) or ``SIGNED_CELL_VARIANTS`` (six cells) name
corners                the other corners in one characterisation, then a library, reports and a pending
                       check per corner, one signoff run and ``reports/corners.md``
audit                  after both variants and the corners, every installed corner file of the set's cells
                       against the transistors of each variant, the pin capacitances, the histograms and the
                       medians at every point
=====================  ==========================================================================================

Long runs print a line for every deck done with the count still to do.

Corners
-------

``make`` characterises the six cells at every installed corner other than ``tt_025C_1v80`` on the plain netlist. The make variable ``CORNERS`` chooses them. It is ``all`` under ``make``, the list of the kit's points read when the recipe runs, less the typical one. It is ``none`` under ``make ci``, and it may be a list of names. Each point takes its device models, supply, temperature, thresholds, driver waveform and index grid from its own file. The two ``_ccsnoise`` files share the run and the library of their point.

Before any run, each point is checked. Its process must map to a model section of the kit description, every cell's grid must be the same in every file of the point, and every cell must have the same slew index. A miss stops the run with the file named. A header without a threshold has already stopped it when the corners were listed.

All points go to one ``unfloat-audit characterise`` with a thread for each point. Each thread runs the synthetic drivers at its point's ramps, the capacitance check, the arc rounds and the disable bench, in that order, as at the typical corner. Every thread hands its decks to one pool, whose workers take the dearest deck first, so that the rounds of one cell or point never wait on another's slowest deck. A deck's cost for this order is its time points, each ``tran`` command's stop time over its largest step, times the transistors of the netlists it includes. The first failure of any deck stops the pool for every point, and the decks already simulated stay in the cache.

Two checks that stop a single-corner step leave parts out instead within ``characterise``, so that one point does not stop the others. A synthetic driver that misses at a point leaves every disable arc of that point out, with the miss in its pending row. A capacitance that misses its bound leaves the cell out of that point's library, with its row keyed ``cell:``.

Each point is then written under ``build/lib/plain/<corner>/``, merged into ``build/lib/plain/<corner>.lib``, reported under ``reports/corners/``, and its rows in ``signoff/pending`` written. A point whose library, reports or rows fail is named in ``build/corners_failed.txt`` and make goes on to the next point. After signoff and ``reports/corners.md``, which shows such a point as failed, make names the failed points and stops with an error. One signoff run judges every point by ``signoff/unfloat_sky130_corners.toml``, which has a ``[[corner]]`` for each with its process, supply and temperature. A point whose library is left out keeps its ``[[corner]]`` without a ``lib``. ``unfloat-audit corners-report`` then writes ``reports/corners.md``, a row per point with the cells and arcs written and left out, signoff's kit median and verdict, and the worst off-grid error of each arc class.

All 16 points are characterised in the present build, all after the runs read the kit's ngspice initialisation. ``tt_025C_1v80`` ran in the main job (``make variant VARIANT=plain SET=all``). The other 15 ran in one ``make corners JOBS=7`` run, which simulated the six ``ss`` points not characterised before and took the other nine from the cache of three earlier runs. Its characterisation took 9875 s of wall time and 48 492 s of ngspice CPU, about 8100 s a new point. The first of the earlier runs, of four points, took 3915 s and 28 109 s at eight jobs, and the third, of ``ss_n40C_1v60`` alone, 1316 s and 7078 s at six. No run has characterised all 16 points from an empty cache. A second ``make corners JOBS=8`` run followed once the inputs' admittance moved to 1 kHz (Capacitance, below). It simulated only the 90 admittance decks and spent 4117 s reading the other decks from the cache, with one Python process busy. ``reports/corners.md`` and ``reports/corners/`` give the figures of each point.

=============  ==========  ===========================  ============  ===================================================
Point          Kit median  Signoff                      Arcs written  Left out
=============  ==========  ===========================  ============  ===================================================
tt_025C_1v80   11.833 %    one enable fall item fails,  17 of 18      ebufn_2's disable arc (opening check); the library,
                           from signoff's start                       from signoff
tt_100C_1v80   11.533 %    one enable fall item fails,  12 of 18      the six disable arcs (opening check); the library,
                           from signoff's start                       from the corner configuration
ff_100C_1v65   14.470 %    every item passes            12 of 18      the six disable arcs (opening check)
ff_100C_1v95   13.372 %    two enable rise items fail,  11 of 18      the six disable arcs (opening check, and einvp_8's
                           from signoff's start                       limit at 1.5 ns); einvp_8's enable arc (off grid,
                                                                      factor 1.06); the library, from the corner
                                                                      configuration
ff_n40C_1v56   13.964 %    every item passes            17 of 18      ebufn_8's disable arc (opening check)
ff_n40C_1v65   14.696 %    every item passes            16 of 18      ebufn_8's disable arc (opening check); einvp_8's
                                                                      (held runs at 10 ps, 2.75 ps against 1.35 ps)
ff_n40C_1v76   13.606 %    every item passes            17 of 18      ebufn_8's disable arc (opening check)
ff_n40C_1v95   13.750 %    every item passes            18 of 18
ss_100C_1v40   16.464 %    four enable fall items       12 of 18      the six disable arcs (the linear synthetic driver,
                           fail, from signoff's start                 and other checks); the library
ss_100C_1v60   16.466 %    two enable fall items fail,  12 of 18      the six disable arcs (the linear synthetic driver,
                           from signoff's start                       and other checks); the library
ss_n40C_1v28   14.599 %    one enable fall item fails,  12 of 18      the six disable arcs (the linear synthetic driver,
                           from signoff's start                       and other checks); the library
ss_n40C_1v35   13.545 %    three enable items fail,     12 of 18      the six disable arcs (the linear synthetic driver,
                           from signoff's start                       and other checks); the library
ss_n40C_1v40   13.898 %    three enable items fail,     12 of 18      the six disable arcs (the linear synthetic driver,
                           from signoff's start                       and other checks); the library
ss_n40C_1v44   14.423 %    one enable fall item fails,  12 of 18      the six disable arcs (the linear synthetic driver,
                           from signoff's start                       and other checks); the library
ss_n40C_1v60   14.604 %    every item passes            12 of 18      the six disable arcs (the linear synthetic driver
                                                                      at the 8.33 ns ramp, and ebufn_2's opening check)
ss_n40C_1v76   13.872 %    every item passes            16 of 18      ebufn_2's disable arc (opening check); einvp_1's
                                                                      (its limit at 10 ps does not converge)
=============  ==========  ===========================  ============  ===================================================

The kit medians and verdicts come from the signoff runs that held each library: the run of the corner configuration in the second corner run for the six ``ss`` points first characterised there, a run of the corner configuration after that for the seven points whose libraries stand in it, the first corner run for ``tt_100C_1v80`` and ``ff_100C_1v95``, and a run of ``signoff/unfloat_sky130_cells.toml`` on the six-cell library for ``tt_025C_1v80``. Signoff passes every item that names those seven points, and its last line there is SIGNOFF OPEN for the rows of the points without a library. Each failing item at the other nine points is an enable arc whose run signoff starts from a recent disable (Start of the enable edge, above). Signoff's own decks of one item or more at each of seven of those points, run here with Z held at the rail from the operating point until 20 ps before the edge, land within 2.4 ps (0.5 %) of the tables, so those libraries stay out with rows in ``signoff/pending`` that give both figures. At ``ss_n40C_1v28`` and ``ss_n40C_1v40`` no deck of signoff's was run here, and their rows say so. At ``tt_100C_1v80``, ``ff_100C_1v65`` and ``ff_100C_1v95`` every disable arc is left out, all but einvp_8's at ``ff_100C_1v95`` by the opening check (Checks of the value, below). At every ``ss`` point but ``ss_n40C_1v76`` the disable method misses the linear synthetic driver, with a limit that does not converge or an edge that misses a check, and every disable arc there is left out.

Netlists
--------

Each cell is simulated on one of two netlists, both written under ``build/netlists/<variant>/`` with the kit's subcircuit name and port order. The signoff configurations point their ``netlist`` key there, so signoff simulates the netlist that was characterised.

=========  ==========================================================================================================
Variant    Netlist
=========  ==========================================================================================================
plain      the cell's subcircuit copied from the kit's ``sky130_fd_sc_hd.spice``, transistors with width and length only
extracted  the kit's layout ``libs.ref/sky130_fd_sc_hd/mag/<cell>.mag`` extracted by ``extract/extract.tcl`` with the
           kit's ``sky130A.magicrc``: capacitance only, every coupling capacitor kept (``cthresh 0``), and each
           transistor's width, length, diffusion areas and perimeters as extracted
=========  ==========================================================================================================

The kit description names the Magic set-up and the layout folder (``magicrc`` and ``layouts``). Magic runs once for each cell and command, in ``build/run/extract/<cell>``, with its console closed so that a script error ends it. Magic writes the coupling capacitors in an order that changes from run to run, so they are sorted by their nodes and numbered again. The netlist, and with it the simulation cache key, is then the same for the same layout.

Before any extracted cell is simulated, its netlist is compared with the kit's subcircuit. The ports must be the same and in the same order. The transistors must be the same by model, width, length and multiplier. The connections must be the same once the internal nets are renamed. The internal nets are matched by colour refinement from the named ports, and each remaining choice of names is tried, up to 100 000 of them. A difference stops the run with the cell named and, for the transistors, the sizes found only on one side. Any element other than a transistor or a capacitor stops it too. The six cells' extractions match the kit's subcircuits in all of this.

Benches
-------

Calibration
~~~~~~~~~~~

A 1 kOhm and 2 kOhm divider with 0.7 pF on its tap, and 10 kOhm with 1 pF, are driven by ``PULSE(0 1.8 1n 10p 10p 200n 400n)``. Each time constant is the 0.632120 crossing of the settled level, timed from the midpoint of the input ramp. The divider must read 466.67 ps and 1.2 V, the RC 10.0000 ns, each within 0.1 % of its closed form. ``reports/calibration.txt`` holds the last result.

Combinational and enable arcs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input edge follows the header's driver waveform at each index slew. Delay runs from the input threshold crossing to the output threshold crossing, and slew is the time between the slew thresholds divided by the slew derate. The enable arc starts with the output at the rail opposite to the level it is driven to, set by ``.ic``, and the data input holds the level that gives that transition. The load is a capacitor outside the cell, at the kit's index values.

The grid starts at the kit's indices for the cell. A second deck simulates every arc at the middle of each slew interval, the middle of each load interval and each cell centre, and compares the direct result with bilinear interpolation of the table. Where a point misses 60 % of the bound of 5 % or 2 ps, whichever is larger, the interval gains a point at its middle and both decks run again, for at most three rounds. An arc whose table still misses the bound is left out and listed.

The grid and its probes are cut into decks whose estimated cost stays under a fixed bound, 4 000 000 time points times transistors, where each transient counts its stop time over its 10 ps largest step. On einvp_8 at ``tt_025C_1v80`` that is about two minutes of one ngspice process, so a refined round of a large cell spreads over the workers instead of running in one process. The estimate is rough, though. At ``ff_100C_1v95`` a piece under the bound took up to 440 s of ngspice CPU (the third off-grid deck of einvp_1), while no disable deck there or at ``tt_100C_1v80`` took more than 37 s. The cut depends on the points alone, and a deck's text and its cached output are the same at any job count.

Start of the enable edge
^^^^^^^^^^^^^^^^^^^^^^^^

The enable delay depends on how long Z was held at the rail it leaves before the edge. A node inside the disabled cell floats, and it relaxes over microseconds once Z is held. A probe run outside the project's benches, on einvp_1 at ``tt_100C_1v80`` with a 1.29 ns slew, 2.647 fF and A high at ``reltol`` 1e-6, read the enable fall at 15.5 ps when Z was pulled to the rail 1 ns before the edge from an operating point with Z floating, 17.3 ps after 10 ns, 18.4 ps after 100 ns, 19.0 ps after 1 us and 20.1 ps from an operating point with Z held at the rail. ``reltol`` from 1e-4 to 1e-7 moved the last figure by less than 0.03 ps.

The tables keep the start from an operating point with Z held at the rail, which is how ``.ic`` starts the bench. It is the slowest start and the case of a bus that another driver has held for long. Each cell at each point also runs the enable edge 1 ns after an operating point with Z floating, pulled to the rail through 1 kOhm from 1 ps after the operating point and left floating 20 ps before the edge, at the slowest slew and the smallest load. The spread, the table's value less that start's, is reported per point in ``reports/corners.md`` as a finding, and no arc is left out for it. Signoff's arcs runs start from a disable shortly before the edge, so where signoff's enable items disagree with the tables for this reason, the library stays out and its row's reason starts with 'tool:'.

At ``tt_100C_1v80`` signoff's arcs check puts einvp_1's enable fall at slew 1288 ps and 2.647 fF at 17 ps against the table's 20.33 ps. Signoff's deck for that item enables the cell from its operating point, disables it at 2 ns, pulls Z to the rail through 5.7 kOhm from 2.43 to 3.96 ns, and raises TE from 5.07 ns, at ``reltol`` 1e-3. That deck, run here in ngspice, reads 17.00 ps. The same deck with TE low and Z pulled to the rail from the operating point reads 20.15 ps when the pull ends at 3.96 ns and 20.16 ps when it ends 20 ps before the edge. The difference is therefore the start, and not the solver or the bench. At the slowest slew and smallest load of that point, the start bench puts the floating start 3.5 to 11.6 ps under the tables, the table always the slower, over the six cells and both edges (``reports/corners.md``). Runs of signoff's own decks with Z held at the rail from the operating point explain the other failing enable items the same way: einvp_8's enable fall between points at ``tt_025C_1v80`` on both netlists (3.57 ps against the table's 3.572 ps on the plain one, 36.50 against 36.49 ps on the extracted one) and the enable rise of ebufn_2 and ebufn_8 at ``ff_100C_1v95`` (50.96 against 51.29 ps and 37.44 against 37.65 ps). Over the ten points characterised the spread lies between 1.8 and 32.2 ps, the largest at ``ss_n40C_1v60``, and the table is always the slower.

Capacitance
~~~~~~~~~~~

Input capacitance is charge over swing on a ramp of the middle index slew, rise and fall separately, with the output free. The transient's largest step is 2 ps. At 10 ps the rising data charge of einvp_8 at ``ff_n40C_1v56`` read 0.10 fF under its admittance, and that of einvn_4 0.05 fF under, with the cell switching fast during the ramp. At 2 ps the rise, the fall and the admittance of einvp_8 there agree within 0.002 fF. The data pin is measured with the cell enabled, the enable pin with the data input low. Z is driven through 1 Ohm by a 10 us ramp from 5 % below ground to 5 % above the supply and back, with the driver off, at both data levels. The charge in each of 36 voltage bins on the way up, less the charge on the way down, gives the bin's capacitance with any DC current cancelled. The larger of the two levels' totals is written. The same run gives the drive resistance at each output level against a 100 kOhm pull.

Every one of these capacitances has a second measurement in a deck of its own, the AC admittance of the same pin in the same state, averaged over 144 DC biases at the centres of equal steps across the swing. The inputs are measured at 1 kHz, where their admittance is quasi-static at every point. At the cold low-supply points the output pole of a cell's first stage near its switching level lies below 1 MHz, and ebufn_1's data input at ``ss_n40C_1v28`` reads 0.958 fF at 1 MHz, 1.036 fF at 100 kHz and 1.102 fF at 1 kHz against 1.102 fF by charge. At 1 MHz the data inputs of all six cells missed their bound at ``ss_n40C_1v28``, of five at ``ss_n40C_1v35``, four at ``ss_n40C_1v40`` and three at ``ss_n40C_1v44`` in the first corner run with those points, and those cells were left out of their libraries. Z is measured at 50 kHz, the frequency whose half period is the charge bench's 10 us ramp, because its admittance falls above 10 kHz. At 100 Hz the extracted ebufn_8 and einvp_8 read 0.16 to 0.19 fF above their charge values, which missed the bound, and at 50 kHz they lie within 0.04 fF. The data inputs of ebufn_2 and ebufn_8 fall by 2 % between 10 and 100 MHz, so no single frequency suits every pin. For the data input of an enabled cell the small-signal capacitance peaks near the switching level through the Miller effect, and the step across the swing has to resolve that peak. At 144 biases the average moves by less than 0.03 % when the count is doubled. Each charge value must lie within the absolute bound of its pin class from the admittance average.

==================  ========  ===================================  =================================  ============================
Pin class           Bound     Worst of the six cells, plain        Worst of the six cells, extracted  Smallest value of the class
==================  ========  ===================================  =================================  ============================
data input          0.05 fF   0.006 fF (einvp_8, rise)             0.003 fF (einvp_8, rise)           1.33 fF (ebufn_1, plain)
enable input        0.30 fF   0.206 fF (einvp_8, fall)             0.084 fF (einvp_8, fall)           1.88 fF (einvp_1, plain)
three-state output  0.15 fF   0.037 fF (einvp_8, data low)         0.032 fF (einvp_8, data low)       1.34 fF (ebufn_1, plain)
==================  ========  ===================================  =================================  ============================

Each bound lies under the smallest value of its class, so a doubled value of the smallest cell fails (``tests/test_admittance.py``, on the committed reports of both variants). The data input and three-state output bounds are more than twice the worst disagreement of the six cells at ``tt_025C_1v80`` in both variants. The enable input bound was set at twice the worst at 1 MHz, and at 1 kHz it is 1.46 times the worst, einvp_8's falling enable charge, which lies under its admittance while the rising charge agrees within 0.002 fF. The falling enable charge of einvp_8 is thus about 2 % low against the quasi-static value, and the bound was not widened for it. Over the 15 other points at 1 kHz the worst disagreements are 0.023 fF (data input, einvp_8 at ``ss_n40C_1v44``), 0.269 fF (enable input, einvp_8's fall at ``ff_100C_1v65``) and 0.104 fF (three-state output, einvp_8 at ``ss_n40C_1v28``), from ``unfloat-audit capacitance`` at each point in a scratch build. ``unfloat-audit capacitance`` writes ``capacitance_<corner>.md`` and a CSV of the same rows, and stops the run on a miss. The figures in the table come from ``make capacitance VARIANT=plain`` and ``VARIANT=extracted`` at ``tt_025C_1v80`` after the inputs moved to 1 kHz.

Disable arcs
~~~~~~~~~~~~

``three_state_disable`` rise is the 0 to Z transition and fall the 1 to Z transition. The written value of each edge and slew is ``t_release``, the cell's own turn-off time, taken as the limit of the cell's part of the disable time as the load grows without bound. The limit has no load axis, so each disable table is written over the slew index alone. At a finite load, most at slow slews, the cell's part of the disable time differs from ``t_release`` by about beta/C (The limit over the load). The table's template is one-dimensional, of ``input_net_transition``.

Each disable arc also carries scalar ``rise_transition`` and ``fall_transition`` of zero, as the kit's own disable arcs do. Z floats once the driver has let go, so the arc has no output slew of its own, and OpenSTA warns about a delay table without its transition group.

One load
^^^^^^^^

The cell drives Z against a pull resistor R to the other rail, with the load C, so that Z sits at a level V0. An operating point gives V0, and a DC source set to V0 + 0.632120 (V_final - V0) marks the crossing, so the threshold keeps its full precision. The crossing time is taken from the midpoint of the enable ramp.

Every disable transient runs beside its post-edge tail, a second instance of the cell in the same transient. The tail has the same enable edge, and a 1 S switch holds its Z at the run's V0 from the start until the opening time, when the switch opens in 10 fs. The tail's internal nodes therefore start relaxing in the state that the real release leaves them in, and the switch absorbs the enable edge's kick into Z. The switch's source sits the pull current over 1 S beyond V0, so that Z sits at V0 exactly once the driver has let go. The residue is the run's crossing, timed from the input midpoint, less the tail's crossing, timed from its own opening. It is fitted over the resistances of the load's ladder by

``residue = c + a R + b R ln R + d / R``

and the constant c is the cell's part at that load. The 1/R term carries a release spread over the ramp, which leaves about w^2/(R C) for a spread w.

Each load has eleven pull resistances a factor of root two apart, a span of 32. The lowest is the first rung of 60 times the drive resistance times a power of root two at which R times the load plus the off-state capacitance of Z reaches four input ramps. At 60 drive resistances V0 lies within about 1.6 % of the rail. A load's constant is a value when the constants fitted with the lowest and with the highest resistance left out agree with the full fit within 1 ps or 2 %, whichever is larger, and V0 lies within 2 % of the rail.

The opening time is measured for each cell, corner, edge and slew before any disable transient, from the held run at the lowest rung (see Held runs below). The candidate gates are those of the transistors in the output stack that drives the edge's level, found in the netlist between Z and the rail through the channels of one transistor kind. The released gate is the one that starts away from its off level and ends within 5 % of the supply of it, and exactly one must. Its settling time is the last time it lies more than 5 % of the supply from its off level, and the tail opens 50 ps after that.

The crossing is found by meas, whose result ngspice keeps to seven digits, which is 0.1 ps at a crossing 1 us out. The deck therefore counts the time points before the threshold and interpolates between the last of them and the next, along a straight line in the logarithm of the distance to the final level. Python checks that meas's crossing lies in the same interval. The ``.options`` line of every deck sets ``vntol`` to 1 nV and ``gmin`` to 1e-15 S, besides the solver's ``reltol``.

The limit over the load
^^^^^^^^^^^^^^^^^^^^^^^

A driver whose gate falls over a slow ramp still conducts while a light node starts to move, so the constant c(C) of one load depends on the load as

``c(C) = c_inf + beta / C (+ gamma / C^2)``

where beta is about T^2/(24 R_on) for a release spread T through a drive resistance R_on. The loads are 4L, 8L and 16L, where L is the largest load of the kit's disable table for the cell at the corner. ``c_inf`` is fitted with beta over three loads and with beta and gamma over four or more. The limit has converged when the limits fitted with the smallest and with the largest load left out agree with the full fit within 1 ps or 2 % of ``c_inf``, whichever is larger, and the last doubling of the load moves c by no more than that allowance. Otherwise the largest load is doubled and the limit fitted again, up to 256L. Every load's own constant must be a value. A limit that has not converged by 256L, or whose load does not converge, leaves the arc out. The loads start at 4L because at L and 2L the opening check misses on the fast 1 to Z edge.

All the limits of a cell, corner and round go to the pool at once, a deck for each edge, slew and round.

Checks of the value
^^^^^^^^^^^^^^^^^^^

==================  =================================================  ================================================================
Check               Where                                              Rule
==================  =================================================  ================================================================
solver              the slowest slew at 16L, and again at the largest  dividing ``reltol`` by ten and halving the largest step moves no
                    load used where the limit went further             constant of the load (the full fit and both leave-outs) by more
                                                                       than 0.2 ps
opening             the fastest slew at 4L                             every tail opened 500 ps later moves no constant by more than
                                                                       0.2 ps
held runs           every slew under ``make``, the fastest and the     ``t_held`` within 1 ps or 2 % of ``c_inf``
                    slowest in CI
off grid            the middle of every slew interval under ``make``,  ``c_inf`` there against linear interpolation of the table, 5 % or
                    of the last interval in CI                         2 ps
synthetic drivers   every corner, before any cell                      each driver's limit within 1 ps of its hand answer
==================  =================================================  ================================================================

The opening check finds more than an early opening. The opening decks of ebufn_1's 1 to Z edge (10 ps, 4L), from a ``.ci/run`` at ``tt_025C_1v80`` and from the corner run at ``tt_100C_1v80`` (Corners, above), were copied and run again with every tail opened later still, and their constants were fitted by the project's own code. The synthetic instant driver's opening deck was run the same way.

=====================================  ============  ============  ===============
Tail opened after the measured time    ebufn_1 at    ebufn_1 at    instant driver
                                       tt_025C_1v80  tt_100C_1v80
=====================================  ============  ============  ===============
50 ps (the written value)              3.28 ps       4.88 ps       45.00 ps
550 ps (the opening check)             3.12 ps       4.58 ps       45.00 ps
1050 ps                                3.03 ps       4.45 ps       45.00 ps
2050 ps                                2.92 ps       4.32 ps       45.01 ps
5050 ps                                2.62 ps       3.93 ps       45.07 ps
=====================================  ============  ============  ===============

The cell's constant keeps falling by about 0.1 ps for each nanosecond of later opening at both temperatures, while the ideal driver's holds, so the cell's internal nodes go on relaxing long after the released gate has settled. The first 500 ps move the constant by 0.16 ps at 25 °C and by 0.30 ps at 100 °C, and at 100 °C that is past the 0.2 ps bound. At the three 100 °C points characterised so far the check misses on at least one edge of every cell. At -40 °C it misses on ebufn_8 at three ``ff`` points, where most of the move comes from one leave-out fit at the first opening (at ``ff_n40C_1v56`` 1.91, 2.06 and 1.56 ps against 1.58, 1.58 and 1.57 ps), and on ebufn_2 at ``ss_n40C_1v76`` by 0.31 ps.

The solver search starts at ``reltol`` 1e-6 with a largest step of R C/200 and tightens until a setting holds. When ``reltol`` 1e-8 against 1e-9 still moves a constant more than 0.2 ps, the edge keeps the setting whose move was least, for the report, and the arc is left out. The tightest setting is not kept, because on ebufn_8 at tt 1e-8 against 1e-9 moved a constant by 1.34 ps and a grid transient at 1e-8 stopped on a time step too small.

An arc is written only when every slew of both edges converges and every check holds. Otherwise it is left out of the library, no table cut to part of the slew index is written, and its row in ``signoff/pending`` names the first failing slew and edge with the figure that failed.

Held runs
^^^^^^^^^

The held run is the second simulation of ``t_release``. Z is held at V0 through the 1 S switch from an ideal source, with no load on the held node, and the current I(t) that the cell drives into Z through the enable edge gives

``t_eff(R) = integral from 0 to t_end of (I - I_end) / (I0 - I_end) dt - t_mid``

where I0 is the current before the edge, I_end the current at t_end, 24 ns after the end of the input ramp, and t_mid the input midpoint. A current that steps from I0 to I_end at a time t gives t_eff = t. Three resistances, the lowest rung of the ladder at 4L and twice and four times it, give

``t_eff = t_held + k R + m / R``

The k R term is the enable edge's kick, a fixed charge over a current that falls as 1/R, and m/R follows V0's distance from the rail. ``t_held`` must lie within 1 ps or 2 % of ``c_inf``. A load on the held node would delay the held current by its time constant through the switch, 1.65 ps for 1.65 pF at 1 S, so the held node carries none. The held run at the lowest rung also finds the opening time, and the time at which the held current has fallen by 0.632120 is reported beside it.

Slews between the index points
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The same limit is taken at the middle of every slew interval under ``make``, and of the last interval in CI, and compared with linear interpolation of the written table within 5 % or 2 ps. A probe that misses 0.6 of that bound joins the slew index, as the combinational tables gain points, and the middles of the intervals it bounds are run in turn, for up to three comparisons. Under ``make ci`` only the last interval's middle is run after each split. A probe whose limit does not converge counts as a miss. The written disable index is therefore the kit's slew index with any points added.

Synthetic drivers
~~~~~~~~~~~~~~~~~

Before any cell, ``unfloat-audit synthetic`` and each ``characterise`` run the disable bench, load ladder and checks included, on four drivers built from ideal elements. Each limit over the load must lie within 1 ps of the release time that the elements give in the limit of a large load, and each driver's held runs must agree with its limits. The two edges release at different times, so a swapped edge fails. Each driver's conductance follows a gate node inside it, on at 1 V and off at 0 V, above a threshold of 0.25 V, so that, as in a transistor, the conductance is zero before the gate settles near its off level. The held runs find that gate as they find a cell's.

=========  ===========================================================================  ==============================================
Driver     Elements                                                                     Release time in the limit
=========  ===========================================================================  ==============================================
instant    1/8.4 kOhm stepping to zero, a junction of 2 fF on Z                         30 ps (0 to Z) and 45 ps (1 to Z) after the
                                                                                        input midpoint
linear     1/8.4 kOhm falling linearly to zero over the whole input ramp w, from the    d after the input midpoint, the middle of the
           ramp start plus d; the gate falls on to 0 V over w/3 more                    fall
stack      1/2 kOhm stepping to zero; a 1 fF node reaching Z through 100 uS that falls  400 ps (0 to Z) and 450 ps (1 to Z) after the
           by e for each 0.1 V that Z leaves A; 0.5 fF from the enable input into it    input midpoint
late       1/8.4 kOhm stepping to zero after the end of the input ramp                  w/2 plus 150 ps (0 to Z) and 200 ps (1 to Z)
                                                                                        after the input midpoint
=========  ===========================================================================  ==============================================

``d`` is 0 ps for 0 to Z and 50 ps for 1 to Z. The instant, stack and late drivers release at one time whatever the load, so their answer at any load is their answer in the limit. For the linear driver, with a conductance g falling to zero over w and a total capacitance C on Z, Z leaves the rail J = sigma sqrt(pi/2) erf(w/(sigma sqrt 2)) + (C/g) exp(-g w/2C) times the pull current over C after the start of the fall, against C/g for a driver that was simply on, with sigma^2 = w C/g. The release therefore lies at d + w/2 - (J - C/g) after the input midpoint. Expanding erf and exp in powers of g w/C gives J - C/g = w/2 - g w^2/(24 C) + O(1/C^2), so the release is d + g w^2/(24 C) + O(1/C^2), and its limit is d, the middle of the fall. The 1/C term is the beta of the limit over the load.

The linear driver runs at the shortest and the longest ramp of the corner being characterised, with L the largest disable load of the corner's cells. The stack driver releases nine driver time constants after the enable edge's kick into its node, so the kick has decayed and the release time is the whole answer. The late driver releases more than 50 ps after the end of its ramp, at 10 ps and 1.5 ns slews, so that a tail opened 50 ps after the ramp, whatever its gate does, opens while the driver still conducts. The instant, stack and late drivers take L = 20 fF. ``reports/synthetic.txt`` holds the last result with each driver's openings, limits, held runs and checks.

Written library
---------------

Each cell goes to ``build/lib/<variant>/<corner>/<cell>.cell`` and make merges the files under ``header.part`` into ``build/lib/<variant>/<corner>.lib``. The CI sample uses the same names under ``build/lib/<variant>/sample/``. The library name is the kit's with ``_unfloat_<variant>`` added, and the cell names are the kit's. Each table carries its own indices. An index is printed with seven significant digits, or with as many up to twelve as keep it strictly increasing. The kit's driver waveform at ``ss_n40C_1v60`` indexes 1.774768 and 1.7747683 ns, which seven digits print alike, and OpenSTA warns of a non-increasing index. Pin capacitances, ``max_transition`` and ``max_capacitance`` come from the project's runs and grids, and the header repeats the kit file's thresholds, units, operating conditions and driver waveform. ``lib/`` holds the committed typical corner of the CI sample for each variant whose typical corner passes, copied there by ``make sample VARIANT=<variant>``, which the ``[[rebuilt]]`` check of ``signoff/unfloat_sky130.toml`` compares with each rebuild of that variant. The six-cell library is configured for signoff in ``signoff/unfloat_sky130_cells.toml`` and is not committed. It is not signed at present: signoff's run of einvp_8's enable fall between index points starts from Z pulled to the rail for 1.5 ns after a recent disable, where the project's bench starts from Z held at the rail, and the two disagree by more than the bound. The make variable ``SIGNED_CELL_VARIANTS`` is therefore empty, and the row ``miss:signoff:cells_plain_unsigned`` gives both figures.

Audit
-----

``unfloat-audit audit`` (``make audit``, and the last step of ``make`` and ``make ci``) compares the kit's Liberty with the transistors. It lists the installed corner files, keys them by their operating conditions and runs one deck, ``decks/audit.sp``, for each cell at each of the 16 distinct points on each netlist variant, with that point's device models, supply and temperature. The two ``_ccsnoise`` files are audited against the runs of the point they share. The deck first holds each level of the data and enable pins with Z pulled to either rail through 1 MOhm. Z is driven where it stays within 10 % of one rail under both pulls, and floats where it follows the pull. Any other reading is an error. The deck then runs the charge bench of Z with the driver off at both levels of the data pin.

==========================  ==================================================================================
Kit attribute               Compared with
==========================  ==================================================================================
``three_state``             the states in which Z floats, as a Boolean function of the pins
``function``                the level of Z in every driven state, as a Boolean function of the pins
``timing_type``             one ``three_state_enable`` and one ``three_state_disable`` arc on Z, and no other
                            arc from the pin that decides whether Z floats
``related_pin``             that pin, on both three-state arcs
``timing_sense``            the enabling edge of that pin, from the level at which Z is driven
``pg_pin``                  the pg_type that the transistors of the kit's subcircuit give each supply and body
                            port: the body of a p device is ``nwell``, of an n device ``pwell``, and a source or
                            drain is ``primary_power`` or ``primary_ground``
Z ``capacitance``           the larger of the two driver-off values, a finding beyond a factor of 1.35 either way
==========================  ==================================================================================

Functions and conditions are read in every Liberty syntax (``!``, postfix ``'``, ``^``, ``&``, ``*``, a space, ``|`` and ``+``) and compared by their truth tables. An attribute that does not read, a ``timing_sense``, ``timing_type`` or ``pg_type`` that is not a Liberty value, or a brace out of place fails the audit with the file and the line. It never becomes a finding. The kit description's ``[devices]`` table names the model patterns of n and p transistors.

Each disagreement is a row of ``audit_findings.csv`` with its netlist variant, file, line, corner, cell, pin, item, kit value, measured value and error. ``audit_capacitance.csv`` holds the Z capacitance of every cell in every file on each variant, with both driver-off values and the level of the data pin that gives the larger. Where the two values lie within 0.15 fF, the three-state output bound of the capacitance check, neither level is named the larger. ``audit.md`` counts the findings per file, item and variant, gives the least and the greatest Z capacitance error of each cell on each variant, and names the run that wrote it. At the typical corner it also sets each pin capacitance as written from each variant beside the kit's, with the sum of the extracted netlist's capacitor cards on the pin.

At the typical corner the audit draws an error histogram with matplotlib for each variant, arc class and measure. The combinational and enable entries are the project's tables of that variant at every point of the kit's own tables, as relative errors. Points that the refinement added between the kit's are not compared. The disable entries set ``c_inf`` of each converged limit against every entry of the kit's ``three_state_disable`` table at that slew, one entry for each of the kit's loads, as differences in ps, because the kit's disable times cross zero. A limit that did not converge is counted and not compared. The project writes no disable slew, so that histogram is not drawn. The pictures go under ``build/audit/``, and those under 100 kB are copied beside the report. The gate for delays and slews stays signoff's reference median, which ``audit.md`` quotes from the ``report.json`` of each variant that signoff judged (``--signed``). The disable class is a finding of each cell, with its median difference.

The audit also reads the saved results of every point named with ``--points``, on each variant. ``make`` names every installed point but the typical one, and ``make ci`` names none. A point with results for every cell of the variant gets the same histograms under ``build/audit/`` and a row of signed medians per arc class, the disable class included, with signoff's kit median and verdict for the point and the count of arcs written and left out. The disable class of each cell there is a finding on the point's first file, as at the typical corner. A point without results for any cell is listed as not characterised on that variant. Results for some cells only stop the audit with the point, the variant and the cells on either side named, before any deck runs, and results that do not read stop it with the cell named. Signoff's figures come from the ``report.json`` files given with ``--point-reports``. A path may hold ``{variant}``, and a report whose configuration name ends in another variant is passed over. Only the pictures of the typical corner are copied beside the report.

Load index
~~~~~~~~~~

The kit indexes the timing tables of Z by the total net capacitance, with the driving pin's own capacitance counted, while the project's tables and signoff place the load outside the cell. The audit reports this on every installed file as a ``load_index`` finding of each cell, with two pieces of evidence, and ``audit.md`` sums them per file.

==============  ================================================================================================
Evidence        How it is read
==============  ================================================================================================
smallest load   Each two-dimensional timing table of Z starts at the kit's base load plus one attribute of Z.
                The base load is the remainder, smallest load less an attribute, that the most tables of all
                files share within 0.002 fF. Each table names the first of ``capacitance``,
                ``rise_capacitance`` and ``fall_capacitance`` whose remainder lies within 0.002 fF of the base,
                or none.
largest load    Z's ``max_capacitance`` against the largest load of each table less the attribute it matches,
                within 0.002 fF.
==============  ================================================================================================

On sky130 the base load is 0.5000 fF and all 1080 Z tables of the six cells match ``capacitance``. ``max_capacitance`` lies within 0.002 fF of the largest load less it in 90 of 108 cell files, and the tables of ``ss_100C_1v60``, ``ss_n40C_1v60`` and its ``_ccsnoise`` copy extend past it. On the IHP sg13g2 files the rise tables match ``rise_capacitance`` and the fall tables ``fall_capacitance`` on a base load of 1 fF, which ``tests/test_audit.py`` checks on a cut of sg13g2_ebufn_2 at ``typ_1p20V_25C``. Those files print their largest loads to six significant figures, so their ``max_capacitance`` differences reach 0.005 fF.

Beside the finding, ``audit.md`` gives the median error of each variant, arc class and measure at the typical corner in the kit's convention. Every written value of the combinational and enable tables, refined points included, is compared with the kit's table of the point's first file, interpolated bilinearly at the same load and at the load plus the attribute that the kit's table adds. A value whose load plus the attribute lies past the kit's largest load is counted and not compared, which leaves out the largest load of every row. The figure gates nothing. Signoff's ``reference`` check compares the tables at the same index and stays the gate. The written disable tables have no load axis, so the disable class has no such figure.

Extracted median
~~~~~~~~~~~~~~~~

Signoff's reference median of the extracted library at ``tt_025C_1v80`` is 16.025 % for the six cells and was 19.812 % for the CI sample of ebufn_1 and einvp_1, against its 10 % bound for an extracted netlist, with the project's tables slower than the kit's. Signoff's arcs check passes the same tables against the extracted netlist. The corner is therefore left out of the extracted libraries and stands in ``signoff/pending`` with its median. Signoff stops a configuration in which no corner has a library, so make runs no signoff on the extracted variant while its only corner is left out, and prints that it has none to sign. The make variable ``SIGNED_VARIANTS`` names the variants that signoff judges, and holds ``plain`` alone. ``make sample`` refuses any other variant, so no sample of the extracted library is committed. The extracted variant is still characterised, written under ``build/lib/extracted/``, reported and audited, and its capacitances are checked.

``make median-study`` looks for the cause. It compares the combinational and enable arcs of the six cells with the kit's tables at every point of the kit's grid under each of six options. The extracted and plain options take the characterisation's own tables of those variants, and the other four are simulated by the study. It writes ``reports/extracted/median_study_<corner>.md``.

============  ===================================================================================  ===================
Option        What is simulated                                                                    Median at tt
============  ===================================================================================  ===================
extracted     the extracted netlist as built                                                       15.73 %
no_coupling   extracted with Magic's coupling capacitance off, each coupling capacitor to the      12.84 %
              substrate
no_wiring     the extracted netlist without its capacitor cards, diffusion areas kept              11.74 %
plain         the kit's subcircuit                                                                 10.96 %
models        the extracted netlist with the kit's other model library,                            12.20 %
              ``libs.tech/ngspice/sky130.lib.spice``
own_pin       the extracted netlist with each load less the kit's Z capacitance                    8.13 %
============  ===================================================================================  ===================

The medians are over the kit's grid points alone, 2352 entries, so the first row differs a little from signoff's 16.025 %, which also counts the points added between the kit's. The kit's tables agree with the extracted netlist within the bound once the driving pin's own capacitance is taken out of each load, so the kit's index appears to be the total net capacitance with the pin counted, as OpenSTA reads a table. The project's tables keep signoff's convention, a load outside the cell. The choice between the two belongs to the timed-path check (DR4). With the other model library the signed delay error falls from +9.9 % to +1.3 %, so the kit's two model libraries do not give the same transistors. Signoff and the project both use the combined one. The figures above come from ``make median-study JOBS=7``.

ngspice set-up and output
-------------------------

Every ngspice run reads the kit's own initialisation, named by ``simulator_init`` in the kit description, which the pool writes as ``.spiceinit`` into each worker folder. For sky130 it is ``libs.tech/ngspice/spinit``, which sets the HSPICE compatibility mode (``ngbehavior=hsa``) that the kit's models assume and that signoff's runs use too. The text of the initialisation is part of every deck's cache key. Without it, the enable rise of ebufn_1 at ``ff_100C_1v95`` (slew 1.5 ns, 2.756 fF, the start bench's point) reads -45.32 ps against -36.76 ps with it, and signoff's own deck of the ebufn_1 item that fails there reads 63.94 ps against 70.69 ps. The fall edge and ``tt_025C_1v80`` read the same with and without it, and at ``ss_100C_1v40`` the rise moves by 9.65 ps of 2249 ps. These figures come from runs of the start bench and of signoff's deck with and without the initialisation. ``tt_100C_1v80`` and ``ff_100C_1v95`` were characterised before the initialisation was read, and stand in ``signoff/pending`` until they run again.

A deck fails when ngspice exits with an error, when a line of its output reports an error, a failed or aborted analysis, a singular matrix, a time step too small or no convergence, when a measurement is missing or not a number, and when it prints a warning that is not allowed. Every PWL parameter of the deck templates has increasing time points before ``alterparam`` sets it, so the warnings below are the only ones allowed.

=================================  ==================================================================
Warning                            Why it is allowed
=================================  ==================================================================
``<way> stepping failed``          The way is dynamic gmin, true gmin or source. ngspice then tries
                                   the next way to an operating point, and only the last one's
                                   failure aborts the analysis, which fails the deck.
``Eta0 = <value> is negative``     The kit's BSIM4 cards of some bins carry a negative Eta0, and
                                   ngspice reports it when it checks them at the ff and ss points.
                                   The project uses the kit's models as shipped.
=================================  ==================================================================

Checks
------

====================================  =================================  =============================================
Check                                 Bound                              Where
====================================  =================================  =============================================
extracted netlist against the kit     ports, transistors, connections    every command on the extracted variant
calibration                           0.1 %                              ``unfloat-audit calibrate``, each run
capacitance against admittance        one bound per pin class            ``unfloat-audit capacitance`` and
                                                                         ``characterise``, each run
synthetic drivers                     1 ps                               ``unfloat-audit synthetic`` and
                                                                         ``characterise``, each run
corner files                          process, grids, slew index         ``unfloat-audit characterise``, each run
disable solver                        0.2 ps, reltol down to 1e-8        ``unfloat-audit characterise``, each run
disable opening                       0.2 ps                             ``unfloat-audit characterise``, each run
combinational and enable off-grid     5 % or 2 ps                        ``unfloat-audit characterise``, each run
disable convergence at one load       1 ps or 2 %, V0 within 2 %         ``unfloat-audit characterise``, each run
disable limit over the load           1 ps or 2 %, by 256L               ``unfloat-audit characterise``, each run
disable held runs                     1 ps or 2 %                        ``unfloat-audit characterise``, each run
disable off-grid                      5 % or 2 ps                        ``unfloat-audit characterise``, each run
left-out arcs listed                  every one                          ``unfloat-audit check-pending``
ngspice warnings                      none but those allowed             every deck, each run
kit attributes and Z capacitance      findings, reported                 ``unfloat-audit audit``
kit load index                        0.002 fF, a finding                ``unfloat-audit audit``
cache holds every deck                no deck simulated again            ``make ci``
Liberty, logic, arcs, median, faults  signoff's                          ``signoff run``
====================================  =================================  =============================================

Faults
------

Each fault is a patch under ``tests/faults/`` whose first lines say that it is a deliberate test bug, and a ``[[fault]]`` entry of ``signoff/unfloat_sky130.toml``. Signoff applies the patch to a copy of the project with its build folder, runs the entry's command or build, and expects a check that passes on the clean copy to fail. Each command builds only what the patch touches, from the copied cache and results.

=======================  ==================================================  ======================================  ==========================================
Fault                    What the patch does                                 Command or build                        Caught by
=======================  ==================================================  ======================================  ==========================================
drop_ramp_midpoint       times from the start of the input ramp              ``make calibrate``                      calibration, divider 1.07 % off
pull_rc_as_delay         writes the crossing at the lowest R, tail           ``make synthetic``                      the instant synthetic driver
                         included, as the disable time
swap_enable_disable      writes the disable limits, spread over the load     ``make library SET=sample``             signoff ``arcs`` on the enable arc
                         axis, under the enable arc and the enable delays
                         at the smallest load under the disable arc
invert_enable_polarity   writes three_state and the enable senses for the    ``make library SET=sample``             signoff ``logic``
                         other enable level
z_cap_driver_on          measures Z by charge over swing with the driver on  ``make capacitance SET=sample``         the three-state output bound
early_tail_opening       opens every post-edge tail 50 ps after the end of   ``make synthetic``                      the synthetic check: the late and stack
                         the input ramp, whatever the gate does                                                      drivers miss their release times and
                                                                                                                     their opening checks
=======================  ==================================================  ======================================  ==========================================

``make library`` writes and merges the library again from the saved results without characterising, since the two writer faults touch nothing else. Their build takes ``VARIANT=$variant``, so that each signoff run rebuilds the library of its own variant.

Benchmark
---------

``make bench`` characterises one cell, ebufn_1 by default, at one corner from an empty cache, once at ``-j 1`` and once at ``-j`` equal to the number of cores, each in its own folder under ``build/bench``. It times the characterisation alone (capacitance, arc rounds with their off-grid runs, the disable openings, solver check, grid, opening check and off-grid probes) and leaves out calibration, the synthetic drivers and the admittance check. The pool counts the ngspice processes it starts, the transients from the ``tran`` commands of each deck it simulates, and the user and system time of each ngspice process, read from the process when it is reaped. A run that takes any deck from the cache, or whose deck text cannot tell its transients, gives no figure, and the two runs must agree in their counts. CI does not run the benchmark. Instead each ``characterise`` prints the transients, the simulated decks, the wall time and the ngspice CPU time of its calibration, synthetic drivers and capacitance check, and then of its cells, so the CI log gives the cost of its own characterisation.

==========  =================  ==========  ========  =============  ==========
Jobs        ngspice processes  Transients  Wall s    ngspice CPU s  Wall / CPU
==========  =================  ==========  ========  =============  ==========
1           26                 1860        504.4     494.7          1.020
8           26                 1860        124.7     474.2          0.263
==========  =================  ==========  ========  =============  ==========

These figures come from ``make bench JOBS=8`` on an eight-core machine with nothing else running, before the input charge step became 2 ps and before the disable arcs became the limit over the load, and ``reports/bench_tt_025C_1v80.md`` holds them. ``make bench`` was not run again for the limit over the load. Of the 1860 transients, 1180 are the disable arcs', where each run shares its transient with its post-edge tail. The same benchmark under the matched tails of the first build took 2109 transients and 422.9 s of CPU on one job, so the post-edge tail costs about a sixth more CPU in fewer transients, each of which simulates two instances of the cell. Eight jobs give a speed-up of 4.0, because each step has only a few decks to share out. The arc rounds run two decks per cell and the solver check four.

The pooled case, ``unfloat-audit bench-pool`` and the second command of ``make bench``, characterises ebufn_1 and einvp_1 at ``tt_025C_1v80`` and ``ff_n40C_1v95`` in one pool, a thread per corner, from an empty cache at the same two job counts. Its report adds the speed-up over one job and the wall time times the jobs over the ngspice CPU time, which is 1.0 when every job runs ngspice all the time.

==========  =================  ==========  ========  =============  ========  ====================
Jobs        ngspice processes  Transients  Wall s    ngspice CPU s  Speed-up  Wall x jobs / CPU
==========  =================  ==========  ========  =============  ========  ====================
1           291                16073       6522.6    6176.9         1.00      1.056
8           291                16073       727.9     5040.9         8.96      1.155
==========  =================  ==========  ========  =============  ========  ====================

These figures come from the command in ``reports/bench_pool.md``, run in a build folder of its own with the arc and off-grid decks cut to a bounded cost and the disable arcs as the limit over the load. The run at ``-j 8`` had the machine to itself, since every other job on it was stopped for those 12 minutes. The run at ``-j 1`` did not: a characterisation at seven jobs and a nice'd audit ran beside it, which shows in its ngspice CPU, 6177 s against 5041 s for the same decks at eight jobs. The speed-up of 8.96 is therefore larger than the pool gives. Taking the 5041 s as the cost of one job alone, with the 1.056 ratio that the single job had, gives about 7.3 (5041 x 1.056 / 727.9), which meets the aim of six. The wall time times the jobs over the CPU time at eight jobs, 1.155, does not depend on the single job, and says that about 13 % of the workers' time at eight jobs went to waiting and to the Python between decks. The single-cell command of ``make bench`` was not run again.

Pending list
------------

``signoff/pending`` holds one row for each figure not yet met and each part of the specification not yet built. Rows keyed ``disable:``, ``offgrid:`` and ``cell:`` name what the writer left out at a corner, with the measured error. ``unfloat-audit check-pending`` writes them from ``omitted.txt`` of the write step: the rows of its corner, variant and cells are replaced by what the run left out, in place, so that no row is copied by hand and a row of an arc that is now written goes. ``make`` writes them. ``make ci`` runs it with ``--check``, which changes nothing and fails where a row is missing, stands for an arc that was written, or gives another reason than the run. Rows keyed ``unbuilt:`` name parts not built, and rows keyed ``miss:`` name a test case or a check that is built and misses, with its measured figure. CI prints the list.
