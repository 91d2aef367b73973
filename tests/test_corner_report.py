import json

import pytest

from test_selection import EBUFN, check, record
from unfloat_audit import characterise as characterisation
from unfloat_audit.cli import main
from unfloat_audit.corners import CornerError, Point, Worst, corners_report, point, signoff_point, worst_offgrid
from unfloat_audit.kit import load_kit

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def made(cell=EBUFN.name, share=0.4, error=2e-12, disable_share=None, capacitance_misses=()):
    found = record()
    found["cell"] = cell
    found["offgrid"]["enable"]["cell_fall"] = check(share, error)
    if disable_share is None:
        found["disable"]["offgrid"] = None
    else:
        found["disable"]["offgrid"]["cell_rise"] = check(disable_share, -3e-12)
    found["disable"]["synthetic_misses"] = []
    found["capacitance_misses"] = list(capacitance_misses)
    return found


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


def test_a_share_that_is_not_a_number_fails():
    with pytest.raises(CornerError, match="enable cell_fall off-grid check is not a number"):
        worst_offgrid([made(share=float("nan"))])


# arcs written and left out at a point

def saved(build, **changes):
    found = made(disable_share=0.3, **changes)
    found["corner"] = CORNER
    characterisation.save(build, found)
    return found


def test_a_point_without_results_is_not_characterised(tmp_path, kit):
    assert point(kit, CORNER, [kit.cell(EBUFN.name)], tmp_path, "plain") == Point(CORNER, False)


def test_a_point_counts_arcs_written_and_left_out(tmp_path, kit):
    saved(tmp_path)

    found = point(kit, CORNER, [kit.cell(EBUFN.name)], tmp_path, "plain")

    assert (found.cells_written, found.arcs_written, found.arcs_left_out) == ([EBUFN.name], 3, 0)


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
