import math
import re

import numpy as np
import pytest

from test_disable import deck_blocks, hand_capacitance, rail, setup
from unfloat_audit import disable as disable_module
from unfloat_audit.disable import (
    Held, Limit, Opening, Point, Result, Solver, assess_limit, base_load, capped, compare_slews, confirm_solvers, disable_tables, edge_ladders,
    first_loads, fit_held, fit_load, held_check, held_plan, held_slews, judge_held, measure_held, new_probes, next_load, offgrid_slews,
    point_ladder, refine_slews, run_limits, split_slews,
)

PS, PF = 1e-12, 1e-12
VDD = 1.8

# setup() takes L, the largest of its loads, as 20 fF
L = 20e-15
SLOW = 1.5e-9
FAST = 10e-12


def load_point(edge, slew, load, constant, converged=True, reasons=()):
    point = Point(edge, slew, load, np.ones(11), np.zeros(11), np.zeros(11), np.zeros(11))
    point.constant, point.converged, point.reasons = constant, converged, list(reasons)
    return point


def made_limit(constants, multiples=(4, 8, 16), edge="rise", slew=SLOW):
    return Limit(edge, slew, L, [load_point(edge, slew, multiple * L, constant) for multiple, constant in zip(multiples, constants)])


def on_curve(c_inf, beta, multiples):
    return [c_inf + beta / (multiple * L) for multiple in multiples]


# fit over the load

def test_fit_load_through_three_loads_by_hand():
    # c = 10 ps + 20 ps pF / C at 1, 2 and 4 pF
    c_inf, (beta,) = fit_load([1 * PF, 2 * PF, 4 * PF], [30 * PS, 20 * PS, 15 * PS])

    assert c_inf == pytest.approx(10 * PS, abs=1e-18)
    assert beta == pytest.approx(20 * PS * PF, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1)])
def test_fit_load_is_least_squares_over_three_loads(order):
    # The point at 4 pF lies 1 ps off the curve. In x = 1 pF / C the points are (1, 30), (1/2, 20) and (1/4, 16) ps with
    # mean (7/12, 22), Sxx = 42/144 and Sxy = 66/12, so the slope is 132/7 ps pF and the intercept 22 - 11 = 11 ps.
    loads, constants = np.array([1, 2, 4]) * PF, np.array([30, 20, 16]) * PS

    c_inf, (beta,) = fit_load(loads[list(order)], constants[list(order)])

    assert c_inf == pytest.approx(11 * PS, abs=1e-18)
    assert beta == pytest.approx(132 / 7 * PS * PF, rel=1e-9, abs=0)


def test_fit_load_adds_the_square_term_over_four_loads():
    # c = 10 ps + 20 ps pF / C + 6 ps pF**2 / C**2 at 1, 2, 4 and 8 pF
    loads = np.array([1, 2, 4, 8]) * PF
    constants = [36 * PS, 21.5 * PS, 15.375 * PS, 12.59375 * PS]

    c_inf, (beta, gamma) = fit_load(loads, constants)

    assert c_inf == pytest.approx(10 * PS, abs=1e-18)
    assert beta == pytest.approx(20 * PS * PF, rel=1e-9, abs=0)
    assert gamma == pytest.approx(6 * PS * PF**2, rel=1e-9, abs=0)


@pytest.mark.parametrize("loads, constants", [([1 * PF], [10 * PS]), ([1 * PF, 2 * PF, 4 * PF], [10 * PS, 12 * PS]), ([], [])])
def test_fit_load_needs_two_or_more_matching_loads(loads, constants):
    with pytest.raises(ValueError, match="cannot fit a limit over the load"):
        fit_load(loads, constants)


# the limit rule

@pytest.mark.parametrize(
    "c_inf, move, converged",
    [
        (10 * PS, 0.99 * PS, True),
        (10 * PS, 1.01 * PS, False),
        (200 * PS, 3.96 * PS, True),
        (200 * PS, 4.04 * PS, False),
        (-200 * PS, 3.96 * PS, True),
        (-200 * PS, 4.04 * PS, False),
    ],
)
def test_leaving_a_load_out_may_move_the_limit_by_1ps_or_2_percent(c_inf, move, converged):
    # An excess of 2 m at 4L, over x = 1, 1/2 and 1/4, moves the full fit's intercept by -m, the fit without 4L by 0 and
    # the fit without 16L by -2 m. Shifting every constant by m puts the full fit on c_inf and each leave-out m from it.
    limit = assess_limit(made_limit([c_inf + 3 * move, c_inf + move, c_inf + move]))

    assert limit.c_inf == pytest.approx(c_inf, abs=1e-18)
    assert limit.leave_out == pytest.approx((c_inf + move, c_inf - move), abs=1e-18)
    assert max(limit.moves) == pytest.approx(move, rel=1e-6, abs=0)
    assert limit.last_move == pytest.approx(0, abs=1e-18)
    assert limit.allowed == pytest.approx(max(PS, 0.02 * abs(c_inf)), rel=1e-12, abs=0)
    assert limit.converged is converged
    if converged:
        assert limit.reasons == []
    else:
        assert limit.reasons == [f"leaving a load out moves the limit {move * 1e12:.2f} ps, over {limit.allowed * 1e12:.2f} ps"]


@pytest.mark.parametrize("multiples", [(4, 8, 16), (4, 8, 16, 32)])
@pytest.mark.parametrize(
    "c_inf, move, converged",
    [
        (10 * PS, 0.99 * PS, True),
        (10 * PS, 1.01 * PS, False),
        (200 * PS, 3.96 * PS, True),
        (200 * PS, 4.04 * PS, False),
        (-200 * PS, 3.96 * PS, True),
        (-200 * PS, 4.04 * PS, False),
    ],
)
def test_the_last_doubling_may_move_the_constant_by_1ps_or_2_percent(multiples, c_inf, move, converged):
    # on c_inf + beta / C the fits and leave-outs are exact, and the last doubling moves c by beta over the largest load
    beta = move * multiples[-1] * L

    limit = assess_limit(made_limit(on_curve(c_inf, beta, multiples), multiples))

    assert limit.c_inf == pytest.approx(c_inf, abs=1e-17)
    assert max(limit.moves) == pytest.approx(0, abs=1e-17)
    assert limit.coefficients[0] == pytest.approx(beta, rel=1e-6, abs=0)
    assert len(limit.coefficients) == len(multiples) - 2
    assert limit.last_move == pytest.approx(move, rel=1e-9, abs=0)
    assert limit.converged is converged
    if not converged:
        assert limit.reasons == [f"the last doubling of the load moves the constant {move * 1e12:.2f} ps, over {limit.allowed * 1e12:.2f} ps"]


def test_both_limit_rules_give_their_reasons():
    # 10 ps plus the leave-out shape of 2 ps, (6, 2, 2) ps, plus 1.5 ps times (4, 2, 1) on the curve
    limit = assess_limit(made_limit([22 * PS, 15 * PS, 13.5 * PS]))

    assert limit.c_inf == pytest.approx(10 * PS, abs=1e-18)
    assert limit.reasons == [
        "leaving a load out moves the limit 2.00 ps, over 1.00 ps",
        "the last doubling of the load moves the constant 1.50 ps, over 1.00 ps",
    ]
    assert not limit.converged


@pytest.mark.parametrize("which", [0, 1, 2])
def test_a_point_that_does_not_converge_fails_the_limit(which):
    limit = made_limit([30 * PS, 30 * PS, 30 * PS])
    point = limit.points[which]
    point.converged, point.reasons = False, ["V0 3.00 % from the rail"]

    assess_limit(limit)

    assert not limit.converged
    assert limit.reasons == [f"the ladder at {point.load * 1e15:.2f} fF does not converge (V0 3.00 % from the rail)"]
    assert limit.c_inf == pytest.approx(30 * PS, abs=1e-18)


@pytest.mark.parametrize("which", [0, 1, 2])
def test_a_garbled_constant_fails_the_limit(which):
    constants = [30 * PS, 30 * PS, 30 * PS]
    constants[which] = math.nan

    limit = assess_limit(made_limit(constants))

    assert not limit.converged
    assert limit.reasons == ["3 loads with finite constants cannot give a limit"]
    assert math.isnan(limit.c_inf)


def test_two_loads_give_no_limit():
    limit = assess_limit(made_limit([30 * PS, 30 * PS], (4, 8)))

    assert not limit.converged
    assert limit.reasons == ["2 loads with finite constants cannot give a limit"]


# the 256L cap

def unconverged(largest):
    """A limit over 4L up to the given multiple of L, whose last doubling moves c by 5 ps or more at every load to 256L."""
    multiples = [4, 8, 16] + [2**k for k in range(5, 9) if 2**k <= largest]
    return assess_limit(made_limit(on_curve(30 * PS, 5 * PS * 256 * L, multiples), multiples))


@pytest.mark.parametrize("largest, doubled", [(16, 32), (64, 128), (128, 256), (256, None)])
def test_the_largest_load_doubles_up_to_256L_and_no_further(largest, doubled):
    limit = unconverged(largest)
    assert limit.largest_multiple == largest and not limit.converged

    found = next_load(limit)

    if doubled is None:
        assert found is None
    else:
        assert found == pytest.approx(doubled * L, rel=1e-12, abs=0)


def test_a_converged_limit_or_a_failed_point_is_not_doubled():
    converged = assess_limit(made_limit([30 * PS] * 3))
    failed = made_limit([30 * PS, 40 * PS, 60 * PS])
    failed.points[2].converged = False
    assess_limit(failed)

    assert converged.converged and next_load(converged) is None
    assert not failed.converged and next_load(failed) is None


@pytest.mark.parametrize("largest", [16, 128, 256])
def test_capped_adds_its_reason_only_at_256L(largest):
    limit = unconverged(largest)
    before = list(limit.reasons)

    capped(limit)

    if largest == 256:
        assert limit.reasons == before + ["not converged by 256L (5120.0 fF)"]
    else:
        assert limit.reasons == before


def test_capped_leaves_a_converged_limit_and_a_failed_point_alone():
    multiples = (4, 8, 16, 32, 64, 128, 256)
    converged = assess_limit(made_limit([30 * PS] * 7, multiples))
    failed = made_limit(on_curve(30 * PS, 5 * PS * 256 * L, multiples), multiples)
    failed.points[0].converged, failed.points[0].reasons = False, ["V0 3.00 % from the rail"]
    assess_limit(failed)
    before = list(failed.reasons)

    assert capped(converged).reasons == []
    assert capped(failed).reasons == before


# limits through a pool

class LadderPool:
    """Outputs of disable decks in which every run carries its point's constant, constant(deck name, edge, load), and V0
    sits on the driven rail unless off_rail(deck name, edge, load) holds, when it sits 3 % of the supply off it."""

    def __init__(self, constant, off_rail=lambda name, edge, load: False):
        self.constant, self.off_rail, self.rounds = constant, off_rail, []

    def run(self, decks):
        self.rounds.append([deck.name for deck in decks])
        return [self.output(deck) for deck in decks]

    def output(self, deck):
        edge = re.search(r"_(rise|fall)_", deck.name).group(1)
        values = {}
        for name, block in deck_blocks(deck.text).items():
            load, resistance = block["cload"], block["rpull"]
            tau = resistance * (load + 3e-15)
            cross = 1e-9 + tau + self.constant(deck.name, edge, load) + 1e-17 * resistance
            v0 = rail(edge) + (0.03 * VDD * (1 if edge == "rise" else -1) if self.off_rail(deck.name, edge, load) else 0.0)
            values.update({f"{name}_mid": 1e-9, f"{name}_opened": 2e-9, f"{name}_v0": v0, f"{name}_held": v0})
            for crossing, at in ((name, cross), (f"{name}_tail", 2e-9 + tau)):
                values.update({f"{crossing}_when": at, f"{crossing}_ta": at - 1e-12, f"{crossing}_tb": at + 1e-12, f"{crossing}_cross": at})
        return values


# c_inf and beta of each limit, beta set by the last doubling's move at the load where the limit should stop
CURVES = {
    ("rise", FAST): (30 * PS, 0.5 * PS * 16 * L),
    ("fall", FAST): (45 * PS, 0.9 * PS * 64 * L),
    ("rise", SLOW): (30 * PS, 1.1 * PS * 256 * L),
    ("fall", SLOW): (45 * PS, 0.5 * PS * 16 * L),
}


def curve_constant(name, edge, load):
    slew = re.search(r"_(rise|fall)_(\S+?)ps_\d+\.", name).group(2)
    [key] = [key for key in CURVES if key[0] == edge and f"{key[1] * 1e12:.4g}" == slew]
    c_inf, beta = CURVES[key]
    return c_inf + beta / load


def fall_slow_at_8L(name, edge, load):
    return edge == "fall" and "_1500ps_" in name and math.isclose(load, 8 * L, rel_tol=1e-6)


def jobs_and_openings():
    bench = setup(slews=(FAST, SLOW))
    openings = {(edge, slew): Opening("gate", 30e-12, 30e-12) for edge in ("rise", "fall") for slew in (FAST, SLOW)}
    return {0: (bench, hand_capacitance())}, {0: openings}


def test_run_limits_doubles_each_limit_until_it_converges_or_reaches_256L():
    jobs, openings = jobs_and_openings()
    pool = LadderPool(curve_constant, fall_slow_at_8L)
    solvers = {(0, "rise"): Solver(1e-6, 200), (0, "fall"): Solver(1e-7, 400)}

    limits, points, counts = run_limits(jobs, pool, solvers, openings, {0: list(CURVES)})

    multiples = {item: [round(load / L) for load in limit.loads] for item, limit in limits[0].items()}
    assert multiples == {
        ("rise", FAST): [4, 8, 16],
        ("fall", FAST): [4, 8, 16, 32, 64],
        ("rise", SLOW): [4, 8, 16, 32, 64, 128, 256],
        ("fall", SLOW): [4, 8, 16],
    }
    tag = jobs[0][0].tag
    assert pool.rounds == [
        [f"disable_fall_10ps_1.{tag}", f"disable_fall_1500ps_1.{tag}", f"disable_rise_10ps_1.{tag}", f"disable_rise_1500ps_1.{tag}"],
        [f"disable_fall_10ps_2.{tag}", f"disable_rise_1500ps_2.{tag}"],
        [f"disable_fall_10ps_3.{tag}", f"disable_rise_1500ps_3.{tag}"],
        [f"disable_rise_1500ps_4.{tag}"],
        [f"disable_rise_1500ps_5.{tag}"],
    ]
    assert counts == {0: 11 * (3 + 5 + 7 + 3)}
    assert len(points[0]) == 3 + 5 + 7 + 3

    for item in (("rise", FAST), ("fall", FAST)):
        limit = limits[0][item]
        assert limit.converged and limit.reasons == []
        assert limit.c_inf == pytest.approx(CURVES[item][0], abs=1e-16)

    # the slow 0 to Z edge still moves 1.1 ps at 256L, and its limit is fitted all the same
    slow = limits[0][("rise", SLOW)]
    assert not slow.converged
    assert slow.reasons == ["the last doubling of the load moves the constant 1.10 ps, over 1.00 ps", "not converged by 256L (5120.0 fF)"]
    assert slow.c_inf == pytest.approx(30 * PS, abs=1e-16)

    # a point off the rail stops the doubling, and the limit is not capped
    failed = limits[0][("fall", SLOW)]
    assert not failed.converged
    assert failed.reasons == ["the ladder at 160.00 fF does not converge (V0 3.00 % from the rail)"]


def test_run_limits_uses_each_edges_own_solver():
    jobs, openings = jobs_and_openings()
    seen = []

    def constant(name, edge, load):
        return 30 * PS

    class Recording(LadderPool):
        def output(self, deck):
            seen.append((re.search(r"_(rise|fall)_", deck.name).group(1), re.search(r"^\.options reltol=(\S+)", deck.text, re.M).group(1)))
            return super().output(deck)

    run_limits(jobs, Recording(constant), {(0, "rise"): Solver(1e-6, 200), (0, "fall"): Solver(1e-8, 800)}, openings, {0: [("rise", FAST), ("fall", FAST)]})

    assert sorted(seen) == [("fall", "1e-08"), ("rise", "1e-06")]


# the loads and ladders

@pytest.mark.parametrize("load", [None, math.nan, 0.0, -20e-15])
def test_base_load_must_be_a_positive_number(load):
    bench = setup()
    bench.disable_load = load

    with pytest.raises(ValueError, match="no largest disable load"):
        base_load(bench)


def test_first_loads_are_4_8_and_16_times_L():
    bench = setup(loads=(2e-15, 35e-15, 9e-15))

    assert base_load(bench) == 35e-15
    assert first_loads(bench) == pytest.approx([140e-15, 280e-15, 560e-15], rel=1e-12, abs=0)


def test_edge_ladders_hold_one_ladder_per_load():
    bench, capacitance = setup(), hand_capacitance()

    found = edge_ladders(bench, capacitance, "fall", 60e-12, [80e-15, 160e-15])

    assert list(found) == [("fall", 60e-12, 80e-15), ("fall", 60e-12, 160e-15)]
    for (edge, slew, load), chosen in found.items():
        assert chosen == point_ladder(bench, capacitance, edge, slew, load)


# slews of the checks

INDEX = np.array([10, 100, 400, 1000]) * PS


@pytest.mark.parametrize(
    "scope, expected",
    [("full", [55 * PS, 250 * PS, 700 * PS]), ("ci", [700 * PS]), (None, [])],
)
def test_offgrid_slews_by_scope(scope, expected):
    assert offgrid_slews(INDEX, scope) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("scope", ["some", "CI", "Full", ""])
def test_an_unknown_scope_fails(scope):
    with pytest.raises(ValueError, match=re.escape(repr(scope))):
        offgrid_slews(INDEX, scope)


@pytest.mark.parametrize("scope, expected", [("full", [10, 100, 400, 1000]), (None, [10, 100, 400, 1000]), ("ci", [10, 1000])])
def test_held_slews_by_scope(scope, expected):
    assert held_slews(INDEX, scope) == pytest.approx([value * PS for value in expected], rel=1e-12, abs=0)


def test_held_plan_runs_three_resistances_where_the_slew_is_checked():
    # a 10 ns slew makes a 16.7 ns ramp, and on the 0 to Z edge 4 ramps at 4L and the 3 fF output need the rung 600 kOhm root 2
    bench, capacitance = setup(slews=(FAST, 10e-9)), hand_capacitance()

    plan = held_plan(bench, capacitance, [FAST, 55e-12, 10e-9], [FAST, 10e-9])

    assert sorted(plan) == sorted((edge, slew) for edge in ("rise", "fall") for slew in (FAST, 55e-12, 10e-9))
    lowest = {("rise", FAST): 6e5, ("rise", 55e-12): 6e5, ("rise", 10e-9): 6e5 * 2**0.5}
    lowest.update({("fall", slew): 1.2e6 for slew in (FAST, 55e-12, 10e-9)})
    for (edge, slew), held in plan.items():
        multiples = (1, 2, 4) if slew in (FAST, 10e-9) else (1,)
        assert [item.resistance for item in held] == pytest.approx([lowest[(edge, slew)] * m for m in multiples], rel=1e-12, abs=0)
        assert {(item.edge, item.slew, item.load) for item in held} == {(edge, slew, 0.0)}


# held runs

class HeldPool:
    """Outputs of held-run decks in which the gate settles 20 ps and t_eff falls 30 ps after the midpoint, each plus 1e-18 s
    per ohm of the run's resistance, so that a run taken from the wrong rung shows."""

    def __init__(self):
        self.rounds = []

    def run(self, decks):
        self.rounds.append([deck.name for deck in decks])
        return [self.output(deck) for deck in decks]

    def output(self, deck):
        values = {}
        for name, block in deck_blocks(deck.text).items():
            resistance = block["rpull"]
            values.update(
                {
                    f"{name}_mid": 1e-9,
                    f"{name}_cross": 1e-9 + 25e-12,
                    f"{name}_first": -2e-6,
                    f"{name}_end": 0.0,
                    f"{name}_effective": 30e-12 + 1e-18 * resistance,
                    f"{name}_gate0_first": VDD,
                    f"{name}_gate0_last": 0.0,
                    f"{name}_gate0_settled": 1e-9 + 20e-12 + 1e-18 * resistance,
                }
            )
        return values


def test_measure_held_takes_each_opening_from_the_lowest_rung():
    bench, capacitance = setup(slews=(FAST, SLOW)), hand_capacitance()
    plans = {0: held_plan(bench, capacitance, [FAST, SLOW], [SLOW])}
    pool = HeldPool()

    openings, found, counts = measure_held({0: (bench, capacitance)}, pool, plans)

    [names] = pool.rounds
    assert names == [f"disable_held_{edge}_{slew * 1e12:.4g}ps.{bench.tag}" for edge, slew in sorted(plans[0])]
    assert counts == {0: 2 * (1 + 3)}
    for item, held in plans[0].items():
        lowest = held[0].resistance
        assert openings[0][item].gate == "gate"
        assert openings[0][item].settled == pytest.approx(20e-12 + 1e-18 * lowest, abs=1e-21)
        for run in held:
            assert found[0][run].effective == pytest.approx(30e-12 + 1e-18 * run.resistance, abs=1e-21)


def teff(t_held, resistances, k=5 * PS, m=8 * PS):
    """t_held + k R / R0 + m R0 / R, R0 the lowest resistance."""
    lowest = min(resistances)
    return [t_held + k * r / lowest + m * lowest / r for r in resistances]


R0 = 2e6


@pytest.mark.parametrize("resistances", [[R0, 2 * R0, 4 * R0], [4 * R0, R0, 2 * R0], [R0, 3 * R0, 10 * R0]])
def test_fit_held_by_hand(resistances):
    # 30 + 5 + 8 = 43 ps at R0, 30 + 10 + 4 = 44 ps at 2 R0 and 30 + 20 + 2 = 52 ps at 4 R0
    effective = teff(30 * PS, resistances)
    if resistances == [R0, 2 * R0, 4 * R0]:
        assert effective == pytest.approx([43 * PS, 44 * PS, 52 * PS], abs=1e-18)

    assert fit_held(resistances, effective) == pytest.approx(30 * PS, abs=1e-18)


def converged_limit(c_inf, converged=True):
    limit = Limit("rise", SLOW, L, [])
    limit.c_inf, limit.converged = c_inf, converged
    return limit


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("c_inf", [10 * PS, 200 * PS, -200 * PS])
@pytest.mark.parametrize("share, agreed", [(0.99, True), (1.01, False)])
def test_held_runs_agree_with_the_limit_within_1ps_or_2_percent(sign, c_inf, share, agreed):
    allowed = max(PS, 0.02 * abs(c_inf))
    resistances = [R0, 2 * R0, 4 * R0]

    record = held_check("rise", SLOW, resistances, teff(c_inf + sign * share * allowed, resistances), converged_limit(c_inf))

    assert record["t_held"] == pytest.approx(c_inf + sign * share * allowed, abs=1e-17)
    assert record["difference"] == pytest.approx(sign * share * allowed, abs=1e-17)
    assert record["allowed"] == pytest.approx(allowed, rel=1e-12, abs=0)
    assert record["agreed"] is agreed


@pytest.mark.parametrize("resistances", [[R0, 2 * R0], [R0, R0, 2 * R0], [R0]])
def test_held_runs_need_three_distinct_resistances(resistances):
    with pytest.raises(ValueError, match="cannot give t_held"):
        held_check("rise", SLOW, resistances, [30 * PS] * len(resistances), converged_limit(30 * PS))


@pytest.mark.parametrize("which", [0, 1, 2])
def test_a_garbled_held_run_does_not_agree(which):
    effective = teff(30 * PS, [R0, 2 * R0, 4 * R0])
    effective[which] = math.nan

    record = held_check("rise", SLOW, [R0, 2 * R0, 4 * R0], effective, converged_limit(30 * PS))

    assert math.isnan(record["t_held"]) and math.isnan(record["difference"])
    assert record["agreed"] is False


def test_held_runs_do_not_agree_with_a_limit_that_did_not_converge():
    record = held_check("rise", SLOW, [R0, 2 * R0, 4 * R0], teff(30 * PS, [R0, 2 * R0, 4 * R0]), converged_limit(30 * PS, False))

    assert record["t_held"] == pytest.approx(30 * PS, abs=1e-18)
    assert math.isnan(record["difference"])
    assert record["agreed"] is False


def held_case(offsets, reverse):
    """A plan, its held runs and limits; offsets maps (edge, slew) to t_held less c_inf, None for a slew held at one rung."""
    plan, found, limits = {}, {}, {}
    items = sorted(offsets, reverse=reverse)
    for k, (edge, slew) in enumerate(items):
        c_inf = (30 + k) * PS
        offset = offsets[(edge, slew)]
        resistances = [R0] if offset is None else [R0, 2 * R0, 4 * R0]
        held = [Held(edge, slew, r) for r in resistances]
        plan[(edge, slew)] = held
        for item, value in zip(held, teff(c_inf + (offset or 0.0), resistances) if offset is not None else [c_inf]):
            found[item] = Opening("gate", 0.0, 0.0, value)
        limits[(edge, slew)] = converged_limit(c_inf)
    return plan, found, limits


@pytest.mark.parametrize("reverse", [False, True])
def test_the_first_slew_whose_held_runs_disagree_takes_its_edge_out(reverse):
    # 1 to Z misses by 1.5 ps at 10 ps and by 3 ps at 1.5 ns, and the miss names the first slew, not the worse
    offsets = {("rise", FAST): 0.5 * PS, ("rise", 60e-12): None, ("rise", SLOW): 0.9 * PS, ("fall", FAST): 1.5 * PS, ("fall", SLOW): -3 * PS}
    plan, found, limits = held_case(offsets, reverse)
    result = Result(limits=limits)

    judge_held(result, found, plan)

    assert [(record["edge"], record["slew"]) for record in result.held] == [("fall", FAST), ("fall", SLOW), ("rise", FAST), ("rise", SLOW)]
    assert [record["agreed"] for record in result.held] == [False, False, True, True]
    assert list(result.held_misses) == ["fall"]
    limit = limits[("fall", FAST)]
    assert result.held_misses["fall"] == (
        f"held runs at slew 10.0 ps give t_held {(limit.c_inf + 1.5 * PS) * 1e12:.2f} ps against the limit over the load "
        f"{limit.c_inf * 1e12:.2f} ps, 1.50 ps apart, over 1.00 ps"
    )
    assert result.missed_edges == {"fall"}


def test_held_runs_against_a_limit_that_did_not_converge_are_recorded_but_no_miss():
    plan, found, limits = held_case({("rise", SLOW): 5 * PS}, False)
    limits[("rise", SLOW)].converged = False
    result = Result(limits=limits)

    judge_held(result, found, plan)

    [record] = result.held
    assert record["agreed"] is False
    assert result.held_misses == {}


# off-grid slews against the table

TABLES = {"cell_rise": np.array([20, 50, 80, 140]) * PS, "cell_fall": np.array([35, 45, 120, 130]) * PS}


def grid_limits(values, converged=True):
    limits = {}
    for (edge, slew), c_inf in values.items():
        limits[(edge, slew)] = converged_limit(c_inf, converged)
        limits[(edge, slew)].edge = edge
    return limits


@pytest.mark.parametrize(
    "slew, i, rise, fall",
    [
        # halfway along the middle interval from 100 to 400 ps, 65 and 82.5 ps
        (250 * PS, 1, 65 * PS, 82.5 * PS),
        # a third of the way along the last interval from 400 to 1000 ps, 100 and 123.33 ps
        (600 * PS, 2, 100 * PS, (120 + 10 / 3) * PS),
    ],
)
def test_compare_slews_against_linear_interpolation(slew, i, rise, fall):
    limits = grid_limits({("rise", slew): rise + 1 * PS, ("fall", slew): fall - 3 * PS})

    found = compare_slews(INDEX, TABLES, limits, [slew])

    assert [(miss.arc, miss.table, miss.probe.kind, miss.probe.i, miss.probe.slew) for miss in found] == [
        ("disable", "cell_rise", "slew", i, slew),
        ("disable", "cell_fall", "slew", i, slew),
    ]
    assert all(math.isnan(miss.probe.load) for miss in found)
    assert [miss.table_value for miss in found] == pytest.approx([rise, fall], abs=1e-18)
    assert [miss.error for miss in found] == pytest.approx([-1 * PS, 3 * PS], abs=1e-18)

    # under 40 ps of table the bound is 2 ps, and 5 % above it
    assert [miss.share for miss in found] == pytest.approx([1 / max(2.0, 0.05 * (rise / PS + 1)), 3 / max(2.0, 0.05 * (fall / PS - 3))], rel=1e-9, abs=0)


def test_a_limit_that_did_not_converge_compares_as_a_miss():
    limits = grid_limits({("rise", 250 * PS): 65 * PS, ("fall", 250 * PS): 82.5 * PS})
    limits[("fall", 250 * PS)].converged = False

    rise, fall = compare_slews(INDEX, TABLES, limits, [250 * PS])

    assert rise.share == pytest.approx(0, abs=1e-9)
    assert math.isnan(fall.direct)
    assert fall.share == math.inf


def test_a_slew_without_its_limit_fails():
    with pytest.raises(KeyError):
        compare_slews(INDEX, TABLES, grid_limits({("rise", 250 * PS): 65 * PS}), [250 * PS])


# solver check at the largest load

def confirm_case(rise_multiple, fall_multiple, shift, solver_misses=None):
    bench, capacitance = setup(slews=(FAST, SLOW)), hand_capacitance()
    openings = {(edge, slew): Opening("gate", 30e-12, 30e-12) for edge in ("rise", "fall") for slew in (FAST, SLOW)}
    limits, points = {}, {}
    for edge, largest in (("rise", rise_multiple), ("fall", fall_multiple)):
        multiples = [4, 8, 16] + [2**k for k in range(5, 9) if 2**k <= largest]
        limit = made_limit([30 * PS] * len(multiples), multiples, edge)
        for point in limit.points:
            point.leave_out = (30 * PS, 30 * PS)
            points[(edge, SLOW, point.load)] = point
        limits[(edge, SLOW)] = limit
    result = Result(
        solvers={"rise": Solver(1e-6, 200), "fall": Solver(1e-7, 400)}, openings=openings, limits=limits, points=points,
        solver_misses=dict(solver_misses or {}),
    )
    pool = LadderPool(lambda name, edge, load: 30 * PS + shift)
    return {0: (bench, capacitance)}, pool, {0: result}


@pytest.mark.parametrize("shift, held", [(0.199 * PS, True), (-0.199 * PS, True), (0.201 * PS, False), (-0.201 * PS, False)])
def test_the_solver_is_checked_again_at_the_largest_load_used(shift, held):
    jobs, pool, results = confirm_case(64, 16, shift)

    counts = confirm_solvers(jobs, pool, results)

    tag = jobs[0][0].tag
    assert pool.rounds == [[f"disable_solver_rise_1e-07_64L.{tag}"]]
    assert counts == {0: 11}
    result = results[0]
    [check] = result.checks
    assert (check["edge"], check["reltol"], check["slew"], check["confirming"]) == ("rise", 1e-6, SLOW, True)
    assert check["load"] == pytest.approx(64 * L, rel=1e-12, abs=0)
    assert check["move"] == pytest.approx(abs(shift), rel=1e-6, abs=0)
    if held:
        assert result.solver_misses == {}
    else:
        assert list(result.solver_misses) == ["rise"]
        assert result.solver_misses["rise"] == (
            f"disable_solver_rise_1e-07_64L.{tag}: a tighter solver moves the rise disable constants at slew 1500.0 ps and "
            f"1280.0 fF by 0.20 ps, over 0.2 ps"
        )


def test_no_solver_check_where_the_limit_stopped_at_16L_or_the_edge_already_missed():
    jobs, pool, results = confirm_case(16, 256, 1 * PS, solver_misses={"fall": "missed"})

    counts = confirm_solvers(jobs, pool, results)

    assert pool.rounds == []
    assert counts == {0: 0}
    assert results[0].checks == []
    assert results[0].solver_misses == {"fall": "missed"}


def test_the_check_at_the_largest_load_runs_the_next_tighter_solver_of_each_edge():
    jobs, pool, results = confirm_case(32, 128, 0.0)

    confirm_solvers(jobs, pool, results)

    tag = jobs[0][0].tag
    assert pool.rounds == [[f"disable_solver_rise_1e-07_32L.{tag}", f"disable_solver_fall_1e-08_128L.{tag}"]]
    assert [check["reltol"] for check in results[0].checks] == [1e-6, 1e-7]


# slews added to the index

def comparison(slew, share):
    # at 250 ps the rise table reads 65 ps, so a limit of 65 / (1 - 0.05 share) ps misses by share of its 5 % bound
    limits = grid_limits({("rise", slew): 65 * PS / (1 - 0.05 * share), ("fall", slew): 82.5 * PS})
    found = compare_slews(INDEX, TABLES, limits, [slew])
    assert found[0].share == pytest.approx(share, rel=1e-9, abs=0)
    return found


@pytest.mark.parametrize("share, split", [(0.59, False), (0.61, True)])
def test_a_probe_joins_the_index_past_0_6_of_the_bound(share, split):
    assert split_slews(INDEX, comparison(250 * PS, share)) == ([250 * PS] if split else [])


def test_an_index_point_is_not_added_again():
    found = comparison(250 * PS, 0.9)
    assert split_slews(np.sort(np.append(INDEX, 250 * PS)), found) == []


@pytest.mark.parametrize(
    "added, scope, expected",
    [
        # 250 ps bounds the intervals 100 to 250 and 250 to 400
        ({250 * PS}, "full", [175 * PS, 325 * PS]),
        ({250 * PS}, "ci", []),
        # 700 ps bounds the last interval, 700 to 1000
        ({700 * PS}, "full", [550 * PS, 850 * PS]),
        ({700 * PS}, "ci", [850 * PS]),
    ],
)
def test_new_probes_lie_in_the_intervals_an_added_slew_bounds(added, scope, expected):
    index = np.sort(np.concatenate([INDEX, list(added)]))
    assert new_probes(index, added, scope) == pytest.approx(expected, rel=1e-12, abs=0)


def curved(slew):
    # a disable time whose straight-line interpolation misses most in the last interval
    return 20 * PS + 1e-1 * (slew / PS) ** 2 * PS / 1000


def refine_case(monkeypatch, scope):
    """refine_slews on a result whose limits follow curved(), with the held runs and the limits of new slews faked."""
    bench = setup(slews=INDEX)
    result = Result(solvers={"rise": Solver(1e-6, 200), "fall": Solver(1e-6, 200)})
    between = offgrid_slews(INDEX, scope)
    for slew in [*INDEX, *between]:
        for edge in ("rise", "fall"):
            limit = converged_limit(curved(slew))
            limit.edge, limit.slew = edge, float(slew)
            result.limits[(edge, float(slew))] = limit
    result.tables, result.converged = disable_tables(INDEX, result.limits)
    ran = []

    def held(jobs, pool, plans):
        return {key: {} for key in jobs}, {key: {} for key in jobs}, {key: 0 for key in jobs}

    def limits(jobs, pool, solvers, openings, wanted, label="disable"):
        ran.append(sorted({slew for _, slew in wanted[0]}))
        found = {}
        for edge, slew in wanted[0]:
            limit = converged_limit(curved(slew))
            limit.edge, limit.slew = edge, slew
            found[(edge, slew)] = limit
        return {0: found}, {0: {}}, {0: 0}

    monkeypatch.setattr(disable_module, "measure_held", held)
    monkeypatch.setattr(disable_module, "run_limits", limits)
    refine_slews({0: (bench, hand_capacitance())}, None, {0: result}, {0: between}, scope)
    return result, ran


def test_ci_refines_the_last_interval_until_its_probe_holds(monkeypatch):
    result, ran = refine_case(monkeypatch, "ci")

    # 700 ps misses by 9 ps against 3.45 ps and joins the index; 850 ps then misses by 2.25 ps against 4.61 ps, under
    # 0.6 of its bound, and is compared with the final table
    assert ran == [pytest.approx([850 * PS], rel=1e-12, abs=0)]
    assert result.index_1 == pytest.approx(np.array([10, 100, 400, 700, 1000]) * PS, rel=1e-12, abs=0)
    assert len(result.tables["cell_rise"]) == len(result.index_1)
    assert result.tables["cell_rise"][3] == pytest.approx(curved(700 * PS), rel=1e-12, abs=0)
    [rise, fall] = result.offgrid["comparisons"]
    assert (rise.probe.slew, fall.probe.slew) == pytest.approx((850 * PS, 850 * PS), rel=1e-12, abs=0)
    assert rise.error == pytest.approx(2.25 * PS, rel=1e-6, abs=0)


def test_no_slew_joins_a_table_that_did_not_converge(monkeypatch):
    def unconverged(jobs, pool, results, between, scope):
        results[0].converged["cell_fall"] = False
        return original(jobs, pool, results, between, scope)

    original = refine_slews
    bench = setup(slews=INDEX)
    result = Result()
    for slew in [*INDEX, *offgrid_slews(INDEX, "ci")]:
        for edge in ("rise", "fall"):
            result.limits[(edge, float(slew))] = converged_limit(curved(slew))
    result.tables, result.converged = disable_tables(INDEX, result.limits)
    unconverged({0: (bench, hand_capacitance())}, None, {0: result}, {0: offgrid_slews(INDEX, "ci")}, "ci")

    assert result.index_1 == pytest.approx(INDEX, rel=1e-12, abs=0)
    assert result.offgrid is None


def test_run_limits_take_known_points_as_they_are_and_run_only_the_rest():
    jobs, openings = jobs_and_openings()
    pool = LadderPool(curve_constant)
    solvers = {(0, "rise"): Solver(1e-6, 200), (0, "fall"): Solver(1e-6, 200)}

    # the solver check's point at 16L, with a constant unlike the pool's, so that taking it up shows in the limit
    known = load_point("fall", SLOW, 16 * L, curve_constant("disable_fall_1500ps_1.x", "fall", 16 * L) + 0.3 * PS)
    limits, points, counts = run_limits(jobs, pool, solvers, openings, {0: [("fall", SLOW)]}, known={0: {("fall", SLOW, 16 * L): known}})

    tag = jobs[0][0].tag
    assert pool.rounds == [[f"disable_fall_1500ps_1.{tag}"]]
    assert counts == {0: 11 * 2}
    assert points[0][("fall", SLOW, 16 * L)] is known
    limit = limits[0][("fall", SLOW)]
    assert limit.points[-1] is known
    assert limit.c_inf != pytest.approx(CURVES[("fall", SLOW)][0], abs=0.01 * PS)


def test_run_limits_run_nothing_where_every_first_load_is_known():
    jobs, openings = jobs_and_openings()
    pool = LadderPool(curve_constant)
    solvers = {(0, "rise"): Solver(1e-6, 200), (0, "fall"): Solver(1e-6, 200)}
    known = {("rise", FAST, m * L): load_point("rise", FAST, m * L, 30 * PS) for m in (4, 8, 16)}

    limits, _, counts = run_limits(jobs, pool, solvers, openings, {0: [("rise", FAST)]}, known={0: known})

    assert pool.rounds == [] and counts == {0: 0}
    assert limits[0][("rise", FAST)].converged and limits[0][("rise", FAST)].c_inf == pytest.approx(30 * PS, abs=1e-18)
