from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from unfloat_audit import liberty
from unfloat_audit.kit import load_kit
from unfloat_audit.liberty import (
    THRESHOLDS,
    LibertyError,
    LibertyFile,
    discover_corners,
    find_corner,
    parse_header,
)

CASES = Path(__file__).parent / "cases"
RAMP_HEADER = CASES / "ramp_header.lib"
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80"
EBUFN = "sky130_fd_sc_hd__ebufn_1"
EINVP = "sky130_fd_sc_hd__einvp_1"
LAST_THRESHOLD = "    slew_upper_threshold_pct_rise : 90.000000000;\n"

INSTALLED_CORNERS = [
    "ff_100C_1v65",
    "ff_100C_1v95",
    "ff_n40C_1v56",
    "ff_n40C_1v65",
    "ff_n40C_1v76",
    "ff_n40C_1v95",
    "ss_100C_1v40",
    "ss_100C_1v60",
    "ss_n40C_1v28",
    "ss_n40C_1v35",
    "ss_n40C_1v40",
    "ss_n40C_1v44",
    "ss_n40C_1v60",
    "ss_n40C_1v76",
    "tt_025C_1v80",
    "tt_100C_1v80",
]

DEFAULT_WAVEFORM = """    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.1000000000, 1.0000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        values("0.0000000000, 0.0600000000, 0.1200000000", \\
            "0.0000000000, 0.6000000000, 1.2000000000");
    }
"""

NAMED_WAVEFORM = """    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.1000000000, 1.0000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0800000000, 0.1600000000", \\
            "0.0000000000, 0.8000000000, 1.6000000000");
    }
"""


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def typical(kit):
    return LibertyFile(kit.liberty_dir / f"{TYPICAL}.lib")


def edited(folder, *changes, name=f"{TYPICAL}.lib"):
    """The hand-written ramp header with each (old, new) change made once."""
    text = RAMP_HEADER.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    path = folder / name
    path.write_text(text)
    return path


def with_waveforms(folder, *groups):
    return edited(folder, ("    input_threshold_pct_fall", "".join(groups) + "    input_threshold_pct_fall"))


def corner_file(folder, name, corner="tt_025C_1v80", temperature="25.000000000", padding=0):
    text = RAMP_HEADER.read_text().replace("tt_025C_1v80", corner)
    text = text.replace("temperature : 25.000000000", f"temperature : {temperature}")
    path = folder / name
    path.write_text(text + "/* " + "x" * padding + " */\n")
    return path


# header of the installed typical corner


def test_installed_header(typical):
    header = typical.header

    assert header.library == TYPICAL
    assert header.corner == "tt_025C_1v80"
    assert header.process == "tt"
    assert header.key == ("tt", 1.8, 25.0)
    assert header.voltage == pytest.approx(1.8)
    assert header.temperature == 25.0
    assert header.slew_derate == 1.0
    assert header.time_unit == pytest.approx(1e-9, rel=1e-12)
    assert header.capacitance_unit == pytest.approx(1e-12, rel=1e-12)
    assert header.voltage_unit == 1.0
    assert header.leakage_unit == pytest.approx(1e-9, rel=1e-12)
    assert header.text.lstrip().startswith(f'library ("{TYPICAL}")')
    assert "cell (" not in header.text


def test_installed_thresholds(typical):
    header = typical.header

    assert header.thresholds == {
        "input_threshold_pct_rise": 50.0,
        "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 50.0,
        "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": 20.0,
        "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 80.0,
        "slew_upper_threshold_pct_fall": 80.0,
    }
    assert header.threshold("input_threshold", "rise") == 0.5
    assert header.threshold("slew_lower_threshold", "fall") == 0.2
    assert header.threshold("slew_upper_threshold", "rise") == 0.8


def test_installed_waveform_comes_from_the_library(typical):
    waveform = typical.header.waveform

    assert waveform.from_library
    np.testing.assert_allclose(waveform.levels, [0.0, 0.5, 1.0])
    assert waveform.slews.size == 8
    assert waveform.slews[0] == pytest.approx(0.01e-9)
    assert waveform.slews[-1] == pytest.approx(1.5e-9)
    np.testing.assert_allclose(waveform.times[-1], [0.0, 1.25e-9, 2.5e-9], rtol=1e-9)

    # slew 1.0 ns lies 0.35 / 0.849 of the way from 0.65 ns to 1.5 ns
    levels, times = waveform.edge(1.0e-9)
    weight = (1.0 - 0.6507428) / (1.5 - 0.6507428)
    expected = 1.0845714e-9 + weight * (2.5e-9 - 1.0845714e-9)
    np.testing.assert_allclose(levels, [0.0, 0.5, 1.0])
    assert times[-1] == pytest.approx(expected, rel=1e-9)


# hand-written headers


def test_header_without_waveform_gets_the_linear_ramp():
    header = parse_header(RAMP_HEADER)

    assert header.slew_derate == 0.5
    assert not header.waveform.from_library

    # derate 0.5 over the 10 to 90 % thresholds
    levels, times = header.waveform.edge(200e-12)
    np.testing.assert_allclose(levels, [0.0, 1.0])
    np.testing.assert_allclose(times, [0.0, 200e-12 * 0.5 / (0.9 - 0.1)], rtol=1e-12)


def test_ramp_follows_the_derate_and_thresholds(tmp_path):
    path = edited(
        tmp_path,
        ("slew_derate_from_library : 0.5000000000", "slew_derate_from_library : 0.6000000000"),
        ("slew_lower_threshold_pct_rise : 10.000000000", "slew_lower_threshold_pct_rise : 20.000000000"),
        ("slew_upper_threshold_pct_rise : 90.000000000", "slew_upper_threshold_pct_rise : 80.000000000"),
    )

    _, times = parse_header(path).waveform.edge(300e-12)

    assert times[-1] == pytest.approx(300e-12, rel=1e-12)


@pytest.mark.parametrize("first, second", [(DEFAULT_WAVEFORM, NAMED_WAVEFORM), (NAMED_WAVEFORM, DEFAULT_WAVEFORM)], ids=["default first", "named first"])
def test_default_waveform_is_taken_over_a_named_one(tmp_path, first, second):
    waveform = parse_header(with_waveforms(tmp_path, first, second)).waveform

    assert waveform.from_library
    np.testing.assert_allclose(waveform.slews, [0.1e-9, 1.0e-9])
    np.testing.assert_allclose(waveform.times, [[0.0, 0.06e-9, 0.12e-9], [0.0, 0.6e-9, 1.2e-9]], rtol=1e-12)


def test_named_waveform_alone_is_taken(tmp_path):
    waveform = parse_header(with_waveforms(tmp_path, NAMED_WAVEFORM)).waveform

    np.testing.assert_allclose(waveform.times[-1], [0.0, 0.8e-9, 1.6e-9], rtol=1e-12)


def test_waveform_with_a_flat_step_is_taken(tmp_path):
    group = DEFAULT_WAVEFORM.replace('"0.0000000000, 0.6000000000, 1.2000000000"', '"0.0000000000, 0.6000000000, 0.6000000000"')

    waveform = parse_header(with_waveforms(tmp_path, group)).waveform

    np.testing.assert_allclose(waveform.times[-1], [0.0, 0.6e-9, 0.6e-9], rtol=1e-12)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('"0.0000000000, 0.6000000000, 1.2000000000"', '"0.0000000000, 0.6000000000, 0.5999999000"', "does not rise from 0 to 1"),
        ('index_2("0.0000000000, 0.5000000000, 1.0000000000")', 'index_2("0.0000000000, 0.5000000000, 0.9999000000")', "does not rise from 0 to 1"),
        ('index_2("0.0000000000, 0.5000000000, 1.0000000000")', 'index_2("0.0001000000, 0.5000000000, 1.0000000000")', "does not rise from 0 to 1"),
        ('index_1("0.1000000000, 1.0000000000")', 'index_1("0.1000000000, 0.5000000000, 1.0000000000")', "values are not 3 by 3"),
    ],
    ids=["time goes back", "last level short of 1", "first level above 0", "shape"],
)
def test_waveform_past_its_limits_fails(tmp_path, old, new, message):
    path = with_waveforms(tmp_path, DEFAULT_WAVEFORM.replace(old, new))

    with pytest.raises(LibertyError, match=f"{path}: normalized_driver_waveform {message}"):
        parse_header(path)


@pytest.mark.parametrize(
    "attribute",
    ["slew_derate_from_library", "time_unit", "voltage_unit", "leakage_power_unit", "capacitive_load_unit", "default_operating_conditions", *THRESHOLDS],
)
def test_header_missing_an_attribute_fails_naming_file_and_attribute(tmp_path, attribute):
    lines = RAMP_HEADER.read_text().splitlines(keepends=True)
    dropped = [line for line in lines if line.strip().startswith(attribute)]
    assert len(dropped) == 1
    path = edited(tmp_path, (dropped[0], ""))

    with pytest.raises(LibertyError, match=f"^{path}: missing attribute {attribute}$"):
        parse_header(path)


def test_header_with_a_threshold_that_is_not_a_number_fails(tmp_path):
    path = edited(tmp_path, ("input_threshold_pct_rise : 50.000000000", 'input_threshold_pct_rise : "fifty"'))

    with pytest.raises(LibertyError, match=f"{path}: attribute input_threshold_pct_rise = .* is not a number"):
        parse_header(path)


def test_header_without_its_operating_conditions_fails(tmp_path):
    path = edited(tmp_path, ('default_operating_conditions : "tt_025C_1v80"', 'default_operating_conditions : "tt_025C_1v8"'))

    with pytest.raises(LibertyError, match="no operating_conditions group 'tt_025C_1v8'"):
        parse_header(path)


def test_header_whose_library_name_has_no_corner_fails(tmp_path):
    path = edited(tmp_path, (f'library ("{TYPICAL}")', 'library ("sky130_fd_sc_hd_tt_025C_1v80")'))

    with pytest.raises(LibertyError, match="has no corner part"):
        parse_header(path)


@pytest.mark.parametrize(
    "old, new",
    [
        ("        temperature : 25.000000000;\n    }\n", "        temperature : 25.000000000;\n"),
        ('    delay_model : "table_lookup";\n', '    delay_model : "table_lookup";\n    @@ not liberty @@\n'),
        ('    operating_conditions ("tt_025C_1v80") {\n', '    operating_conditions ("tt_025C_1v80") {{\n'),
    ],
    ids=["group not closed", "junk", "extra brace"],
)
def test_garbled_header_fails(tmp_path, old, new):
    path = edited(tmp_path, (old, new))

    with pytest.raises(LibertyError, match=f"{path}: header does not parse"):
        parse_header(path)


def test_file_without_a_cell_fails(tmp_path):
    path = tmp_path / f"{TYPICAL}.lib"
    path.write_text(RAMP_HEADER.read_text().split("    cell (")[0] + "}\n")

    with pytest.raises(LibertyError, match=f"{path}: no cell group found"):
        parse_header(path)


def test_header_ending_in_a_group_parses(tmp_path):
    path = edited(tmp_path, (LAST_THRESHOLD, LAST_THRESHOLD + DEFAULT_WAVEFORM))

    assert parse_header(path).waveform.from_library


def test_units_come_from_the_header(tmp_path):
    path = edited(
        tmp_path,
        ('time_unit : "1ns"', 'time_unit : "1ps"'),
        ('voltage_unit : "1V"', 'voltage_unit : "1mV"'),
        ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "ff")'),
        ("voltage : 1.8000000000", "voltage : 1800.0000000"),
    )

    header = parse_header(path)

    assert header.time_unit == pytest.approx(1e-12, rel=1e-12)
    assert header.capacitance_unit == pytest.approx(1e-15, rel=1e-12)
    assert header.voltage_unit == pytest.approx(1e-3, rel=1e-12)
    assert header.voltage == pytest.approx(1.8, rel=1e-12)


@pytest.mark.parametrize(
    "old, new, attribute",
    [
        ('time_unit : "1ns"', 'time_unit : "1nm"', "time_unit"),
        ('time_unit : "1ns"', 'time_unit : "ns"', "time_unit"),
        ('voltage_unit : "1V"', 'voltage_unit : "1mA"', "voltage_unit"),
        ('leakage_power_unit : "1nW"', 'leakage_power_unit : "1nJ"', "leakage_power_unit"),
        ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "kohm")', "capacitive_load_unit"),
        ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(one, "pf")', "capacitive_load_unit"),
    ],
    ids=["time in metres", "time without a number", "voltage in amperes", "leakage in joules", "capacitance in ohms", "capacitance without a number"],
)
def test_unit_that_does_not_parse_fails(tmp_path, old, new, attribute):
    path = edited(tmp_path, (old, new))

    with pytest.raises(LibertyError, match=f"{path}.*{attribute}"):
        parse_header(path)


def test_unit_with_a_garbled_number_fails(tmp_path):
    path = edited(tmp_path, ('time_unit : "1ns"', 'time_unit : "1.2.3ns"'))

    with pytest.raises(LibertyError, match=f"{path} time_unit"):
        parse_header(path)


def test_capacitance_unit_that_is_not_farads_fails(tmp_path):
    path = edited(tmp_path, ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "ph")'))

    with pytest.raises(LibertyError, match="capacitive_load_unit"):
        parse_header(path)


# corners


def test_installed_folder_gives_sixteen_corners_from_eighteen_files(kit):
    corners = discover_corners(kit.liberty_dir, kit.liberty_glob)

    assert [corner.name for corner in corners] == INSTALLED_CORNERS
    assert sum(len(corner.files) for corner in corners) == 18
    for corner in corners:
        assert corner.primary.path.name == f"sky130_fd_sc_hd__{corner.name}.lib"


@pytest.mark.parametrize("name", ["ff_n40C_1v95", "ss_n40C_1v60"])
def test_ccsnoise_file_joins_its_plain_corner_after_it(kit, name):
    corner = find_corner(discover_corners(kit.liberty_dir, kit.liberty_glob), name)

    assert [member.path.name for member in corner.files] == [f"sky130_fd_sc_hd__{name}.lib", f"sky130_fd_sc_hd__{name}_ccsnoise.lib"]
    assert corner.files[0].path.stat().st_size < corner.files[1].path.stat().st_size
    assert corner.header.library == f"sky130_fd_sc_hd__{name}"


@pytest.mark.parametrize("plain_padding, noise_padding, primary", [(0, 4000, "plain"), (4000, 0, "noise")])
def test_smaller_file_leads_its_corner_in_both_orders(tmp_path, plain_padding, noise_padding, primary):
    plain = corner_file(tmp_path, f"{TYPICAL}.lib", padding=plain_padding)
    noise = corner_file(tmp_path, f"{TYPICAL}_ccsnoise.lib", padding=noise_padding)

    (corner,) = discover_corners(tmp_path, "*.lib")

    expected = [plain, noise] if primary == "plain" else [noise, plain]
    assert [member.path for member in corner.files] == expected
    assert corner.name == "tt_025C_1v80"


def test_corners_apart_in_temperature_are_two_and_sorted_by_name(tmp_path):
    corner_file(tmp_path, "sky130_fd_sc_hd__tt_100C_1v80.lib", corner="tt_100C_1v80", temperature="100.00000000")
    corner_file(tmp_path, f"{TYPICAL}.lib")

    corners = discover_corners(tmp_path, "*.lib")

    assert [c.name for c in corners] == ["tt_025C_1v80", "tt_100C_1v80"]
    assert [c.key for c in corners] == [("tt", 1.8, 25.0), ("tt", 1.8, 100.0)]


def test_files_sharing_conditions_but_not_a_library_name_fail(tmp_path):
    corner_file(tmp_path, f"{TYPICAL}.lib")
    corner_file(tmp_path, "sky130_fd_sc_hd__tt_025C_1v80_copy.lib", corner="tt_025C_1v80_copy")

    with pytest.raises(LibertyError, match="share operating conditions but not a library name"):
        discover_corners(tmp_path, "*.lib")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(LibertyError, match=f"no Liberty file matches sky130_fd_sc_hd__\\*.lib in {tmp_path}"):
        discover_corners(tmp_path, "sky130_fd_sc_hd__*.lib")


def test_folder_without_a_match_fails(tmp_path):
    corner_file(tmp_path, f"{TYPICAL}.txt")

    with pytest.raises(LibertyError, match="no Liberty file matches"):
        discover_corners(tmp_path, "*.lib")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(LibertyError, match=f"{tmp_path / 'lib'} does not exist"):
        discover_corners(tmp_path / "lib", "*.lib")


def test_corner_not_installed_fails(tmp_path):
    corner_file(tmp_path, f"{TYPICAL}.lib")

    with pytest.raises(LibertyError, match=r"no installed corner ss_n40C_1v28 \(corners: tt_025C_1v80\)"):
        find_corner(discover_corners(tmp_path, "*.lib"), "ss_n40C_1v28")


# parse counts


def count_parses(monkeypatch):
    calls = Counter()
    original_header, original_cell = liberty.parse_header, liberty.parse_cell

    def counted_header(*args, **kwargs):
        calls["header"] += 1
        return original_header(*args, **kwargs)

    def counted_cell(*args, **kwargs):
        calls["cell"] += 1
        return original_cell(*args, **kwargs)

    monkeypatch.setattr(liberty, "parse_header", counted_header)
    monkeypatch.setattr(liberty, "parse_cell", counted_cell)
    return calls


def test_liberty_file_parses_header_and_each_cell_once(monkeypatch):
    calls = count_parses(monkeypatch)
    library = LibertyFile(RAMP_HEADER)

    for _ in range(3):
        assert library.header.corner == "tt_025C_1v80"
        assert library.cell(EBUFN).name == EBUFN

    assert calls == {"header": 1, "cell": 1}


def test_discovered_corners_parse_each_header_once(tmp_path, monkeypatch):
    corner_file(tmp_path, f"{TYPICAL}.lib")
    corner_file(tmp_path, f"{TYPICAL}_ccsnoise.lib", padding=100)
    corner_file(tmp_path, "sky130_fd_sc_hd__tt_100C_1v80.lib", corner="tt_100C_1v80", temperature="100.00000000")
    calls = count_parses(monkeypatch)

    corners = discover_corners(tmp_path, "*.lib")
    for corner in corners * 2:
        assert corner.header is corner.primary.header
        assert corner.name in ("tt_025C_1v80", "tt_100C_1v80")
        assert all(member.header.library == corner.header.library for member in corner.files)

    assert calls == {"header": 3}


# cells of the installed typical corner


@pytest.mark.parametrize(
    "name, enable, function, three_state, arcs",
    [
        (
            EBUFN,
            "TE_B",
            "(A)",
            "(TE_B)",
            [("A", "combinational", "positive_unate"), ("TE_B", "three_state_enable", "negative_unate"), ("TE_B", "three_state_disable", "positive_unate")],
        ),
        (
            EINVP,
            "TE",
            "(!A)",
            "(TE')",
            [("A", "combinational", "negative_unate"), ("TE", "three_state_enable", "positive_unate"), ("TE", "three_state_disable", "negative_unate")],
        ),
    ],
    ids=["ebufn_1", "einvp_1"],
)
def test_installed_cell(typical, name, enable, function, three_state, arcs):
    cell = typical.cell(name)

    assert cell.name == name
    assert set(cell.pins) == {"A", enable, "Z"}
    assert cell.pg_pins == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    assert cell.pins["A"].direction == "input"
    assert cell.pins[enable].direction == "input"
    assert cell.pins[enable].function is None

    output = cell.pins["Z"]
    assert output.direction == "output"
    assert output.function == function
    assert output.three_state == three_state
    assert [(a.related_pin, a.timing_type, a.timing_sense) for a in output.arcs] == arcs
    assert all(not pin.arcs for pin in (cell.pins["A"], cell.pins[enable]))


def test_installed_ebufn_values_in_seconds_and_farads(typical):
    cell = typical.cell(EBUFN)

    assert cell.area == pytest.approx(10.0096)
    assert cell.pins["A"].capacitance == pytest.approx(1.807e-15, rel=1e-9)
    assert cell.pins["TE_B"].capacitance == pytest.approx(3.134e-15, rel=1e-9)

    table = cell.pins["Z"].arcs[0].tables["cell_rise"]
    assert table.values.shape == (7, 7)
    assert table.index_1[0] == pytest.approx(0.01e-9, rel=1e-9)
    assert table.index_1[-1] == pytest.approx(1.5e-9, rel=1e-9)
    assert table.index_2[0] < 1e-12
    assert 1e-12 < table.values.max() < 1e-8

    # the disable arc carries no output transition
    disable = cell.pins["Z"].arcs[2]
    assert set(disable.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert disable.tables["rise_transition"].index_1.size == 0


def test_cell_missing_from_a_file_fails(typical):
    with pytest.raises(LibertyError, match=f"{typical.path}: no cell ebufn_1$"):
        typical.cell("ebufn_1")


def test_cell_missing_from_a_hand_written_file_fails():
    with pytest.raises(LibertyError, match=f"{RAMP_HEADER}: no cell {EINVP}"):
        LibertyFile(RAMP_HEADER).cell(EINVP)


def test_cell_that_is_not_closed_fails(tmp_path):
    text = RAMP_HEADER.read_text().rstrip()
    path = tmp_path / f"{TYPICAL}.lib"
    path.write_text(text[: text.rindex("}", 0, text.rindex("}"))])

    with pytest.raises(LibertyError, match=f"cell {EBUFN} is not closed"):
        LibertyFile(path).cell(EBUFN)


def test_hand_written_cell_tables_in_seconds_and_farads():
    library = LibertyFile(RAMP_HEADER)
    output = library.cell(EBUFN).pins["Z"]

    combinational = output.arcs[0]
    assert (combinational.related_pin, combinational.timing_type, combinational.timing_sense) == ("A", "combinational", "positive_unate")
    table = combinational.tables["cell_rise"]
    np.testing.assert_allclose(table.index_1, [0.01e-9, 1.5e-9], rtol=1e-12)
    np.testing.assert_allclose(table.index_2, [0.0005e-12, 0.2e-12], rtol=1e-12)
    np.testing.assert_allclose(table.values, [[0.1e-9, 0.9e-9], [0.2e-9, 1.1e-9]], rtol=1e-12)


def test_scalar_table_in_seconds():
    library = LibertyFile(RAMP_HEADER)
    disable = library.cell(EBUFN).pins["Z"].arcs[1]

    assert disable.timing_type == "three_state_disable"
    assert disable.tables["fall_transition"].values[0, 0] == pytest.approx(0.05e-9, rel=1e-12)


def test_cell_with_a_garbled_capacitance_fails_naming_the_file(tmp_path):
    path = edited(tmp_path, ("capacitance : 0.0018070000", "capacitance : 0.0018O70000"))

    with pytest.raises(LibertyError, match=str(path)):
        LibertyFile(path).cell(EBUFN)
