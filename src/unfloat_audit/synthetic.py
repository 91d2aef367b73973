import math
from dataclasses import dataclass
from importlib import resources

import numpy as np

from .bench import Setup
from .capacitance import capacitance_deck, capacitance_result
from .decks import number, waveform_parameters
from .disable import midpoint_expression, run_disable
from .kit import Cell
from .liberty import Header, Waveform

PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")
SUPPLIES = {"power": "VPWR", "ground": "VGND", "nwell": "VPB", "pwell": "VNB"}


JUNCTION_POTENTIAL = 0.7
JUNCTION_GRADING = 0.45
SUBCIRCUITS = {
    "instant": "unfloat_synthetic_driver",
    "linear": "unfloat_synthetic_driver",
    "late": "unfloat_synthetic_driver",
    "stack": "unfloat_synthetic_stack",
}
NETLISTS = {"instant": "synthetic_driver.spice", "linear": "synthetic_driver.spice", "late": "synthetic_driver.spice", "stack": "synthetic_stack.spice"}

# the driver's conductance follows the node gate inside it, which is on at 1 V and off at 0 on both edges
GATES = {"rise": (("gate",), 0), "fall": (("gate",), 0)}

# Like a transistor, the driver stops conducting at a threshold above its gate's off level, so that the gate settles
# near that level only after the conductance has reached zero, as the tail's opening time assumes. The linear gate
# falls for the ramp over one less the threshold, so the conductance still falls linearly over the ramp itself.
GATE_THRESHOLD = 0.25


@dataclass(frozen=True)
class Driver:
    """A voltage-controlled conductance whose value is known, with a reverse-biased junction on its output.

    The release delay of each edge counts from the input midpoint for an instant or stack release, from the start
    of the input ramp for a linear one, which then falls to zero over the whole ramp, and from the end of the input
    ramp for a late one, which releases at once.
    """

    kind: str
    conductance: float
    junction_capacitance: float
    delays: tuple
    vdd: float = 1.8
    stack_capacitance: float = 1e-15
    coupling_capacitance: float = 0.5e-15
    stack_conductance: float = 100e-6
    stack_voltage: float = 0.1

    def delay(self, edge):
        return self.delays[0] if edge == "rise" else self.delays[1]

    def junction(self, voltage):
        return self.junction_capacitance / (1 + voltage / JUNCTION_POTENTIAL) ** JUNCTION_GRADING


def expected_release(driver, edge, ramp, load):
    """t_release that the driver gives by construction at a finite load, timed from the input midpoint.

    A conductance g falling linearly to zero over w holds Z until its time constant C/g catches up with the
    remaining time. With R large, Z leaves the fall J = sigma sqrt(pi/2) erf(w / (sigma sqrt 2)) + (C/g) exp(-g w / 2C)
    times the pull current over C away from the rail, against C/g for a driver that was simply on, so the
    release lies J - C/g before the end of the fall. sigma**2 = w C / g, and C is the load plus the junction
    at the driven rail.
    """
    if driver.kind in ("instant", "stack", "late"):
        return limit_release(driver, edge, ramp)
    if driver.kind != "linear":
        raise ValueError(f"no synthetic driver of kind {driver.kind!r}")
    rail = driver.vdd if edge == "fall" else 0.0
    capacitance = load + driver.junction(rail)
    g = driver.conductance
    sigma = math.sqrt(ramp * capacitance / g)
    spread = sigma * math.sqrt(math.pi / 2) * math.erf(ramp / (sigma * math.sqrt(2)))
    held = capacitance / g * math.exp(-g * ramp / (2 * capacitance))
    return driver.delay(edge) + ramp / 2 - (spread + held - capacitance / g)


def limit_release(driver, edge, ramp):
    """t_release in the limit of a large load, timed from the input midpoint.

    An instant or stack release is its delay after the midpoint, and a late one its delay after the end of the ramp.
    Expanding the linear answer in 1/C gives delay + g w**2 / 24 C + O(1/C**2), so in the limit the linear release
    is its delay after the start of the ramp plus half the ramp, the middle of the fall, which on a straight ramp is
    the delay after the midpoint.
    """
    if driver.kind in ("instant", "stack", "linear"):
        return driver.delay(edge)
    if driver.kind == "late":
        return ramp / 2 + driver.delay(edge)
    raise ValueError(f"no synthetic driver of kind {driver.kind!r}")


def synthetic_cell(kind):
    return Cell(name=SUBCIRCUITS[kind], ports=PORTS, data="A", enable="TE_B", output="Z", function="A", three_state="TE_B")


def synthetic_header(vdd):
    # Liberty's default edge: a straight ramp, slew measured 20 to 80 %
    thresholds = {
        f"{kind}_pct_{edge}": value
        for kind, value in (("input_threshold", 50.0), ("output_threshold", 50.0), ("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0))
        for edge in ("rise", "fall")
    }
    waveform = Waveform(np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.array([[0.0, 0.0], [0.0, 1.0 / 0.6]]), False)
    return Header(
        path="synthetic",
        library="synthetic__typical",
        corner="synthetic",
        process="typical",
        voltage=vdd,
        temperature=25.0,
        process_factor=1.0,
        thresholds=thresholds,
        slew_derate=1.0,
        time_unit=1e-9,
        capacitance_unit=1e-12,
        voltage_unit=1.0,
        leakage_unit=1e-9,
        waveform=waveform,
        text="",
    )


def synthetic_slew(ramp):
    """Slew whose straight ramp on the synthetic header lasts the given time."""
    header = synthetic_header(1.0)
    return ramp * (header.threshold("slew_upper_threshold", "rise") - header.threshold("slew_lower_threshold", "rise")) / header.slew_derate


def synthetic_setup(driver, slews, loads):
    """A bench of the driver; L, from which the disable loads are scaled, is the largest of the loads."""
    netlist = resources.files(__package__).joinpath("decks", NETLISTS[driver.kind])
    return Setup(
        cell=synthetic_cell(driver.kind),
        header=synthetic_header(driver.vdd),
        netlist=str(netlist),
        subcircuit=SUBCIRCUITS[driver.kind],
        variant="synthetic",
        index_1=np.asarray(slews, dtype=float),
        index_2=np.asarray(loads, dtype=float),
        supplies=SUPPLIES,
        library="* ideal elements, no device models",
        short_name=driver.kind,
        gates=GATES,
        disable_load=float(np.max(loads)),
    )


def parameters(driver, on, release, fall):
    lines = [
        f".param synthetic_conductance={number(driver.conductance)} synthetic_junction_cap={number(driver.junction_capacitance)}",
        f".param synthetic_on={on} synthetic_release={release} synthetic_fall={fall} synthetic_threshold={number(GATE_THRESHOLD)}",
    ]
    if driver.kind == "stack":
        lines.append(
            f".param stack_capacitance={number(driver.stack_capacitance)} coupling_capacitance={number(driver.coupling_capacitance)} "
            f"stack_conductance={number(driver.stack_conductance)} stack_voltage={number(driver.stack_voltage)}"
        )
    return "\n".join(lines)


def release_parameters(driver, setup):
    """Release start and fall time of the gate; the data level tells the edges apart, high for 1 to Z."""
    delay = f"(data_level > vdd/2 ? {number(driver.delay('fall'))} : {number(driver.delay('rise'))})"
    last = waveform_parameters(len(setup.header.waveform.levels))[-1]
    if driver.kind == "linear":
        return f"{{t0+{delay}}}", f"{{{last}/{number(1 - GATE_THRESHOLD)}}}"
    if driver.kind == "late":
        return f"{{t0+{last}+{delay}}}", "1e-15"
    return f"{{{midpoint_expression(setup)}+{delay}}}", "1e-15"


def run_synthetic(pool, driver, slews, loads, scope="full"):
    """t_release from the disable method on a synthetic driver, beside the answer it must return."""
    setup = synthetic_setup(driver, slews, loads)

    # the driver is on only where the bench holds the enable input at its enabled level
    setup.extra = parameters(driver, "{enable_high < vdd/2 ? 1 : 0}", "1", "1e-12")
    cap_deck = capacitance_deck(setup)
    [cap_values] = pool.run([cap_deck])
    capacitance = capacitance_result(setup, cap_values, cap_deck.name)

    # the enable input of a disable run starts at its enabled level, low, and the gate releases at its own time
    setup.extra = parameters(driver, "{enable_from < vdd/2 ? 1 : 0}", *release_parameters(driver, setup))
    result = run_disable({0: (setup, capacitance)}, pool, scope)[0]
    return setup, capacitance, result


def release_errors(driver, setup, result):
    """Limit over the load less the driver's release in that limit at every slew of both edges, in seconds.

    A limit that does not converge, or whose edge missed the solver, opening or held-run check, is NaN.
    """
    errors = {}
    for (edge, slew), limit in result.limits.items():
        expected = limit_release(driver, edge, setup.ramp(slew))
        valid = limit.converged and edge not in result.missed_edges
        errors[(edge, slew)] = limit.c_inf - expected if valid else np.nan
    return errors
