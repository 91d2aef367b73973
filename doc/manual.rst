unfloat-audit reference manual
==============================

Design
------

unfloat-audit measures the three-state arcs of the sky130_fd_sc_hd enable buffers and inverters in ngspice and writes them as Liberty. A kit description, ``kits/sky130.toml``, names the cells, their ports and enable polarity, the supplies, the model library and the mapping from Liberty process names to model sections. Nothing in the code assumes sky130 names.

Each installed Liberty file of the kit is read for its header. Corners are keyed by process, voltage and temperature, so the 18 installed files give 16 corners. The header gives the thresholds, the slew derate, the units, the driver waveform and the operating conditions. A header without ``normalized_driver_waveform`` gets Liberty's default, a straight ramp whose slew thresholds lie one table slew apart. A missing threshold, derate or unit stops the run with the file and attribute named.

The benches are SPICE templates filled by Python string substitution. Each deck loads the combined model library once, includes one netlist and steps through its points with ``alter`` and ``alterparam``. ngspice runs one thread a process and one process a worker, each worker in its own folder under ``build/run``. The cache under ``build/cache`` holds what ngspice printed, keyed by a hash of the deck, of every file that it includes (followed through ``.include`` and ``.lib``) and of the ngspice version. Every derived figure is computed again from the cache on each run.

Normal operation
----------------

``make`` runs the main job and ``make test`` the unit tests. The main job runs these steps.

=====================  ==========================================================================================
Step                   What happens
=====================  ==========================================================================================
calibrate              the two ideal RC circuits of Lab 03, Part 1; a miss stops the run
synthetic driver       the disable method on a driver of known conductance; a miss of more than 1 ps stops the run
capacitance            input pins rise and fall, Z with the driver off at both data levels, drive resistances
arcs and off-grid      combinational and enable tables on the cell's kit grid, refined where interpolation misses
disable                three pull resistances at every table point, fitted after the output's own tail is removed
write and merge        one cell file each, merged by make under the corner header
report                 ``reports/disable_<corner>.md`` and ``reports/cells_<corner>.md``
check-pending          every left-out arc stands in ``signoff/pending``
sign                   ``signoff run signoff/unfloat_sky130.toml -D variant=plain``
=====================  ==========================================================================================

Long runs print a line for every deck done with the count still to do.

Benches
-------

Calibration
~~~~~~~~~~~

A 1 kOhm and 2 kOhm divider with 0.7 pF on its tap, and 10 kOhm with 1 pF, are driven by ``PULSE(0 1.8 1n 10p 10p 200n 400n)``. Each time constant is the 0.632120 crossing of the settled level, timed from the midpoint of the input ramp. The divider must read 466.67 ps and 1.2 V, the RC 10.0000 ns, each within 0.1 % of its closed form. ``reports/calibration.txt`` holds the last result.

Combinational and enable arcs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input edge follows the header's driver waveform at each index slew. Delay runs from the input threshold crossing to the output threshold crossing, and slew is the time between the slew thresholds divided by the slew derate. The enable arc starts with the output at the rail opposite to the level it is driven to, set by ``.ic``, and the data input holds the level that gives that transition. The load is a capacitor outside the cell, at the kit's index values.

The grid starts at the kit's indices for the cell. A second deck simulates every arc at the middle of each slew interval, the middle of each load interval and each cell centre, and compares the direct result with bilinear interpolation of the table. Where a point misses 60 % of the bound of 5 % or 2 ps, whichever is larger, the interval gains a point at its middle and both decks run again, for at most three rounds. An arc whose table still misses the bound is left out and listed.

Capacitance
~~~~~~~~~~~

Input capacitance is charge over swing on a ramp of the middle index slew, rise and fall separately, with the output free. The data pin is measured with the cell enabled, the enable pin with the data input low. Z is driven through 1 Ohm by a 10 us ramp from 5 % below ground to 5 % above the supply and back, with the driver off, at both data levels. The charge in each of 36 voltage bins on the way up, less the charge on the way down, gives the bin's capacitance with any DC current cancelled. The larger of the two levels' totals is written. The same run gives the drive resistance at each output level against a 100 kOhm pull.

Disable arcs
~~~~~~~~~~~~

``three_state_disable`` rise is the 0 to Z transition and fall the 1 to Z transition. The cell drives Z against a pull resistor R to the other rail, with the load C. An operating point gives V0, and a DC source set to V0 + 0.632120 (V_final - V0) marks the crossing, so the threshold keeps its full precision. The crossing time t is taken from the midpoint of the enable ramp.

For each point the output's own share of the tail is computed from the measured C(v) bins at the arc's data level, as R times the integral of C(v)/|v - V_final| from V0 to the threshold. That part is always subtracted, because V0 moves with R and leaves a constant bias of about R_on times the change of C(v) otherwise. The rest is fitted as ``t - tail = t_release + R (C + C_extra)`` over three resistances, R0, 2 R0 and 4 R0. R0 is the larger of 100 times the drive resistance and four times the input ramp over the load, so that V0 stays within 1 % of the rail and R C is long against the ramp.

A point is a value when the constants of the two successive resistance pairs agree within 1 ps or 2 %, whichever is larger, and V0 lies within 2 % of the rail. An arc with any point that is not a value is left out of the library and listed with its spread. When every point of both edges is a value, the same bench runs at the middle of every slew interval, the middle of every load interval and every cell centre, and the fitted constants there must match bilinear interpolation of the tables within 5 % or 2 ps, whichever is larger. A probe point that does not converge counts as a miss. An unconnected PWL source puts breakpoints every twentieth of the input ramp and at growing intervals after it, and the largest step is R C/400, so that the solver's error scales with R and goes into the fitted slope.

The synthetic driver, ``decks/synthetic_driver.spice``, is a conductance of 1/8.4 kOhm that steps to zero 30 ps after the midpoint of the enable ramp, with a reverse-biased junction on its output. It runs through the same capacitance and disable benches before any cell, and the method must return 30 ps within 1 ps at every point. The off-grid disable check then runs on it, so that check has worked on a known answer before any cell reaches it.

Written library
---------------

Each cell goes to ``build/lib/<variant>/<corner>/<cell>.cell`` and make merges the files under ``header.part`` into ``build/lib/<variant>/<corner>.lib``. The library name is the kit's with ``_unfloat_<variant>`` added, and the cell names are the kit's. Each table carries its own indices. Pin capacitances, ``max_transition`` and ``max_capacitance`` come from the project's runs and grids, and the header repeats the kit file's thresholds, units, operating conditions and driver waveform. ``lib/`` holds the committed typical corner of the plain variant, copied there by ``make sample``, which signoff's ``[[rebuilt]]`` check compares with each rebuild.

Checks
------

====================================  =================================  =============================================
Check                                 Bound                              Where
====================================  =================================  =============================================
calibration                           0.1 %                              ``unfloat-audit calibrate``, each run
synthetic driver                      1 ps                               ``unfloat-audit characterise``, each run
combinational and enable off-grid     5 % or 2 ps                        ``unfloat-audit characterise``, each run
disable convergence                   1 ps or 2 %, V0 within 2 %         ``unfloat-audit characterise``, each run
disable off-grid                      5 % or 2 ps                        ``unfloat-audit characterise``, each run
left-out arcs listed                  every one                          ``unfloat-audit check-pending``
cache holds every deck                no deck simulated again            ``make ci``
Liberty, logic, arcs, median, faults  signoff's                          ``signoff run``
====================================  =================================  =============================================

Pending list
------------

``signoff/pending`` holds one row for each figure not yet met and each part of the specification not yet built. Rows keyed ``disable:``, ``offgrid:`` and ``cell:`` name what the writer left out at a corner, with the measured error. Rows keyed ``unbuilt:`` name parts not built. CI prints the list.
