from dataclasses import dataclass
from importlib import resources

import numpy as np

from .bench import Setup
from .capacitance import capacitance_deck, capacitance_result
from .decks import number
from .disable import disable_deck, disable_points, disable_tables, midpoint_expression
from .kit import Cell
from .liberty import Header, Waveform

SUBCIRCUIT = "unfloat_synthetic_driver"
PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")
SUPPLIES = {"power": "VPWR", "ground": "VGND", "nwell": "VPB", "pwell": "VNB"}


@dataclass
class Driver:
    """A voltage-controlled conductance whose value is known, with a reverse-biased junction on its output."""

    conductance: float
    junction_capacitance: float
    release_delay: float
    vdd: float = 1.8


def synthetic_cell():
    return Cell(name=SUBCIRCUIT, ports=PORTS, data="A", enable="TE_B", output="Z", function="A", three_state="TE_B")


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


def synthetic_setup(driver, slews, loads):
    netlist = resources.files(__package__).joinpath("decks", "synthetic_driver.spice")
    return Setup(
        cell=synthetic_cell(),
        header=synthetic_header(driver.vdd),
        netlist=str(netlist),
        subcircuit=SUBCIRCUIT,
        variant="synthetic",
        index_1=np.asarray(slews, dtype=float),
        index_2=np.asarray(loads, dtype=float),
        supplies=SUPPLIES,
        library="* ideal elements, no device models",
        short_name="instant",
    )


def parameters(driver, on, release):
    return (
        f".param synthetic_conductance={number(driver.conductance)} "
        f"synthetic_junction_cap={number(driver.junction_capacitance)} synthetic_fall=1e-15\n"
        f".param synthetic_on={on} synthetic_release={release}"
    )


def run_synthetic(pool, driver, slews, loads):
    """t_release from the disable method on the synthetic driver, beside the answer it must return."""
    setup = synthetic_setup(driver, slews, loads)

    # the driver is on only where the bench holds the enable input at its enabled level
    setup.extra = parameters(driver, "{enable_high < vdd/2 ? 1 : 0}", "1")
    cap_deck = capacitance_deck(setup)
    [cap_values] = pool.run([cap_deck])
    capacitance = capacitance_result(setup, cap_values, cap_deck.name)

    setup.extra = parameters(driver, "1", f"{{{midpoint_expression(setup)}+{number(driver.release_delay)}}}")
    deck, plan = disable_deck(setup, capacitance)
    [values] = pool.run([deck])
    points = disable_points(setup, values, plan, capacitance, deck.name)
    tables, converged = disable_tables(setup, points)
    return setup, capacitance, points, tables, converged
