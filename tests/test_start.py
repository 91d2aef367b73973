import re
from dataclasses import replace

import pytest

from unfloat_audit.kit import Cell
from unfloat_audit.results import SimulationError
from unfloat_audit.start import FLOATING_START, PULL_END, start_deck, start_spreads
from unfloat_audit.synthetic import Driver, synthetic_header, synthetic_setup

VDD = 1.8
DRIVER = Driver("instant", 1 / 8.4e3, 2e-15, (30e-12, 45e-12))
SLEWS = (10e-12, 100e-12, 1.5e-9)
LOADS = (2e-15, 20e-15)
EINVP = Cell("sky130_fd_sc_hd__einvp_1", ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"), "A", "TE", "Z", "!A", "!TE")

# every corner of the table differs, so a wrong slew, load or edge shows
TABLES = {
    "cell_rise": [[11e-12, 12e-12], [13e-12, 14e-12], [15e-12, 16e-12]],
    "cell_fall": [[21e-12, 22e-12], [23e-12, 24e-12], [25e-12, 26e-12]],
}


def setup(cell=EINVP):
    made = synthetic_setup(DRIVER, SLEWS, LOADS)
    return replace(made, cell=cell, header=replace(synthetic_header(VDD)))


def alterations(text):
    """Parameters in force at each transient of the deck, in order."""
    found, in_force = [], {}
    for line in text.splitlines():
        if line.startswith("alterparam "):
            key, value = line.removeprefix("alterparam ").split("=")
            in_force[key] = float(value)
        elif line.startswith("tran "):
            found.append(dict(in_force))
    return found


def test_the_deck_runs_each_edge_from_the_disabled_level_at_the_slowest_slew_and_smallest_load():
    deck = start_deck(setup(), 8.4e3, 1.4e-15)

    rise, fall = alterations(deck.text)

    # einvp_1 is enabled by TE high and inverts A, so Z rises with A low and falls with A high
    assert (rise["enable_from"], rise["enable_to"], rise["data_from"], rise["out_start"]) == (0, VDD, 0, 0)
    assert (fall["enable_from"], fall["enable_to"], fall["data_from"], fall["out_start"]) == (0, VDD, VDD, VDD)
    assert "cload out 0 2e-15" in deck.text
    ramp = max(value for key, value in rise.items() if re.fullmatch(r"w\d+", key))
    assert ramp == pytest.approx(setup().ramp(1.5e-9))


def test_the_pull_is_off_before_the_edge_and_on_only_after_the_operating_point():
    text = start_deck(setup(), 8.4e3, 1.4e-15).text

    [pull] = [line for line in text.splitlines() if line.startswith("vpull_gate")]
    times = [float(value) for value in re.findall(r"pwl\((.*)\)", pull)[0].split()[0::2]]
    levels = [float(value) for value in re.findall(r"pwl\((.*)\)", pull)[0].split()[1::2]]

    assert levels[0] == 0 and levels[-1] == 0 and max(levels) == 1
    assert times[-1] == pytest.approx(FLOATING_START - PULL_END)
    assert ".ic" not in text
    assert f"t0={FLOATING_START:.9g}" in text


def test_the_spread_is_the_table_value_less_the_floating_start_on_each_edge():
    values = {"start_rise_in": 1.0e-9, "start_rise_out": 1.010e-9, "start_fall_in": 2.0e-9, "start_fall_out": 2.030e-9}

    rise, fall = start_spreads(setup(), values, TABLES, "enable_start.test")

    # hand calculation: the last slew and first load, 15 and 25 ps, less 10 and 30 ps
    assert (rise.edge, rise.held, rise.floating, rise.spread) == pytest.approx(("rise", 15e-12, 10e-12, 5e-12))
    assert (fall.edge, fall.held, fall.floating, fall.spread) == pytest.approx(("fall", 25e-12, 30e-12, -5e-12))
    assert (rise.slew, rise.load) == (1.5e-9, 2e-15)


def test_a_missing_measurement_fails():
    values = {"start_rise_in": 1.0e-9, "start_rise_out": 1.010e-9, "start_fall_in": 2.0e-9}

    with pytest.raises(SimulationError, match="start_fall_out"):
        start_spreads(setup(), values, TABLES, "enable_start.test")


def test_a_table_of_another_shape_fails():
    with pytest.raises(ValueError, match="not a grid over slew and load"):
        start_spreads(setup(), {"start_rise_in": 0, "start_rise_out": 0, "start_fall_in": 0, "start_fall_out": 0}, {"cell_rise": [], "cell_fall": []}, "x")
