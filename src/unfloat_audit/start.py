from dataclasses import dataclass

import numpy as np

from .bench import START, arc_stop, edge_levels, level, transient
from .decks import alterparams, number, render, waveform_defaults
from .pool import Deck
from .results import require

# the enable edge starts this long after an operating point with Z floating, as in the probe of the 100 C enable fall
FLOATING_START = 1e-9

# Z is pulled to its starting rail from 1 ps after the operating point until 20 ps before the edge, through 1 kOhm,
# which settles the smallest loads within a few picoseconds and lets Z float again before the input moves
PULL_ON = 1e-12
PULL_END = 20e-12
PULL_FALL = 10e-12
PULL_CONDUCTANCE = 1e-3
EDGES = ("rise", "fall")


@dataclass
class StartSpread:
    """Enable delay at one slew and load from the table's start, Z held at the rail, and from a floating start."""

    edge: str
    slew: float
    load: float
    held: float
    floating: float

    @property
    def spread(self):
        return self.held - self.floating


def start_deck(setup, r_on, c_out):
    """Enable delays at the slowest slew and the smallest load, with the edge 1 ns after an operating point with Z floating."""
    cell = setup.cell
    vdd = setup.vdd
    slew, load = float(setup.index_1[-1]), float(setup.index_2[0])
    lines = []
    for edge in EDGES:
        out_from, out_to = edge_levels(edge)
        data = level(setup, cell.data_level(out_to))
        enable = (cell.enable_level(False), cell.enable_level(True))
        input_edge = "rise" if enable[1] else "fall"
        values = {
            **setup.waveform_values(slew),
            "data_from": data,
            "data_to": data,
            "enable_from": level(setup, enable[0]),
            "enable_to": level(setup, enable[1]),
            "out_start": level(setup, out_from),
        }
        threshold_in = vdd * setup.header.threshold("input_threshold", input_edge)
        threshold_out = vdd * setup.header.threshold("output_threshold", edge)
        stop = FLOATING_START - START + arc_stop(setup, slew, load, r_on, c_out)
        lines += [
            alterparams(values),
            "reset",
            transient(stop, 10e-12),
            f"meas tran start_{edge}_in when v(in_enable)={number(threshold_in)} {input_edge}=1",
            f"meas tran start_{edge}_out when v(out)={number(threshold_out)} {edge}=1",
        ]
    text = render(
        "enable_start.sp",
        **setup.common(),
        start=number(FLOATING_START),
        waveform_parameters=waveform_defaults(len(setup.header.waveform.levels)),
        data_edge=setup.edge("data_from", "data_to"),
        enable_edge=setup.edge("enable_from", "enable_to"),
        load=number(load),
        pull_on=number(PULL_ON),
        pull_until=number(FLOATING_START - PULL_END - PULL_FALL),
        pull_off=number(FLOATING_START - PULL_END),
        pull_conductance=number(PULL_CONDUCTANCE),
        body="\n".join(lines),
    )
    return Deck(f"enable_start.{setup.tag}", text)


def start_spreads(setup, values, tables, deck):
    """Spread of each enable edge between the table's value at the slowest slew and smallest load and the floating start."""
    names = [f"start_{edge}_{side}" for edge in EDGES for side in ("in", "out")]
    found = require(values, names, deck)
    slew, load = float(setup.index_1[-1]), float(setup.index_2[0])
    spreads = []
    for edge in EDGES:
        table = np.asarray(tables[f"cell_{edge}"], dtype=float)
        if table.ndim != 2 or 0 in table.shape:
            raise ValueError(f"{deck}: the enable cell_{edge} table has shape {table.shape}, not a grid over slew and load")
        floating = found[f"start_{edge}_out"] - found[f"start_{edge}_in"]
        spreads.append(StartSpread(edge, slew, load, float(table[-1, 0]), floating))
    return spreads
