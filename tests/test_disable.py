import math

import numpy as np
import pytest
from scipy.integrate import quad

from unfloat_audit.capacitance import Capacitance, curve_edges
from unfloat_audit.disable import (
    Point,
    compare_probes,
    disable_points,
    disable_tables,
    fit_point,
    pair_constant,
    probe_setups,
    resistances,
    tail_time,
)
from unfloat_audit.results import SimulationError
from unfloat_audit.synthetic import Driver, synthetic_setup

VDD = 1.8
RESISTANCES = np.array([1e6, 2e6, 4e6])

# orthogonal to (1, 1, 1) and (1, 2, 4): it leaves the fitted line alone and spreads the pair constants by 14 units
SPREAD_SHAPE = np.array([2.0, -3.0, 1.0])


def setup(slews=(60e-12, 1.5e-9), loads=(2e-15, 20e-15)):
    return synthetic_setup(Driver(conductance=1 / 8.4e3, junction_capacitance=2e-15, release_delay=30e-12), slews, loads)


def rail(edge):
    return VDD if edge == "fall" else 0.0


def point(edge, crossing, v0=None, tail=None, load=5e-15):
    if v0 is None:
        v0 = np.full(3, rail(edge))
    if tail is None:
        tail = np.zeros(3)
    return Point(edge, 100e-12, load, RESISTANCES.copy(), np.asarray(v0, dtype=float), np.asarray(crossing, dtype=float), np.asarray(tail, dtype=float))


def spread_crossings(constant, spread, slope=5e-15):
    return constant + slope * RESISTANCES + spread / 14 * SPREAD_SHAPE


# tail time

@pytest.mark.parametrize("edge, v0, final", [("fall", 1.79, 0.0), ("rise", 0.01, VDD)])
def test_tail_of_a_constant_capacitance_is_r_times_c(edge, v0, final):
    edges = curve_edges(VDD)
    curve = np.full(len(edges) - 1, 2e-15)

    tail = tail_time(edges, curve, v0, final, 1e6)

    # ln(1 / (1 - 0.632120)) is 1 within 1.5e-6
    assert tail == pytest.approx(1e6 * 2e-15, rel=1e-5)


def test_tail_of_a_two_bin_curve():
    edges = np.array([0.0, 0.9, 1.8])
    curve = np.array([3e-15, 1e-15])

    # 1 to Z, toward 0 V
    threshold = 1.75 * (1 - 0.632120)
    fall = 3e-15 * math.log(0.9 / threshold) + 1e-15 * math.log(1.75 / 0.9)
    assert tail_time(edges, curve, 1.75, 0.0, 2e6) == pytest.approx(2e6 * fall, rel=1e-9)

    # 0 to Z, toward VDD
    threshold = 0.05 + 0.632120 * 1.75
    rise = 3e-15 * math.log(1.75 / 0.9) + 1e-15 * math.log(0.9 / (VDD - threshold))
    assert tail_time(edges, curve, 0.05, VDD, 2e6) == pytest.approx(2e6 * rise, rel=1e-9)

    assert abs(fall - rise) > 0.1 * fall


@pytest.mark.parametrize(
    "v0, final, inside",
    [
        (1.8, 0.0, True),
        (1.8001, 0.0, False),
        (0.0, VDD, True),
        (-0.0001, VDD, False),
    ],
)
def test_tail_must_stay_on_the_curve(v0, final, inside):
    edges = curve_edges(VDD)
    curve = np.full(len(edges) - 1, 1e-15)

    if inside:
        assert tail_time(edges, curve, v0, final, 1e6) > 0
    else:
        with pytest.raises(SimulationError, match="leaves the measured curve"):
            tail_time(edges, curve, v0, final, 1e6)


def test_tail_of_a_garbled_v0_fails():
    edges = curve_edges(VDD)
    curve = np.full(len(edges) - 1, 1e-15)

    with pytest.raises(SimulationError):
        tail_time(edges, curve, math.nan, 0.0, 1e6)


# pair constant

def test_pair_constant_by_hand():
    line = 30e-12 + np.array([1e6, 2e6]) * 1e-15
    assert pair_constant(1e6, line[0], 2e6, line[1]) == pytest.approx(30e-12, rel=1e-9)

    assert (5 * 3 - 11 * 1) / (3 - 1) == 2
    assert pair_constant(1, 5, 3, 11) == pytest.approx(2)
    assert pair_constant(3, 11, 1, 5) == pytest.approx(2)


# convergence rules

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize(
    "constant, spread, converged",
    [
        (10e-12, 0.99e-12, True),
        (10e-12, 1.01e-12, False),
        (200e-12, 3.96e-12, True),
        (200e-12, 4.04e-12, False),
    ],
)
def test_pair_constants_must_agree(edge, sign, constant, spread, converged):
    fitted = fit_point(point(edge, spread_crossings(constant, sign * spread)), VDD)

    assert fitted.constant == pytest.approx(constant, abs=1e-18)
    assert fitted.slope == pytest.approx(5e-15, rel=1e-9)
    assert fitted.spread == pytest.approx(spread, rel=1e-6)
    assert fitted.converged is converged
    if converged:
        assert fitted.reasons == []
    else:
        assert len(fitted.reasons) == 1
        assert "pair constants spread" in fitted.reasons[0]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("position", [0, 2])
@pytest.mark.parametrize("deficit, converged", [(0.0199, True), (0.0201, False)])
def test_v0_must_lie_near_the_driven_rail(edge, position, deficit, converged):
    v0 = np.full(3, rail(edge))
    v0[position] += deficit * VDD * (-1 if edge == "fall" else 1)

    fitted = fit_point(point(edge, spread_crossings(30e-12, 0.0), v0=v0), VDD)

    assert fitted.converged is converged
    if converged:
        assert fitted.reasons == []
    else:
        assert fitted.reasons == [f"V0 {100 * deficit:.2f} % from the rail"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_v0_at_the_other_rail_fails(edge):
    v0 = np.full(3, VDD - rail(edge))

    fitted = fit_point(point(edge, spread_crossings(30e-12, 0.0), v0=v0), VDD)

    assert not fitted.converged
    assert fitted.reasons == ["V0 100.00 % from the rail"]


def test_both_reasons_are_given():
    v0 = np.full(3, 0.03 * VDD)

    fitted = fit_point(point("rise", spread_crossings(10e-12, 2e-12), v0=v0), VDD)

    assert not fitted.converged
    assert len(fitted.reasons) == 2
    assert fitted.reasons[0].startswith("V0 3.00 %")
    assert fitted.reasons[1].startswith("pair constants spread 2.00 ps over 1.00 ps")


@pytest.mark.parametrize("garbled", ["crossing", "v0"])
def test_garbled_point_does_not_converge(garbled):
    crossing = spread_crossings(30e-12, 0.0)
    v0 = np.full(3, VDD)
    if garbled == "crossing":
        crossing[1] = math.nan
    else:
        v0[1] = math.nan

    fitted = fit_point(point("fall", crossing, v0=v0), VDD)

    assert not fitted.converged


# bias of a moving V0

def two_level(volts):
    return 3e-15 if volts < 0.9 else 1e-15


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_tail_subtraction_removes_the_v0_bias(edge):
    on_resistance, release, load = 8.4e3, 30e-12, 5e-15
    edges = curve_edges(VDD)
    middles = (edges[:-1] + edges[1:]) / 2
    curve = np.array([two_level(middle) for middle in middles])
    final = VDD - rail(edge)

    # V0 from the divider
    if edge == "fall":
        v0 = VDD * RESISTANCES / (RESISTANCES + on_resistance)
    else:
        v0 = VDD * on_resistance / (RESISTANCES + on_resistance)
    threshold = v0 + 0.632120 * (final - v0)

    # exact released crossing
    crossing = []
    for resistance, start, stop in zip(RESISTANCES, v0, threshold):
        low, high = sorted((start, stop))
        integral, _ = quad(lambda volts: two_level(volts) / abs(volts - final), low, high, points=[0.9], epsabs=0, epsrel=1e-12)
        crossing.append(release + resistance * load * math.log(abs(start - final) / abs(stop - final)) + resistance * integral)
    tail = [tail_time(edges, curve, start, final, resistance) for start, resistance in zip(v0, RESISTANCES)]

    fitted = fit_point(point(edge, crossing, v0=v0, tail=tail, load=load), VDD)

    assert fitted.constant == pytest.approx(release, abs=0.1e-12)
    assert fitted.extra_capacitance == pytest.approx(0.0, abs=0.01e-15)
    assert fitted.converged

    # to first order the raw line is off by R_on (C at the threshold - C at V0), 16.8 ps here
    bias = on_resistance * (two_level(threshold[0]) - two_level(v0[0]))
    assert abs(fitted.raw_intercept - release) > 5e-12
    assert fitted.raw_intercept - release == pytest.approx(bias, abs=0.5e-12)


# pull resistances

@pytest.mark.parametrize(
    "on_resistance, load, c_out, base",
    [
        pytest.param(8.4e3, 0.6e-15, 0.4e-15, 100 * 8.4e3, id="on resistance rule"),
        pytest.param(2e3, 0.6e-15, 0.4e-15, 4 * 100e-12 / 1e-15, id="ramp rule"),
        pytest.param(2e3, 0.3e-15, 0.4e-15, 571e3, id="three figures"),
    ],
)
def test_pull_resistance_is_the_larger_rule(on_resistance, load, c_out, base):
    # a 60 ps 20-80 % slew is a 100 ps full ramp
    chosen = resistances(setup(), 60e-12, load, on_resistance, c_out)

    assert chosen == pytest.approx([base, 2 * base, 4 * base], rel=1e-12)


# tables

def made_point(edge, i, j, converged):
    made = point(edge, np.zeros(3))
    made.constant = (100 if edge == "rise" else 200) * 1e-12 + i * 10e-12 + j * 1e-12
    made.converged = converged
    return made


@pytest.mark.parametrize("failing", [("rise", 0, 0), ("rise", 1, 2), ("fall", 0, 0), ("fall", 1, 2)])
def test_tables_converge_only_when_every_point_does(failing):
    bench = setup(loads=(2e-15, 10e-15, 20e-15))
    points = {
        (edge, i, j): made_point(edge, i, j, (edge, i, j) != failing)
        for edge in ("rise", "fall")
        for i in range(2)
        for j in range(3)
    }

    tables, converged = disable_tables(bench, points)

    assert converged == {"cell_rise": failing[0] != "rise", "cell_fall": failing[0] != "fall"}
    assert tables["cell_rise"].shape == (2, 3)
    assert tables["cell_rise"][1, 2] == pytest.approx(112e-12)
    assert tables["cell_fall"][0, 1] == pytest.approx(201e-12)


def test_tables_converge_when_all_points_do():
    bench = setup()
    points = {(edge, i, j): made_point(edge, i, j, True) for edge in ("rise", "fall") for i in range(2) for j in range(2)}

    _, converged = disable_tables(bench, points)

    assert converged == {"cell_rise": True, "cell_fall": True}


# points from measured values

def hand_capacitance():
    edges = curve_edges(VDD)
    bins = len(edges) - 1
    return Capacitance(
        data_rise=1e-15,
        data_fall=1e-15,
        enable_rise=1e-15,
        enable_fall=1e-15,
        output={0: 3e-15, 1: 1e-15},
        curve_edges=edges,
        curves={0: np.full(bins, 3e-15), 1: np.full(bins, 1e-15)},
        on_resistance={0: 8.4e3, 1: 8.4e3},
    )


def hand_measurements(mid=1.05e-9):
    values = {}
    for k, resistance in enumerate(RESISTANCES):
        name = f"dis_fall_0_0_{k}"
        values[f"{name}_v0"] = 1.79
        values[f"{name}_mid"] = mid
        values[f"{name}_cross"] = mid + 30e-12 + resistance * (2e-15 + 1e-15)
    return values


def test_points_from_measured_values():
    bench = setup()
    plan = {("fall", 0, 0): list(RESISTANCES)}

    points = disable_points(bench, hand_measurements(), plan, hand_capacitance(), "disable.hand")

    found = points[("fall", 0, 0)]
    assert found.crossing == pytest.approx(30e-12 + RESISTANCES * 3e-15, rel=1e-9)

    # 1 to Z on a buffer holds data high, so the data-high curve of 1 fF sets the tail
    assert found.tail == pytest.approx(RESISTANCES * 1e-15, rel=1e-5)
    assert found.constant == pytest.approx(30e-12, abs=0.01e-12)
    assert found.extra_capacitance == pytest.approx(0.0, abs=0.01e-15)
    assert found.converged


@pytest.mark.parametrize("missing", ["dis_fall_0_0_0_v0", "dis_fall_0_0_1_mid", "dis_fall_0_0_2_cross"])
def test_points_need_every_measurement(missing):
    values = hand_measurements()
    del values[missing]

    with pytest.raises(SimulationError, match=missing):
        disable_points(setup(), values, {("fall", 0, 0): list(RESISTANCES)}, hand_capacitance(), "disable.hand")


# off-grid probes of the disable tables

def fitted_probe(edge, constant, converged=True):
    made = point(edge, [constant + 1e-9, constant + 2e-9, constant + 4e-9])
    made.constant = constant
    made.converged = converged
    return made


def probe_tables():
    # corners all differ: 10, 14, 30 and 46 ps
    return {
        "cell_rise": np.array([[10e-12, 14e-12], [30e-12, 46e-12]]),
        "cell_fall": np.array([[20e-12, 24e-12], [40e-12, 56e-12]]),
    }


def test_probe_setups_sit_between_the_index_points():
    bench = setup(slews=(10e-12, 30e-12, 70e-12), loads=(1e-15, 5e-15))
    probes = probe_setups(bench)

    np.testing.assert_allclose(probes["slew"].index_1, [20e-12, 50e-12])
    np.testing.assert_allclose(probes["slew"].index_2, [1e-15, 5e-15])
    np.testing.assert_allclose(probes["load"].index_1, [10e-12, 30e-12, 70e-12])
    np.testing.assert_allclose(probes["load"].index_2, [3e-15])
    np.testing.assert_allclose(probes["centre"].index_1, [20e-12, 50e-12])
    np.testing.assert_allclose(probes["centre"].index_2, [3e-15])


def test_probe_compares_with_the_bilinear_table():
    bench = setup(slews=(10e-12, 30e-12), loads=(2e-15, 6e-15))
    centre = setup(slews=(20e-12,), loads=(4e-15,))

    # at the centre: (10 + 14 + 30 + 46) / 4 = 25 ps
    [comparison] = compare_probes(bench, probe_tables(), {"centre": (centre, {("rise", 0, 0): fitted_probe("rise", 26e-12)})})

    assert comparison.table_value == pytest.approx(25e-12)
    assert comparison.error == pytest.approx(-1e-12)
    assert comparison.share == pytest.approx(0.5)


@pytest.mark.parametrize("direct, passed", [(25e-12 + 1.99e-12, True), (25e-12 + 2.01e-12, False)])
def test_probe_just_inside_and_past_the_bound(direct, passed):
    bench = setup(slews=(10e-12, 30e-12), loads=(2e-15, 6e-15))
    centre = setup(slews=(20e-12,), loads=(4e-15,))

    [comparison] = compare_probes(bench, probe_tables(), {"centre": (centre, {("rise", 0, 0): fitted_probe("rise", direct)})})

    assert (comparison.share <= 1.0) == passed


def test_probe_that_does_not_converge_misses():
    bench = setup(slews=(10e-12, 30e-12), loads=(2e-15, 6e-15))
    centre = setup(slews=(20e-12,), loads=(4e-15,))

    [comparison] = compare_probes(bench, probe_tables(), {"centre": (centre, {("fall", 0, 0): fitted_probe("fall", 35e-12, converged=False)})})

    assert comparison.table == "cell_fall"
    assert comparison.share == math.inf
