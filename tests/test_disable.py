import dataclasses
import math
import re
import subprocess

import numpy as np
import pytest

from unfloat_audit.bench import START
from unfloat_audit.capacitance import Capacitance, curve_edges
from unfloat_audit.liberty import Waveform
from unfloat_audit.disable import (
    FULL_MODEL, HELD_WINDOW, OPENING_DELAY, Held, Limit, Opening, Point, Result, Run, Solver, assess, build_points, check_ladders, check_solvers,
    disable_deck, disable_tables, fit_residue, item_names, judge_openings, ladder, ladder_base, located, midpoint, midpoint_expression,
    opening_ladders, plan_runs, point_ladders, read_items, released_gate, settling, solver_move,
)
from unfloat_audit.results import SimulationError, parse_output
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
    tail = LADDER * 4e-15
    v0 = np.full(len(LADDER), rail(edge)) if v0 is None else np.asarray(v0, dtype=float)
    return Point(edge, 60e-12, 1e-15, LADDER.copy(), v0, tail + residue, tail)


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
    assert chosen[0] == pytest.approx(base * ROOT2**first, rel=1e-12, abs=0)
    assert chosen[-1] / chosen[0] == pytest.approx(32, rel=1e-12, abs=0)
    np.testing.assert_allclose(np.diff(np.log(chosen)), math.log(ROOT2), rtol=1e-9)
    assert chosen[0] * c >= 4 * ramp
    if first:
        assert chosen[0] / ROOT2 * c < 4 * ramp


@pytest.mark.parametrize("delay", [0.0, OPENING_DELAY])
def test_every_run_carries_its_own_tail_and_opening_delay(delay):
    slews = (60e-12, 600e-12)
    bench, capacitance = setup(slews=slews, loads=(1e-15, 5e-15)), hand_capacitance()

    ladders = point_ladders(bench, capacitance, slews, (1e-15, 5e-15))
    runs = plan_runs(ladders, delay)

    # rise drives 0 with the 10 kOhm driver, fall drives 1 with 20 kOhm; C is the load plus the 3 fF written output
    for slew in slews:
        assert ladders[("rise", slew, 1e-15)] == ladder(6e5, slew / 0.6, 4e-15)
        assert ladders[("fall", slew, 5e-15)] == ladder(1.2e6, slew / 0.6, 8e-15)
    assert len(runs) == len(set(runs)) == 2 * 2 * 2 * 11
    assert {run.delay for run in runs} == {delay}
    assert {(run.edge, run.slew, run.load) for run in runs} == set(ladders)


def test_the_checks_run_at_opposite_ends_of_the_slew_axis():
    # L is the largest of the loads, 20 fF, so the solver search runs at 16L and the opening check at 4L
    bench, capacitance = setup(slews=(10e-12, 60e-12, 1.5e-9), loads=(20e-15, 2e-15, 9e-15)), hand_capacitance()

    check = check_ladders(bench, capacitance)
    opening = opening_ladders(bench, capacitance)

    assert [key[:2] for key in check] == [("rise", 1.5e-9), ("fall", 1.5e-9)]
    assert [key[2] for key in check] == pytest.approx([320e-15, 320e-15], rel=1e-12, abs=0)
    assert [key[:2] for key in opening] == [("rise", 10e-12), ("fall", 10e-12)]
    assert [key[2] for key in opening] == pytest.approx([80e-15, 80e-15], rel=1e-12, abs=0)
    assert check[("fall", 1.5e-9, 16 * 20e-15)] == ladder(1.2e6, 2.5e-9, 16 * 20e-15 + 3e-15)


@pytest.mark.parametrize(
    "levels, times, by_hand",
    [
        # the midpoint lies in a middle interval, a fifth of the way from 0.45 to 0.7: 30 ps plus a fifth of 40 ps
        ([0.0, 0.3, 0.45, 0.7, 1.0], [0.0, 20e-12, 30e-12, 70e-12, 100e-12], 38e-12),
        # in the last interval, a sixth of the way from 0.4 to 1: 50 ps plus a sixth of 60 ps
        ([0.0, 0.2, 0.4, 1.0], [0.0, 30e-12, 50e-12, 110e-12], 60e-12),
    ],
)
def test_the_input_midpoint_of_a_bent_edge(levels, times, by_hand):
    bench = setup()
    waveform = Waveform(np.array([0.0, 1.0]), np.array(levels), np.array([[0.0] * len(times), times]), True)
    bench.header = dataclasses.replace(bench.header, waveform=waveform)

    assert midpoint(bench, 1.0) == pytest.approx(START + by_hand, rel=1e-12, abs=0)
    # the deck's expression of the same point, with the edge's times as its parameters
    expression = midpoint_expression(bench).replace("t0", repr(START))
    for name, value in bench.waveform_values(1.0).items():
        expression = expression.replace(name, repr(float(value)))
    # the share of the interval goes into the deck to nine figures
    assert eval(expression) == pytest.approx(START + by_hand, abs=1e-18)


def test_the_input_midpoint_by_hand():
    # the synthetic header's straight ramp lasts slew / 0.6, so its midpoint is half of that after the start
    assert midpoint(setup(), 60e-12) == pytest.approx(START + 50e-12, rel=1e-12, abs=0)
    assert midpoint(setup(), 1.5e-9) == pytest.approx(START + 1.25e-9, rel=1e-12, abs=0)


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
    assert max(point.moves) == pytest.approx(move, rel=1e-6, abs=0)
    assert point.allowed == pytest.approx(max(1e-12, 0.02 * constant), rel=1e-12, abs=0)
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


@pytest.mark.parametrize("garbled", ["crossing", "tail", "v0", "resistances"])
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

def measured_ladder(edge="fall", slew=60e-12, load=2e-15, delay=0.0):
    """Runs at two slews and two opening delays on one ladder, so a pairing by anything but (edge, slew, load, R, delay) shows."""
    runs = {}
    for r in LADDER:
        tail = r * (load + 3e-15)
        for s, release in ((slew, 30e-12), (2 * slew, 50e-12)):
            for d, shift in ((0.0, 0.0), (OPENING_DELAY, 7e-12)):
                runs[Run(edge, s, load, r, d)] = (rail(edge), release + shift + tail + 1e-17 * r, tail, 1e-9 * r)
    return {(edge, slew, load): list(LADDER), (edge, 2 * slew, load): list(LADDER)}, runs


@pytest.mark.parametrize("delay, shift", [(0.0, 0.0), (OPENING_DELAY, 7e-12)])
def test_points_take_the_runs_of_their_own_slew_and_delay(delay, shift):
    ladders, runs = measured_ladder()

    points = build_points(setup(), ladders, runs, DECK, delay)

    for slew, release in ((60e-12, 30e-12), (120e-12, 50e-12)):
        point = points[("fall", slew, 2e-15)]
        np.testing.assert_allclose(point.tail, LADDER * 5e-15, rtol=1e-12)
        np.testing.assert_allclose(point.opening_current, LADDER * 1e-9, rtol=1e-12)
        assert point.constant == pytest.approx(release + shift, abs=1e-18)
        assert point.converged, point.reasons


def test_a_missing_run_fails_loudly():
    ladders, runs = measured_ladder()
    del runs[Run("fall", 60e-12, 2e-15, LADDER[3])]

    with pytest.raises(SimulationError, match=rf"^{re.escape(DECK)}: no run at fall, slew 6e-11 s, load 2e-15 F"):
        build_points(setup(), ladders, runs, DECK)


# reading one deck

ITEMS = (Run("rise", 60e-12, 2e-15, 5e5), Held("rise", 60e-12, 5e5))


def deck_values(ta=1e-6, tb=1.0001e-6, when=1.00005e-6, cross=1.00004e-6, held=0.011, first=-2e-6, end=1e-12):
    values = {"run0_v0": 0.011, "run0_held": held, "run0_mid": 70e-12, "run0_opened": 150e-12, "held0_mid": 80e-12, "held0_cross": 110e-12}
    values.update({"held0_first": first, "held0_end": end, "held0_effective": 33e-12})
    for name, offset in (("run0", 0.0), ("run0_tail", 2e-9)):
        values.update(
            {f"{name}_ta": ta + offset, f"{name}_tb": tb + offset, f"{name}_when": when + offset, f"{name}_cross": cross + offset}
        )
    # the synthetic gate goes from 1 V to 0, settling 20 ps after the input midpoint
    values.update({"held0_gate0_first": 1.0, "held0_gate0_last": 0.0, "held0_gate0_settled": 100e-12})
    return values


def test_items_from_one_deck():
    names = item_names(*([item] for item in ITEMS))
    assert list(names.values()) == ["run0", "held0"]

    found = read_items(setup(), deck_values(), names, DECK)

    # the run counts from the input midpoint, its tail from the tail's opening
    assert found[ITEMS[0]] == pytest.approx((0.011, 1.00004e-6 - 70e-12, 1.00004e-6 + 2e-9 - 150e-12, 0.0), abs=1e-21)
    assert found[ITEMS[1]] == Opening("gate", pytest.approx(20e-12, abs=1e-21), pytest.approx(30e-12, abs=1e-21), 33e-12)
    assert found[ITEMS[1]].time == pytest.approx(70e-12, abs=1e-21)


@pytest.mark.parametrize("first, end, changes", [(-2e-6, -2e-6, False), (0.0, 0.0, False), (-2e-6, -2e-6 * (1 - 1e-9), True)])
def test_a_held_current_that_does_not_change_fails(first, end, changes):
    values = deck_values(first=first, end=end)

    if changes:
        assert read_items(setup(), values, item_names([], [ITEMS[1]]), DECK)[ITEMS[1]].effective == 33e-12
    else:
        with pytest.raises(SimulationError, match=re.escape(f"{DECK}: the held current of held0 does not change")):
            read_items(setup(), values, item_names([], [ITEMS[1]]), DECK)


@pytest.mark.parametrize("offset", [2.5e-6, -2.5e-6])
def test_the_cell_current_at_opening_is_the_tails_offset_from_v0_over_the_hold(offset):
    # the hold conducts 1 S, so 2.5 uV off V0 is 2.5 uA still driven by the cell, whichever way
    values = deck_values(held=0.011 + offset)

    found = read_items(setup(), values, item_names([ITEMS[0]], []), DECK)

    assert found[ITEMS[0]][3] == pytest.approx(2.5e-6, rel=1e-9, abs=0)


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


NAMES = ["run0_v0", "run0_held", "run0_opened", "run0_cross", "run0_tail_cross", "run0_tail_when", "run0_ta", "run0_tb", "run0_mid"]
NAMES += ["held0_cross", "held0_mid", "held0_first", "held0_end", "held0_effective", "held0_gate0_first", "held0_gate0_last", "held0_gate0_settled"]


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("value, message", [(None, "missing"), (math.nan, "not a finite number"), (math.inf, "not a finite number")])
def test_a_missing_or_garbled_measurement_names_the_deck(name, value, message):
    values = deck_values()
    if value is None:
        del values[name]
    else:
        values[name] = value

    with pytest.raises(SimulationError, match=re.escape(f"{DECK}: measurement {name}") + f".*{message}"):
        read_items(setup(), values, item_names(*([item] for item in ITEMS)), DECK)


# the released gate

def gate_setup(nets, off):
    bench = setup()
    return dataclasses.replace(bench, gates={"rise": (tuple(nets), off), "fall": (tuple(nets), off)})


def gate_values(*gates):
    values = {}
    for k, (first, last, settled) in enumerate(gates):
        values.update({f"held0_gate{k}_first": first, f"held0_gate{k}_last": last, f"held0_gate{k}_settled": settled})
    return values


# the band is 5 % of 1.8 V, 0.09 V
@pytest.mark.parametrize("off, on", [(0, 1.8), (1, 0.0)])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_released_gate_is_the_one_that_turns_off(off, on, order):
    rest = 1.8 * off
    gates = [(on, rest, 7e-11), (1.8 - rest, 1.8 - rest, 9e-11)]
    nets = ["released", "held on"]
    bench = gate_setup([nets[k] for k in order], off)
    values = gate_values(*(gates[k] for k in order))
    held = Held("rise", 60e-12, 5e5)

    assert released_gate(bench, held, values, "held0", DECK) == ("released", 7e-11)


@pytest.mark.parametrize("last, found", [(0.0899, True), (0.0901, False)])
def test_a_gate_must_end_within_five_percent_of_its_off_level(last, found):
    bench = gate_setup(["gate"], 0)
    values = gate_values((1.8, last, 7e-11))
    held = Held("fall", 60e-12, 5e5)

    if found:
        assert released_gate(bench, held, values, "held0", DECK) == ("gate", 7e-11)
    else:
        with pytest.raises(SimulationError, match=re.escape(DECK) + r": 0 of the output stack's gates \(gate\) turn off on the fall edge"):
            released_gate(bench, held, values, "held0", DECK)


@pytest.mark.parametrize("first", [0.0899, 0.0])
def test_a_gate_that_starts_off_is_not_released(first):
    bench = gate_setup(["gate"], 0)

    with pytest.raises(SimulationError, match="0 of the output stack's gates"):
        released_gate(bench, Held("rise", 60e-12, 5e5), gate_values((first, 0.0, 7e-11)), "held0", DECK)


def test_two_gates_that_turn_off_fail():
    bench = gate_setup(["a", "b"], 1)

    with pytest.raises(SimulationError, match=r"2 of the output stack's gates \(a, b\)"):
        released_gate(bench, Held("rise", 60e-12, 5e5), gate_values((0.0, 1.8, 7e-11), (0.2, 1.75, 8e-11)), "held0", DECK)


# solver move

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


# tables

TABLE_SLEWS = [10e-12, 60e-12, 1.5e-9]


def made_limit(edge, slew, i, converged):
    limit = Limit(edge, slew, 20e-15, [])
    limit.c_inf = (100 if edge == "rise" else 200) * 1e-12 + i * 10e-12
    limit.converged = converged
    return limit


@pytest.mark.parametrize("failing", [None, ("rise", 0), ("rise", 2), ("fall", 1)])
def test_tables_converge_only_when_every_limit_does(failing):
    limits = {(edge, slew): made_limit(edge, slew, i, (edge, i) != failing) for edge in ("rise", "fall") for i, slew in enumerate(TABLE_SLEWS)}
    # a limit between the index points that did not converge enters neither table
    limits[("rise", 35e-12)] = made_limit("rise", 35e-12, 9, False)

    tables, converged = disable_tables(np.array(TABLE_SLEWS), limits)

    assert converged == {"cell_rise": failing is None or failing[0] != "rise", "cell_fall": failing is None or failing[0] != "fall"}
    for edge, first in (("rise", 100e-12), ("fall", 200e-12)):
        table = tables[f"cell_{edge}"]
        assert table.shape == (3,)
        for i in range(3):
            if (edge, i) == failing:
                assert math.isnan(table[i])
            else:
                assert table[i] == pytest.approx(first + i * 10e-12, abs=1e-21)


def test_tables_need_a_limit_at_every_slew():
    limits = {(edge, slew): made_limit(edge, slew, i, True) for edge in ("rise", "fall") for i, slew in enumerate(TABLE_SLEWS)}
    del limits[("fall", 60e-12)]

    with pytest.raises(KeyError):
        disable_tables(np.array(TABLE_SLEWS), limits)


# the deck

def deck_blocks(text):
    """State of the parameters and alters at each item's transient, keyed by the item's name, from the .control block."""
    body = text[text.index(".control") : text.index(".endc")].splitlines()
    params, blocks, name = {}, {}, None
    for line in body:
        if line.startswith("alterparam ") or line.startswith("alter c") or line.startswith("alter r"):
            key, value = line.split()[1].split("=")
            params[key] = float(value)
        elif match := re.match(r"let (\w+)_v0 = v\(out\)", line):
            name = match.group(1)
        elif line.startswith("tran "):
            assert "tran" not in blocks.get(name, {}), f"two transients for {name}"
            blocks[name] = {**params, "tran": line.split()}
    return blocks


OPENINGS = {
    ("rise", 60e-12): Opening("gate", 30e-12, 30e-12),
    ("fall", 60e-12): Opening("gate", 45e-12, 45e-12),
    ("fall", 1.5e-9): Opening("gate", 1300e-12, 45e-12),
}


def test_deck_text():
    bench, capacitance = setup(), hand_capacitance()
    runs = [Run("rise", 60e-12, 2e-15, 5e5), Run("fall", 1.5e-9, 20e-15, 1e6), Run("fall", 1.5e-9, 20e-15, 1e6, OPENING_DELAY)]
    held = [Held("fall", 60e-12, 1e6), Held("rise", 1.5e-9, 2e6, 5e-15)]

    deck, names = disable_deck(bench, capacitance, Solver(1e-7, 400), runs, held, OPENINGS, label="hand")

    assert deck.name == f"hand.{bench.tag}" == "hand.instant.synthetic.synthetic"
    lines = deck.text.splitlines()
    assert lines[0].startswith("unfloat-audit unfloat_synthetic_driver disable bench")
    control = lines.index(".control")
    [options] = [k for k, line in enumerate(lines) if line.startswith(".options")]
    assert options < control
    assert lines[options].split()[1:] == ["reltol=1e-07", "vntol=1e-9", "gmin=1e-15"]
    assert not [line for line in lines[control:] if re.match(r"\s*\.?options?\b", line)]
    # the run and its tail are two instances of the cell, the tail's Z held by the switch
    assert "xdut in_data in_enable vss vss vdd vdd out unfloat_synthetic_driver" in lines
    assert "xtail in_data in_enable vss vss vdd vdd tail unfloat_synthetic_driver" in lines
    assert "bhold tail hold i = 1 * v(hold_gate) * (v(tail) - v(hold))" in lines

    blocks = deck_blocks(deck.text)
    assert sorted(blocks) == sorted(names.values())
    for item in runs:
        name = names[item]
        block = blocks[name]
        opened = midpoint(bench, item.slew) + OPENINGS[(item.edge, item.slew)].time + item.delay
        tau = item.resistance * (item.load + 3e-15)
        assert block["hold_until"] == pytest.approx(opened, rel=1e-8, abs=0)
        assert (block["cload"], block["ctail"], block["rpull"], block["rtail"]) == (item.load, item.load, item.resistance, item.resistance)
        # largest step tau / divisions, tau = R (load + 3 fF), to three time constants past the later of ramp end and opening
        assert float(block["tran"][4]) == pytest.approx(tau / 400, rel=1e-8, abs=0)
        assert float(block["tran"][2]) == pytest.approx(max(START + item.slew / 0.6, opened) + 3 * tau, rel=1e-8, abs=0)
        assert re.search(rf"^meas tran {name}_mid when v\(in_enable\)=0.9 rise=1$", deck.text, re.M)
        assert re.search(rf"^meas tran {name}_held find v\(tail\) at={float(block['hold_until']):.9g}$", deck.text, re.M)
        sense = "rise" if item.edge == "rise" else "fall"
        for crossing, node in ((name, "out"), (f"{name}_tail", "tail")):
            assert re.search(rf"^meas tran {crossing}_when when v\({node}\)=v\(threshold\) {sense}=1$", deck.text, re.M)
            assert re.search(rf"^let {crossing}_cross = {crossing}_ta \+", deck.text, re.M)
            assert re.search(rf"^print {crossing}_ta {crossing}_tb {crossing}_cross$", deck.text, re.M)
    for item in held:
        name = names[item]
        held_block = blocks[name]
        # the hold stays closed past the end of the held transient, with the tail's pull open
        assert held_block["hold_until"] > float(held_block["tran"][2])
        assert (held_block["cload"], held_block["rpull"], held_block["rtail"]) == (item.load, item.resistance, 1e15)

        # the window ends 24 ns after the input ramp, and the charge is integrated over all of it
        stop = START + item.slew / 0.6 + HELD_WINDOW
        assert float(held_block["tran"][2]) == pytest.approx(stop, rel=1e-8, abs=0)
        assert re.search(rf"^meas tran {name}_charge integ v\(sense\) from=0 to={stop:.9g}$", deck.text, re.M)
        assert re.search(
            rf"^let {name}_effective = \({name}_charge - {name}_end \* {name}_stop\) / \({name}_first - {name}_end\) - {name}_mid$", deck.text, re.M
        )
        assert re.search(rf"^let {name}_gate0_distance = abs\(v\(xtail.gate\) - 0\)$", deck.text, re.M)


def test_runs_need_their_openings():
    with pytest.raises(ValueError, match="openings"):
        disable_deck(setup(), hand_capacitance(), Solver(1e-7, 400), [Run("rise", 60e-12, 2e-15, 5e5)])
    with pytest.raises(KeyError):
        disable_deck(setup(), hand_capacitance(), Solver(1e-7, 400), [Run("rise", 1.5e-9, 2e-15, 5e5)], openings=OPENINGS)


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
        values = {}
        for item, name in item_names(plan_runs(ladders), ()).items():
            tau = item.resistance * (item.load + 3e-15)
            cross = 1e-9 + tau + self.constants[(edge, float(reltol))] + 1e-17 * item.resistance
            values.update({f"{name}_mid": 1e-9, f"{name}_opened": 2e-9, f"{name}_v0": rail(edge), f"{name}_held": rail(edge)})
            for crossing, at in ((name, cross), (f"{name}_tail", 2e-9 + tau)):
                values.update({f"{crossing}_when": at, f"{crossing}_ta": at - 1e-12, f"{crossing}_tb": at + 1e-12, f"{crossing}_cross": at})
        return values


CHECK_OPENINGS = {0: {("rise", 1.5e-9): Opening("gate", 1.3e-9, 0.0), ("fall", 1.5e-9): Opening("gate", 1.3e-9, 0.0)}}


def solver_constants(rise, fall=(30e-12, 30e-12, 30e-12, 30e-12)):
    return {(edge, reltol): value for edge, values in (("rise", rise), ("fall", fall)) for reltol, value in zip((1e-6, 1e-7, 1e-8, 1e-9), values)}


def test_solver_check_stops_at_the_first_setting_that_holds():
    pool = FakePool(solver_constants((30e-12, 30.199e-12, 0, 0)))

    solvers, checks, _, misses, chosen = check_solvers({0: (pool.bench, pool.capacitance)}, pool, CHECK_OPENINGS)

    # the points handed on to the limits are those of the setting kept, 30 ps, and not the tighter one's 30.199 ps
    assert sorted(chosen[0]) == sorted(check_ladders(pool.bench, pool.capacitance))
    assert chosen[0][next(key for key in chosen[0] if key[0] == "rise")].constant == pytest.approx(30e-12, rel=1e-6, abs=0)

    assert solvers == {(0, "rise"): Solver(1e-6, 200), (0, "fall"): Solver(1e-6, 200)}
    assert len(pool.rounds) == 1 and len(pool.rounds[0]) == 4
    [row] = [row for row in checks[0] if row["edge"] == "rise"]
    assert row["move"] == pytest.approx(0.199e-12, rel=1e-6, abs=0) and row["held"]


def test_solver_check_tightens_past_the_limit():
    pool = FakePool(solver_constants((30e-12, 30.201e-12, 30.2e-12, 0)))

    solvers, _, _, misses, _ = check_solvers({0: (pool.bench, pool.capacitance)}, pool, CHECK_OPENINGS)

    assert solvers == {(0, "rise"): Solver(1e-7, 400), (0, "fall"): Solver(1e-6, 200)}
    assert misses == {}
    assert pool.rounds[1] == ["disable_solver_rise_1e-08.instant.synthetic.synthetic"]


def test_solver_check_names_the_deck_when_the_tightest_setting_still_moves():
    pool = FakePool(solver_constants((30e-12, 31e-12, 32e-12, 32.201e-12)))

    solvers, _, _, misses, _ = check_solvers({0: (pool.bench, pool.capacitance)}, pool, CHECK_OPENINGS)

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

    solvers, _, _, misses, _ = check_solvers({0: (pool.bench, pool.capacitance)}, pool, CHECK_OPENINGS)

    assert list(misses) == [(0, "rise")]
    assert solvers[(0, "rise")] == kept


# opening check

def opened_later(full, low, high):
    point = constants(full, low, high)
    point.slew, point.load = 10e-12, 2e-15
    return point


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("which", [0, 1, 2])
@pytest.mark.parametrize("move, held", [(0.199e-12, True), (0.201e-12, False)])
def test_an_opening_500ps_later_may_move_no_constant_more_than_0_2ps(edge, sign, which, move, held):
    base = [30e-12, 30.1e-12, 29.9e-12]
    later = list(base)
    later[which] += sign * move
    result = Result()
    result.points = {(edge, 10e-12, 2e-15): opened_later(*base)}

    judge_openings(result, {edge: {(edge, 10e-12, 2e-15): opened_later(*later)}}, {edge: f"disable_opening_{edge}.hand"})

    [check] = result.opening_checks
    assert check["move"] == pytest.approx(move, rel=1e-6, abs=0)
    assert check["held"] is held and check["delay"] == OPENING_DELAY
    if held:
        assert result.opening_misses == {}
    else:
        assert list(result.opening_misses) == [edge]
        assert result.opening_misses[edge].startswith(f"disable_opening_{edge}.hand: opening the tails 500 ps later moves the {edge}")
        assert result.missed_edges == {edge}


def test_a_garbled_later_constant_misses_the_opening_check():
    result = Result()
    result.points = {("rise", 10e-12, 2e-15): opened_later(30e-12, 30e-12, 30e-12)}

    judge_openings(result, {"rise": {("rise", 10e-12, 2e-15): opened_later(30e-12, math.nan, 30e-12)}}, {"rise": "hand"})

    assert result.opening_checks[0]["move"] == math.inf
    assert "rise" in result.opening_misses


def test_either_check_takes_an_edge_out():
    result = Result(solver_misses={"fall": "solver"}, opening_misses={"rise": "opening"})

    assert result.missed_edges == {"rise", "fall"}


# the settling time in ngspice

def settled_in_ngspice(folder, points, off, vdd=1.8):
    """First and last value and settling time of a PWL node through the deck's own settling lines."""
    bench = dataclasses.replace(setup(), gates={"rise": (("probe",), 0), "fall": (("probe",), 0)})
    bench.header = dataclasses.replace(bench.header, voltage=vdd)
    lines = settling(bench, "held0_gate0", "probe", off)
    text = "\n".join(
        [
            "settling of a known waveform",
            f"vprobe xtail.probe 0 pwl({' '.join(f'{t!r} {v!r}' for t, v in points)})",
            "rload xtail.probe 0 1meg",
            ".control",
            "set numdgt=12",
            "tran 1p 3n 0 1p",
            *lines,
            ".endc",
            ".end",
        ]
    )
    path = folder / "settling.sp"
    path.write_text(text + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:]
    return parse_output(result.stdout, path.name)


@pytest.mark.parametrize(
    "points, off, settled",
    [
        # a ramp from 0 to 1.8 V over 1 ns reaches 1.71 V, 5 % of the supply under its off level, at 0.95 ns
        ([(0.0, 0.0), (1e-9, 1.8)], 1.8, 0.95e-9),
        # falling to 0: within 0.09 V at 0.95 ns
        ([(0.0, 1.8), (1e-9, 0.0)], 0.0, 0.95e-9),
        # it leaves the band again on an overshoot to 0.2 V and comes back at 1.5 ns plus 0.11 / 0.2 of 0.5 ns
        ([(0.0, 1.8), (1e-9, 0.0), (1.25e-9, 0.2), (1.5e-9, 0.2), (2e-9, 0.0)], 0.0, 1.775e-9),
    ],
)
def test_settling_by_hand(tmp_path, points, off, settled):
    values = settled_in_ngspice(tmp_path, points, off)

    assert values["held0_gate0_settled"] == pytest.approx(settled, abs=1e-14)
    assert values["held0_gate0_first"] == pytest.approx(points[0][1], abs=1e-9)
    assert values["held0_gate0_last"] == pytest.approx(points[-1][1], abs=1e-9)
