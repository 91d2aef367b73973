import math

import numpy as np
import pytest

from unfloat_audit.bench import ARCS, TABLES
from unfloat_audit.offgrid import REFINE_SHARE, Miss, Probe, compare, probes, refine, worst
from unfloat_audit.tables import TableError

SLEWS = np.array([10e-12, 100e-12, 1000e-12])
LOADS = np.array([1e-15, 5e-15, 25e-15])

# corners all differ
VALUES = np.array(
    [
        [10.0, 20.0, 40.0],
        [15.0, 30.0, 70.0],
        [30.0, 55.0, 120.0],
    ]
) * 1e-12


def scale(arc, table):
    return 1 + ARCS.index(arc) + 0.25 * TABLES.index(table)


def grid_tables():
    return {arc: {table: VALUES * scale(arc, table) for table in TABLES} for arc in ARCS}


def bilinear_at_midpoints(probe):
    i, j = probe.i, probe.j
    if probe.kind == "slew":
        return (VALUES[i, j] + VALUES[i + 1, j]) / 2
    if probe.kind == "load":
        return (VALUES[i, j] + VALUES[i, j + 1]) / 2
    return (VALUES[i, j] + VALUES[i + 1, j] + VALUES[i, j + 1] + VALUES[i + 1, j + 1]) / 4


def direct_equal_to_table(found):
    return {(arc, table): np.array([bilinear_at_midpoints(probe) * scale(arc, table) for probe in found]) for arc in ARCS for table in TABLES}


def lookup(comparisons, arc, table, kind, i, j):
    [found] = [
        comparison
        for comparison in comparisons
        if (comparison.arc, comparison.table, comparison.probe.kind, comparison.probe.i, comparison.probe.j) == (arc, table, kind, i, j)
    ]
    return found


def probe_index(found, kind, i, j):
    return next(n for n, probe in enumerate(found) if (probe.kind, probe.i, probe.j) == (kind, i, j))


def probe_at(found, kind, i, j):
    return found[probe_index(found, kind, i, j)]


# probes

def test_probes_on_a_three_by_three_grid():
    found = probes(SLEWS, LOADS)

    kinds = [probe.kind for probe in found]
    assert len(found) == 16
    assert kinds.count("slew") == 6
    assert kinds.count("load") == 6
    assert kinds.count("centre") == 4

    slew = probe_at(found, "slew", 1, 2)
    assert (slew.slew, slew.load) == pytest.approx(((100e-12 + 1000e-12) / 2, 25e-15))

    load = probe_at(found, "load", 2, 0)
    assert (load.slew, load.load) == pytest.approx((1000e-12, (1e-15 + 5e-15) / 2))

    centre = probe_at(found, "centre", 0, 1)
    assert (centre.slew, centre.load) == pytest.approx(((10e-12 + 100e-12) / 2, (5e-15 + 25e-15) / 2))

    assert not any(probe.slew in SLEWS and probe.load in LOADS for probe in found)


# compare

def test_direct_value_on_the_bilinear_value_scores_zero():
    found = probes(SLEWS, LOADS)

    comparisons = compare(grid_tables(), SLEWS, LOADS, found, direct_equal_to_table(found))

    assert len(comparisons) == len(ARCS) * len(TABLES) * len(found)
    assert max(comparison.share for comparison in comparisons) == pytest.approx(0.0, abs=1e-9)

    centre = lookup(comparisons, "combinational", "cell_rise", "centre", 0, 1)
    assert centre.table_value == pytest.approx((20 + 40 + 30 + 70) / 4 * 1e-12, rel=1e-12)

    slew = lookup(comparisons, "enable", "fall_transition", "slew", 1, 2)
    assert slew.table_value == pytest.approx((70 + 120) / 2 * 2.75 * 1e-12, rel=1e-12)


@pytest.mark.parametrize(
    "factor, passed",
    [
        (1 / 1.0495, True),
        (1 / 1.0505, False),
        (1 / 0.9505, True),
        (1 / 0.9495, False),
    ],
)
def test_five_percent_bound(factor, passed):
    found = probes(SLEWS, LOADS)
    measured = direct_equal_to_table(found)

    # over the 2 ps floor
    table_value = (55 + 120) / 2 * 1e-12 * scale("enable", "cell_fall")
    measured[("enable", "cell_fall")][probe_index(found, "load", 2, 1)] = table_value * factor

    comparisons = compare(grid_tables(), SLEWS, LOADS, found, measured)

    miss = lookup(comparisons, "enable", "cell_fall", "load", 2, 1)
    assert miss.table_value == pytest.approx(table_value, rel=1e-12)
    assert miss.allowed == pytest.approx(0.05 * miss.direct, rel=1e-12)
    assert miss.allowed > 2e-12
    assert (miss.share <= 1) is passed
    assert miss.share == pytest.approx(abs(1 / factor - 1) / 0.05, rel=1e-9)


@pytest.mark.parametrize("offset, passed", [(1.98e-12, True), (2.02e-12, False), (-1.98e-12, True), (-2.02e-12, False)])
def test_two_picosecond_floor(offset, passed):
    found = probes(SLEWS, LOADS)
    measured = direct_equal_to_table(found)

    # under the 2 ps floor
    table_value = (10 + 20 + 15 + 30) / 4 * 1e-12
    measured[("combinational", "cell_rise")][probe_index(found, "centre", 0, 0)] = table_value + offset

    comparisons = compare(grid_tables(), SLEWS, LOADS, found, measured)

    miss = lookup(comparisons, "combinational", "cell_rise", "centre", 0, 0)
    assert miss.allowed == 2e-12
    assert miss.error == pytest.approx(-offset, rel=1e-6)
    assert (miss.share <= 1) is passed


def test_compare_needs_a_direct_value_per_probe():
    found = probes(SLEWS, LOADS)
    measured = direct_equal_to_table(found)
    measured[("enable", "rise_transition")] = measured[("enable", "rise_transition")][:-1]

    with pytest.raises(IndexError):
        compare(grid_tables(), SLEWS, LOADS, found, measured)


def test_compare_needs_every_table():
    found = probes(SLEWS, LOADS)
    tables = grid_tables()
    del tables["enable"]["cell_fall"]

    with pytest.raises(KeyError):
        compare(tables, SLEWS, LOADS, found, direct_equal_to_table(found))


def test_compare_rejects_a_table_off_its_indices():
    found = probes(SLEWS, LOADS)
    tables = grid_tables()
    tables["combinational"]["cell_rise"] = tables["combinational"]["cell_rise"][:, :2]

    with pytest.raises(TableError):
        compare(tables, SLEWS, LOADS, found, direct_equal_to_table(found))


# worst

def miss_with_share(share, kind="slew", i=0, j=0, table="cell_rise"):
    return Miss("combinational", table, Probe(kind, i, j, 55e-12, 1e-15), 100e-12 + share * 5e-12, 100e-12)


def test_worst_picks_the_largest_share_in_either_order():
    small, large = miss_with_share(0.3, table="cell_rise"), miss_with_share(0.8, table="cell_fall")

    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_counts_an_error_of_either_sign():
    below = Miss("combinational", "cell_rise", Probe("slew", 0, 0, 55e-12, 1e-15), 92e-12, 100e-12)
    above = miss_with_share(1.2, table="cell_fall")

    assert below.share == pytest.approx(1.6)
    assert worst([above, below]) is below
    assert worst([below, above]) is below


def test_worst_keeps_the_first_of_a_tie():
    first, second = miss_with_share(0.5, table="cell_rise"), miss_with_share(0.5, table="cell_fall")

    assert worst([first, second]) is first


@pytest.mark.parametrize(
    "garbled_first",
    [
        True,
        False,
    ],
)
def test_worst_does_not_pass_a_garbled_direct_value(garbled_first):
    garbled = Miss("combinational", "cell_rise", Probe("slew", 0, 0, 55e-12, 1e-15), 100e-12, math.nan)
    fine = miss_with_share(0.2, table="cell_fall")
    ordered = [garbled, fine] if garbled_first else [fine, garbled]

    chosen = worst(ordered)

    # verdict as recorded
    assert not chosen.share <= 1.0


# refine

@pytest.mark.parametrize(
    "kind, i, j, new_slews, new_loads",
    [
        ("slew", 1, 2, [10e-12, 100e-12, 550e-12, 1000e-12], LOADS),
        ("load", 2, 0, SLEWS, [1e-15, 3e-15, 5e-15, 25e-15]),
        ("centre", 0, 1, [10e-12, 55e-12, 100e-12, 1000e-12], [1e-15, 5e-15, 15e-15, 25e-15]),
    ],
)
def test_refine_splits_the_intervals_of_a_missing_probe(kind, i, j, new_slews, new_loads):
    comparisons = [miss_with_share(0.1), miss_with_share(0.61, kind=kind, i=i, j=j)]

    index_1, index_2, changed = refine(SLEWS, LOADS, comparisons)

    assert changed
    assert index_1 == pytest.approx(new_slews, rel=1e-12)
    assert index_2 == pytest.approx(new_loads, rel=1e-12)


def test_refine_leaves_a_grid_at_or_under_its_target():
    at_target = Miss("enable", "cell_fall", Probe("centre", 1, 1, 550e-12, 15e-15), 1.2e-12, 0.0)
    assert at_target.share == REFINE_SHARE

    index_1, index_2, changed = refine(SLEWS, LOADS, [miss_with_share(0.1, kind="slew"), at_target])

    assert not changed
    assert index_1 == pytest.approx(SLEWS)
    assert index_2 == pytest.approx(LOADS)


def test_refine_splits_each_interval_once():
    comparisons = [miss_with_share(2.0, kind="slew", i=0, j=j) for j in range(3)] + [miss_with_share(0.9, kind="centre", i=0, j=0)]

    index_1, index_2, changed = refine(SLEWS, LOADS, comparisons)

    assert changed
    assert index_1 == pytest.approx([10e-12, 55e-12, 100e-12, 1000e-12], rel=1e-12)
    assert index_2 == pytest.approx([1e-15, 3e-15, 5e-15, 25e-15], rel=1e-12)
