import copy
import io
import math
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import integrate

from unfloat_audit import characterise, cli, disable
from unfloat_audit.disable import FIRST_SOLVER, Point, Result
from unfloat_audit.kit import load_kit
from unfloat_audit.liberty import discover_corners
from unfloat_audit.pool import Pool
from unfloat_audit.results import SimulationError
from unfloat_audit.synthetic import Driver, expected_release, release_errors, run_synthetic, synthetic_setup, synthetic_slew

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
    # the enable edge kicks the stack node through the coupling capacitor at the input midpoint, and what reaches Z
    # decays through the driver with C / g, C the load and the junction (at most cjo). The release comes one delay
    # after the midpoint; when that delay is nine C / g or more (test_stack_kick_decays_before_the_release) the kick
    # has fallen below e**-9 of itself, so Z sits on its rail again and the release is the whole answer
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
    J is integrated numerically in picoseconds, independent of the closed form in the product.
    """
    c = load + junction_by_hand(driver, edge)
    g = driver.conductance
    w = ramp / PS
    k = g / c * PS

    def exponent(tau):
        return k * tau * tau / (2 * w) if tau <= w else k * (tau - w / 2)

    inside, _ = integrate.quad(lambda tau: math.exp(-exponent(tau)), 0.0, w, epsabs=0.0, epsrel=1e-12, limit=200)
    before, _ = integrate.quad(lambda tau: math.exp(-exponent(tau)), w, math.inf, epsabs=0.0, epsrel=1e-12, limit=200)
    j = (inside + before) * PS
    return driver.delay(edge) + ramp / 2 + c / g - j


def late_by_hand(driver, edge, ramp, load):
    # the conductance steps to zero the edge's delay after the end of the straight ramp, which ends w/2 after its midpoint
    return ramp / 2 + driver.delay(edge)


HAND = {"instant": instant_by_hand, "stack": stack_by_hand, "linear": linear_by_hand, "late": late_by_hand}


def by_hand(driver, edge, slew, load):
    return HAND[driver.kind](driver, edge, ramp_by_hand(slew), load)


def misses(driver, result):
    """Points whose fitted constant is not within BOUND of the hand answer, or that did not converge, and solver misses."""
    found = [f"{edge}: {miss}" for edge, miss in sorted({**result.solver_misses, **result.opening_misses}.items())]
    for (edge, slew, load), point in sorted(result.points.items()):
        error = point.constant - by_hand(driver, edge, slew, load)
        if not (point.converged and abs(error) <= BOUND):
            found.append(
                f"{edge} slew {slew * 1e12:.1f} ps load {load * 1e15:.2f} fF: fitted {point.constant * 1e12:.3f} ps, "
                f"error {error * 1e12:.3f} ps, converged {point.converged} {point.reasons}"
            )
    return found


# the kit's ramps and loads


def corner_grid(kit, corner):
    """Every ramp and the smallest and largest load of each kit cell at a corner."""
    ramps, loads = [], []
    for cell in kit.cells:
        index_1, index_2 = characterise.kit_grid(corner.primary.cell(cell.name), cell)
        ramps += [float(corner.header.waveform.edge(slew)[1][-1]) for slew in index_1]
        loads += [float(index_2[0]), float(index_2[-1])]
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
    setup, capacitance, result = run_synthetic(pool, INSTANT, INSTANT_SLEWS, INSTANT_LOADS, None)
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
    """(a): the shortest and the longest ramp of ss_n40C_1v28 at its smallest and largest load, at its supply."""
    corner = kit.corners[LINEAR_CORNER]
    ramps, loads = kit.grids[LINEAR_CORNER]
    driver = linear_driver(corner)
    slews = (synthetic_slew(min(ramps)), synthetic_slew(max(ramps)))
    chosen = (min(loads), max(loads))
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
    assert list(slews) == pytest.approx(list(linear.setup.index_1), rel=1e-12)
    assert tuple(loads) == linear.loads


def test_the_kit_ramps_of_the_linear_cases(kit):
    shortest = min(min(ramps) for ramps, _ in kit.grids.values())
    longest = max(max(ramps) for ramps, _ in kit.grids.values())
    ramps, _ = kit.grids[LINEAR_CORNER]

    # the shortest ramp of every corner is the 16.7 ps of a 10 ps slew, so ss_n40C_1v28 holds it
    assert min(ramps) == shortest == pytest.approx(16.667e-12, rel=1e-4)
    # 8.3 ns is the longest ramp of ss_n40C_1v28, not of the kit
    assert max(ramps) == pytest.approx(8.333e-9, rel=1e-4)
    assert longest == pytest.approx(16.667e-9, rel=1e-4)
    holding = tuple(sorted(name for name, (ramps, _) in kit.grids.items() if max(ramps) == pytest.approx(longest, rel=1e-6)))
    assert holding == LONGEST_RAMP_CORNERS


def test_synthetic_slews_give_the_kit_ramps(linear):
    for slew, ramp in zip(linear.setup.index_1, linear.ramps):
        assert ramp_by_hand(slew) == pytest.approx(ramp, rel=1e-9)
        assert linear.setup.ramp(slew) == pytest.approx(ramp, rel=1e-9)


# instant release


def test_instant_release_is_recovered_within_1ps(instant):
    assert len(instant.result.points) == 2 * len(INSTANT_SLEWS) * len(INSTANT_LOADS)
    assert misses(INSTANT, instant.result) == []


def test_straight_line_misses_where_the_tail_does_not(instant):
    # second review, case 2: V0 moves with R, so the straight line through the raw crossings is biased
    for edge in EDGES:
        for load in INSTANT_LOADS:
            point = instant.result.points[(edge, INSTANT_SLEWS[0], load)]
            release = INSTANT.delay(edge)

            assert abs(disable.straight_line([point]) - release) > 2 * BOUND
            assert abs(point.constant - release) <= BOUND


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

    assert mean == pytest.approx(1.434e-15, rel=1e-3)
    assert instant.capacitance.output[0] == pytest.approx(mean, rel=0.01)
    assert instant.capacitance.output[1] == pytest.approx(mean, rel=0.01)


def test_pull_resistances_and_driven_levels(instant):
    # fast slew, small load: 60 on-resistances (504 kOhm) already give 4 ramps of R C, so the ladder starts there
    fast = instant.result.points[("fall", 10e-12, 2e-15)]
    assert fast.resistances == pytest.approx([504e3 * 2 ** (k / 2) for k in range(11)], rel=1e-12)
    assert fast.v0 == pytest.approx(1.8 * fast.resistances / (fast.resistances + 8.4e3), rel=1e-4)

    rise = instant.result.points[("rise", 10e-12, 2e-15)]
    assert rise.v0 == pytest.approx(1.8 * 8.4e3 / (rise.resistances + 8.4e3), rel=1e-3)

    # slow slew, small load: the first rung of 504 kOhm times root two to a power with R C of 4 ramps or more
    slow = instant.result.points[("fall", 1.5e-9, 2e-15)]
    needed = 4 * ramp_by_hand(1.5e-9) / (2e-15 + instant.capacitance.output_written)
    first = 504e3 * 2 ** (math.ceil(2 * math.log2(needed / 504e3)) / 2)
    assert slow.resistances[0] == pytest.approx(first, rel=1e-12)
    assert slow.resistances[0] >= needed > slow.resistances[0] / 2**0.5


# linear release


def test_linear_release_at_ss_n40C_1v28_is_recovered_within_1ps(linear):
    assert linear.driver.vdd == 1.28
    assert len(linear.result.points) == 8
    assert misses(linear.driver, linear.result) == []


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
    assert linear_by_hand(driver, "rise", w, 2e-15) == pytest.approx(w / 2 + c * 8.4e3 - sigma * math.sqrt(math.pi / 2), rel=1e-9)


LONGEST_RAMP_MISS = pytest.mark.xfail(
    strict=True,
    reason=(
        "listed miss (b): at the 16.7 ns ramp the product's solver check misses, no reltol down to 1e-8 holding the rise "
        "constants within 0.2 ps; measured moves 1e-6/1e-7/1e-8: 2.85/0.21/0.60 ps at ss_100C_1v40 and 3.53/0.21/0.57 ps "
        "at ss_n40C_1v40. Every constant at these two corners lay within 0.53 ps of the hand answer"
    ),
)


@pytest.mark.parametrize(
    "corner_name",
    [
        pytest.param("ss_100C_1v40", marks=LONGEST_RAMP_MISS),
        "ss_n40C_1v35",
        pytest.param("ss_n40C_1v40", marks=LONGEST_RAMP_MISS),
    ],
)
def test_linear_release_at_the_longest_ramp_of_the_kit(kit, tmp_path, corner_name):
    """(b): the 16.7 ns ramp at the smallest and largest load and the supply of a corner that holds it."""
    assert corner_name in LONGEST_RAMP_CORNERS
    corner = kit.corners[corner_name]
    ramps, loads = kit.grids[corner_name]
    driver = linear_driver(corner)
    pool = Pool(tmp_path, jobs=2, progress=io.StringIO())

    _, _, result = run_synthetic(pool, driver, [synthetic_slew(max(ramps))], (min(loads), max(loads)), None)

    assert misses(driver, result) == []


def test_linear_model_without_the_reciprocal_term_misses(linear):
    """(c) DE2 guard: left without its 1/R term, the residue fit misses the longest-ramp hand answer by more than 1 ps.

    The reduced fit still passes the leave-out rule there (the allowed move is 2 % of constants over a nanosecond),
    so only the hand answer tells the two models apart.
    """
    longest = float(np.max(linear.setup.index_1))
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
        if load == max(linear.loads):
            # measured 17.0 ps (fall) and 17.2 ps (rise); at the smallest load 0.9 ps (fall) and 1.8 ps (rise)
            assert abs(reduced.constant - expected) > BOUND, (edge, load, reduced.constant - expected)

    assert set(worst) == set(EDGES)
    assert all(value > BOUND for value in worst.values()), worst


# stack node


def test_stack_release_is_recovered_within_1ps(stack):
    assert len(stack.result.points) == 2 * len(STACK_SLEWS) * len(STACK_LOADS)
    assert misses(STACK, stack.result) == []


def test_stack_kick_decays_before_the_release():
    # C / g at most (20 fF + 2 fF) x 2 kOhm = 44 ps; 400 ps is nine of them
    most = (max(STACK_LOADS) + STACK.junction_capacitance) / STACK.conductance
    assert most == pytest.approx(44e-12)
    assert min(STACK.delays) / most > 9
    assert by_hand(STACK, "rise", 60e-12, 20e-15) == expected_release(STACK, "rise", ramp_by_hand(60e-12), 20e-15) == 400e-12


@pytest.mark.xfail(strict=True, reason="release before the enable kick has decayed: the constant absorbs part of the kick")
def test_stack_release_before_the_kick_decays(pool):
    """Measured under the post-edge tail 3 to 10 ps below the release delay: rise -9.6 to -6.0 ps, fall -7.6 to -3.2 ps."""
    _, _, result = run_synthetic(pool, EARLY_STACK, STACK_SLEWS, STACK_LOADS, None)

    assert misses(EARLY_STACK, result) == []


# late release


def test_late_release_is_recovered_within_1ps(late):
    assert len(late.result.points) == 2 * len(LATE_SLEWS) * len(LATE_LOADS)
    assert misses(LATE, late.result) == []


def test_late_hand_answer_matches_expected_release():
    # 1.5 ns slew: a 2.5 ns ramp, so the release comes 1.25 ns plus the delay after the midpoint
    assert by_hand(LATE, "rise", 1.5e-9, 2e-15) == pytest.approx(1400e-12, rel=1e-12)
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

        assert opening.settled == pytest.approx(settled, rel=1e-3)
        assert opening.settled > start + ramp


# a swapped edge fails


@pytest.mark.parametrize("run", ["instant", "linear", "stack", "late"])
def test_each_edge_lies_nearer_its_own_release(request, run):
    case = request.getfixturevalue(run)
    for (edge, slew, load), point in case.result.points.items():
        own = abs(point.constant - by_hand(case.driver, edge, slew, load))
        other = abs(point.constant - by_hand(case.driver, OTHER[edge], slew, load))
        assert other - own > BOUND, (edge, slew, load, own, other)


# the gate in cli.synthetic_check

GATE_LINEAR = (Driver("linear", 1 / 8.4e3, 2e-15, LINEAR_DELAYS, vdd=1.28), (10e-12, 5e-9), (2.2314e-15, 170.23e-15))


def gate_result(driver, slews, loads, converged=True):
    """A result whose every point sits on the product's expected release."""
    setup = synthetic_setup(driver, slews, loads)
    points = {}
    for edge in EDGES:
        for slew in setup.index_1:
            for load in setup.index_2:
                key = (edge, float(slew), float(load))
                point = Point(*key, np.ones(11), np.ones(11), np.ones(11), np.zeros(11))
                point.constant = expected_release(driver, edge, setup.ramp(slew), load)
                point.leave_out = (point.constant, point.constant)
                point.converged = converged
                points[key] = point
    return setup, Result(solvers={edge: FIRST_SOLVER for edge in EDGES}, points=points)


def fake_gate(monkeypatch, errors=None, unconverged=None):
    """Runs of the four cases with hand-placed errors: errors maps (kind, edge) to an error at one point of that edge."""
    monkeypatch.setattr(cli, "linear_case", lambda kit, corner: GATE_LINEAR)

    def run(pool, driver, slews, loads, scope):
        setup, result = gate_result(driver, slews, loads)
        if unconverged and unconverged[0] == driver.kind:
            point = result.points[(unconverged[1], float(setup.index_1[-1]), float(setup.index_2[0]))]
            point.converged = False
            point.reasons = ["leave-out moves the constant"]
        return setup, None, result

    monkeypatch.setattr(cli, "run_synthetic", run)
    if errors is not None:

        def placed(driver, setup, result):
            found = {key: 0.0 for key in result.points}
            for (kind, edge), error in errors.items():
                if kind == driver.kind:
                    found[(edge, float(setup.index_1[-1]), float(setup.index_2[-1]))] = error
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
def test_gate_fails_a_point_that_does_not_converge(monkeypatch, kind, edge):
    # the point's constant is the expected release, so only its failed convergence can fail the gate
    fake_gate(monkeypatch, unconverged=(kind, edge))

    with pytest.raises(SystemExit, match=rf"misses the {kind} synthetic driver by inf ps"):
        cli.synthetic_check(None, None, CORNER)


def test_gate_passes_when_every_point_converges_on_its_release(monkeypatch):
    fake_gate(monkeypatch)

    cli.synthetic_check(None, None, CORNER)
