from dataclasses import dataclass

from .bench import RELTOL, TAIL_FRACTION
from .decks import number, render
from .pool import Deck
from .results import require

HIGH = 1.8
DELAY = 1e-9
EDGE = 10e-12
R1, R2, C1 = 1e3, 2e3, 0.7e-12
R3, C3 = 10e3, 1e-12
BOUND = 0.001


@dataclass
class Figure:
    name: str
    unit: str
    expected: float
    measured: float

    @property
    def error(self):
        return self.measured / self.expected - 1

    @property
    def passed(self):
        return abs(self.error) <= BOUND


def calibration_deck():
    text = render(
        "calibration.sp",
        vhigh=number(HIGH),
        delay=number(DELAY),
        edge=number(EDGE),
        r1=number(R1),
        r2=number(R2),
        c1=number(C1),
        r3=number(R3),
        c3=number(C3),
        reltol=number(RELTOL),
        vmid=number(HIGH / 2),
        fraction=TAIL_FRACTION,
    )
    return Deck("calibration", text)


def expected():
    """Closed forms of Lab 03, Part 1: the divider's Thevenin resistance and level, and R times C."""
    return {
        "divider time constant": R1 * R2 / (R1 + R2) * C1,
        "divider final level": HIGH * R2 / (R1 + R2),
        "RC time constant": R3 * C3,
    }


def calibration_figures(values):
    got = require(values, ["input_mid", "divider_final", "rc_final", "divider_cross_time", "rc_cross_time"], "calibration")

    # times run from the midpoint of the input ramp, not from its start
    reference = got["input_mid"]
    closed = expected()
    return [
        Figure("divider time constant", "ps", closed["divider time constant"] * 1e12, (got["divider_cross_time"] - reference) * 1e12),
        Figure("divider final level", "V", closed["divider final level"], got["divider_final"]),
        Figure("RC time constant", "ns", closed["RC time constant"] * 1e9, (got["rc_cross_time"] - reference) * 1e9),
    ]


def calibration_report(figures, command):
    lines = [
        f"Calibration on the two ideal RC circuits of Lab 03, Part 1, written by `{command}`.",
        f"Each figure must lie within {100 * BOUND:.1f} % of its closed form. Times run from the midpoint of the input ramp to the {TAIL_FRACTION:.6f} crossing.",
        "",
        f"{'figure':<24}{'closed form':>14}{'ngspice':>14}{'error %':>10}  verdict",
    ]
    for figure in figures:
        lines.append(
            f"{figure.name:<24}{figure.expected:>11.4f} {figure.unit:<2}{figure.measured:>11.4f} {figure.unit:<2}"
            f"{100 * figure.error:>+10.3f}  {'pass' if figure.passed else 'FAIL'}"
        )
    return "\n".join(lines) + "\n"
