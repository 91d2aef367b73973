from dataclasses import dataclass, field, replace

import numpy as np

from .bench import START, TAIL_FRACTION, level
from .decks import alterparams, number, render, waveform_parameters
from .pool import Deck
from .offgrid import Miss, Probe
from .results import SimulationError
from .tables import interpolate

PULL_RATIO = 100
RAMP_RATIO = 4
RESISTANCE_STEPS = (1, 2, 4)
GRID_RAMP_STEPS = 20
GRID_TAIL_POINTS = 24
GRID_FIRST = 1e-12
RAIL_TOLERANCE = 0.02
AGREE_SECONDS = 1e-12
AGREE_FRACTION = 0.02

# disable rise is 0 to Z and fall is 1 to Z, as OpenSTA reads three_state_disable
DRIVEN = {"rise": 0, "fall": 1}


@dataclass
class Point:
    edge: str
    slew: float
    load: float
    resistances: np.ndarray
    v0: np.ndarray
    crossing: np.ndarray
    tail: np.ndarray
    constant: float = np.nan
    slope: float = np.nan
    pair_constants: np.ndarray = field(default_factory=lambda: np.array([]))
    spread: float = np.nan
    raw_intercept: float = np.nan
    converged: bool = False
    reasons: list = field(default_factory=list)

    @property
    def extra_capacitance(self):
        return self.slope - self.load


def resistances(setup, slew, load, on_resistance, c_out):
    ramp = setup.ramp(slew)
    base = max(PULL_RATIO * on_resistance, RAMP_RATIO * ramp / (load + c_out))
    base = float(f"{base:.3g}")
    return [base * step for step in RESISTANCE_STEPS]


def time_grid(setup):
    """PWL points of an unconnected source, so the solver steps finely through the release and coarsens along the tail.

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


def disable_deck(setup, capacitance, label="disable"):
    """Disable transients at every index point, each at several pull resistances."""
    cell = setup.cell
    vdd = setup.vdd
    c_out = max(capacitance.output.values())
    lines = []
    plan = {}
    for i, slew in enumerate(setup.index_1):
        ramp = setup.ramp(slew)
        for edge, driven in DRIVEN.items():
            pull = level(setup, 1 - driven)
            values = {
                **setup.waveform_values(slew),
                "data_level": level(setup, cell.data_level(driven)),
                "enable_from": level(setup, cell.enable_level(True)),
                "enable_to": level(setup, cell.enable_level(False)),
                "pull_level": pull,
            }
            input_edge = "rise" if cell.enable_level(False) else "fall"
            lines += [alterparams(values), "reset"]
            for j, load in enumerate(setup.index_2):
                lines.append(f"alter cload={number(load)}")
                chosen = resistances(setup, slew, load, capacitance.on_resistance[driven], c_out)
                plan[(edge, i, j)] = chosen
                for k, resistance in enumerate(chosen):
                    name = f"dis_{edge}_{i}_{j}_{k}"
                    tau = resistance * (load + c_out)
                    stop = START + ramp + 3 * tau

                    # the threshold goes to a source at full precision; a number pasted into meas keeps six digits
                    lines += [
                        f"alter rpull={number(resistance)}",
                        "op",
                        f"let {name}_v0 = v(out)",
                        f"print {name}_v0",
                        f"alter vthreshold dc = {name}_v0 + {TAIL_FRACTION} * ({number(pull)} - {name}_v0)",
                        f"tran 1p {number(stop)} 0 {number(tau / 400)}",
                        f"meas tran {name}_mid when v(in_enable)={number(vdd / 2)} {input_edge}=1",
                        f"meas tran {name}_cross when v(out)=v(threshold) {'rise' if driven == 0 else 'fall'}=1",
                    ]
    text = render(
        "disable.sp",
        **setup.common(),
        start=number(START),
        waveform_parameters=" ".join(f"{k}=0" for k in waveform_parameters(len(setup.header.waveform.levels))),
        enable_edge=setup.edge("enable_from", "enable_to"),
        load=number(setup.index_2[0]),
        resistance="1meg",
        grid=time_grid(setup),
        body="\n".join(lines),
    )
    return Deck(f"{label}.{setup.tag}", text), plan


def tail_time(edges, curve, v0, final, resistance):
    """R times the integral of C(v)/|v - final| from V0 to the 0.632120 point: the output's own share of the tail.

    The curve holds the mean capacitance of each voltage bin, so the integral is exact bin by bin.
    """
    threshold = v0 + TAIL_FRACTION * (final - v0)
    low, high = min(v0, threshold), max(v0, threshold)
    if not (np.isfinite(low) and np.isfinite(high)) or low < edges[0] or high > edges[-1]:
        raise SimulationError(f"tail from {v0:.4g} V to {threshold:.4g} V leaves the measured curve")
    total = 0.0
    for k, capacitance in enumerate(curve):
        a, b = max(low, edges[k]), min(high, edges[k + 1])
        if b > a:
            total += capacitance * abs(np.log(abs(b - final)) - np.log(abs(a - final)))
    return resistance * total


def pair_constant(r_a, y_a, r_b, y_b):
    return (y_a * r_b - y_b * r_a) / (r_b - r_a)


def fit_point(point, vdd):
    """Constant term of y = t - tail = c + R s over the pull resistances, with the convergence rules."""
    y = point.crossing - point.tail
    design = np.column_stack([np.ones_like(point.resistances), point.resistances])
    (point.constant, point.slope), *_ = np.linalg.lstsq(design, y, rcond=None)
    point.pair_constants = np.array(
        [pair_constant(point.resistances[k], y[k], point.resistances[k + 1], y[k + 1]) for k in range(len(y) - 1)]
    )
    point.spread = float(np.max(point.pair_constants) - np.min(point.pair_constants))
    point.raw_intercept = pair_constant(point.resistances[0], point.crossing[0], point.resistances[1], point.crossing[1])
    rail = vdd * DRIVEN[point.edge]
    reasons = []
    measured = np.concatenate([point.crossing, point.tail, point.v0])
    if not np.all(np.isfinite(measured)):
        point.reasons = ["a measurement is not a finite number"]
        point.converged = False
        return point
    deficit = np.max(np.abs(point.v0 - rail)) / vdd
    if deficit > RAIL_TOLERANCE:
        reasons.append(f"V0 {100 * deficit:.2f} % from the rail")
    allowed = max(AGREE_SECONDS, AGREE_FRACTION * abs(point.constant))
    if point.spread > allowed:
        reasons.append(f"pair constants spread {point.spread * 1e12:.2f} ps over {allowed * 1e12:.2f} ps")
    point.reasons = reasons
    point.converged = not reasons
    return point


def disable_points(setup, values, plan, capacitance, deck):
    cell = setup.cell
    vdd = setup.vdd
    points = {}
    for (edge, i, j), chosen in plan.items():
        driven = DRIVEN[edge]
        final = level(setup, 1 - driven)
        curve = capacitance.curves[cell.data_level(driven)]
        v0, crossing, tail = [], [], []
        for k, resistance in enumerate(chosen):
            name = f"dis_{edge}_{i}_{j}_{k}"
            try:
                start = values[f"{name}_v0"]
                crossing.append(values[f"{name}_cross"] - values[f"{name}_mid"])
            except KeyError as missing:
                raise SimulationError(f"{deck}: measurement {missing} missing from the ngspice output") from None
            v0.append(start)
            tail.append(tail_time(capacitance.curve_edges, curve, start, final, resistance))
        point = Point(
            edge=edge,
            slew=float(setup.index_1[i]),
            load=float(setup.index_2[j]),
            resistances=np.array(chosen),
            v0=np.array(v0),
            crossing=np.array(crossing),
            tail=np.array(tail),
        )
        points[(edge, i, j)] = fit_point(point, vdd)
    return points


def disable_tables(setup, points):
    """cell_rise and cell_fall of three_state_disable, and whether every point converged."""
    shape = (len(setup.index_1), len(setup.index_2))
    tables = {}
    converged = {}
    for edge in DRIVEN:
        table = np.full(shape, np.nan)
        ok = True
        for i in range(shape[0]):
            for j in range(shape[1]):
                point = points[(edge, i, j)]
                table[i, j] = point.constant
                ok = ok and point.converged
        tables[f"cell_{edge}"] = table
        converged[f"cell_{edge}"] = ok
    return tables, converged


def probe_setups(setup):
    """Grids of points between the index points: mid-slew on each load, mid-load on each slew, and cell centres."""
    middle_1 = (setup.index_1[:-1] + setup.index_1[1:]) / 2
    middle_2 = (setup.index_2[:-1] + setup.index_2[1:]) / 2
    return {
        "slew": replace(setup, index_1=middle_1),
        "load": replace(setup, index_2=middle_2),
        "centre": replace(setup, index_1=middle_1, index_2=middle_2),
    }


def compare_probes(setup, tables, probes):
    """Interpolated disable tables against the fitted constant of direct runs at each probe point.

    A probe point that does not converge compares as a missing value, so it always misses.
    """
    result = []
    for kind, (probe_setup, points) in probes.items():
        for (edge, i, j), point in sorted(points.items()):
            slew, load = float(probe_setup.index_1[i]), float(probe_setup.index_2[j])
            table = f"cell_{edge}"
            interpolated = interpolate(setup.index_1, setup.index_2, tables[table], slew, load)
            direct = point.constant if point.converged else np.nan
            result.append(Miss("disable", table, Probe(kind, i, j, slew, load), interpolated, direct))
    return result
