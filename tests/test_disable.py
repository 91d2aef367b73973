import math
import re

import numpy as np
import pytest

from unfloat_audit.bench import START
from unfloat_audit.capacitance import Capacitance, curve_edges
from unfloat_audit.disable import (
    FULL_MODEL, Held, Point, Reference, Run, Solver, assess, build_points, check_ladders, check_solvers, compare_probes, curvature_shares,
    disable_deck, disable_tables, fit_residue, item_names, ladder, ladder_base, located, pair_constant, plan_items, point_ladders,
    probe_points, read_items, solver_move, straight_line,
)
from unfloat_audit.offgrid import Probe
from unfloat_audit.results import SimulationError
from unfloat_audit.synthetic import Driver, synthetic_setup

VDD = 1.8
ROOT2 = 2**0.5
DECK = "disable_hand.instant.synthetic.synthetic"

# base times load reaches 4 ramps of a 60 ps slew (100 ps ramp) at the first rung
LADDER = np.array(ladder(5e5, 100e-12, 1e-15))


def setup(slews=(60e-12, 1.5e-9), loads=(2e-15, 20e-15)):
    # straight ramp of slew / 0.6 on a 1.8 V header
    return synthetic_setup(Driver("instant", 1 / 8.4e3, 2e-15, (30e-12, 45e-12)), slews, loads)


def hand_capacitance():
    # written output 3 fF; 10 kOhm driving 0 and 20 kOhm driving 1
    edges = curve_edges(VDD)
    curves = {0: np.full(len(edges) - 1, 3e-15), 1: np.full(len(edges) - 1, 1e-15)}
    return Capacitance(1e-15, 1e-15, 1e-15, 1e-15, {0: 3e-15, 1: 1e-15}, edges, curves, {0: 1e4, 1: 2e4})


def rail(edge):
    return 0.0 if edge == "rise" else VDD


def smooth(resistances):
    # slope, R ln R and 1/R parts of a residue, in seconds
    return 1e-17 * resistances + 1e-19 * resistances * np.log(resistances) + 1e-6 / resistances


def make_point(edge, residue, v0=None):
    reference = LADDER * 4e-15
    v0 = np.full(len(LADDER), rail(edge)) if v0 is None else np.asarray(v0, dtype=float)
    return Point(edge, 60e-12, 1e-15, LADDER.copy(), v0, reference + residue, reference)


def shaped_residue(constant, move, end):
    """Residue whose full fit gives the constant and whose worse leave-out moves it by move, from one outlier."""
    outlier = np.zeros(len(LADDER))
    outlier[0 if end == "low" else -1] = 1.0
    # the fits are linear in the residue, and the smooth part leaves every constant at zero
    full, low, high = (fit_residue(LADDER[part], outlier[part], FULL_MODEL).constant for part in (slice(None), slice(1, None), slice(None, -1)))
    residue = smooth(LADDER) + outlier * move / max(abs(full - low), abs(full - high))
    return residue + constant - fit_residue(LADDER, residue, FULL_MODEL).constant


# ladders

@pytest.mark.parametrize("on_resistance, base", [(8.4e3, 504e3), (8.4567e3, 507e3), (1234.5, 74.1e3)])
def test_ladder_base_is_sixty_on_resistances_to_three_figures(on_resistance, base):
    assert ladder_base(on_resistance) == base


@pytest.mark.parametrize("stretch, first", [(1.0, 3), (1 + 1e-9, 4), (0.1, 0)])
def test_ladder_starts_at_the_first_rung_reaching_four_ramps(stretch, first):
    base, c = 6e5, 4e-15
    # at stretch 1 rung 3 is exactly 4 ramps; a hair more ramp and it falls just short
    ramp = base * ROOT2**3 * c / 4 * stretch

    chosen = ladder(base, ramp, c)

    assert len(chosen) == 11
    assert chosen[0] == pytest.approx(base * ROOT2**first, rel=1e-12)
    assert chosen[-1] / chosen[0] == pytest.approx(32, rel=1e-12)
    np.testing.assert_allclose(np.diff(np.log(chosen)), math.log(ROOT2), rtol=1e-9)
    assert chosen[0] * c >= 4 * ramp
    if first:
        assert chosen[0] / ROOT2 * c < 4 * ramp


@pytest.mark.parametrize(
    "slews, references",
    [
        # 100 and 500 ps ramps: every ladder starts at its base
        pytest.param((60e-12, 300e-12), 44, id="shared"),
        # a 1 ns ramp moves the rise ladder at 1 fF up two rungs: 13 resistances there, 11 elsewhere
        pytest.param((60e-12, 600e-12), 46, id="differ"),
    ],
)
def test_references_are_shared_across_slews(slews, references):
    bench, capacitance = setup(slews=slews, loads=(1e-15, 5e-15)), hand_capacitance()

    ladders = point_ladders(bench, capacitance, slews, (1e-15, 5e-15))
    runs, found = plan_items(ladders)

    # rise drives 0 with the 10 kOhm driver, fall drives 1 with 20 kOhm; C is the load plus the 3 fF written output
    for slew in slews:
        assert ladders[("rise", slew, 1e-15)] == ladder(6e5, slew / 0.6, 4e-15)
        assert ladders[("fall", slew, 5e-15)] == ladder(1.2e6, slew / 0.6, 8e-15)
    assert len(runs) == 2 * 2 * 2 * 11
    assert len(found) == references
    assert set(found) == {Reference(run.edge, run.load, run.resistance) for run in runs}
    assert found == sorted(found, key=lambda item: (item.edge, item.load, item.resistance))


# residue fit

@pytest.mark.parametrize("model", [FULL_MODEL, ("R", "1/R"), ("R",)])
def test_fit_recovers_a_residue_built_from_its_terms(model):
    c, parts = 30e-12, {"R": 1e-17 * LADDER, "R ln R": 1e-19 * LADDER * np.log(LADDER), "1/R": 1e-6 / LADDER}
    residue = c + sum(parts[term] for term in model)

    fit = fit_residue(LADDER, residue, model)

    assert fit.model == model
    assert fit.constant == pytest.approx(c, abs=1e-18)
    assert len(fit.coefficients) == len(model)
    assert fit.residual < 1e-18


@pytest.mark.parametrize("model, fewest", [(FULL_MODEL, 5), (("R",), 3)])
def test_fit_needs_more_points_than_terms(model, fewest):
    r = LADDER[:fewest]
    fit_residue(r, 30e-12 + 1e-17 * r, model)

    with pytest.raises(ValueError, match="cannot fit"):
        fit_residue(r[:-1], 30e-12 + 1e-17 * r[:-1], model)


# convergence rules

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize(
    "constant, move, converged",
    [(10e-12, 0.99e-12, True), (10e-12, 1.01e-12, False), (200e-12, 3.96e-12, True), (200e-12, 4.04e-12, False)],
)
def test_leave_out_constants_must_agree(edge, end, constant, move, converged):
    point = assess(make_point(edge, shaped_residue(constant, move, end)), VDD)

    assert point.constant == pytest.approx(constant, abs=1e-18)
    assert max(point.moves) == pytest.approx(move, rel=1e-6)
    assert point.allowed == pytest.approx(max(1e-12, 0.02 * constant))
    assert point.converged is converged
    if converged:
        assert point.reasons == []
    else:
        assert point.reasons == [f"leave-out moves the constant {move * 1e12:.2f} ps, over {point.allowed * 1e12:.2f} ps"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("position", [0, 10])
# a deficit of 1 puts V0 at the other rail
@pytest.mark.parametrize("deficit, converged", [(0.0199, True), (0.0201, False), (1.0, False)])
def test_v0_must_lie_near_the_driven_rail(edge, position, deficit, converged):
    v0 = np.full(len(LADDER), rail(edge))
    v0[position] += deficit * VDD * (1 if edge == "rise" else -1)

    point = assess(make_point(edge, 30e-12 + smooth(LADDER), v0), VDD)

    assert point.converged is converged
    assert point.reasons == ([] if converged else [f"V0 {100 * deficit:.2f} % from the rail"])


@pytest.mark.parametrize("garbled", ["crossing", "reference", "v0", "resistances"])
def test_a_garbled_point_does_not_converge(garbled):
    point = make_point("fall", 30e-12 + smooth(LADDER))
    getattr(point, garbled)[4] = math.nan

    assess(point, VDD)

    assert not point.converged
    assert point.reasons == ["a measurement is not a finite number"]
    assert math.isnan(point.constant)


def test_both_reasons_are_given():
    point = assess(make_point("rise", shaped_residue(10e-12, 2e-12, "low"), np.full(len(LADDER), 0.03 * VDD)), VDD)

    assert not point.converged
    assert point.reasons == ["V0 3.00 % from the rail", "leave-out moves the constant 2.00 ps, over 1.00 ps"]


# points from measured values

def measured_ladder(edge="fall", slew=60e-12, load=2e-15, gap=0.0):
    """Runs at two slews on one ladder, and tails at two loads, so a pairing by anything but (edge, load, R) shows."""
    runs, references = {}, {}
    for r in LADDER:
        for other in (load, 5 * load):
            references[Reference(edge, other, r)] = (rail(edge) + gap, r * (other + 3e-15))
        for s, release in ((slew, 30e-12), (2 * slew, 50e-12)):
            runs[Run(edge, s, load, r)] = (rail(edge), release + r * (load + 3e-15) + 1e-17 * r)
    return {(edge, slew, load): list(LADDER), (edge, 2 * slew, load): list(LADDER)}, runs, references


@pytest.mark.parametrize("gap, matched", [(0.99e-6, True), (1.01e-6, False)])
def test_points_pair_each_run_with_its_tail(gap, matched):
    ladders, runs, references = measured_ladder(gap=-gap)

    if not matched:
        with pytest.raises(SimulationError, match=re.escape(DECK) + ".*V0 of the matched tail"):
            build_points(setup(), ladders, runs, references, DECK)
        return
    points = build_points(setup(), ladders, runs, references, DECK)

    for slew, release in ((60e-12, 30e-12), (120e-12, 50e-12)):
        point = points[("fall", slew, 2e-15)]
        np.testing.assert_allclose(point.reference, LADDER * 5e-15, rtol=1e-12)
        assert point.constant == pytest.approx(release, abs=1e-18)
        assert point.converged, point.reasons


@pytest.mark.parametrize("drop", ["run", "reference"])
def test_a_missing_item_fails_loudly(drop):
    ladders, runs, references = measured_ladder()
    if drop == "run":
        del runs[Run("fall", 60e-12, 2e-15, LADDER[3])]
    else:
        del references[Reference("fall", 2e-15, LADDER[3])]

    with pytest.raises(SimulationError, match=rf"^{re.escape(DECK)}: no run or no matched tail at fall, slew 6e-11 s, load 2e-15 F"):
        build_points(setup(), ladders, runs, references, DECK)


# reading one deck

ITEMS = (Reference("rise", 2e-15, 5e5), Run("rise", 60e-12, 2e-15, 5e5), Held("rise", 60e-12, 5e5))


def deck_values(ta=1e-6, tb=1.0001e-6, when=1.00005e-6, cross=1.00004e-6):
    values = {"ref0_v0": 0.01, "run0_v0": 0.011, "run0_mid": 70e-12, "held0_mid": 80e-12, "held0_cross": 110e-12}
    for name in ("ref0", "run0"):
        values.update({f"{name}_ta": ta, f"{name}_tb": tb, f"{name}_when": when, f"{name}_cross": cross})
    return values


def test_items_from_one_deck():
    names = item_names(*([item] for item in ITEMS))
    assert list(names.values()) == ["ref0", "run0", "held0"]

    found = read_items(deck_values(), names, DECK)

    assert found[ITEMS[0]] == pytest.approx((0.01, 1.00004e-6 - START), abs=1e-21)
    assert found[ITEMS[1]] == pytest.approx((0.011, 1.00004e-6 - 70e-12), abs=1e-21)
    assert found[ITEMS[2]] == pytest.approx(30e-12, abs=1e-21)


@pytest.mark.parametrize(
    "when, cross, inside",
    [
        (1e-6 * (1 - 0.99e-6), 1e-6, True),
        (1e-6 * (1 - 1.01e-6), 1e-6, False),
        (1.0001e-6 * (1 + 0.99e-6), 1.0001e-6, True),
        (1.0001e-6 * (1 + 1.01e-6), 1.0001e-6, False),
        (1.00005e-6, 1e-6 * (1 - 1e-12), False),
        (1.00005e-6, 1.0001e-6 * (1 + 1e-12), False),
    ],
)
def test_crossing_must_lie_in_its_interval(when, cross, inside):
    values = deck_values(when=when, cross=cross)

    if inside:
        assert located(values, "run0", DECK) == cross
    else:
        with pytest.raises(SimulationError, match=re.escape(DECK) + ": run0 crosses"):
            located(values, "run0", DECK)


@pytest.mark.parametrize("name", ["ref0_v0", "ref0_cross", "run0_when", "run0_ta", "run0_tb", "run0_mid", "held0_cross"])
@pytest.mark.parametrize("value, message", [(None, "missing"), (math.nan, "not a finite number"), (math.inf, "not a finite number")])
def test_a_missing_or_garbled_measurement_names_the_deck(name, value, message):
    values = deck_values()
    if value is None:
        del values[name]
    else:
        values[name] = value

    with pytest.raises(SimulationError, match=re.escape(f"{DECK}: measurement {name}") + f".*{message}"):
        read_items(values, item_names(*([item] for item in ITEMS)), DECK)


# solver move and the straight line

def constants(full, low, high):
    point = make_point("rise", np.zeros(len(LADDER)))
    point.constant, point.leave_out = full, (low, high)
    return point


@pytest.mark.parametrize(
    "coarse, fine, move",
    [((10, 11, 12), (10.5, 11, 9), 3), ((10, 11, 12), (13, 11.5, 12), 3), ((10, 11, 12), (10, 11, math.nan), math.inf)],
)
def test_solver_move_is_the_largest_change(coarse, fine, move):
    assert solver_move(constants(*coarse), constants(*fine)) == move
    assert solver_move(constants(*fine), constants(*coarse)) == move


def test_straight_line_by_hand():
    assert pair_constant(1, 5, 3, 11) == pytest.approx(2)
    assert pair_constant(3, 11, 1, 5) == pytest.approx(2)
    first = Point("rise", 0, 0, np.array([1.0, 3.0, 9.0]), np.zeros(3), np.array([5.0, 11.0, 99.0]), np.zeros(3))
    # through (2, 6) and (4, 6): flat at 6; the third resistance never enters
    second = Point("rise", 0, 0, np.array([2.0, 4.0, 8.0]), np.zeros(3), np.array([6.0, 6.0, -50.0]), np.zeros(3))

    assert straight_line([first, second]) == pytest.approx(4)


# tables

def made_point(edge, slew, load, i, j, converged):
    point = Point(edge, slew, load, LADDER, np.zeros(11), np.zeros(11), np.zeros(11))
    point.constant = (100 if edge == "rise" else 200) * 1e-12 + i * 10e-12 + j * 1e-12
    point.converged = converged
    return point


@pytest.mark.parametrize("failing", [None, ("rise", 0, 0), ("rise", 1, 2), ("fall", 1, 2)])
def test_tables_converge_only_when_every_point_does(failing):
    bench = setup(loads=(2e-15, 10e-15, 20e-15))
    points = {
        (edge, float(slew), float(load)): made_point(edge, slew, load, i, j, (edge, i, j) != failing)
        for edge in ("rise", "fall")
        for i, slew in enumerate(bench.index_1)
        for j, load in enumerate(bench.index_2)
    }

    tables, converged = disable_tables(bench, points)

    assert converged == {"cell_rise": failing is None or failing[0] != "rise", "cell_fall": failing is None or failing[0] != "fall"}
    assert tables["cell_rise"].shape == (2, 3)
    assert tables["cell_rise"][1, 2] == pytest.approx(112e-12)
    assert tables["cell_fall"][0, 1] == pytest.approx(201e-12)


# off-grid probes

# uneven steps: 1, 2, 3 units of slew and 3, 2, 1 units of load
U, V = np.array([0.0, 1.0, 3.0, 6.0]), np.array([0.0, 3.0, 5.0, 6.0])
INDEX_1, INDEX_2 = U * 10e-12, V * 1e-15
Q = 0.1e-12


def curved_tables():
    u, v = np.meshgrid(U, V, indexing="ij")
    # rise curves along slew, more at larger loads; fall along load, more at smaller slews; under 40 ps, so the bound is 2 ps
    return {"cell_rise": 5e-12 + Q * u**2 * (v + 1), "cell_fall": 5e-12 + Q * v**2 * (7 - u)}


def test_curvature_shares_by_hand():
    tables = curved_tables()
    # a quadratic misses bilinear interpolation by h**2 f'' / 8 at the centre; f'' is 2 Q (v + 1) along slew, largest at the cell's upper load
    rise = np.outer(np.diff(U) ** 2, [4, 6, 7]) * 2 * Q / 8 / 2e-12
    fall = np.outer([7, 6, 4], np.diff(V) ** 2) * 2 * Q / 8 / 2e-12

    np.testing.assert_allclose(curvature_shares(INDEX_1, INDEX_2, tables["cell_rise"]), rise, rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(curvature_shares(INDEX_1, INDEX_2, tables["cell_fall"]), fall, rtol=1e-9, atol=1e-12)


def test_a_bilinear_table_has_no_curvature():
    u, v = np.meshgrid(U, V, indexing="ij")
    shares = curvature_shares(INDEX_1, INDEX_2, (100 + 7 * u + 3 * v + 2 * u * v) * 1e-12)

    np.testing.assert_allclose(shares, 0, atol=1e-9)


def kinds(found, kind):
    return [(p.i, p.j, p.slew, p.load) for p in found if p.kind == kind]


def test_ci_probes_the_last_intervals_and_the_three_most_curved_cells():
    found = probe_points(INDEX_1, INDEX_2, curved_tables(), "ci")
    mid_1, mid_2 = (INDEX_1[:-1] + INDEX_1[1:]) / 2, (INDEX_2[:-1] + INDEX_2[1:]) / 2

    for edge in ("rise", "fall"):
        assert sorted(kinds(found[edge], "slew")) == [(2, j, mid_1[2], load) for j, load in enumerate(INDEX_2)]
        assert sorted(kinds(found[edge], "load")) == [(i, 2, slew, mid_2[2]) for i, slew in enumerate(INDEX_1)]
    # rise: shares 63, 54, 36 along the last slew row; fall: 63, 54, 36 down the first load column
    assert [(p.i, p.j) for p in found["rise"] if p.kind == "centre"] == [(2, 2), (2, 1), (2, 0)]
    assert [(p.i, p.j) for p in found["fall"] if p.kind == "centre"] == [(0, 0), (1, 0), (2, 0)]
    centre = next(p for p in found["fall"] if p.kind == "centre")
    assert (centre.slew, centre.load) == (mid_1[0], mid_2[0]) == pytest.approx((5e-12, 1.5e-15))


def test_full_probes_every_midpoint_and_centre():
    found = probe_points(INDEX_1, INDEX_2, curved_tables(), "full")
    mid_1, mid_2 = (INDEX_1[:-1] + INDEX_1[1:]) / 2, (INDEX_2[:-1] + INDEX_2[1:]) / 2

    for edge in ("rise", "fall"):
        assert sorted(kinds(found[edge], "slew")) == [(i, j, mid_1[i], INDEX_2[j]) for i in range(3) for j in range(4)]
        assert sorted(kinds(found[edge], "load")) == [(i, j, INDEX_1[i], mid_2[j]) for i in range(4) for j in range(3)]
        assert sorted(kinds(found[edge], "centre")) == [(i, j, mid_1[i], mid_2[j]) for i in range(3) for j in range(3)]


def test_an_unknown_scope_fails():
    with pytest.raises(ValueError, match="'some'"):
        probe_points(INDEX_1, INDEX_2, curved_tables(), "some")


SLEWS, LOADS = np.array([10e-12, 100e-12, 1000e-12]), np.array([1e-15, 5e-15, 25e-15])
# corners all differ
VALUES = np.array([[10.0, 20.0, 40.0], [15.0, 30.0, 70.0], [30.0, 55.0, 120.0]]) * 1e-12


@pytest.mark.parametrize(
    "slew, load, by_hand",
    [
        # first intervals, a half along slew and a quarter along load: 12.5 and 18.75 ps, then halfway
        (55e-12, 2e-15, 15.625e-12),
        # last intervals, a third along slew and a quarter along load: 40 and 71.25 ps, then a third of the way
        (400e-12, 10e-15, (40 + 31.25 / 3) * 1e-12),
    ],
)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_probes_compare_with_the_bilinear_table(slew, load, by_hand, edge):
    tables = {"cell_rise": VALUES, "cell_fall": 2 * VALUES}
    scale = 1 if edge == "rise" else 2
    probe = Probe("centre", 0, 0, slew, load)
    direct = made_point(edge, slew, load, 0, 0, True)
    direct.constant = scale * by_hand + 1e-12

    [miss] = compare_probes(SLEWS, LOADS, tables, {edge: [probe]}, {(edge, slew, load): direct})

    assert (miss.arc, miss.table, miss.probe) == ("disable", f"cell_{edge}", probe)
    assert miss.table_value == pytest.approx(scale * by_hand, rel=1e-12)
    assert miss.error == pytest.approx(-1e-12, rel=1e-6)

    direct.converged = False
    [miss] = compare_probes(SLEWS, LOADS, tables, {edge: [probe]}, {(edge, slew, load): direct})
    assert math.isnan(miss.direct)
    assert miss.share == math.inf


# the deck

def deck_blocks(text):
    """State of the parameters at each item's transient, keyed by the item's name, from the .control block."""
    body = text[text.index(".control") : text.index(".endc")].splitlines()
    params, blocks, name = {}, {}, None
    for line in body:
        if line.startswith("alterparam "):
            key, value = line.split()[1].split("=")
            params[key] = float(value)
        elif match := re.match(r"let (\w+)_v0 = v\(out\)", line):
            name = match.group(1)
        elif line.startswith("tran "):
            assert "tran" not in blocks.get(name, {}), f"two transients for {name}"
            blocks[name] = {**params, "tran": line.split()}
    return blocks


def test_deck_text():
    bench, capacitance = setup(), hand_capacitance()
    references = [Reference("rise", 2e-15, 5e5), Reference("fall", 20e-15, 1e6)]
    runs = [Run("rise", 60e-12, 2e-15, 5e5), Run("fall", 1.5e-9, 20e-15, 1e6)]
    held = [Held("fall", 60e-12, 1e6)]

    deck, names = disable_deck(bench, capacitance, Solver(1e-7, 400), references, runs, held, label="hand")

    assert deck.name == f"hand.{bench.tag}" == "hand.instant.synthetic.synthetic"
    lines = deck.text.splitlines()
    assert lines[0].startswith("unfloat-audit unfloat_synthetic_driver disable bench")
    control = lines.index(".control")
    [options] = [k for k, line in enumerate(lines) if line.startswith(".options")]
    assert options < control
    assert lines[options].split()[1:] == ["reltol=1e-07", "vntol=1e-9", "gmin=1e-15"]
    assert not [line for line in lines[control:] if re.match(r"\s*\.?options?\b", line)]

    blocks = deck_blocks(deck.text)
    assert sorted(blocks) == sorted(names.values())
    for item in references + runs:
        name = names[item]
        block = blocks[name]
        # largest step tau / divisions, tau = R (load + 3 fF)
        assert float(block["tran"][4]) == pytest.approx(item.resistance * (item.load + 3e-15) / 400, rel=1e-8)
        if isinstance(item, Reference):
            assert (block["hold_on"], block["hold_until"]) == (1, START)
        else:
            assert block["hold_on"] == 0
            assert re.search(rf"^meas tran {name}_mid when v\(in_enable\)=0.9 rise=1$", deck.text, re.M)
        sense = "rise" if item.edge == "rise" else "fall"
        assert re.search(rf"^meas tran {name}_when when v\(out\)=v\(threshold\) {sense}=1$", deck.text, re.M)
        assert re.search(rf"^let {name}_cross = {name}_ta \+", deck.text, re.M)
        assert re.search(rf"^print {name}_ta {name}_tb {name}_cross$", deck.text, re.M)
    held_block = blocks[names[held[0]]]
    # the hold stays closed past the end of the held transient
    assert held_block["hold_on"] == 1 and held_block["hold_until"] > float(held_block["tran"][2])


def test_tighter_solver_has_clean_values():
    assert Solver(1e-6, 200).tighter() == Solver(1e-7, 400)
    assert Solver(1e-6, 200).tighter().tighter().tighter() == Solver(1e-9, 1600)
    assert repr(Solver(1e-6, 200).tighter().reltol) == "1e-07"


# solver check

class FakePool:
    """Outputs of the solver check's decks: every point's constant is set by its edge and reltol, leave-outs agreeing."""

    def __init__(self, constants):
        self.constants, self.rounds = constants, []
        self.bench, self.capacitance = setup(), hand_capacitance()

    def run(self, decks):
        self.rounds.append([deck.name for deck in decks])
        return [self.output(deck) for deck in decks]

    def output(self, deck):
        edge, reltol = re.match(r"disable_solver_(\w+)_(\S+?)\.", deck.name).groups()
        assert f".options reltol={float(reltol):.9g} " in deck.text
        ladders = {k: v for k, v in check_ladders(self.bench, self.capacitance).items() if k[0] == edge}
        runs, references = plan_items(ladders)
        values = {}
        for item, name in item_names(references, runs, ()).items():
            tau = item.resistance * (item.load + 3e-15)
            if isinstance(item, Run):
                values[f"{name}_mid"] = 1e-9
                cross = 1e-9 + tau + self.constants[(edge, float(reltol))] + 1e-17 * item.resistance
            else:
                cross = START + tau
            values.update({f"{name}_v0": rail(edge), f"{name}_when": cross, f"{name}_ta": cross - 1e-12, f"{name}_tb": cross + 1e-12, f"{name}_cross": cross})
        return values


def solver_constants(rise, fall=(30e-12, 30e-12, 30e-12, 30e-12)):
    return {(edge, reltol): value for edge, values in (("rise", rise), ("fall", fall)) for reltol, value in zip((1e-6, 1e-7, 1e-8, 1e-9), values)}


def test_solver_check_stops_at_the_first_setting_that_holds():
    pool = FakePool(solver_constants((30e-12, 30.199e-12, 0, 0)))

    solvers, checks, _, misses = check_solvers({0: (pool.bench, pool.capacitance)}, pool)

    assert solvers == {(0, "rise"): Solver(1e-6, 200), (0, "fall"): Solver(1e-6, 200)}
    assert len(pool.rounds) == 1 and len(pool.rounds[0]) == 4
    [row] = [row for row in checks[0] if row["edge"] == "rise"]
    assert row["move"] == pytest.approx(0.199e-12, rel=1e-6) and row["held"]


def test_solver_check_tightens_past_the_limit():
    pool = FakePool(solver_constants((30e-12, 30.201e-12, 30.2e-12, 0)))

    solvers, _, _, misses = check_solvers({0: (pool.bench, pool.capacitance)}, pool)

    assert solvers == {(0, "rise"): Solver(1e-7, 400), (0, "fall"): Solver(1e-6, 200)}
    assert misses == {}
    assert pool.rounds[1] == ["disable_solver_rise_1e-08.instant.synthetic.synthetic"]


def test_solver_check_names_the_deck_when_the_tightest_setting_still_moves():
    pool = FakePool(solver_constants((30e-12, 31e-12, 32e-12, 32.201e-12)))

    solvers, _, _, misses = check_solvers({0: (pool.bench, pool.capacitance)}, pool)

    assert list(misses) == [(0, "rise")]
    assert re.match(r"disable_solver_rise_1e-08\.instant\.synthetic\.synthetic: no solver setting.*rise.*1e-08: 0\.20 ps", misses[(0, "rise")])
    assert solvers[(0, "rise")] == Solver(1e-8, 800)
    assert len(pool.rounds) == 3


@pytest.mark.parametrize(
    "constants, kept",
    [
        pytest.param((30e-12, 31.33e-12, 31.54e-12, 32.88e-12), Solver(1e-7, 400), id="middle-least"),
        pytest.param((30e-12, 30.3e-12, 31.64e-12, 31.85e-12), Solver(1e-8, 800), id="last-least"),
        pytest.param((30e-12, 30.21e-12, 31.55e-12, 32.89e-12), Solver(1e-6, 200), id="first-least"),
    ],
)
def test_a_missed_solver_check_keeps_the_setting_of_least_move(constants, kept):
    pool = FakePool(solver_constants(constants))

    solvers, _, _, misses = check_solvers({0: (pool.bench, pool.capacitance)}, pool)

    assert list(misses) == [(0, "rise")]
    assert solvers[(0, "rise")] == kept
