from types import SimpleNamespace

import numpy as np
import pytest

from unfloat_audit import study
from unfloat_audit.histograms import Entry
from unfloat_audit.liberty import Table
from unfloat_audit.study import OPTIONS, StudyError, errors, kit_tables, no_coupling_script, study_points, summarise

SLEWS = np.array([10e-12, 100e-12])
LOADS = np.array([2e-15, 5e-15, 20e-15])


def test_points_cover_the_kit_grid_with_their_positions():
    points = study_points("extracted", SLEWS, LOADS, 2.26e-15)

    assert len(points) == 6
    assert points[4] == ((100e-12, 5e-15), (1, 1))


@pytest.mark.parametrize("own_pin, kept", [(1.99e-15, 3), (2.0e-15, 2), (2.01e-15, 2), (5.0e-15, 1)])
def test_own_pin_points_lie_one_pin_below_each_load_and_drop_what_is_not_above_it(own_pin, kept):
    points = study_points("own_pin", SLEWS[:1], LOADS, own_pin)

    assert len(points) == kept
    assert [position for _, position in points] == [(0, j) for j in range(3 - kept, 3)]
    for (slew, load), (_, j) in points:
        assert load == pytest.approx(LOADS[j] - own_pin, rel=1e-12)


def error(table, ours, kit):
    return Entry("cell", "combinational", table, 10e-12, 2e-15, ours, kit)


@pytest.mark.parametrize("reverse", [False, True], ids=["as listed", "reversed"])
def test_summary_by_hand(reverse):
    found = [
        error("cell_rise", 110e-12, 100e-12),
        error("cell_fall", 80e-12, 100e-12),
        error("cell_fall", 105e-12, 100e-12),
        error("rise_transition", 60e-12, 50e-12),
        error("fall_transition", 45e-12, 50e-12),
    ]
    summary = summarise(OPTIONS[0], found[::-1] if reverse else found)

    # every entry: +10, -20, +5, +20, -10 %; magnitudes 5, 10, 10, 20, 20: median 10 %
    assert summary.entries == 5
    assert summary.median == pytest.approx(0.10, rel=1e-9)
    # delays +10, -20, +5: median +5 %, magnitudes 5, 10, 20: 10 %; slews +20, -10: mean of the two, +5 %
    assert summary.delay == pytest.approx(0.05, rel=1e-9)
    assert summary.delay_magnitude == pytest.approx(0.10, rel=1e-9)
    assert summary.slew == pytest.approx(0.05, rel=1e-9)
    assert summary.slew_magnitude == pytest.approx(0.15, rel=1e-9)


def test_an_empty_option_fails():
    with pytest.raises(StudyError, match="no entry to compare"):
        summarise(OPTIONS[0], [])


def kit_grid(values):
    return Table("cell_fall", SLEWS, LOADS[:2], np.array(values))


def test_a_missing_value_fails():
    kit = {("combinational", "cell_rise"): kit_grid([[1e-10, 1e-10], [1e-10, 1e-10]])}
    measured = {("combinational", "cell_rise"): np.array([1e-10, np.nan])}

    with pytest.raises(StudyError, match="cell combinational cell_rise: no finite value at slew index 0, load index 1"):
        errors("cell", measured, [(0, 0), (0, 1)], kit)


def test_errors_take_the_kit_entry_and_point_of_each_position():
    kit = {("enable", "cell_fall"): kit_grid([[100e-12, 200e-12], [300e-12, 400e-12]])}
    measured = {("enable", "cell_fall"): np.array([330e-12, 180e-12])}

    found = errors("cell", measured, [(1, 0), (0, 1)], kit)

    assert [round(entry.relative, 9) for entry in found] == [0.1, -0.1]
    assert [(entry.slew, entry.load) for entry in found] == [(100e-12, 2e-15), (10e-12, 5e-15)]
    assert {entry.measure for entry in found} == {"delay"}


def liberty_case(index_2):
    tables = {name: SimpleNamespace(index_1=SLEWS, index_2=index_2, values=np.zeros((2, 3))) for name in study.MEASURES}
    arcs = [SimpleNamespace(timing_type=kind, related_pin=pin, tables=tables) for kind, pin in (("combinational", "A"), ("three_state_enable", "TE_B"))]
    return SimpleNamespace(name="case", pins={"Z": SimpleNamespace(arcs=arcs)})


def test_kit_tables_on_the_cell_grid_are_taken():
    cell = SimpleNamespace(output="Z")

    tables = kit_tables(liberty_case(LOADS), cell, SLEWS, LOADS)

    assert set(tables) == {(arc, table) for arc in ("combinational", "enable") for table in study.MEASURES}


def test_kit_tables_off_the_cell_grid_fail():
    cell = SimpleNamespace(output="Z")

    with pytest.raises(StudyError, match="case: the kit's combinational cell_rise table is not on the cell's grid"):
        kit_tables(liberty_case(LOADS * 1.01), cell, SLEWS, LOADS)


def test_the_no_coupling_script_turns_coupling_off_before_the_extraction(tmp_path):
    script = no_coupling_script(tmp_path).read_text()

    assert "extract no coupling\nextract all\n" in script
    assert script.replace("extract no coupling\n", "") == study.SCRIPT.read_text()


def test_a_script_without_an_extraction_line_fails(tmp_path, monkeypatch):
    other = tmp_path / "other.tcl"
    other.write_text("load cell\nquit\n")
    monkeypatch.setattr(study, "SCRIPT", other)

    with pytest.raises(StudyError, match="no 'extract all' line"):
        no_coupling_script(tmp_path)
