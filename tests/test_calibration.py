import io
import math

import pytest

from unfloat_audit.calibration import (
    DELAY,
    Figure,
    calibration_deck,
    calibration_figures,
    calibration_report,
    expected,
)
from unfloat_audit.pool import Pool
from unfloat_audit.results import SimulationError


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    pool = Pool(tmp_path_factory.mktemp("calibration"), jobs=1, progress=io.StringIO())
    [values] = pool.run([calibration_deck()])
    return values


def hand_values(reference=1.005e-9):
    return {
        "input_mid": reference,
        "divider_final": 1.2,
        "rc_final": 1.8,
        "divider_cross_time": reference + 466.667e-12,
        "rc_cross_time": reference + 10e-9,
    }


def test_expected_matches_closed_forms():
    closed = expected()

    parallel = 1e3 * 2e3 / (1e3 + 2e3)
    assert parallel == pytest.approx(666.6667, rel=1e-6)
    assert closed["divider time constant"] == pytest.approx(parallel * 0.7e-12, rel=1e-12)
    assert closed["divider time constant"] == pytest.approx(466.667e-12, rel=1e-6)
    assert closed["divider final level"] == pytest.approx(1.2, rel=1e-12)
    assert closed["RC time constant"] == pytest.approx(10e-9, rel=1e-12)


@pytest.mark.parametrize(
    "measured_value, passed",
    [
        (100.099, True),
        (100.101, False),
        (99.901, True),
        (99.899, False),
    ],
)
def test_figure_bound_is_a_tenth_of_a_percent(measured_value, passed):
    figure = Figure("divider time constant", "ps", 100.0, measured_value)

    assert figure.error == pytest.approx(measured_value / 100.0 - 1, abs=1e-12)
    assert figure.passed is passed


def test_figures_run_from_the_input_midpoint():
    figures = {figure.name: figure for figure in calibration_figures(hand_values())}

    divider = figures["divider time constant"]
    assert divider.unit == "ps"
    assert divider.measured == pytest.approx(466.667, abs=1e-6)
    assert divider.expected == pytest.approx(466.6667, abs=1e-3)
    assert divider.passed

    level = figures["divider final level"]
    assert level.unit == "V"
    assert level.measured == pytest.approx(1.2)

    rc = figures["RC time constant"]
    assert rc.unit == "ns"
    assert rc.measured == pytest.approx(10.0, abs=1e-9)
    assert rc.passed


def test_figures_need_the_input_midpoint():
    values = hand_values()
    del values["input_mid"]

    with pytest.raises(SimulationError, match="input_mid"):
        calibration_figures(values)


def test_garbled_crossing_fails_its_figure():
    values = hand_values()
    values["divider_cross_time"] = math.nan

    figures = {figure.name: figure for figure in calibration_figures(values)}

    assert not figures["divider time constant"].passed
    assert figures["RC time constant"].passed


def test_ngspice_run_passes_every_figure(measured):
    figures = {figure.name: figure for figure in calibration_figures(measured)}

    assert all(figure.passed for figure in figures.values())
    assert figures["divider time constant"].measured == pytest.approx(466.667, rel=1e-3)
    assert figures["divider final level"].measured == pytest.approx(1.2, rel=1e-3)
    assert figures["RC time constant"].measured == pytest.approx(10.0, rel=1e-3)

    assert measured["input_mid"] == pytest.approx(DELAY + 10e-12 / 2, abs=0.1e-12)


def test_timing_from_the_ramp_start_fails(measured):
    closed = expected()

    # timed from the ramp start
    divider = Figure("divider time constant", "ps", closed["divider time constant"] * 1e12, (measured["divider_cross_time"] - DELAY) * 1e12)
    rc = Figure("RC time constant", "ns", closed["RC time constant"] * 1e9, (measured["rc_cross_time"] - DELAY) * 1e9)

    assert 100 * divider.error == pytest.approx(100 * 5 / 466.667, abs=0.01)
    assert 100 * divider.error == pytest.approx(1.07, abs=0.01)
    assert not divider.passed

    # 5 ps on 10 ns is within the bound, so only the divider catches it
    assert 100 * rc.error == pytest.approx(0.05, abs=0.01)
    assert rc.passed


def test_report_names_the_command_and_verdicts():
    figures = calibration_figures(hand_values())
    figures[2] = Figure("RC time constant", "ns", 10.0, 10.02)

    text = calibration_report(figures, "unfloat-audit calibrate")

    assert "`unfloat-audit calibrate`" in text
    lines = text.splitlines()
    divider = next(line for line in lines if line.startswith("divider time constant"))
    rc = next(line for line in lines if line.startswith("RC time constant"))
    assert divider.endswith("pass")
    assert rc.endswith("FAIL")
    assert "+0.200" in rc
