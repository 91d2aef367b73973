import copy
import io
import math
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import integrate

from unfloat_audit import characterise, cli, disable
from unfloat_audit.disable import FIRST_SOLVER, Limit, Point, Result, assess_limit, capped, next_load
from unfloat_audit.kit import load_kit
from unfloat_audit.liberty import discover_corners
from unfloat_audit.pool import Pool
from unfloat_audit.synthetic import Driver, expected_release, limit_release, release_errors, run_synthetic, synthetic_setup, synthetic_slew

BOUND = 1e-12
PS = 1e-12
EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}

INSTANT = Driver("instant", 1 / 8.4e3, 2e-15, (30e-12, 45e-12))
INSTANT_SLEWS = (10e-12, 1.5e-9)
INSTANT_LOADS = (2e-15, 20e-15)

STACK = Driver("stack", 1 / 2e3, 2e-15, (400e-12, 450e-12))
STACK_SLEWS = (10e-12, 60e-12)
STACK_LOADS = (2e-15, 20e-15)

# released 150 and 200 ps after the end of the input ramp
LATE = Driver("late", 1 / 8.4e3, 2e-15, (150e-12, 200e-12))
LATE_SLEWS = (10e-12, 1.5e-9)
LATE_LOADS = (2e-15, 20e-15)

# released 100 and 130 ps after the input midpoint, under one driver time constant (C/g up to 185 ps)
EARLY_STACK = Driver("stack", 1 / 8.4e3, 2e-15, (100e-12, 130e-12))

LINEAR_CORNER = "ss_n40C_1v28"
LINEAR_DELAYS = (0.0, 50e-12)

# the corners that hold the longest ramp of the installed kit (16.7 ns, from 10 ns slews); checked against the kit below
LONGEST_RAMP_CORNERS = ("ss_100C_1v40", "ss_n40C_1v35", "ss_n40C_1v40")


# hand answers


def junction_by_hand(driver, edge):
    """The diode from VGND to Z, cjo / (1 + V / 0.7)**0.45, at the rail the driver held.

    Its reverse bias is V(Z): vdd when the driver held 1 (fall, 1 to Z), 0 when it held 0 (rise, 0 to Z).
    """
    bias = driver.vdd if edge == "fall" else 0.0
    return driver.junction_capacitance / (1 + bias / 0.7) ** 0.45


def ramp_by_hand(slew):
    # the synthetic header's straight ramp, slew measured 20 to 80 % with no derating: the ramp lasts slew / 0.6
    return slew / (0.8 - 0.2)


def instant_by_hand(driver, edge, ramp, load):
    # the conductance steps from g to zero at the input midpoint plus the edge's delay, and the disable time
    # counts from that midpoint, so the release comes exactly one delay after it whatever the ramp and the load
    return driver.delay(edge)


def stack_by_hand(driver, edge, ramp, load):
    # The enable edge kicks the stack node through the coupling capacitor at the input midpoint, and the charge that
    # reaches Z, at most the coupling capacitor times the swing, moves Z by that charge over C and decays through the
    # driver with C / g. As the load grows the move vanishes, so in the limit the release, one delay after the
    # midpoint, is the whole answer.
    return driver.delay(edge)


def linear_by_hand(driver, edge, ramp, load):
    """Release of a conductance g that falls linearly to zero over the whole input ramp w.

    The fall starts at the ramp start plus the edge's delay d and ends at T = d + w after the ramp start. With the
    pull resistance R large, the pull current i = V/R is the same everywhere in the tail, and the charge the
    driver has not yet returned to the rail puts Z at (i / C) J away from it at T, with

        J = integral over s from -inf to T of exp(-integral_s^T g(u) / C du) ds.

    A driver that stays fully on holds Z at i / g, which an ideal switch opened at T - (J - C/g) also leaves,
    so the release is J - C/g before T. Timed from the input midpoint, w/2 after the ramp start:

        t_release = d + w/2 + C/g - J,   C = load + junction at the driven rail.

    With tau = T - s, integral_s^T g(u) du is g tau**2 / 2w inside the fall and g (tau - w/2) before it.
    The part of J inside the fall is integrated numerically in picoseconds, independent of the closed form in the
    product. The part before it is exp(-g w / 2C) C / g, taken in closed form because quadrature out to infinity
    loses most of it once C / g spans tens of ramps.
    """
    c = load + junction_by_hand(driver, edge)
    g = driver.conductance
    w = ramp / PS
    k = g / c * PS

    inside, _ = integrate.quad(lambda tau: math.exp(-k * tau * tau / (2 * w)), 0.0, w, epsabs=0.0, epsrel=1e-12, limit=200)
    before = math.exp(-k * w / 2) / k
    j = (inside + before) * PS
    return driver.delay(edge) + ramp / 2 + c / g - j


def late_by_hand(driver, edge, ramp, load):
    # the conductance steps to zero the edge's delay after the end of the straight ramp, which ends w/2 after its midpoint
    return ramp / 2 + driver.delay(edge)


HAND = {"instant": instant_by_hand, "stack": stack_by_hand, "linear": linear_by_hand, "late": late_by_hand}


def by_hand(driver, edge, slew, load):
    return HAND[driver.kind](driver, edge, ramp_by_hand(slew), load)


def limit_by_hand(driver, edge, slew):
    """The release as the load grows without bound.

    Against a large C the linear fall of g over the ramp holds Z until the middle of the fall, and on a straight ramp
    that lies the edge's delay after the input midpoint. The other releases do not depend on the load.
    """
    if driver.kind == "linear":
        return driver.delay(edge)
    return by_hand(driver, edge, slew, math.inf)


def misses(driver, result, slews=None):
    """Limits not within BOUND of the hand answer in the limit of a large load, or not converged, and the edges whose
    solver, opening or held-run check missed. slews, where given, picks the slews looked at."""
    found = [f"{edge}: {miss}" for edge, miss in sorted({**result.solver_misses, **result.opening_misses, **result.held_misses}.items())]
    for (edge, slew), limit in sorted(result.limits.items()):
        if slews is not None and slew not in slews:
            continue
        error = limit.c_inf - limit_by_hand(driver, edge, slew)
        if not (limit.converged and abs(error) <= BOUND):
            found.append(
                f"{edge} slew {slew * 1e12:.1f} ps, loads to {limit.largest_multiple:.0f}L: limit {limit.c_inf * 1e12:.3f} ps, "
                f"error {error * 1e12:.3f} ps, converged {limit.converged} {limit.reasons}"
            )
    return found


# the kit's ramps and loads


def corner_grid(kit, corner):
    """Every ramp of each kit cell at a corner, and the largest load of each cell's disable tables."""
    ramps, loads = [], []
    for cell in kit.cells:
        liberty_cell = corner.primary.cell(cell.name)
        index_1, _ = characterise.kit_grid(liberty_cell, cell)
        ramps += [float(corner.header.waveform.edge(slew)[1][-1]) for slew in index_1]
        loads.append(characterise.kit_disable_load(liberty_cell, cell))
    return ramps, loads


@pytest.fixture(scope="module")
def kit():
    found = load_kit("sky130")
    corners = {corner.name: corner for corner in discover_corners(found.liberty_dir, found.liberty_glob)}
    grids = {name: corner_grid(found, corner) for name, corner in corners.items()}
    return SimpleNamespace(kit=found, corners=corners, grids=grids)


def linear_driver(corner):
    return Driver("linear", 1 / 8.4e3, 2e-15, LINEAR_DELAYS, vdd=corner.header.voltage)


# runs, one per driver


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    return Pool(tmp_path_factory.mktemp("synthetic"), jobs=2, progress=io.StringIO())


@pytest.fixture(scope="module")
def instant(pool):
    # as the gate runs it, with the held runs at every slew and the limit between the two slews against the table
    setup, capacitance, result = run_synthetic(pool, INSTANT, INSTANT_SLEWS, INSTANT_LOADS, "full")
    return SimpleNamespace(driver=INSTANT, setup=setup, capacitance=capacitance, result=result)


@pytest.fixture(scope="module")
def stack(pool):
    setup, capacitance, result = run_synthetic(pool, STACK, STACK_SLEWS, STACK_LOADS, None)
    return SimpleNamespace(driver=STACK, setup=setup, capacitance=capacitance, result=result)


@pytest.fixture(scope="module")
def late(pool):
    setup, capacitance, result = run_synthetic(pool, LATE, LATE_SLEWS, LATE_LOADS, None)
    return SimpleNamespace(driver=LATE, setup=setup, capacitance=capacitance, result=result)


@pytest.fixture(scope="module")
def linear(pool, kit):
    """(a): the shortest and the longest ramp of ss_n40C_1v28, with L the largest disable load of its cells, at its supply."""
    corner = kit.corners[LINEAR_CORNER]
    ramps, loads = kit.grids[LINEAR_CORNER]
    driver = linear_driver(corner)
    slews = (synthetic_slew(min(ramps)), synthetic_slew(max(ramps)))
    chosen = (max(loads),)
    setup, capacitance, result = run_synthetic(pool, driver, slews, chosen, None)
    return SimpleNamespace(driver=driver, setup=setup, capacitance=capacitance, result=result, ramps=(min(ramps), max(ramps)), loads=chosen)


# the cases are the gate's


def test_the_gate_runs_the_instant_and_stack_cases_checked_here():
    assert cli.INSTANT == (INSTANT, INSTANT_SLEWS, INSTANT_LOADS)
    assert cli.STACK == (STACK, STACK_SLEWS, STACK_LOADS)
    assert cli.LATE == (LATE, LATE_SLEWS, LATE_LOADS)


def test_the_gate_runs_the_linear_case_checked_here(kit, linear):
    driver, slews, loads = cli.linear_case(kit.kit, kit.corners[LINEAR_CORNER])

    assert driver == linear.driver
    assert list(slews) == pytest.approx(list(linear.setup.index_1), rel=1e-12, abs=0)
    assert tuple(loads) == linear.loads
    assert linear.setup.disable_load == max(kit.grids[LINEAR_CORNER][1])


def test_the_kit_ramps_of_the_linear_cases(kit):
    shortest = min(min(ramps) for ramps, _ in kit.grids.values())
    longest = max(max(ramps) for ramps, _ in kit.grids.values())
    ramps, _ = kit.grids[LINEAR_CORNER]

    # the shortest ramp of every corner is the 16.7 ps of a 10 ps slew, so ss_n40C_1v28 holds it
    assert min(ramps) == shortest == pytest.approx(16.667e-12, rel=1e-4, abs=0)
    # 8.3 ns is the longest ramp of ss_n40C_1v28, not of the kit
    assert max(ramps) == pytest.approx(8.333e-9, rel=1e-4)
    assert longest == pytest.approx(16.667e-9, rel=1e-4)
    holding = tuple(sorted(name for name, (ramps, _) in kit.grids.items() if max(ramps) == pytest.approx(longest, rel=1e-6)))
    assert holding == LONGEST_RAMP_CORNERS


def test_synthetic_slews_give_the_kit_ramps(linear):
    for slew, ramp in zip(linear.setup.index_1, linear.ramps):
        assert ramp_by_hand(slew) == pytest.approx(ramp, rel=1e-9, abs=0)
        assert linear.setup.ramp(slew) == pytest.approx(ramp, rel=1e-9, abs=0)


# instant release


def test_instant_release_is_recovered_within_1ps(instant):
    # two slews and the slew between them, on both edges
    assert len(instant.result.limits) == 2 * (len(INSTANT_SLEWS) + 1)
    assert misses(INSTANT, instant.result) == []


def test_instant_held_runs_agree_with_the_limit(instant):
    checked = instant.result.held

    assert sorted((check["edge"], check["slew"]) for check in checked) == sorted((edge, slew) for edge in EDGES for slew in INSTANT_SLEWS)
    for check in checked:
        assert check["agreed"], check
        assert abs(check["t_held"] - INSTANT.delay(check["edge"])) <= BOUND


def test_instant_table_holds_its_own_limit_between_the_slews(instant):
    comparisons = instant.result.offgrid["comparisons"]

    assert instant.result.offgrid["scope"] == "full"
    assert sorted(miss.table for miss in comparisons) == ["cell_fall", "cell_rise"]
    assert [miss.probe.slew for miss in comparisons] == pytest.approx([755e-12, 755e-12], rel=1e-12, abs=0)
    assert all(miss.share <= 1.0 for miss in comparisons)


def test_instant_hand_answer_matches_expected_release():
    assert by_hand(INSTANT, "fall", 1.5e-9, 20e-15) == 45e-12
    assert by_hand(INSTANT, "fall", 1.5e-9, 20e-15) == expected_release(INSTANT, "fall", ramp_by_hand(1.5e-9), 20e-15)


def test_on_resistance_is_the_driver_conductance(instant):
    on_resistance = instant.capacitance.on_resistance

    assert on_resistance[0] == pytest.approx(8.4e3, rel=1e-3)
    assert on_resistance[1] == pytest.approx(8.4e3, rel=1e-3)


def test_output_capacitance_is_the_junction(instant):
    # cjo / (1 + v / vj)**m averaged over 0 to vdd, with vj = 0.7 V and m = 0.45
    vj, m, vdd = 0.7, 0.45, INSTANT.vdd
    mean = INSTANT.junction_capacitance * vj / ((1 - m) * vdd) * ((1 + vdd / vj) ** (1 - m) - 1)

    assert mean == pytest.approx(1.434e-15, rel=1e-3, abs=0)
    assert instant.capacitance.output[0] == pytest.approx(mean, rel=0.01, abs=0)
    assert instant.capacitance.output[1] == pytest.approx(mean, rel=0.01, abs=0)


def test_pull_resistances_and_driven_levels(instant):
    smallest = disable.first_loads(instant.setup)[0]
    assert smallest == pytest.approx(4 * max(INSTANT_LOADS), rel=1e-12, abs=0)

    # at 4L, 80 fF, 60 on-resistances (504 kOhm) already give 4 ramps of R C, so the ladder starts there
    fast = instant.result.points[("fall", 10e-12, smallest)]
    assert fast.resistances == pytest.approx([504e3 * 2 ** (k / 2) for k in range(11)], rel=1e-12)
    assert fast.v0 == pytest.approx(1.8 * fast.resistances / (fast.resistances + 8.4e3), rel=1e-4)

    rise = instant.result.points[("rise", 10e-12, smallest)]
    assert rise.v0 == pytest.approx(1.8 * 8.4e3 / (rise.resistances + 8.4e3), rel=1e-3)

    # at the slowest slew 504 kOhm still reaches 4 ramps at 4L
    slow = instant.result.points[("fall", 1.5e-9, smallest)]
    needed = 4 * ramp_by_hand(1.5e-9) / (smallest + instant.capacitance.output_written)
    assert slow.resistances[0] == pytest.approx(504e3, rel=1e-12)
    assert slow.resistances[0] >= needed


# linear release


def test_linear_release_at_the_shortest_ramp_of_ss_n40C_1v28_is_recovered_within_1ps(linear):
    assert linear.driver.vdd == 1.28
    assert len(linear.result.limits) == 4
    assert misses(linear.driver, linear.result, [float(linear.setup.index_1[0])]) == []


@pytest.mark.xfail(
    strict=True,
    reason=(
        "miss:synthetic:linear_small_load at the 8.33 ns ramp of ss_n40C_1v28, with L 170.23 fF, neither edge's limit over "
        "the load converges by 256L: the last doubling still moves the constant 7.85 ps against 1 ps, while the limit lies "
        "0.04 ps (0 to Z) and 0.04 ps (1 to Z) from the release and every point lies within 0.23 ps of the hand answer at its load"
    ),
)
def test_linear_release_at_the_longest_ramp_of_ss_n40C_1v28_is_recovered_within_1ps(linear):
    assert misses(linear.driver, linear.result, [float(linear.setup.index_1[-1])]) == []


def test_linear_points_follow_the_hand_answer_at_their_loads(linear):
    # the limit above misses only on its last-doubling rule, and each point meets the release at its own load
    for (edge, slew, load), point in linear.result.points.items():
        assert point.converged, (edge, slew, load, point.reasons)
        assert abs(point.constant - by_hand(linear.driver, edge, slew, load)) <= BOUND, (edge, slew, load)
    for (edge, slew), limit in linear.result.limits.items():
        assert abs(limit.c_inf - limit_by_hand(linear.driver, edge, slew)) <= 0.1 * BOUND, (edge, slew)


def test_linear_hand_answer_matches_expected_release(kit):
    driver = linear_driver(kit.corners[LINEAR_CORNER])
    ramp, load = 8.3333333e-9, 2.2314e-15
    for edge in EDGES:
        assert linear_by_hand(driver, edge, ramp, load) == pytest.approx(expected_release(driver, edge, ramp, load), rel=1e-9, abs=1e-17)


def test_linear_hand_answer_limits():
    driver = Driver("linear", 1 / 8.4e3, 2e-15, LINEAR_DELAYS, vdd=1.28)
    # a fall far shorter than C / g is an instant release at its own middle, w/2 after the start: d after the midpoint
    assert linear_by_hand(driver, "fall", 1e-16, 20e-15) == pytest.approx(50e-12, abs=1e-16)
    # a fall far longer than C / g lets go where g has fallen to C / (time left), about sqrt(w C / g) before its end
    w, c = 1e-6, 2e-15 + junction_by_hand(driver, "rise")
    sigma = math.sqrt(w * c * 8.4e3)
    assert linear_by_hand(driver, "rise", w, 2e-15) == pytest.approx(w / 2 + c * 8.4e3 - sigma * math.sqrt(math.pi / 2), rel=1e-9, abs=0)


LONGEST_RAMP_MISS = pytest.mark.xfail(
    strict=True,
    reason=(
        "miss:synthetic:linear_longest_ramp at the 16.7 ns ramp the limit over the load of neither edge converges by 256L "
        "at any of the three corners: the last doubling still moves the constant 3.99 ps at ss_100C_1v40 (L 1347.32 fF), "
        "9.93 ps at ss_n40C_1v35 (L 539.75 fF) and 7.80 ps at ss_n40C_1v40 (L 687.87 fF), against 1 ps, while the limits "
        "lie within 0.44 ps of the release; the solver check holds at reltol 1e-6 at 16L and again at 256L"
    ),
)


@pytest.mark.parametrize("corner_name", LONGEST_RAMP_CORNERS)
@LONGEST_RAMP_MISS
def test_linear_release_at_the_longest_ramp_of_the_kit(kit, tmp_path, corner_name):
    """(b): the 16.7 ns ramp, with L the largest disable load and the supply of a corner that holds it."""
    corner = kit.corners[corner_name]
    ramps, loads = kit.grids[corner_name]
    driver = linear_driver(corner)
    pool = Pool(tmp_path, jobs=2, progress=io.StringIO())

    _, _, result = run_synthetic(pool, driver, [synthetic_slew(max(ramps))], (max(loads),), None)

    assert misses(driver, result) == []


def test_linear_model_without_the_reciprocal_term_misses(linear):
    """(c) DE2 guard: left without its 1/R term, the residue fit misses the hand answer at the longest ramp by more than 1 ps.

    The reduced fit still passes the leave-out rule there (the allowed move is 2 % of constants over 50 ps), so only
    the hand answer tells the two models apart.
    """
    longest = float(np.max(linear.setup.index_1))
    smallest = disable.first_loads(linear.setup)[0]
    worst = {}
    for (edge, slew, load), point in linear.result.points.items():
        if slew != longest:
            continue
        expected = by_hand(linear.driver, edge, slew, load)
        reduced = disable.assess(copy.deepcopy(point), linear.setup.vdd, ("R", "R ln R"))

        assert point.model == disable.FULL_MODEL
        assert point.converged and abs(point.constant - expected) <= BOUND, (edge, load)
        assert reduced.converged, (edge, load, reduced.reasons)
        worst[edge] = max(worst.get(edge, 0.0), abs(reduced.constant - expected))
        if load == smallest:
            # measured 6.52 ps (1 to Z) and 6.55 ps (0 to Z) at 4L, falling to 0.1 ps at 256L
            assert abs(reduced.constant - expected) > BOUND, (edge, load, reduced.constant - expected)

    assert set(worst) == set(EDGES)
    assert all(value > BOUND for value in worst.values()), worst


# the linear release in the limit of a large load

LIMIT_DRIVER = Driver("linear", 1 / 8.4e3, 2e-15, LINEAR_DELAYS)


def hand_limit(driver, edge, ramp, base):
    """The limit over the load of the hand answer at 4L, 8L, 16L and doubling, as run_limits takes it."""
    loads = [4 * base, 8 * base, 16 * base]
    while True:
        points = [Point(edge, 0.0, load, np.ones(11), np.zeros(11), np.zeros(11), np.zeros(11)) for load in loads]
        for point in points:
            point.constant, point.converged = expected_release(driver, edge, ramp, point.load), True
        limit = assess_limit(Limit(edge, 0.0, base, points))
        load = next_load(limit)
        if load is None:
            return capped(limit)
        loads.append(load)


@pytest.mark.parametrize("edge", EDGES)
def test_the_hand_answer_at_a_2_5ns_ramp_and_78fF_reaches_its_limit_by_256L_but_for_the_last_doubling(edge):
    # beta = g w**2 / 24 = 3.10e-23 s F, which over 256L = 20.03 pF still moves c by about 1.55 ps
    limit = hand_limit(LIMIT_DRIVER, edge, 2.5e-9, 78.26e-15)

    assert limit.largest_multiple == 256
    assert abs(limit.c_inf - LIMIT_DRIVER.delay(edge)) <= 0.02e-12
    assert max(limit.moves) <= 0.02e-12
    assert limit.last_move == pytest.approx(1.54e-12, abs=0.01e-12)


@pytest.mark.xfail(
    strict=True,
    reason=(
        "miss:synthetic:linear_small_load the linear driver's hand answer at a 2.5 ns ramp with L 78.26 fF, taken at 4L to "
        "256L, does not meet the last-doubling rule: the last doubling still moves it 1.54 ps against 1 ps, while its limit "
        "lies within 0.02 ps of the release"
    ),
)
@pytest.mark.parametrize("edge", EDGES)
def test_the_hand_answer_at_a_2_5ns_ramp_and_78fF_converges_by_256L(edge):
    limit = hand_limit(LIMIT_DRIVER, edge, 2.5e-9, 78.26e-15)

    assert limit.converged, limit.reasons


def test_limit_release_by_hand():
    # a 1.5 ns slew makes a 2.5 ns ramp, whose end lies 1.25 ns after its midpoint
    ramp = ramp_by_hand(1.5e-9)
    cases = [(INSTANT, 30e-12, 45e-12), (STACK, 400e-12, 450e-12), (LIMIT_DRIVER, 0.0, 50e-12), (LATE, 1400e-12, 1450e-12)]
    for driver, rise, fall in cases:
        assert limit_release(driver, "rise", ramp) == pytest.approx(rise, abs=1e-21)
        assert limit_release(driver, "fall", ramp) == pytest.approx(fall, abs=1e-21)
        assert limit_release(driver, "rise", ramp) == pytest.approx(limit_by_hand(driver, "rise", 1.5e-9), abs=1e-21)


def test_limit_release_of_an_unknown_driver_fails():
    with pytest.raises(ValueError, match="no synthetic driver of kind 'other'"):
        limit_release(Driver("other", 1e-4, 2e-15, (0.0, 0.0)), "rise", 1e-9)


@pytest.mark.parametrize("edge", EDGES)
def test_the_linear_release_approaches_its_limit_as_the_load_grows(edge):
    ramp, load = 2.5e-9, 1e-12
    limit = limit_release(LIMIT_DRIVER, edge, ramp)
    junction = junction_by_hand(LIMIT_DRIVER, edge)
    beta = LIMIT_DRIVER.conductance * ramp**2 / 24

    near = expected_release(LIMIT_DRIVER, edge, ramp, load)
    far = expected_release(LIMIT_DRIVER, edge, ramp, 1000 * load)

    # 30 ps apart at 1 pF, and 0.031 ps at 1 nF, where the 1/C term is g w**2 / 24
    assert near - limit > 10e-12
    assert abs(far - limit) <= 0.1e-12
    assert (far - limit) * (1000 * load + junction) == pytest.approx(beta, rel=1e-3, abs=0)


# release errors


def error_result(converged=True, **checks):
    setup = synthetic_setup(LATE, LATE_SLEWS, LATE_LOADS)
    limits = {}
    for edge in EDGES:
        for k, slew in enumerate(LATE_SLEWS):
            limit = Limit(edge, slew, max(LATE_LOADS), [])
            limit.c_inf = limit_release(LATE, edge, ramp_by_hand(slew)) + (k + 1) * (0.1e-12 if edge == "rise" else -0.3e-12)
            limit.converged = converged
            limits[(edge, slew)] = limit
    return setup, Result(limits=limits, **checks)


def test_release_errors_are_the_limit_less_the_release_per_edge_and_slew():
    setup, result = error_result()

    errors = release_errors(LATE, setup, result)

    assert list(errors) == list(result.limits)
    assert [errors[("rise", slew)] for slew in LATE_SLEWS] == pytest.approx([0.1e-12, 0.2e-12], abs=1e-18)
    assert [errors[("fall", slew)] for slew in LATE_SLEWS] == pytest.approx([-0.3e-12, -0.6e-12], abs=1e-18)


@pytest.mark.parametrize("check", ["solver_misses", "opening_misses", "held_misses"])
def test_release_errors_are_missing_on_an_edge_that_missed_a_check(check):
    setup, result = error_result(**{check: {"fall": "missed"}})

    errors = release_errors(LATE, setup, result)

    assert all(math.isnan(errors[("fall", slew)]) for slew in LATE_SLEWS)
    assert all(np.isfinite(errors[("rise", slew)]) for slew in LATE_SLEWS)


def test_release_errors_are_missing_where_a_limit_did_not_converge():
    setup, result = error_result(converged=False)

    assert all(math.isnan(error) for error in release_errors(LATE, setup, result).values())


# stack node


def test_stack_release_is_recovered_within_1ps(stack):
    assert len(stack.result.limits) == 2 * len(STACK_SLEWS)
    assert misses(STACK, stack.result) == []


def test_stack_kick_vanishes_as_the_load_grows():
    # the kick puts at most 0.5 fF x 1.8 V = 0.9 fC on Z, which moves Z by 11 mV, 0.6 % of the supply, at 4L (80 fF and
    # the 2 fF junction), and by half of that for each doubling of the load
    charge = STACK.coupling_capacitance * STACK.vdd
    moves = [charge / (multiple * max(STACK_LOADS) + STACK.junction_capacitance) for multiple in (4, 8, 16)]

    assert moves[0] == pytest.approx(10.98e-3, rel=1e-3, abs=0)
    assert moves[0] / STACK.vdd < 0.01
    assert moves[1] / moves[0] == pytest.approx(0.5, rel=0.02) and moves[2] / moves[1] == pytest.approx(0.5, rel=0.02)
    assert by_hand(STACK, "rise", 60e-12, 20e-15) == expected_release(STACK, "rise", ramp_by_hand(60e-12), 20e-15) == 400e-12
    assert limit_release(STACK, "rise", ramp_by_hand(60e-12)) == 400e-12


@pytest.mark.xfail(
    strict=True,
    reason=(
        "miss:synthetic:stack_early_release a stack-node driver released 100 and 130 ps after the input midpoint, before "
        "the enable edge's kick has decayed, returns limits 4.18 to 4.25 ps below (0 to Z) and 5.10 to 5.12 ps above "
        "(1 to Z) its release times, though every limit converges by 16L and the held runs agree with them"
    ),
)
def test_stack_release_before_the_kick_decays(pool):
    _, _, result = run_synthetic(pool, EARLY_STACK, STACK_SLEWS, STACK_LOADS, None)

    assert misses(EARLY_STACK, result) == []


# late release


def test_late_release_is_recovered_within_1ps(late):
    assert len(late.result.limits) == 2 * len(LATE_SLEWS)
    assert misses(LATE, late.result) == []


def test_late_hand_answer_matches_expected_release():
    # 1.5 ns slew: a 2.5 ns ramp, so the release comes 1.25 ns plus the delay after the midpoint
    assert by_hand(LATE, "rise", 1.5e-9, 2e-15) == pytest.approx(1400e-12, rel=1e-12, abs=0)
    assert by_hand(LATE, "fall", 10e-12, 2e-15) == expected_release(LATE, "fall", ramp_by_hand(10e-12), 2e-15)


@pytest.mark.parametrize("run", ["instant", "late", "stack"])
def test_a_tail_opens_50ps_after_a_release_that_steps(request, run):
    case = request.getfixturevalue(run)
    for (edge, slew), opening in case.result.openings.items():
        release = by_hand(case.driver, edge, slew, 0.0)

        assert opening.gate == "gate"
        # the gate steps in 1 fs, so it settles at the release to the step of the held run
        assert opening.settled == pytest.approx(release, abs=0.01e-12)
        assert opening.time == pytest.approx(release + 50e-12, abs=0.01e-12)


def test_the_late_tails_open_after_a_tail_opened_50ps_after_the_ramp(late):
    for (edge, slew), opening in late.result.openings.items():
        assert opening.time > ramp_by_hand(slew) / 2 + 50e-12 + 100e-12


def test_the_linear_gate_settles_after_its_conductance_has_reached_zero(linear):
    # the gate falls from 1 V to 0 over the ramp over 0.75, so it is 5 % of the supply from 0 at (1 - 0.05 vdd) of that
    for (edge, slew), opening in linear.result.openings.items():
        ramp = ramp_by_hand(slew)
        start = linear.driver.delay(edge) - ramp / 2
        settled = start + (1 - 0.05 * linear.driver.vdd) * ramp / 0.75

        assert opening.settled == pytest.approx(settled, rel=1e-3, abs=0)
        assert opening.settled > start + ramp


# a swapped edge fails


@pytest.mark.parametrize("run", ["instant", "linear", "stack", "late"])
def test_each_edge_lies_nearer_its_own_release(request, run):
    case = request.getfixturevalue(run)
    for (edge, slew), limit in case.result.limits.items():
        own = abs(limit.c_inf - limit_by_hand(case.driver, edge, slew))
        other = abs(limit.c_inf - limit_by_hand(case.driver, OTHER[edge], slew))
        assert other - own > BOUND, (edge, slew, own, other)


# the gate in cli.synthetic_check

GATE_LINEAR = (Driver("linear", 1 / 8.4e3, 2e-15, LINEAR_DELAYS, vdd=1.28), (10e-12, 5e-9), (170.23e-15,))


def gate_result(driver, slews, loads, converged=True):
    """A result whose every limit sits on the driver's release in the limit of a large load."""
    setup = synthetic_setup(driver, slews, loads)
    limits = {}
    for edge in EDGES:
        for slew in setup.index_1:
            release = limit_release(driver, edge, setup.ramp(slew))
            points = [Point(edge, float(slew), load, np.ones(11), np.ones(11), np.ones(11), np.zeros(11)) for load in disable.first_loads(setup)]
            limit = Limit(edge, float(slew), disable.base_load(setup), points, c_inf=release, leave_out=(release, release), last_move=0.0)
            limit.converged = converged
            limits[(edge, float(slew))] = limit
    return setup, Result(solvers={edge: FIRST_SOLVER for edge in EDGES}, limits=limits)


def fake_gate(monkeypatch, errors=None, unconverged=None):
    """Runs of the four cases with hand-placed errors: errors maps (kind, edge) to an error at the slowest slew of that edge."""
    monkeypatch.setattr(cli, "linear_case", lambda kit, corner: GATE_LINEAR)

    def run(pool, driver, slews, loads, scope):
        setup, result = gate_result(driver, slews, loads)
        if unconverged and unconverged[0] == driver.kind:
            limit = result.limits[(unconverged[1], float(setup.index_1[-1]))]
            limit.converged = False
            limit.reasons = ["the last doubling of the load moves the constant 1.50 ps, over 1.00 ps"]
        return setup, None, result

    monkeypatch.setattr(cli, "run_synthetic", run)
    if errors is not None:

        def placed(driver, setup, result):
            found = {key: 0.0 for key in result.limits}
            for (kind, edge), error in errors.items():
                if kind == driver.kind:
                    found[(edge, float(setup.index_1[-1]))] = error
            return found

        monkeypatch.setattr(cli, "release_errors", placed)


CORNER = SimpleNamespace(name=LINEAR_CORNER)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("kind", ["instant", "linear", "stack", "late"])
def test_gate_passes_an_error_of_exactly_1ps(monkeypatch, capsys, kind, edge, sign):
    fake_gate(monkeypatch, errors={(kind, edge): sign * 1e-12})

    cli.synthetic_check(None, None, CORNER)

    assert f"{kind} release" in capsys.readouterr().out


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("kind", ["instant", "linear", "stack", "late"])
def test_gate_fails_an_error_of_1_001ps(monkeypatch, kind, edge, sign):
    fake_gate(monkeypatch, errors={(kind, edge): sign * 1.001e-12})

    with pytest.raises(SystemExit, match=rf"misses the {kind} synthetic driver by 1\.001 ps; no disable arc is written"):
        cli.synthetic_check(None, None, CORNER)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("kind", ["instant", "linear", "stack", "late"])
def test_gate_fails_a_limit_that_does_not_converge(monkeypatch, capsys, kind, edge):
    # the limit is the driver's release, so only its failed convergence can fail the gate
    fake_gate(monkeypatch, unconverged=(kind, edge))

    with pytest.raises(SystemExit, match=rf"misses the {kind} synthetic driver by inf ps"):
        cli.synthetic_check(None, None, CORNER)
    assert "    not converged: the last doubling of the load moves the constant 1.50 ps, over 1.00 ps" in capsys.readouterr().out


def test_gate_passes_when_every_limit_converges_on_its_release(monkeypatch):
    fake_gate(monkeypatch)

    cli.synthetic_check(None, None, CORNER)
