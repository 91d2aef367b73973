import math
from types import SimpleNamespace

import numpy as np
import pytest

from unfloat_audit.bench import ARCS, TABLES
from unfloat_audit.characterise import disable_offgrid_record, limit_record, offgrid_record
from unfloat_audit.disable import Limit, Point, assess_limit, capped
from unfloat_audit.kit import Cell
from unfloat_audit.offgrid import Miss, Probe
from unfloat_audit.writer import select_groups

EBUFN = Cell("sky130_fd_sc_hd__ebufn_1", ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"), "A", "TE_B", "Z", "A", "TE_B")
SCOPE = "tt_025C_1v80/plain"

KIT_SLEWS = [10e-12, 100e-12]
KIT_LOADS = [1e-15, 5e-15]
SLEWS = [10e-12, 55e-12, 100e-12]
LOADS = [1e-15, 3e-15, 5e-15]

# L, the largest load of the kit's disable table
BASE = 5e-15


def check(share=0.4, error=2e-12, slew=55e-12, load=3e-15):
    return {"probes": 16, "worst_share": share, "worst_error": error, "worst_direct": 100e-12, "slew": slew, "load": load, "passed": share <= 1.0}


def disable_limit(edge, i, move=0.0, c_inf=30e-12, point_reasons=None, multiples=(4, 8, 16)):
    """A limit over the load as characterise records it, on c_inf + beta / C at the multiples of L, whose last doubling
    moves c by move; point_reasons fails the ladder at 8L."""
    points = []
    for multiple in multiples:
        point = Point(edge, KIT_SLEWS[i], multiple * BASE, np.ones(11), np.zeros(11), np.zeros(11), np.zeros(11))
        point.constant, point.converged = c_inf + move * multiples[-1] / multiple, True
        points.append(point)
    if point_reasons:
        points[1].converged, points[1].reasons = False, list(point_reasons)
    return limit_record(capped(assess_limit(Limit(edge, KIT_SLEWS[i], BASE, points))), i)


def disable_limits(*replaced):
    keys = {(limit["edge"], limit["i"]) for limit in replaced}
    kept = [disable_limit(edge, i) for i in range(2) for edge in ("rise", "fall") if (edge, i) not in keys]
    return kept + list(replaced)


def passing_offgrid():
    return {arc: {table: check() for table in TABLES} for arc in ARCS}


def record(
    offgrid=None, limits=None, converged=None, disable_offgrid=None, solver_misses=None, opening_misses=None, held_misses=None, synthetic_misses=None
):
    grid = np.arange(9, dtype=float).reshape(3, 3) * 1e-12 + 20e-12
    kit_table = np.array([30e-12, 31e-12])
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
            "base_load": BASE,
            "index_1": KIT_SLEWS,
            "tables": {"cell_rise": kit_table.tolist(), "cell_fall": (2 * kit_table).tolist()},
            "converged": converged if converged is not None else {"cell_rise": True, "cell_fall": True},
            "limits": limits if limits is not None else disable_limits(),
            "offgrid": disable_offgrid if disable_offgrid is not None else {table: check(load=math.nan) for table in ("cell_rise", "cell_fall")},
            "solver_misses": solver_misses if solver_misses is not None else {},
            "opening_misses": opening_misses if opening_misses is not None else {},
            "held_misses": held_misses if held_misses is not None else {},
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


def test_disable_tables_take_the_kit_slews_alone():
    groups, _ = select_groups(EBUFN, record(), SCOPE)

    for related, timing_type, tables, index_1, index_2 in groups:
        if timing_type == "three_state_disable":
            assert index_1 == pytest.approx(KIT_SLEWS, rel=1e-12, abs=0)
            assert index_2 is None
            assert sorted(tables) == ["cell_fall", "cell_rise"]
            assert tables["cell_fall"].shape == (2,)
            assert tables["cell_fall"] == pytest.approx([60e-12, 62e-12], rel=1e-12, abs=0)
        else:
            assert index_1 == pytest.approx(SLEWS, rel=1e-12, abs=0)
            assert index_2 == pytest.approx(LOADS, rel=1e-12, abs=0)
            assert tables["cell_rise"].shape == (3, 3)


def test_disable_tables_take_their_own_slew_index():
    # a slew added between the kit's two, where the interpolation missed its refinement target
    made = record()
    made["disable"]["index_1"] = [10e-12, 55e-12, 100e-12]
    made["disable"]["tables"] = {"cell_rise": [30e-12, 32e-12, 31e-12], "cell_fall": [60e-12, 66e-12, 62e-12]}

    groups, _ = select_groups(EBUFN, made, SCOPE)

    [(related, _, tables, index_1, index_2)] = [group for group in groups if group[1] == "three_state_disable"]
    assert related == "TE_B"
    assert index_1 == pytest.approx([10e-12, 55e-12, 100e-12], rel=1e-12, abs=0)
    assert index_2 is None
    assert tables["cell_rise"] == pytest.approx([30e-12, 32e-12, 31e-12], rel=1e-12, abs=0)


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

EDGE_NAMES = {"rise": "0 to Z", "fall": "1 to Z"}
LEFT_OUT = f"disable:{EBUFN.name}/{SCOPE} three_state_disable left out: "


def failed_row(count, slew, edge, reasons, constants, loads="20.0, 40.0, 80.0", limit="30.00"):
    return (
        f"{LEFT_OUT}{count} of 4 limits over the load do not converge, the first at slew {slew} ps, {EDGE_NAMES[edge]}: "
        f"{reasons} (loads {loads} fF, constants {constants} ps, limit {limit} ps)"
    )


def doubling(move):
    return f"the last doubling of the load moves the constant {move} ps, over 1.00 ps"


@pytest.mark.parametrize("edge, i", [("rise", 1), ("fall", 0)])
def test_disable_needs_both_edges(edge, i):
    limits = disable_limits(disable_limit(edge, i, move=3.4e-12))
    converged = {"cell_rise": edge != "rise", "cell_fall": edge != "fall"}

    groups, left_out = select_groups(EBUFN, record(limits=limits, converged=converged), SCOPE)

    assert timing_types(groups) == ["combinational", "three_state_enable"]
    assert left_out == [failed_row(1, f"{KIT_SLEWS[i] * 1e12:.1f}", edge, doubling("3.40"), "43.60, 36.80, 33.40")]


@pytest.mark.parametrize("first_given", [True, False])
def test_disable_row_names_the_first_failing_limit_by_slew(first_given):
    # the limit at the fastest slew comes first, though the others move further over their allowance
    first = disable_limit("fall", 0, move=1.1e-12)
    worse = disable_limit("rise", 1, move=7.3e-12)
    also = disable_limit("fall", 1, move=4.0e-12)
    limits = disable_limits(*([first, worse, also] if first_given else [worse, also, first]))

    _, left_out = select_groups(EBUFN, record(limits=limits, converged={"cell_rise": False, "cell_fall": False}), SCOPE)

    assert left_out == [failed_row(3, "10.0", "fall", doubling("1.10"), "34.40, 32.20, 31.10")]


@pytest.mark.parametrize("first_given", [True, False])
def test_disable_row_takes_0_to_z_before_1_to_z_at_one_slew(first_given):
    rise = disable_limit("rise", 0, move=1.5e-12)
    fall = disable_limit("fall", 0, move=5.5e-12)
    limits = disable_limits(*([rise, fall] if first_given else [fall, rise]))

    _, [row] = select_groups(EBUFN, record(limits=limits, converged={"cell_rise": False, "cell_fall": False}), SCOPE)

    assert row == failed_row(2, "10.0", "rise", doubling("1.50"), "36.00, 33.00, 31.50")


def test_disable_row_names_a_ladder_that_did_not_converge():
    # V0 lies 5 % off the rail at 8L, so the limit misses although its constants agree
    railed = disable_limit("fall", 1, point_reasons=["V0 5.00 % from the rail"])

    _, [row] = select_groups(EBUFN, record(limits=disable_limits(railed), converged={"cell_rise": True, "cell_fall": False}), SCOPE)

    reasons = "the ladder at 40.00 fF does not converge (V0 5.00 % from the rail)"
    assert row == failed_row(1, "100.0", "fall", reasons, "30.00, 30.00, 30.00")


def test_disable_row_gives_every_reason_of_a_limit_left_at_256L():
    capped = disable_limit("rise", 1, move=1.2e-12, multiples=(4, 8, 16, 32, 64, 128, 256))

    _, [row] = select_groups(EBUFN, record(limits=disable_limits(capped), converged={"cell_rise": False, "cell_fall": True}), SCOPE)

    reasons = f"{doubling('1.20')}; not converged by 256L (1280.0 fF)"
    constants = "106.80, 68.40, 49.20, 39.60, 34.80, 32.40, 31.20"
    assert row == failed_row(1, "100.0", "rise", reasons, constants, loads="20.0, 40.0, 80.0, 160.0, 320.0, 640.0, 1280.0")


@pytest.mark.parametrize("garbled_first", [True, False])
def test_disable_row_refuses_a_failing_limit_without_a_reason(garbled_first):
    garbled = disable_limit("fall", 0, move=2.5e-12)
    garbled["reasons"] = []
    fine = disable_limit("rise", 1, move=2.5e-12)
    limits = disable_limits(*([garbled, fine] if garbled_first else [fine, garbled]))

    with pytest.raises(ValueError, match="a disable limit that did not converge gives no reason"):
        select_groups(EBUFN, record(limits=limits, converged={"cell_rise": False, "cell_fall": False}), SCOPE)


@pytest.mark.parametrize("converged", [{"cell_rise": False, "cell_fall": True}, {"cell_rise": True, "cell_fall": False}])
def test_disable_tables_not_converged_need_a_limit_that_misses(converged):
    with pytest.raises(ValueError, match="did not converge but every limit did and no check missed"):
        select_groups(EBUFN, record(limits=disable_limits(), converged=converged), SCOPE)


def test_a_record_without_its_limits_fails():
    made = record(converged={"cell_rise": False, "cell_fall": True})
    del made["disable"]["limits"]

    with pytest.raises(KeyError):
        select_groups(EBUFN, made, SCOPE)


# disable solver check

SOLVER_MISS = (
    "disable_solver_fall_1e-08.ebufn_1.tt_025C_1v80.plain: no solver setting down to reltol 1e-08 holds the fall disable "
    "constants within 0.2 ps (moves 1e-06: 1.33 ps; 1e-07: 0.21 ps; 1e-08: 1.34 ps)"
)


def test_solver_miss_leaves_the_arc_out_with_the_deck_named():
    converged = {"cell_rise": True, "cell_fall": False}

    groups, left_out = select_groups(EBUFN, record(converged=converged, solver_misses={"fall": SOLVER_MISS}), SCOPE)

    assert timing_types(groups) == ["combinational", "three_state_enable"]
    assert left_out == [f"{LEFT_OUT}{SOLVER_MISS}"]


def test_solver_miss_is_named_beside_limits_that_miss():
    limits = disable_limits(disable_limit("rise", 0, move=3.4e-12))
    converged = {"cell_rise": False, "cell_fall": False}

    _, [row] = select_groups(EBUFN, record(limits=limits, converged=converged, solver_misses={"fall": SOLVER_MISS}), SCOPE)

    assert row == failed_row(1, "10.0", "rise", doubling("3.40"), "43.60, 36.80, 33.40") + f"; {SOLVER_MISS}"


def test_solver_miss_is_not_written_even_with_both_verdicts_true():
    groups, [row] = select_groups(EBUFN, record(solver_misses={"rise": SOLVER_MISS}), SCOPE)

    assert "three_state_disable" not in timing_types(groups)
    assert row.endswith(SOLVER_MISS)


# disable opening check

OPENING_MISS = (
    "disable_opening_rise.ebufn_1.tt_025C_1v80.plain: opening the tails 500 ps later moves the rise disable constants by 1.00 ps, "
    "over 0.2 ps (slew 10.0 ps, load 313.04 fF; 15.23, 15.18, 15.31 ps against 16.04, 15.81, 16.32 ps)"
)


def test_opening_miss_leaves_the_arc_out_with_the_moves():
    groups, left_out = select_groups(EBUFN, record(converged={"cell_rise": False, "cell_fall": True}, opening_misses={"rise": OPENING_MISS}), SCOPE)

    assert timing_types(groups) == ["combinational", "three_state_enable"]
    assert left_out == [f"{LEFT_OUT}{OPENING_MISS}"]


def test_opening_miss_is_not_written_even_with_both_verdicts_true():
    groups, [row] = select_groups(EBUFN, record(opening_misses={"rise": OPENING_MISS}), SCOPE)

    assert "three_state_disable" not in timing_types(groups)
    assert row.endswith(OPENING_MISS)


# disable held-run check

HELD_MISS = "held runs at slew 100.0 ps give t_held 32.10 ps against the limit over the load 30.00 ps, 2.10 ps apart, over 1.00 ps"
SYNTHETIC_MISS = "the linear synthetic driver's rise edge misses the solver check"


def test_held_miss_leaves_the_arc_out_with_its_edge_named():
    groups, left_out = select_groups(EBUFN, record(converged={"cell_rise": True, "cell_fall": False}, held_misses={"fall": HELD_MISS}), SCOPE)

    assert timing_types(groups) == ["combinational", "three_state_enable"]
    assert left_out == [f"{LEFT_OUT}1 to Z: {HELD_MISS}"]


def test_held_miss_is_not_written_even_with_both_verdicts_true():
    groups, [row] = select_groups(EBUFN, record(held_misses={"rise": HELD_MISS}), SCOPE)

    assert "three_state_disable" not in timing_types(groups)
    assert row == f"{LEFT_OUT}0 to Z: {HELD_MISS}"


@pytest.mark.parametrize("fall_first", [True, False])
def test_held_misses_of_both_edges_are_each_named_with_their_edge(fall_first):
    other = HELD_MISS.replace("32.10", "27.50").replace("2.10", "2.50")
    misses = {"fall": HELD_MISS, "rise": other} if fall_first else {"rise": other, "fall": HELD_MISS}

    _, [row] = select_groups(EBUFN, record(held_misses=misses), SCOPE)

    # the held misses follow the edge names in the record, as the solver and opening misses do
    assert row == f"{LEFT_OUT}1 to Z: {HELD_MISS}; 0 to Z: {other}"


def test_every_miss_is_named_after_the_first_failing_limit():
    limits = disable_limits(disable_limit("rise", 0, move=3.4e-12))
    made = record(
        limits=limits,
        converged={"cell_rise": False, "cell_fall": False},
        solver_misses={"fall": SOLVER_MISS},
        opening_misses={"rise": OPENING_MISS},
        held_misses={"fall": HELD_MISS},
        synthetic_misses=[SYNTHETIC_MISS],
    )

    _, [row] = select_groups(EBUFN, made, SCOPE)

    first = failed_row(1, "10.0", "rise", doubling("3.40"), "43.60, 36.80, 33.40")
    assert row == f"{first}; {OPENING_MISS}; {SOLVER_MISS}; 1 to Z: {HELD_MISS}; synthetic drivers at this corner: {SYNTHETIC_MISS}"


def test_a_synthetic_miss_at_the_corner_leaves_a_converged_disable_arc_out():
    groups, [row] = select_groups(EBUFN, record(synthetic_misses=[SYNTHETIC_MISS]), SCOPE)

    assert timing_types(groups) == ["combinational", "three_state_enable"]
    assert row == f"{LEFT_OUT}synthetic drivers at this corner: {SYNTHETIC_MISS}"


def test_a_synthetic_miss_follows_the_other_misses():
    made = record(converged={"cell_rise": True, "cell_fall": False}, opening_misses={"fall": OPENING_MISS}, synthetic_misses=[SYNTHETIC_MISS])

    _, [row] = select_groups(EBUFN, made, SCOPE)

    assert row.endswith(f": {OPENING_MISS}; synthetic drivers at this corner: {SYNTHETIC_MISS}")


@pytest.mark.parametrize("key", ["synthetic_misses", "opening_misses", "solver_misses", "held_misses"])
def test_a_record_without_a_list_of_misses_fails(key):
    made = record()
    del made["disable"][key]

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
            Miss("disable", table, Probe("slew", 0, 0, 32.5e-12, math.nan), 0.1e-12, 0.0),
            Miss("disable", table, Probe("slew", 0, 0, 55e-12, math.nan), -2e-12 * share, 0.0),
        ]
    return disable_offgrid_record(SimpleNamespace(offgrid={"scope": scope, "comparisons": comparisons}))


@pytest.mark.parametrize("worse_first", [True, False])
def test_disable_offgrid_record_keeps_the_worst_slew_per_table(worse_first):
    worse = Miss("disable", "cell_fall", Probe("slew", 0, 0, 32.5e-12, math.nan), 103e-12, 100e-12)
    milder = Miss("disable", "cell_fall", Probe("slew", 0, 0, 55e-12, math.nan), 98e-12, 100e-12)
    rise = Miss("disable", "cell_rise", Probe("slew", 0, 0, 55e-12, math.nan), 50.5e-12, 50e-12)
    comparisons = [rise] + ([worse, milder] if worse_first else [milder, worse])

    made = disable_offgrid_record(SimpleNamespace(offgrid={"scope": "ci", "comparisons": comparisons}))

    assert made["scope"] == "ci"
    assert made["slews"] == [32.5e-12, 55e-12]
    entry = made["cell_fall"]
    assert (entry["probes"], entry["slew"]) == (2, 32.5e-12)
    assert math.isnan(entry["load"])
    assert entry["worst_share"] == pytest.approx(0.6, rel=1e-9, abs=0)
    assert entry["worst_error"] == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert entry["passed"]
    assert made["cell_rise"]["worst_share"] == pytest.approx(0.2, rel=1e-9, abs=0)


def test_no_disable_offgrid_record_without_a_comparison():
    assert disable_offgrid_record(SimpleNamespace(offgrid=None)) is None


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("share, written", [(1.0, True), (1.001, False)])
def test_disable_at_the_off_grid_bound(table, share, written):
    checks = disable_offgrid(**{f"{table.split('_')[1]}_share": share})
    assert checks[table]["worst_share"] == pytest.approx(share, rel=1e-12, abs=0)

    groups, left_out = select_groups(EBUFN, record(disable_offgrid=checks), SCOPE)

    assert ("three_state_disable" in timing_types(groups)) is written
    if written:
        assert left_out == []
    else:
        # the disable table has no load axis, so the row gives the slew alone
        assert left_out == [
            f"offgrid:{EBUFN.name}.three_state_disable/{SCOPE} {table} misses the off-grid bound by a factor of 1.00 (-2.00 ps at slew 55.0 ps)"
        ]


@pytest.mark.parametrize("converged", [{"cell_rise": False, "cell_fall": True}, {"cell_rise": True, "cell_fall": False}])
def test_disable_needs_both_edges_even_with_a_passing_off_grid_record(converged):
    edge = "rise" if not converged["cell_rise"] else "fall"
    limits = disable_limits(disable_limit(edge, 0, move=1.5e-12))

    groups, [row] = select_groups(EBUFN, record(limits=limits, converged=converged, disable_offgrid=disable_offgrid()), SCOPE)

    assert "three_state_disable" not in timing_types(groups)
    assert row.startswith(f"{LEFT_OUT}1 of 4 limits over the load do not converge")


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
