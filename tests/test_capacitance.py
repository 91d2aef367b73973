import math

import numpy as np
import pytest

from unfloat_audit.capacitance import CURVE_BINS, DRIVE_PULL, OUTPUT_OVERSHOOT, OUTPUT_RAMP, capacitance_result, curve_edges
from unfloat_audit.results import SimulationError
from unfloat_audit.synthetic import Driver, synthetic_setup

VDD = 1.8
ON_LOW, ON_HIGH = 8.4e3, 12e3


def setup():
    return synthetic_setup(Driver("instant", 1 / 8.4e3, 2e-15, (30e-12, 45e-12)), (10e-12, 1.5e-9), (2e-15, 20e-15))


def divider(driven, pull, on_resistance):
    return driven + (pull - driven) * on_resistance / (on_resistance + DRIVE_PULL)


def hand_values(curve_low=1.5e-15, curve_high=2.5e-15, leakage=10e-9):
    """Charges a bench would measure on a pin of constant capacitance that also draws a steady current.

    A source's branch current runs into its + node, so it is negative while the source charges the pin.
    """
    edges = curve_edges(VDD)
    step = edges[1] - edges[0]

    # seconds per voltage bin
    seconds_per_bin = step / ((1 + 2 * OUTPUT_OVERSHOOT) * VDD) * OUTPUT_RAMP
    values = {}
    for data_logic, capacitance in ((0, curve_low), (1, curve_high)):
        for k in range(CURVE_BINS):
            values[f"zq_{data_logic}_up_{k}"] = -(capacitance * step + leakage * seconds_per_bin)
            values[f"zq_{data_logic}_down_{k}"] = capacitance * step - leakage * seconds_per_bin

    # input pins
    values["dataq_rise"] = -1.1e-15 * VDD
    values["dataq_fall"] = 1.2e-15 * VDD
    values["enableq_rise"] = -2.2e-15 * VDD
    values["enableq_fall"] = 2.0e-15 * VDD

    values["drive_0"] = divider(0.0, VDD, ON_LOW)
    values["drive_1"] = divider(VDD, 0.0, ON_HIGH)
    return values


def test_bins_cancel_the_steady_current():
    values = hand_values()

    # the steady current carries more charge per bin than the capacitance does
    assert 10e-9 * 0.05 / 1.98 * 10e-6 > 10 * 2.5e-15 * 0.05

    result = capacitance_result(setup(), values, "capacitance.hand")

    assert result.curve_edges == pytest.approx(np.linspace(0, 1.8, 37))
    assert result.curves[0] == pytest.approx(np.full(36, 1.5e-15), rel=1e-9)
    assert result.curves[1] == pytest.approx(np.full(36, 2.5e-15), rel=1e-9)
    assert result.output[0] == pytest.approx(1.5e-15, rel=1e-9)
    assert result.output[1] == pytest.approx(2.5e-15, rel=1e-9)
    assert result.output_written == pytest.approx(2.5e-15, rel=1e-9)


def test_output_written_is_the_larger_level_in_either_order():
    high_first = capacitance_result(setup(), hand_values(curve_low=2.5e-15, curve_high=1.5e-15), "capacitance.hand")
    low_first = capacitance_result(setup(), hand_values(curve_low=1.5e-15, curve_high=2.5e-15), "capacitance.hand")

    assert high_first.output_written == pytest.approx(2.5e-15, rel=1e-9)
    assert low_first.output_written == pytest.approx(2.5e-15, rel=1e-9)


def test_curve_follows_the_voltage_bins():
    values = hand_values(leakage=0.0)
    edges = curve_edges(VDD)
    step = edges[1] - edges[0]

    # two levels on data low
    for k in range(CURVE_BINS):
        capacitance = 1e-15 if k < CURVE_BINS // 2 else 3e-15
        values[f"zq_0_up_{k}"] = -capacitance * step
        values[f"zq_0_down_{k}"] = capacitance * step

    result = capacitance_result(setup(), values, "capacitance.hand")

    assert result.curves[0][:18] == pytest.approx(np.full(18, 1e-15), rel=1e-9)
    assert result.curves[0][18:] == pytest.approx(np.full(18, 3e-15), rel=1e-9)
    assert result.output[0] == pytest.approx(2e-15, rel=1e-9)


def test_source_charging_the_pin_counts_positive():
    values = hand_values()

    result = capacitance_result(setup(), values, "capacitance.hand")

    assert result.data_rise == pytest.approx(1.1e-15, rel=1e-9)
    assert result.data_fall == pytest.approx(1.2e-15, rel=1e-9)
    assert result.enable_rise == pytest.approx(2.2e-15, rel=1e-9)
    assert result.enable_fall == pytest.approx(2.0e-15, rel=1e-9)
    assert result.curves[0][0] > 0


def test_on_resistance_from_the_drive_points():
    values = hand_values()

    assert values["drive_0"] == pytest.approx(1.8 * 8.4 / (8.4 + 100), rel=1e-9)
    assert values["drive_1"] == pytest.approx(1.8 * 100 / (12 + 100), rel=1e-9)

    result = capacitance_result(setup(), values, "capacitance.hand")

    low_by_hand = 100e3 * (0.0 - values["drive_0"]) / (values["drive_0"] - 1.8)
    high_by_hand = 100e3 * (1.8 - values["drive_1"]) / (values["drive_1"] - 0.0)
    assert low_by_hand == pytest.approx(8.4e3, rel=1e-9)
    assert result.on_resistance[0] == pytest.approx(8.4e3, rel=1e-9)
    assert result.on_resistance[1] == pytest.approx(12e3, rel=1e-9)
    assert high_by_hand == pytest.approx(12e3, rel=1e-9)


@pytest.mark.parametrize(
    "name, level, inside",
    [
        ("drive_1", 1.8 - 1e-6, True),
        ("drive_1", 1.8 + 1e-6, False),
        ("drive_1", 1e-6, True),
        ("drive_1", -1e-6, False),
        ("drive_0", 1e-6, True),
        ("drive_0", -1e-6, False),
        ("drive_0", 1.8 - 1e-6, True),
        ("drive_0", 1.8 + 1e-6, False),
        ("drive_0", math.nan, False),
    ],
)
def test_driven_level_must_lie_between_the_rails(name, level, inside):
    values = hand_values()
    values[name] = level

    if inside:
        assert capacitance_result(setup(), values, "capacitance.hand").on_resistance[int(name[-1])] > 0
    else:
        with pytest.raises(SimulationError, match="outside its rails|not a finite number"):
            capacitance_result(setup(), values, "capacitance.hand")


@pytest.mark.parametrize("missing", ["zq_1_down_35", "zq_0_up_0", "drive_1", "dataq_fall", "enableq_rise"])
def test_missing_measurement_fails(missing):
    values = hand_values()
    del values[missing]

    with pytest.raises(SimulationError, match=missing):
        capacitance_result(setup(), values, "capacitance.hand")


def test_garbled_charge_fails():
    values = hand_values()
    values["zq_1_up_7"] = math.nan

    with pytest.raises(SimulationError):
        capacitance_result(setup(), values, "capacitance.hand")
