from dataclasses import dataclass, field

import numpy as np

from .bench import START, TAIL_FRACTION, level
from .decks import alterparams, number, render, waveform_parameters
from .offgrid import BOUND_FRACTION, BOUND_SECONDS, Miss, Probe
from .pool import Deck
from .results import SimulationError
from .tables import interpolate

# the lowest pull resistance is PULL_RATIO on-resistances, which keeps V0 within about 1.6 % of the rail
PULL_RATIO = 60

# the lowest R times the load and the off-state output capacitance is at least RAMP_RATIO input ramps
RAMP_RATIO = 4

# eleven rungs a factor of root two apart span 32; more rungs over the same span keep a leave-out fit from swinging
LADDER_RATIO = 2**0.5
LADDER_COUNT = 11
TAIL_SPANS = 3
HOLD_CONDUCTANCE = 1.0
HOLD_FALL = 1e-14
OPEN_RESISTANCE = 1e15
HELD_WINDOW = 5e-9
GRID_RAMP_STEPS = 101
GRID_TAIL_POINTS = 24
GRID_FIRST = 1e-12
RAIL_TOLERANCE = 0.02
AGREE_SECONDS = 1e-12
AGREE_FRACTION = 0.02
SOLVER_AGREE = 0.2e-12
TIGHTEST_RELTOL = 1e-8

# a tail opens 50 ps after the released device's gate has settled within 5 % of the supply of its off level
SETTLE_FRACTION = 0.05
OPENING_MARGIN = 50e-12

# an opening this much later must move no constant of the opening check point by more than OPENING_AGREE
OPENING_DELAY = 500e-12
OPENING_AGREE = 0.2e-12

# disable rise is 0 to Z and fall is 1 to Z, as OpenSTA reads three_state_disable
DRIVEN = {"rise": 0, "fall": 1}

TERMS = {
    "R": lambda x: x,
    "R ln R": lambda x: x * np.log(x),
    "1/R": lambda x: 1 / x,
}
FULL_MODEL = ("R", "R ln R", "1/R")


@dataclass(frozen=True)
class Solver:
    """Relative tolerance, and the largest time step as a fraction of the pull time constant."""

    reltol: float
    divisions: int

    def tighter(self):
        return Solver(float(f"{self.reltol / 10:.3g}"), self.divisions * 2)

    @property
    def name(self):
        return f"reltol {self.reltol:.0e}, step tau/{self.divisions}"


# reltol 1e-5 put single crossings up to 9.3 ps off on ebufn_1, so the search starts one decade tighter
FIRST_SOLVER = Solver(1e-6, 200)


@dataclass(frozen=True)
class Run:
    """A disable transient and its post-edge tail, one instance of the cell each, sharing the transient.

    delay opens the tail that much later than the measured opening, for the opening check.
    """

    edge: str
    slew: float
    load: float
    resistance: float
    delay: float = 0.0


@dataclass(frozen=True)
class Held:
    """Z held at the V0 of one pull resistance through the enable edge: the driver's current and the released gate."""

    edge: str
    slew: float
    resistance: float


@dataclass(frozen=True)
class Opening:
    """The released output device's gate, when it settled near its off level and when the held current fell, from the input midpoint."""

    gate: str
    settled: float
    held: float

    @property
    def time(self):
        return self.settled + OPENING_MARGIN


@dataclass
class Fit:
    model: tuple
    constant: float
    coefficients: np.ndarray
    residual: float


@dataclass
class Point:
    edge: str
    slew: float
    load: float
    resistances: np.ndarray
    v0: np.ndarray
    crossing: np.ndarray
    tail: np.ndarray
    opening_current: np.ndarray = None
    constant: float = np.nan
    model: tuple = ()
    residual: float = np.nan
    leave_out: tuple = (np.nan, np.nan)
    converged: bool = False
    reasons: list = field(default_factory=list)

    @property
    def residue(self):
        return self.crossing - self.tail

    @property
    def moves(self):
        return tuple(abs(value - self.constant) for value in self.leave_out)

    @property
    def allowed(self):
        return max(AGREE_SECONDS, AGREE_FRACTION * abs(self.constant))

    def rail_deficit(self, vdd):
        return float(np.max(np.abs(self.v0 - vdd * DRIVEN[self.edge])) / vdd)


def ladder_base(on_resistance):
    return float(f"{PULL_RATIO * on_resistance:.3g}")


def ladder(base, ramp, capacitance):
    """LADDER_COUNT pull resistances LADDER_RATIO apart, starting at the first rung of base times LADDER_RATIO**n that reaches RAMP_RATIO ramps."""
    n = 0
    while base * LADDER_RATIO**n * capacitance < RAMP_RATIO * ramp:
        n += 1
    return [base * LADDER_RATIO ** (n + k) for k in range(LADDER_COUNT)]


def point_ladder(setup, capacitance, edge, slew, load):
    base = ladder_base(capacitance.on_resistance[DRIVEN[edge]])
    return ladder(base, setup.ramp(slew), load + capacitance.output_written)


def point_ladders(setup, capacitance, slews, loads):
    """Pull resistances of every (edge, slew, load) point."""
    return {
        (edge, float(slew), float(load)): point_ladder(setup, capacitance, edge, slew, load)
        for edge in DRIVEN
        for slew in slews
        for load in loads
    }


def plan_runs(ladders, delay=0.0):
    return [Run(edge, slew, load, r, delay) for (edge, slew, load), chosen in ladders.items() for r in chosen]


def time_grid(setup):
    """PWL points of an unconnected source, so the solver steps finely through the input ramp and coarsens along the tail.

    A step that follows a breakpoint is cut to a tenth of the gap to the next one.
    """
    last = waveform_parameters(len(setup.header.waveform.levels))[-1]
    points = [f"{{t0+{number(k / GRID_RAMP_STEPS)}*{last}}} 0" for k in range(GRID_RAMP_STEPS + 1)]
    points += [f"{{t0+{last}+{number(GRID_FIRST * 2**k)}}} 0" for k in range(GRID_TAIL_POINTS)]
    return "0 0 " + " ".join(points)


def midpoint_expression(setup):
    levels = setup.header.waveform.levels
    names = waveform_parameters(len(levels))
    upper = int(np.searchsorted(levels, 0.5))
    if levels[upper] == 0.5:
        return f"t0+{names[upper]}"
    lower = upper - 1
    share = (0.5 - levels[lower]) / (levels[upper] - levels[lower])
    return f"t0+{names[lower]}+{number(share)}*({names[upper]}-{names[lower]})"


def midpoint(setup, slew):
    """Time of the input midpoint from the start of the deck, as midpoint_expression puts it."""
    levels, times = setup.header.waveform.edge(slew)
    return START + float(np.interp(0.5, levels, times))


def edge_values(setup, edge, slew, hold_until):
    cell = setup.cell
    driven = DRIVEN[edge]
    return {
        **setup.waveform_values(slew),
        "data_level": level(setup, cell.data_level(driven)),
        "enable_from": level(setup, cell.enable_level(True)),
        "enable_to": level(setup, cell.enable_level(False)),
        "pull_level": level(setup, 1 - driven),
        "hold_until": hold_until,
    }


def crossing_sense(edge):
    return "rise" if DRIVEN[edge] == 0 else "fall"


def threshold_line(name, pull):
    # the threshold goes to a source at full precision; a number pasted into meas keeps six digits
    return f"alter vthreshold dc = {name}_v0 + {TAIL_FRACTION} * ({number(pull)} - {name}_v0)"


def crossing(name, edge, pull, node="out"):
    """Crossing of a node through the threshold, interpolated between time points at full precision.

    meas prints seven digits, 0.1 ps at a crossing 1 us out, so its result only locates the crossing. The tail
    crosses once, so the points on the starting side of the threshold are counted, and the last of them is
    joined to the next by a straight line in the logarithm of the distance to the final level. On a tail that
    is close to an exponential this is nearly exact, where a straight line in the voltage is off by about
    h**2 / 8 tau, 0.3 ps at a step of tau/400 and tau = 440 ns.
    """
    before = "lt" if edge == "rise" else "gt"
    final = number(pull)
    return [
        f"meas tran {name}_when when v({node})=v(threshold) {crossing_sense(edge)}=1",
        f"let {name}_dv = v({node}) - v(threshold)",
        f"let {name}_k = floor(mean({name}_dv {before} 0) * length({name}_dv) + 0.5)",
        f"let {name}_ta = time[{name}_k - 1]",
        f"let {name}_tb = time[{name}_k]",
        f"let {name}_la = ln(abs(v({node})[{name}_k - 1] - {final}))",
        f"let {name}_lb = ln(abs(v({node})[{name}_k] - {final}))",
        f"let {name}_lt = ln(abs(v(threshold)[0] - {final}))",
        f"let {name}_cross = {name}_ta + ({name}_la - {name}_lt) / ({name}_la - {name}_lb) * ({name}_tb - {name}_ta)",
        f"print {name}_ta {name}_tb {name}_cross",
    ]


def gate_node(setup, net):
    """The deck's node for a gate net of the tail instance: a port's own source, or the net inside the instance."""
    return setup.node(net) if net in setup.cell.ports else f"xtail.{net}"


def settling(setup, name, net, off):
    """Last time the gate lies more than SETTLE_FRACTION of the supply from its off level, and its first and last values.

    The last point outside the band is joined to the next by a straight line. A gate that never leaves the band,
    or never comes back into it, gives a time of no meaning, which the first and last values show.
    """
    node = gate_node(setup, net)
    band = number(SETTLE_FRACTION * setup.vdd)
    return [
        f"let {name}_distance = abs(v({node}) - {number(off)})",
        f"let {name}_outside = vecmax(({name}_distance gt {band}) * vector(length({name}_distance)))",
        f"let {name}_inside = {name}_outside + 1 - ({name}_outside eq length({name}_distance) - 1)",
        f"let {name}_settled = time[{name}_outside] + ({name}_distance[{name}_outside] - {band}) / "
        f"({name}_distance[{name}_outside] - {name}_distance[{name}_inside] + ({name}_outside eq {name}_inside)) * "
        f"(time[{name}_inside] - time[{name}_outside])",
        f"let {name}_first = v({node})[0]",
        f"let {name}_last = v({node})[length({name}_distance) - 1]",
        f"print {name}_first {name}_last {name}_settled",
    ]


def transient(stop, tau, solver):
    return f"tran 1p {number(stop)} 0 {number(tau / solver.divisions)}"


def loads_and_pulls(load, run_resistance, tail_resistance):
    return [
        f"alter cload={number(load)}",
        f"alter ctail={number(load)}",
        f"alter rpull={number(run_resistance)}",
        f"alter rtail={number(tail_resistance)}",
    ]


def run_lines(setup, solver, runs, names, openings, c_out):
    lines = []
    vdd = setup.vdd
    input_edge = "rise" if setup.cell.enable_level(False) else "fall"
    for (edge, slew, delay), group in grouped(runs, lambda run: (run.edge, run.slew, run.delay)):
        pull = level(setup, 1 - DRIVEN[edge])
        ramp = setup.ramp(slew)
        opened = midpoint(setup, slew) + openings[(edge, slew)].time + delay
        lines += [alterparams(edge_values(setup, edge, slew, opened)), "reset"]
        for run in sorted(group, key=lambda run: (run.load, run.resistance)):
            name = names[run]
            tau = run.resistance * (run.load + c_out)
            lines += loads_and_pulls(run.load, run.resistance, run.resistance)
            lines += ["op", f"let {name}_v0 = v(out)", f"print {name}_v0"]
            lines += [
                # the hold carries the pull current once the driver lets go, so its source sits that current over its conductance beyond V0
                f"alter vhold dc = {name}_v0 - ({number(pull)} - {name}_v0) / {number(run.resistance * HOLD_CONDUCTANCE)}",
                threshold_line(name, pull),
                transient(max(START + ramp, opened) + TAIL_SPANS * tau, tau, solver),
                f"meas tran {name}_mid when v(in_enable)={number(vdd / 2)} {input_edge}=1",
                f"meas tran {name}_held find v(tail) at={number(opened)}",
                f"let {name}_opened = {number(opened)}",
                f"print {name}_opened",
                *crossing(name, edge, pull),
                *crossing(f"{name}_tail", edge, pull, "tail"),
            ]
    return lines


def held_lines(setup, held, names):
    lines = []
    vdd = setup.vdd
    input_edge = "rise" if setup.cell.enable_level(False) else "fall"
    for item in held:
        name = names[item]
        ramp = setup.ramp(item.slew)
        stop = START + 2 * ramp + HELD_WINDOW
        step = min(10e-12, ramp / GRID_RAMP_STEPS)
        nets, off = setup.gates[item.edge]
        lines += [alterparams(edge_values(setup, item.edge, item.slew, 2 * stop)), "reset"]
        lines += loads_and_pulls(setup.index_2[0], item.resistance, OPEN_RESISTANCE)
        lines += [
            "op",
            f"let {name}_v0 = v(out)",
            f"print {name}_v0",
            f"alter vhold dc = {name}_v0",
            "op",
            f"let {name}_i0 = v(sense)",
            f"print {name}_i0",
            f"alter vthreshold dc = {number(1 - TAIL_FRACTION)} * {name}_i0",
            f"tran 1p {number(stop)} 0 {number(step)}",
            f"meas tran {name}_mid when v(in_enable)={number(vdd / 2)} {input_edge}=1",
            f"meas tran {name}_cross when v(sense)=v(threshold) cross=1",
        ]
        for k, net in enumerate(nets):
            lines += settling(setup, f"{name}_gate{k}", net, level(setup, off))
    return lines


def grouped(items, key):
    groups = {}
    for item in items:
        groups.setdefault(key(item), []).append(item)
    return sorted(groups.items())


def item_names(runs, held):
    names = {}
    for prefix, items in (("run", runs), ("held", held)):
        for k, item in enumerate(items):
            names[item] = f"{prefix}{k}"
    return names


def disable_deck(setup, capacitance, solver, runs=(), held=(), openings=None, label="disable"):
    """Disable transients with their post-edge tails, and held runs that find the openings, of one cell, corner and variant."""
    c_out = capacitance.output_written
    names = item_names(runs, held)
    if runs and openings is None:
        raise ValueError("runs need the openings of their edges and slews")
    lines = run_lines(setup, solver, runs, names, openings, c_out)
    lines += held_lines(setup, held, names)
    text = render(
        "disable.sp",
        **{**setup.common(), "reltol": number(solver.reltol)},
        tail_ports=" ".join("tail" if port == setup.cell.output else setup.node(port) for port in setup.cell.ports),
        start=number(START),
        waveform_parameters=" ".join(f"{k}=0" for k in waveform_parameters(len(setup.header.waveform.levels))),
        enable_edge=setup.edge("enable_from", "enable_to"),
        load=number(setup.index_2[0]),
        resistance="1meg",
        hold_conductance=number(HOLD_CONDUCTANCE),
        hold_fall=number(HOLD_FALL),
        grid=time_grid(setup),
        body="\n".join(lines),
    )
    return Deck(f"{label}.{setup.tag}", text), names


# meas's crossing, rounded to seven digits, must lie in the interval that the interpolation used
LOCATE_FRACTION = 1e-6


def located(values, name, deck):
    precise = measured(values, f"{name}_cross", deck)
    rough = measured(values, f"{name}_when", deck)
    slack = LOCATE_FRACTION * abs(rough)
    low, high = measured(values, f"{name}_ta", deck), measured(values, f"{name}_tb", deck)
    if not (low - slack <= rough <= high + slack and low <= precise <= high):
        raise SimulationError(
            f"{deck}: {name} crosses its threshold more than once, or not between {low:.9g} and {high:.9g} s "
            f"(meas {rough:.9g} s, interpolated {precise:.9g} s)"
        )
    return precise


def measured(values, name, deck):
    try:
        value = values[name]
    except KeyError:
        raise SimulationError(f"{deck}: measurement {name} missing from the ngspice output") from None
    if not np.isfinite(value):
        raise SimulationError(f"{deck}: measurement {name} is not a finite number")
    return value


def released_gate(setup, item, values, name, deck):
    """The one stack gate that starts away from its off level and ends within SETTLE_FRACTION of the supply of it, and when it settled."""
    nets, off = setup.gates[item.edge]
    off_level = level(setup, off)
    band = SETTLE_FRACTION * setup.vdd
    found = []
    for k, net in enumerate(nets):
        first = measured(values, f"{name}_gate{k}_first", deck)
        last = measured(values, f"{name}_gate{k}_last", deck)
        settled = measured(values, f"{name}_gate{k}_settled", deck)
        if abs(first - off_level) > band and abs(last - off_level) <= band:
            found.append((net, settled))
    if len(found) != 1:
        raise SimulationError(
            f"{deck}: {len(found)} of the output stack's gates ({', '.join(nets)}) turn off on the {item.edge} edge at slew "
            f"{item.slew:.4g} s, where one must settle within {100 * SETTLE_FRACTION:.0f} % of the supply of its off level"
        )
    return found[0]


def opening_current(v0, held):
    """Current that the cell still drives into the tail's hold when it opens.

    The hold's source sits the pull current over its conductance beyond V0, so a cell that has let go leaves Z at V0,
    and any current it still drives moves Z by that current over the conductance.
    """
    return abs(held - v0) * HOLD_CONDUCTANCE


def read_items(setup, values, names, deck):
    """V0, run crossing, tail crossing and opening current of each run, and the opening of each held run, from one deck's output.

    The run's crossing counts from the input midpoint and the tail's from its own opening, so their difference is
    what the cell adds to the tail.
    """
    result = {}
    for item, name in names.items():
        if isinstance(item, Run):
            v0 = measured(values, f"{name}_v0", deck)
            crossing = located(values, name, deck) - measured(values, f"{name}_mid", deck)
            tail = located(values, f"{name}_tail", deck) - measured(values, f"{name}_opened", deck)
            result[item] = (v0, crossing, tail, opening_current(v0, measured(values, f"{name}_held", deck)))
        else:
            mid = measured(values, f"{name}_mid", deck)
            gate, settled = released_gate(setup, item, values, name, deck)
            result[item] = Opening(gate, settled - mid, measured(values, f"{name}_cross", deck) - mid)
    return result


def fit_residue(resistances, residue, model):
    """Least squares of the residue over a constant and the model's terms; R is scaled to its geometric mean."""
    x = np.asarray(resistances) / np.exp(np.mean(np.log(resistances)))
    design = np.column_stack([np.ones_like(x)] + [TERMS[term](x) for term in model])
    if len(x) <= design.shape[1]:
        raise ValueError(f"{len(x)} resistances cannot fit {design.shape[1]} terms and test the fit")
    coefficients, *_ = np.linalg.lstsq(design, residue, rcond=None)
    residual = float(np.max(np.abs(design @ coefficients - residue)))
    return Fit(tuple(model), float(coefficients[0]), coefficients[1:], residual)


def assess(point, vdd, model=FULL_MODEL):
    """Constant term of the residue fit, with the leave-out and rail rules that make it a value."""
    point.converged = False
    point.model = tuple(model)
    values = np.concatenate([point.crossing, point.tail, point.v0, point.resistances])
    if not np.all(np.isfinite(values)):
        point.reasons = ["a measurement is not a finite number"]
        return point
    full = fit_residue(point.resistances, point.residue, model)
    low = fit_residue(point.resistances[1:], point.residue[1:], model)
    high = fit_residue(point.resistances[:-1], point.residue[:-1], model)
    point.constant, point.residual = full.constant, full.residual
    point.leave_out = (low.constant, high.constant)
    reasons = []
    deficit = point.rail_deficit(vdd)
    if deficit > RAIL_TOLERANCE:
        reasons.append(f"V0 {100 * deficit:.2f} % from the rail")
    worst = max(point.moves)
    if not worst <= point.allowed:
        reasons.append(f"leave-out moves the constant {worst * 1e12:.2f} ps, over {point.allowed * 1e12:.2f} ps")
    point.reasons = reasons
    point.converged = not reasons
    return point


def build_points(setup, ladders, measurements, deck="disable", delay=0.0):
    """Points of every ladder, from the runs whose tails opened delay after their measured opening."""
    points = {}
    for key, chosen in ladders.items():
        edge, slew, load = key
        found = []
        for resistance in chosen:
            run = Run(edge, slew, load, resistance, delay)
            if run not in measurements:
                raise SimulationError(f"{deck}: no run at {edge}, slew {slew:.4g} s, load {load:.4g} F, {resistance:.4g} Ohm")
            found.append(measurements[run])
        v0, crossing, tail, current = (np.array(column) for column in zip(*found))
        point = Point(edge, slew, load, np.array(chosen), v0, crossing, tail, current)
        points[key] = assess(point, setup.vdd)
    return points


def solver_move(coarse, fine):
    """Largest change of the full and leave-out constants between two solver settings at one point."""
    a = np.array([coarse.constant, *coarse.leave_out])
    b = np.array([fine.constant, *fine.leave_out])
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        return np.inf
    return float(np.max(np.abs(a - b)))


def check_ladders(setup, capacitance):
    """Ladders of the solver check: the slowest slew at the smallest load, where the release falls inside the longest ramp."""
    slew, load = float(np.max(setup.index_1)), float(np.min(setup.index_2))
    return point_ladders(setup, capacitance, [slew], [load])


def opening_ladders(setup, capacitance):
    """Ladders of the opening check: the fastest slew at the smallest load, where a gate that lags the input lags most against the ramp."""
    slew, load = float(np.min(setup.index_1)), float(np.min(setup.index_2))
    return point_ladders(setup, capacitance, [slew], [load])


def pair_constant(r_a, y_a, r_b, y_b):
    return (y_a * r_b - y_b * r_a) / (r_b - r_a)


def straight_line(points):
    """Mean intercept of the straight lines through the raw crossings at each point's two lowest resistances."""
    return float(np.mean([pair_constant(p.resistances[0], p.crossing[0], p.resistances[1], p.crossing[1]) for p in points]))


def disable_tables(setup, points):
    """cell_rise and cell_fall of three_state_disable on the setup's grid, and whether every point converged."""
    shape = (len(setup.index_1), len(setup.index_2))
    tables, converged = {}, {}
    for edge in DRIVEN:
        table = np.full(shape, np.nan)
        ok = True
        for i, slew in enumerate(setup.index_1):
            for j, load in enumerate(setup.index_2):
                point = points[(edge, float(slew), float(load))]
                table[i, j] = point.constant
                ok = ok and point.converged
        tables[f"cell_{edge}"] = table
        converged[f"cell_{edge}"] = ok
    return tables, converged


def curvature_shares(index_1, index_2, table):
    """Estimated bilinear error at each cell centre, as a share of the off-grid bound, from second differences."""
    f = np.asarray(table, dtype=float)

    def second(values, axis_values):
        h = np.diff(axis_values)
        result = np.zeros(len(axis_values))
        for k in range(1, len(axis_values) - 1):
            result[k] = 2 * ((values[k + 1] - values[k]) / h[k] - (values[k] - values[k - 1]) / h[k - 1]) / (h[k] + h[k - 1])
        if len(axis_values) > 2:
            result[0], result[-1] = result[1], result[-2]
        return result

    d1 = np.array([second(f[:, j], index_1) for j in range(f.shape[1])]).T
    d2 = np.array([second(f[i, :], index_2) for i in range(f.shape[0])])
    h1, h2 = np.diff(index_1), np.diff(index_2)
    shares = np.zeros((len(h1), len(h2)))
    for i in range(len(h1)):
        for j in range(len(h2)):
            along_1 = h1[i] ** 2 / 8 * np.max(np.abs(d1[i : i + 2, j : j + 2]))
            along_2 = h2[j] ** 2 / 8 * np.max(np.abs(d2[i : i + 2, j : j + 2]))
            centre = np.mean(f[i : i + 2, j : j + 2])
            shares[i, j] = (along_1 + along_2) / max(BOUND_SECONDS, BOUND_FRACTION * abs(centre))
    return shares


CENTRES_IN_CI = 3


def probe_points(index_1, index_2, tables, scope):
    """Off-grid probes of each edge: every one under 'full'; the last interval of each axis and three centres under 'ci'."""
    mid_1 = (index_1[:-1] + index_1[1:]) / 2
    mid_2 = (index_2[:-1] + index_2[1:]) / 2
    found = {}
    for edge in DRIVEN:
        chosen = []
        slew_rows = range(len(mid_1)) if scope == "full" else [len(mid_1) - 1]
        load_columns = range(len(mid_2)) if scope == "full" else [len(mid_2) - 1]
        for i in slew_rows:
            chosen += [Probe("slew", i, j, float(mid_1[i]), float(load)) for j, load in enumerate(index_2)]
        for j in load_columns:
            chosen += [Probe("load", i, j, float(slew), float(mid_2[j])) for i, slew in enumerate(index_1)]
        if scope == "full":
            cells = [(i, j) for i in range(len(mid_1)) for j in range(len(mid_2))]
        elif scope == "ci":
            shares = curvature_shares(index_1, index_2, tables[f"cell_{edge}"])
            order = np.argsort(-shares, axis=None, kind="stable")[:CENTRES_IN_CI]
            cells = [tuple(int(v) for v in np.unravel_index(k, shares.shape)) for k in order]
        else:
            raise ValueError(f"probe scope {scope!r} is neither 'full' nor 'ci'")
        chosen += [Probe("centre", i, j, float(mid_1[i]), float(mid_2[j])) for i, j in cells]
        found[edge] = chosen
    return found


def compare_probes(index_1, index_2, tables, found, points):
    """Interpolated disable tables against the fitted constant of direct runs at each probe point.

    A probe point that does not converge compares as a missing value, so it always misses.
    """
    result = []
    for edge, chosen in found.items():
        table = f"cell_{edge}"
        for probe in chosen:
            point = points[(edge, probe.slew, probe.load)]
            interpolated = interpolate(index_1, index_2, tables[table], probe.slew, probe.load)
            direct = point.constant if point.converged else np.nan
            result.append(Miss("disable", table, probe, interpolated, direct))
    return result


@dataclass
class Result:
    """Disable characterisation of one cell, corner and variant."""

    solvers: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)
    openings: dict = field(default_factory=dict)
    opening_checks: list = field(default_factory=list)
    points: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    converged: dict = field(default_factory=dict)
    offgrid: dict = None
    transients: int = 0
    solver_misses: dict = field(default_factory=dict)
    opening_misses: dict = field(default_factory=dict)

    @property
    def missed_edges(self):
        return set(self.solver_misses) | set(self.opening_misses)


def count_transients(runs, held=()):
    return len(runs) + len(held)


def measure_openings(jobs, pool, slews_of, known):
    """Openings at each edge and slew not yet in known, one held run each at the smallest load and the lowest rung of its ladder.

    jobs maps a key to (setup, capacitance) and slews_of a key to the slews wanted; known maps a key to the openings
    found so far, and gains the new ones. Returns the transients run per key.
    """
    decks, counts = [], {key: 0 for key in jobs}
    for key, (setup, capacitance) in jobs.items():
        load = float(np.min(setup.index_2))
        held = [
            Held(edge, float(slew), point_ladder(setup, capacitance, edge, slew, load)[0])
            for edge in DRIVEN
            for slew in slews_of[key]
            if (edge, float(slew)) not in known[key]
        ]
        if held:
            decks.append((key, disable_deck(setup, capacitance, FIRST_SOLVER, held=held, label="disable_openings")))
            counts[key] += count_transients((), held)
    if decks:
        print(f"disable openings: {len(decks)} deck(s)", flush=True)
        for (key, (deck, names)), values in zip(decks, pool.run([deck for _, (deck, _) in decks])):
            for item, opening in read_items(jobs[key][0], values, names, deck.name).items():
                known[key][(item.edge, item.slew)] = opening
    return counts


def check_solvers(jobs, pool, openings):
    """Tighten each edge's solver until the constants at its check points move by no more than SOLVER_AGREE.

    jobs maps a key to (setup, capacitance). An edge that no setting down to TIGHTEST_RELTOL holds keeps the
    setting whose move was least, for the report only, and is returned among the misses with the deck named, so
    that its arc is left out.
    """
    solvers = {}
    misses = {}
    checks = {key: [] for key in jobs}
    found = {}
    waiting = {(key, edge): FIRST_SOLVER for key in jobs for edge in DRIVEN}
    counts = {key: 0 for key in jobs}
    while waiting:
        decks, plans = [], []
        for (key, edge), solver in waiting.items():
            setup, capacitance = jobs[key]
            ladders = {k: v for k, v in check_ladders(setup, capacitance).items() if k[0] == edge}
            runs = plan_runs(ladders)
            for candidate in (solver, solver.tighter()):
                if (key, edge, candidate) in found:
                    continue
                deck, names = disable_deck(setup, capacitance, candidate, runs, openings=openings[key], label=f"disable_solver_{edge}_{candidate.reltol:.0e}")
                decks.append(deck)
                plans.append((key, edge, candidate, ladders, names, deck))
                counts[key] += count_transients(runs)
        print(f"disable solver check: {len(decks)} deck(s)", flush=True)
        for (key, edge, candidate, ladders, names, deck), values in zip(plans, pool.run(decks)):
            setup = jobs[key][0]
            found[(key, edge, candidate)] = (build_points(setup, ladders, read_items(setup, values, names, deck.name), deck.name), deck.name)
        for (key, edge), solver in list(waiting.items()):
            coarse, deck = found[(key, edge, solver)]
            fine, _ = found[(key, edge, solver.tighter())]
            moves = []
            for point_key, point in coarse.items():
                tighter = fine[point_key]
                move = solver_move(point, tighter)
                moves.append(move)
                checks[key].append(
                    {
                        "edge": edge,
                        "reltol": solver.reltol,
                        "divisions": solver.divisions,
                        "slew": point.slew,
                        "load": point.load,
                        "constants": [point.constant, *point.leave_out],
                        "tighter_constants": [tighter.constant, *tighter.leave_out],
                        "move": move,
                        "held": move <= SOLVER_AGREE,
                    }
                )
            move = max(moves)
            if move <= SOLVER_AGREE:
                solvers[(key, edge)] = solver
                del waiting[(key, edge)]
            elif solver.reltol <= TIGHTEST_RELTOL * 1.0001:
                tried = "; ".join(f"{row['reltol']:.0e}: {row['move'] * 1e12:.2f} ps" for row in checks[key] if row["edge"] == edge)
                misses[(key, edge)] = (
                    f"{deck}: no solver setting down to reltol {TIGHTEST_RELTOL:.0e} holds the {edge} disable constants "
                    f"within {SOLVER_AGREE * 1e12:.1f} ps (moves {tried})"
                )
                print(f"solver check missed: {misses[(key, edge)]}", flush=True)

                # the tightest setting is not the safest one: on ebufn_8 at tt, 1e-8 against 1e-9 moved 1.34 ps and a
                # grid transient at 1e-8 stopped with a time step too small, where 1e-7 against 1e-8 moved 0.21 ps
                least = min((row for row in checks[key] if row["edge"] == edge), key=lambda row: row["move"])
                solvers[(key, edge)] = Solver(least["reltol"], least["divisions"])
                del waiting[(key, edge)]
            else:
                waiting[(key, edge)] = solver.tighter()
    return solvers, checks, counts, misses


def judge_openings(result, later, deck_names):
    """Compare the constants at each edge's opening check point with the same point opened OPENING_DELAY later."""
    for edge, points in later.items():
        for key, point in points.items():
            base = result.points[key]
            move = solver_move(base, point)
            result.opening_checks.append(
                {
                    "edge": edge,
                    "slew": point.slew,
                    "load": point.load,
                    "delay": OPENING_DELAY,
                    "constants": [base.constant, *base.leave_out],
                    "later_constants": [point.constant, *point.leave_out],
                    "move": move,
                    "held": move <= OPENING_AGREE,
                }
            )
            if not move <= OPENING_AGREE:
                result.opening_misses[edge] = (
                    f"{deck_names[edge]}: opening the tails {OPENING_DELAY * 1e12:.0f} ps later moves the {edge} disable constants "
                    f"by {move * 1e12:.2f} ps, over {OPENING_AGREE * 1e12:.1f} ps (slew {point.slew * 1e12:.1f} ps, load "
                    f"{point.load * 1e15:.2f} fF; {', '.join(f'{v * 1e12:.2f}' for v in [base.constant, *base.leave_out])} ps against "
                    f"{', '.join(f'{v * 1e12:.2f}' for v in [point.constant, *point.leave_out])} ps)"
                )
                print(f"opening check missed: {result.opening_misses[edge]}", flush=True)


def run_disable(jobs, pool, scope="full"):
    """Openings, solver check, disable transients with their post-edge tails on the grid, the opening check, then
    direct runs off the grid where both edges converge.

    jobs maps a key to (setup, capacitance); the result maps the same key to a Result.
    """
    openings = {key: {} for key in jobs}
    counts = measure_openings(jobs, pool, {key: setup.index_1 for key, (setup, _) in jobs.items()}, openings)
    solvers, checks, solver_counts, misses = check_solvers(jobs, pool, openings)
    results = {
        key: Result(
            solvers={edge: solvers[(key, edge)] for edge in DRIVEN},
            checks=checks[key],
            openings=openings[key],
            transients=counts[key] + solver_counts[key],
            solver_misses={edge: misses[(key, edge)] for edge in DRIVEN if (key, edge) in misses},
        )
        for key in jobs
    }

    plans = {}
    decks = []
    opening_decks = {key: {} for key in jobs}
    for key, (setup, capacitance) in jobs.items():
        ladders = point_ladders(setup, capacitance, setup.index_1, setup.index_2)
        check = opening_ladders(setup, capacitance)
        plans[key] = (ladders, check)
        for edge in DRIVEN:
            solver = solvers[(key, edge)]
            runs = plan_runs({k: v for k, v in ladders.items() if k[0] == edge})
            for slew in setup.index_1:
                chosen = [run for run in runs if run.slew == float(slew)]
                decks.append((key, disable_deck(setup, capacitance, solver, chosen, openings=openings[key], label=f"disable_{edge}_{slew * 1e12:.4g}ps")))
                results[key].transients += count_transients(chosen)
            later = plan_runs({k: v for k, v in check.items() if k[0] == edge}, OPENING_DELAY)
            deck, names = disable_deck(setup, capacitance, solver, later, openings=openings[key], label=f"disable_opening_{edge}")
            decks.append((key, (deck, names)))
            opening_decks[key][edge] = deck.name
            results[key].transients += count_transients(later)
    print(f"disable grid and opening check: {len(decks)} deck(s)", flush=True)
    measured = {key: {} for key in jobs}
    outputs = pool.run([deck for _, (deck, _) in decks])
    for (key, (deck, names)), values in zip(decks, outputs):
        measured[key].update(read_items(jobs[key][0], values, names, deck.name))

    for key, (setup, capacitance) in jobs.items():
        ladders, check = plans[key]
        result = results[key]
        result.points = build_points(setup, ladders, measured[key], f"disable.{setup.tag}")
        result.tables, result.converged = disable_tables(setup, result.points)
        later = {
            edge: build_points(setup, {k: v for k, v in check.items() if k[0] == edge}, measured[key], opening_decks[key][edge], OPENING_DELAY)
            for edge in DRIVEN
        }
        judge_openings(result, later, opening_decks[key])

        # an edge whose solver or opening check missed is no value, however well its points fit
        for edge in result.missed_edges:
            result.converged[f"cell_{edge}"] = False

    check_offgrid(jobs, results, measured, pool, scope)
    return results


def check_offgrid(jobs, results, measured, pool, scope):
    """Direct disable runs between the index points of every cell whose tables converged on both edges."""
    if scope is None:
        return
    plans = {}
    for key, (setup, capacitance) in jobs.items():
        result = results[key]
        if not all(result.converged.values()):
            continue
        found = probe_points(setup.index_1, setup.index_2, result.tables, scope)
        ladders = {
            (edge, probe.slew, probe.load): point_ladder(setup, capacitance, edge, probe.slew, probe.load)
            for edge, chosen in found.items()
            for probe in chosen
        }
        plans[key] = (found, ladders)
    if not plans:
        return
    chosen_jobs = {key: jobs[key] for key in plans}
    slews = {key: sorted({slew for _, slew, _ in ladders}) for key, (_, ladders) in plans.items()}
    openings = {key: results[key].openings for key in plans}
    for key, count in measure_openings(chosen_jobs, pool, slews, openings).items():
        results[key].transients += count

    decks = []
    for key, (found, ladders) in plans.items():
        setup, capacitance = jobs[key]
        result = results[key]
        for edge in DRIVEN:
            runs = [run for run in plan_runs({k: v for k, v in ladders.items() if k[0] == edge}) if run not in measured[key]]
            for slew, group in grouped(runs, lambda run: run.slew):
                label = f"disable_offgrid_{edge}_{slew * 1e12:.4g}ps"
                decks.append((key, disable_deck(setup, capacitance, result.solvers[edge], group, openings=openings[key], label=label)))
            result.transients += count_transients(runs)
    print(f"disable off-grid check ({scope}): {len(decks)} deck(s)", flush=True)
    outputs = pool.run([deck for _, (deck, _) in decks])
    for (key, (deck, names)), values in zip(decks, outputs):
        measured[key].update(read_items(jobs[key][0], values, names, deck.name))
    for key, (found, ladders) in plans.items():
        setup, _ = jobs[key]
        result = results[key]
        points = build_points(setup, ladders, measured[key], f"disable_offgrid.{setup.tag}")
        comparisons = compare_probes(setup.index_1, setup.index_2, result.tables, found, points)
        result.offgrid = {"scope": scope, "comparisons": comparisons, "points": points}
