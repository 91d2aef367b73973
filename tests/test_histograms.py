import json
from types import SimpleNamespace

import numpy as np
import pytest

from unfloat_audit.histograms import (
    Entry,
    HistogramError,
    COMMIT_LIMIT,
    copy_small,
    disable_entries,
    errors,
    signoff_median,
    summarise,
    table_entries,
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


# corners all differ, so a swapped slew and load index reads another value
KIT_FALL = [[92.9883e-12, 98.2373e-12], [150.1e-12, 160.7e-12], [400.3e-12, 441.9e-12]]


def arcs_cell():
    arcs = []
    for timing_type, pin in (("combinational", "A"), ("three_state_enable", "TE_B")):
        tables = {}
        for k, name in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
            values = np.array(KIT_FALL) * (1 + k) if timing_type == "combinational" else np.array(KIT_FALL) * (5 + k)
            tables[name] = Table(name, np.array(KIT_SLEWS), np.array(KIT_LOADS), values)
        arcs.append(Arc(pin, timing_type, "positive_unate", tables))
    return SimpleNamespace(name=CELL, pins={"Z": SimpleNamespace(arcs=arcs)})


def arcs_record():
    """The kit's values times 1.1 at the kit's points, and 999 ps at the added slew."""
    arcs = {}
    for arc, base in (("combinational", 1), ("enable", 5)):
        arcs[arc] = {}
        for k, name in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
            kit = np.array(KIT_FALL) * (base + k) * 1.1
            arcs[arc][name] = [list(kit[0]), [999e-12, 999e-12], list(kit[1]), list(kit[2])]
    return {**RECORD, "arcs": arcs}


def test_table_entries_are_the_kit_points_of_the_projects_tables():
    entries = table_entries(arcs_record(), arcs_cell(), "Z")

    assert len(entries) == 2 * 4 * 6
    assert all(entry.relative == pytest.approx(0.1, rel=1e-9) for entry in entries)
    [entry] = [e for e in entries if e.arc_class == "enable" and e.table == "rise_transition" and e.slew == 1000e-12 and e.load == 2e-15]
    assert entry.kit == pytest.approx(400.3e-12 * 7, rel=1e-12)
    assert {entry.slew for entry in entries} == set(KIT_SLEWS)


def test_table_entries_need_each_kit_point_in_the_projects_grid():
    record = {**arcs_record(), "index_1": [10e-12, 55e-12, 101e-12, 1000e-12]}

    with pytest.raises(HistogramError, match="slew 1e-10 is not a point of the project's index"):
        table_entries(record, arcs_cell(), "Z")


def test_table_entries_refuse_a_missing_or_misshapen_table():
    record = arcs_record()
    del record["arcs"]["enable"]["fall_transition"]
    with pytest.raises(HistogramError, match="no enable fall_transition table in the results"):
        table_entries(record, arcs_cell(), "Z")

    record = arcs_record()
    record["arcs"]["combinational"]["cell_rise"] = record["arcs"]["combinational"]["cell_rise"][:3]
    with pytest.raises(HistogramError, match=r"the combinational cell_rise table is \(3, 2\), not 4 x 2"):
        table_entries(record, arcs_cell(), "Z")


def test_table_entries_refuse_a_value_that_is_not_a_number():
    record = arcs_record()
    record["arcs"]["combinational"]["cell_fall"][3][1] = float("nan")

    with pytest.raises(HistogramError, match="combinational cell_fall at slew 1e-09 s, load 2e-14 F is not a number"):
        table_entries(record, arcs_cell(), "Z")


def kit_cell(rise, fall):
    tables = {
        "cell_rise": Table("cell_rise", np.array(KIT_SLEWS), np.array(KIT_LOADS), np.array(rise)),
        "cell_fall": Table("cell_fall", np.array(KIT_SLEWS), np.array(KIT_LOADS), np.array(fall)),
    }
    arc = Arc("TE_B", "three_state_disable", "positive_unate", tables)
    return SimpleNamespace(name=CELL, pins={"Z": SimpleNamespace(arcs=[arc])})


def limit(edge, i, c_inf, converged=True):
    return {
        "edge": edge,
        "i": i,
        "slew": KIT_SLEWS[i],
        "c_inf": c_inf,
        "converged": converged,
        "reasons": [] if converged else ["leaving a load out moves the limit 1.40 ps, over 1.00 ps"],
    }


def disable_record(limits, converged=None):
    """Limits ordered by slew and then edge, as characterise records them."""
    converged = converged or {edge: [True] * len(KIT_SLEWS) for edge in ("rise", "fall")}
    made = [limit(edge, i, limits[edge][i], converged[edge][i]) for i in range(len(KIT_SLEWS)) for edge in ("rise", "fall")]
    return {**RECORD, "index_1": KIT_SLEWS, "disable": {"limits": made}}


# every kit entry differs, so a swapped edge, a wrong slew row or one load alone shows
RISE = [[30e-12, 31e-12], [40e-12, 42e-12], [-50e-12, -47e-12]]
FALL = [[25e-12, 26e-12], [33e-12, 35e-12], [-60e-12, -58e-12]]
OURS = {"rise": [20e-12, 30e-12, -40e-12], "fall": [5e-12, 13e-12, -70e-12]}


def test_disable_entries_compare_one_limit_with_each_kit_entry_of_its_slew_row():
    entries, skipped = disable_entries(disable_record(OURS), kit_cell(RISE, FALL), "Z")

    assert skipped == 0
    found = {(entry.table, entry.slew, entry.load): (entry.ours, entry.kit) for entry in entries}
    assert len(entries) == len(found) == 2 * 3 * 2
    for edge, kit in (("rise", RISE), ("fall", FALL)):
        for i, slew in enumerate(KIT_SLEWS):
            for j, load in enumerate(KIT_LOADS):
                assert found[(f"cell_{edge}", slew, load)] == (OURS[edge][i], kit[i][j])


def test_disable_entries_are_differences_from_c_inf():
    entries, _ = disable_entries(disable_record(OURS), kit_cell(RISE, FALL), "Z")

    found = {(entry.table, entry.slew, entry.load): entry.difference for entry in entries}
    assert found[("cell_rise", 10e-12, 2e-15)] == pytest.approx(-10e-12)
    assert found[("cell_rise", 10e-12, 20e-15)] == pytest.approx(-11e-12)
    assert found[("cell_rise", 1000e-12, 20e-15)] == pytest.approx(7e-12)
    assert found[("cell_fall", 100e-12, 20e-15)] == pytest.approx(-22e-12)
    assert found[("cell_fall", 1000e-12, 2e-15)] == pytest.approx(-10e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_disable_entries_take_each_limit_by_its_slew_and_edge_in_any_order(reverse):
    record = disable_record(OURS)
    record["disable"]["limits"].sort(key=lambda found: (found["edge"], found["slew"]), reverse=reverse)

    entries, _ = disable_entries(record, kit_cell(RISE, FALL), "Z")

    found = {(entry.table, entry.slew, entry.load): entry.ours for entry in entries}
    assert found[("cell_rise", 100e-12, 2e-15)] == 30e-12
    assert found[("cell_fall", 100e-12, 2e-15)] == 13e-12
    assert found[("cell_fall", 1000e-12, 20e-15)] == -70e-12


def test_limits_that_did_not_converge_are_counted_not_compared():
    converged = {"rise": [True, False, False], "fall": [True, True, False]}

    entries, skipped = disable_entries(disable_record(OURS, converged), kit_cell(RISE, FALL), "Z")

    assert skipped == 3
    assert len(entries) == 3 * 2
    assert {(entry.table, entry.slew) for entry in entries} == {("cell_rise", 10e-12), ("cell_fall", 10e-12), ("cell_fall", 100e-12)}


def test_a_missing_disable_limit_fails():
    record = disable_record(OURS)
    record["disable"]["limits"] = [found for found in record["disable"]["limits"] if (found["edge"], found["i"]) != ("fall", 1)]

    with pytest.raises(HistogramError, match="0 disable limits for fall at slew 1e-10 s, not one"):
        disable_entries(record, kit_cell(RISE, FALL), "Z")


def test_a_repeated_disable_limit_fails():
    record = disable_record(OURS)
    record["disable"]["limits"].append(limit("rise", 2, -41e-12))

    with pytest.raises(HistogramError, match="2 disable limits for rise at slew 1e-09 s, not one"):
        disable_entries(record, kit_cell(RISE, FALL), "Z")


def test_a_limit_off_the_kit_slews_fails():
    record = disable_record(OURS)
    record["disable"]["limits"][0]["slew"] = 10.001e-12

    with pytest.raises(HistogramError, match="0 disable limits for rise at slew 1e-11 s"):
        disable_entries(record, kit_cell(RISE, FALL), "Z")


def test_a_converged_limit_that_is_not_a_number_fails():
    record = disable_record({"rise": OURS["rise"], "fall": [5e-12, float("nan"), -70e-12]})

    with pytest.raises(HistogramError, match="the converged fall disable limit at slew 1e-10 s is not a number"):
        disable_entries(record, kit_cell(RISE, FALL), "Z")


def test_a_record_without_limits_fails():
    record = disable_record(OURS)
    del record["disable"]["limits"]

    with pytest.raises(KeyError):
        disable_entries(record, kit_cell(RISE, FALL), "Z")


def test_a_cell_without_one_disable_arc_fails():
    cell = kit_cell(RISE, FALL)
    cell.pins["Z"].arcs.append(cell.pins["Z"].arcs[0])

    with pytest.raises(HistogramError, match="2 three_state_disable arcs"):
        disable_entries(disable_record(OURS), cell, "Z")


def test_a_kit_disable_arc_without_one_edge_fails():
    cell = kit_cell(RISE, FALL)
    del cell.pins["Z"].arcs[0].tables["cell_fall"]

    with pytest.raises(HistogramError, match="has no cell_fall table"):
        disable_entries(disable_record(OURS), cell, "Z")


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

    summaries = {(s.arc_class, s.measure): s for s in summarise(entries, "tt_025C_1v80", tmp_path, "plain")}

    # combinational delays +10 %, -5 %, +30 %: median +10 %, magnitudes 5, 10, 30: median 10 %
    assert summaries[("combinational", "delay")].median == pytest.approx(0.10)
    assert summaries[("combinational", "delay")].median_magnitude == pytest.approx(0.10)
    assert summaries[("enable", "slew")].median == pytest.approx(-0.20)

    # disable differences -15 ps and +28 ps
    assert summaries[("disable", "delay")].median == pytest.approx(6.5e-12)
    assert summaries[("disable", "delay")].median_magnitude == pytest.approx(21.5e-12)
    assert summaries[("combinational", "slew")].count == 0 and summaries[("combinational", "slew")].picture is None
    assert summaries[("combinational", "delay")].picture.stat().st_size > 0
    assert summaries[("combinational", "delay")].picture.name == "audit_combinational_delay_tt_025C_1v80_plain.png"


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


# the written values in the kit's load convention

CONVENTION_SLEWS = [10e-12, 100e-12, 1000e-12]
CONVENTION_LOADS = [2e-15, 10e-15, 30e-15]

# the project's grid adds a slew in the last interval and a load in the first
WRITTEN_SLEWS = [10e-12, 100e-12, 550e-12, 1000e-12]
WRITTEN_LOADS = [2e-15, 6e-15, 10e-15, 30e-15]

# corners all differ and no row is a multiple of another, so a swapped axis or interval reads another value
KIT_CONVENTION = np.array([[20e-12, 25e-12, 40e-12], [30e-12, 37e-12, 55e-12], [80e-12, 91e-12, 120e-12]])

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# offsets of the rise and fall tables, as on a kit that adds each edge's own capacitance
RISE_OFFSET, FALL_OFFSET = 3e-15, 5e-15


def convention_cell(timing_types=("combinational", "three_state_enable")):
    arcs = []
    for timing_type, pin in (("combinational", "A"), ("three_state_enable", "TE_B")):
        if timing_type in timing_types:
            tables = {name: Table(name, np.array(CONVENTION_SLEWS), np.array(CONVENTION_LOADS), KIT_CONVENTION * (1 + k)) for k, name in enumerate(TABLES)}
            arcs.append(Arc(pin, timing_type, "positive_unate", tables))
    return SimpleNamespace(name=CELL, pins={"Z": SimpleNamespace(arcs=arcs)})



def convention_offsets(rise=RISE_OFFSET, fall=FALL_OFFSET):
    return {
        (timing_type, pin, name): rise if "rise" in name else fall
        for timing_type, pin in (("combinational", "A"), ("three_state_enable", "TE_B"))
        for name in TABLES
    }


def convention_record(value=70e-12):
    table = np.full((len(WRITTEN_SLEWS), len(WRITTEN_LOADS)), value)
    arcs = {arc: {name: table.tolist() for name in TABLES} for arc in ("combinational", "enable")}
    return {"cell": CELL, "index_1": WRITTEN_SLEWS, "index_2": WRITTEN_LOADS, "arcs": arcs}


def convention_found(entries, arc_class, table, slew, load):
    [found] = [entry for entry in entries if (entry.arc_class, entry.table, entry.slew, entry.load) == (arc_class, table, slew, load)]
    return found


def test_the_kit_convention_error_against_a_hand_calculation():
    from unfloat_audit.histograms import convention_entries

    entries = convention_entries(convention_record(), convention_cell(), "Z", convention_offsets())

    # cell_fall, the kit's table times 2: at 550 ps and 6 fF plus the fall offset of 5 fF, half way along the last slew
    # interval and 1/20 along the last load interval; rows 37 + 0.05 * 18 = 37.9 ps and 91 + 0.05 * 29 = 92.45 ps,
    # so the kit gives 2 * 65.175 ps and 70 ps is 46.3 % under it; the rise offset (3 fF) or twice the fall offset give
    # 2 * 62.875 ps and 2 * 71.05 ps instead
    entry = convention_found(entries, "enable", "cell_fall", 550e-12, 6e-15)
    assert entry.shifted == pytest.approx(2 * 65.175e-12, rel=1e-12)
    assert entry.ours / entry.shifted - 1 == pytest.approx(70 / 130.35 - 1, rel=1e-9)
    assert not entry.outside

    # at the same load, 1/2 along the first load interval: rows 33.5 and 85.5 ps
    assert entry.same == pytest.approx(2 * 59.5e-12, rel=1e-12)


def test_the_kit_convention_interpolates_off_the_grid_in_both_axes():
    from unfloat_audit.histograms import convention_entries

    entries = convention_entries(convention_record(), convention_cell(), "Z", convention_offsets())

    # cell_rise, the kit's table itself: 10 ps and 2 fF plus 3 fF lies 3/8 along the first load interval on the first row
    first = convention_found(entries, "combinational", "cell_rise", 10e-12, 2e-15)
    assert first.shifted == pytest.approx(20e-12 + 3 / 8 * 5e-12, rel=1e-12)

    # 550 ps and 10 fF plus 3 fF: half way along the last slew interval and 3/20 along the last load interval
    last = convention_found(entries, "combinational", "cell_rise", 550e-12, 10e-15)
    assert last.shifted == pytest.approx(0.5 * (37e-12 + 0.15 * 18e-12) + 0.5 * (91e-12 + 0.15 * 29e-12), rel=1e-12)

    # rise_transition, the kit's table times 3, at 100 ps and 6 fF plus 3 fF: 7/8 along the first load interval
    slew = convention_found(entries, "combinational", "rise_transition", 100e-12, 6e-15)
    assert slew.shifted == pytest.approx(3 * (30e-12 + 7 / 8 * 7e-12), rel=1e-12)


@pytest.mark.parametrize("offset, outside", [(20e-15, False), (20.001e-15, True)])
def test_a_load_plus_the_offset_just_past_the_kit_index_is_not_compared(offset, outside):
    from unfloat_audit.histograms import convention_entries

    entries = convention_entries(convention_record(), convention_cell(), "Z", convention_offsets(offset, offset))

    # 10 fF plus 20 fF is the kit's largest load; the largest written load lies past it either way
    entry = convention_found(entries, "enable", "cell_rise", 1000e-12, 10e-15)
    assert entry.outside == outside
    assert (entry.shifted is None) == outside
    if not outside:
        assert entry.shifted == pytest.approx(120e-12, rel=1e-12)
    assert convention_found(entries, "enable", "cell_rise", 1000e-12, 30e-15).outside


def test_the_kit_convention_medians_count_the_values_not_compared():
    from unfloat_audit.histograms import convention_entries, convention_summaries

    offsets = convention_offsets()
    offsets[("three_state_enable", "TE_B", "fall_transition")] = None
    entries = convention_entries(convention_record(), convention_cell(), "Z", offsets)

    found = {(summary.arc_class, summary.measure): summary for summary in convention_summaries(entries)}

    # 16 written values a table, two tables a measure; the largest written load of each slew lies past the index
    assert found[("combinational", "delay")].count == 32
    assert (found[("combinational", "delay")].outside, found[("combinational", "delay")].unmatched) == (8, 0)
    assert (found[("enable", "slew")].outside, found[("enable", "slew")].unmatched) == (4, 16)
    shifted = [entry.ours / entry.shifted - 1 for entry in entries if entry.arc_class == "combinational" and entry.measure == "delay" and entry.shifted]
    assert found[("combinational", "delay")].shifted_median == pytest.approx(float(np.median(shifted)))
    assert found[("combinational", "delay")].shifted_magnitude == pytest.approx(float(np.median(np.abs(shifted))))


def test_the_kit_convention_medians_by_hand():
    from unfloat_audit.histograms import ConventionEntry, convention_summaries

    def made(ours, same, shifted):
        return ConventionEntry(CELL, "enable", "cell_rise", 10e-12, 2e-15, ours, same, shifted, shifted is None)

    entries = [made(110e-12, 100e-12, 120e-12), made(90e-12, 100e-12, 75e-12), made(100e-12, 80e-12, 125e-12), made(50e-12, 100e-12, None)]

    [summary] = [found for found in convention_summaries(entries) if (found.arc_class, found.measure) == ("enable", "delay")]

    # same load +10 %, -10 %, +25 %, -50 %: magnitudes 10, 10, 25, 50, median 17.5 %
    assert summary.same_magnitude == pytest.approx(0.175)

    # kit's convention -8.33 %, +20 %, -20 %: median -8.33 %, magnitudes median 20 %
    assert summary.shifted_median == pytest.approx(110 / 120 - 1)
    assert summary.shifted_magnitude == pytest.approx(0.20)
    assert (summary.count, summary.outside, summary.unmatched) == (4, 1, 0)


def test_the_kit_convention_needs_an_offset_for_every_kit_table():
    from unfloat_audit.histograms import convention_entries

    offsets = convention_offsets()
    del offsets[("combinational", "A", "cell_fall")]

    with pytest.raises(HistogramError, match="no load offset for the kit's combinational cell_fall table"):
        convention_entries(convention_record(), convention_cell(), "Z", offsets)


def test_a_garbled_written_table_fails_in_the_kit_convention():
    from unfloat_audit.histograms import convention_entries

    record = convention_record()
    record["arcs"]["enable"]["cell_rise"][2][1] = float("nan")
    with pytest.raises(HistogramError, match="enable cell_rise at slew 5.5e-10 s, load 6e-15 F is not a number"):
        convention_entries(record, convention_cell(), "Z", convention_offsets())

    record = convention_record()
    del record["arcs"]["combinational"]["fall_transition"]
    with pytest.raises(HistogramError, match="no combinational fall_transition table in the results"):
        convention_entries(record, convention_cell(), "Z", convention_offsets())

    with pytest.raises(HistogramError, match="0 three_state_enable arcs on Z, not one"):
        convention_entries(convention_record(), convention_cell(("combinational",)), "Z", convention_offsets())


def test_a_written_slew_past_the_kit_index_fails():
    from unfloat_audit.histograms import convention_entries

    record = {**convention_record(), "index_1": [10e-12, 100e-12, 550e-12, 1100e-12]}

    with pytest.raises(HistogramError, match="combinational cell_rise at slew 1.1e-09 s, load 2e-15 F against the kit: 1.1e-09 lies outside"):
        convention_entries(record, convention_cell(), "Z", convention_offsets())
