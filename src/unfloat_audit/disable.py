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

# V0 of a reference must repeat the V0 of its runs, since both come from the same operating point
V0_MATCH = 1e-6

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
class Reference:
    """The matched tail: driver held off, Z held at V0 until the hold opens at the start time."""

    edge: str
    load: float
    resistance: float


@dataclass(frozen=True)
class Run:
    edge: str
    slew: float
    load: float
    resistance: float


@dataclass(frozen=True)
class Held:
    """The driver's current into a source that holds Z at the V0 of one pull resistance."""

    edge: str
    slew: float
    resistance: float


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
    reference: np.ndarray
    constant: float = np.nan
    model: tuple = ()
    residual: float = np.nan
    leave_out: tuple = (np.nan, np.nan)
    converged: bool = False
    reasons: list = field(default_factory=list)

    @property
    def residue(self):
        return self.crossing - self.reference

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


def plan_items(ladders):
    runs = [Run(edge, slew, load, r) for (edge, slew, load), chosen in ladders.items() for r in chosen]
    references = sorted({Reference(run.edge, run.load, run.resistance) for run in runs}, key=reference_order)
    return runs, references


def reference_order(item):
    return (item.edge, item.load, item.resistance)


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


def edge_values(setup, edge, slew):
    cell = setup.cell
    driven = DRIVEN[edge]
    return {
        **setup.waveform_values(slew),
        "data_level": level(setup, cell.data_level(driven)),
        "enable_from": level(setup, cell.enable_level(True)),
        "enable_to": level(setup, cell.enable_level(False)),
        "pull_level": level(setup, 1 - driven),
        "hold_on": 0,
        "hold_until": START,
    }


def crossing_sense(edge):
    return "rise" if DRIVEN[edge] == 0 else "fall"


def threshold_line(name, pull):
    # the threshold goes to a source at full precision; a number pasted into meas keeps six digits
    return f"alter vthreshold dc = {name}_v0 + {TAIL_FRACTION} * ({number(pull)} - {name}_v0)"


def crossing(name, edge, pull):
    """Crossing of the output through the threshold, interpolated between time points at full precision.

    meas prints seven digits, 0.1 ps at a crossing 1 us out, so its result only locates the crossing. The tail
    crosses once, so the points on the starting side of the threshold are counted, and the last of them is
    joined to the next by a straight line in the logarithm of the distance to the final level. On a tail that
    is close to an exponential this is nearly exact, where a straight line in the voltage is off by about
    h**2 / 8 tau, 0.3 ps at a step of tau/400 and tau = 440 ns.
    """
    before = "lt" if edge == "rise" else "gt"
    final = number(pull)
    return [
        f"meas tran {name}_when when v(out)=v(threshold) {crossing_sense(edge)}=1",
        f"let {name}_dv = v(out) - v(threshold)",
        f"let {name}_k = floor(mean({name}_dv {before} 0) * length({name}_dv) + 0.5)",
        f"let {name}_ta = time[{name}_k - 1]",
        f"let {name}_tb = time[{name}_k]",
        f"let {name}_la = ln(abs(v(out)[{name}_k - 1] - {final}))",
        f"let {name}_lb = ln(abs(v(out)[{name}_k] - {final}))",
        f"let {name}_lt = ln(abs(v(threshold)[0] - {final}))",
        f"let {name}_cross = {name}_ta + ({name}_la - {name}_lt) / ({name}_la - {name}_lb) * ({name}_tb - {name}_ta)",
        f"print {name}_ta {name}_tb {name}_cross",
    ]


def transient(stop, tau, solver):
    return f"tran 1p {number(stop)} 0 {number(tau / solver.divisions)}"


def operating_point(name, load, resistance):
    return [f"alter cload={number(load)}", f"alter rpull={number(resistance)}", "op", f"let {name}_v0 = v(out)", f"print {name}_v0"]


def run_lines(setup, solver, runs, names, c_out):
    lines = []
    vdd = setup.vdd
    input_edge = "rise" if setup.cell.enable_level(False) else "fall"
    for (edge, slew), group in grouped(runs, lambda run: (run.edge, run.slew)):
        pull = level(setup, 1 - DRIVEN[edge])
        ramp = setup.ramp(slew)
        lines += [alterparams(edge_values(setup, edge, slew)), "reset"]
        for run in sorted(group, key=lambda run: (run.load, run.resistance)):
            name = names[run]
            tau = run.resistance * (run.load + c_out)
            lines += operating_point(name, run.load, run.resistance)
            lines += [
                threshold_line(name, pull),
                transient(START + ramp + TAIL_SPANS * tau, tau, solver),
                f"meas tran {name}_mid when v(in_enable)={number(vdd / 2)} {input_edge}=1",
                *crossing(name, edge, pull),
            ]
    return lines


def held_lines(setup, held, names):
    lines = []
    vdd = setup.vdd
    input_edge = "rise" if setup.cell.enable_level(False) else "fall"
    for item in held:
        name = names[item]
        ramp = setup.ramp(item.slew)
        values = edge_values(setup, item.edge, item.slew)
        step = min(10e-12, ramp / GRID_RAMP_STEPS)
        lines += [alterparams(values), "reset"]
        lines += operating_point(name, setup.index_2[0], item.resistance)
        lines += [
            alterparams({"hold_on": 1, "hold_until": 1}),
            "reset",
            f"alter cload={number(setup.index_2[0])}",
            f"alter rpull={number(OPEN_RESISTANCE)}",
            f"alter vhold dc = {name}_v0",
            "op",
            f"let {name}_i0 = v(sense)",
            f"print {name}_i0",
            f"alter vthreshold dc = {number(1 - TAIL_FRACTION)} * {name}_i0",
            f"tran 1p {number(START + 2 * ramp + HELD_WINDOW)} 0 {number(step)}",
            f"meas tran {name}_mid when v(in_enable)={number(vdd / 2)} {input_edge}=1",
            f"meas tran {name}_cross when v(sense)=v(threshold) cross=1",
        ]
    return lines


def reference_lines(setup, solver, references, names, c_out):
    lines = []
    cell = setup.cell
    disabled = level(setup, cell.enable_level(False))
    fastest = float(np.min(setup.index_1))
    for item in references:
        name = names[item]
        pull = level(setup, 1 - DRIVEN[item.edge])
        tau = item.resistance * (item.load + c_out)
        values = edge_values(setup, item.edge, fastest)
        lines += [alterparams(values), "reset"]
        lines += operating_point(name, item.load, item.resistance)
        lines += [
            alterparams({"enable_from": disabled, "enable_to": disabled, "hold_on": 1, "hold_until": START}),
            "reset",
            f"alter cload={number(item.load)}",
            f"alter rpull={number(item.resistance)}",
            # the hold carries the pull current, so its source sits that current over its conductance beyond V0
            f"alter vhold dc = {name}_v0 - ({number(pull)} - {name}_v0) / {number(item.resistance * HOLD_CONDUCTANCE)}",
            threshold_line(name, pull),
            transient(START + TAIL_SPANS * tau, tau, solver),
            *crossing(name, item.edge, pull),
        ]
    return lines


def grouped(items, key):
    groups = {}
    for item in items:
        groups.setdefault(key(item), []).append(item)
    return sorted(groups.items())


def item_names(references, runs, held):
    names = {}
    for prefix, items in (("ref", references), ("run", runs), ("held", held)):
        for k, item in enumerate(items):
            names[item] = f"{prefix}{k}"
    return names


def disable_deck(setup, capacitance, solver, references=(), runs=(), held=(), label="disable"):
    """Matched tails, disable transients and held-current runs of one cell, corner and variant."""
    c_out = capacitance.output_written
    names = item_names(references, runs, held)
    lines = reference_lines(setup, solver, references, names, c_out)
    lines += run_lines(setup, solver, runs, names, c_out)
    lines += held_lines(setup, held, names)
    text = render(
        "disable.sp",
        **{**setup.common(), "reltol": number(solver.reltol)},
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


def read_items(values, names, deck):
    """V0 and crossing of each reference and run, and the held-current fall time, from one deck's output."""
    result = {}
    for item, name in names.items():
        if isinstance(item, Reference):
            result[item] = (measured(values, f"{name}_v0", deck), located(values, name, deck) - START)
        elif isinstance(item, Run):
            crossing = located(values, name, deck) - measured(values, f"{name}_mid", deck)
            result[item] = (measured(values, f"{name}_v0", deck), crossing)
        else:
            result[item] = measured(values, f"{name}_cross", deck) - measured(values, f"{name}_mid", deck)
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
    values = np.concatenate([point.crossing, point.reference, point.v0, point.resistances])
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


def build_points(setup, ladders, measurements, references, deck="disable"):
    """Points of every ladder, each run paired with the matched tail at its edge, load and resistance."""
    points = {}
    for key, chosen in ladders.items():
        edge, slew, load = key
        v0, crossing, reference = [], [], []
        for resistance in chosen:
            run, reference_item = Run(edge, slew, load, resistance), Reference(edge, load, resistance)
            if run not in measurements or reference_item not in references:
                raise SimulationError(f"{deck}: no run or no matched tail at {edge}, slew {slew:.4g} s, load {load:.4g} F, {resistance:.4g} Ohm")
            run_v0, run_cross = measurements[run]
            ref_v0, ref_cross = references[reference_item]
            if not abs(ref_v0 - run_v0) <= V0_MATCH:
                raise SimulationError(
                    f"{deck}: V0 of the matched tail ({ref_v0:.9g} V) differs from its run ({run_v0:.9g} V) "
                    f"at {edge}, {load:.4g} F, {resistance:.4g} Ohm"
                )
            v0.append(run_v0)
            crossing.append(run_cross)
            reference.append(ref_cross)
        point = Point(edge, slew, load, np.array(chosen), np.array(v0), np.array(crossing), np.array(reference))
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
    points: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    converged: dict = field(default_factory=dict)
    held: dict = field(default_factory=dict)
    offgrid: dict = None
    transients: int = 0
    solver_misses: dict = field(default_factory=dict)


def count_transients(references, runs, held):
    return len(references) + len(runs) + len(held)


def check_solvers(jobs, pool):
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
            runs, references = plan_items(ladders)
            for candidate in (solver, solver.tighter()):
                if (key, edge, candidate) in found:
                    continue
                deck, names = disable_deck(setup, capacitance, candidate, references, runs, label=f"disable_solver_{edge}_{candidate.reltol:.0e}")
                decks.append(deck)
                plans.append((key, edge, candidate, ladders, names, deck))
                counts[key] += count_transients(references, runs, ())
        print(f"disable solver check: {len(decks)} deck(s)", flush=True)
        for (key, edge, candidate, ladders, names, deck), values in zip(plans, pool.run(decks)):
            items = read_items(values, names, deck.name)
            references = {item: value for item, value in items.items() if isinstance(item, Reference)}
            measurements = {item: value for item, value in items.items() if isinstance(item, Run)}
            found[(key, edge, candidate)] = (build_points(jobs[key][0], ladders, measurements, references, deck.name), deck.name)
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


def run_disable(jobs, pool, scope="full"):
    """Solver check, matched tails and disable transients on the grid, then direct runs off the grid where both edges converge.

    jobs maps a key to (setup, capacitance); the result maps the same key to a Result.
    """
    solvers, checks, counts, misses = check_solvers(jobs, pool)
    results = {
        key: Result(
            solvers={edge: solvers[(key, edge)] for edge in DRIVEN},
            checks=checks[key],
            transients=counts[key],
            solver_misses={edge: misses[(key, edge)] for edge in DRIVEN if (key, edge) in misses},
        )
        for key in jobs
    }

    plans = {}
    decks = []
    for key, (setup, capacitance) in jobs.items():
        ladders = point_ladders(setup, capacitance, setup.index_1, setup.index_2)
        plans[key] = ladders
        for edge in DRIVEN:
            solver = solvers[(key, edge)]
            runs, references = plan_items({k: v for k, v in ladders.items() if k[0] == edge})
            decks.append((key, disable_deck(setup, capacitance, solver, references, label=f"disable_tails_{edge}")))
            results[key].transients += len(references)
            for slew in setup.index_1:
                chosen = [run for run in runs if run.slew == float(slew)]
                held = [Held(edge, float(slew), ladders[(edge, float(slew), float(np.min(setup.index_2)))][0])]
                decks.append((key, disable_deck(setup, capacitance, solver, (), chosen, held, label=f"disable_{edge}_{slew * 1e12:.4g}ps")))
                results[key].transients += count_transients((), chosen, held)
    print(f"disable grid: {len(decks)} deck(s)", flush=True)
    measured = {key: {} for key in jobs}
    outputs = pool.run([deck for _, (deck, _) in decks])
    for (key, (deck, names)), values in zip(decks, outputs):
        measured[key].update(read_items(values, names, deck.name))

    for key, (setup, capacitance) in jobs.items():
        items = measured[key]
        references = {item: value for item, value in items.items() if isinstance(item, Reference)}
        runs = {item: value for item, value in items.items() if isinstance(item, Run)}
        result = results[key]
        result.points = build_points(setup, plans[key], runs, references, f"disable.{setup.tag}")
        result.tables, result.converged = disable_tables(setup, result.points)

        # an edge whose solver check missed is no value, however well its points fit
        for edge in result.solver_misses:
            result.converged[f"cell_{edge}"] = False
        result.held = {(item.edge, item.slew): value for item, value in items.items() if isinstance(item, Held)}

    check_offgrid(jobs, results, measured, pool, scope)
    return results


def check_offgrid(jobs, results, measured, pool, scope):
    """Direct disable runs between the index points of every cell whose tables converged on both edges."""
    if scope is None:
        return
    decks, plans = [], {}
    for key, (setup, capacitance) in jobs.items():
        result = results[key]
        if not all(result.converged.values()):
            continue
        found = probe_points(setup.index_1, setup.index_2, result.tables, scope)
        known = {item for item in measured[key] if isinstance(item, Reference)}
        ladders = {
            (edge, probe.slew, probe.load): point_ladder(setup, capacitance, edge, probe.slew, probe.load)
            for edge, chosen in found.items()
            for probe in chosen
        }
        plans[key] = (found, ladders)
        for edge in DRIVEN:
            solver = result.solvers[edge]
            runs, references = plan_items({k: v for k, v in ladders.items() if k[0] == edge})
            missing = [item for item in references if item not in known]
            if missing:
                decks.append((key, disable_deck(setup, capacitance, solver, missing, label=f"disable_offgrid_tails_{edge}")))
            for slew, group in grouped(runs, lambda run: run.slew):
                decks.append((key, disable_deck(setup, capacitance, solver, (), group, label=f"disable_offgrid_{edge}_{slew * 1e12:.4g}ps")))
            result.transients += len(missing) + len(runs)
    if not decks:
        return
    print(f"disable off-grid check ({scope}): {len(decks)} deck(s)", flush=True)
    outputs = pool.run([deck for _, (deck, _) in decks])
    for (key, (deck, names)), values in zip(decks, outputs):
        measured[key].update(read_items(values, names, deck.name))
    for key, (found, ladders) in plans.items():
        setup, _ = jobs[key]
        items = measured[key]
        references = {item: value for item, value in items.items() if isinstance(item, Reference)}
        runs = {item: value for item, value in items.items() if isinstance(item, Run)}
        points = build_points(setup, ladders, runs, references, f"disable_offgrid.{setup.tag}")
        result = results[key]
        comparisons = compare_probes(setup.index_1, setup.index_2, result.tables, found, points)
        result.offgrid = {"scope": scope, "comparisons": comparisons, "points": points}
