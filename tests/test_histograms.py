import json
from types import SimpleNamespace

import numpy as np
import pytest

from unfloat_audit.histograms import (
    REFERENCE_COLUMNS,
    Entry,
    HistogramError,
    COMMIT_LIMIT,
    check_kit_values,
    copy_small,
    disable_entries,
    errors,
    reference_entries,
    signoff_median,
    summarise,
)
from unfloat_audit.liberty import Arc, Table

CELL = "sky130_fd_sc_hd__ebufn_1"
KIT_SLEWS = [10e-12, 100e-12, 1000e-12]
KIT_LOADS = [2e-15, 20e-15]

# the project's grid holds the kit's points and one added slew between the first two
RECORD = {
    "cell": CELL,
    "kit_index_1": KIT_SLEWS,
    "kit_index_2": KIT_LOADS,
    "index_1": [10e-12, 55e-12, 100e-12, 1000e-12],
    "index_2": KIT_LOADS,
}


def reference_file(folder, rows, header=REFERENCE_COLUMNS):
    path = folder / "reference.tt_025C_1v80.csv"
    path.write_text("\n".join(",".join(row) for row in [header, *rows]) + "\n")
    return path


def test_reference_rows_at_the_kit_points_are_kept_and_added_points_dropped(tmp_path):
    rows = [
        [CELL, "A->Z", "combinational", "cell_rise", "0 1", "110", "100"],
        [CELL, "A->Z", "combinational", "cell_rise", "1 1", "999", "1"],
        [CELL, "TE_B->Z", "three_state_enable", "fall_transition", "3 0", "45", "50"],
    ]
    entries = reference_entries(reference_file(tmp_path, rows), [RECORD])

    assert [(entry.arc_class, entry.measure, entry.slew, entry.load) for entry in entries] == [
        ("combinational", "delay", 10e-12, 20e-15),
        ("enable", "slew", 1000e-12, 2e-15),
    ]
    assert [entry.relative for entry in entries] == pytest.approx([0.10, -0.10])


def test_reference_rows_of_other_cells_are_passed_over(tmp_path):
    rows = [
        [CELL, "A->Z", "combinational", "cell_rise", "0 0", "110", "100"],
        ["sky130_fd_sc_hd__einvp_1", "A->Z", "combinational", "cell_rise", "0 0", "1", "100"],
    ]

    assert len(reference_entries(reference_file(tmp_path, rows), [RECORD])) == 1


@pytest.mark.parametrize(
    "rows, header, message",
    [
        ([], ["cell", "arc"], "first row"),
        ([[CELL, "A->Z", "combinational", "cell_rise", "0 0", "110"]], REFERENCE_COLUMNS, ":2: 6 fields"),
        ([[CELL, "A->Z", "combinational", "cell_rise", "0", "110", "100"]], REFERENCE_COLUMNS, ":2: does not read"),
        ([[CELL, "A->Z", "combinational", "cell_rise", "9 0", "110", "100"]], REFERENCE_COLUMNS, ":2: does not read"),
        ([[CELL, "A->Z", "combinational", "cell_rise", "0 0", "fast", "100"]], REFERENCE_COLUMNS, ":2: does not read"),
        ([[CELL, "A->Z", "setup_rising", "rise_constraint", "0 0", "110", "100"]], REFERENCE_COLUMNS, ":2: timing type"),
        ([[CELL, "A->Z", "combinational", "cell_rise", "1 0", "110", "100"]], REFERENCE_COLUMNS, "no entry of"),
    ],
)
def test_garbled_or_empty_reference_fails(tmp_path, rows, header, message):
    with pytest.raises(HistogramError, match=message):
        reference_entries(reference_file(tmp_path, rows, header), [RECORD])


def test_missing_reference_fails(tmp_path):
    with pytest.raises(HistogramError, match="is missing"):
        reference_entries(tmp_path / "reference.tt_025C_1v80.csv", [RECORD])


def kit_cell(rise, fall):
    tables = {
        "cell_rise": Table("cell_rise", np.array(KIT_SLEWS), np.array(KIT_LOADS), np.array(rise)),
        "cell_fall": Table("cell_fall", np.array(KIT_SLEWS), np.array(KIT_LOADS), np.array(fall)),
    }
    arc = Arc("TE_B", "three_state_disable", "positive_unate", tables)
    return SimpleNamespace(name=CELL, pins={"Z": SimpleNamespace(arcs=[arc])})


def disable_record(constants, converged):
    points = []
    for edge in ("rise", "fall"):
        for i in range(3):
            for j in range(2):
                points.append({"edge": edge, "i": i, "j": j, "constant": constants[edge][i][j], "converged": converged[edge][i][j]})
    return {**RECORD, "index_1": KIT_SLEWS, "disable": {"points": points}}


# corners all differ, so a swapped edge, slew or load shows
RISE = [[30e-12, 31e-12], [40e-12, 42e-12], [-50e-12, -47e-12]]
FALL = [[25e-12, 26e-12], [33e-12, 35e-12], [-60e-12, -58e-12]]


def test_disable_entries_are_differences_at_the_same_edge_slew_and_load():
    ours = {"rise": [[20e-12, 22e-12], [30e-12, 33e-12], [-40e-12, -36e-12]], "fall": [[5e-12, 7e-12], [13e-12, 16e-12], [-70e-12, -67e-12]]}
    converged = {edge: [[True, True]] * 3 for edge in ("rise", "fall")}

    entries, skipped = disable_entries(disable_record(ours, converged), kit_cell(RISE, FALL), "Z")

    assert skipped == 0
    found = {(entry.table, entry.slew, entry.load): entry.difference for entry in entries}
    assert found[("cell_rise", 10e-12, 2e-15)] == pytest.approx(-10e-12)
    assert found[("cell_rise", 1000e-12, 20e-15)] == pytest.approx(11e-12)
    assert found[("cell_fall", 100e-12, 20e-15)] == pytest.approx(-19e-12)
    assert found[("cell_fall", 1000e-12, 2e-15)] == pytest.approx(-10e-12)


def test_points_that_did_not_converge_are_counted_not_compared():
    ours = {"rise": RISE, "fall": FALL}
    converged = {"rise": [[True, True], [True, False], [False, False]], "fall": [[True, True]] * 3}

    entries, skipped = disable_entries(disable_record(ours, converged), kit_cell(RISE, FALL), "Z")

    assert skipped == 3
    assert len(entries) == 9


def test_a_missing_disable_point_fails():
    record = disable_record({"rise": RISE, "fall": FALL}, {edge: [[True, True]] * 3 for edge in ("rise", "fall")})
    record["disable"]["points"] = record["disable"]["points"][1:]

    with pytest.raises(HistogramError, match="no disable point"):
        disable_entries(record, kit_cell(RISE, FALL), "Z")


def test_a_cell_without_one_disable_arc_fails():
    cell = kit_cell(RISE, FALL)
    cell.pins["Z"].arcs.append(cell.pins["Z"].arcs[0])

    with pytest.raises(HistogramError, match="2 three_state_disable arcs"):
        disable_entries(disable_record({"rise": RISE, "fall": FALL}, {e: [[True, True]] * 3 for e in ("rise", "fall")}), cell, "Z")


def entry(arc_class, table, ours, kit):
    return Entry(CELL, arc_class, table, 10e-12, 2e-15, ours, kit)


def test_medians_against_a_hand_calculation(tmp_path):
    entries = [
        entry("combinational", "cell_rise", 110e-12, 100e-12),
        entry("combinational", "cell_fall", 95e-12, 100e-12),
        entry("combinational", "cell_fall", 130e-12, 100e-12),
        entry("enable", "rise_transition", 40e-12, 50e-12),
        entry("disable", "cell_rise", 20e-12, 35e-12),
        entry("disable", "cell_fall", -30e-12, -58e-12),
    ]

    summaries = {(s.arc_class, s.measure): s for s in summarise(entries, "tt_025C_1v80", tmp_path)}

    # combinational delays +10 %, -5 %, +30 %: median +10 %, magnitudes 5, 10, 30: median 10 %
    assert summaries[("combinational", "delay")].median == pytest.approx(0.10)
    assert summaries[("combinational", "delay")].median_magnitude == pytest.approx(0.10)
    assert summaries[("enable", "slew")].median == pytest.approx(-0.20)

    # disable differences -15 ps and +28 ps
    assert summaries[("disable", "delay")].median == pytest.approx(6.5e-12)
    assert summaries[("disable", "delay")].median_magnitude == pytest.approx(21.5e-12)
    assert summaries[("combinational", "slew")].count == 0 and summaries[("combinational", "slew")].picture is None
    assert summaries[("combinational", "delay")].picture.stat().st_size > 0


def test_disable_errors_are_differences_and_others_ratios():
    entries = [entry("disable", "cell_rise", 20e-12, 10e-12), entry("enable", "cell_rise", 20e-12, 10e-12)]

    assert errors(entries, "disable", "delay") == pytest.approx([10e-12])
    assert errors(entries, "enable", "delay") == pytest.approx([1.0])


def test_signoff_median_is_read_from_the_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"kit_median_error_tt_025C_1v80_plain_pct": 11.833}}))

    assert signoff_median(path, "tt_025C_1v80", "plain") == pytest.approx(11.833)
    with pytest.raises(HistogramError, match="no figure kit_median_error_tt_025C_1v80_extracted_pct"):
        signoff_median(path, "tt_025C_1v80", "extracted")


@pytest.mark.parametrize("text", ["", "{", '{"checks": {}}'])
def test_garbled_or_missing_signoff_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)

    with pytest.raises(HistogramError, match="does not read"):
        signoff_median(path, "tt_025C_1v80", "plain")
    with pytest.raises(HistogramError, match="is missing"):
        signoff_median(tmp_path / "none.json", "tt_025C_1v80", "plain")


def combinational_cell():
    # corners all differ, so a swapped slew and load index reads another value
    values = np.array([[92.9883e-12, 98.2373e-12], [150.1e-12, 160.7e-12], [400.3e-12, 441.9e-12]])
    tables = {"cell_fall": Table("cell_fall", np.array(KIT_SLEWS), np.array(KIT_LOADS), values)}
    arc = Arc("A", "combinational", "positive_unate", tables)
    return SimpleNamespace(name=CELL, pins={"Z": SimpleNamespace(arcs=[arc])})


def test_kit_values_that_match_the_kit_table_pass():
    entries = [Entry(CELL, "combinational", "cell_fall", 100e-12, 20e-15, 150e-12, 160.7e-12)]

    check_kit_values(entries, {CELL: combinational_cell()}, {CELL: "Z"})


@pytest.mark.parametrize("slew, load, kit", [(100e-12, 20e-15, 150.1e-12), (1000e-12, 2e-15, 441.9e-12), (100e-12, 20e-15, 160.7e-9)])
def test_kit_value_from_a_swapped_axis_or_unit_fails(slew, load, kit):
    entries = [Entry(CELL, "combinational", "cell_fall", slew, load, 150e-12, kit)]

    with pytest.raises(HistogramError, match="is not the kit's"):
        check_kit_values(entries, {CELL: combinational_cell()}, {CELL: "Z"})


@pytest.mark.parametrize("scale, passes", [(1 + 0.5e-5, True), (1 + 2e-5, False), (1 - 2e-5, False)])
def test_kit_value_just_inside_and_just_past_the_reading_tolerance(scale, passes):
    entries = [Entry(CELL, "combinational", "cell_fall", 100e-12, 20e-15, 150e-12, 160.7e-12 * scale)]

    if passes:
        check_kit_values(entries, {CELL: combinational_cell()}, {CELL: "Z"})
    else:
        with pytest.raises(HistogramError, match="is not the kit's"):
            check_kit_values(entries, {CELL: combinational_cell()}, {CELL: "Z"})


def test_pictures_under_the_limit_are_copied_and_a_grown_one_removed(tmp_path):
    source, folder = tmp_path / "build", tmp_path / "reports"
    source.mkdir()
    folder.mkdir()
    small, large = source / "small.png", source / "large.png"
    small.write_bytes(b"x" * (COMMIT_LIMIT - 1))
    large.write_bytes(b"x" * COMMIT_LIMIT)
    (folder / "large.png").write_bytes(b"old")

    assert copy_small([small, large], folder) == ["small.png"]
    assert (folder / "small.png").stat().st_size == COMMIT_LIMIT - 1
    assert not (folder / "large.png").exists()
