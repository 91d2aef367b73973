import math
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from unfloat_audit.kit import Cell
from unfloat_audit.liberty import Waveform
from unfloat_audit.synthetic import synthetic_header
from unfloat_audit.writer import cell_text, format_number, header_text, table_text, timing_sense

PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")
EBUFN = Cell("sky130_fd_sc_hd__ebufn_1", PORTS, "A", "TE_B", "Z", "A", "TE_B")
EINVP = Cell("sky130_fd_sc_hd__einvp_1", ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"), "A", "TE", "Z", "!A", "!TE")
EINVN = Cell("sky130_fd_sc_hd__einvn_4", PORTS, "A", "TE_B", "Z", "!A", "TE_B")
KIT = SimpleNamespace(supplies={"power": "VPWR", "ground": "VGND", "nwell": "VPB", "pwell": "VNB"})

SLEWS = np.array([10e-12, 100e-12])
LOADS = np.array([1e-15, 5e-15, 9e-15])
DELAYS = np.array([[20e-12, 30e-12, 35e-12], [40e-12, 55e-12, 60e-12]])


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


def test_header_writes_the_driver_waveform_in_nanoseconds():
    made = header()
    made.waveform = Waveform(np.array([0.1e-9, 1.5e-9]), np.array([0.0, 0.5, 1.0]), np.array([[0.0, 0.05e-9, 0.1e-9], [0.0, 1.25e-9, 2.5e-9]]), True)

    parsed = library(header_text(KIT, made, "plain", [(2, 3)]))

    waveform = only(parsed.get_groups("normalized_driver_waveform"))
    assert waveform.get_array("index_1").ravel() == pytest.approx([0.1, 1.5])
    assert waveform.get_array("index_2").ravel() == pytest.approx([0.0, 0.5, 1.0])
    assert waveform.get_array("values")[1] == pytest.approx([0.0, 1.25, 2.5])


# cell

def groups_without_disable():
    return [
        ("A", "combinational", {"cell_rise": DELAYS, "cell_fall": 1.5 * DELAYS}, SLEWS, LOADS),
        ("TE_B", "three_state_enable", {"cell_rise": 2 * DELAYS}, SLEWS, LOADS),
    ]


def written_cell(cell, groups, capacitances=None):
    text = header_text(KIT, header(), "plain", [(2, 3)]) + cell_text(KIT, cell, header(), 10.0096, groups, capacitances or capacitance())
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


def test_cell_writes_the_disable_arc_when_given():
    groups = groups_without_disable() + [("TE_B", "three_state_disable", {"cell_rise": 3 * DELAYS, "cell_fall": 4 * DELAYS}, SLEWS, LOADS)]

    cell = written_cell(EBUFN, groups)

    disable = pin(cell, "Z").get_groups("timing")[2]
    assert disable["timing_type"] == "three_state_disable"
    assert disable["timing_sense"] == "positive_unate"
    assert disable.get_groups("cell_fall")[0].get_array("values")[0] == pytest.approx([0.08, 0.12, 0.14])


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
