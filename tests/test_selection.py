import math
from types import SimpleNamespace

import numpy as np
import pytest

from unfloat_audit.bench import ARCS, TABLES
from unfloat_audit.characterise import disable_offgrid_record, offgrid_record, point_record
from unfloat_audit.disable import FULL_MODEL, Point
from unfloat_audit.kit import Cell
from unfloat_audit.offgrid import Miss, Probe
from unfloat_audit.writer import select_groups

EBUFN = Cell("sky130_fd_sc_hd__ebufn_1", ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"), "A", "TE_B", "Z", "A", "TE_B")
SCOPE = "tt_025C_1v80/plain"

KIT_SLEWS = [10e-12, 100e-12]
KIT_LOADS = [1e-15, 5e-15]
SLEWS = [10e-12, 55e-12, 100e-12]
LOADS = [1e-15, 3e-15, 5e-15]


def check(share=0.4, error=2e-12, slew=55e-12, load=3e-15):
    return {"probes": 16, "worst_share": share, "worst_error": error, "worst_direct": 100e-12, "slew": slew, "load": load, "passed": share <= 1.0}


def disable_point(edge, i, j, converged=True, moves=(0.3e-12, 0.2e-12), constant=30e-12, v0=None):
    """A disable point as characterise records it; leave_out sits the given moves below and above the constant."""
    made = Point(
        edge,
        KIT_SLEWS[i],
        KIT_LOADS[j],
        np.array([840e3 * 2 ** (k / 2) for k in range(11)]),
        np.array(v0 if v0 is not None else [1.79] * 11 if edge == "fall" else [0.01] * 11),
        np.linspace(40e-12, 90e-12, 11),
        np.linspace(10e-12, 60e-12, 11),
        constant=constant,
        model=FULL_MODEL,
        residual=0.05e-12,
        leave_out=(constant - moves[0], constant + moves[1]),
        converged=converged,
        reasons=[] if converged else [f"leave-out moves the constant {max(moves) * 1e12:.2f} ps, over 1.00 ps"],
    )
    return point_record(SimpleNamespace(vdd=1.8), made, i, j)


def disable_points(*replaced):
    keys = {(point["edge"], point["i"], point["j"]) for point in replaced}
    kept = [disable_point(edge, i, j) for edge in ("fall", "rise") for i in range(2) for j in range(2) if (edge, i, j) not in keys]
    return kept + list(replaced)


def passing_offgrid():
    return {arc: {table: check() for table in TABLES} for arc in ARCS}


def record(offgrid=None, points=None, converged=None, disable_offgrid=None, solver_misses=None, opening_misses=None, synthetic_misses=None):
    grid = np.arange(9, dtype=float).reshape(3, 3) * 1e-12 + 20e-12
    kit_grid = np.arange(4, dtype=float).reshape(2, 2) * 1e-12 + 30e-12
    return {
        "cell": EBUFN.name,
        "corner": "tt_025C_1v80",
        "variant": "plain",
        "area": 10.0096,
        "vdd": 1.8,
        "kit_index_1": KIT_SLEWS,
        "kit_index_2": KIT_LOADS,
        "index_1": SLEWS,
        "index_2": LOADS,
        "rounds": 2,
        "arcs": {arc: {table: (grid * (1 + k)).tolist() for k, table in enumerate(TABLES)} for arc in ARCS},
        "offgrid": offgrid if offgrid is not None else passing_offgrid(),
        "disable": {
            "tables": {"cell_rise": kit_grid.tolist(), "cell_fall": (2 * kit_grid).tolist()},
            "converged": converged if converged is not None else {"cell_rise": True, "cell_fall": True},
            "points": points if points is not None else disable_points(),
            "offgrid": disable_offgrid if disable_offgrid is not None else {table: check() for table in ("cell_rise", "cell_fall")},
            "solver_misses": solver_misses if solver_misses is not None else {},
            "opening_misses": opening_misses if opening_misses is not None else {},
            "synthetic_misses": synthetic_misses if synthetic_misses is not None else [],
        },
    }


def timing_types(groups):
    return [group[1] for group in groups]


# written arcs

def test_arcs_that_pass_are_all_written():
    groups, left_out = select_groups(EBUFN, record(), SCOPE)

    assert left_out == []
    assert timing_types(groups) == ["combinational", "three_state_enable", "three_state_disable"]
    assert [group[0] for group in groups] == ["A", "TE_B", "TE_B"]

    combinational = groups[0][2]
    assert sorted(combinational) == sorted(TABLES)
    assert combinational["cell_fall"][2, 1] == pytest.approx(2 * 27e-12)


def test_disable_tables_take_the_kit_grid():
    groups, _ = select_groups(EBUFN, record(), SCOPE)

    for related, timing_type, tables, index_1, index_2 in groups:
        if timing_type == "three_state_disable":
            assert index_1 == pytest.approx(KIT_SLEWS)
            assert index_2 == pytest.approx(KIT_LOADS)
            assert sorted(tables) == ["cell_fall", "cell_rise"]
            assert tables["cell_fall"].shape == (2, 2)
            assert tables["cell_fall"][1, 1] == pytest.approx(66e-12)
        else:
            assert index_1 == pytest.approx(SLEWS)
            assert index_2 == pytest.approx(LOADS)
            assert tables["cell_rise"].shape == (3, 3)


# off-grid bound

@pytest.mark.parametrize("share, written", [(0.999, True), (1.001, False)])
def test_one_table_at_the_bound(share, written):
    offgrid = passing_offgrid()
    offgrid["combinational"]["cell_fall"] = check(share=share)

    groups, left_out = select_groups(EBUFN, record(offgrid=offgrid), SCOPE)

    assert ("combinational" in timing_types(groups)) is written
    assert "three_state_enable" in timing_types(groups)
    assert [row.startswith("offgrid:") for row in left_out] == ([] if written else [True])


def test_one_failing_table_leaves_its_arc_out_with_a_row():
    offgrid = passing_offgrid()
    offgrid["enable"]["rise_transition"] = check(share=1.3, error=-6.5e-12, slew=55e-12, load=3e-15)

    groups, left_out = select_groups(EBUFN, record(offgrid=offgrid), SCOPE)

    assert timing_types(groups) == ["combinational", "three_state_disable"]
    assert left_out == [
        "offgrid:sky130_fd_sc_hd__ebufn_1.three_state_enable/tt_025C_1v80/plain rise_transition misses the off-grid bound "
        "by a factor of 1.30 (-6.50 ps at slew 55.0 ps, load 3.000 fF)"
    ]


@pytest.mark.parametrize("worse_first", [True, False])
def test_the_row_names_the_worse_of_two_failing_tables(worse_first):
    worse = ("cell_rise", check(share=2.4, error=12e-12, slew=10e-12, load=3e-15))
    milder = ("fall_transition", check(share=1.6, error=-8e-12, slew=55e-12, load=5e-15))
    failing = [worse, milder] if worse_first else [milder, worse]
    offgrid = passing_offgrid()
    offgrid["combinational"] = {table: check() for table in ("cell_fall", "rise_transition")} | dict(failing)

    groups, left_out = select_groups(EBUFN, record(offgrid=offgrid), SCOPE)

    assert timing_types(groups) == ["three_state_enable", "three_state_disable"]
    [row] = left_out
    assert row.startswith("offgrid:sky130_fd_sc_hd__ebufn_1.combinational/tt_025C_1v80/plain cell_rise ")
    assert "factor of 2.40 (+12.00 ps at slew 10.0 ps, load 3.000 fF)" in row


def test_both_arcs_failing_give_two_rows():
    offgrid = {arc: {table: check(share=1.2) for table in TABLES} for arc in ARCS}

    groups, left_out = select_groups(EBUFN, record(offgrid=offgrid), SCOPE)

    assert timing_types(groups) == ["three_state_disable"]
    assert [row.split(" ")[0] for row in left_out] == [
        "offgrid:sky130_fd_sc_hd__ebufn_1.combinational/tt_025C_1v80/plain",
        "offgrid:sky130_fd_sc_hd__ebufn_1.three_state_enable/tt_025C_1v80/plain",
    ]


# disable convergence

def row_of(count, edge, slew, load, spread, allowed):
    return (
        f"disable:sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/plain three_state_disable left out: {count} of 8 points do not converge, "
        f"the first at slew {slew} ps, load {load} fF, {edge}, with a leave-out spread of {spread} ps against {allowed} ps"
    )


@pytest.mark.parametrize("edge, i, j", [("rise", 0, 1), ("fall", 1, 0)])
def test_disable_needs_both_edges(edge, i, j):
    points = disable_points(disable_point(edge, i, j, converged=False, moves=(3.4e-12, 0.5e-12)))
    converged = {"cell_rise": edge != "rise", "cell_fall": edge != "fall"}

    groups, left_out = select_groups(EBUFN, record(points=points, converged=converged), SCOPE)

    assert timing_types(groups) == ["combinational", "three_state_enable"]
    edge_name = {"rise": "0 to Z", "fall": "1 to Z"}[edge]
    assert left_out == [row_of(1, edge_name, f"{KIT_SLEWS[i] * 1e12:.1f}", f"{KIT_LOADS[j] * 1e15:.2f}", "3.40", "1.00")]


@pytest.mark.parametrize("first_given", [True, False])
def test_disable_row_names_the_first_failing_point_by_slew(first_given):
    # the point at the fastest slew comes first, though another is further over its allowance
    first = disable_point("fall", 0, 1, converged=False, moves=(1.1e-12, 0.1e-12), constant=20e-12)
    worse = disable_point("rise", 1, 0, converged=False, moves=(0.4e-12, 7.3e-12), constant=30e-12)
    also = disable_point("rise", 1, 1, converged=False, moves=(4.0e-12, 4.1e-12), constant=60e-12)
    points = disable_points(*([first, worse, also] if first_given else [worse, also, first]))

    _, left_out = select_groups(EBUFN, record(points=points, converged={"cell_rise": False, "cell_fall": False}), SCOPE)

    assert left_out == [row_of(3, "1 to Z", "10.0", "5.00", "1.10", "1.00")]


@pytest.mark.parametrize("first_given", [True, False])
def test_disable_row_takes_load_before_edge_at_one_slew(first_given):
    smaller = disable_point("fall", 1, 0, converged=False, moves=(2.26e-12, 0.1e-12), constant=30e-12)
    larger = disable_point("rise", 1, 1, converged=False, moves=(0.1e-12, 9.24e-12), constant=30e-12)
    points = disable_points(*([smaller, larger] if first_given else [larger, smaller]))

    _, [row] = select_groups(EBUFN, record(points=points, converged={"cell_rise": False, "cell_fall": False}), SCOPE)

    assert row == row_of(2, "1 to Z", "100.0", "1.00", "2.26", "1.00")


@pytest.mark.parametrize("first_given", [True, False])
def test_disable_row_takes_0_to_z_before_1_to_z_at_one_point(first_given):
    rise = disable_point("rise", 0, 0, converged=False, moves=(1.5e-12, 0.1e-12))
    fall = disable_point("fall", 0, 0, converged=False, moves=(0.1e-12, 5.5e-12))
    points = disable_points(*([rise, fall] if first_given else [fall, rise]))

    _, [row] = select_groups(EBUFN, record(points=points, converged={"cell_rise": False, "cell_fall": False}), SCOPE)

    assert row == row_of(2, "0 to Z", "10.0", "1.00", "1.50", "1.00")


def test_disable_row_counts_a_point_missed_on_its_rail():
    # V0 5 % off the rail: the point misses although its leave-out moves are small
    railed = disable_point("fall", 0, 1, converged=False, moves=(0.2e-12, 0.3e-12), v0=[1.71] * 11)
    assert railed["rail_deficit"] == pytest.approx(0.05)

    _, [row] = select_groups(EBUFN, record(points=disable_points(railed), converged={"cell_rise": True, "cell_fall": False}), SCOPE)

    assert row == row_of(1, "1 to Z", "10.0", "5.00", "0.30", "1.00") + ", 1 with V0 more than 2 % from the rail"


@pytest.mark.parametrize("garbled_first", [True, False])
@pytest.mark.parametrize(
    "moves",
    [
        pytest.param((math.nan, 0.2e-12), id="lowest-R"),
        pytest.param((math.nan, math.nan), id="both"),
        pytest.param((math.inf, 0.2e-12), id="infinite"),
    ],
)
def test_disable_row_does_not_hide_a_garbled_move(garbled_first, moves):
    garbled = disable_point("fall", 0, 0, converged=False)
    garbled["moves"] = list(moves)
    fine = disable_point("rise", 1, 1, converged=False, moves=(2.5e-12, 0.1e-12))
    points = disable_points(*([garbled, fine] if garbled_first else [fine, garbled]))

    with pytest.raises(ValueError, match="leave-out moves are not finite numbers"):
        select_groups(EBUFN, record(points=points, converged={"cell_rise": False, "cell_fall": False}), SCOPE)


@pytest.mark.parametrize("garbled_first", [True, False])
def test_disable_row_does_not_hide_a_garbled_highest_r_move(garbled_first):
    garbled = disable_point("fall", 0, 0, converged=False)
    garbled["moves"] = [0.2e-12, math.nan]
    fine = disable_point("rise", 1, 1, converged=False, moves=(2.5e-12, 0.1e-12))
    points = disable_points(*([garbled, fine] if garbled_first else [fine, garbled]))

    with pytest.raises(ValueError, match="leave-out moves are not finite numbers"):
        select_groups(EBUFN, record(points=points, converged={"cell_rise": False, "cell_fall": False}), SCOPE)


@pytest.mark.parametrize("converged", [{"cell_rise": False, "cell_fall": True}, {"cell_rise": True, "cell_fall": False}])
def test_disable_tables_not_converged_need_a_point_that_misses(converged):
    with pytest.raises(ValueError, match="did not converge but every point did and no check missed"):
        select_groups(EBUFN, record(points=disable_points(), converged=converged), SCOPE)


# disable solver check

SOLVER_MISS = (
    "disable_solver_fall_1e-08.ebufn_1.tt_025C_1v80.plain: no solver setting down to reltol 1e-08 holds the fall disable "
    "constants within 0.2 ps (moves 1e-06: 1.33 ps; 1e-07: 0.21 ps; 1e-08: 1.34 ps)"
)


def test_solver_miss_leaves_the_arc_out_with_the_deck_named():
    converged = {"cell_rise": True, "cell_fall": False}

    groups, left_out = select_groups(EBUFN, record(converged=converged, solver_misses={"fall": SOLVER_MISS}), SCOPE)

    assert timing_types(groups) == ["combinational", "three_state_enable"]
    assert left_out == [f"disable:sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/plain three_state_disable left out: {SOLVER_MISS}"]


def test_solver_miss_is_named_beside_points_that_miss():
    points = disable_points(disable_point("rise", 0, 1, converged=False, moves=(3.4e-12, 0.5e-12)))
    converged = {"cell_rise": False, "cell_fall": False}

    _, [row] = select_groups(EBUFN, record(points=points, converged=converged, solver_misses={"fall": SOLVER_MISS}), SCOPE)

    assert row == row_of(1, "0 to Z", "10.0", "5.00", "3.40", "1.00") + f"; {SOLVER_MISS}"


def test_solver_miss_is_not_written_even_with_both_verdicts_true():
    groups, [row] = select_groups(EBUFN, record(solver_misses={"rise": SOLVER_MISS}), SCOPE)

    assert "three_state_disable" not in timing_types(groups)
    assert row.endswith(SOLVER_MISS)


# disable opening check

OPENING_MISS = (
    "disable_opening_rise.ebufn_1.tt_025C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 1.00 ps, "
    "over 0.2 ps (slew 10.0 ps, load 2.76 fF; 15.23, 15.18, 15.31 ps against 16.04, 15.81, 16.32 ps)"
)


def test_opening_miss_leaves_the_arc_out_with_the_moves():
    groups, left_out = select_groups(EBUFN, record(converged={"cell_rise": False, "cell_fall": True}, opening_misses={"rise": OPENING_MISS}), SCOPE)

    assert timing_types(groups) == ["combinational", "three_state_enable"]
    assert left_out == [f"disable:sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/plain three_state_disable left out: {OPENING_MISS}"]


def test_opening_miss_is_not_written_even_with_both_verdicts_true():
    groups, [row] = select_groups(EBUFN, record(opening_misses={"rise": OPENING_MISS}), SCOPE)

    assert "three_state_disable" not in timing_types(groups)
    assert row.endswith(OPENING_MISS)


def test_every_miss_is_named_after_the_first_failing_point():
    points = disable_points(disable_point("rise", 0, 1, converged=False, moves=(3.4e-12, 0.5e-12)))
    made = record(points=points, converged={"cell_rise": False, "cell_fall": False}, solver_misses={"fall": SOLVER_MISS}, opening_misses={"rise": OPENING_MISS})

    _, [row] = select_groups(EBUFN, made, SCOPE)

    assert row == row_of(1, "0 to Z", "10.0", "5.00", "3.40", "1.00") + f"; {OPENING_MISS}; {SOLVER_MISS}"


SYNTHETIC_MISS = "the linear synthetic driver's rise edge misses the solver check"


def test_a_synthetic_miss_at_the_corner_leaves_a_converged_disable_arc_out():
    groups, [row] = select_groups(EBUFN, record(synthetic_misses=[SYNTHETIC_MISS]), SCOPE)

    assert timing_types(groups) == ["combinational", "three_state_enable"]
    assert row == f"disable:{EBUFN.name}/{SCOPE} three_state_disable left out: synthetic drivers at this corner: {SYNTHETIC_MISS}"


def test_a_synthetic_miss_follows_the_other_misses():
    made = record(converged={"cell_rise": True, "cell_fall": False}, opening_misses={"fall": OPENING_MISS}, synthetic_misses=[SYNTHETIC_MISS])

    _, [row] = select_groups(EBUFN, made, SCOPE)

    assert row.endswith(f": {OPENING_MISS}; synthetic drivers at this corner: {SYNTHETIC_MISS}")


def test_a_record_without_synthetic_misses_fails():
    made = record()
    del made["disable"]["synthetic_misses"]

    with pytest.raises(KeyError):
        select_groups(EBUFN, made, SCOPE)


def test_a_record_without_opening_misses_fails():
    made = record()
    del made["disable"]["opening_misses"]

    with pytest.raises(KeyError):
        select_groups(EBUFN, made, SCOPE)


# missing or garbled records

def test_a_record_without_offgrid_checks_fails():
    made = record()
    del made["offgrid"]

    with pytest.raises(KeyError):
        select_groups(EBUFN, made, SCOPE)


def test_a_record_without_an_arc_check_fails():
    made = record()
    del made["offgrid"]["enable"]

    with pytest.raises(KeyError):
        select_groups(EBUFN, made, SCOPE)


def test_a_check_without_a_verdict_fails():
    made = record()
    del made["offgrid"]["combinational"]["cell_rise"]["passed"]

    with pytest.raises(KeyError):
        select_groups(EBUFN, made, SCOPE)


def test_an_arc_missing_a_table_check_is_not_written():
    made = record()
    del made["offgrid"]["combinational"]["cell_fall"]

    with pytest.raises(KeyError):
        select_groups(EBUFN, made, SCOPE)


@pytest.mark.parametrize(
    "converged",
    [
        pytest.param({"cell_rise": True}, id="no-fall"),
        pytest.param({}, id="empty"),
    ],
)
def test_disable_is_not_written_without_both_verdicts(converged):
    with pytest.raises(KeyError):
        select_groups(EBUFN, record(converged=converged), SCOPE)


# off-grid record

def miss(arc, table, share, slew=55e-12, load=3e-15, direct=100e-12):
    return Miss(arc, table, Probe("centre", 0, 0, slew, load), direct + share * 0.05 * direct, direct)


def all_tables(share=0.2):
    return [miss(arc, table, share) for arc in ARCS for table in TABLES]


@pytest.mark.parametrize("worse_first", [True, False])
def test_offgrid_record_keeps_the_worst_probe_per_table(worse_first):
    worse = miss("enable", "cell_fall", 0.9, slew=10e-12, load=5e-15)
    milder = miss("enable", "cell_fall", 0.5, slew=100e-12, load=1e-15)
    comparisons = all_tables() + ([worse, milder] if worse_first else [milder, worse])

    made = offgrid_record(comparisons)

    assert sorted(made) == sorted(ARCS)
    assert all(sorted(made[arc]) == sorted(TABLES) for arc in ARCS)
    entry = made["enable"]["cell_fall"]
    assert entry["probes"] == 3
    assert entry["worst_share"] == pytest.approx(0.9)
    assert entry["worst_error"] == pytest.approx(4.5e-12)
    assert entry["worst_direct"] == pytest.approx(100e-12)
    assert (entry["slew"], entry["load"]) == (10e-12, 5e-15)
    assert entry["passed"]

    # other tables untouched
    assert made["enable"]["cell_rise"]["worst_share"] == pytest.approx(0.2)
    assert made["combinational"]["cell_fall"]["probes"] == 1


@pytest.mark.parametrize("worse_first", [True, False])
def test_offgrid_record_takes_an_error_of_either_sign(worse_first):
    below = Miss("combinational", "rise_transition", Probe("slew", 1, 0, 55e-12, 1e-15), 88e-12, 100e-12)
    above = miss("combinational", "rise_transition", 1.5)
    comparisons = all_tables() + ([below, above] if worse_first else [above, below])

    entry = offgrid_record(comparisons)["combinational"]["rise_transition"]

    assert entry["worst_share"] == pytest.approx(2.4)
    assert entry["worst_error"] == pytest.approx(-12e-12)
    assert not entry["passed"]


@pytest.mark.parametrize(
    "table_value, passed",
    [
        (2e-12, True),
        (1.998e-12, True),
        (2.002e-12, False),
        (100e-12 + 0.999 * 5e-12, True),
        (100e-12 + 1.001 * 5e-12, False),
    ],
)
def test_offgrid_record_passes_up_to_a_share_of_one(table_value, passed):
    direct = 100e-12 if table_value > 50e-12 else 0.0
    chosen = Miss("enable", "fall_transition", Probe("load", 0, 1, 100e-12, 3e-15), table_value, direct)
    comparisons = [c for c in all_tables() if (c.arc, c.table) != ("enable", "fall_transition")] + [chosen]

    entry = offgrid_record(comparisons)["enable"]["fall_transition"]

    assert entry["passed"] is passed
    assert entry["worst_share"] == pytest.approx(chosen.share)


def test_offgrid_record_fails_a_garbled_direct_value():
    garbled = Miss("combinational", "cell_rise", Probe("slew", 0, 0, 55e-12, 1e-15), 100e-12, math.nan)
    comparisons = all_tables() + [garbled]

    entry = offgrid_record(comparisons)["combinational"]["cell_rise"]

    assert entry["worst_share"] == math.inf
    assert not entry["passed"]


def test_offgrid_record_needs_every_arc_and_table():
    comparisons = [c for c in all_tables() if (c.arc, c.table) != ("enable", "rise_transition")]

    # worst of no comparison is None
    with pytest.raises(AttributeError):
        offgrid_record(comparisons)


# disable off-grid check

def disable_offgrid(rise_share=0.3, fall_share=0.3, scope="full"):
    """The off-grid record characterise writes, from comparisons whose direct value is 0, so the bound is 2 ps."""
    comparisons = []
    for table, share in (("cell_rise", rise_share), ("cell_fall", fall_share)):
        comparisons += [
            Miss("disable", table, Probe("slew", 0, 0, 55e-12, 1e-15), 0.1e-12, 0.0),
            Miss("disable", table, Probe("centre", 0, 0, 55e-12, 3e-15), -2e-12 * share, 0.0),
        ]
    return disable_offgrid_record(SimpleNamespace(offgrid={"scope": scope, "comparisons": comparisons, "points": {}}))


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("share, written", [(1.0, True), (1.001, False)])
def test_disable_at_the_off_grid_bound(table, share, written):
    checks = disable_offgrid(**{f"{table.split('_')[1]}_share": share})
    assert checks[table]["worst_share"] == pytest.approx(share, rel=1e-12)

    groups, left_out = select_groups(EBUFN, record(disable_offgrid=checks), SCOPE)

    assert ("three_state_disable" in timing_types(groups)) is written
    if written:
        assert left_out == []
    else:
        assert left_out == [
            f"offgrid:{EBUFN.name}.three_state_disable/{SCOPE} {table} misses the off-grid bound by a factor of 1.00 "
            "(-2.00 ps at slew 55.0 ps, load 3.000 fF)"
        ]


@pytest.mark.parametrize("converged", [{"cell_rise": False, "cell_fall": True}, {"cell_rise": True, "cell_fall": False}])
def test_disable_needs_both_edges_even_with_a_passing_off_grid_record(converged):
    edge = "rise" if not converged["cell_rise"] else "fall"
    points = disable_points(disable_point(edge, 0, 0, converged=False, moves=(1.5e-12, 0.0)))

    groups, [row] = select_groups(EBUFN, record(points=points, converged=converged, disable_offgrid=disable_offgrid()), SCOPE)

    assert "three_state_disable" not in timing_types(groups)
    assert row.startswith(f"disable:{EBUFN.name}/{SCOPE} three_state_disable left out: 1 of 8 points")


def test_disable_missing_its_off_grid_check_is_left_out():
    made = record(disable_offgrid={"cell_rise": check(), "cell_fall": check(share=1.01, error=-3.5e-12)})

    groups, left_out = select_groups(EBUFN, made, SCOPE)

    assert "three_state_disable" not in timing_types(groups)
    [row] = left_out
    assert row.startswith(f"offgrid:{EBUFN.name}.three_state_disable/{SCOPE} cell_fall misses the off-grid bound by a factor of 1.01")


@pytest.mark.parametrize("rise_worse", [True, False])
def test_disable_row_names_the_worse_edge(rise_worse):
    worse, better = check(share=2.5), check(share=1.5)
    checks = {"cell_rise": worse, "cell_fall": better} if rise_worse else {"cell_rise": better, "cell_fall": worse}

    _, [row] = select_groups(EBUFN, record(disable_offgrid=checks), SCOPE)

    assert f" {'cell_rise' if rise_worse else 'cell_fall'} misses" in row
    assert "factor of 2.50" in row


def test_converged_disable_without_an_off_grid_check_fails():
    made = record()
    del made["disable"]["offgrid"]

    with pytest.raises(KeyError):
        select_groups(EBUFN, made, SCOPE)


def test_converged_disable_with_a_null_off_grid_check_fails_as_garbled():
    made = record()
    made["disable"]["offgrid"] = None

    with pytest.raises((KeyError, ValueError)):
        select_groups(EBUFN, made, SCOPE)
