import csv
import io
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise as characterisation
from .boolean import BooleanError, evaluate, parse, variables
from .capacitance import OUTPUT_BOUND, output_charges, output_lines
from .decks import alterparams, number, render
from .liberty import LibertyError
from .netlist import port_roles, subcircuit
from .pool import Deck
from .results import SimulationError

# Z through 1 MOhm to either rail: a driven output stays at its rail, a floating one follows the pull
PULL = 1e6
RAIL_SHARE = 0.1

# the specification's bound for pin capacitance
CAPACITANCE_FACTOR = 1.35

TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = (
    "combinational", "combinational_rise", "combinational_fall",
    "three_state_enable", "three_state_disable",
    "three_state_enable_rise", "three_state_enable_fall", "three_state_disable_rise", "three_state_disable_fall",
    "rising_edge", "falling_edge", "preset", "clear",
    "hold_rising", "hold_falling", "setup_rising", "setup_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "skew_rising", "skew_falling", "non_seq_setup_rising", "non_seq_setup_falling",
    "non_seq_hold_rising", "non_seq_hold_falling", "nochange_high_high", "nochange_high_low",
    "nochange_low_high", "nochange_low_low", "min_pulse_width", "minimum_period",
    "max_clock_tree_path", "min_clock_tree_path",
)
PG_TYPES = (
    "primary_power", "primary_ground", "backup_power", "backup_ground",
    "internal_power", "internal_ground", "pwell", "nwell", "deeppwell", "deepnwell",
)
ENABLE_TYPES = ("three_state_enable", "three_state_disable")
FINDING_COLUMNS = ("variant", "file", "line", "corner", "cell", "pin", "item", "kit", "measured", "error")

# attributes of Z that a kit may add to the index of its Z tables, in the order a match is named
OFFSET_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")

# the architecture's figure for max_capacitance against the largest index; the smallest load of every sky130 Z table
# less its capacitance lies within 0.0005 fF of 0.5 fF, and that of the IHP tables less the edge's capacitance within
# 0.00004 fF of 1 fF
MATCH_TOLERANCE = 0.002e-15

# a difference that the file's text puts exactly on the tolerance (ebufn_8's max_capacitance at ss_100C_1v40) may land
# a rounding step past it in binary, so the comparison allows a part in a million of the tolerance
ROUNDING = 1e-6


class AuditError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    file: str
    line: int | None
    corner: str
    cell: str
    pin: str
    item: str
    kit: str
    measured: str
    error: str


@dataclass(frozen=True)
class Logic:
    """What ngspice shows on Z for each level of the data and enable pins: "0", "1" or "Z"."""

    cell: str
    data: str
    enable: str
    levels: dict

    def floating(self, data, enable):
        return self.levels[(data, enable)] == "Z"

    @property
    def enable_pin(self):
        """The one pin whose level alone decides whether Z floats."""
        deciding = []
        for pin, index in ((self.data, 0), (self.enable, 1)):
            for other in (0, 1):
                pair = [(other, level) if index else (level, other) for level in (0, 1)]
                if self.floating(*pair[0]) != self.floating(*pair[1]):
                    deciding.append(pin)
                    break
        if len(deciding) != 1:
            table = ", ".join(f"{self.data}={d} {self.enable}={e}: {self.levels[(d, e)]}" for d, e in sorted(self.levels))
            raise AuditError(f"{self.cell}: no single pin decides whether Z floats ({table})")
        return deciding[0]

    @property
    def enabled_level(self):
        pin = self.enable_pin
        for (data, enable), level in self.levels.items():
            if level != "Z":
                return enable if pin == self.enable else data
        raise AuditError(f"{self.cell}: Z floats in every state")


def audit_deck(setup):
    """Z at each level of the data and enable pins, pulled to either rail, then Z with the driver off on the charge bench."""
    lines = []
    for data in (0, 1):
        for enable in (0, 1):
            for pull in (0, 1):
                levels = {"data_low": setup.vdd * data, "enable_low": setup.vdd * enable, "out_low": setup.vdd * pull}
                levels.update({"data_high": levels["data_low"], "enable_high": levels["enable_low"], "out_high": levels["out_low"]})
                lines += [
                    alterparams(levels),
                    "reset",
                    f"alter rforce={number(PULL)}",
                    "op",
                    f"let z_{data}_{enable}_{pull} = v(out)",
                    f"print z_{data}_{enable}_{pull}",
                ]
    lines += output_lines(setup)
    text = render("audit.sp", **setup.common(), body="\n".join(lines))
    return Deck(f"audit.{setup.tag}", text)


def classify(low, high, vdd, where):
    rail = RAIL_SHARE * vdd
    if low > vdd - rail and high > vdd - rail:
        return "1"
    if low < rail and high < rail:
        return "0"
    if low < rail and high > vdd - rail:
        return "Z"
    raise SimulationError(f"{where}: Z is neither driven nor floating ({low:.4g} V pulled low, {high:.4g} V pulled high)")


def states_result(setup, values, deck):
    cell = setup.cell
    levels = {}
    for data in (0, 1):
        for enable in (0, 1):
            voltages = []
            for pull in (0, 1):
                name = f"z_{data}_{enable}_{pull}"
                if name not in values:
                    raise SimulationError(f"{deck}: measurement {name} missing from the ngspice output")
                voltages.append(values[name])
            where = f"{deck} {cell.data}={data} {cell.enable}={enable}"
            levels[(data, enable)] = classify(*voltages, setup.vdd, where)
    return Logic(cell.name, cell.data, cell.enable, levels)


def supply_types(kit, cell):
    """pg_type of each supply and body port from the transistors of the kit's subcircuit."""
    if not kit.devices:
        raise AuditError(f"kit {kit.name}: the kit description names no [devices], so the pg_pin audit has no transistor kinds")
    text = kit.spice.read_text()
    block = subcircuit(text, cell.name, kit.spice)
    signals = (cell.data, cell.enable, cell.output)
    return port_roles(block, [port for port in cell.ports if port not in signals], kit.devices, f"{kit.spice} {cell.name}")


def boolean_attribute(group, name, where):
    """A Boolean attribute as a parsed expression and its line, or (None, None) where the group lacks it."""
    found = group.attributes.get(name)
    if not found:
        return None, None
    text, line = found[-1]
    try:
        return parse(text), line
    except BooleanError as error:
        raise AuditError(f"{where}:{line}: {name} does not parse: {error}") from None


def keyword(group, name, allowed, where):
    found = group.attributes.get(name)
    if not found:
        return None, group.line
    text, line = found[-1]
    if text not in allowed:
        raise AuditError(f"{where}:{line}: {name} {text!r} is not a Liberty value ({', '.join(allowed[:4])}, ...)")
    return text, line


def states_text(assignments, pins):
    return ", ".join(" ".join(f"{pin}={value}" for pin, value in zip(pins, assignment)) for assignment in assignments)


class CellAudit:
    """The findings of one cell in one kit file against the transistors at the file's point."""

    def __init__(self, path, corner, cell, group, logic, types, output_capacitance, capacitance_unit):
        self.path = str(path)
        self.name = Path(path).name
        self.corner = corner
        self.cell = cell
        self.group = group
        self.logic = logic
        self.types = types
        self.output_capacitance = output_capacitance
        self.capacitance_unit = capacitance_unit
        self.findings = []
        self.capacitance = None

    def finding(self, line, pin, item, kit, measured, error):
        self.findings.append(Finding(self.name, line, self.corner, self.cell.name, pin, item, kit, measured, error))

    def run(self):
        pins = {group.arguments[0]: group for group in self.group.children("pin") if group.arguments}
        output = pins.get(self.cell.output)
        if output is None:
            raise AuditError(f"{self.path}:{self.group.line}: cell {self.cell.name} has no pin {self.cell.output}")
        inputs = tuple(pin for pin in pins if pin != self.cell.output)
        self.three_state(output, inputs)
        self.function(output, inputs)
        self.enable_arcs(output)
        self.pg_pins()
        self.output_pin_capacitance(output)
        return self.findings

    def assignments(self):
        return [(data, enable) for data in (0, 1) for enable in (0, 1)]

    def three_state(self, output, pins):
        where = self.path
        expression, line = boolean_attribute(output, "three_state", where)
        measured = [state for state in self.assignments() if self.logic.floating(*state)]
        measured_text = states_text(measured, (self.cell.data, self.cell.enable))
        if expression is None:
            self.finding(output.line, self.cell.output, "three_state", "none", f"floats at {measured_text}", "the kit gives Z no three_state")
            return
        unknown = sorted(set(variables(expression)) - set(pins))
        if unknown:
            self.finding(line, self.cell.output, "three_state", output.value("three_state")[0], f"floats at {measured_text}", f"names pins {unknown} that the cell lacks")
            return
        wrong = [
            state for state in self.assignments()
            if evaluate(expression, self.assignment(state, pins)) != self.logic.floating(*state)
        ]
        if wrong:
            self.finding(
                line, self.cell.output, "three_state", output.value("three_state")[0], f"floats at {measured_text}",
                f"disagrees at {states_text(wrong, (self.cell.data, self.cell.enable))}",
            )

    def assignment(self, state, pins):
        values = dict.fromkeys(pins, 0)
        values.update({self.cell.data: state[0], self.cell.enable: state[1]})
        return values

    def function(self, output, pins):
        expression, line = boolean_attribute(output, "function", self.path)
        driven = [(state, int(self.logic.levels[state])) for state in self.assignments() if not self.logic.floating(*state)]
        measured_text = ", ".join(f"{self.cell.output}={level} at {states_text([state], (self.cell.data, self.cell.enable))}" for state, level in driven)
        if expression is None:
            self.finding(output.line, self.cell.output, "function", "none", measured_text, "the kit gives Z no function")
            return
        unknown = sorted(set(variables(expression)) - set(pins))
        if unknown:
            self.finding(line, self.cell.output, "function", output.value("function")[0], measured_text, f"names pins {unknown} that the cell lacks")
            return
        wrong = [state for state, level in driven if evaluate(expression, self.assignment(state, pins)) != level]
        if wrong:
            self.finding(
                line, self.cell.output, "function", output.value("function")[0], measured_text,
                f"disagrees at {states_text(wrong, (self.cell.data, self.cell.enable))}",
            )

    def enable_arcs(self, output):
        enable = self.logic.enable_pin
        rises = self.logic.enabled_level == 1
        expected = {
            "three_state_enable": "positive_unate" if rises else "negative_unate",
            "three_state_disable": "negative_unate" if rises else "positive_unate",
        }
        found = {timing_type: [] for timing_type in ENABLE_TYPES}
        for timing in output.children("timing"):
            timing_type, type_line = keyword(timing, "timing_type", TIMING_TYPES, self.path)
            timing_type = timing_type or "combinational"

            # an enable or disable arc split by edge counts as the arc
            timing_type = next((base for base in ENABLE_TYPES if timing_type.startswith(base)), timing_type)
            sense, sense_line = keyword(timing, "timing_sense", TIMING_SENSES, self.path)
            related = timing.value("related_pin")
            related_pins = related[0].split() if related else []
            if timing_type in ENABLE_TYPES:
                found[timing_type].append((timing, sense, sense_line, related_pins, related))
            elif enable in related_pins:
                self.finding(
                    type_line, self.cell.output, "timing_type", timing_type, " or ".join(ENABLE_TYPES),
                    f"an arc from the enable pin {enable} is not a three-state arc",
                )
        for timing_type, arcs in found.items():
            if not arcs:
                self.finding(output.line, self.cell.output, "timing_type", "none", timing_type, f"Z has no {timing_type} arc")
            for timing, sense, sense_line, related_pins, related in arcs:
                if related_pins != [enable]:
                    self.finding(
                        related[1] if related else timing.line, self.cell.output, "related_pin",
                        " ".join(related_pins) or "none", enable, f"{timing_type} arc not related to the pin that floats Z",
                    )
                if sense != expected[timing_type]:
                    edge = "rise" if (timing_type == "three_state_enable") == rises else "fall"
                    self.finding(
                        sense_line, self.cell.output, "timing_sense", sense or "none", expected[timing_type],
                        f"{timing_type} arc: Z is {'driven' if timing_type == 'three_state_enable' else 'released'} on the {edge} of {enable}",
                    )

    def pg_pins(self):
        groups = {group.arguments[0]: group for group in self.group.children("pg_pin") if group.arguments}
        for port, measured in self.types.items():
            group = groups.get(port)
            if group is None:
                self.finding(self.group.line, port, "pg_pin", "none", measured, f"subcircuit port {port} has no pg_pin")
                continue
            kit_type, line = keyword(group, "pg_type", PG_TYPES, self.path)
            if kit_type != measured:
                self.finding(line, port, "pg_pin", kit_type or "none", measured, "pg_type differs from the transistors")
        for port, group in groups.items():
            if port not in self.types:
                self.finding(group.line, port, "pg_pin", port, "none", "pg_pin names no supply or body port of the subcircuit")

    def output_pin_capacitance(self, output):
        found = output.attributes.get("capacitance")
        measured = max(self.output_capacitance.values())
        level = max(self.output_capacitance, key=self.output_capacitance.get)
        if not found:
            self.finding(output.line, self.cell.output, "capacitance", "none", f"{measured * 1e15:.4f} fF", "the kit gives Z no capacitance")
            return
        text, line = found[-1]
        try:
            kit = float(text) * self.capacitance_unit
        except ValueError:
            raise AuditError(f"{self.path}:{line}: capacitance {text!r} is not a number") from None
        error = kit / measured - 1
        row = CapacitanceRow(self.name, line, self.corner, self.cell.name, kit, self.output_capacitance[0], self.output_capacitance[1], level, error)
        self.capacitance = row
        if not 1 / CAPACITANCE_FACTOR <= kit / measured <= CAPACITANCE_FACTOR:
            self.finding(
                line, self.cell.output, "capacitance", f"{kit * 1e15:.4f} fF",
                f"{measured * 1e15:.4f} fF ({row.larger_text(self.cell.data)})", f"{error * 100:+.1f} %",
            )


@dataclass(frozen=True)
class CapacitanceRow:
    file: str
    line: int
    corner: str
    cell: str
    kit: float
    data_low: float
    data_high: float
    larger: int
    error: float

    @property
    def resolved(self):
        """Whether the two data levels lie further apart than the bench agrees with its second measurement."""
        return abs(self.data_high - self.data_low) > OUTPUT_BOUND

    def larger_text(self, data_pin):
        if not self.resolved:
            return f"{data_pin} either, within {OUTPUT_BOUND * 1e15:.2f} fF"
        return f"{data_pin} {'high' if self.larger else 'low'}"


def audit_cell(liberty_file, corner, cell, logic, types, output_capacitance):
    try:
        group = liberty_file.cell_groups(cell.name)
    except LibertyError as error:
        raise AuditError(str(error)) from None
    audit = CellAudit(liberty_file.path, corner, cell, group, logic, types, output_capacitance, liberty_file.header.capacitance_unit)
    findings = audit.run()
    return findings, audit.capacitance


def findings_csv(findings):
    """Findings of every variant, keyed by variant in the order the variants ran."""
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(FINDING_COLUMNS)
    for variant, chosen in findings.items():
        for row in chosen:
            writer.writerow([variant, row.file, "" if row.line is None else row.line, row.corner, row.cell, row.pin, row.item, row.kit, row.measured, row.error])
    return text.getvalue()


def extremes(rows):
    """Least and greatest Z capacitance error of each cell over its rows, with the corner of each."""
    chosen = {}
    for row in rows:
        least, greatest = chosen.get(row.cell, (row, row))
        chosen[row.cell] = (row if row.error < least.error else least, row if row.error > greatest.error else greatest)
    return chosen


CAPACITANCE_COLUMNS = ("variant", "file", "line", "corner", "cell", "kit_fF", "data_low_fF", "data_high_fF", "larger_at", "error_pct")


def capacitance_csv(rows, data_pins):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(CAPACITANCE_COLUMNS)
    for variant, chosen in rows.items():
        for row in chosen:
            writer.writerow(
                [
                    variant, row.file, row.line, row.corner, row.cell, f"{row.kit * 1e15:.4f}", f"{row.data_low * 1e15:.4f}",
                    f"{row.data_high * 1e15:.4f}", row.larger_text(data_pins[row.cell]), f"{row.error * 100:+.2f}",
                ]
            )
    return text.getvalue()


def within(difference):
    """Whether a difference, or each of an array of them, lies within the match tolerance."""
    return abs(difference) <= MATCH_TOLERANCE * (1 + ROUNDING)


@dataclass(frozen=True)
class IndexTable:
    """One two-dimensional timing table of Z, by its smallest and largest load in farads."""

    arc: str
    related_pin: str
    table: str
    smallest: float
    largest: float


@dataclass(frozen=True)
class CellIndex:
    """The Z tables of one cell in one kit file, with the attributes of Z that may account for their offset, in farads."""

    file: str
    line: int
    corner: str
    cell: str
    attributes: dict
    lines: dict
    max_capacitance: float | None
    tables: tuple

    def remainders(self, table):
        return {name: table.smallest - value for name, value in self.attributes.items()}

    def matches(self, table, base):
        if base is None:
            return []
        return [name for name, remainder in self.remainders(table).items() if within(remainder - base)]

    def offset(self, table, base):
        """The value of the first attribute that the table's smallest load less the base matches, or None."""
        matched = self.matches(table, base)
        return self.attributes[matched[0]] if matched else None

    def remainder(self, table, base):
        """The smallest load less the matched attribute, or less `capacitance` where none matches."""
        offset = self.offset(table, base)
        if offset is None:
            offset = self.attributes.get("capacitance")
        return None if offset is None else table.smallest - offset

    def limit_difference(self, table, base):
        """max_capacitance less the largest load less the matched attribute, or None where either is missing."""
        offset = self.offset(table, base)
        if offset is None or self.max_capacitance is None:
            return None
        return self.max_capacitance - (table.largest - offset)

    def offsets(self, base):
        """The matched attribute's value of each table, keyed by timing type, related pin and table name."""
        return {(table.arc, table.related_pin, table.table): self.offset(table, base) for table in self.tables}


def cell_index(liberty_file, corner, cell):
    path = str(liberty_file.path)
    try:
        group = liberty_file.cell_groups(cell.name)
        parsed = liberty_file.cell(cell.name)
    except LibertyError as error:
        raise AuditError(str(error)) from None
    except (TypeError, ValueError) as error:
        raise AuditError(f"{path} cell {cell.name}: a table does not read ({error})") from None
    pins = {pin.arguments[0]: pin for pin in group.children("pin") if pin.arguments}
    output = pins.get(cell.output)
    if output is None or cell.output not in parsed.pins:
        raise AuditError(f"{path}:{group.line}: cell {cell.name} has no pin {cell.output}")

    # attributes of Z
    unit = liberty_file.header.capacitance_unit
    values, lines = {}, {}
    for name in (*OFFSET_ATTRIBUTES, "max_capacitance"):
        found = output.attributes.get(name)
        if not found:
            continue
        text, line = found[-1]
        try:
            values[name] = float(text) * unit
        except ValueError:
            raise AuditError(f"{path}:{line}: {name} {text!r} is not a number") from None
        lines[name] = line

    # two-dimensional tables
    tables = []
    for arc in parsed.pins[cell.output].arcs:
        for name, table in arc.tables.items():
            if table.index_2.size == 0:
                continue
            what = f"{path} cell {cell.name}: {arc.timing_type} {name} of {cell.output} related to {arc.related_pin or 'no pin'}"
            if table.values.shape != (table.index_1.size, table.index_2.size):
                raise AuditError(f"{what} holds {table.values.shape} values for indices of {table.index_1.size} by {table.index_2.size}")
            if not np.all(np.isfinite(table.index_2)) or np.any(np.diff(table.index_2) <= 0):
                raise AuditError(f"{what}: index_2 does not increase")
            tables.append(IndexTable(arc.timing_type, arc.related_pin, name, float(table.index_2[0]), float(table.index_2[-1])))
    attributes = {name: values[name] for name in OFFSET_ATTRIBUTES if name in values}
    return CellIndex(liberty_file.path.name, output.line, corner, cell.name, attributes, lines, values.get("max_capacitance"), tuple(tables))


def kit_indices(corners, cells):
    """The Z tables of every cell in every installed file, in the order the files are read."""
    return [cell_index(liberty_file, corner.name, cell) for corner in corners for liberty_file in corner.files for cell in cells]


def kit_base(indices):
    """The kit's base load: the remainder, smallest load less an attribute of Z, that the most tables share within the
    match tolerance, with the count of tables that share it.

    Ties go to the smaller remainder. The base is the median of the sharing tables' remainders, each table's nearest.
    """
    remainders, owners = [], []
    for k, (index, table) in enumerate((index, table) for index in indices for table in index.tables):
        for remainder in index.remainders(table).values():
            remainders.append(remainder)
            owners.append(k)
    if not remainders:
        return None, 0
    remainders, owners = np.array(remainders), np.array(owners)
    best = None
    for candidate in np.unique(remainders):
        support = np.unique(owners[within(remainders - candidate)]).size
        if best is None or support > best[1]:
            best = (candidate, support)
    candidate, _ = best
    nearest = {}
    for remainder, owner in zip(remainders, owners):
        if within(remainder - candidate) and abs(remainder - candidate) < abs(nearest.get(owner, np.inf) - candidate):
            nearest[owner] = remainder
    base = float(np.median(list(nearest.values())))
    shared = sum(1 for index in indices for table in index.tables if index.matches(table, base))
    return base, shared


def greatest_magnitude(values):
    """The value of the greatest magnitude, the first of equal magnitudes, or None where there is none."""
    chosen = None
    for value in values:
        if value is not None and (chosen is None or abs(value) > abs(chosen)):
            chosen = value
    return chosen


def femto(value):
    return f"{value * 1e15:.4f}"


def load_index_finding(index, base):
    """The load index of one cell and file as a finding."""
    tables = index.tables
    matched = {}
    for table in tables:
        names = index.matches(table, base)
        first = names[0] if names else None
        matched[first] = matched.get(first, 0) + 1
    parts = [f"{name} {femto(index.attributes[name])} fF on {matched[name]}" for name in OFFSET_ATTRIBUTES if name in matched]
    if None in matched:
        parts.append(f"no attribute on {matched[None]}")
    measured = (", ".join(parts) + f" of {len(tables)} tables") if tables else "no two-dimensional table"
    smallest = min((table.smallest for table in tables), default=None)
    limit = "none" if index.max_capacitance is None else f"{femto(index.max_capacitance)} fF"
    kit = f"{len(tables)} tables from {femto(smallest)} fF, max_capacitance {limit}" if tables else f"max_capacitance {limit}"
    remainders = [index.remainder(table, base) for table in tables if index.matches(table, base)]
    difference = greatest_magnitude(index.limit_difference(table, base) for table in tables)
    errors = []
    if remainders:
        span = sorted({femto(min(remainders)), femto(max(remainders))}, key=float)
        errors.append(f"smallest load less it {' to '.join(span)} fF")
    elif base is None:
        errors.append("the kit has no base load")
    else:
        errors.append(f"no table starts at {femto(base)} fF plus an attribute of Z")
    if difference is not None:
        errors.append(f"max_capacitance {difference * 1e15:+.4f} fF from the largest load less it")
    first = next((names[0] for names in (index.matches(table, base) for table in tables) if names), None)
    line = index.lines[first] if first else index.line
    return Finding(index.file, line, index.corner, index.cell, "Z", "load_index", kit, measured, "; ".join(errors))


def audit_points(pool, kit, corners, cells, variant, build):
    """The logic states and driver-off Z capacitance of each cell at each distinct point, each run once."""
    jobs = []
    for corner in corners:
        for cell in cells:
            setup = characterisation.bench_setup(kit, corner, cell, variant, build)
            jobs.append((corner, cell, setup, audit_deck(setup)))
    print(f"audit: {len(jobs)} decks, one for each cell and point", flush=True)
    outputs = pool.run([job[3] for job in jobs])
    measured = {}
    for (corner, cell, setup, deck), values in zip(jobs, outputs):
        output, _ = output_charges(setup, values, deck.name)
        measured[(corner.name, cell.name)] = (states_result(setup, values, deck.name), output)
    return measured


def audit_files(kit, corners, cells, measured):
    findings, rows = [], []
    types = {cell.name: supply_types(kit, cell) for cell in cells}
    for corner in corners:
        for liberty_file in corner.files:
            for cell in cells:
                logic, output = measured[(corner.name, cell.name)]
                found, row = audit_cell(liberty_file, corner.name, cell, logic, types[cell.name], output)
                findings += found
                if row is not None:
                    rows.append(row)
            print(f"audit: {liberty_file.path.name} read, {len(findings)} finding(s) so far", flush=True)
    return findings, rows


ITEMS = ("three_state", "timing_type", "timing_sense", "related_pin", "function", "pg_pin", "capacitance", "load_index", "disable")


def findings_table(findings, files):
    """Count of findings per item in each file, in the order the files were read, one count per variant."""
    tally = {}
    for variant, chosen in findings.items():
        for row in chosen:
            tally[(variant, row.file, row.item)] = tally.get((variant, row.file, row.item), 0) + 1
    lines = [
        "| File | Corner | " + " | ".join(f"`{item}`" for item in ITEMS) + " | All |",
        "|---|---|" + "---:|" * (len(ITEMS) + 1),
    ]
    for name, corner in files:
        counts = {variant: [tally.get((variant, name, item), 0) for item in ITEMS] for variant in findings}
        columns = [" / ".join(str(counts[variant][k]) for variant in findings) for k in range(len(ITEMS))]
        total = " / ".join(str(sum(counts[variant])) for variant in findings)
        lines.append(f"| {name} | {corner} | " + " | ".join(columns) + f" | {total} |")
    return "\n".join(lines) + "\n"


def capacitance_table(rows):
    lines = [
        "| Cell | Netlist | Least error | at | Greatest error | at | Larger with the data pin high | Levels within the bound |",
        "|---|---|---:|---|---:|---|---:|---:|",
    ]
    cells = list(dict.fromkeys(row.cell for chosen in rows.values() for row in chosen))
    for cell in cells:
        for variant, chosen in rows.items():
            mine = [row for row in chosen if row.cell == cell]
            if not mine:
                continue
            least, greatest = extremes(mine)[cell]
            high = sum(1 for row in mine if row.resolved and row.larger == 1)
            close = sum(1 for row in mine if not row.resolved)
            lines.append(
                f"| {cell} | {variant} | {least.error * 100:+.1f} % | {least.corner} | {greatest.error * 100:+.1f} % | {greatest.corner} | "
                f"{high} of {len(mine)} | {close} |"
            )
    return "\n".join(lines) + "\n"


def medians_table(summaries):
    lines = [
        "| Netlist | Class | Measure | Entries | Median error | Median of the magnitude | Picture |",
        "|---|---|---|---:|---:|---:|---|",
    ]
    for variant, chosen in summaries.items():
        for summary in chosen:
            if summary.count == 0:
                lines.append(f"| {variant} | {summary.arc_class} | {summary.measure} | 0 | none | none | none |")
                continue
            disable = summary.arc_class == "disable"
            scale, unit = (1e12, "ps") if disable else (100, "%")
            picture = f"`{summary.picture.name}`" if summary.picture else "none"
            lines.append(
                f"| {variant} | {summary.arc_class} | {summary.measure} | {summary.count} | {summary.median * scale:+.2f} {unit} | "
                f"{summary.median_magnitude * scale:.2f} {unit} | {picture} |"
            )
    return "\n".join(lines) + "\n"


def points_section(points, unbuilt):
    """Medians per arc class at every other point and variant with results, with signoff's median and verdict and the
    arcs written, then the points without results."""
    if not points and not any(unbuilt.values()):
        return []
    lines = [
        "## Every other point",
        "",
        "Signed medians of the project's tables against the kit's at each point's own grid, as above, on each netlist with",
        "results there for every cell. The disable median is taken over the kit entries compared with c_inf. The kit median and",
        "the verdict are signoff's, the verdict counting its items that name the point. The histograms of every point are",
        "drawn under the build folder. Only those of the typical point are committed.",
        "",
    ]
    if points:
        lines += [
            "| Point | Netlist | Kit median | Signoff | Arcs written | Arcs left out | Combinational delay | Combinational slew | Enable delay | Enable slew | Disable |",
            "|---|---|---:|---|---:|---:|---:|---:|---:|---:|---|",
        ]
    for variant, found, summaries in points:
        median = "not judged" if found.median is None else f"{found.median:.2f} %"
        values = {(summary.arc_class, summary.measure): summary for summary in summaries}
        cells = []
        for arc_class, measure in (("combinational", "delay"), ("combinational", "slew"), ("enable", "delay"), ("enable", "slew")):
            summary = values[(arc_class, measure)]
            cells.append("none" if summary.count == 0 else f"{summary.median * 100:+.2f} %")
        disable = values[("disable", "delay")]
        cells.append("no limit converged" if disable.count == 0 else f"{disable.median * 1e12:+.1f} ps ({disable.count} kit entries)")
        lines.append(f"| {found.corner} | {variant} | {median} | {found.verdict} | {found.arcs_written} | {found.arcs_left_out} | " + " | ".join(cells) + " |")
    if points:
        lines.append("")
    for variant, names in unbuilt.items():
        if names:
            lines += [f"Not characterised on the {variant} netlist: {', '.join(names)}.", ""]
    return lines


def load_index_table(indices, base):
    """A row per kit file: its Z tables, the attributes they match, the remainders and max_capacitance."""
    lines = [
        f"| File | Corner | Z tables | Attribute matched | Smallest load less it (fF) | max_capacitance within {MATCH_TOLERANCE * 1e15:g} fF |"
        " Greatest difference (fF) |",
        "|---|---|---:|---|---|---:|---:|",
    ]
    files = list(dict.fromkeys((index.file, index.corner) for index in indices))
    for name, corner in files:
        mine = [index for index in indices if index.file == name]
        counts, remainders, differences, compared, close = {}, [], [], 0, 0
        for index in mine:
            found = [index.limit_difference(table, base) for table in index.tables]
            found = [value for value in found if value is not None]
            if found:
                compared += 1
                close += all(within(value) for value in found)
            differences += found
            for table in index.tables:
                matched = index.matches(table, base)
                first = matched[0] if matched else "none"
                counts[first] = counts.get(first, 0) + 1
                if matched:
                    remainders.append(index.remainder(table, base))
        tables = sum(len(index.tables) for index in mine)
        named = [f"`{key}` {counts[key]}" for key in OFFSET_ATTRIBUTES if key in counts] + ([f"none {counts['none']}"] if "none" in counts else [])
        attributes = ", ".join(named) or "none"
        span = " to ".join(sorted({femto(min(remainders)), femto(max(remainders))}, key=float)) if remainders else "none"
        worst = greatest_magnitude(differences)
        worst = "none" if worst is None else f"{worst * 1e15:+.4f}"
        lines.append(f"| {name} | {corner} | {tables} | {attributes} | {span} | {close} of {compared} cells | {worst} |")
    return "\n".join(lines) + "\n"


def convention_table(conventions):
    lines = [
        "| Netlist | Class | Measure | Written values | Past the kit's index | Median of the magnitude, same load | Median of the magnitude, kit's convention | Signed median, kit's convention |",
        "|---|---|---|---:|---:|---:|---:|---:|",
    ]

    def percent(value, signed=False):
        return "none" if not np.isfinite(value) else f"{value * 100:+.2f} %" if signed else f"{value * 100:.2f} %"

    for variant, chosen in conventions.items():
        for found in chosen:
            lines.append(
                f"| {variant} | {found.arc_class} | {found.measure} | {found.count} | {found.outside} | {percent(found.same_magnitude)} | "
                f"{percent(found.shifted_magnitude)} | {percent(found.shifted_median, signed=True)} |"
            )
    return "\n".join(lines) + "\n"


def load_index_section(index, conventions, typical):
    indices, base, shared = index
    tables = sum(len(found.tables) for found in indices)
    tolerance = f"{MATCH_TOLERANCE * 1e15:g} fF"
    base_text = (
        f"The kit's base load is {femto(base)} fF, the remainder that the most tables share within {tolerance}, here {shared} of"
        f" {tables} tables over all files."
        if base is not None else "The kit has no two-dimensional Z table, so it has no base load."
    )
    unmatched = {variant: sum(found.unmatched for found in chosen) for variant, chosen in conventions.items()}
    lines = [
        "## Load index",
        "",
        "The kit indexes the timing tables of Z by the total net capacitance, the driving pin's own capacitance included,",
        "while the project's tables and signoff place the load outside the cell. Each two-dimensional table of Z starts at the",
        "kit's base load plus an attribute of Z, so its smallest load less that attribute, the remainder, is the base load.",
        base_text,
        "A table matches each attribute (`capacitance`, `rise_capacitance` or `fall_capacitance`) whose remainder lies within",
        f"{tolerance} of the base, and the first match is named. The last two columns compare Z's `max_capacitance` with the",
        "largest load of each table less the attribute it matches. Each cell and file is a `load_index` row of",
        "`audit_findings.csv`.",
        "",
        load_index_table(indices, base),
        f"### Median in the kit's convention at {typical}",
        "",
        "Every written value of the combinational and enable tables, refined points included, against the kit's table of the",
        "point's first file interpolated at the same load, and at the load plus the attribute that the kit's table adds. A",
        "value whose load plus the attribute lies past the kit's largest load is not compared in the kit's convention. This",
        "figure gates nothing. Signoff's `reference` check compares the tables with the kit's at the same index and stays the",
        "gate. The written disable tables have no load axis, so the disable class has no figure here.",
        "",
        convention_table(conventions),
    ]
    for variant, count in unmatched.items():
        if count:
            lines += [f"On the {variant} netlist {count} written values lie in tables whose kit table matches no attribute, and are not compared in the kit's convention.", ""]
    return lines


def pin_section(pins, variants, typical):
    if not pins:
        return []
    return [
        f"## Pin capacitance at {typical}",
        "",
        "Each pin's capacitance as the writer gives it, the larger edge of an input and the larger data level of Z, against the",
        "kit's `capacitance` of the same pin. The last column sums the capacitor cards on the pin in the extracted netlist, the",
        "layout's wiring alone. A card to a node that swings against the pin, such as the output of the data pin's own inverter,",
        "counts about twice in the measured value.",
        "",
        pin_table(pins, variants),
        *input_gap(pins, variants),
    ]


def input_gap(pins, variants):
    """A sentence on whether the extracted netlist closes the inputs' gap to the kit, where both variants were audited."""
    if not {"plain", "extracted"} <= set(variants):
        return []
    inputs = [pin for pin in pins if pin.pin != pin.output and {"plain", "extracted"} <= set(pin.written)]
    if not inputs:
        return []
    nearer = sum(1 for pin in inputs if abs(pin.error("extracted")) < abs(pin.error("plain")))
    spans = {
        variant: (min(pin.error(variant) for pin in inputs) * 100, max(pin.error(variant) for pin in inputs) * 100) for variant in ("plain", "extracted")
    }
    return [
        f"On the inputs the plain values lie {spans['plain'][0]:+.1f} % to {spans['plain'][1]:+.1f} % from the kit's and the extracted ones"
        f" {spans['extracted'][0]:+.1f} % to {spans['extracted'][1]:+.1f} %. The extracted value lies nearer the kit's on {nearer} of"
        f" {len(inputs)} input pins.",
        "",
    ]


def gates_text(gates, skipped, summaries):
    """The signoff median and the disable counts of each variant, as sentences."""
    lines = []
    for variant, gate in gates.items():
        disable = [summary for summary in summaries[variant] if summary.arc_class == "disable" and summary.measure == "delay"][0]
        if gate is None:
            verdict = (
                f"On the {variant} netlist no library is signed at this corner. It is left out of signoff, and its row in"
                " `signoff/pending` gives the reason and the figures that left it out."
            )
        else:
            verdict = f"On the {variant} netlist the gate for delays and slews is signoff's reference median, {gate:.3f} % for this library over all of its entries."
        lines.append(
            f"{verdict} The disable class compares {disable.count} kit entries with c_inf of the converged limits, and the entries"
            f" of {skipped[variant]} limits over the load that did not converge are not compared."
        )
    return "\n\n".join(lines) + "\n"


@dataclass(frozen=True)
class PinCapacitance:
    """A pin's capacitance in the kit file of the typical corner and as written from each netlist, in farads."""

    cell: str
    pin: str
    output: str
    kit: float
    written: dict
    wiring: float

    def error(self, variant):
        return self.written[variant] / self.kit - 1


def pin_capacitances(cells, kit_cells, records, wiring):
    """Pin capacitances of each cell as the writer gives them, the larger edge of an input and the larger data level of Z.

    records are keyed by variant and then by cell, and wiring by cell, with the capacitor cards on each pin of the extracted
    netlist, or None where the extracted variant was not audited.
    """
    found = []
    for cell in cells:
        liberty_cell = kit_cells[cell.name]
        for pin, rise, fall in ((cell.data, "data_rise", "data_fall"), (cell.enable, "enable_rise", "enable_fall"), (cell.output, "output", "output")):
            kit_pin = liberty_cell.pins.get(pin)
            if kit_pin is None or kit_pin.capacitance is None:
                raise AuditError(f"{liberty_cell.name}: the kit gives pin {pin} no capacitance")
            written = {
                variant: max(chosen[cell.name]["capacitance"][rise], chosen[cell.name]["capacitance"][fall])
                for variant, chosen in records.items()
                if cell.name in chosen
            }
            found.append(PinCapacitance(cell.name, pin, cell.output, kit_pin.capacitance, written, wiring[cell.name][pin]))
    return found


def pin_table(pins, variants):
    lines = [
        "| Cell | Pin | Kit (fF) | " + " | ".join(f"{variant} (fF) | error" for variant in variants) + " | Extracted wiring (fF) |",
        "|---|---|---:|" + "---:|---:|" * len(variants) + "---:|",
    ]
    for pin in pins:
        values = " | ".join(
            f"{pin.written[variant] * 1e15:.3f} | {pin.error(variant) * 100:+.1f} %" if variant in pin.written else "not run | n/a" for variant in variants
        )
        wiring = "none" if pin.wiring is None else f"{pin.wiring * 1e15:.3f}"
        lines.append(f"| {pin.cell} | {pin.pin} | {pin.kit * 1e15:.3f} | {values} | {wiring} |")
    return "\n".join(lines) + "\n"


def audit_report(
    findings, rows, summaries, corners, cells, typical, skipped, gates, committed, seconds, jobs, decks, run, command,
    pins=(), points=(), unbuilt=None, index=None, conventions=None,
):
    files = [(liberty_file.path.name, corner.name) for corner in corners for liberty_file in corner.files]
    made = f" in the run `{run}`" if run else ""
    variants = list(findings)
    counts = " / ".join(str(len(chosen)) for chosen in findings.values())
    lines = [
        "# Audit of the kit's Liberty against the transistors",
        "",
        f"Written by `{command}`{made}. It read {len(files)} files at {len(corners)} distinct points for {len(cells)} cell(s)",
        f"on the {' and '.join(variants)} netlists, and took {seconds:.0f} s of wall time with {jobs} ngspice processes at once.",
        f"Of its decks, {decks[0]} were simulated and {decks[1]} taken from the cache.",
        "",
        "Each cell runs once at each point and on each netlist, with that point's device models, supply and temperature. Four",
        f"operating points with Z pulled to each rail through {PULL / 1e6:g} MOhm show whether Z is driven or floats at each level",
        "of the data and enable pins. The charge bench measures Z with the driver off at both levels of the data pin. Every file",
        "of a point is compared with the runs of that point. `three_state` and `function` are compared as Boolean functions,",
        "`pg_pin` with the pg_type that the subcircuit's transistors give each supply and body port, and Z `capacitance`",
        f"with the larger driver-off value, where a ratio beyond {CAPACITANCE_FACTOR} either way is a finding. Every finding is a row",
        "of `audit_findings.csv`, with its netlist and the line of the kit's attribute.",
        "",
        f"## Findings per file ({counts} in all)",
        "",
        *([f"Each count is {' / '.join(variants)}.", ""] if len(variants) > 1 else []),
        findings_table(findings, files),
        "## Z capacitance",
        "",
        "The error is the kit's Z capacitance over the larger of the two driver-off values, less one. The rows of every file",
        "and netlist are in `audit_capacitance.csv`. The last two columns count the files at which the value with the data pin",
        f"high is the larger, and those at which the two levels lie within {OUTPUT_BOUND * 1e15:.2f} fF, the bound of the bench",
        "against its second measurement.",
        "",
        capacitance_table(rows),
        *pin_section(pins, list(findings), typical),
        *(load_index_section(index, conventions or {}, typical) if index is not None else []),
        f"## Error histograms at {typical}",
        "",
        "Delays and slews of the combinational and enable arcs are the project's tables of each variant at the kit's own grid",
        "points against the kit's, as relative errors. The disable class is c_inf, the limit over the load at each slew,",
        "against every entry of the kit's three_state_disable tables at that slew, as a difference in ps, because the kit's",
        "disable times cross zero. Each median below is of the signed error, and the next column is the median of its",
        "magnitude.",
        "",
        medians_table(summaries),
        gates_text(gates, skipped, summaries),
        "The project writes no disable slew, since Z ends floating, so the disable slew has no histogram. The kit's disable",
        "slews are single values. The disable class is a finding of each cell in `audit_findings.csv`, with its median, because",
        "the kit's disable times may follow another definition. The audit does not search for one that reproduces them.",
        "",
        *points_section(points, unbuilt or {}),
    ]
    if committed:
        lines += ["Pictures under 100 kB are copied beside this report: " + ", ".join(f"`{name}`" for name in committed) + ".", ""]
    return "\n".join(lines)
