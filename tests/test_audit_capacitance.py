import io

import pytest

from unfloat_audit import characterise as characterisation
from unfloat_audit.audit import CapacitanceRow
from unfloat_audit.capacitance import OUTPUT_BOUND, admittance_deck, admittance_result, agreement, capacitance_deck, capacitance_result
from unfloat_audit.kit import load_kit
from unfloat_audit.liberty import discover_corners, find_corner
from unfloat_audit.pool import Pool

# a point away from the typical one, with its own models, supply and temperature
POINT = "ss_n40C_1v28"


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    kit = load_kit("sky130")
    corner = find_corner(discover_corners(kit.liberty_dir, kit.liberty_glob), POINT)
    build = tmp_path_factory.mktemp("audit_capacitance")
    setup = characterisation.prepare(kit, corner, kit.cell("ebufn_1"), "plain", build)[0]
    charge_deck, second_deck = capacitance_deck(setup), admittance_deck(setup)
    charge_values, second_values = Pool(build, jobs=2, progress=io.StringIO()).run([charge_deck, second_deck])
    charge = capacitance_result(setup, charge_values, charge_deck.name)
    second = admittance_result(setup, second_values, second_deck.name)
    return setup, charge, second


def test_the_point_sets_supply_and_temperature(measured):
    setup, _, _ = measured

    assert setup.vdd == pytest.approx(1.28)
    assert setup.header.temperature == pytest.approx(-40)
    assert "ss" in setup.library.split()[-1]


@pytest.mark.parametrize("level", [0, 1])
def test_driver_off_capacitance_meets_its_admittance_at_both_data_levels(measured, level):
    _, charge, second = measured

    row = agreement("ebufn_1", "Z", "three-state output", f"A {level}", charge.output[level], second.output[level])

    assert row.passed, row


@pytest.mark.parametrize("level", [0, 1])
def test_a_doubled_or_halved_value_fails(measured, level):
    _, charge, second = measured

    for factor in (2.0, 0.5):
        row = agreement("ebufn_1", "Z", "three-state output", f"A {level}", charge.output[level] * factor, second.output[level])
        assert not row.passed, row


@pytest.mark.xfail(
    strict=True,
    reason="at ss_n40C_1v28 the two data levels of ebufn_1 lie 0.026 fF apart, under the 0.15 fF bound, so the larger level is not resolved",
)
def test_the_larger_level_is_the_same_by_both_measurements(measured):
    _, charge, second = measured

    by_charge = max(charge.output, key=charge.output.get)
    by_admittance = max(second.output, key=second.output.get)

    assert by_charge == by_admittance
    assert abs(charge.output[0] - charge.output[1]) > 2 * OUTPUT_BOUND


def test_levels_closer_than_the_bound_are_reported_as_either(measured):
    _, charge, _ = measured
    larger = max(charge.output, key=charge.output.get)
    row = CapacitanceRow(POINT + ".lib", 1, POINT, "ebufn_1", 2.166e-15, charge.output[0], charge.output[1], larger, 0.0)

    assert not row.resolved
    assert row.larger_text("A") == "A either, within 0.15 fF"
