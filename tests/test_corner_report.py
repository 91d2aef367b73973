import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from unfloat_audit import characterise as characterisation
from unfloat_audit.bench import ARCS, TABLES
from unfloat_audit.cli import main
from unfloat_audit.corners import CornerError, Point, Worst, characterised, corners_report, medians, point, signoff_point, worst_offgrid
from unfloat_audit.kit import Cell, load_kit
from unfloat_audit.liberty import Arc, Table

CORNER = "tt_025C_1v80"
EBUFN = Cell("sky130_fd_sc_hd__ebufn_1", ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"), "A", "TE_B", "Z", "A", "TE_B")
KIT_SLEWS = [10e-12, 100e-12]
KIT_LOADS = [1e-15, 5e-15]
SLEWS = [10e-12, 55e-12, 100e-12]
LOADS = [1e-15, 3e-15, 5e-15]
BASE = 5e-15


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def check(share=0.4, error=2e-12, slew=55e-12, load=3e-15):
    return {"probes": 16, "worst_share": share, "worst_error": error, "worst_direct": 100e-12, "slew": slew, "load": load, "passed": share <= 1.0}


def limit(edge, i, c_inf, converged=True, reasons=None):
    """A limit over the load at 4L, 8L and 16L, as characterise records it."""
    return {
        "edge": edge,
        "i": i,
        "slew": KIT_SLEWS[i],
        "base": BASE,
        "loads": [4 * BASE, 8 * BASE, 16 * BASE],
        "constants": [c_inf + 0.4e-12, c_inf + 0.2e-12, c_inf + 0.1e-12],
        "points_converged": [True] * 3,
        "c_inf": c_inf,
        "coefficients": [1e-27],
        "leave_out": [c_inf, c_inf],
        "moves": [0.0, 0.0],
        "allowed": 1e-12,
        "last_move": 0.1e-12,
        "converged": converged,
        "reasons": reasons if reasons is not None else [] if converged else ["the last doubling of the load moves the constant 1.30 ps, over 1.00 ps"],
    }


def limits(rise=(30e-12, 40e-12), fall=(60e-12, 80e-12)):
    return [limit(edge, i, values[i]) for i in range(len(KIT_SLEWS)) for edge, values in (("rise", rise), ("fall", fall))]


def disable_check(share=0.3, error=-3e-12):
    return {"probes": 1, "worst_share": share, "worst_error": error, "worst_direct": 50e-12, "slew": 55e-12, "load": math.nan, "passed": share <= 1.0}


def made(cell=EBUFN.name, share=0.4, error=2e-12, disable_share=None, capacitance_misses=(), found_limits=None):
    grid = np.arange(9, dtype=float).reshape(3, 3) * 1e-12 + 20e-12
    found_limits = found_limits if found_limits is not None else limits()
    offgrid = {arc: {table: check() for table in TABLES} for arc in ARCS}
    offgrid["enable"]["cell_fall"] = check(share, error)
    tables = {
        f"cell_{edge}": [item["c_inf"] if item["converged"] else math.nan for item in found_limits if item["edge"] == edge] for edge in ("rise", "fall")
    }
    converged = {f"cell_{edge}": all(item["converged"] for item in found_limits if item["edge"] == edge) for edge in ("rise", "fall")}
    return {
        "cell": cell,
        "corner": CORNER,
        "variant": "plain",
        "area": 10.0096,
        "vdd": 1.8,
        "kit_index_1": KIT_SLEWS,
        "kit_index_2": KIT_LOADS,
        "index_1": SLEWS,
        "index_2": LOADS,
        "rounds": 2,
        "arcs": {arc: {table: (grid * (1 + k)).tolist() for k, table in enumerate(TABLES)} for arc in ARCS},
        "offgrid": offgrid,
        "disable": {
            "base_load": BASE,
            "index_1": KIT_SLEWS,
            "tables": tables,
            "converged": converged,
            "limits": found_limits,
            "offgrid_limits": [],
            "offgrid": None if disable_share is None else {
                "scope": "ci", "slews": [55e-12], "cell_rise": disable_check(disable_share), "cell_fall": disable_check(0.1, 0.5e-12),
            },
            "solver_misses": {},
            "opening_misses": {},
            "held_misses": {},
            "synthetic_misses": [],
        },
        "capacitance_misses": list(capacitance_misses),
        "enable_start": [
            {"edge": "rise", "slew": 1.5e-9, "load": 2.5e-15, "held": 70.18e-12, "floating": 66.64e-12, "spread": 3.54e-12},
            {"edge": "fall", "slew": 1.5e-9, "load": 2.5e-15, "held": -7.54e-12, "floating": -12.60e-12, "spread": 5.06e-12},
        ],
    }


# worst off-grid comparison

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_share_is_the_greatest_in_either_order(order):
    records = [made("first", 0.7, 3e-12), made("second", 0.9, -4e-12)]

    worst = worst_offgrid([records[k] for k in order])

    assert worst["enable"] == Worst("second", "cell_fall", 0.9, -4e-12)
    assert worst["combinational"].share == 0.4
    assert worst["disable"] is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_disable_class_counts_only_records_whose_probes_ran(order):
    records = [made("ran", disable_share=0.55), made("did_not_run")]

    worst = worst_offgrid([records[k] for k in order])

    assert worst["disable"] == Worst("ran", "cell_rise", 0.55, -3e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_disable_worst_is_the_greatest_in_either_order_with_no_load(order):
    records = [made("first", disable_share=0.65), made("second", disable_share=0.35)]
    records[1]["disable"]["offgrid"]["cell_fall"] = disable_check(0.85, 1.2e-12)

    worst = worst_offgrid([records[k] for k in order])

    assert worst["disable"] == Worst("second", "cell_fall", 0.85, 1.2e-12)


def test_a_share_that_is_not_a_number_fails():
    with pytest.raises(CornerError, match="enable cell_fall off-grid check is not a number"):
        worst_offgrid([made(share=float("nan"))])


def test_a_disable_share_that_is_not_a_number_fails():
    with pytest.raises(CornerError, match="disable cell_rise off-grid check is not a number"):
        worst_offgrid([made(disable_share=float("nan"))])


# arcs written and left out at a point

def saved(build, **changes):
    found = made(disable_share=0.3, **changes)
    characterisation.save(build, found)
    return found


def test_a_point_without_results_is_not_characterised(tmp_path, kit):
    assert point(kit, CORNER, [kit.cell(EBUFN.name)], tmp_path, "plain") == Point(CORNER, False)


def test_a_point_counts_arcs_written_and_left_out(tmp_path, kit):
    saved(tmp_path)

    found = point(kit, CORNER, [kit.cell(EBUFN.name)], tmp_path, "plain")

    assert (found.cells_written, found.arcs_written, found.arcs_left_out) == ([EBUFN.name], 3, 0)


def test_a_disable_limit_that_did_not_converge_leaves_the_disable_arc_out(tmp_path, kit):
    found_limits = limits()
    found_limits[3] = limit("fall", 1, 80e-12, converged=False)
    saved(tmp_path, found_limits=found_limits)

    found = point(kit, CORNER, [kit.cell(EBUFN.name)], tmp_path, "plain")

    assert (found.cells_written, found.arcs_written, found.arcs_left_out) == ([EBUFN.name], 2, 1)


def test_a_disable_limit_that_did_not_converge_without_a_reason_fails(tmp_path, kit):
    found_limits = limits()
    found_limits[3] = limit("fall", 1, 80e-12, converged=False, reasons=[])
    saved(tmp_path, found_limits=found_limits)

    with pytest.raises(CornerError, match="garbled results at tt_025C_1v80"):
        point(kit, CORNER, [kit.cell(EBUFN.name)], tmp_path, "plain")


def test_a_capacitance_miss_leaves_the_cell_and_its_three_arcs_out(tmp_path, kit):
    saved(tmp_path, capacitance_misses=["A (rise) misses the data input bound"])

    found = point(kit, CORNER, [kit.cell(EBUFN.name)], tmp_path, "plain")

    assert (found.cells_written, found.cells_left_out, found.arcs_written, found.arcs_left_out) == ([], [EBUFN.name], 0, 3)


def test_a_garbled_result_fails(tmp_path, kit):
    found = saved(tmp_path)
    del found["capacitance_misses"]
    characterisation.save(tmp_path, found)

    with pytest.raises(CornerError, match="garbled results at tt_025C_1v80"):
        point(kit, CORNER, [kit.cell(EBUFN.name)], tmp_path, "plain")


# medians against the kit at a point

def kit_table(name, values):
    return Table(name, np.array(KIT_SLEWS), np.array(KIT_LOADS), np.array(values))


def liberty_cell():
    """The kit's tables of the cell, every disable entry differing from the others."""
    arcs = []
    for timing_type, pin in (("combinational", "A"), ("three_state_enable", "TE_B")):
        arcs.append(Arc(pin, timing_type, "positive_unate", {name: kit_table(name, [[20e-12, 22e-12], [26e-12, 28e-12]]) for name in TABLES}))
    disable = {
        "cell_rise": kit_table("cell_rise", [[31e-12, 33e-12], [45e-12, 46e-12]]),
        "cell_fall": kit_table("cell_fall", [[62e-12, 63e-12], [77e-12, 79e-12]]),
    }
    arcs.append(Arc("TE_B", "three_state_disable", "positive_unate", disable))
    return SimpleNamespace(name=EBUFN.name, pins={"Z": SimpleNamespace(arcs=arcs)})


def corner_of():
    cells = {EBUFN.name: liberty_cell()}
    return SimpleNamespace(name=CORNER, primary=SimpleNamespace(cell=cells.__getitem__))


def test_medians_compare_c_inf_with_every_kit_entry_of_its_slew(tmp_path, kit):
    saved(tmp_path)

    entries, compared, skipped = medians(kit, corner_of(), [kit.cell(EBUFN.name)], tmp_path, "plain")

    disable = sorted((entry.table, entry.slew, entry.load, entry.difference) for entry in entries if entry.arc_class == "disable")
    assert (compared, skipped) == (8, 0)
    assert [row[:3] for row in disable] == [(table, slew, load) for table in ("cell_fall", "cell_rise") for slew in KIT_SLEWS for load in KIT_LOADS]
    assert [row[3] for row in disable] == pytest.approx([-2e-12, -3e-12, 3e-12, 1e-12, -1e-12, -3e-12, -5e-12, -6e-12])


def test_medians_count_only_the_kit_entries_of_converged_limits(tmp_path, kit):
    found_limits = limits()
    found_limits[0] = limit("rise", 0, 30e-12, converged=False)
    saved(tmp_path, found_limits=found_limits)

    entries, compared, skipped = medians(kit, corner_of(), [kit.cell(EBUFN.name)], tmp_path, "plain")

    assert (compared, skipped) == (6, 1)
    assert ("cell_rise", 10e-12) not in {(entry.table, entry.slew) for entry in entries if entry.arc_class == "disable"}


def test_medians_of_a_garbled_result_fail_naming_the_cell_and_point(tmp_path, kit):
    found = made()
    del found["disable"]["limits"]
    characterisation.save(tmp_path, found)

    with pytest.raises(CornerError, match=f"garbled plain results of {EBUFN.name} at {CORNER}"):
        medians(kit, corner_of(), [kit.cell(EBUFN.name)], tmp_path, "plain")


def test_medians_of_a_result_that_does_not_parse_fail(tmp_path, kit):
    path = characterisation.result_path(tmp_path, "plain", CORNER, EBUFN.name)
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": ')

    with pytest.raises(characterisation.CharacterisationError, match="does not parse"):
        medians(kit, corner_of(), [kit.cell(EBUFN.name)], tmp_path, "plain")


# which points hold results

def test_a_point_is_characterised_with_results_for_every_cell_and_not_with_none(tmp_path, kit):
    cells = [kit.cell(EBUFN.name), kit.cell("einvp_1")]

    assert characterised(tmp_path, "plain", CORNER, cells) is False
    saved(tmp_path)
    characterisation.save(tmp_path, made(cell="sky130_fd_sc_hd__einvp_1"))
    assert characterised(tmp_path, "plain", CORNER, cells) is True
    assert characterised(tmp_path, "extracted", CORNER, cells) is False


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_partial_result_set_fails_naming_the_cells_on_either_side(tmp_path, kit, order):
    cells = [kit.cell(EBUFN.name), kit.cell("einvp_1")]
    saved(tmp_path)

    with pytest.raises(CornerError, match=f"{CORNER} \\(plain\\): results for {EBUFN.name} but not for sky130_fd_sc_hd__einvp_1"):
        characterised(tmp_path, "plain", CORNER, [cells[k] for k in order])


# signoff's verdict per point

def report(tmp_path, statuses, median=12.5, name="report.json"):
    items = [{"name": f"{EBUFN.name}/{CORNER}/cell_rise/A", "status": status} for status in statuses]
    items.append({"name": f"{EBUFN.name}/ss_n40C_1v28/cell_rise/A", "status": "fail"})
    path = tmp_path / name
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}, "figures": {f"kit_median_error_{CORNER}_plain_pct": {"value": median}}}))
    return path


def test_the_verdict_counts_the_items_that_name_the_point(tmp_path):
    assert signoff_point([report(tmp_path, ["pass", "pass"])], CORNER, "plain") == (12.5, "pass, 2 items")
    assert signoff_point([report(tmp_path, ["pass", "fail", "pending"])], CORNER, "plain") == (12.5, "2 of 3 items not passed")


def test_the_first_report_that_judged_the_point_is_taken(tmp_path):
    other = tmp_path / "other.json"
    other.write_text(json.dumps({"checks": {}, "figures": {}}))

    assert signoff_point([other, report(tmp_path, ["pass"], 9.0)], CORNER, "plain") == (9.0, "pass, 1 items")
    assert signoff_point([other], CORNER, "plain") == (None, "not judged")


def present_report(tmp_path, status, name):
    path = tmp_path / name
    path.write_text(json.dumps({"checks": {"liberty": {"items": [{"name": f"{CORNER}/present", "status": status}]}}, "figures": {}}))
    return path


@pytest.mark.parametrize("status", ["fail", "pending"])
def test_a_report_whose_corner_had_no_lib_is_passed_over(tmp_path, status):
    without = present_report(tmp_path, status, "without.json")
    held = report(tmp_path, ["pass", "fail"], 9.0)

    assert signoff_point([without, held], CORNER, "plain") == (9.0, "1 of 2 items not passed")
    assert signoff_point([held, without], CORNER, "plain") == (9.0, "1 of 2 items not passed")
    assert signoff_point([without], CORNER, "plain") == (None, "not judged")


def test_a_present_item_that_passed_is_a_judgement(tmp_path):
    assert signoff_point([present_report(tmp_path, "pass", "with.json")], CORNER, "plain") == (None, "pass, 1 items")


def test_a_report_of_another_variant_is_passed_over(tmp_path):
    path = report(tmp_path, ["pass"], 9.0)
    path.write_text(json.dumps({**json.loads(path.read_text()), "name": "unfloat_sky130_corners-plain"}))

    assert signoff_point([path], CORNER, "plain") == (9.0, "pass, 1 items")
    assert signoff_point([path], CORNER, "extracted") == (None, "not judged")


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(CornerError, match="report.json is missing"):
        signoff_point([tmp_path / "report.json"], CORNER, "plain")


@pytest.mark.parametrize("text", ["not json", '{"figures": {}}', '{"checks": [], "figures": {}}', '{"checks": {"arcs": {"items": [{"status": "pass"}]}}, "figures": {}}'])
def test_a_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)

    with pytest.raises(CornerError, match="report.json"):
        signoff_point([path], CORNER, "plain")


# the report

def test_the_report_has_a_row_per_point(kit):
    built = Point(CORNER, True, [EBUFN.name], [], 2, 1, {"combinational": Worst("a", "cell_rise", 0.5, 1e-12), "enable": None, "disable": None}, 11.8, "pass, 9 items")
    unbuilt = Point("ss_n40C_1v28", False)

    text = corners_report([built, unbuilt], [kit.cell(EBUFN.name)], "unfloat-audit corners-report", "make CORNERS=all")

    assert f"| {CORNER} | 1 of 1 | 2 | 1 | 11.800 | pass, 9 items | 0.50 (+1.0 ps) | not run | not run |" in text
    assert "| ss_n40C_1v28 | not characterised | | | | | | | |" in text


# the writer at a point

def write_point(tmp_path, capacitance_misses):
    found = saved(tmp_path / "build", capacitance_misses=capacitance_misses)
    found["capacitance"] = {"data_rise": 1.3e-15, "data_fall": 1.4e-15, "enable_rise": 2.3e-15, "enable_fall": 2.2e-15, "output": 1.6e-15}
    characterisation.save(tmp_path / "build", found)
    folder = tmp_path / "cells"
    assert main(["--build", str(tmp_path / "build"), "write", "--corner", CORNER, "--cells", EBUFN.name, "--folder", str(folder)]) == 0
    return folder


def test_write_leaves_a_cell_with_a_capacitance_miss_out_and_lists_it(tmp_path):
    folder = write_point(tmp_path, ["sky130_fd_sc_hd__ebufn_1 A (rise) misses the data input bound: charge 1.2 fF"])

    assert not list(folder.glob("*.cell"))
    assert (folder / "omitted.txt").read_text() == (
        f"cell:{EBUFN.name}/{CORNER}/plain the cell is left out: its charge bench disagrees with its admittance: "
        "sky130_fd_sc_hd__ebufn_1 A (rise) misses the data input bound: charge 1.2 fF\n"
    )


def test_write_writes_a_cell_without_a_capacitance_miss(tmp_path):
    folder = write_point(tmp_path, [])

    assert [path.name for path in folder.glob("*.cell")] == [f"{EBUFN.name}.cell"]
    assert (folder / "omitted.txt").read_text() == ""


# enable start and failed points

def test_the_report_tables_the_start_spread_of_each_cell_and_edge(tmp_path, kit):
    saved(tmp_path)
    found = point(kit, CORNER, [kit.cell(EBUFN.name)], tmp_path, "plain")

    text = corners_report([found], [kit.cell(EBUFN.name)], "unfloat-audit corners-report", "")

    assert f"| {CORNER} | ebufn_1 | rise | 1500.0 | 2.500 | 70.18 | 66.64 | +3.54 |" in text
    assert f"| {CORNER} | ebufn_1 | fall | 1500.0 | 2.500 | -7.54 | -12.60 | +5.06 |" in text


def test_a_point_whose_results_predate_the_start_bench_says_so(tmp_path, kit):
    found = made(disable_share=0.3)
    del found["enable_start"]
    characterisation.save(tmp_path, found)

    text = corners_report([point(kit, CORNER, [kit.cell(EBUFN.name)], tmp_path, "plain")], [kit.cell(EBUFN.name)], "unfloat-audit corners-report", "")

    assert f"| {CORNER} | the results predate the start bench |" in text


@pytest.mark.parametrize("change", [{"held": None}, {"edge": "up"}, {"floating": float("nan")}, {}])
def test_a_garbled_start_spread_fails(tmp_path, kit, change):
    found = made(disable_share=0.3)
    if change:
        found["enable_start"][0].update(change)
    else:
        del found["enable_start"][0]["held"]
    characterisation.save(tmp_path, found)

    with pytest.raises(CornerError, match="garbled results"):
        point(kit, CORNER, [kit.cell(EBUFN.name)], tmp_path, "plain")


def test_a_failed_point_stands_as_failed(kit):
    text = corners_report([Point(CORNER, True, failed=True)], [kit.cell(EBUFN.name)], "unfloat-audit corners-report", "")

    assert f"| {CORNER} | failed after characterisation |" in text
    assert f"pending rows of {CORNER} failed after characterisation" in text
    assert "| no characterised point |" in text


def test_the_report_names_the_signoff_reports_it_read_in_order(kit):
    first, second = "build/signoff/b/report.json", "build/signoff/a/report.json"
    text = corners_report([Point(CORNER, True, failed=True)], [kit.cell(EBUFN.name)], "unfloat-audit corners-report", "", [first, second])

    assert f"Signoff's figures come from `{first}`, `{second}`, the first that judged a point." in text
