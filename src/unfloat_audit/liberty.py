import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .tables import interpolate_1d_rows

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

UNIT_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

CELL_START = re.compile(r"\n\s*cell\s*\(")


class LibertyError(Exception):
    pass


def unquote(value):
    return str(value).strip().strip('"')


def parse_unit(text, base, where):
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*([fpnum]?)" + base + r"\s*", unquote(text), re.IGNORECASE)
    if not match:
        raise LibertyError(f"{where}: unit {text!r} is not a multiple of {base}")
    return float(match.group(1)) * UNIT_SCALE[match.group(2).lower()]


@dataclass
class Waveform:
    """Input edge as times (seconds) at normalized voltages, one row per input slew."""

    slews: np.ndarray
    levels: np.ndarray
    times: np.ndarray
    from_library: bool

    def edge(self, slew):
        return self.levels, interpolate_1d_rows(self.slews, self.times, slew)


@dataclass
class Header:
    path: Path
    library: str
    corner: str
    process: str
    voltage: float
    temperature: float
    process_factor: float
    thresholds: dict
    slew_derate: float
    time_unit: float
    capacitance_unit: float
    voltage_unit: float
    leakage_unit: float
    waveform: Waveform
    text: str
    units: dict = field(default_factory=dict)
    templates: dict = field(default_factory=dict)

    @property
    def key(self):
        return (self.process, round(self.voltage, 6), round(self.temperature, 6))

    def threshold(self, kind, edge):
        return self.thresholds[f"{kind}_pct_{edge}"] / 100.0


@dataclass
class Table:
    name: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray


@dataclass
class Arc:
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: dict = field(default_factory=dict)


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None
    function: str | None
    three_state: str | None
    arcs: list = field(default_factory=list)


@dataclass
class LibertyCell:
    name: str
    pins: dict
    pg_pins: dict
    area: float | None


def axis(group, name):
    return np.asarray(group.get_array(name), dtype=float).ravel()


def read_header_text(path):
    chunks = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        while True:
            chunk = handle.read(1 << 16)
            if not chunk:
                break
            chunks.append(chunk)
            text = "".join(chunks)
            match = CELL_START.search(text)
            if match:
                return text[: match.start()]
    raise LibertyError(f"{path}: no cell group found")


def attribute(group, name, where):
    if name not in group:
        raise LibertyError(f"{where}: missing attribute {name}")
    return group[name]


def number(group, name, where):
    value = attribute(group, name, where)
    try:
        return float(unquote(value))
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: attribute {name} = {value!r} is not a number") from None


def parse_header(path, text=None):
    path = Path(path)
    if text is None:
        text = read_header_text(path)
    where = str(path)
    try:
        library = parse_liberty(text + "\n}\n")
    except Exception as error:
        raise LibertyError(f"{where}: header does not parse: {error}") from None
    name = unquote(library.args[0]) if library.args else ""
    if "__" not in name:
        raise LibertyError(f"{where}: library name {name!r} has no corner part")
    corner = name.split("__", 1)[1]

    thresholds = {key: number(library, key, where) for key in THRESHOLDS}
    derate = number(library, "slew_derate_from_library", where)
    time_unit = parse_unit(attribute(library, "time_unit", where), "s", where + " time_unit")
    load_unit = attribute(library, "capacitive_load_unit", where)
    try:
        capacitance_unit = parse_unit(f"{float(load_unit[0])}{unquote(load_unit[1])}", "f", where)
    except (TypeError, IndexError, ValueError, LibertyError):
        raise LibertyError(f"{where}: capacitive_load_unit {load_unit!r} does not parse") from None
    voltage_unit = parse_unit(attribute(library, "voltage_unit", where), "V", where + " voltage_unit")
    leakage_unit = parse_unit(attribute(library, "leakage_power_unit", where), "W", where + " leakage_power_unit")

    default = unquote(attribute(library, "default_operating_conditions", where))
    conditions = [g for g in library.get_groups("operating_conditions") if unquote(g.args[0]) == default]
    if not conditions:
        raise LibertyError(f"{where}: no operating_conditions group {default!r}")
    condition = conditions[0]
    voltage = number(condition, "voltage", where + " operating_conditions") * voltage_unit
    temperature = number(condition, "temperature", where + " operating_conditions")
    process_factor = number(condition, "process", where + " operating_conditions")
    process = corner.split("_", 1)[0]

    waveform = read_waveform(library, thresholds, derate, time_unit, where)
    templates = {
        unquote(group.args[0]): tuple(unquote(group[key]) for key in ("variable_1", "variable_2") if key in group)
        for group in library.get_groups("lu_table_template")
    }
    units = {
        name: library[name]
        for name in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit", "capacitive_load_unit")
        if name in library
    }
    return Header(
        path=path,
        library=name,
        corner=corner,
        process=process,
        voltage=voltage,
        temperature=temperature,
        process_factor=process_factor,
        thresholds=thresholds,
        slew_derate=derate,
        time_unit=time_unit,
        capacitance_unit=capacitance_unit,
        voltage_unit=voltage_unit,
        leakage_unit=leakage_unit,
        waveform=waveform,
        text=text,
        units=units,
        templates=templates,
    )


def read_waveform(library, thresholds, derate, time_unit, where):
    groups = library.get_groups("normalized_driver_waveform")
    named = [g for g in groups if "driver_waveform_name" not in g]
    if groups:
        group = named[0] if named else groups[0]
        slews = axis(group, "index_1") * time_unit
        levels = axis(group, "index_2")
        times = np.asarray(group.get_array("values"), dtype=float) * time_unit
        if times.shape != (slews.size, levels.size):
            raise LibertyError(f"{where}: normalized_driver_waveform values are not {slews.size} by {levels.size}")
        if levels[0] != 0.0 or levels[-1] != 1.0 or np.any(np.diff(times, axis=1) < 0):
            raise LibertyError(f"{where}: normalized_driver_waveform does not rise from 0 to 1")
        return Waveform(slews, levels, times, True)

    # Liberty's default edge is a straight ramp whose slew thresholds are one table slew apart.
    lower = thresholds["slew_lower_threshold_pct_rise"] / 100.0
    upper = thresholds["slew_upper_threshold_pct_rise"] / 100.0
    full = derate / (upper - lower)
    slews = np.array([0.0, 1.0])
    levels = np.array([0.0, 1.0])
    times = np.array([[0.0, 0.0], [0.0, full]])
    return Waveform(slews, levels, times, False)


def cell_start(text, name, where):
    match = re.search(r'\n\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
    if not match:
        raise LibertyError(f"{where}: no cell {name}")
    return match


def cell_block(text, name, where):
    match = cell_start(text, name, where)
    depth = 0
    start = match.end() - 1
    for position in range(start, len(text)):
        character = text[position]
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[match.start() : position + 1]
    line = text.count("\n", 0, match.start()) + 2
    raise LibertyError(f"{where}:{line}: cell {name} is not closed")


@dataclass
class Group:
    """A Liberty group with the line of each statement, for messages that point into the file."""

    kind: str
    arguments: list
    line: int
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def value(self, name):
        found = self.attributes.get(name)
        return found[-1] if found else None


STATEMENT = re.compile(r"([A-Za-z_][\w.\[\]]*)\s*")
QUOTED_OR_PLAIN = re.compile(r'"(?:[^"\\]|\\.)*"|[^";\n]+')


def scan_groups(text, where, first_line=1):
    """Groups and simple attributes of a Liberty text, each with its line; complex attributes are passed over."""
    root = Group("", [], first_line)
    stack = [root]
    position = 0
    line = first_line

    def advance(to):
        nonlocal position, line
        line += text.count("\n", position, to)
        position = to

    def fail(what):
        raise LibertyError(f"{where}:{line}: {what}")

    while True:
        # blanks, comments and line continuations
        while position < len(text):
            if text[position] in " \t\r\n\\;":
                advance(position + 1)
            elif text.startswith("/*", position):
                end = text.find("*/", position + 2)
                if end < 0:
                    fail("comment is not closed")
                advance(end + 2)
            else:
                break
        if position >= len(text):
            break
        if text[position] == "}":
            if len(stack) == 1:
                fail("'}' closes no group")
            stack.pop()
            advance(position + 1)
            continue
        match = STATEMENT.match(text, position)
        if not match:
            fail(f"cannot read {text[position:position + 20]!r}")
        name, start_line = match.group(1), line
        advance(match.end())
        if text.startswith(":", position):
            advance(position + 1)
            while position < len(text) and text[position] in " \t":
                advance(position + 1)
            value = QUOTED_OR_PLAIN.match(text, position)
            if not value:
                fail(f"attribute {name} has no value")
            advance(value.end())
            stack[-1].attributes.setdefault(name, []).append((unquote(value.group(0)), start_line))
            continue
        if not text.startswith("(", position):
            fail(f"{name} is neither an attribute nor a group")
        end = closing_parenthesis(text, position)
        if end < 0:
            fail(f"{name} ( is not closed")
        arguments = [unquote(word) for word in re.split(r",", text[position + 1 : end]) if word.strip()]
        advance(end + 1)
        while position < len(text) and text[position] in " \t\r\n\\":
            advance(position + 1)
        if text.startswith("{", position):
            group = Group(name, arguments, start_line)
            stack[-1].groups.append(group)
            stack.append(group)
            advance(position + 1)
    if len(stack) > 1:
        raise LibertyError(f"{where}:{stack[-1].line}: group {stack[-1].kind} is not closed")
    return root


def closing_parenthesis(text, start):
    depth = 0
    quoted = False
    for position in range(start, len(text)):
        character = text[position]
        if character == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
            if depth == 0:
                return position
    return -1


def axis_scale(variable, header, where):
    if "transition" in variable:
        return header.time_unit
    if "capacitance" in variable:
        return header.capacitance_unit
    raise LibertyError(f"{where}: table variable {variable!r} is neither a transition nor a capacitance")


def read_table(group, header, where):
    """A timing table in seconds, with each axis scaled by the variable its template names."""
    values = np.atleast_2d(np.asarray(group.get_array("values"), dtype=float)) * header.time_unit
    if "index_1" not in group:
        return Table(group.group_name, np.array([]), np.array([]), values)
    template = unquote(group.args[0]) if group.args else ""
    variables = header.templates.get(template)
    if variables is None:
        raise LibertyError(f"{where}: table {group.group_name} names no known lu_table_template ({template!r})")
    indices = [axis(group, key) for key in ("index_1", "index_2") if key in group]
    if len(indices) != len(variables):
        raise LibertyError(f"{where}: table {group.group_name} has {len(indices)} indices for a template of {len(variables)} variables")
    scaled = [index * axis_scale(variable, header, where) for index, variable in zip(indices, variables)]
    index_1 = scaled[0]
    index_2 = scaled[1] if len(scaled) > 1 else np.array([])
    return Table(group.group_name, index_1, index_2, values)


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def parse_cell(text, header, name):
    where = f"{header.path} cell {name}"
    block = cell_block(text, name, str(header.path))
    try:
        group = parse_liberty("library (cell_only) {\n" + block + "\n}\n").get_groups("cell")[0]
    except Exception as error:
        raise LibertyError(f"{where}: does not parse: {error}") from None
    pins = {}
    for pin in group.get_groups("pin"):
        pin_name = unquote(pin.args[0])
        arcs = []
        for timing in pin.get_groups("timing"):
            arc = Arc(
                related_pin=unquote(timing["related_pin"]) if "related_pin" in timing else "",
                timing_type=unquote(timing["timing_type"]) if "timing_type" in timing else "combinational",
                timing_sense=unquote(timing["timing_sense"]) if "timing_sense" in timing else "",
            )
            for table_name in TIMING_TABLES:
                tables = timing.get_groups(table_name)
                if tables:
                    arc.tables[table_name] = read_table(tables[0], header, where)
            arcs.append(arc)
        capacitance = number(pin, "capacitance", f"{where} pin {pin_name}") * header.capacitance_unit if "capacitance" in pin else None
        pins[pin_name] = Pin(
            name=pin_name,
            direction=unquote(pin["direction"]) if "direction" in pin else "",
            capacitance=capacitance,
            function=unquote(pin["function"]) if "function" in pin else None,
            three_state=unquote(pin["three_state"]) if "three_state" in pin else None,
            arcs=arcs,
        )
    pg_pins = {unquote(p.args[0]): unquote(p["pg_type"]) if "pg_type" in p else "" for p in group.get_groups("pg_pin")}
    area = number(group, "area", where) if "area" in group else None
    return LibertyCell(name=name, pins=pins, pg_pins=pg_pins, area=area)


class LibertyFile:
    """One kit Liberty file, read from disk and parsed at most once."""

    def __init__(self, path):
        self.path = Path(path)
        self._header = None
        self._text = None
        self._cells = {}

    @property
    def header(self):
        if self._header is None:
            self._header = parse_header(self.path)
        return self._header

    @property
    def text(self):
        if self._text is None:
            self._text = self.path.read_text(encoding="utf-8", errors="replace")
        return self._text

    def cell(self, name):
        if name not in self._cells:
            self._cells[name] = parse_cell(self.text, self.header, name)
        return self._cells[name]

    def cell_groups(self, name):
        """The cell's group with the file's line of every statement.

        The scan runs to the next cell, or to the library's closing brace, rather than to the brace that balances the
        cell's, so that a brace missing or added inside the cell fails with its line instead of moving a group.
        """
        text = self.text
        match = cell_start(text, name, str(self.path))
        following = CELL_START.search(text, match.end())
        end = following.start() if following else text.rfind("}")
        first_line = text.count("\n", 0, match.start()) + 1
        root = scan_groups(text[match.start() : end], str(self.path), first_line)
        cells = root.children("cell")
        if len(cells) != 1 or root.attributes or len(root.groups) != 1:
            raise LibertyError(f"{self.path}:{first_line}: cell {name} does not read as one group")
        return cells[0]


@dataclass
class Corner:
    key: tuple
    files: list

    @property
    def primary(self):
        return self.files[0]

    @property
    def header(self):
        return self.primary.header

    @property
    def name(self):
        return self.header.corner


def discover_corners(folder, pattern):
    folder = Path(folder)
    if not folder.is_dir():
        raise LibertyError(f"Liberty folder {folder} does not exist")
    paths = sorted(folder.glob(pattern))
    if not paths:
        raise LibertyError(f"no Liberty file matches {pattern} in {folder}")
    groups = {}
    for path in paths:
        liberty = LibertyFile(path)
        groups.setdefault(liberty.header.key, []).append(liberty)
    corners = []
    for key, files in groups.items():
        # the smallest file of a point carries its tables without the noise models
        files.sort(key=lambda f: (f.path.stat().st_size, f.path.name))
        names = {f.header.library for f in files}
        if len(names) > 1:
            raise LibertyError(f"files {[str(f.path) for f in files]} share operating conditions but not a library name")
        corners.append(Corner(key=key, files=files))
    corners.sort(key=lambda c: c.name)
    return corners


def find_corner(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise LibertyError(f"no installed corner {name} (corners: {', '.join(c.name for c in corners)})")
