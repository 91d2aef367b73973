import math
from types import SimpleNamespace

import numpy as np
import pytest

from unfloat_audit.characterise import disable_offgrid_record, disable_record
from unfloat_audit.disable import FULL_MODEL, Limit, Opening, Point, Result, Solver, assess_limit
from unfloat_audit.liberty import Table
from unfloat_audit.offgrid import Miss, Probe
from unfloat_audit.report import cell_report, disable_report

VDD = 1.8
CELL = "sky130_fd_sc_hd__ebufn_1"
OTHER = "sky130_fd_sc_hd__einvp_1"
COMMAND = "unfloat-audit report --corner tt_025C_1v80 --variant plain"
SLEWS = (10e-12, 290e-12, 1.5e-9)
BASE = 78.26e-15
HEADINGS = {"rise": "cell_rise (0 to Z)", "fall": "cell_fall (1 to Z)"}

# c_inf of each edge and slew, every value different, so a swapped edge or slew shows
C_INF = {"rise": (15.16e-12, 34.08e-12, -31.38e-12), "fall": (3.27e-12, -65.51e-12, -377.85e-12)}


def limit(edge, i, c_inf=None, moves=(0.1e-12, 0.3e-12), multiples=(4, 8, 16), converged=True, reasons=None, slew=None):
    """A limit over the load as characterise records it; the constants approach c_inf by halving steps from 0.4 ps."""
    c_inf = C_INF[edge][i] if c_inf is None else c_inf
    constants = [c_inf + 0.4e-12 / 2**k for k in range(len(multiples))]
    return {
        "edge": edge,
        "i": i,
        "slew": SLEWS[i] if slew is None else slew,
        "base": BASE,
        "loads": [m * BASE for m in multiples],
        "constants": constants,
        "points_converged": [True] * len(multiples),
        "c_inf": c_inf,
        "coefficients": [0.4e-12 * 4 * BASE],
        "leave_out": [c_inf - moves[0], c_inf + moves[1]],
        "moves": list(moves),
        "allowed": max(1e-12, 0.02 * abs(c_inf)),
        "last_move": abs(constants[-1] - constants[-2]),
        "converged": converged,
        "reasons": reasons if reasons is not None else [] if converged else ["the last doubling of the load moves the constant 1.30 ps, over 1.00 ps"],
    }


def limits():
    return [limit(edge, i) for i in range(len(SLEWS)) for edge in ("rise", "fall")]


def between(rise=(25.50e-12, 2.35e-12), fall=(-33.0e-12, -230.0e-12)):
    """Limits at the middle of each slew interval, 150 ps and 895 ps."""
    middles = (150e-12, 895e-12)
    return [limit(edge, 0, values[k], slew=middles[k]) | {"i": None} for k in range(2) for edge, values in (("rise", rise), ("fall", fall))]


def offgrid(rise_share=0.3, fall_share=0.4, scope="full"):
    """The off-grid record characterise writes, from comparisons whose direct value is 0, so the bound is 2 ps."""
    comparisons = []
    for table, share in (("cell_rise", rise_share), ("cell_fall", fall_share)):
        comparisons += [
            Miss("disable", table, Probe("slew", 0, 0, 150e-12, math.nan), 0.1e-12, 0.0),
            Miss("disable", table, Probe("slew", 1, 0, 895e-12, math.nan), 2e-12 * share, 0.0),
        ]
    return disable_offgrid_record(SimpleNamespace(offgrid={"scope": scope, "comparisons": comparisons}))


def solver_check(edge, reltol, divisions, constants, tighter, move, multiple=16, confirming=False):
    return {
        "edge": edge,
        "reltol": reltol,
        "divisions": divisions,
        "slew": SLEWS[-1],
        "load": multiple * BASE,
        "constants": constants,
        "tighter_constants": tighter,
        "move": move,
        "held": move <= 0.2e-12,
        "confirming": confirming,
    }


def solver_checks():
    return [
        solver_check("rise", 1e-6, 200, [20e-12, 20.5e-12, 19.75e-12], [20.1e-12, 20.5e-12, 19.7e-12], 0.1e-12),
        solver_check("fall", 1e-6, 200, [13.7e-12, 13.32e-12, 10.86e-12], [14.46e-12, 14.2e-12, 11.7e-12], 0.882e-12),
        solver_check("fall", 1e-7, 400, [14.46e-12, 14.2e-12, 11.7e-12], [14.43e-12, 14.12e-12, 11.83e-12], 0.128e-12),
        solver_check("fall", 1e-7, 400, [-377.1e-12, -377.3e-12, -377.0e-12], [-377.15e-12, -377.3e-12, -377.0e-12], 0.05e-12, 64, True),
    ]


def opening_checks():
    return [
        {"edge": "rise", "slew": SLEWS[0], "load": 4 * BASE, "delay": 500e-12, "constants": [20e-12, 20.5e-12, 19.75e-12],
         "later_constants": [20.1e-12, 20.5e-12, 19.7e-12], "move": 0.1e-12, "held": True},
        {"edge": "fall", "slew": SLEWS[0], "load": 4 * BASE, "delay": 500e-12, "constants": [30e-12, 30.1e-12, 29.9e-12],
         "later_constants": [30.7e-12, 30.1e-12, 29.9e-12], "move": 0.7e-12, "held": False},
    ]


def held_check(edge, i, effective, t_held):
    c_inf = C_INF[edge][i]
    allowed = max(1e-12, 0.02 * abs(c_inf))
    return {
        "edge": edge,
        "slew": SLEWS[i],
        "resistances": [840e3, 1680e3, 3360e3],
        "effective": effective,
        "t_held": t_held,
        "c_inf": c_inf,
        "difference": t_held - c_inf,
        "allowed": allowed,
        "agreed": bool(abs(t_held - c_inf) <= allowed),
    }


def held_checks():
    return [
        held_check("rise", 0, [14.9e-12, 15.4e-12, 16.1e-12], 15.4e-12),
        held_check("fall", 2, [-376.2e-12, -370.5e-12, -366.0e-12], -371.0e-12),
        held_check("rise", 2, [-30.8e-12, -30.1e-12, -29.5e-12], -31.9e-12),
    ]


def tables_of(found):
    tables = {}
    for edge in ("rise", "fall"):
        mine = sorted((item for item in found if item["edge"] == edge), key=lambda item: item["i"])
        tables[f"cell_{edge}"] = [item["c_inf"] if item["converged"] else math.nan for item in mine]
    return tables


def record(
    found_limits=None, converged=None, disable_offgrid=None, cell=CELL, solver_misses=None, opening_misses=None, held_misses=None,
    synthetic_misses=None, offgrid_limits=None,
):
    found_limits = limits() if found_limits is None else found_limits
    if converged is None:
        converged = {f"cell_{edge}": all(item["converged"] for item in found_limits if item["edge"] == edge) for edge in ("rise", "fall")}
    return {
        "cell": cell,
        "corner": "tt_025C_1v80",
        "variant": "plain",
        "vdd": VDD,
        "disable": {
            "base_load": BASE,
            "solvers": {"rise": {"reltol": 1e-6, "divisions": 200}, "fall": {"reltol": 1e-7, "divisions": 400}},
            "solver_checks": solver_checks(),
            "solver_misses": solver_misses or {},
            "opening_checks": opening_checks(),
            "opening_misses": opening_misses or {},
            "held_checks": held_checks(),
            "held_misses": held_misses or {},
            "synthetic_misses": synthetic_misses or [],
            "transients": 462,
            "index_1": list(SLEWS),
            "tables": tables_of(found_limits),
            "converged": converged,
            "limits": found_limits,
            "offgrid_limits": between() if offgrid_limits is None else offgrid_limits,
            "points": [],
            "gates": {"rise": ["a_193_369#"] * 3, "fall": ["TE_B"] * 3},
            "settled": {"rise": [22.4e-12, 40.1e-12, 900.5e-12], "fall": [7.5e-12, 160.2e-12, 1125e-12]},
            "openings": {"rise": [72.4e-12, 90.1e-12, 950.5e-12], "fall": [57.5e-12, 210.2e-12, 1175e-12]},
            "held": {"rise": [12.0e-12, 30.2e-12, 61.3e-12], "fall": [15.5e-12, 40.4e-12, 70.4e-12]},
            "effective": {"rise": [14.9e-12, 33.6e-12, -30.8e-12], "fall": [3.1e-12, -64.9e-12, -376.2e-12]},
            "opening_current": {"rise": [0.25e-6, 0.2e-6, 0.125e-6], "fall": [1.5e-6, 0.5e-6, 0.0]},
            "offgrid": disable_offgrid,
        },
    }


def passing(**changes):
    return record(disable_offgrid=offgrid(), **changes)


def report(records, kit_tables=None):
    return disable_report(records, COMMAND, kit_tables or {})


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def block(text, heading, cell=CELL):
    """The lines under a heading of a cell's section, up to the next heading."""
    lines = text.splitlines()
    begin = lines.index(f"## {cell}")
    start = lines.index(heading, begin)
    end = next((k for k in range(start + 1, len(lines)) if lines[k].startswith("#")), len(lines))
    return lines[start + 1:end]


def table(text, heading, cell=CELL):
    return [cells(line) for line in block(text, heading, cell) if line.startswith("|")][2:]


def verdict(text, edge, cell=CELL):
    return block(text, f"### three_state_disable {HEADINGS[edge]}", cell)[1]


def rows(text, edge, cell=CELL):
    return table(text, f"### three_state_disable {HEADINGS[edge]}", cell)


# heading

def test_report_names_corner_variant_and_command():
    lines = report([record()]).splitlines()

    assert lines[0] == "# Disable arcs at tt_025C_1v80, plain netlist"
    assert f"Written by `{COMMAND}` from the cached ngspice runs." in lines
    assert f"## {CELL}" in lines


def test_report_names_the_run_that_made_its_results():
    run = "make SET=all PROBES=full JOBS=8"

    lines = disable_report([record()], COMMAND, {}, run).splitlines()

    assert f"Written by `{COMMAND}` from the cached ngspice runs of `{run}`." in lines


def test_each_cell_gives_its_base_load_transients_and_solvers():
    lines = report([record()]).splitlines()

    assert "L is 78.26 fF. The disable work ran 462 transients, held runs and checks included." in lines
    assert (
        "The limits ran at reltol 1e-06 with the largest step tau/200 on the cell_rise (0 to Z) "
        "edge and reltol 1e-07 with the largest step tau/400 on the cell_fall (1 to Z) edge."
    ) in lines


# rows

def test_rows_of_each_edge_give_the_limit_at_each_slew():
    text = report([record()])

    assert rows(text, "rise") == [
        ["10.0", "a_193_369#", "22.4", "72.4", "14.9", "4L to 16L", "15.56, 15.36, 15.26", "15.16", "0.30 of 1.00", "0.10", "yes", "n/a"],
        ["290.0", "a_193_369#", "40.1", "90.1", "33.6", "4L to 16L", "34.48, 34.28, 34.18", "34.08", "0.30 of 1.00", "0.10", "yes", "n/a"],
        ["1500.0", "a_193_369#", "900.5", "950.5", "-30.8", "4L to 16L", "-30.98, -31.18, -31.28", "-31.38", "0.30 of 1.00", "0.10", "yes", "n/a"],
    ]
    # 2 % of 65.51 ps and of 377.85 ps is over 1 ps
    assert rows(text, "fall") == [
        ["10.0", "TE_B", "7.5", "57.5", "3.1", "4L to 16L", "3.67, 3.47, 3.37", "3.27", "0.30 of 1.00", "0.10", "yes", "n/a"],
        ["290.0", "TE_B", "160.2", "210.2", "-64.9", "4L to 16L", "-65.11, -65.31, -65.41", "-65.51", "0.30 of 1.31", "0.10", "yes", "n/a"],
        ["1500.0", "TE_B", "1125.0", "1175.0", "-376.2", "4L to 16L", "-377.45, -377.65, -377.75", "-377.85", "0.30 of 7.56", "0.10", "yes", "n/a"],
    ]


def test_rows_give_the_loads_a_limit_reached_as_multiples_of_l():
    found = limits()
    found[5] = limit("fall", 2, multiples=(4, 8, 16, 32))

    row = rows(report([record(found)]), "fall")[2]

    assert row[5:8] == ["4L to 32L", "-377.45, -377.65, -377.75, -377.80", "-377.85"]
    assert row[9] == "0.05"


def test_rows_take_the_openings_and_t_eff_of_their_own_slew_and_edge():
    # the limits come in reverse, so a row that took its figures by position would show it
    text = report([record(list(reversed(limits())))])

    assert [row[:5] for row in rows(text, "rise")] == [
        ["10.0", "a_193_369#", "22.4", "72.4", "14.9"],
        ["290.0", "a_193_369#", "40.1", "90.1", "33.6"],
        ["1500.0", "a_193_369#", "900.5", "950.5", "-30.8"],
    ]
    assert [row[4] for row in rows(text, "fall")] == ["3.1", "-64.9", "-376.2"]


@pytest.mark.parametrize("moves", [(0.9e-12, 0.35e-12), (0.35e-12, 0.9e-12)])
def test_the_worse_leave_out_move_in_either_order(moves):
    found = limits()
    found[0] = limit("rise", 0, moves=moves)

    assert rows(report([record(found)]), "rise")[0][8] == "0.90 of 1.00"


def test_a_limit_that_did_not_converge_gives_its_reasons():
    reasons = ["leaving a load out moves the limit 1.42 ps, over 1.00 ps", "not converged by 256L (20034.6 fF)"]
    found = limits()
    found[2] = limit("rise", 1, moves=(1.42e-12, 0.3e-12), multiples=(4, 8, 16, 32, 64, 128, 256), converged=False, reasons=reasons)

    text = report([record(found)])

    row = rows(text, "rise")[1]
    assert row[5] == "4L to 256L"
    assert row[8] == "1.42 of 1.00"
    assert row[10] == "; ".join(reasons)
    assert verdict(text, "rise") == "2 of 3 limits converge, and the arc is left out."
    assert verdict(text, "fall") == "3 of 3 limits converge, and the arc is left out."


def test_a_limit_without_a_fit_shows_its_figures_as_not_available():
    found = limits()
    found[1] = limit("fall", 0, converged=False, reasons=["the ladder at 313.04 fF does not converge (leave-out)"]) | {
        "c_inf": math.nan, "moves": [math.nan, math.nan], "last_move": math.nan, "constants": [3.67e-12, math.nan, 3.37e-12],
    }

    row = rows(report([record(found)]), "fall")[0]

    assert row[6:11] == ["3.67, n/a, 3.37", "n/a", "n/a", "n/a", "the ladder at 313.04 fF does not converge (leave-out)"]


# kit column

def kit_tables(index_1=SLEWS):
    # every row and both edges differ, so a wrong row or a swapped edge shows
    loads = np.array([2.76e-15, 20e-15, 78.26e-15])
    rise = np.array([[29.7, 30.0, 35.6], [40.1, 40.1, 40.1], [-58.6, -50.2, -44.0]]) * 1e-12
    fall = np.array([[25.0, 26.5, 27.0], [12.3, 14.0, 18.9], [-99.0, -98.0, -97.5]]) * 1e-12
    index_1 = np.array(index_1)
    return {CELL: {"cell_rise": Table("cell_rise", index_1, loads, rise), "cell_fall": Table("cell_fall", index_1, loads, fall)}}


def test_kit_column_spans_the_load_axis_of_the_kit_row_at_the_slew():
    text = report([record()], kit_tables())

    assert [row[11] for row in rows(text, "rise")] == ["29.7 to 35.6", "40.1", "-58.6 to -44.0"]
    assert [row[11] for row in rows(text, "fall")] == ["25.0 to 27.0", "12.3 to 18.9", "-99.0 to -97.5"]


def test_kit_column_is_not_available_where_the_kit_has_no_such_table_or_slew():
    tables = kit_tables((10e-12, 291e-12, 1.5e-9))
    del tables[CELL]["cell_fall"]

    text = report([record(), record(cell=OTHER)], tables)

    assert [row[11] for row in rows(text, "rise")] == ["29.7 to 35.6", "n/a", "-58.6 to -44.0"]
    assert [row[11] for row in rows(text, "fall")] == ["n/a", "n/a", "n/a"]
    assert [row[11] for row in rows(text, "rise", OTHER)] == ["n/a", "n/a", "n/a"]


# checks

def test_solver_checks_are_listed_with_the_confirming_run():
    assert table(report([record()]), "### Solver checks") == [
        ["cell_rise (0 to Z)", "1e-06", "tau/200", "1500.0", "16L", "20.00, 20.50, 19.75", "20.10, 20.50, 19.70", "0.100", "yes", "no"],
        ["cell_fall (1 to Z)", "1e-06", "tau/200", "1500.0", "16L", "13.70, 13.32, 10.86", "14.46, 14.20, 11.70", "0.882", "no", "no"],
        ["cell_fall (1 to Z)", "1e-07", "tau/400", "1500.0", "16L", "14.46, 14.20, 11.70", "14.43, 14.12, 11.83", "0.128", "yes", "no"],
        ["cell_fall (1 to Z)", "1e-07", "tau/400", "1500.0", "64L", "-377.10, -377.30, -377.00", "-377.15, -377.30, -377.00", "0.050", "yes", "yes"],
    ]


def test_opening_checks_are_listed():
    assert table(report([record()]), "### Opening checks") == [
        ["cell_rise (0 to Z)", "10.0", "4L", "500", "20.00, 20.50, 19.75", "20.10, 20.50, 19.70", "0.100", "yes"],
        ["cell_fall (1 to Z)", "10.0", "4L", "500", "30.00, 30.10, 29.90", "30.70, 30.10, 29.90", "0.700", "no"],
    ]


def test_held_checks_are_listed_against_c_inf():
    assert table(report([record()]), "### Held runs") == [
        ["cell_rise (0 to Z)", "10.0", "840, 1680, 3360", "14.90, 15.40, 16.10", "15.40", "15.16", "0.24", "1.00", "yes"],
        ["cell_fall (1 to Z)", "1500.0", "840, 1680, 3360", "-376.20, -370.50, -366.00", "-371.00", "-377.85", "6.85", "7.56", "yes"],
        ["cell_rise (0 to Z)", "1500.0", "840, 1680, 3360", "-30.80, -30.10, -29.50", "-31.90", "-31.38", "-0.52", "1.00", "yes"],
    ]


def test_a_held_check_without_t_held_shows_it_as_not_available():
    made = record(held_misses={"rise": "held runs at slew 1500.0 ps give no t_held"})
    made["disable"]["held_checks"][2] |= {"effective": [-30.8e-12, math.nan, -29.5e-12], "t_held": math.nan, "difference": math.nan, "agreed": False}

    assert table(report([made]), "### Held runs")[2] == [
        "cell_rise (0 to Z)", "1500.0", "840, 1680, 3360", "-30.80, n/a, -29.50", "n/a", "-31.38", "n/a", "1.00", "no",
    ]


@pytest.mark.parametrize(
    "changes, sentence",
    [
        ({"solver_misses": {"fall": "disable_solver_fall_1e-08: no setting holds"}},
         "The solver check misses on the cell_fall (1 to Z) edge, so that edge is no value: disable_solver_fall_1e-08: no setting holds."),
        ({"opening_misses": {"rise": "disable_opening_rise: 0.70 ps over 0.2 ps"}},
         "The opening check misses on the cell_rise (0 to Z) edge, so that edge is no value: disable_opening_rise: 0.70 ps over 0.2 ps."),
        ({"held_misses": {"fall": "held runs at slew 1500.0 ps give t_held -371.00 ps"}},
         "The held runs miss on the cell_fall (1 to Z) edge, so that edge is no value: held runs at slew 1500.0 ps give t_held -371.00 ps."),
        ({"synthetic_misses": ["linear release 1 to Z off by 1.40 ps"]},
         "The synthetic drivers miss at this corner, so no disable arc is written: linear release 1 to Z off by 1.40 ps."),
    ],
    ids=["solver", "opening", "held", "synthetic"],
)
def test_each_miss_is_stated_and_leaves_the_arc_out_though_every_limit_converges(changes, sentence):
    text = report([passing(**changes)])

    assert sentence in text.splitlines()
    assert verdict(text, "rise") == "3 of 3 limits converge, and the arc is left out."
    assert verdict(text, "fall") == "3 of 3 limits converge, and the arc is left out."


# off the grid

def test_off_grid_limits_are_compared_with_the_interpolated_table():
    # the tables at 150 ps and 895 ps: (15.16 + 34.08) / 2 = 24.62 and (34.08 - 31.38) / 2 = 1.35 ps on the 0 to Z edge,
    # (3.27 - 65.51) / 2 = -31.12 and (-65.51 - 377.85) / 2 = -221.68 ps on the 1 to Z edge
    assert table(report([record()]), "### Off the grid") == [
        ["cell_rise (0 to Z)", "150.0", "no", "25.50", "24.62", "0.44", "yes"],
        ["cell_fall (1 to Z)", "150.0", "no", "-33.00", "-31.12", "0.94", "yes"],
        ["cell_rise (0 to Z)", "895.0", "no", "2.35", "1.35", "0.50", "yes"],
        ["cell_fall (1 to Z)", "895.0", "no", "-230.00", "-221.68", "0.72", "yes"],
    ]


def refined():
    """A record whose tables gained 150 ps, with a probe at 206 ps between it and 290 ps."""
    probes = between()
    probes[2:2] = [limit("rise", 0, 29.2e-12, slew=206e-12) | {"i": None}, limit("fall", 0, -46.9e-12, slew=206e-12) | {"i": None}]
    made = record(offgrid_limits=probes)
    made["disable"]["index_1"] = [10e-12, 150e-12, 290e-12, 1.5e-9]
    made["disable"]["tables"] = {"cell_rise": [15.16e-12, 25.5e-12, 34.08e-12, -31.38e-12], "cell_fall": [3.27e-12, -33e-12, -65.51e-12, -377.85e-12]}
    return made


def test_an_added_slew_reads_its_own_limit_and_the_probes_read_the_refined_table():
    # at 206 ps, 0.4 of the way from 150 to 290 ps: 25.50 + 0.4 (34.08 - 25.50) = 28.93 ps and -33.00 + 0.4 (-65.51 + 33.00)
    # = -46.00 ps, against bounds of 2 ps and 2.35 ps
    assert table(report([refined()]), "### Off the grid") == [
        ["cell_rise (0 to Z)", "150.0", "yes", "25.50", "25.50", "0.00", "yes"],
        ["cell_fall (1 to Z)", "150.0", "yes", "-33.00", "-33.00", "0.00", "yes"],
        ["cell_rise (0 to Z)", "206.0", "no", "29.20", "28.93", "0.13", "yes"],
        ["cell_fall (1 to Z)", "206.0", "no", "-46.90", "-46.00", "0.38", "yes"],
        ["cell_rise (0 to Z)", "895.0", "no", "2.35", "1.35", "0.50", "yes"],
        ["cell_fall (1 to Z)", "895.0", "no", "-230.00", "-221.68", "0.72", "yes"],
    ]


def test_the_section_counts_the_slews_of_the_written_tables():
    assert "The written tables hold the kit's 3 slews." in report([record()]).splitlines()
    assert "The written tables hold 4 slews, the kit's 3 and 1 added between them." in report([refined()]).splitlines()


def test_an_off_grid_limit_that_did_not_converge_has_no_share():
    found = between()
    found[3] = found[3] | {"converged": False, "reasons": ["not converged by 256L (20034.6 fF)"]}

    assert table(report([record(offgrid_limits=found)]), "### Off the grid")[3] == [
        "cell_fall (1 to Z)", "895.0", "no", "-230.00", "-221.68", "n/a", "not converged by 256L (20034.6 fF)",
    ]


def test_an_edge_whose_table_did_not_converge_interpolates_to_not_available():
    found = limits()
    found[3] = limit("fall", 1, converged=False)

    rows_found = table(report([record(found)]), "### Off the grid")

    assert [row[4:6] for row in rows_found] == [["24.62", "0.44"], ["n/a", "n/a"], ["1.35", "0.50"], ["n/a", "n/a"]]


def test_without_off_grid_limits_the_section_says_so():
    lines = block(report([record(offgrid_limits=[])]), "### Off the grid")

    assert lines[1] == "No limit was run between the kit's slews."


def test_the_off_grid_worst_is_listed_without_a_load():
    lines = report([record(disable_offgrid=offgrid(rise_share=0.3, fall_share=0.75, scope="ci"))]).splitlines()

    assert "Off-grid check (ci probes):" in lines
    assert "- cell_rise: 2 probes, worst share 0.30 (+0.60 ps at slew 895.0 ps)" in lines
    assert "- cell_fall: 2 probes, worst share 0.75 (+1.50 ps at slew 895.0 ps)" in lines


def test_no_off_grid_lines_without_an_off_grid_check():
    assert not any(line.startswith("Off-grid check") for line in report([record()]).splitlines())


# verdict

@pytest.mark.parametrize("share", [0.2, 1.0])
def test_verdict_written_when_both_edges_converge_and_the_off_grid_check_passes(share):
    text = report([record(disable_offgrid=offgrid(share, share))])

    assert verdict(text, "rise") == "3 of 3 limits converge, and the arc is written."
    assert verdict(text, "fall") == "3 of 3 limits converge, and the arc is written."


@pytest.mark.parametrize("missed", ["rise", "fall"])
def test_verdict_left_out_when_one_off_grid_table_misses(missed):
    shares = {"rise_share": 0.2, "fall_share": 0.2, f"{missed}_share": 1.001}

    text = report([record(disable_offgrid=offgrid(**shares))])

    assert verdict(text, "rise") == "3 of 3 limits converge, and the arc is left out."
    assert verdict(text, "fall") == "3 of 3 limits converge, and the arc is left out."


def test_verdict_left_out_without_an_off_grid_check():
    assert verdict(report([record()]), "rise").endswith("the arc is left out.")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_verdict_follows_the_writer_when_one_edge_is_not_converged(edge):
    text = report([passing(converged={"cell_rise": True, "cell_fall": True} | {f"cell_{edge}": False})])

    assert verdict(text, "rise") == "3 of 3 limits converge, and the arc is left out."
    assert verdict(text, "fall") == "3 of 3 limits converge, and the arc is left out."


def test_each_cell_has_its_own_section():
    found = limits()
    found[4] = limit("rise", 2, converged=False)

    text = report([record(found), passing(cell=OTHER)])

    assert verdict(text, "rise", CELL) == "2 of 3 limits converge, and the arc is left out."
    assert verdict(text, "rise", OTHER) == "3 of 3 limits converge, and the arc is written."


# the record that characterise writes

def hand_result():
    """A disable result whose constants lie on c_inf + beta/C exactly at 4L, 8L and 16L, at two index slews and one
    slew between them."""
    result = Result(solvers={"rise": Solver(1e-6, 200), "fall": Solver(1e-7, 400)}, transients=130)
    slews = (10e-12, 150e-12, 290e-12)
    for edge, c_inf in (("rise", (15.16e-12, 25.5e-12, 34.08e-12)), ("fall", (3.27e-12, -33e-12, -65.51e-12))):
        for k, slew in enumerate(slews):
            points = []
            for multiple in (4, 8, 16):
                constant = c_inf[k] + 1.6e-12 / multiple
                made = Point(
                    edge, slew, multiple * BASE, np.array([840e3 * 2 ** (n / 2) for n in range(11)]), np.full(11, VDD if edge == "fall" else 0.0),
                    np.linspace(40e-12, 90e-12, 11), np.linspace(10e-12, 60e-12, 11), np.linspace(0.0, 1e-7 * (k + 1), 11),
                    constant=constant, model=FULL_MODEL, residual=0.01e-12, leave_out=(constant, constant), converged=True,
                )
                result.points[(edge, slew, multiple * BASE)] = made
                points.append(made)
            result.limits[(edge, slew)] = assess_limit(Limit(edge, slew, BASE, points))
        for k, slew in enumerate((10e-12, 290e-12)):
            result.openings[(edge, slew)] = Opening(f"gate_{edge}", 10e-12 * (k + 1), 12e-12, c_inf[2 * k] + 0.2e-12)
    result.tables = {
        "cell_rise": np.array([15.16e-12, 34.08e-12]),
        "cell_fall": np.array([3.27e-12, -65.51e-12]),
    }
    result.index_1 = np.array([10e-12, 290e-12])
    result.converged = {"cell_rise": True, "cell_fall": True}
    return result


def test_the_report_reads_the_record_that_characterise_writes():
    setup = SimpleNamespace(index_1=np.array([10e-12, 290e-12]), vdd=VDD, disable_load=BASE, tag="ebufn_1")
    made = {"cell": CELL, "corner": "tt_025C_1v80", "variant": "plain", "disable": disable_record(setup, hand_result())}

    text = report([made])

    assert [(item["edge"], item["i"]) for item in made["disable"]["limits"]] == [("rise", 0), ("fall", 0), ("rise", 1), ("fall", 1)]
    assert [item["edge"] for item in made["disable"]["offgrid_limits"]] == ["rise", "fall"]
    assert rows(text, "fall") == [
        ["10.0", "gate_fall", "10.0", "60.0", "3.5", "4L to 16L", "3.67, 3.47, 3.37", "3.27", "0.00 of 1.00", "0.10", "yes", "n/a"],
        ["290.0", "gate_fall", "20.0", "70.0", "-65.3", "4L to 16L", "-65.11, -65.31, -65.41", "-65.51", "0.00 of 1.31", "0.10", "yes", "n/a"],
    ]
    assert table(text, "### Off the grid") == [
        ["cell_rise (0 to Z)", "150.0", "no", "25.50", "24.62", "0.44", "yes"],
        ["cell_fall (1 to Z)", "150.0", "no", "-33.00", "-31.12", "0.94", "yes"],
    ]


# missing or garbled records

@pytest.mark.parametrize("converged", [{"cell_rise": False}, {"cell_rise": True}, {}], ids=["rise-false", "rise-true", "empty"])
def test_a_record_without_a_verdict_fails(converged):
    with pytest.raises(KeyError):
        report([record(converged=converged, disable_offgrid=offgrid())])


@pytest.mark.parametrize(
    "key",
    [
        "base_load", "solvers", "solver_checks", "solver_misses", "opening_checks", "opening_misses", "held_checks", "held_misses",
        "synthetic_misses", "transients", "index_1", "tables", "limits", "offgrid_limits", "gates", "settled", "openings", "effective", "offgrid",
    ],
)
def test_a_record_without_a_figure_fails(key):
    made = record()
    del made["disable"][key]

    with pytest.raises(KeyError):
        report([made])


@pytest.mark.parametrize("key", ["i", "slew", "loads", "constants", "c_inf", "moves", "allowed", "last_move", "converged", "reasons"])
def test_a_limit_without_a_figure_fails(key):
    found = limits()
    del found[3][key]

    with pytest.raises(KeyError):
        report([record(found)])


@pytest.mark.parametrize("garbled_first", [True, False])
@pytest.mark.parametrize(
    "key, value",
    [
        ("c_inf", math.nan), ("moves", [0.1e-12, math.nan]), ("moves", [math.inf, 0.1e-12]), ("last_move", math.nan), ("allowed", math.nan),
        ("constants", [1e-12, math.nan, 1e-12]),
    ],
    ids=["c_inf", "high-move", "infinite-move", "last-move", "allowed", "constant"],
)
def test_a_converged_limit_with_a_figure_that_is_not_a_number_fails(garbled_first, key, value):
    found = limits()
    k = 1 if garbled_first else 5
    found[k][key] = value

    with pytest.raises(ValueError, match="converged but holds a figure that is not a finite number"):
        report([record(found)])


def test_a_limit_that_did_not_converge_without_a_reason_fails():
    found = limits()
    found[2] = limit("rise", 1, converged=False, reasons=[])

    with pytest.raises(ValueError, match="did not converge and gives no reason"):
        report([record(found)])


def test_a_limit_whose_loads_and_constants_differ_in_number_fails():
    found = limits()
    found[0]["loads"] = found[0]["loads"][:2]

    with pytest.raises(ValueError, match="has 2 loads and 3 constants"):
        report([record(found)])


@pytest.mark.parametrize("base", [0.0, -BASE, math.nan])
def test_a_base_load_that_is_not_positive_fails(base):
    made = record()
    made["disable"]["base_load"] = base

    with pytest.raises(ValueError, match="base load L is not a positive number"):
        report([made])


def test_an_off_grid_limit_outside_the_slew_index_fails():
    found = between()
    found[2] = found[2] | {"slew": 1.6e-9}

    with pytest.raises(ValueError, match="the rise disable table cannot be read at slew 1600.0 ps"):
        report([record(offgrid_limits=found)])


def test_a_written_table_of_the_wrong_length_fails():
    made = record()
    made["disable"]["tables"]["cell_fall"] = made["disable"]["tables"]["cell_fall"][:2]

    with pytest.raises(ValueError, match="the fall disable table cannot be read"):
        report([made])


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
