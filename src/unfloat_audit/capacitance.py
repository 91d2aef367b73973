from dataclasses import dataclass

import numpy as np

from .bench import level
from .decks import alterparams, number, render
from .pool import Deck
from .results import SimulationError

OUTPUT_RAMP = 10e-6
OUTPUT_OVERSHOOT = 0.05
INPUT_HOLD = 2e-9
CURVE_BINS = 36
DRIVE_PULL = 100e3
OPEN = 1e12


@dataclass
class Capacitance:
    """Capacitances in farads, and the off-state output capacitance of each data level as bin averages."""

    data_rise: float
    data_fall: float
    enable_rise: float
    enable_fall: float
    output: dict
    curve_edges: np.ndarray
    curves: dict
    on_resistance: dict

    @property
    def output_written(self):
        return max(self.output.values())


def curve_edges(vdd):
    return np.linspace(0.0, vdd, CURVE_BINS + 1)


def capacitance_deck(setup):
    cell = setup.cell
    vdd = setup.vdd
    lines = []

    # drive resistance at each output level, for bench windows and pull resistances
    for out_level in (0, 1):
        data = level(setup, cell.data_level(out_level))
        enable = level(setup, cell.enable_level(True))
        pull = level(setup, 1 - out_level)
        lines += [
            alterparams({"data_low": data, "data_high": data, "enable_low": enable, "enable_high": enable, "out_low": pull, "out_high": pull}),
            "reset",
            f"alter rforce={number(DRIVE_PULL)}",
            "op",
            f"let drive_{out_level} = v(out)",
            f"print drive_{out_level}",
        ]

    # output with the driver off, both data levels, up and down through the whole swing
    low, high = -OUTPUT_OVERSHOOT * vdd, (1 + OUTPUT_OVERSHOOT) * vdd
    edges = curve_edges(vdd)
    up = 1e-9 + (edges - low) / (high - low) * OUTPUT_RAMP
    down = 1e-9 + 2 * OUTPUT_RAMP - (edges - low) / (high - low) * OUTPUT_RAMP
    for data_logic in (0, 1):
        data = level(setup, data_logic)
        enable = level(setup, cell.enable_level(False))
        lines += [
            alterparams({"data_low": data, "data_high": data, "enable_low": enable, "enable_high": enable, "out_low": low, "out_high": high, "ramp": OUTPUT_RAMP, "hold": 0}),
            "reset",
            f"tran 10p {number(1e-9 + 2 * OUTPUT_RAMP)} 0 {number(OUTPUT_RAMP / 1000)}",
        ]

        # charge per voltage bin is far quieter than the current at a point
        for k in range(len(edges) - 1):
            lines += [
                f"meas tran zq_{data_logic}_up_{k} integ i(vout) from={number(up[k])} to={number(up[k + 1])}",
                f"meas tran zq_{data_logic}_down_{k} integ i(vout) from={number(down[k + 1])} to={number(down[k])}",
            ]

    # inputs, the other input held where the output follows the pin
    ramp = setup.ramp(setup.index_1[len(setup.index_1) // 2])
    for pin in ("data", "enable"):
        if pin == "data":
            values = {"data_low": 0, "data_high": vdd, "enable_low": level(setup, cell.enable_level(True)), "enable_high": level(setup, cell.enable_level(True))}
        else:
            values = {"data_low": 0, "data_high": 0, "enable_low": 0, "enable_high": vdd}
        values.update({"out_low": 0, "out_high": 0, "ramp": ramp, "hold": INPUT_HOLD})
        middle = 1e-9 + ramp + INPUT_HOLD
        end = 1e-9 + 2 * ramp + 2 * INPUT_HOLD
        lines += [
            alterparams(values),
            "reset",
            f"alter rforce={number(OPEN)}",
            f"tran 1p {number(end)} 0 10p",
            f"meas tran {pin}q_rise integ i(v{'data' if pin == 'data' else 'enable'}) from=1n to={number(middle)}",
            f"meas tran {pin}q_fall integ i(v{'data' if pin == 'data' else 'enable'}) from={number(middle)} to={number(end)}",
        ]
    text = render("capacitance.sp", **setup.common(), body="\n".join(lines))
    return Deck(f"capacitance.{setup.tag}", text)


def capacitance_result(setup, values, deck):
    vdd = setup.vdd
    edges = curve_edges(vdd)

    def get(name):
        if name not in values:
            raise SimulationError(f"{deck}: measurement {name} missing from the ngspice output")
        if not np.isfinite(values[name]):
            raise SimulationError(f"{deck}: measurement {name} is not a finite number")
        return values[name]

    output = {}
    curves = {}
    for data_logic in (0, 1):
        # a source's branch current is positive into its + node, so charge given to the cell is its negative;
        # the DC current flows the same way on both ramps and drops out of the difference
        bins = np.array(
            [(get(f"zq_{data_logic}_down_{k}") - get(f"zq_{data_logic}_up_{k}")) / 2 for k in range(len(edges) - 1)]
        )
        curves[data_logic] = bins / np.diff(edges)
        output[data_logic] = bins.sum() / vdd

    on_resistance = {}
    for out_level in (0, 1):
        v = get(f"drive_{out_level}")
        driven = level(setup, out_level)
        pull = level(setup, 1 - out_level)
        if not (min(driven, pull) < v < max(driven, pull)):
            raise SimulationError(f"{deck}: driven output {v:.4g} V lies outside its rails")
        on_resistance[out_level] = DRIVE_PULL * abs(driven - v) / abs(v - pull)

    return Capacitance(
        data_rise=-get("dataq_rise") / vdd,
        data_fall=get("dataq_fall") / vdd,
        enable_rise=-get("enableq_rise") / vdd,
        enable_fall=get("enableq_fall") / vdd,
        output=output,
        curve_edges=edges,
        curves=curves,
        on_resistance=on_resistance,
    )
