import io
import math

import numpy as np
import pytest

from unfloat_audit.pool import Pool
from unfloat_audit.synthetic import Driver, run_synthetic

DRIVER = Driver(conductance=1 / 8.4e3, junction_capacitance=2e-15, release_delay=30e-12)
SLEWS = (10e-12, 1.5e-9)
LOADS = (2e-15, 20e-15)


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    pool = Pool(tmp_path_factory.mktemp("synthetic"), progress=io.StringIO())
    setup, capacitance, points, tables, converged = run_synthetic(pool, DRIVER, SLEWS, LOADS)
    return {"setup": setup, "capacitance": capacitance, "points": points, "tables": tables, "converged": converged}


def release_by_hand(driver):
    # the conductance steps to zero at the input midpoint plus the release delay, and the crossing is timed from that midpoint
    return driver.release_delay


def junction_mean(driver):
    # cjo / (1 + v / vj)^m averaged over 0 to VDD, with vj = 0.7 V and m = 0.45 from the driver's diode model
    vj, m = 0.7, 0.45
    return driver.junction_capacitance * vj / ((1 - m) * driver.vdd) * ((1 + driver.vdd / vj) ** (1 - m) - 1)


def test_every_point_returns_the_release_delay(synthetic):
    points = synthetic["points"]

    assert len(points) == 2 * len(SLEWS) * len(LOADS)
    for key, point in points.items():
        assert point.constant == pytest.approx(release_by_hand(DRIVER), abs=1e-12), key
        assert point.converged, (key, point.reasons)


def test_tables_hold_the_release_delay_and_converge(synthetic):
    tables = synthetic["tables"]

    assert synthetic["converged"] == {"cell_rise": True, "cell_fall": True}
    for name in ("cell_rise", "cell_fall"):
        assert tables[name].shape == (2, 2)
        assert np.all(np.abs(tables[name] - 30e-12) < 1e-12)


def test_on_resistance_is_the_driver_conductance(synthetic):
    on_resistance = synthetic["capacitance"].on_resistance

    assert on_resistance[0] == pytest.approx(8.4e3, rel=1e-3)
    assert on_resistance[1] == pytest.approx(8.4e3, rel=1e-3)


def test_output_capacitance_is_the_junction(synthetic):
    capacitance = synthetic["capacitance"]

    assert junction_mean(DRIVER) == pytest.approx(1.434e-15, rel=1e-3)
    assert capacitance.output[0] == pytest.approx(junction_mean(DRIVER), rel=0.01)
    assert capacitance.output[1] == pytest.approx(junction_mean(DRIVER), rel=0.01)

    assert capacitance.curves[0][0] > capacitance.curves[0][-1]
    assert capacitance.curves[0][0] == pytest.approx(2e-15 / (1 + 0.025 / 0.7) ** 0.45, rel=0.01)


def test_pull_resistances_and_driven_levels(synthetic):
    points = synthetic["points"]

    # fast slew
    fast = points[("fall", 0, 0)]
    assert fast.resistances == pytest.approx([840e3, 1680e3, 3360e3])
    assert fast.v0 == pytest.approx(1.8 * fast.resistances / (fast.resistances + 8.4e3), rel=1e-4)

    rise = points[("rise", 0, 0)]
    assert rise.v0 == pytest.approx(1.8 * 8.4e3 / (rise.resistances + 8.4e3), rel=1e-3)

    # slow slew, small load
    slow = points[("fall", 1, 0)]
    ramp_rule = 4 * (1.5e-9 / 0.6) / (2e-15 + synthetic["capacitance"].output_written)
    assert float(f"{ramp_rule:.3g}") == 2.91e6
    assert slow.resistances == pytest.approx([2.91e6, 5.82e6, 11.64e6])


def test_slope_is_the_load(synthetic):
    for (edge, i, j), point in synthetic["points"].items():
        assert abs(point.extra_capacitance) < 0.05 * LOADS[j], (edge, i, j)
        assert math.isfinite(point.raw_intercept)
