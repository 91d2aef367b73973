import math
import re
import subprocess
from types import SimpleNamespace

import pytest

from unfloat_audit import bench, disable, synthetic
from unfloat_audit.decks import number
from unfloat_audit.results import parse_output
from unfloat_audit.synthetic import Driver

DRIVER = Driver("instant", 1 / 8.4e3, 2e-15, (30e-12, 45e-12))
SLEWS = (10e-12, 1.5e-9)
LOADS = (2e-15, 20e-15)
OPTIONS = re.compile(r"^\.options reltol=\S+ ?", re.MULTILINE)


def counted(text):
    """The deck with the number of time points of each transient printed as points0, points1, ..."""
    lines, n = [], 0
    for line in text.splitlines():
        lines.append(line)
        if line.startswith("tran "):
            lines += [f"let points{n} = length(time)", f"print points{n}"]
            n += 1
    assert n, "the deck runs no transient"
    return "\n".join(lines) + "\n", n


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    assert result.returncode == 0, output[-2000:]
    return parse_output(output, name)


def time_points(folder, name, text):
    text, n = counted(text)
    values = simulate(folder, name, text)
    return [int(values[f"points{k}"]) for k in range(n)]


def with_reltol(text, reltol):
    """The deck with its .options line carrying another reltol, or none when reltol is None."""
    assert len(OPTIONS.findall(text)) == 1
    replacement = ".options " if reltol is None else f".options reltol={number(reltol)} "
    text = OPTIONS.sub(replacement, text)
    # a line left with .options alone is dropped
    return re.sub(r"^\.options *\n", "", text, flags=re.MULTILINE)


def with_control_option(text, reltol, where):
    """The deck without a reltol on its .options line and with `option reltol=...` inside .control.

    where is 'start' (the first command of .control, before the body's first reset) or 'before tran'.
    """
    text = with_reltol(text, None)
    command = f"option reltol={number(reltol)}"
    if where == "start":
        return text.replace(".control\n", f".control\n{command}\n", 1)
    head, tran, tail = text.partition("\ntran ")
    return f"{head}\n{command}{tran}{tail}"


def disable_text(reltol):
    """A disable deck of the instant synthetic driver: the run of the lowest resistance of each edge with its tail, fast slew."""
    setup = synthetic.synthetic_setup(DRIVER, SLEWS, LOADS)
    setup.extra = synthetic.parameters(DRIVER, "{enable_from < vdd/2 ? 1 : 0}", *synthetic.release_parameters(DRIVER, setup))
    capacitance = SimpleNamespace(output_written=1.434e-15, on_resistance={0: 8.4e3, 1: 8.4e3})
    ladders = disable.point_ladders(setup, capacitance, [SLEWS[0]], [LOADS[0]])
    runs = [disable.plan_runs({key: value})[0] for key, value in ladders.items()]
    openings = {("rise", SLEWS[0]): disable.Opening("gate", 30e-12, 30e-12), ("fall", SLEWS[0]): disable.Opening("gate", 45e-12, 45e-12)}
    deck, _ = disable.disable_deck(setup, capacitance, disable.Solver(reltol, 200), runs, openings=openings)
    assert f".options reltol={number(reltol)} vntol=1e-9 gmin=1e-15" in deck.text
    return deck.text


def arcs_text(reltol=None):
    """An arcs deck of the instant synthetic driver, held on, at the four grid points; reltol None keeps bench.RELTOL."""
    setup = synthetic.synthetic_setup(DRIVER, SLEWS, LOADS)
    deck, _ = bench.arcs_deck(setup, 8.4e3, 1.434e-15, bench.grid_points(SLEWS, LOADS), "arcs")
    # arcs.sp takes no extra lines, so the driver's parameters follow the include of its netlist
    include = re.search(r"^\.include .*$", deck.text, re.MULTILINE)
    text = deck.text[: include.end()] + "\n" + synthetic.parameters(DRIVER, "1", "1", "1e-12") + deck.text[include.end() :]
    assert f".options reltol={number(bench.RELTOL)}\n" in text
    return text if reltol is None else with_reltol(text, reltol)


# reltol changes the time points


def test_arcs_deck_reltol_changes_its_time_points(tmp_path):
    coarse = time_points(tmp_path, "arcs_1e-3", arcs_text(1e-3))
    fine = time_points(tmp_path, "arcs_1e-6", arcs_text(1e-6))

    # measured: the first transient takes 64 points at 1e-3 and 78 at 1e-6
    assert coarse[0] != fine[0]
    assert sum(fine) > sum(coarse)


@pytest.mark.parametrize(
    "coarse, fine",
    [
        pytest.param(
            1e-3,
            1e-6,
            marks=pytest.mark.xfail(
                strict=True,
                reason=(
                    "the disable deck's time points are set by its largest step (tau/divisions) and the breakpoints of "
                    "its grid source, not by reltol: reltol 1e-3 and 1e-6 both give 1164 and 1160 points here (1175 and 1170 at 1e-9); "
                    "reltol first changes them at 1e-9, so above that the solver check's rungs change the time points through their step alone"
                ),
            ),
        ),
        # the first and the tightest reltol that disable.check_solvers runs
        (disable.FIRST_SOLVER.reltol, disable.TIGHTEST_RELTOL / 10),
    ],
)
def test_disable_deck_reltol_changes_its_time_points(tmp_path, coarse, fine):
    first = time_points(tmp_path, "disable_coarse", disable_text(coarse))
    second = time_points(tmp_path, "disable_fine", disable_text(fine))

    assert len(first) == len(second) == 2
    assert first != second


# an option set in .control does not survive reset


@pytest.mark.parametrize("deck, reltol", [("arcs", 1e-6), ("disable", 1e-9)])
def test_control_option_is_lost_after_reset_while_dot_options_holds(tmp_path, deck, reltol):
    text = arcs_text() if deck == "arcs" else disable_text(disable.FIRST_SOLVER.reltol)

    default = time_points(tmp_path, "default", with_reltol(text, None))
    dot_options = time_points(tmp_path, "dot_options", with_reltol(text, reltol))
    control_then_reset = time_points(tmp_path, "control_then_reset", with_control_option(text, reltol, "start"))
    control_after_reset = time_points(tmp_path, "control_after_reset", with_control_option(text, reltol, "before tran"))

    # the body resets the circuit before its first transient, and reset takes the options from the netlist again
    assert text.index("\nreset\n") < text.index("\ntran ")
    assert dot_options != default
    assert control_then_reset == default
    # set after the last reset before the first transient, the same command reaches the transients up to the next
    # reset, and is lost again after it
    resets = resets_before_each_tran(text)
    held = [k for k, count in enumerate(resets) if count == resets[0]]
    lost = [k for k, count in enumerate(resets) if count > resets[0]]
    assert held and lost
    assert [control_after_reset[k] for k in held] == [dot_options[k] for k in held]
    assert [control_after_reset[k] for k in lost] == [default[k] for k in lost]


def resets_before_each_tran(text):
    found, resets = [], 0
    for line in text.splitlines():
        if line.strip() == "reset":
            resets += 1
        elif line.startswith("tran "):
            found.append(resets)
    return found


# crossing interpolation on a coarse grid

R, C = 1e6, 1e-12
TAU = R * C
STEP_AT, STEP_RISE = 10e-9, 1e-12
FRACTION = bench.TAIL_FRACTION
# 0.01 ps for each ns of tau
TOLERANCE = 0.01e-12 * TAU / 1e-9


def exact_crossing():
    """The RC's crossing of FRACTION of the final level, in closed form.

    A ramp from 0 to 1 V over STEP_RISE, starting at STEP_AT, into R C leaves after its end
    v = 1 - (tau / tr)(exp(tr / tau) - 1) exp(-(t - STEP_AT) / tau), so v reaches FRACTION at
    t = STEP_AT + tau ln((tau / tr)(exp(tr / tau) - 1) / (1 - FRACTION)): tau ln(1 / (1 - FRACTION)) after the step,
    plus tr / 2 (and tr**2 / 24 tau) for its rise.
    """
    shift = TAU * math.log(TAU / STEP_RISE * math.expm1(STEP_RISE / TAU))
    return STEP_AT + shift + TAU * math.log(1 / (1 - FRACTION))


def trapezoidal_crossing(step):
    """The crossing of the RC as ngspice's trapezoidal rule computes it at a fixed step h, in closed form.

    Each step multiplies the distance to the final level by (1 - a/2) / (1 + a/2), a = h / tau, which is
    exp(-2 artanh(a / 2)): the computed tail decays with tau (a / 2) / artanh(a / 2), about tau (1 - a**2 / 12).
    The crossing comes tau ln(1 / (1 - FRACTION)) a**2 / 12 early, 33.3 ps at a = 1/50 and tau = 1 us, before
    the exponential interpolation; the first steps after the step input are shorter, so slightly less.
    """
    a = step / TAU
    decay = TAU * (a / 2) / math.atanh(a / 2)
    return exact_crossing() - TAU * math.log(1 / (1 - FRACTION)) + decay * math.log(1 / (1 - FRACTION))


def crossing_run(tmp_path, name, elements):
    step = TAU / 50
    lines = [
        f"crossing of a coarse transient: {name}",
        *elements,
        f"vthreshold threshold 0 {FRACTION}",
        ".control",
        "set numdgt=12",
        f"tran 1p {number(3 * TAU)} 0 {number(step)}",
        *disable.crossing("x", "rise", 1.0),
        ".endc",
        ".end",
    ]
    values = simulate(tmp_path, name, "\n".join(lines) + "\n")
    # the crossing falls between two points a whole coarse step apart
    assert values["x_tb"] - values["x_ta"] == pytest.approx(step, rel=1e-6)
    assert values["x_ta"] <= values["x_cross"] <= values["x_tb"]
    return step, values["x_cross"], values["x_when"]


RC = [f"vstep in 0 pwl(0 0 {number(STEP_AT)} 0 {number(STEP_AT + STEP_RISE)} 1)", "rpull in out 1meg", "cload out 0 1p"]


def test_crossing_interpolation_recovers_the_rc_crossing_on_a_coarse_grid(tmp_path):
    """Ideal RC at a largest step of tau/50: the interpolation meets the hand crossing of the trapezoidal solution.

    Measured: interpolated +0.58 ps, meas +10.35 ps from it; meas's straight line can be off by up to h**2 / 8 tau = 50 ps.
    """
    step, interpolated, meas = crossing_run(tmp_path, "rc", RC)
    expected = trapezoidal_crossing(step)
    print(f"RC, step tau/50: interpolated {(interpolated - expected) * 1e12:+.3f} ps, meas {(meas - expected) * 1e12:+.3f} ps")

    assert abs(interpolated - expected) <= 1e-12
    assert abs(meas - expected) > abs(interpolated - expected) + 5e-12


@pytest.mark.xfail(
    strict=True,
    reason=(
        "a bound of 0.01 ps for each ns of tau holds the interpolation to the exact RC crossing, but ngspice's trapezoidal rule at a step "
        "of tau/50 computes the tail itself 33.3 ps early (tau ln(1/0.36788) (h/tau)**2/12): measured interpolated "
        "-32.75 ps, meas -22.98 ps from the exact crossing, against 10 ps. Not a fault of disable.crossing, whose "
        "interpolation is within 0.58 ps of the trapezoidal crossing; the disable method subtracts a post-edge tail "
        "with the same tau and a similar step, which cancels most of this error"
    ),
)
def test_crossing_interpolation_within_a_hundredth_ps_per_ns_of_the_exact_rc_crossing(tmp_path):
    _, interpolated, meas = crossing_run(tmp_path, "rc_exact", RC)
    expected = exact_crossing()

    assert abs(interpolated - expected) <= TOLERANCE
    assert abs(meas - expected) > abs(interpolated - expected)


def test_crossing_interpolation_on_the_exact_exponential(tmp_path):
    """The RC's exact response, from a source that ngspice evaluates at each time point, with the same coarse step.

    With no integration error left, the interpolation is exact up to rounding (measured 3e-7 ps), while meas's
    straight line between the same two points is 50 ps late, about the worst h**2 / 8 tau.
    """
    delay = exact_crossing() - TAU * math.log(1 / (1 - FRACTION))
    elements = [f"vout out 0 exp(0 1 {delay:.15g} {number(TAU)} 1 1)"]
    step, interpolated, meas = crossing_run(tmp_path, "exponential", elements)
    expected = exact_crossing()
    print(f"exact exponential, step tau/50: interpolated {(interpolated - expected) * 1e12:+.6f} ps, meas {(meas - expected) * 1e12:+.3f} ps")

    assert abs(interpolated - expected) <= TOLERANCE / 1000
    assert abs(meas - expected) > TOLERANCE
    assert abs(meas - expected) <= step**2 / (8 * TAU) * 1.01
