import csv
import dataclasses
import io
import math
from pathlib import Path

import numpy as np
import pytest

from unfloat_audit.capacitance import (
    ADMITTANCE_POINTS,
    BOUNDS,
    DATA_INPUT_BOUND,
    ENABLE_INPUT_BOUND,
    INPUT_FREQUENCY,
    OPEN,
    OUTPUT_BOUND,
    OUTPUT_FREQUENCY,
    REPORT_COLUMNS,
    SECTIONS,
    Admittance,
    Capacitance,
    admittance_biases,
    admittance_deck,
    admittance_levels,
    admittance_result,
    agreement,
    agreement_csv,
    agreement_table,
    capacitance_agreement,
    capacitance_deck,
    capacitance_result,
)
from unfloat_audit import characterise as characterisation
from unfloat_audit.kit import load_kit
from unfloat_audit.liberty import discover_corners, find_corner
from unfloat_audit.pool import Pool
from unfloat_audit.results import SimulationError
from unfloat_audit.synthetic import Driver, parameters, synthetic_setup

VDD = 1.8
REPORTS = [Path(__file__).resolve().parents[1] / "reports" / folder / "capacitance_tt_025C_1v80.csv" for folder in ("", "extracted")]
CLASSES = ("data input", "enable input", "three-state output")
DRIVER = Driver("instant", 1 / 8.4e3, 2e-15, (30e-12, 45e-12))
HAND_CAPACITANCE = {"data": 1.1e-15, "enable": 2.2e-15, "output0": 1.3e-15, "output1": 1.6e-15}
HAND_FREQUENCY = {"data": 1e3, "enable": 1e3, "output0": 50e3, "output1": 50e3}

# Capacitances stay in farads, and pytest.approx gets abs=0 on them, since its default absolute tolerance
# of 1e-12 would pass any two femtofarad values.
FF = 1e-15


def setup(three_state="TE_B"):
    made = synthetic_setup(DRIVER, (10e-12, 1.5e-9), (2e-15, 20e-15))
    made.cell = dataclasses.replace(made.cell, three_state=three_state)
    return made


def hand_values(points=8, capacitance=None, frequency=None):
    """What the deck would print for pins of known capacitance, one value or one per bias.

    A source's branch current runs into its + node, so a source that charges the pin carries a negative imaginary current.
    """
    capacitance = {**HAND_CAPACITANCE, **(capacitance or {})}
    frequency = {**HAND_FREQUENCY, **(frequency or {})}
    values = {"admittance_points": points}
    for section in SECTIONS:
        values[f"frequency_{section}"] = frequency[section]
        per_bias = np.broadcast_to(capacitance[section], (points,))
        for k in range(points):
            values[f"branch_{section}_{k}"] = -2 * math.pi * frequency[section] * per_bias[k]
    return values


# result parsing


def test_constant_capacitance_averages_to_itself():
    result = admittance_result(setup(), hand_values(), "admittance.hand")

    assert result.data == pytest.approx(1.1e-15, rel=1e-12, abs=0)
    assert result.enable == pytest.approx(2.2e-15, rel=1e-12, abs=0)
    assert result.output[0] == pytest.approx(1.3e-15, rel=1e-12, abs=0)
    assert result.output[1] == pytest.approx(1.6e-15, rel=1e-12, abs=0)
    assert result.curves["output1"] == pytest.approx(np.full(8, 1.6e-15), rel=1e-12, abs=0)


def test_biases_are_the_bin_centres_of_the_swing():
    assert admittance_biases(VDD, 4) == pytest.approx([0.225, 0.675, 1.125, 1.575], rel=1e-12, abs=0)

    result = admittance_result(setup(), hand_values(points=4), "admittance.hand")
    assert result.biases == pytest.approx([0.225, 0.675, 1.125, 1.575], rel=1e-12, abs=0)


def test_a_straight_curve_averages_to_its_middle():
    # the midpoint rule is exact on a straight line, so the mean is the value at half the swing
    biases = admittance_biases(VDD, 8)
    rising = 1e-15 + 0.5e-15 * biases / VDD
    falling = 3e-15 - 1e-15 * biases / VDD
    capacitance = {"data": rising, "enable": falling, "output0": 2 * rising, "output1": 2 * falling}

    result = admittance_result(setup(), hand_values(capacitance=capacitance), "admittance.hand")

    assert result.data == pytest.approx(1.25e-15, rel=1e-12, abs=0)
    assert result.enable == pytest.approx(2.5e-15, rel=1e-12, abs=0)
    assert result.output[0] == pytest.approx(2.5e-15, rel=1e-12, abs=0)
    assert result.output[1] == pytest.approx(5e-15, rel=1e-12, abs=0)
    assert result.curves["enable"] == pytest.approx(falling, rel=1e-12, abs=0)


def test_each_section_uses_its_own_frequency():
    frequency = {"data": 3e6, "enable": 2e5, "output0": 50.0, "output1": 700.0}

    result = admittance_result(setup(), hand_values(frequency=frequency), "admittance.hand")

    assert result.frequencies == frequency
    assert result.data == pytest.approx(1.1e-15, rel=1e-12, abs=0)
    assert result.enable == pytest.approx(2.2e-15, rel=1e-12, abs=0)
    assert result.output[0] == pytest.approx(1.3e-15, rel=1e-12, abs=0)
    assert result.output[1] == pytest.approx(1.6e-15, rel=1e-12, abs=0)


def test_source_charging_the_pin_counts_positive_and_the_reverse_negative():
    values = hand_values()
    assert values["branch_data_0"] < 0

    for k in range(8):
        values[f"branch_output0_{k}"] = -values[f"branch_output0_{k}"]
    result = admittance_result(setup(), values, "admittance.hand")

    assert result.data > 0
    assert result.output[0] == pytest.approx(-1.3e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("missing", ["admittance_points", "frequency_enable", "frequency_output1", "branch_data_0", "branch_enable_3", "branch_output1_7"])
def test_missing_measurement_fails_naming_the_deck(missing):
    values = hand_values()
    del values[missing]

    with pytest.raises(SimulationError, match=rf"admittance\.hand: measurement {missing} missing"):
        admittance_result(setup(), values, "admittance.hand")


def test_fewer_biases_than_the_count_fail():
    values = hand_values()
    values["admittance_points"] = 9

    with pytest.raises(SimulationError, match="branch_data_8 missing"):
        admittance_result(setup(), values, "admittance.hand")


@pytest.mark.parametrize("name", ["branch_output0_5", "branch_data_0", "frequency_data", "admittance_points"])
@pytest.mark.parametrize("garbled", [math.nan, math.inf, -math.inf])
def test_non_finite_measurement_fails_naming_the_deck(name, garbled):
    values = hand_values()
    values[name] = garbled

    with pytest.raises(SimulationError, match=rf"admittance\.hand: measurement {name} is not a finite number"):
        admittance_result(setup(), values, "admittance.hand")


@pytest.mark.parametrize("points", [0, -8, 7.5])
def test_count_of_biases_must_be_whole_and_positive(points):
    values = hand_values()
    values["admittance_points"] = points

    with pytest.raises(SimulationError, match="not a whole positive count"):
        admittance_result(setup(), values, "admittance.hand")


@pytest.mark.parametrize("frequency", [0.0, -100.0])
def test_frequency_must_be_positive(frequency):
    values = hand_values()
    values["frequency_output0"] = frequency

    with pytest.raises(SimulationError, match="output0 section is not positive"):
        admittance_result(setup(), values, "admittance.hand")


# deck


def test_deck_name_title_and_solver_lines():
    deck = admittance_deck(setup())
    lines = deck.text.splitlines()
    control = lines.index(".control")

    assert deck.name == "admittance.instant.synthetic.synthetic"
    assert lines[0].startswith("unfloat-audit unfloat_synthetic_driver admittance bench")
    assert ".options reltol=0.0001" in lines[:control]
    assert lines[control + 1] == "set num_threads=1"


def test_deck_sweeps_each_section_at_its_frequency():
    deck = admittance_deck(setup(), points=6)
    analyses = [line for line in deck.text.splitlines() if line.startswith("ac ")]

    assert analyses == [f"ac lin 1 {INPUT_FREQUENCY:.9g} {INPUT_FREQUENCY:.9g}"] * 12 + [f"ac lin 1 {OUTPUT_FREQUENCY:.9g} {OUTPUT_FREQUENCY:.9g}"] * 12
    assert deck.text.count("alter vdata dc=") == 6
    assert deck.text.count("alter venable dc=") == 6
    assert deck.text.count("alter vout dc=") == 12
    assert "alter vout dc=1.65\n" in deck.text


@pytest.mark.parametrize("three_state, enabled, disabled", [("TE_B", 0.0, VDD), ("!TE", VDD, 0.0)])
def test_sections_hold_the_states_of_the_charge_bench(three_state, enabled, disabled):
    made = setup(three_state)

    assert admittance_levels(made, "data") == ({"data_level": 0, "enable_level": enabled, "out_level": 0}, OPEN)
    assert admittance_levels(made, "enable") == ({"data_level": 0, "enable_level": 0, "out_level": 0}, OPEN)
    assert admittance_levels(made, "output0") == ({"data_level": 0.0, "enable_level": disabled, "out_level": 0}, 1.0)
    assert admittance_levels(made, "output1") == ({"data_level": VDD, "enable_level": disabled, "out_level": 0}, 1.0)


# the check


@pytest.mark.parametrize("pin_class", CLASSES)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passed", [(0.999, True), (1.001, False)])
def test_bound_just_inside_and_just_past(pin_class, sign, share, passed):
    admittance = 2e-15
    charge = admittance + sign * share * BOUNDS[pin_class]

    row = agreement("cell", "P", pin_class, "rise", charge, admittance)

    assert row.passed is passed
    assert row.error == pytest.approx(sign * share * BOUNDS[pin_class], rel=1e-6, abs=0)
    assert row.bound == BOUNDS[pin_class]


def test_bounds_per_class():
    assert BOUNDS == {"data input": DATA_INPUT_BOUND, "enable input": ENABLE_INPUT_BOUND, "three-state output": OUTPUT_BOUND}
    assert (DATA_INPUT_BOUND, ENABLE_INPUT_BOUND, OUTPUT_BOUND) == pytest.approx((0.05e-15, 0.3e-15, 0.15e-15), rel=1e-12, abs=0)


@pytest.mark.parametrize("charge, admittance", [(math.nan, 2e-15), (2e-15, math.nan), (math.inf, 2e-15), (2e-15, -math.inf)])
def test_non_finite_value_fails_the_check(charge, admittance):
    with pytest.raises(SimulationError, match="not a finite number"):
        agreement("cell", "Z", "three-state output", "A low", charge, admittance)


def test_unknown_class_fails():
    with pytest.raises(ValueError, match="no capacitance bound"):
        agreement("cell", "Z", "output", "A low", 1e-15, 1e-15)


def charge_and_admittance():
    charge = Capacitance(
        data_rise=1.01e-15,
        data_fall=1.06e-15,
        enable_rise=2.03e-15,
        enable_fall=2.04e-15,
        output={0: 3.05e-15, 1: 3.06e-15},
        curve_edges=np.linspace(0, VDD, 37),
        curves={},
        on_resistance={0: 8e3, 1: 9e3},
    )
    admittance = Admittance(data=1.0e-15, enable=2.0e-15, output={0: 3.0e-15, 1: 3.5e-15}, frequencies={}, biases=np.zeros(1), curves={})
    return charge, admittance


def test_every_charge_value_meets_the_admittance_of_its_pin_and_state():
    rows = capacitance_agreement(setup().cell, *charge_and_admittance())

    assert [(r.cell, r.pin, r.pin_class, r.state) for r in rows] == [
        ("unfloat_synthetic_driver", "A", "data input", "rise"),
        ("unfloat_synthetic_driver", "A", "data input", "fall"),
        ("unfloat_synthetic_driver", "TE_B", "enable input", "rise"),
        ("unfloat_synthetic_driver", "TE_B", "enable input", "fall"),
        ("unfloat_synthetic_driver", "Z", "three-state output", "A low"),
        ("unfloat_synthetic_driver", "Z", "three-state output", "A high"),
    ]
    assert [r.charge for r in rows] == [1.01e-15, 1.06e-15, 2.03e-15, 2.04e-15, 3.05e-15, 3.06e-15]
    assert [r.admittance for r in rows] == [1.0e-15, 1.0e-15, 2.0e-15, 2.0e-15, 3.0e-15, 3.5e-15]
    assert [r.passed for r in rows] == [True, False, True, True, True, False]


def test_csv_and_table_give_every_row_in_femtofarads():
    rows = capacitance_agreement(setup().cell, *charge_and_admittance())

    text = agreement_csv(rows)
    parsed = list(csv.DictReader(io.StringIO(text)))
    assert text.splitlines()[0] == ",".join(REPORT_COLUMNS)
    assert len(parsed) == 6
    assert parsed[1] == {
        "cell": "unfloat_synthetic_driver",
        "pin": "A",
        "class": "data input",
        "state": "fall",
        "charge_fF": "1.0600",
        "admittance_fF": "1.0000",
        "error_fF": "+0.0600",
        "bound_fF": "0.0500",
        "passed": "no",
    }
    assert [row["passed"] for row in parsed] == ["yes", "no", "yes", "yes", "yes", "no"]

    table = agreement_table(rows).splitlines()
    assert table[0].startswith("| Cell | Pin | Class | State | Charge (fF) |")
    assert len(table) == 8
    assert table[7] == "| unfloat_synthetic_driver | Z | three-state output | A high | 3.0600 | 3.5000 | -0.4400 | 0.1500 | no |"


# second simulation at one point


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    made = synthetic_setup(DRIVER, (10e-12,), (2e-15,))

    # The point runs at 27 degrees, where ngspice takes the junction's parameters as given. At 25 degrees
    # it shifts them with temperature, and the average moves 0.17 % from the closed form.
    made.header = dataclasses.replace(made.header, temperature=27.0)

    # the driver is held off in every section, so Z carries the junction alone
    made.extra = parameters(DRIVER, "0", "1", "1e-12")
    deck = admittance_deck(made)
    [values] = Pool(tmp_path_factory.mktemp("admittance"), jobs=1, progress=io.StringIO()).run([deck])
    return made, admittance_result(made, values, deck.name)


def test_driver_off_output_is_the_junction_averaged_over_the_swing(synthetic):
    made, result = synthetic

    # cjo / (1 + v / vj)**m averaged over 0 to vdd, with vj = 0.7 V and m = 0.45
    vj, m, vdd = 0.7, 0.45, DRIVER.vdd
    mean = DRIVER.junction_capacitance * vj / ((1 - m) * vdd) * ((1 + vdd / vj) ** (1 - m) - 1)

    assert mean == pytest.approx(1.434e-15, rel=1e-3, abs=0)
    assert result.output[0] == pytest.approx(mean, rel=1e-4, abs=0)
    assert result.output[1] == pytest.approx(mean, rel=1e-4, abs=0)
    assert len(result.biases) == ADMITTANCE_POINTS


def test_driver_off_curve_follows_the_junction_at_each_bias(synthetic):
    made, result = synthetic

    expected = DRIVER.junction(result.biases)
    assert result.curves["output0"] == pytest.approx(expected, rel=1e-4, abs=0)

    # one bias at half the swing is about 4 % under the average
    assert DRIVER.junction(0.9) < 0.97 * result.output[0]


def test_synthetic_inputs_carry_no_capacitance(synthetic):
    made, result = synthetic

    assert result.data == pytest.approx(0, abs=1e-20)
    assert result.enable == pytest.approx(0, abs=1e-20)


# the committed report


def report_rows(report):
    with open(report, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert rows, f"{report} holds no rows"
    assert list(rows[0]) == list(REPORT_COLUMNS)
    return rows


def smallest(rows, pin_class):
    chosen = [row for row in rows if row["class"] == pin_class]
    assert chosen, f"no row of the class {pin_class}"
    return min(chosen, key=lambda row: float(row["charge_fF"]))


@pytest.mark.parametrize("report", REPORTS, ids=["plain", "extracted"])
def test_report_rows_are_judged_as_the_check_judges_them(report):
    rows = report_rows(report)

    assert len(rows) == 36
    for row in rows:
        judged = agreement(row["cell"], row["pin"], row["class"], row["state"], float(row["charge_fF"]) * FF, float(row["admittance_fF"]) * FF)
        assert float(row["bound_fF"]) * FF == pytest.approx(judged.bound, rel=1e-12, abs=0)
        assert float(row["error_fF"]) == pytest.approx(judged.error / FF, abs=2e-4)
        assert row["passed"] == ("yes" if judged.passed else "no")


@pytest.mark.parametrize("report", REPORTS, ids=["plain", "extracted"])
@pytest.mark.parametrize("pin_class", CLASSES)
def test_doubled_smallest_cell_fails_and_its_own_value_passes(pin_class, report):
    row = smallest(report_rows(report), pin_class)
    charge, admittance = float(row["charge_fF"]) * FF, float(row["admittance_fF"]) * FF

    assert BOUNDS[pin_class] < charge
    assert agreement(row["cell"], row["pin"], pin_class, row["state"], charge, admittance).passed
    assert not agreement(row["cell"], row["pin"], pin_class, row["state"], 2 * charge, admittance).passed


def test_smallest_picks_the_least_charge_in_either_order():
    rows = [
        {"class": "data input", "charge_fF": "1.5"},
        {"class": "data input", "charge_fF": "1.2"},
        {"class": "enable input", "charge_fF": "0.5"},
    ]

    assert smallest(rows, "data input")["charge_fF"] == "1.2"
    assert smallest(rows[::-1], "data input")["charge_fF"] == "1.2"


# the inputs' frequency at the coldest, lowest supply

@pytest.fixture(scope="module")
def cold_low_supply(tmp_path_factory):
    kit = load_kit("sky130")
    corner = find_corner(discover_corners(kit.liberty_dir, kit.liberty_glob), "ss_n40C_1v28")
    cell = next(cell for cell in kit.cells if cell.name == "sky130_fd_sc_hd__ebufn_1")
    made = characterisation.prepare(kit, corner, cell, "plain", tmp_path_factory.mktemp("build"))[0]
    fast = admittance_deck(made, input_frequency=1e6)
    decks = [capacitance_deck(made), admittance_deck(made), dataclasses.replace(fast, name=f"{fast.name}.1MHz")]
    outputs = Pool(tmp_path_factory.mktemp("cold"), jobs=1, progress=io.StringIO()).run(decks)
    charge = capacitance_result(made, outputs[0], decks[0].name)
    return charge, admittance_result(made, outputs[1], decks[1].name), admittance_result(made, outputs[2], decks[2].name)


def test_the_data_input_admittance_is_quasi_static_at_the_cold_low_supply_point(cold_low_supply):
    charge, chosen, fast = cold_low_supply

    # 1.102 fF by charge at ss_n40C_1v28; 0.958 fF at 1 MHz, where the first stage's pole cuts the Miller charge
    assert charge.data_rise == pytest.approx(1.102e-15, abs=0.005 * FF)
    assert abs(chosen.data - charge.data_rise) <= DATA_INPUT_BOUND
    assert charge.data_rise - fast.data > 2 * DATA_INPUT_BOUND
