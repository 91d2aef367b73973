import csv
import io
from dataclasses import dataclass

import numpy as np

from .bench import level
from .decks import alterparams, number, render
from .pool import Deck
from .results import SimulationError

OUTPUT_RAMP = 10e-6
OUTPUT_OVERSHOOT = 0.05

# a short flat top between the output ramps, since a PWL with two points at one instant draws a warning
OUTPUT_HOLD = 1e-9
INPUT_HOLD = 2e-9
INPUT_STEP = 2e-12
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


def output_lines(setup):
    """Z with the driver off, at both data levels, ramped up and down through the whole swing."""
    vdd = setup.vdd
    low, high = -OUTPUT_OVERSHOOT * vdd, (1 + OUTPUT_OVERSHOOT) * vdd
    edges = curve_edges(vdd)
    up = 1e-9 + (edges - low) / (high - low) * OUTPUT_RAMP
    down = 1e-9 + 2 * OUTPUT_RAMP + OUTPUT_HOLD - (edges - low) / (high - low) * OUTPUT_RAMP
    lines = []
    for data_logic in (0, 1):
        data = level(setup, data_logic)
        enable = level(setup, setup.cell.enable_level(False))
        lines += [
            alterparams({"data_low": data, "data_high": data, "enable_low": enable, "enable_high": enable, "out_low": low, "out_high": high, "ramp": OUTPUT_RAMP, "hold": OUTPUT_HOLD}),
            "reset",
            f"tran 10p {number(1e-9 + 2 * OUTPUT_RAMP + OUTPUT_HOLD)} 0 {number(OUTPUT_RAMP / 1000)}",
        ]

        # charge per voltage bin is far quieter than the current at a point
        for k in range(len(edges) - 1):
            lines += [
                f"meas tran zq_{data_logic}_up_{k} integ i(vout) from={number(up[k])} to={number(up[k + 1])}",
                f"meas tran zq_{data_logic}_down_{k} integ i(vout) from={number(down[k + 1])} to={number(down[k])}",
            ]
    return lines


def output_charges(setup, values, deck):
    """Driver-off Z capacitance of each data level, and its curve as bin averages over the swing."""
    edges = curve_edges(setup.vdd)
    output, curves = {}, {}
    for data_logic in (0, 1):
        # a source's branch current is positive into its + node, so charge given to the cell is its negative;
        # the DC current flows the same way on both ramps and drops out of the difference
        bins = np.array(
            [
                (measured(values, f"zq_{data_logic}_down_{k}", deck) - measured(values, f"zq_{data_logic}_up_{k}", deck)) / 2
                for k in range(len(edges) - 1)
            ]
        )
        curves[data_logic] = bins / np.diff(edges)
        output[data_logic] = bins.sum() / setup.vdd
    return output, curves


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

    lines += output_lines(setup)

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

        # a largest step of 2 ps, because at 10 ps the rising data charge of einvp_8 at ff_n40C_1v56 read 0.10 fF
        # under its admittance and 0.08 fF under its own falling charge; at 2 ps all three agree within 0.002 fF
        lines += [
            alterparams(values),
            "reset",
            f"alter rforce={number(OPEN)}",
            f"tran 1p {number(end)} 0 {number(INPUT_STEP)}",
            f"meas tran {pin}q_rise integ i(v{'data' if pin == 'data' else 'enable'}) from=1n to={number(middle)}",
            f"meas tran {pin}q_fall integ i(v{'data' if pin == 'data' else 'enable'}) from={number(middle)} to={number(end)}",
        ]
    text = render("capacitance.sp", **setup.common(), body="\n".join(lines))
    return Deck(f"capacitance.{setup.tag}", text)


def measured(values, name, deck):
    if name not in values:
        raise SimulationError(f"{deck}: measurement {name} missing from the ngspice output")
    if not np.isfinite(values[name]):
        raise SimulationError(f"{deck}: measurement {name} is not a finite number")
    return values[name]


def capacitance_result(setup, values, deck):
    vdd = setup.vdd
    edges = curve_edges(vdd)

    def get(name):
        return measured(values, name, deck)

    output, curves = output_charges(setup, values, deck)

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


# Z is measured at the frequency whose half period is the charge bench's ramp, 50 kHz, because its average falls
# above 10 kHz. At 100 Hz the extracted ebufn_8 and einvp_8 read 0.16 to 0.19 fF above their charge, at 50 kHz
# within 0.04 fF in both variants. The inputs are measured at 1 kHz, because at the cold low-supply points the
# first stage's output pole near its switching level lies below 1 MHz: ebufn_1's data input at ss_n40C_1v28 reads
# 0.958 fF at 1 MHz, 1.036 fF at 100 kHz and 1.102 fF at 1 kHz, against 1.102 fF by charge.
INPUT_FREQUENCY = 1e3
OUTPUT_FREQUENCY = 1 / (2 * OUTPUT_RAMP)
ADMITTANCE_POINTS = 144
SECTIONS = ("data", "enable", "output0", "output1")
SWEPT = {"data": ("vdata", "data_ac"), "enable": ("venable", "enable_ac"), "output0": ("vout", "out_ac"), "output1": ("vout", "out_ac")}

# each under the smallest value of its class, and at least 1.46 times the worst disagreement at tt_025C_1v80
DATA_INPUT_BOUND = 0.05e-15
ENABLE_INPUT_BOUND = 0.3e-15
OUTPUT_BOUND = 0.15e-15
BOUNDS = {"data input": DATA_INPUT_BOUND, "enable input": ENABLE_INPUT_BOUND, "three-state output": OUTPUT_BOUND}
REPORT_COLUMNS = ("cell", "pin", "class", "state", "charge_fF", "admittance_fF", "error_fF", "bound_fF", "passed")


@dataclass
class Admittance:
    """Small-signal capacitances in farads, each the mean over the swing of its values at evenly spaced biases."""

    data: float
    enable: float
    output: dict
    frequencies: dict
    biases: np.ndarray
    curves: dict


def admittance_biases(vdd, points):
    # bin centres, so that the mean is the midpoint rule over the swing
    return (np.arange(points) + 0.5) * vdd / points


def admittance_levels(setup, section):
    """Fixed source levels and output resistance of a section, as the charge bench holds them for the same pin."""
    cell = setup.cell
    if section == "data":
        return {"data_level": 0, "enable_level": level(setup, cell.enable_level(True)), "out_level": 0}, OPEN
    if section == "enable":
        return {"data_level": 0, "enable_level": 0, "out_level": 0}, OPEN
    data = level(setup, int(section[-1]))
    return {"data_level": data, "enable_level": level(setup, cell.enable_level(False)), "out_level": 0}, 1.0


def admittance_deck(setup, input_frequency=INPUT_FREQUENCY, output_frequency=OUTPUT_FREQUENCY, points=ADMITTANCE_POINTS):
    lines = [f"let admittance_points = {points}", "print admittance_points"]
    for section in SECTIONS:
        frequency = output_frequency if section.startswith("output") else input_frequency
        source, magnitude = SWEPT[section]
        levels, resistance = admittance_levels(setup, section)
        lines += [
            alterparams({**levels, "data_ac": 0, "enable_ac": 0, "out_ac": 0, magnitude: 1}),
            "reset",
            f"alter rforce={number(resistance)}",
            f"let frequency_{section} = {number(frequency)}",
            f"print frequency_{section}",
        ]

        # the bias moves by alter, since a reset at each point would load the whole deck again
        for k, bias in enumerate(admittance_biases(setup.vdd, points)):
            lines += [
                f"alter {source} dc={number(bias)}",
                f"ac lin 1 {number(frequency)} {number(frequency)}",
                f"let branch_{section}_{k} = imag(i({source}))",
                f"print branch_{section}_{k}",
            ]
    text = render("admittance.sp", **setup.common(), body="\n".join(lines))
    return Deck(f"admittance.{setup.tag}", text)


def admittance_result(setup, values, deck):
    points = measured(values, "admittance_points", deck)
    if points < 1 or points != int(points):
        raise SimulationError(f"{deck}: {points:.6g} bias points is not a whole positive count")
    points = int(points)

    frequencies = {}
    curves = {}
    for section in SECTIONS:
        frequency = measured(values, f"frequency_{section}", deck)
        if frequency <= 0:
            raise SimulationError(f"{deck}: frequency {frequency:.6g} Hz of the {section} section is not positive")

        # a source's branch current runs into its + node, so the current it gives the pin is the negative
        susceptance = -np.array([measured(values, f"branch_{section}_{k}", deck) for k in range(points)])
        frequencies[section] = frequency
        curves[section] = susceptance / (2 * np.pi * frequency)

    return Admittance(
        data=float(curves["data"].mean()),
        enable=float(curves["enable"].mean()),
        output={0: float(curves["output0"].mean()), 1: float(curves["output1"].mean())},
        frequencies=frequencies,
        biases=admittance_biases(setup.vdd, points),
        curves=curves,
    )


@dataclass(frozen=True)
class Agreement:
    """One charge-over-swing capacitance against the admittance average of the same pin and state, in farads."""

    cell: str
    pin: str
    pin_class: str
    state: str
    charge: float
    admittance: float
    error: float
    bound: float
    passed: bool


def agreement(cell, pin, pin_class, state, charge, admittance):
    if pin_class not in BOUNDS:
        raise ValueError(f"{cell} {pin}: no capacitance bound for the pin class {pin_class!r}")
    for name, value in (("charge", charge), ("admittance", admittance)):
        if not np.isfinite(value):
            raise SimulationError(f"{cell} {pin} {state}: {name} capacitance {value} is not a finite number")
    error = charge - admittance
    bound = BOUNDS[pin_class]
    return Agreement(cell, pin, pin_class, state, charge, admittance, error, bound, bool(abs(error) <= bound))


def capacitance_agreement(cell, charge, admittance):
    """Every capacitance of the charge bench against the admittance average of the same pin and state."""
    data_low, data_high = f"{cell.data} low", f"{cell.data} high"
    compared = [
        (cell.data, "data input", "rise", charge.data_rise, admittance.data),
        (cell.data, "data input", "fall", charge.data_fall, admittance.data),
        (cell.enable, "enable input", "rise", charge.enable_rise, admittance.enable),
        (cell.enable, "enable input", "fall", charge.enable_fall, admittance.enable),
        (cell.output, "three-state output", data_low, charge.output[0], admittance.output[0]),
        (cell.output, "three-state output", data_high, charge.output[1], admittance.output[1]),
    ]
    return [agreement(cell.name, *row) for row in compared]


def report_fields(row):
    return [
        row.cell,
        row.pin,
        row.pin_class,
        row.state,
        f"{row.charge * 1e15:.4f}",
        f"{row.admittance * 1e15:.4f}",
        f"{row.error * 1e15:+.4f}",
        f"{row.bound * 1e15:.4f}",
        "yes" if row.passed else "no",
    ]


def agreement_csv(rows):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(REPORT_COLUMNS)
    writer.writerows(report_fields(row) for row in rows)
    return text.getvalue()


def agreement_table(rows):
    lines = [
        "| Cell | Pin | Class | State | Charge (fF) | Admittance (fF) | Error (fF) | Bound (fF) | Passed |",
        "|---|---|---|---|---:|---:|---:|---:|---|",
    ]
    lines += ["| " + " | ".join(report_fields(row)) + " |" for row in rows]
    return "\n".join(lines) + "\n"
