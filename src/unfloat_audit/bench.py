from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .decks import alterparams, number, pwl_points, render, waveform_defaults, waveform_parameters
from .pool import Deck, device_count
from .results import SimulationError

RELTOL = 1e-4
START = 20e-12
TAIL_FRACTION = 0.632120


@dataclass
class Setup:
    """Everything a bench needs to know about one cell at one corner and netlist variant."""

    cell: object
    header: object
    netlist: Path
    subcircuit: str
    variant: str
    index_1: np.ndarray
    index_2: np.ndarray
    supplies: dict
    library: str
    short_name: str
    extra: str = ""

    # per disable edge, the gate nets of the output stack that releases Z and the logic level that turns them off
    gates: dict = None

    # L, the largest load of the kit's disable table, from which the disable bench's load ladder is scaled
    disable_load: float = None

    @property
    def vdd(self):
        return self.header.voltage

    @property
    def tag(self):
        return f"{self.short_name}.{self.header.corner}.{self.variant}"

    def common(self):
        return {
            "cell": self.subcircuit,
            "corner": self.header.corner,
            "variant": self.variant,
            "library": self.library,
            "extra": self.extra,
            "netlist": self.netlist,
            "temperature": number(self.header.temperature),
            "vdd": number(self.vdd),
            "reltol": number(RELTOL),
            "ports": " ".join(self.node(port) for port in self.cell.ports),
        }

    def node(self, port):
        if port == self.cell.data:
            return "in_data"
        if port == self.cell.enable:
            return "in_enable"
        if port == self.cell.output:
            return "out"
        if port in (self.supplies["power"], self.supplies["nwell"]):
            return "vdd"
        if port in (self.supplies["ground"], self.supplies["pwell"]):
            return "vss"
        raise ValueError(f"{self.cell.name}: port {port} is neither a signal nor a supply")

    def ramp(self, slew):
        return float(self.header.waveform.edge(slew)[1][-1])

    def waveform_values(self, slew):
        levels, times = self.header.waveform.edge(slew)
        return dict(zip(waveform_parameters(len(levels)), times))

    def edge(self, start, end):
        levels = self.header.waveform.levels
        return pwl_points(start, end, levels, waveform_parameters(len(levels)))


def level(setup, logic):
    return setup.vdd if logic else 0.0


def edge_levels(edge):
    return (0, 1) if edge == "rise" else (1, 0)


def transient(stop, step):
    return f"tran {number(min(step, 1e-12))} {number(stop)} 0 {number(step)}"


ARCS = ("combinational", "enable")
ARC_STEP = 10e-12

# about two minutes of one ngspice process on einvp_8's netlist, so that a refined round spreads over the workers
PIECE_COST = 4e6
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def grid_points(index_1, index_2):
    return [(float(slew), float(load)) for slew in index_1 for load in index_2]


def arc_stop(setup, slew, load, r_on, c_out):
    return START + setup.ramp(slew) + 8 * r_on * (load + c_out) + 200e-12


def arc_piece_cost(setup, slew, load, r_on, c_out, devices):
    """Estimated cost of one point of an arcs deck, in time points times devices, as the pool's deck cost counts it."""
    return len(ARCS) * 2 * arc_stop(setup, slew, load, r_on, c_out) / ARC_STEP * devices


def arc_decks(setup, r_on, c_out, points, label):
    """Arcs decks at the given points, cut in order so that no piece's estimated cost passes PIECE_COST.

    The cut depends on the points alone and not on the number of jobs, so a deck's text and its cached
    output are the same at any -j. Measurement names keep each point's place in the whole list.
    """
    devices = max(device_count(setup.netlist), 1)
    pieces, piece, cost = [], [], 0.0
    for n, (slew, load) in enumerate(points):
        point_cost = arc_piece_cost(setup, slew, load, r_on, c_out, devices)
        if piece and cost + point_cost > PIECE_COST:
            pieces.append(piece)
            piece, cost = [], 0.0
        piece.append((n, slew, load))
        cost += point_cost
    if piece:
        pieces.append(piece)
    return [arcs_deck(setup, r_on, c_out, chosen, f"{label}_{k}" if len(pieces) > 1 else label) for k, chosen in enumerate(pieces)]


def arcs_deck(setup, r_on, c_out, points, label):
    """Combinational and enable arcs at the given (slew, load) points, one transient per point and output edge.

    A point may carry its number as a first item, which names its measurements; otherwise its place is its number.
    """
    cell = setup.cell
    vdd = setup.vdd
    lines = []
    names = []
    by_slew = {}
    for place, point in enumerate(points):
        n, slew, load = point if len(point) == 3 else (place, *point)
        by_slew.setdefault(slew, []).append((n, load))
    for slew, loads in by_slew.items():
        for arc in ARCS:
            for edge in ("rise", "fall"):
                out_from, out_to = edge_levels(edge)
                if arc == "combinational":
                    data = (cell.data_level(out_from), cell.data_level(out_to))
                    enable = (cell.enable_level(True),) * 2
                    source, switching = "in_data", data
                else:
                    data = (cell.data_level(out_to),) * 2
                    enable = (cell.enable_level(False), cell.enable_level(True))
                    source, switching = "in_enable", enable
                input_edge = "rise" if switching[1] else "fall"
                values = {
                    **setup.waveform_values(slew),
                    "data_from": level(setup, data[0]),
                    "data_to": level(setup, data[1]),
                    "enable_from": level(setup, enable[0]),
                    "enable_to": level(setup, enable[1]),
                    "out_start": level(setup, out_from),
                }
                lines += [alterparams(values), "reset"]
                threshold_in = vdd * setup.header.threshold("input_threshold", input_edge)
                threshold_out = vdd * setup.header.threshold("output_threshold", edge)
                lower = vdd * setup.header.threshold("slew_lower_threshold", edge)
                upper = vdd * setup.header.threshold("slew_upper_threshold", edge)
                for n, load in loads:
                    name = f"{arc[:3]}_{edge}_{n}"
                    stop = arc_stop(setup, slew, load, r_on, c_out)
                    lines += [
                        f"alter cload={number(load)}",
                        transient(stop, ARC_STEP),
                        f"meas tran {name}_in when v({source})={number(threshold_in)} {input_edge}=1",
                        f"meas tran {name}_out when v(out)={number(threshold_out)} {edge}=1",
                        f"meas tran {name}_lo when v(out)={number(lower)} {edge}=1",
                        f"meas tran {name}_hi when v(out)={number(upper)} {edge}=1",
                    ]
                    names.append(name)
    text = render(
        "arcs.sp",
        **setup.common(),
        start=number(START),
        waveform_parameters=waveform_defaults(len(setup.header.waveform.levels)),
        data_edge=setup.edge("data_from", "data_to"),
        enable_edge=setup.edge("enable_from", "enable_to"),
        load=number(points[0][-1]),
        body="\n".join(lines),
    )
    return Deck(f"{label}.{setup.tag}", text), names


def arc_values(setup, values, names, count, deck):
    """Delay and slew of both arcs at each point, in seconds, as arrays over the points."""
    missing = [f"{name}_{s}" for name in names for s in ("in", "out", "lo", "hi") if f"{name}_{s}" not in values]
    if missing:
        raise SimulationError(f"{deck}: {len(missing)} measurement(s) missing from the ngspice output: {', '.join(missing[:6])}")
    derate = setup.header.slew_derate
    result = {(arc, table): np.full(count, np.nan) for arc in ARCS for table in TABLES}
    for name in names:
        prefix, edge, n = name.split("_")
        arc = "combinational" if prefix == "com" else "enable"
        n = int(n)
        result[(arc, f"cell_{edge}")][n] = values[f"{name}_out"] - values[f"{name}_in"]
        result[(arc, f"{edge}_transition")][n] = abs(values[f"{name}_hi"] - values[f"{name}_lo"]) / derate
    return result


def as_tables(measured, shape):
    tables = {arc: {} for arc in ARCS}
    for (arc, table), values in measured.items():
        tables[arc][table] = values.reshape(shape)
    return tables
