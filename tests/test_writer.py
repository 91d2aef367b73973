import math
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from unfloat_audit.kit import Cell
from unfloat_audit.liberty import Waveform
from unfloat_audit.synthetic import synthetic_header
from unfloat_audit.writer import cell_text, format_number, header_text, index_row, table_text, template_name, timing_sense

PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")
EBUFN = Cell("sky130_fd_sc_hd__ebufn_1", PORTS, "A", "TE_B", "Z", "A", "TE_B")
EINVP = Cell("sky130_fd_sc_hd__einvp_1", ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"), "A", "TE", "Z", "!A", "!TE")
EINVN = Cell("sky130_fd_sc_hd__einvn_4", PORTS, "A", "TE_B", "Z", "!A", "TE_B")
KIT = SimpleNamespace(supplies={"power": "VPWR", "ground": "VGND", "nwell": "VPB", "pwell": "VNB"})

SLEWS = np.array([10e-12, 100e-12])
LOADS = np.array([1e-15, 5e-15, 9e-15])
DELAYS = np.array([[20e-12, 30e-12, 35e-12], [40e-12, 55e-12, 60e-12]])
DISABLE = np.array([25e-12, 45e-12])


def header():
    made = synthetic_header(1.8)
    made.library = "sky130_fd_sc_hd__tt_025C_1v80"
    made.corner = "tt_025C_1v80"
    made.units = {"time_unit": '"1ns"', "voltage_unit": '"1V"', "capacitive_load_unit": [1.0, '"pf"']}
    return made


def capacitance(**changes):
    values = {"data_rise": 1.5e-15, "data_fall": 1.7e-15, "enable_rise": 2.4e-15, "enable_fall": 2.1e-15, "output": 1.4e-15}
    values.update(changes)
    return values


def library(text):
    return parse_liberty(text + "}\n")


def only(groups):
    [group] = groups
    return group


def pin(cell, name):
    return only([group for group in cell.get_groups("pin") if group.args == [name]])


# timing sense

@pytest.mark.parametrize(
    "cell, timing_type, sense",
    [
        (EBUFN, "three_state_enable", "negative_unate"),
        (EBUFN, "three_state_disable", "positive_unate"),
        (EBUFN, "combinational", "positive_unate"),
        (EINVP, "three_state_enable", "positive_unate"),
        (EINVP, "three_state_disable", "negative_unate"),
        (EINVP, "combinational", "negative_unate"),
        (EINVN, "three_state_enable", "negative_unate"),
        (EINVN, "three_state_disable", "positive_unate"),
        (EINVN, "combinational", "negative_unate"),
    ],
)
def test_timing_sense(cell, timing_type, sense):
    assert timing_sense(cell, timing_type) == sense


# numbers

def test_format_number_keeps_seven_figures():
    assert format_number(0.123456789) == "0.1234568"
    assert format_number(25.0) == "25"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_format_number_rejects_non_finite(value):
    with pytest.raises(ValueError):
        format_number(value)


# tables

def test_table_in_nanoseconds_and_picofarads():
    text = table_text("cell_rise", SLEWS, LOADS, DELAYS, 1e-9, 1e-12, 4)

    assert text.splitlines()[0] == '    cell_rise ("unfloat_delay_2x3") {'
    assert 'index_1 ("0.01, 0.1");' in text
    assert 'index_2 ("0.001, 0.005, 0.009");' in text
    assert '"0.02, 0.03, 0.035"' in text
    assert '"0.04, 0.055, 0.06"' in text


def test_table_rejects_a_non_finite_value():
    values = DELAYS.copy()
    values[1, 2] = math.nan

    with pytest.raises(ValueError):
        table_text("cell_rise", SLEWS, LOADS, values, 1e-9, 1e-12, 4)


def test_disable_table_over_slew_alone():
    text = table_text("cell_fall", SLEWS, None, DISABLE, 1e-9, 1e-12, 4)

    assert text.splitlines() == [
        '    cell_fall ("unfloat_disable_2") {',
        '        index_1 ("0.01, 0.1");',
        '        values ("0.025, 0.045");',
        "    }",
    ]


def test_template_names_by_shape():
    assert template_name(np.zeros(7)) == "unfloat_disable_7"
    assert template_name(np.zeros((7, 3))) == "unfloat_delay_7x3"


@pytest.mark.parametrize("which", [0, 1])
def test_disable_table_rejects_a_non_finite_value(which):
    values = DISABLE.copy()
    values[which] = math.nan

    with pytest.raises(ValueError):
        table_text("cell_rise", SLEWS, None, values, 1e-9, 1e-12, 4)


# header

def test_header_names_the_variant_and_carries_thresholds():
    text = header_text(KIT, header(), "plain", [(2, 3)])

    parsed = library(text)
    assert parsed.args == ["sky130_fd_sc_hd__tt_025C_1v80_unfloat_plain"]
    assert parsed["input_threshold_pct_rise"] == 50
    assert parsed["output_threshold_pct_fall"] == 50
    assert parsed["slew_lower_threshold_pct_rise"] == 20
    assert parsed["slew_upper_threshold_pct_fall"] == 80
    assert parsed["slew_derate_from_library"] == 1
    assert parsed["nom_voltage"] == 1.8
    assert parsed["default_operating_conditions"] == "tt_025C_1v80"
    assert "time_unit : \"1ns\";" in text
    assert 'capacitive_load_unit (1.0, "pf");' in text

    template = only(parsed.get_groups("lu_table_template"))
    assert template.args == ["unfloat_delay_2x3"]
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] == "total_output_net_capacitance"


@pytest.mark.parametrize("shapes", [[(2, 3), (7,), (2, 3)], [(7,), (2, 3)]])
def test_header_writes_a_disable_template_over_slew_alone(shapes):
    parsed = library(header_text(KIT, header(), "plain", shapes))

    templates = {template.args[0]: template for template in parsed.get_groups("lu_table_template")}
    assert sorted(templates) == ["unfloat_delay_2x3", "unfloat_disable_7"]
    disable = templates["unfloat_disable_7"]
    assert disable["variable_1"] == "input_net_transition"
    assert "variable_2" not in disable.attributes
    assert disable.get_array("index_1").ravel() == pytest.approx([1, 2, 3, 4, 5, 6, 7])


def test_header_writes_the_driver_waveform_in_nanoseconds():
    made = header()
    made.waveform = Waveform(np.array([0.1e-9, 1.5e-9]), np.array([0.0, 0.5, 1.0]), np.array([[0.0, 0.05e-9, 0.1e-9], [0.0, 1.25e-9, 2.5e-9]]), True)

    parsed = library(header_text(KIT, made, "plain", [(2, 3)]))

    waveform = only(parsed.get_groups("normalized_driver_waveform"))
    assert waveform.get_array("index_1").ravel() == pytest.approx([0.1, 1.5])
    assert waveform.get_array("index_2").ravel() == pytest.approx([0.0, 0.5, 1.0])
    assert waveform.get_array("values")[1] == pytest.approx([0.0, 1.25, 2.5])


# the index axes

def test_an_index_keeps_seven_digits_where_they_increase():
    assert index_row([0.01, 0.2236068, 0.223607, 5.0]) == "0.01, 0.2236068, 0.223607, 5"


def test_an_index_takes_the_digits_that_keep_it_increasing():
    # 1.7747680 and 1.7747683 ns of the kit's waveform at ss_n40C_1v60 print alike to seven digits
    assert index_row([0.6299605, 1.774768, 1.7747683, 1.77477]) == "0.6299605, 1.774768, 1.7747683, 1.77477"


def test_an_index_just_past_twelve_digits_fails():
    with pytest.raises(ValueError, match="more than 12 digits"):
        index_row([1.0, 1.0 + 2e-13])
    assert index_row([1.0, 1.0 + 2e-11]) == "1, 1.00000000002"


@pytest.mark.parametrize("values", [[], [[0.1, 0.2]]])
def test_an_empty_or_nested_index_fails(values):
    with pytest.raises(ValueError, match="one or more values in a row"):
        index_row(values)


@pytest.mark.parametrize("values", [[0.1, 0.1], [0.2, 0.1], [0.1, float("nan")]])
def test_an_index_that_does_not_increase_fails(values):
    with pytest.raises(ValueError, match="does not increase|not finite"):
        index_row(values)


KIT_WAVEFORM_SLEWS = np.array([0.01, 0.0281727, 0.07937, 0.2236068, 0.223607, 0.6299605, 0.629961, 1.774768, 1.7747683, 1.77477, 2.5, 5.0]) * 1e-9


def waveform_header():
    made = header()
    levels = np.array([0.0, 0.5, 1.0])
    made.waveform = Waveform(KIT_WAVEFORM_SLEWS, levels, np.outer(KIT_WAVEFORM_SLEWS / 0.6, levels), True)
    return made


def test_opensta_reads_the_kit_waveform_index_of_ss_n40C_1v60_without_a_warning(tmp_path):
    groups = full_groups()
    text = header_text(KIT, waveform_header(), "plain", shapes_of(groups)) + cell_text(KIT, EBUFN, header(), 10.0096, groups, capacitance()) + "}\n"
    path, _ = library_file(tmp_path, text)

    assert '1.774768, 1.7747683, 1.77477' in text
    assert opensta_messages(tmp_path, path) == []


def test_opensta_warns_about_the_same_index_at_seven_digits(tmp_path):
    # the seven-digit print of the same axis, so that the check above can fail
    groups = full_groups()
    text = header_text(KIT, waveform_header(), "plain", shapes_of(groups)) + cell_text(KIT, EBUFN, header(), 10.0096, groups, capacitance()) + "}\n"
    seven = ", ".join(format_number(v) for v in KIT_WAVEFORM_SLEWS / 1e-9)
    assert text.count("1.774768, 1.7747683, 1.77477") == 1
    text = text.replace(", ".join(f"{v:.8g}" for v in KIT_WAVEFORM_SLEWS / 1e-9), seven)
    assert seven in text
    path, _ = library_file(tmp_path, text)

    messages = opensta_messages(tmp_path, path)

    assert len(messages) == 1 and "non-increasing table index" in messages[0], messages


# cell

def groups_without_disable():
    return [
        ("A", "combinational", {"cell_rise": DELAYS, "cell_fall": 1.5 * DELAYS}, SLEWS, LOADS),
        ("TE_B", "three_state_enable", {"cell_rise": 2 * DELAYS}, SLEWS, LOADS),
    ]


def shapes_of(groups):
    return [(len(group[3]),) if group[4] is None else (len(group[3]), len(group[4])) for group in groups]


def written_cell(cell, groups, capacitances=None):
    text = header_text(KIT, header(), "plain", shapes_of(groups)) + cell_text(KIT, cell, header(), 10.0096, groups, capacitances or capacitance())
    return only(library(text).get_groups("cell"))


def test_cell_leaves_out_timing_not_given():
    cell = written_cell(EBUFN, groups_without_disable())

    output = pin(cell, "Z")
    timings = output.get_groups("timing")
    assert [timing["timing_type"] for timing in timings] == ["combinational", "three_state_enable"]
    assert [timing["related_pin"] for timing in timings] == ["A", "TE_B"]

    enable = timings[1]
    assert enable["timing_sense"] == "negative_unate"
    assert [group.group_name for group in enable.groups] == ["cell_rise"]
    assert enable.get_groups("cell_rise")[0].get_array("values") == pytest.approx(np.array([[0.04, 0.06, 0.07], [0.08, 0.11, 0.12]]))


def disable_group():
    return ("TE_B", "three_state_disable", {"cell_rise": DISABLE, "cell_fall": 2 * DISABLE}, SLEWS, None)


def test_cell_writes_the_disable_arc_when_given():
    cell = written_cell(EBUFN, groups_without_disable() + [disable_group()])

    disable = pin(cell, "Z").get_groups("timing")[2]
    assert disable["timing_type"] == "three_state_disable"
    assert disable["timing_sense"] == "positive_unate"
    assert [group.group_name for group in disable.groups] == ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    for name, values in (("cell_rise", [0.025, 0.045]), ("cell_fall", [0.05, 0.09])):
        [table] = disable.get_groups(name)
        assert table.args == ["unfloat_disable_2"]
        assert table.get_array("index_1").ravel() == pytest.approx([0.01, 0.1])
        assert "index_2" not in table.attributes
        assert table.get_array("values").ravel() == pytest.approx(values)
    for name in ("rise_transition", "fall_transition"):
        [table] = disable.get_groups(name)
        assert table.args == ["scalar"]
        assert table.get_array("values").ravel() == pytest.approx([0.0])


def test_only_the_disable_arc_carries_scalar_transitions():
    cell = written_cell(EBUFN, groups_without_disable() + [disable_group()])

    timings = pin(cell, "Z").get_groups("timing")
    assert [len(timing.get_groups("rise_transition")) for timing in timings] == [0, 0, 1]


def test_a_cell_whose_only_arc_is_the_disable_arc():
    cell = written_cell(EBUFN, [disable_group()])

    output = pin(cell, "Z")
    assert [timing["timing_type"] for timing in output.get_groups("timing")] == ["three_state_disable"]
    assert "max_capacitance" not in output.attributes
    assert pin(cell, "A")["max_transition"] == pytest.approx(0.1)


def test_cell_pins_in_library_units():
    cell = written_cell(EBUFN, groups_without_disable())

    assert cell["area"] == pytest.approx(10.0096)

    # larger of rise and fall
    data = pin(cell, "A")
    assert data["capacitance"] == pytest.approx(0.0017)
    assert data["rise_capacitance"] == pytest.approx(0.0015)
    assert data["fall_capacitance"] == pytest.approx(0.0017)
    enable = pin(cell, "TE_B")
    assert enable["capacitance"] == pytest.approx(0.0024)
    assert enable["fall_capacitance"] == pytest.approx(0.0021)

    output = pin(cell, "Z")
    assert output["capacitance"] == pytest.approx(0.0014)
    assert output["function"] == "A"
    assert output["three_state"] == "TE_B"
    assert output["max_capacitance"] == pytest.approx(0.009)
    assert data["max_transition"] == pytest.approx(0.1)


@pytest.mark.parametrize("wide_first", [True, False])
def test_cell_limits_take_the_widest_group(wide_first):
    wide = ("TE_B", "three_state_enable", {"cell_rise": np.zeros((3, 4))}, np.array([10e-12, 100e-12, 1.5e-9]), np.array([1e-15, 5e-15, 9e-15, 40e-15]))
    narrow = ("A", "combinational", {"cell_rise": DELAYS}, SLEWS, LOADS)
    groups = [wide, narrow] if wide_first else [narrow, wide]

    text = header_text(KIT, header(), "plain", [(2, 3), (3, 4)]) + cell_text(KIT, EBUFN, header(), 10.0, groups, capacitance())
    cell = only(library(text).get_groups("cell"))

    assert pin(cell, "Z")["max_capacitance"] == pytest.approx(0.04)
    assert pin(cell, "A")["max_transition"] == pytest.approx(1.5)
    assert pin(cell, "TE_B")["max_transition"] == pytest.approx(1.5)


def test_cell_rejects_a_garbled_capacitance():
    with pytest.raises(ValueError):
        cell_text(KIT, EBUFN, header(), 10.0, groups_without_disable(), capacitance(output=math.nan))


def test_cell_needs_every_capacitance():
    values = capacitance()
    del values["enable_fall"]

    with pytest.raises(KeyError):
        cell_text(KIT, EBUFN, header(), 10.0, groups_without_disable(), values)


# the written library read by OpenSTA and Yosys

def full_groups():
    tables = {"cell_rise": DELAYS, "cell_fall": 1.5 * DELAYS, "rise_transition": 0.5 * DELAYS, "fall_transition": 0.6 * DELAYS}
    return [
        ("A", "combinational", tables, SLEWS, LOADS),
        ("TE_B", "three_state_enable", {name: 2 * table for name, table in tables.items()}, SLEWS, LOADS),
        disable_group(),
    ]


def library_file(folder, text=None):
    groups = full_groups()
    if text is None:
        text = header_text(KIT, header(), "plain", shapes_of(groups)) + cell_text(KIT, EBUFN, header(), 10.0096, groups, capacitance()) + "}\n"
    path = folder / "unfloat.lib"
    path.write_text(text)
    return path, text


def opensta_messages(folder, path):
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return [line for line in output.splitlines() if "Warning" in line or "Error" in line]


def test_opensta_reads_a_written_disable_arc_without_a_warning(tmp_path):
    path, text = library_file(tmp_path)

    assert opensta_messages(tmp_path, path) == []
    assert "    lu_table_template (unfloat_disable_2) {\n        variable_1 : input_net_transition;\n        index_1 (\"1, 2\");\n    }" in text
    assert 'cell_rise ("unfloat_disable_2") {\n                    index_1 ("0.01, 0.1");\n                    values ("0.025, 0.045");' in text
    for name in ("rise_transition", "fall_transition"):
        assert f'{name} ("scalar") {{\n                    values ("0");\n                }}' in text


def test_opensta_warns_about_a_disable_arc_without_its_transitions(tmp_path):
    # the same library with the disable arc's scalar transitions cut out, so that the check above can fail
    _, text = library_file(tmp_path)
    scalar = '                {name} ("scalar") {{\n                    values ("0");\n                }}\n'
    for name in ("rise_transition", "fall_transition"):
        assert text.count(scalar.format(name=name)) == 1
        text = text.replace(scalar.format(name=name), "")
    path, _ = library_file(tmp_path, text)

    messages = opensta_messages(tmp_path, path)

    assert len(messages) == 2 and all("Warning" in line and "missing" in line for line in messages), messages


def test_yosys_reads_a_written_disable_arc(tmp_path):
    path, _ = library_file(tmp_path)

    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)

    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "ERROR" not in output and "Warning" not in output, output
    assert "Imported 1 cell types from liberty file." in output
