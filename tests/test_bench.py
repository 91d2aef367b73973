import re
from dataclasses import replace

import numpy as np
import pytest

from unfloat_audit import bench
from unfloat_audit.bench import ARCS, TABLES, arc_values, arcs_deck, grid_points
from unfloat_audit.kit import Cell
from unfloat_audit.offgrid import probes
from unfloat_audit.results import SimulationError
from unfloat_audit.synthetic import Driver, synthetic_cell, synthetic_header, synthetic_setup

VDD = 1.8
DRIVER = Driver("instant", 1 / 8.4e3, 2e-15, (30e-12, 45e-12))
SLEWS = (10e-12, 100e-12, 1.5e-9)
LOADS = (2e-15, 20e-15)
EINVP = Cell("sky130_fd_sc_hd__einvp_1", ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"), "A", "TE", "Z", "!A", "!TE")

# every edge on its own threshold, so a swapped edge shows
THRESHOLDS = {
    "input_threshold_pct_rise": 40.0,
    "input_threshold_pct_fall": 60.0,
    "output_threshold_pct_rise": 45.0,
    "output_threshold_pct_fall": 55.0,
    "slew_lower_threshold_pct_rise": 10.0,
    "slew_lower_threshold_pct_fall": 30.0,
    "slew_upper_threshold_pct_rise": 90.0,
    "slew_upper_threshold_pct_fall": 70.0,
}


def setup(cell=None, slews=SLEWS, loads=LOADS, **header):
    made = synthetic_setup(DRIVER, slews, loads)
    return replace(made, cell=cell or synthetic_cell("instant"), header=replace(synthetic_header(VDD), **header))


def deck_for(made, points=None):
    points = points if points is not None else grid_points(made.index_1, made.index_2)
    deck, names = arcs_deck(made, 8.4e3, 1.4e-15, points, "arcs1")
    return deck, names, points


def measurements(text):
    in_force = {}
    found = {}
    for line in text.splitlines():
        if line.startswith("alterparam "):
            key, value = line.removeprefix("alterparam ").split("=")
            in_force[key] = float(value)
        elif line.startswith("alter cload="):
            in_force["cload"] = float(line.removeprefix("alter cload="))
        elif line.startswith("meas tran "):
            name = line.split()[2]
            assert name not in found, name
            found[name] = (line, dict(in_force))
    return found


def count_lines(text, pattern):
    return sum(1 for line in text.splitlines() if re.fullmatch(pattern, line))


# deck layout

def test_deck_opens_with_its_title():
    deck, _, _ = deck_for(setup())

    assert deck.name == "arcs1.instant.synthetic.synthetic"
    assert deck.text.splitlines()[0] == "unfloat-audit unfloat_synthetic_driver delay and slew bench, synthetic, synthetic netlist"
    assert deck.text.rstrip().splitlines()[-1] == ".end"


def test_one_reset_per_slew_arc_and_edge():
    deck, names, points = deck_for(setup())

    assert count_lines(deck.text, "reset") == len(SLEWS) * len(ARCS) * 2
    assert count_lines(deck.text, r"alter cload=\S+") == len(points) * len(ARCS) * 2
    assert count_lines(deck.text, r"tran \S+ \S+ 0 \S+") == len(points) * len(ARCS) * 2
    assert len(names) == len(points) * len(ARCS) * 2


def test_off_grid_points_share_a_reset_per_slew():
    made = setup()
    points = [(probe.slew, probe.load) for probe in probes(made.index_1, made.index_2)]

    deck, names, _ = deck_for(made, points)

    slews = {slew for slew, _ in points}
    assert len(slews) < len(points)
    assert count_lines(deck.text, "reset") == len(slews) * len(ARCS) * 2
    assert count_lines(deck.text, r"alter cload=\S+") == len(points) * len(ARCS) * 2


def test_measurement_names_are_unique():
    deck, names, points = deck_for(setup())

    found = measurements(deck.text)

    assert len(set(names)) == len(names)
    assert set(found) == {f"{name}_{step}" for name in names for step in ("in", "out", "lo", "hi")}


def test_each_point_runs_at_its_own_slew_and_load():
    made = setup()
    points = [(100e-12, 20e-15), (10e-12, 2e-15), (100e-12, 2e-15), (1.5e-9, 20e-15)]

    deck, names, _ = deck_for(made, points)

    for name, (line, in_force) in measurements(deck.text).items():
        slew, load = points[int(name.split("_")[2])]
        assert in_force["cload"] == pytest.approx(load), name

        # straight ramp over 0 to 100 % of 20 to 80 % slew
        assert in_force["w1"] == pytest.approx(slew / 0.6, rel=1e-8), name


# edges

BUFFER_EDGES = [
    # arc, edge, source, input edge, data, enable, output start
    ("com", "rise", "in_data", "rise", (0.0, VDD), (0.0, 0.0), 0.0),
    ("com", "fall", "in_data", "fall", (VDD, 0.0), (0.0, 0.0), VDD),
    ("ena", "rise", "in_enable", "fall", (VDD, VDD), (VDD, 0.0), 0.0),
    ("ena", "fall", "in_enable", "fall", (0.0, 0.0), (VDD, 0.0), VDD),
]

INVERTER_EDGES = [
    ("com", "rise", "in_data", "fall", (VDD, 0.0), (VDD, VDD), 0.0),
    ("com", "fall", "in_data", "rise", (0.0, VDD), (VDD, VDD), VDD),
    ("ena", "rise", "in_enable", "rise", (0.0, 0.0), (0.0, VDD), 0.0),
    ("ena", "fall", "in_enable", "rise", (VDD, VDD), (0.0, VDD), VDD),
]


def check_edge(made, arc, edge, source, input_edge, data, enable, out_start):
    deck, _, points = deck_for(made)
    found = measurements(deck.text)

    for n in range(len(points)):
        line, in_force = found[f"{arc}_{edge}_{n}_in"]
        assert line.startswith(f"meas tran {arc}_{edge}_{n}_in when v({source})=")
        assert line.endswith(f" {input_edge}=1")
        assert (in_force["data_from"], in_force["data_to"]) == data
        assert (in_force["enable_from"], in_force["enable_to"]) == enable
        assert in_force["out_start"] == out_start


@pytest.mark.parametrize("arc, edge, source, input_edge, data, enable, out_start", BUFFER_EDGES)
def test_buffer_with_active_low_enable(arc, edge, source, input_edge, data, enable, out_start):
    check_edge(setup(), arc, edge, source, input_edge, data, enable, out_start)


@pytest.mark.parametrize("arc, edge, source, input_edge, data, enable, out_start", INVERTER_EDGES)
def test_inverter_with_active_high_enable(arc, edge, source, input_edge, data, enable, out_start):
    check_edge(setup(EINVP), arc, edge, source, input_edge, data, enable, out_start)


@pytest.mark.parametrize(
    "name, lines",
    [
        # data falls into a rising output
        (
            "com_rise_1",
            ["v(in_data)=1.08 fall=1", "v(out)=0.81 rise=1", "v(out)=0.18 rise=1", "v(out)=1.62 rise=1"],
        ),
        (
            "com_fall_1",
            ["v(in_data)=0.72 rise=1", "v(out)=0.99 fall=1", "v(out)=0.54 fall=1", "v(out)=1.26 fall=1"],
        ),
        (
            "ena_fall_4",
            ["v(in_enable)=0.72 rise=1", "v(out)=0.99 fall=1", "v(out)=0.54 fall=1", "v(out)=1.26 fall=1"],
        ),
    ],
)
def test_thresholds_follow_each_edge(name, lines):
    deck, _, _ = deck_for(setup(EINVP, thresholds=THRESHOLDS))
    found = measurements(deck.text)

    for step, expected in zip(("in", "out", "lo", "hi"), lines):
        assert found[f"{name}_{step}"][0] == f"meas tran {name}_{step} when {expected}"


# values

def hand_values():
    return {
        "com_rise_0_in": 50e-12, "com_rise_0_out": 80e-12, "com_rise_0_lo": 70e-12, "com_rise_0_hi": 95e-12,
        "com_fall_1_in": 60e-12, "com_fall_1_out": 72e-12, "com_fall_1_hi": 65e-12, "com_fall_1_lo": 85e-12,
        "ena_rise_0_in": 40e-12, "ena_rise_0_out": 100e-12, "ena_rise_0_lo": 90e-12, "ena_rise_0_hi": 120e-12,
        "ena_fall_1_in": 45e-12, "ena_fall_1_out": 44e-12, "ena_fall_1_hi": 30e-12, "ena_fall_1_lo": 58e-12,
    }


NAMES = ["com_rise_0", "com_fall_1", "ena_rise_0", "ena_fall_1"]


def test_delay_is_output_less_input_and_slew_is_derated():
    made = setup(slew_derate=0.5)

    result = arc_values(made, hand_values(), NAMES, 2, "arcs1.instant.synthetic.synthetic")

    assert sorted(result) == sorted((arc, table) for arc in ARCS for table in TABLES)
    assert result[("combinational", "cell_rise")][0] == pytest.approx(30e-12)
    assert result[("combinational", "rise_transition")][0] == pytest.approx(50e-12)
    assert result[("combinational", "cell_fall")][1] == pytest.approx(12e-12)
    assert result[("enable", "cell_rise")][0] == pytest.approx(60e-12)
    assert result[("enable", "rise_transition")][0] == pytest.approx(60e-12)

    # output crosses before the input
    assert result[("enable", "cell_fall")][1] == pytest.approx(-1e-12)

    # upper crossing comes first on a fall
    assert result[("combinational", "fall_transition")][1] == pytest.approx(40e-12)
    assert result[("enable", "fall_transition")][1] == pytest.approx(56e-12)


def test_points_not_measured_stay_empty():
    result = arc_values(setup(), hand_values(), NAMES, 2, "arcs1.instant.synthetic.synthetic")

    assert np.isnan(result[("combinational", "cell_rise")][1])
    assert np.isnan(result[("enable", "fall_transition")][0])
    assert all(values.shape == (2,) for values in result.values())


@pytest.mark.parametrize("missing", ["com_fall_1_lo", "ena_rise_0_in"])
def test_a_missing_measurement_names_the_deck(missing):
    values = hand_values()
    del values[missing]

    with pytest.raises(SimulationError, match=rf"^arcs1\.instant\.synthetic\.synthetic: 1 measurement\(s\) missing .*{missing}"):
        arc_values(setup(), values, NAMES, 2, "arcs1.instant.synthetic.synthetic")


def test_values_read_back_through_the_deck_names():
    made = setup(slew_derate=0.5)
    deck, names, points = deck_for(made)
    values = {}
    for k, name in enumerate(names):
        values |= {f"{name}_in": 1e-12 * k, f"{name}_out": 1e-12 * (3 * k + 7), f"{name}_lo": 0.0, f"{name}_hi": 2e-12 * k}

    result = arc_values(made, values, names, len(points), deck.name)

    for k, name in enumerate(names):
        prefix, edge, n = name.split("_")
        arc = "combinational" if prefix == "com" else "enable"
        assert result[(arc, f"cell_{edge}")][int(n)] == pytest.approx(1e-12 * (2 * k + 7))
        assert result[(arc, f"{edge}_transition")][int(n)] == pytest.approx(4e-12 * k)
    assert not any(np.isnan(values).any() for values in result.values())


# decks of bounded cost

def piece_costs(made, points, r_on=8.4e3, c_out=1.4e-15):
    return [bench.arc_piece_cost(made, slew, load, r_on, c_out, 1) for slew, load in points]


def test_pieces_stay_under_the_bound_and_keep_every_point_once(monkeypatch):
    made = setup()
    points = grid_points(made.index_1, made.index_2) * 3
    costs = piece_costs(made, points)
    monkeypatch.setattr(bench, "PIECE_COST", 2.5 * max(costs))

    pieces = bench.arc_decks(made, 8.4e3, 1.4e-15, points, "arcs1")

    numbers = [int(name.split("_")[-1]) for _, names in pieces for name in names]
    assert sorted(set(numbers)) == list(range(len(points)))
    assert len(pieces) > 1
    assert [deck.name for deck, _ in pieces] == [f"arcs1_{k}.instant.synthetic.synthetic" for k in range(len(pieces))]
    for deck, names in pieces:
        placed = sorted({int(name.split("_")[-1]) for name in names})
        assert sum(costs[n] for n in placed) <= bench.PIECE_COST


def test_a_point_dearer_than_the_bound_runs_alone(monkeypatch):
    made = setup()
    points = [(10e-12, 2e-15), (1.5e-9, 20e-15), (10e-12, 20e-15)]
    costs = piece_costs(made, points)
    monkeypatch.setattr(bench, "PIECE_COST", costs[1] * 0.9)

    pieces = bench.arc_decks(made, 8.4e3, 1.4e-15, points, "arcs1")

    assert [sorted({int(name.split("_")[-1]) for name in names}) for _, names in pieces] == [[0], [1], [2]]


def test_one_piece_keeps_the_name_of_the_whole():
    made = setup()

    [(deck, names)] = bench.arc_decks(made, 8.4e3, 1.4e-15, grid_points(made.index_1, made.index_2), "offgrid2")

    whole, whole_names = arcs_deck(made, 8.4e3, 1.4e-15, grid_points(made.index_1, made.index_2), "offgrid2")
    assert (deck.name, deck.text, names) == (whole.name, whole.text, whole_names)


def test_the_cut_does_not_depend_on_anything_but_the_points():
    made = setup()
    points = grid_points(made.index_1, made.index_2)

    first = [(deck.name, deck.text) for deck, _ in bench.arc_decks(made, 8.4e3, 1.4e-15, points, "arcs1")]
    second = [(deck.name, deck.text) for deck, _ in bench.arc_decks(made, 8.4e3, 1.4e-15, points, "arcs1")]

    assert first == second


def test_the_estimate_counts_four_transients_of_stop_over_step_times_devices():
    made = setup()
    stop = bench.START + made.ramp(1.5e-9) + 8 * 8.4e3 * (20e-15 + 1.4e-15) + 200e-12

    assert bench.arc_piece_cost(made, 1.5e-9, 20e-15, 8.4e3, 1.4e-15, 30) == pytest.approx(4 * stop / 10e-12 * 30)
