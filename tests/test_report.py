import math
from types import SimpleNamespace

import numpy as np
import pytest

from unfloat_audit.characterise import disable_offgrid_record, disable_record, point_record
from unfloat_audit.disable import FULL_MODEL, Opening, Point, Result, Solver
from unfloat_audit.liberty import Table
from unfloat_audit.offgrid import Miss, Probe
from unfloat_audit.report import cell_report, disable_report

VDD = 1.8
CELL = "sky130_fd_sc_hd__ebufn_1"
OTHER = "sky130_fd_sc_hd__einvp_1"
COMMAND = "unfloat-audit report --corner tt_025C_1v80 --variant plain"
SLEWS = (10e-12, 1.5e-9)
LOADS = (2e-15, 20e-15, 40e-15)
HEADINGS = {"rise": "cell_rise (0 to Z)", "fall": "cell_fall (1 to Z)"}


def ladder(base):
    return [base * 2 ** (k / 2) for k in range(11)]


def point(edge, i, j, base, off, constant, moves, residual, converged=True, slew=None, load=None):
    """A disable point as characterise records it.

    V0 runs from the driven rail to off volts away from it; the leave-out fits sit moves[0] below and moves[1]
    above the constant.
    """
    rail = VDD if edge == "fall" else 0.0
    v0 = rail + (-1 if edge == "fall" else 1) * np.linspace(0, off, 11)
    made = Point(
        edge,
        SLEWS[i] if slew is None else slew,
        LOADS[j] if load is None else load,
        np.array(ladder(base)),
        v0,
        np.linspace(40e-12, 90e-12, 11),
        np.linspace(10e-12, 60e-12, 11),
        constant=constant,
        model=FULL_MODEL,
        residual=residual,
        leave_out=(constant - moves[0], constant + moves[1]),
        converged=converged,
        reasons=[] if converged else ["leave-out moves the constant over its allowance"],
    )
    return point_record(SimpleNamespace(vdd=VDD), made, i, j)


def fall_points():
    return [
        point("fall", 0, 0, 840e3, 0.045, 30e-12, (0.4e-12, 0.1e-12), 0.05e-12),
        point("fall", 0, 1, 1.5e6, 0.020, 32.4e-12, (0.2e-12, 0.9e-12), 0.12e-12),
        point("fall", 1, 0, 2.91e6, 0.009, 45e-12, (0.7e-12, 0.3e-12), 0.08e-12),
        point("fall", 1, 1, 3e6, 0.002, 45e-12, (0.1e-12, 0.6e-12), 0.21e-12),
    ]


def rise_points():
    return [
        point("rise", 0, 0, 840e3, 0.036, 20e-12, (0.5e-12, 0.2e-12), 0.03e-12),
        point("rise", 0, 1, 1.5e6, 0.010, 21e-12, (0.1e-12, 1.8e-12), 0.4e-12, converged=False),
        point("rise", 1, 0, 2.91e6, 0.002, 50e-12, (0.3e-12, 0.9e-12), 0.07e-12),
        point("rise", 1, 1, 3e6, 0.004, 52.5e-12, (0.6e-12, 0.4e-12), 0.31e-12),
    ]


def offgrid(rise_share=0.3, fall_share=0.4, scope="full"):
    """The off-grid record characterise writes, from comparisons whose direct value is 0, so the bound is 2 ps."""
    comparisons = []
    for table, share in (("cell_rise", rise_share), ("cell_fall", fall_share)):
        comparisons += [
            Miss("disable", table, Probe("slew", 0, 0, 55e-12, 2e-15), 0.1e-12, 0.0),
            Miss("disable", table, Probe("centre", 0, 0, 755e-12, 11e-15), 2e-12 * share, 0.0),
        ]
    return disable_offgrid_record(SimpleNamespace(offgrid={"scope": scope, "comparisons": comparisons, "points": {}}))


def solver_check(edge, reltol, divisions, constants, tighter, move):
    return {
        "edge": edge,
        "reltol": reltol,
        "divisions": divisions,
        "slew": SLEWS[-1],
        "load": LOADS[0],
        "constants": constants,
        "tighter_constants": tighter,
        "move": move,
        "held": move <= 0.2e-12,
    }


def solver_checks():
    return [
        solver_check("rise", 1e-6, 200, [20e-12, 20.5e-12, 19.75e-12], [20.1e-12, 20.5e-12, 19.7e-12], 0.1e-12),
        solver_check("fall", 1e-6, 200, [13.7e-12, 13.32e-12, 10.86e-12], [14.46e-12, 14.2e-12, 11.7e-12], 0.882e-12),
        solver_check("fall", 1e-7, 400, [14.46e-12, 14.2e-12, 11.7e-12], [14.43e-12, 14.12e-12, 11.83e-12], 0.128e-12),
    ]


def opening_checks():
    return [
        {"edge": "rise", "slew": SLEWS[0], "load": LOADS[0], "delay": 500e-12, "constants": [20e-12, 20.5e-12, 19.75e-12],
         "later_constants": [20.1e-12, 20.5e-12, 19.7e-12], "move": 0.1e-12, "held": True},
        {"edge": "fall", "slew": SLEWS[0], "load": LOADS[0], "delay": 500e-12, "constants": [30e-12, 30.1e-12, 29.9e-12],
         "later_constants": [30.7e-12, 30.1e-12, 29.9e-12], "move": 0.7e-12, "held": False},
    ]


def record(points=None, converged=None, disable_offgrid=None, cell=CELL, solver_misses=None, opening_misses=None):
    return {
        "cell": cell,
        "corner": "tt_025C_1v80",
        "variant": "plain",
        "vdd": VDD,
        "disable": {
            "solvers": {"rise": {"reltol": 1e-6, "divisions": 200}, "fall": {"reltol": 1e-7, "divisions": 400}},
            "solver_checks": solver_checks(),
            "transients": 1407,
            "tables": {},
            "converged": converged if converged is not None else {"cell_rise": False, "cell_fall": True},
            "points": points if points is not None else fall_points() + rise_points(),
            "straight_line": {"rise": [18.5e-12, 48.5e-12], "fall": [29.5e-12, 42.0e-12]},
            "held": {"rise": [12.0e-12, 61.3e-12], "fall": [15.5e-12, 70.4e-12]},
            "gates": {"rise": ["a_193_369#", "a_193_369#"], "fall": ["TE_B", "TE_B"]},
            "settled": {"rise": [22.4e-12, 74.8e-12], "fall": [7.5e-12, 1125e-12]},
            "openings": {"rise": [72.4e-12, 124.8e-12], "fall": [57.5e-12, 1175e-12]},
            "opening_current": {"rise": [0.25e-6, 0.125e-6], "fall": [1.5e-6, 0.0]},
            "opening_checks": opening_checks(),
            "offgrid": disable_offgrid,
            "solver_misses": solver_misses or {},
            "opening_misses": opening_misses or {},
            "synthetic_misses": [],
        },
    }


def report(records, kit_tables=None):
    return disable_report(records, COMMAND, kit_tables or {})


def section(text, edge, cell=CELL):
    lines = text.splitlines()
    begin = lines.index(f"## {cell}")
    start = lines.index(f"### three_state_disable {HEADINGS[edge]}", begin)
    end = next((k for k in range(start + 4, len(lines)) if not lines[k]), len(lines))
    return lines[start:end]


def verdict(text, edge, cell=CELL):
    return section(text, edge, cell)[2]


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def table_rows(text, edge, cell=CELL):
    return [cells(line) for line in section(text, edge, cell)[6:]]


def review_section(text):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("### Design-review case"))
    end = next((k for k in range(start + 4, len(lines)) if not lines[k]), len(lines))
    return lines[start:end]


# heading

def test_report_names_corner_variant_and_command():
    text = report([record()])

    lines = text.splitlines()
    assert lines[0] == "# Disable arcs at tt_025C_1v80, plain netlist"
    assert f"Written by `{COMMAND}` from the cached ngspice runs." in lines
    assert f"## {CELL}" in lines


def test_report_names_the_run_that_made_its_results():
    run = "make SET=all PROBES=full JOBS=8"

    lines = disable_report([record()], COMMAND, {}, run).splitlines()

    assert f"Written by `{COMMAND}` from the cached ngspice runs of `{run}`." in lines


def test_report_states_a_solver_miss_under_the_solver_table():
    miss = "disable_solver_fall_1e-08.ebufn_1.tt_025C_1v80.plain: no solver setting down to reltol 1e-08 holds the fall disable constants"

    lines = report([record(solver_misses={"fall": miss})]).splitlines()

    assert f"The solver check misses on the cell_fall (1 to Z) edge, so that edge is no value: {miss}." in lines


def test_report_states_an_opening_miss_under_the_opening_table():
    miss = "disable_opening_fall.ebufn_1.tt_025C_1v80.plain: opening the tails 500 ps later moves the fall disable constants by 0.70 ps"

    lines = report([record(opening_misses={"fall": miss})]).splitlines()

    assert f"The opening check misses on the cell_fall (1 to Z) edge, so that edge is no value: {miss}." in lines


def test_openings_are_listed_per_edge_and_slew():
    lines = report([record()]).splitlines()

    assert "| cell_rise (0 to Z) | 10.0 | a_193_369# | 22.4 | 72.4 | 12.0 | 0.250 |" in lines
    assert "| cell_rise (0 to Z) | 1500.0 | a_193_369# | 74.8 | 124.8 | 61.3 | 0.125 |" in lines
    assert "| cell_fall (1 to Z) | 10.0 | TE_B | 7.5 | 57.5 | 15.5 | 1.500 |" in lines
    assert "| cell_fall (1 to Z) | 1500.0 | TE_B | 1125.0 | 1175.0 | 70.4 | 0.000 |" in lines


def test_opening_checks_are_listed():
    lines = report([record()]).splitlines()

    assert "| cell_rise (0 to Z) | 10.0 | 2.00 | 20.00, 20.50, 19.75 | 20.10, 20.50, 19.70 | 0.100 | yes |" in lines
    assert "| cell_fall (1 to Z) | 10.0 | 2.00 | 30.00, 30.10, 29.90 | 30.70, 30.10, 29.90 | 0.700 | no |" in lines


def test_verdict_left_out_on_an_opening_miss_though_every_point_converges():
    made = record(points=converged_points(), converged={"cell_rise": True, "cell_fall": True}, disable_offgrid=offgrid(), opening_misses={"rise": "moved"})

    assert verdict(report([made]), "rise").endswith("the arc is left out.")
    assert verdict(report([made]), "fall").endswith("the arc is left out.")


# rows

def test_fall_rows_measure_v0_from_vdd():
    rows = table_rows(report([record()]), "fall")

    # v0 off rail: 0.045 V and 0.009 V of 1.8 V; R spans the lowest rung of the first load to the highest of the last
    assert rows == [
        ["10.0", "840 to 48000", "2.50", "30.0 to 32.4", "0.90", "0.120", "2 of 2", "29.5", "15.5", "n/a"],
        ["1500.0", "2910 to 96000", "0.50", "45.0", "0.70", "0.210", "2 of 2", "42.0", "70.4", "n/a"],
    ]


def test_rise_rows_measure_v0_from_ground():
    rows = table_rows(report([record()]), "rise")

    # v0 off rail: 0.036 V and 0.004 V of 1.8 V
    assert rows == [
        ["10.0", "840 to 48000", "2.00", "20.0 to 21.0", "1.80", "0.400", "1 of 2", "18.5", "12.0", "n/a"],
        ["1500.0", "2910 to 96000", "0.22", "50.0 to 52.5", "0.90", "0.310", "2 of 2", "48.5", "61.3", "n/a"],
    ]


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_v0_move_and_residual_in_either_order(worse_first):
    worse = point("fall", 0, 0, 840e3, 0.036, 30e-12, (0.2e-12, 4.6e-12), 0.95e-12, converged=False)
    milder = point("fall", 0, 1, 1.5e6, 0.018, 30e-12, (0.7e-12, 0.3e-12), 0.15e-12)
    if not worse_first:
        worse["j"], milder["j"] = 1, 0
    points = [worse, milder] if worse_first else [milder, worse]

    [row] = table_rows(report([record(points=points, converged={"cell_rise": False, "cell_fall": False})]), "fall")

    assert row[2] == "2.00"
    assert row[4] == "4.60"
    assert row[5] == "0.950"
    assert row[6] == "1 of 2"


def test_rows_take_the_straight_line_and_held_current_of_their_own_slew_and_edge():
    # the points of the slow slew come first, so a row that took its figures by position would show it
    points = fall_points()[2:] + rise_points()[2:] + fall_points()[:2] + rise_points()[:2]

    text = report([record(points=points)])

    assert [row[7:9] for row in table_rows(text, "fall")] == [["29.5", "15.5"], ["42.0", "70.4"]]
    assert [row[7:9] for row in table_rows(text, "rise")] == [["18.5", "12.0"], ["48.5", "61.3"]]


def test_a_straight_line_or_held_current_that_is_not_a_number_shows_as_not_available():
    made = record()
    made["disable"]["straight_line"]["fall"][1] = math.nan
    made["disable"]["held"]["rise"][0] = math.nan

    text = report([made])

    assert table_rows(text, "fall")[1][7] == "n/a"
    assert table_rows(text, "rise")[0][8] == "n/a"


def test_solver_checks_and_off_grid_worst_are_listed():
    text = report([record(converged={"cell_rise": True, "cell_fall": True}, disable_offgrid=offgrid(rise_share=0.3, fall_share=0.75))])

    lines = text.splitlines()
    assert "1407 transients, each run sharing one with its tail, with the held runs that find the openings" in lines
    assert "| cell_rise (0 to Z) | 1e-06 | tau/200 | 20.00, 20.50, 19.75 | 20.10, 20.50, 19.70 | 0.100 | yes |" in lines
    assert "| cell_fall (1 to Z) | 1e-06 | tau/200 | 13.70, 13.32, 10.86 | 14.46, 14.20, 11.70 | 0.882 | no |" in lines
    assert "| cell_fall (1 to Z) | 1e-07 | tau/400 | 14.46, 14.20, 11.70 | 14.43, 14.12, 11.83 | 0.128 | yes |" in lines
    assert "Off-grid check (full probes):" in lines
    assert "- cell_rise: 2 probes, worst share 0.30 (+0.60 ps at slew 755.0 ps, load 11.00 fF)" in lines
    assert "- cell_fall: 2 probes, worst share 0.75 (+1.50 ps at slew 755.0 ps, load 11.00 fF)" in lines


def test_no_off_grid_lines_without_an_off_grid_check():
    assert not any(line.startswith("Off-grid check") for line in report([record()]).splitlines())


# the straight line and held current of the record

def hand_result(intercepts, held):
    """A disable result whose raw crossings lie on straight lines in R through the given intercept at every point."""
    result = Result(solvers={"rise": Solver(1e-6, 200), "fall": Solver(1e-7, 400)}, transients=12)
    for edge in ("rise", "fall"):
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                resistances = np.array(ladder(840e3 * (1 + j)))
                intercept = intercepts[edge][i][j]
                crossing = intercept + 2e-18 * (1 + i + j) * resistances
                # the largest current lies at the last load on one edge and at the first on the other
                current = np.linspace(0.0, 1e-7 * (1 + i + 2 * (j if edge == "rise" else len(LOADS) - 1 - j)), 11)
                made = Point(edge, slew, load, resistances, np.full(11, VDD if edge == "fall" else 0.0), crossing, np.zeros(11), current)
                made.constant, made.leave_out, made.residual, made.converged = intercept, (intercept, intercept), 0.0, True
                result.points[(edge, slew, load)] = made
            result.openings[(edge, slew)] = Opening(f"gate_{edge}", 10e-12 * (i + 1), held[edge][i])
    result.converged = {"cell_rise": True, "cell_fall": True}
    return result


def test_the_straight_line_takes_the_two_smallest_loads():
    # the third load is far off, so taking it, or one load alone, shows
    intercepts = {"rise": [[10e-12, 14e-12, 90e-12], [40e-12, 50e-12, 300e-12]], "fall": [[-5e-12, 5e-12, 70e-12], [20e-12, 21e-12, 0.0]]}
    held = {"rise": [11e-12, 33e-12], "fall": [22e-12, 44e-12]}
    setup = SimpleNamespace(index_1=np.array(SLEWS), index_2=np.array(LOADS), vdd=VDD)

    made = disable_record(setup, hand_result(intercepts, held))

    assert made["straight_line"]["rise"] == pytest.approx([12e-12, 45e-12], rel=1e-9)
    assert made["straight_line"]["fall"] == pytest.approx([0.0, 20.5e-12], abs=1e-21)
    assert made["held"] == {"rise": [11e-12, 33e-12], "fall": [22e-12, 44e-12]}
    assert made["gates"] == {"rise": ["gate_rise"] * 2, "fall": ["gate_fall"] * 2}
    assert made["settled"] == {"rise": [10e-12, 20e-12], "fall": [10e-12, 20e-12]}
    # the largest over the loads and resistances of each slew
    assert made["opening_current"] == {"rise": pytest.approx([5e-7, 6e-7]), "fall": pytest.approx([5e-7, 6e-7])}
    # the tail opens 50 ps after its gate has settled
    assert made["openings"] == {"rise": pytest.approx([60e-12, 70e-12]), "fall": pytest.approx([60e-12, 70e-12])}
    assert made["offgrid"] is None
    assert len(made["points"]) == 2 * len(SLEWS) * len(LOADS)
    assert made["solvers"] == {"rise": {"reltol": 1e-6, "divisions": 200}, "fall": {"reltol": 1e-7, "divisions": 400}}


# verdict

def test_verdict_and_counts_per_edge():
    text = report([record(converged={"cell_rise": False, "cell_fall": False})])

    assert verdict(text, "fall") == "4 of 4 points converge; the arc is left out."
    assert verdict(text, "rise") == "3 of 4 points converge; the arc is left out."


def converged_points():
    return fall_points() + [p | {"converged": True} for p in rise_points()]


@pytest.mark.parametrize("share", [0.2, 1.0])
def test_verdict_written_when_both_edges_converge_and_the_off_grid_check_passes(share):
    made = record(points=converged_points(), converged={"cell_rise": True, "cell_fall": True}, disable_offgrid=offgrid(share, share))

    text = report([made])

    assert verdict(text, "fall") == "4 of 4 points converge; the arc is written."
    assert verdict(text, "rise") == "4 of 4 points converge; the arc is written."


@pytest.mark.parametrize("missed", ["rise", "fall"])
def test_verdict_left_out_when_one_off_grid_table_misses(missed):
    shares = {"rise_share": 0.2, "fall_share": 0.2, f"{missed}_share": 1.001}
    made = record(points=converged_points(), converged={"cell_rise": True, "cell_fall": True}, disable_offgrid=offgrid(**shares))

    text = report([made])

    assert verdict(text, "fall") == "4 of 4 points converge; the arc is left out."
    assert verdict(text, "rise") == "4 of 4 points converge; the arc is left out."


def test_verdict_left_out_without_an_off_grid_check():
    text = report([record(points=converged_points(), converged={"cell_rise": True, "cell_fall": True})])

    assert verdict(text, "rise").endswith("the arc is left out.")


def test_verdict_follows_the_writer_when_one_edge_misses():
    text = report([record(converged={"cell_rise": False, "cell_fall": True}, disable_offgrid=offgrid())])

    assert verdict(text, "rise").endswith("the arc is left out.")
    assert verdict(text, "fall").endswith("the arc is left out.")


def test_each_cell_has_its_own_section():
    other = record(points=converged_points(), converged={"cell_rise": True, "cell_fall": True}, disable_offgrid=offgrid(), cell=OTHER)

    text = report([record(), other])

    assert verdict(text, "rise", CELL) == "3 of 4 points converge; the arc is left out."
    assert verdict(text, "rise", OTHER) == "4 of 4 points converge; the arc is written."


# kit column

def kit_tables():
    # every corner differs, so a wrong weight, a swapped axis or a nearest point shows
    index_1, index_2 = np.array([5e-12, 50e-12, 500e-12]), np.array([1e-15, 10e-15, 100e-15])
    rise = np.array([[10, 14, 30], [17, 22, 41], [60, 71, 95]]) * 1e-12
    fall = np.array([[30, 28, 20], [33, 29, 25], [50, 44, 39]]) * 1e-12
    return {CELL: {"cell_rise": Table("cell_rise", index_1, index_2, rise), "cell_fall": Table("cell_fall", index_1, index_2, fall)}}


def kit_points():
    # off the grid in both axes: slew 35 ps is 2/3 of 5 to 50 ps, load 4 fF 1/3 of 1 to 10 fF;
    # in the last interval of both: slew 300 ps is 5/9 of 50 to 500 ps, load 28 fF 1/5 of 10 to 100 fF
    made = []
    for edge in ("rise", "fall"):
        made.append(point(edge, 0, 0, 840e3, 0.01, 20e-12, (0.1e-12, 0.1e-12), 0.01e-12, slew=35e-12, load=4e-15))
        made.append(point(edge, 1, 0, 840e3, 0.01, 20e-12, (0.1e-12, 0.1e-12), 0.01e-12, slew=300e-12, load=28e-15))
    return made


def test_kit_column_interpolates_the_kit_table_at_the_point():
    text = report([record(points=kit_points())], kit_tables())

    # rise: (2/9 10 + 1/9 14 + 4/9 17 + 2/9 22) ps = 146/9 ps, and (16/45 22 + 4/45 41 + 20/45 71 + 5/45 95) ps = 2411/45 ps
    assert [row[9] for row in table_rows(text, "rise")] == ["16.2", "53.6"]
    # fall: 278/9 ps and 1639/45 ps
    assert [row[9] for row in table_rows(text, "fall")] == ["30.9", "36.4"]


def test_kit_column_spans_the_loads_of_a_row():
    points = [
        point("rise", 0, 0, 840e3, 0.01, 20e-12, (0.1e-12, 0.1e-12), 0.01e-12, slew=35e-12, load=4e-15),
        point("rise", 0, 1, 840e3, 0.01, 20e-12, (0.1e-12, 0.1e-12), 0.01e-12, slew=35e-12, load=55e-15),
    ]

    [row] = table_rows(report([record(points=points + kit_points()[2:])], kit_tables()), "rise")

    # at 55 fF, half way from 10 to 100 fF: 1/3 (14 + 30) / 2 + 2/3 (22 + 41) / 2 = 28.33 ps
    assert row[9] == "16.2 to 28.3"


def test_kit_column_is_not_available_for_a_cell_the_kit_has_no_table_for():
    tables = {OTHER: kit_tables()[CELL], CELL: {"cell_rise": kit_tables()[CELL]["cell_rise"]}}

    text = report([record(points=kit_points())], tables)

    assert [row[9] for row in table_rows(text, "rise")] == ["16.2", "53.6"]
    assert [row[9] for row in table_rows(text, "fall")] == ["n/a", "n/a"]


# design-review case

def test_design_review_shows_the_one_to_z_points_at_the_slowest_slew():
    # the slow slew's points come first and out of load order
    points = list(reversed(fall_points())) + rise_points()

    lines = review_section(report([record(points=points)]))

    assert lines[0] == "### Design-review case: cell_fall (1 to Z) at 1500 ps slew"
    assert [cells(line) for line in lines[4:]] == [
        ["2.00", "2910 to 93120", "0.50", "45.0", "44.3", "45.3", "1.0", "0.080", "n/a"],
        ["20.00", "3000 to 96000", "0.11", "45.0", "44.9", "45.6", "1.0", "0.210", "n/a"],
    ]


def test_design_review_gives_the_kit_value_and_the_allowance_of_each_point():
    points = kit_points()
    points[3] = point("fall", 1, 0, 840e3, 0.01, 120e-12, (1.5e-12, 2.3e-12), 0.5e-12, slew=300e-12, load=28e-15)

    [row] = [cells(line) for line in review_section(report([record(points=points)], kit_tables()))[4:]]

    # 2 % of 120 ps is over 1 ps
    assert row == ["28.00", "840 to 26880", "0.56", "120.0", "118.5", "122.3", "2.4", "0.500", "36.4"]


def test_design_review_only_for_ebufn_1():
    text = report([record(cell=OTHER), record(cell="sky130_fd_sc_hd__ebufn_12")])

    assert "Design-review case" not in text


# missing or garbled records

@pytest.mark.parametrize("converged", [{"cell_rise": False}, {"cell_rise": True}, {}], ids=["rise-false", "rise-true", "empty"])
def test_a_record_without_a_verdict_fails(converged):
    with pytest.raises(KeyError):
        report([record(points=converged_points(), converged=converged, disable_offgrid=offgrid())])


@pytest.mark.parametrize("key", ["rail_deficit", "moves", "residual", "constant", "leave_out"])
def test_a_point_without_a_figure_fails(key):
    points = fall_points() + rise_points()
    del points[2][key]

    with pytest.raises(KeyError):
        report([record(points=points)])


@pytest.mark.parametrize(
    "key",
    ["straight_line", "held", "solver_checks", "transients", "offgrid", "gates", "settled", "openings", "opening_current", "opening_checks", "opening_misses"],
)
def test_a_record_without_a_figure_fails(key):
    made = record()
    del made["disable"][key]

    with pytest.raises(KeyError):
        report([made])


@pytest.mark.parametrize("garbled_first", [True, False])
@pytest.mark.parametrize(
    "key, value, what",
    [
        ("rail_deficit", math.nan, "V0 deficit"),
        ("moves", [math.nan, 0.2e-12], "leave-out move"),
        ("moves", [0.2e-12, math.nan], "leave-out move"),
        ("moves", [math.inf, 0.2e-12], "leave-out move"),
        ("residual", math.nan, "fit residual"),
    ],
    ids=["v0", "low-move", "high-move", "infinite-move", "residual"],
)
def test_a_garbled_figure_is_not_hidden(garbled_first, key, value, what):
    garbled = point("fall", 0, 0, 840e3, 0.018, 30e-12, (0.4e-12, 0.4e-12), 0.1e-12, converged=False)
    garbled[key] = value
    fine = point("fall", 0, 1, 1.5e6, 0.018, 30e-12, (0.4e-12, 0.4e-12), 0.1e-12)
    points = [garbled, fine] if garbled_first else [fine, garbled]
    if not garbled_first:
        garbled["j"], fine["j"] = 1, 0

    with pytest.raises(ValueError, match=f"a {what} in the results is not a finite number"):
        report([record(points=points, converged={"cell_rise": False, "cell_fall": False})])


# capacitance and off-grid report

def cell_record():
    made = record()
    made.update(
        index_1=[1e-11, 2e-11, 3e-11],
        index_2=[1e-15, 2e-15],
        rounds=2,
        capacitance={
            "data_rise": 1.25e-15,
            "data_fall": 1.5e-15,
            "enable_rise": 2.25e-15,
            "enable_fall": 2.5e-15,
            "output_data_low": 1.75e-15,
            "output_data_high": 1.625e-15,
            "output": 1.75e-15,
        },
        offgrid={
            "combinational": {
                "cell_rise": {"worst_share": 0.5, "worst_error": -2.5e-12, "worst_direct": 100e-12, "slew": 15e-12, "load": 1.5e-15}
            }
        },
    )
    return made


def test_cell_report_gives_each_capacitance_in_femtofarads():
    text = cell_report([cell_record()], COMMAND)

    row = next(line for line in text.splitlines() if line.startswith(f"| {CELL} | 1.250"))
    assert row == f"| {CELL} | 1.250 | 1.500 | 2.250 | 2.500 | 1.750 | 1.625 | 1.750 |"


def test_cell_report_gives_the_off_grid_worst_in_picoseconds():
    text = cell_report([cell_record()], COMMAND)

    row = next(line for line in text.splitlines() if "| combinational | cell_rise |" in line)
    assert row == f"| {CELL} | 3 x 2 | 2 | combinational | cell_rise | 0.50 | -2.50 | 100.0 | 15.0 | 1.500 |"


def test_cell_report_without_capacitance_fails():
    made = cell_record()
    del made["capacitance"]["enable_fall"]

    with pytest.raises(KeyError):
        cell_report([made], COMMAND)
