from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from .bench import START, TAIL_FRACTION, level
from .decks import alterparams, number, render, waveform_defaults, waveform_parameters
from .offgrid import BOUND_FRACTION, BOUND_SECONDS, MAX_ROUNDS, REFINE_SHARE, Miss, Probe
from .pool import Deck
from .results import SimulationError
from .tables import interpolate_1d_rows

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

# the limit over the load starts at these multiples of L, the largest load of the kit's disable table, and doubles
# the largest load while the limit has not converged, up to LOAD_CAP times L
LOAD_MULTIPLES = (4, 8, 16)
LOAD_CAP = 256

# a held run holds Z at V0 through the enable edge for a window that ends HELD_WINDOW after the input ramp, at the
# lowest rung of the ladder at the smallest load and at these multiples of it
HELD_WINDOW = 24e-9
HELD_MULTIPLES = (1, 2, 4)

# The grid source's breakpoints already put 101 points across the input ramp, so the held transient's largest step
# is a flat 10 ps. A step of a hundredth of a 16.7 ps ramp over the 24 ns window cost six times the CPU and moved
# t_held of ebufn_1 and einvp_1 at 10 ps by no more than 0.002 ps.
HELD_STEP = 10e-12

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
    load: float = 0.0


@dataclass(frozen=True)
class Opening:
    """The released output device's gate, when it settled near its off level, when the held current fell, and the
    held current's effective release time t_eff, each from the input midpoint."""

    gate: str
    settled: float
    held: float
    effective: float = np.nan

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
    """Held runs: the cell's current into Z held at V0, its effective release time and the released gate's settling.

    t_eff is the integral of (I - I_end) / (I0 - I_end) from the start of the transient to the end of the window,
    less the input midpoint, where I0 is the current at the start and I_end at the end. A current that steps from
    I0 to I_end at a time t gives t_eff = t.
    """
    lines = []
    vdd = setup.vdd
    input_edge = "rise" if setup.cell.enable_level(False) else "fall"
    for item in held:
        name = names[item]
        ramp = setup.ramp(item.slew)
        stop = START + ramp + HELD_WINDOW
        nets, off = setup.gates[item.edge]
        lines += [alterparams(edge_values(setup, item.edge, item.slew, 2 * stop)), "reset"]
        lines += loads_and_pulls(item.load, item.resistance, OPEN_RESISTANCE)
        lines += [
            "op",
            f"let {name}_v0 = v(out)",
            f"print {name}_v0",
            f"alter vhold dc = {name}_v0",
            "op",
            f"let {name}_i0 = v(sense)",
            f"print {name}_i0",
            f"alter vthreshold dc = {number(1 - TAIL_FRACTION)} * {name}_i0",
            f"tran 1p {number(stop)} 0 {number(HELD_STEP)}",
            f"meas tran {name}_mid when v(in_enable)={number(vdd / 2)} {input_edge}=1",
            f"meas tran {name}_cross when v(sense)=v(threshold) cross=1",
            f"meas tran {name}_charge integ v(sense) from=0 to={number(stop)}",
            f"let {name}_first = v(sense)[0]",
            f"let {name}_end = v(sense)[length(v(sense)) - 1]",
            f"let {name}_stop = time[length(time) - 1]",
            f"let {name}_effective = ({name}_charge - {name}_end * {name}_stop) / ({name}_first - {name}_end) - {name}_mid",
            f"print {name}_first {name}_end {name}_stop {name}_effective",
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
        waveform_parameters=waveform_defaults(len(setup.header.waveform.levels)),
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
            first, end = measured(values, f"{name}_first", deck), measured(values, f"{name}_end", deck)
            if not abs(first - end) > 0:
                raise SimulationError(f"{deck}: the held current of {name} does not change through the enable edge ({first:.6g} A)")
            effective = measured(values, f"{name}_effective", deck)
            result[item] = Opening(gate, settled - mid, measured(values, f"{name}_cross", deck) - mid, effective)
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


def edge_ladders(setup, capacitance, edge, slew, loads):
    """Pull resistances of one edge and slew at each load."""
    return {(edge, float(slew), float(load)): point_ladder(setup, capacitance, edge, slew, load) for load in loads}


def base_load(setup):
    """L, the largest load of the kit's disable table for the cell at the corner."""
    load = setup.disable_load
    if load is None or not np.isfinite(load) or not load > 0:
        raise ValueError(f"{setup.tag}: no largest disable load to scale the load ladder from")
    return float(load)


def first_loads(setup):
    return [multiple * base_load(setup) for multiple in LOAD_MULTIPLES]


@dataclass
class Limit:
    """Constants of one edge and slew at each load of the ladder, and their limit as the load grows without bound."""

    edge: str
    slew: float
    base: float
    points: list
    c_inf: float = np.nan
    coefficients: tuple = ()
    leave_out: tuple = (np.nan, np.nan)
    last_move: float = np.nan
    converged: bool = False
    reasons: list = field(default_factory=list)

    @property
    def loads(self):
        return np.array([point.load for point in self.points])

    @property
    def constants(self):
        return np.array([point.constant for point in self.points])

    @property
    def moves(self):
        return tuple(abs(value - self.c_inf) for value in self.leave_out)

    @property
    def allowed(self):
        return max(AGREE_SECONDS, AGREE_FRACTION * abs(self.c_inf))

    @property
    def largest_multiple(self):
        return float(self.loads[-1] / self.base)


def fit_load(loads, constants):
    """c_inf and the terms in 1/C of c(C) = c_inf + beta/C over three loads, and + gamma/C**2 over four or more.

    1/C is scaled to the smallest load, and beta and gamma are returned in seconds times farads and farads squared.
    """
    loads, constants = np.asarray(loads, dtype=float), np.asarray(constants, dtype=float)
    if loads.size < 2 or loads.size != constants.size:
        raise ValueError(f"{loads.size} loads and {constants.size} constants cannot fit a limit over the load")
    smallest = float(np.min(loads))
    x = smallest / loads
    order = 1 if loads.size <= 3 else 2
    design = np.column_stack([np.ones_like(x)] + [x**k for k in range(1, order + 1)])
    coefficients, *_ = np.linalg.lstsq(design, constants, rcond=None)
    return float(coefficients[0]), tuple(float(c * smallest**k) for k, c in enumerate(coefficients[1:], 1))


def assess_limit(limit):
    """The limit over the load with its leave-out, last-doubling and ladder rules."""
    limit.converged = False
    reasons = []
    for point in limit.points:
        if not point.converged:
            reasons.append(f"the ladder at {point.load * 1e15:.2f} fF does not converge ({'; '.join(point.reasons)})")
    constants = limit.constants
    if len(limit.points) < len(LOAD_MULTIPLES) or not np.all(np.isfinite(constants)):
        limit.reasons = reasons or [f"{len(limit.points)} loads with finite constants cannot give a limit"]
        return limit
    loads = limit.loads
    limit.c_inf, limit.coefficients = fit_load(loads, constants)
    limit.leave_out = (fit_load(loads[1:], constants[1:])[0], fit_load(loads[:-1], constants[:-1])[0])
    limit.last_move = float(abs(constants[-1] - constants[-2]))
    worst = max(limit.moves)
    if not worst <= limit.allowed:
        reasons.append(f"leaving a load out moves the limit {worst * 1e12:.2f} ps, over {limit.allowed * 1e12:.2f} ps")
    if not limit.last_move <= limit.allowed:
        reasons.append(f"the last doubling of the load moves the constant {limit.last_move * 1e12:.2f} ps, over {limit.allowed * 1e12:.2f} ps")
    limit.reasons = reasons
    limit.converged = not reasons
    return limit


def next_load(limit):
    """The doubled load for a limit that has not converged, or None where doubling cannot help or the cap is reached."""
    if limit.converged or not all(point.converged for point in limit.points):
        return None
    load = 2 * float(limit.loads[-1])
    return load if load <= LOAD_CAP * limit.base * (1 + 1e-9) else None


def capped(limit):
    """A limit left unconverged at LOAD_CAP times L gains that reason."""
    if not limit.converged and all(point.converged for point in limit.points) and limit.largest_multiple >= LOAD_CAP * (1 - 1e-9):
        limit.reasons.append(f"not converged by {LOAD_CAP}L ({LOAD_CAP * limit.base * 1e15:.1f} fF)")
    return limit


def run_limits(jobs, pool, solvers, openings, wanted, label="disable", known=None):
    """Limit over the load of each edge and slew in wanted[key], at LOAD_MULTIPLES times L first, doubling the
    largest load of each limit that has not converged, every key, edge and slew of a round in one pool call.

    known maps a key to points already run with the same solver, such as the solver check's, which are taken as
    they are. Returns the limits and the points by key, and the transients run per key.
    """
    loads = {key: {item: first_loads(jobs[key][0]) for item in items} for key, items in wanted.items()}
    points = {key: dict((known or {}).get(key, {})) for key in wanted}
    waiting = {key: {} for key in wanted}
    for key, found in loads.items():
        for item, chosen in found.items():
            missing = [load for load in chosen if (*item, load) not in points[key]]
            if missing:
                waiting[key][item] = missing
    limits = {key: {} for key in wanted}
    counts = {key: 0 for key in wanted}
    round_number = 0
    while True:
        round_number += 1
        decks = []
        for key, items in waiting.items():
            setup, capacitance = jobs[key]
            for (edge, slew), new_loads in sorted(items.items()):
                ladders = edge_ladders(setup, capacitance, edge, slew, new_loads)
                runs = plan_runs(ladders)
                deck_label = f"{label}_{edge}_{slew * 1e12:.4g}ps_{round_number}"
                decks.append((key, ladders, disable_deck(setup, capacitance, solvers[(key, edge)], runs, openings=openings[key], label=deck_label)))
                counts[key] += count_transients(runs)
        print(f"disable limit over the load, round {round_number}: {len(decks)} deck(s)", flush=True)
        outputs = pool.run([deck for _, _, (deck, _) in decks]) if decks else []
        for (key, ladders, (deck, names)), values in zip(decks, outputs):
            setup = jobs[key][0]
            points[key].update(build_points(setup, ladders, read_items(setup, values, names, deck.name), deck.name))
        waiting = {}
        for key, items in loads.items():
            setup = jobs[key][0]
            for item, chosen in items.items():
                edge, slew = item
                limit = assess_limit(Limit(edge, slew, base_load(setup), [points[key][(edge, slew, load)] for load in chosen]))
                limits[key][item] = limit
                load = next_load(limit)
                if load is not None:
                    chosen.append(load)
                    waiting.setdefault(key, {})[item] = [load]
                else:
                    capped(limit)
        if not waiting:
            return limits, points, counts


def fit_held(resistances, effective):
    """t_held of t_eff = t_held + k R + m / R through three or more resistances; R is scaled to the lowest."""
    resistances, effective = np.asarray(resistances, dtype=float), np.asarray(effective, dtype=float)
    if resistances.size < 3 or resistances.size != effective.size or len(set(resistances.tolist())) != resistances.size:
        raise ValueError(f"held runs at {resistances.size} distinct resistances cannot give t_held, k and m")
    x = resistances / np.min(resistances)
    design = np.column_stack([np.ones_like(x), x, 1 / x])
    coefficients, *_ = np.linalg.lstsq(design, effective, rcond=None)
    return float(coefficients[0])


def held_check(edge, slew, resistances, effective, limit):
    """t_held of one edge and slew against the limit over the load, within 1 ps or 2 % of c_inf."""
    record = {
        "edge": edge,
        "slew": slew,
        "resistances": [float(r) for r in resistances],
        "effective": [float(e) for e in effective],
        "t_held": np.nan,
        "c_inf": float(limit.c_inf),
        "difference": np.nan,
        "allowed": float(limit.allowed),
        "agreed": False,
    }
    if np.all(np.isfinite(effective)):
        record["t_held"] = fit_held(resistances, effective)
    if limit.converged and np.isfinite(record["t_held"]):
        record["difference"] = record["t_held"] - limit.c_inf
        record["agreed"] = bool(abs(record["difference"]) <= limit.allowed)
    return record


def check_ladders(setup, capacitance):
    """Ladders of the solver search: the slowest slew at the largest of the first loads."""
    slew = float(np.max(setup.index_1))
    return {key: value for edge in DRIVEN for key, value in edge_ladders(setup, capacitance, edge, slew, first_loads(setup)[-1:]).items()}


def opening_ladders(setup, capacitance):
    """Ladders of the opening check: the fastest slew at the smallest load of the ladder, where a gate that lags the
    input lags most against the ramp and the tail is shortest."""
    slew = float(np.min(setup.index_1))
    return {key: value for edge in DRIVEN for key, value in edge_ladders(setup, capacitance, edge, slew, first_loads(setup)[:1]).items()}


def offgrid_slews(index_1, scope):
    """Slews between the index points: the middle of every interval under 'full', of the last under 'ci', none under None."""
    middles = [float(v) for v in (np.asarray(index_1[:-1]) + np.asarray(index_1[1:])) / 2]
    if scope == "full":
        return middles
    if scope == "ci":
        return middles[-1:]
    if scope is None:
        return []
    raise ValueError(f"probe scope {scope!r} is neither 'full' nor 'ci'")


def held_slews(index_1, scope):
    """Slews of the held-run check: every slew, or the fastest and the slowest under 'ci'."""
    slews = [float(v) for v in index_1]
    return sorted({slews[0], slews[-1]}) if scope == "ci" else slews


def disable_tables(index_1, limits):
    """cell_rise and cell_fall of three_state_disable over the slew index, and whether every limit converged."""
    tables, converged = {}, {}
    for edge in DRIVEN:
        found = [limits[(edge, float(slew))] for slew in index_1]
        tables[f"cell_{edge}"] = np.array([limit.c_inf if limit.converged else np.nan for limit in found])
        converged[f"cell_{edge}"] = all(limit.converged for limit in found)
    return tables, converged


def compare_slews(index_1, tables, limits, slews):
    """Linear interpolation of each disable table against the limit over the load at each slew between the index points.

    A limit that did not converge compares as a missing value, so it always misses.
    """
    result = []
    for edge in DRIVEN:
        table = f"cell_{edge}"
        for slew in slews:
            i = int(np.searchsorted(index_1, slew)) - 1
            limit = limits[(edge, float(slew))]
            interpolated = float(interpolate_1d_rows(index_1, tables[table], slew))
            direct = limit.c_inf if limit.converged else np.nan
            result.append(Miss("disable", table, Probe("slew", i, 0, float(slew), np.nan), interpolated, direct))
    return result


@dataclass
class Result:
    """Disable characterisation of one cell, corner and variant."""

    solvers: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)
    openings: dict = field(default_factory=dict)
    opening_checks: list = field(default_factory=list)
    points: dict = field(default_factory=dict)
    limits: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    converged: dict = field(default_factory=dict)
    held: list = field(default_factory=list)
    offgrid: dict = None
    transients: int = 0
    solver_misses: dict = field(default_factory=dict)
    opening_misses: dict = field(default_factory=dict)
    held_misses: dict = field(default_factory=dict)
    index_1: np.ndarray = None

    @property
    def missed_edges(self):
        return set(self.solver_misses) | set(self.opening_misses) | set(self.held_misses)


def count_transients(runs, held=()):
    return len(runs) + len(held)


def held_plan(setup, capacitance, slews, checked):
    """Held runs of each edge and slew at the lowest rung of the ladder at the smallest load, and at HELD_MULTIPLES of it
    where the slew is checked."""
    load = first_loads(setup)[0]
    plan = {}
    for edge in DRIVEN:
        for slew in slews:
            lowest = point_ladder(setup, capacitance, edge, slew, load)[0]
            multiples = HELD_MULTIPLES if float(slew) in checked else HELD_MULTIPLES[:1]

            # the held tail carries no load, because a load on a node held through the hold's conductance delays the
            # held current by that time constant (1.65 ps at 1.65 pF and 1 S)
            plan[(edge, float(slew))] = [Held(edge, float(slew), lowest * multiple, 0.0) for multiple in multiples]
    return plan


def measure_held(jobs, pool, plans):
    """Held runs, a deck per key, edge and slew. The opening of each edge and slew comes from its lowest rung.

    Returns the openings and the t_eff of every held run by key, and the transients run per key.
    """
    decks, counts = [], {key: 0 for key in jobs}
    for key, plan in plans.items():
        setup, capacitance = jobs[key]
        for (edge, slew), held in sorted(plan.items()):
            label = f"disable_held_{edge}_{slew * 1e12:.4g}ps"
            decks.append((key, disable_deck(setup, capacitance, FIRST_SOLVER, held=held, label=label)))
            counts[key] += count_transients((), held)
    print(f"disable held runs: {len(decks)} deck(s)", flush=True)
    openings = {key: {} for key in jobs}
    found = {key: {} for key in jobs}
    for (key, (deck, names)), values in zip(decks, pool.run([deck for _, (deck, _) in decks])):
        found[key].update(read_items(jobs[key][0], values, names, deck.name))
    for key, plan in plans.items():
        for item, held in plan.items():
            openings[key][item] = found[key][held[0]]
    return openings, found, counts


def check_solvers(jobs, pool, openings):
    """Tighten each edge's solver until the constants at its check points move by no more than SOLVER_AGREE.

    jobs maps a key to (setup, capacitance). An edge that no setting down to TIGHTEST_RELTOL holds keeps the
    setting whose move was least, for the report only, and is returned among the misses with the deck named, so
    that its arc is left out. The points of each edge's chosen setting are returned too, for the limits to take up.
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
                checks[key].append(solver_record(edge, solver, point, tighter, move))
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
    chosen = {key: {} for key in jobs}
    for (key, edge), solver in solvers.items():
        chosen[key].update(found[(key, edge, solver)][0])
    return solvers, checks, counts, misses, chosen


def solver_record(edge, solver, point, tighter, move, confirming=False):
    return {
        "edge": edge,
        "reltol": solver.reltol,
        "divisions": solver.divisions,
        "slew": point.slew,
        "load": point.load,
        "constants": [point.constant, *point.leave_out],
        "tighter_constants": [tighter.constant, *tighter.leave_out],
        "move": move,
        "held": move <= SOLVER_AGREE,
        "confirming": confirming,
    }


def confirm_solvers(jobs, pool, results):
    """The solver check again at the slowest slew and the largest load used, where the limit went past the first loads.

    An edge whose constants there move by more than SOLVER_AGREE under the next tighter setting is a solver miss.
    Returns the transients run per key.
    """
    decks, counts = [], {key: 0 for key in jobs}
    for key, (setup, capacitance) in jobs.items():
        result = results[key]
        slew = float(np.max(setup.index_1))
        for edge in DRIVEN:
            limit = result.limits[(edge, slew)]
            load = float(limit.loads[-1])
            if edge in result.solver_misses or load <= first_loads(setup)[-1] * (1 + 1e-9):
                continue
            ladders = edge_ladders(setup, capacitance, edge, slew, [load])
            runs = plan_runs(ladders)
            tighter = result.solvers[edge].tighter()
            label = f"disable_solver_{edge}_{tighter.reltol:.0e}_{load / base_load(setup):.0f}L"
            decks.append((key, edge, ladders, disable_deck(setup, capacitance, tighter, runs, openings=result.openings, label=label)))
            counts[key] += count_transients(runs)
    if not decks:
        return counts
    print(f"disable solver check at the largest loads used: {len(decks)} deck(s)", flush=True)
    for (key, edge, ladders, (deck, names)), values in zip(decks, pool.run([deck for *_, (deck, _) in decks])):
        setup = jobs[key][0]
        result = results[key]
        [(point_key, fine)] = build_points(setup, ladders, read_items(setup, values, names, deck.name), deck.name).items()
        coarse = result.points[point_key]
        move = solver_move(coarse, fine)
        result.checks.append(solver_record(edge, result.solvers[edge], coarse, fine, move, confirming=True))
        if not move <= SOLVER_AGREE:
            result.solver_misses[edge] = (
                f"{deck.name}: a tighter solver moves the {edge} disable constants at slew {coarse.slew * 1e12:.1f} ps and "
                f"{coarse.load * 1e15:.1f} fF by {move * 1e12:.2f} ps, over {SOLVER_AGREE * 1e12:.1f} ps"
            )
            print(f"solver check missed: {result.solver_misses[edge]}", flush=True)
    return counts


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


def judge_held(result, found, plan):
    """t_held of every checked edge and slew against its limit; the first that misses takes its edge out."""
    for (edge, slew), held in sorted(plan.items()):
        if len(held) < len(HELD_MULTIPLES):
            continue
        limit = result.limits[(edge, slew)]
        record = held_check(edge, slew, [item.resistance for item in held], [found[item].effective for item in held], limit)
        result.held.append(record)
        if limit.converged and not record["agreed"] and edge not in result.held_misses:
            result.held_misses[edge] = (
                f"held runs at slew {slew * 1e12:.1f} ps give t_held {record['t_held'] * 1e12:.2f} ps against the limit over "
                f"the load {limit.c_inf * 1e12:.2f} ps, {abs(record['difference']) * 1e12:.2f} ps apart, over {record['allowed'] * 1e12:.2f} ps"
            )
            print(f"held-run check missed ({edge}): {result.held_misses[edge]}", flush=True)


def run_disable(jobs, pool, scope="full"):
    """Held runs and openings, the solver search, the limit over the load at every slew of the index and between its
    points with the opening check beside it, the solver check at the largest load used, the held-run check, and the
    slews between the index points against the written table.

    jobs maps a key to (setup, capacitance); the result maps the same key to a Result. scope 'full' checks every
    interval of the slew index and holds every slew; 'ci' the last interval, and the fastest and slowest slew; None
    checks no interval and holds every slew.
    """
    between = {key: offgrid_slews(setup.index_1, scope) for key, (setup, _) in jobs.items()}
    plans = {
        key: held_plan(setup, capacitance, [*map(float, setup.index_1), *between[key]], held_slews(setup.index_1, scope))
        for key, (setup, capacitance) in jobs.items()
    }
    openings, found, counts = measure_held(jobs, pool, plans)
    solvers, checks, solver_counts, misses, checked = check_solvers(jobs, pool, openings)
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

    # the opening check runs beside the first round of the limits, in the same pool
    opening_decks, later_runs = [], {}
    for key, (setup, capacitance) in jobs.items():
        for edge in DRIVEN:
            ladders = {k: v for k, v in opening_ladders(setup, capacitance).items() if k[0] == edge}
            later_runs[(key, edge)] = ladders
            deck, names = disable_deck(setup, capacitance, solvers[(key, edge)], plan_runs(ladders, OPENING_DELAY), openings=openings[key], label=f"disable_opening_{edge}")
            opening_decks.append((key, edge, deck, names))
            results[key].transients += count_transients(plan_runs(ladders, OPENING_DELAY))
    wanted = {key: [(edge, float(slew)) for edge in DRIVEN for slew in [*setup.index_1, *between[key]]] for key, (setup, _) in jobs.items()}
    with ThreadPoolExecutor(1) as side:
        opening_outputs = side.submit(pool.run, [deck for _, _, deck, _ in opening_decks])
        limits, points, limit_counts = run_limits(jobs, pool, solvers, openings, wanted, known=checked)
        opening_values = opening_outputs.result()

    for key, (setup, capacitance) in jobs.items():
        result = results[key]
        result.limits, result.points = limits[key], points[key]
        result.transients += limit_counts[key]
        result.tables, result.converged = disable_tables(setup.index_1, result.limits)
        later, names_of = {}, {}
        for (deck_key, edge, deck, names), values in zip(opening_decks, opening_values):
            if deck_key == key:
                later[edge] = build_points(setup, later_runs[(key, edge)], read_items(setup, values, names, deck.name), deck.name, OPENING_DELAY)
                names_of[edge] = deck.name
        judge_openings(result, later, names_of)
        judge_held(result, found[key], plans[key])

    for key, count in confirm_solvers(jobs, pool, results).items():
        results[key].transients += count

    # an edge whose solver, opening or held-run check missed is no value, however well its limits converge
    for key, result in results.items():
        for edge in result.missed_edges:
            result.converged[f"cell_{edge}"] = False

    refine_slews(jobs, pool, results, between, scope)
    return results


def split_slews(index_1, comparisons):
    """Slews of the probes whose interpolation misses the refinement target on either edge."""
    return sorted({c.probe.slew for c in comparisons if c.share > REFINE_SHARE} - {float(v) for v in index_1})


def new_probes(index_1, added, scope):
    """The middle of each interval that an added slew bounds; under 'ci' only the last interval's."""
    index_1 = np.asarray(index_1, dtype=float)
    middles = []
    for k in range(len(index_1) - 1):
        if index_1[k] in added or index_1[k + 1] in added:
            middles.append(float((index_1[k] + index_1[k + 1]) / 2))
    if scope == "ci":
        last = float((index_1[-2] + index_1[-1]) / 2)
        return [last] if last in middles else []
    return middles


def refine_slews(jobs, pool, results, between, scope):
    """The slews between the index points against the written tables, a slew that misses the refinement target
    joining the index, and the middles of the intervals it bounds run in turn, for up to MAX_ROUNDS comparisons.

    Every probe that is not an index point in the end is compared with the final tables.
    """
    index = {key: [float(v) for v in setup.index_1] for key, (setup, _) in jobs.items()}
    probes = {key: list(between[key]) for key in jobs}
    checked = {key: list(between[key]) for key in jobs}
    for round_number in range(1, MAX_ROUNDS + 1):
        added = {}
        for key, result in results.items():
            if not checked[key] or not all(result.converged.values()):
                continue
            comparisons = compare_slews(index[key], result.tables, result.limits, checked[key])
            split = split_slews(index[key], comparisons) if round_number < MAX_ROUNDS else []
            if split:
                index[key] = sorted(index[key] + split)
                result.tables, result.converged = disable_tables(index[key], result.limits)
                for edge in result.missed_edges:
                    result.converged[f"cell_{edge}"] = False
                added[key] = new_probes(index[key], set(split), scope)
        wanted = {key: slews for key, slews in added.items() if slews}
        if not wanted:
            break
        chosen = {key: jobs[key] for key in wanted}
        print(f"disable slew index refined, round {round_number}: {sum(map(len, wanted.values()))} new probe slew(s)", flush=True)
        plans = {key: held_plan(*jobs[key], slews, ()) for key, slews in wanted.items()}
        openings, _, counts = measure_held(chosen, pool, plans)
        for key in wanted:
            results[key].openings.update(openings[key])
            results[key].transients += counts[key]
        solvers = {(key, edge): results[key].solvers[edge] for key in wanted for edge in DRIVEN}
        items = {key: [(edge, slew) for edge in DRIVEN for slew in slews] for key, slews in wanted.items()}
        limits, points, limit_counts = run_limits(chosen, pool, solvers, {key: results[key].openings for key in wanted}, items, label="disable_refined")
        for key in wanted:
            results[key].limits.update(limits[key])
            results[key].points.update(points[key])
            results[key].transients += limit_counts[key]
            probes[key] += wanted[key]
            checked[key] = wanted[key]

    for key, result in results.items():
        result.index_1 = np.array(index[key])
        outside = [slew for slew in probes[key] if slew not in index[key]]
        if outside and all(result.converged.values()):
            result.offgrid = {"scope": scope, "comparisons": compare_slews(result.index_1, result.tables, result.limits, outside)}
