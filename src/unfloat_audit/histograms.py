import json
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .tables import TableError, interpolate

CLASSES = ("combinational", "enable", "disable")
MEASURES = ("delay", "slew")
TABLE_MEASURES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
TIMING_CLASSES = {"combinational": "combinational", "three_state_enable": "enable", "three_state_disable": "disable"}

# pictures larger than this stay under build/ and are not committed
COMMIT_LIMIT = 100_000
BINS = 40


def copy_small(pictures, folder):
    """Copy each picture under the size limit into folder, and remove an older copy of any that has grown past it."""
    copied = []
    for picture in pictures:
        copy = Path(folder) / picture.name
        if picture.stat().st_size < COMMIT_LIMIT:
            shutil.copyfile(picture, copy)
            copied.append(copy.name)
        else:
            copy.unlink(missing_ok=True)
    return copied


class HistogramError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    """One entry of the kit's tables against the project's value at the same slew and load, in seconds. The project's
    disable value is c_inf, the same at every load of the kit's row."""

    cell: str
    arc_class: str
    table: str
    slew: float
    load: float
    ours: float
    kit: float

    @property
    def measure(self):
        return TABLE_MEASURES[self.table]

    @property
    def relative(self):
        return self.ours / self.kit - 1

    @property
    def difference(self):
        return self.ours - self.kit


def kit_arc(liberty_cell, output, timing_type):
    pin = liberty_cell.pins.get(output)
    arcs = [arc for arc in pin.arcs if arc.timing_type == timing_type] if pin else []
    if len(arcs) != 1:
        raise HistogramError(f"{liberty_cell.name}: {len(arcs)} {timing_type} arcs on {output}, not one")
    return arcs[0]


def grid_position(index, value, what):
    found = np.flatnonzero(np.isclose(index, value, rtol=1e-9, atol=0))
    if found.size != 1:
        raise HistogramError(f"{what} {value:.6g} is not a point of the project's index")
    return int(found[0])


def limit_at(limits, edge, slew, cell):
    found = [limit for limit in limits if limit["edge"] == edge and np.isclose(limit["slew"], slew, rtol=1e-9, atol=0)]
    if len(found) != 1:
        raise HistogramError(f"{cell}: {len(found)} disable limits for {edge} at slew {slew:.6g} s, not one")
    return found[0]


def disable_entries(record, liberty_cell, output):
    """c_inf of every converged limit against each entry of the kit's disable table at the same slew, every load of
    the kit's row.

    Limits that did not converge carry no c_inf and are counted, not compared.
    """
    arc = kit_arc(liberty_cell, output, "three_state_disable")
    limits = record["disable"]["limits"]
    cell = record["cell"]
    entries, skipped = [], 0
    for edge in ("rise", "fall"):
        table = arc.tables.get(f"cell_{edge}")
        if table is None:
            raise HistogramError(f"{liberty_cell.name}: the kit's three_state_disable arc has no cell_{edge} table")
        values = np.asarray(table.values, dtype=float)
        for a, slew in enumerate(table.index_1):
            limit = limit_at(limits, edge, slew, cell)
            if not limit["converged"]:
                skipped += 1
                continue
            if not np.isfinite(limit["c_inf"]):
                raise HistogramError(f"{cell}: the converged {edge} disable limit at slew {slew:.6g} s is not a number")
            for b, load in enumerate(table.index_2):
                entries.append(Entry(cell, "disable", f"cell_{edge}", float(slew), float(load), float(limit["c_inf"]), float(values[a, b])))
    return entries, skipped


def errors(entries, arc_class, measure):
    """Relative errors of the class, or differences in seconds for the disable class, whose kit times cross zero."""
    chosen = [entry for entry in entries if entry.arc_class == arc_class and entry.measure == measure]
    if arc_class == "disable":
        return np.array([entry.difference for entry in chosen])
    return np.array([entry.relative for entry in chosen])


def draw(values, arc_class, measure, corner, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    if values.size == 0:
        raise HistogramError(f"no {arc_class} {measure} entries to draw")
    disable = arc_class == "disable"
    shown = values * (1e12 if disable else 100)
    middle = float(np.median(shown))
    # kit delays near zero at the slowest slews give relative errors of thousands of percent, so the picture spans
    # the middle 98 % of the entries and counts the others
    low, high = np.percentile(shown, [1, 99])
    margin = 0.05 * (high - low) or 1.0
    span = (low - margin, high + margin)
    outside = int(np.count_nonzero((shown < span[0]) | (shown > span[1])))
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=90)
    axes.hist(shown, bins=BINS, range=span, color="0.45")
    axes.axvline(middle, color="black", linestyle="--", linewidth=1)
    unit = "ps" if disable else "%"
    if outside:
        axes.text(0.98, 0.95, f"{outside} outside the range shown", transform=axes.transAxes, ha="right", va="top", fontsize=8)
    axes.set_xlabel(f"project - kit ({unit})" if disable else f"project / kit - 1 ({unit})")
    axes.set_ylabel("table entries")
    axes.set_title(f"{arc_class} {measure}, {corner}\nmedian {middle:+.1f} {unit}, {values.size} entries", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path


@dataclass(frozen=True)
class Summary:
    arc_class: str
    measure: str
    count: int
    median: float
    median_magnitude: float
    picture: Path | None


def summarise(entries, corner, folder, variant):
    summaries = []
    for arc_class in CLASSES:
        for measure in MEASURES:
            values = errors(entries, arc_class, measure)
            if values.size == 0:
                summaries.append(Summary(arc_class, measure, 0, float("nan"), float("nan"), None))
                continue
            picture = draw(values, arc_class, measure, f"{corner}, {variant}", Path(folder) / f"audit_{arc_class}_{measure}_{corner}_{variant}.png")
            summaries.append(Summary(arc_class, measure, values.size, float(np.median(values)), float(np.median(np.abs(values))), picture))
    return summaries


def written_tables(record, liberty_cell, output):
    """Each combinational and enable table of the results beside the kit's table of the same arc and name, checked for shape."""
    index_1 = np.asarray(record["index_1"], dtype=float)
    index_2 = np.asarray(record["index_2"], dtype=float)
    for timing_type in ("combinational", "three_state_enable"):
        arc_class = TIMING_CLASSES[timing_type]
        arc = kit_arc(liberty_cell, output, timing_type)
        for name in TABLE_MEASURES:
            table = arc.tables.get(name)
            if table is None:
                raise HistogramError(f"{liberty_cell.name}: the kit's {timing_type} arc has no {name} table")
            try:
                ours = np.asarray(record["arcs"][arc_class][name], dtype=float)
            except (KeyError, TypeError, ValueError):
                raise HistogramError(f"{record['cell']}: no {arc_class} {name} table in the results") from None
            if ours.shape != (len(index_1), len(index_2)):
                raise HistogramError(f"{record['cell']}: the {arc_class} {name} table is {ours.shape}, not {len(index_1)} x {len(index_2)}")
            yield timing_type, arc_class, arc, name, table, ours, index_1, index_2


def table_entries(record, liberty_cell, output):
    """Delays and slews of the combinational and enable arcs at each point of the kit's tables, against the kit's values.

    The project's tables may hold points added between the kit's, and only the kit's own points are compared.
    """
    entries = []
    for _, arc_class, _, name, table, ours, index_1, index_2 in written_tables(record, liberty_cell, output):
        for a, slew in enumerate(table.index_1):
            for b, load in enumerate(table.index_2):
                i = grid_position(index_1, slew, f"{record['cell']} {name} slew")
                j = grid_position(index_2, load, f"{record['cell']} {name} load")
                if not np.isfinite(ours[i, j]):
                    raise HistogramError(f"{record['cell']}: {arc_class} {name} at slew {slew:.6g} s, load {load:.6g} F is not a number")
                entries.append(Entry(record["cell"], arc_class, name, float(slew), float(load), float(ours[i, j]), float(table.values[a, b])))
    return entries


@dataclass(frozen=True)
class ConventionEntry:
    """One written value against the kit's table interpolated at the same load (same) and at the load plus the
    attribute of Z that the kit's table adds (shifted). shifted is None where that load lies past the kit's index
    (outside) or the kit's table matches no attribute."""

    cell: str
    arc_class: str
    table: str
    slew: float
    load: float
    ours: float
    same: float
    shifted: float | None
    outside: bool

    @property
    def measure(self):
        return TABLE_MEASURES[self.table]


def convention_entries(record, liberty_cell, output, offsets):
    """Every written value of the combinational and enable tables against the kit's table in both load conventions.

    offsets holds the value of the attribute that each kit table adds to its index, keyed by timing type, related pin
    and table name, or None for a table that matches no attribute.
    """
    entries = []
    for timing_type, arc_class, arc, name, table, ours, index_1, index_2 in written_tables(record, liberty_cell, output):
        key = (timing_type, arc.related_pin, name)
        if key not in offsets:
            raise HistogramError(f"{liberty_cell.name}: no load offset for the kit's {timing_type} {name} table")
        offset = offsets[key]
        for i, slew in enumerate(index_1):
            for j, load in enumerate(index_2):
                if not np.isfinite(ours[i, j]):
                    raise HistogramError(f"{record['cell']}: {arc_class} {name} at slew {slew:.6g} s, load {load:.6g} F is not a number")
                try:
                    same = interpolate(table.index_1, table.index_2, table.values, slew, load)
                    outside = offset is not None and load + offset > table.index_2[-1]
                    shifted = None if offset is None or outside else interpolate(table.index_1, table.index_2, table.values, slew, load + offset)
                except TableError as error:
                    raise HistogramError(f"{record['cell']}: {arc_class} {name} at slew {slew:.6g} s, load {load:.6g} F against the kit: {error}") from None
                entries.append(ConventionEntry(record["cell"], arc_class, name, float(slew), float(load), float(ours[i, j]), same, shifted, bool(outside)))
    return entries


@dataclass(frozen=True)
class Convention:
    """Relative errors of one arc class and measure in both load conventions, with the entries not compared."""

    arc_class: str
    measure: str
    count: int
    outside: int
    unmatched: int
    same_magnitude: float
    shifted_magnitude: float
    shifted_median: float


def convention_summaries(entries):
    summaries = []
    for arc_class in ("combinational", "enable"):
        for measure in MEASURES:
            chosen = [entry for entry in entries if entry.arc_class == arc_class and entry.measure == measure]
            same = np.array([entry.ours / entry.same - 1 for entry in chosen])
            shifted = np.array([entry.ours / entry.shifted - 1 for entry in chosen if entry.shifted is not None])
            outside = sum(1 for entry in chosen if entry.outside)
            unmatched = sum(1 for entry in chosen if entry.shifted is None and not entry.outside)
            summaries.append(
                Convention(
                    arc_class, measure, len(chosen), outside, unmatched,
                    float(np.median(np.abs(same))) if same.size else float("nan"),
                    float(np.median(np.abs(shifted))) if shifted.size else float("nan"),
                    float(np.median(shifted)) if shifted.size else float("nan"),
                )
            )
    return summaries


def signoff_median(path, corner, variant):
    """signoff's reference median of the corner, in percent, from its report.json."""
    path = Path(path)
    if not path.is_file():
        raise HistogramError(f"{path} is missing; run signoff on the corner's library first")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise HistogramError(f"{path}: does not read as signoff's report with figures") from None
    name = f"kit_median_error_{corner}_{variant}_pct"
    if name not in figures:
        raise HistogramError(f"{path}: no figure {name}; signoff's reference check did not judge the corner")
    return float(figures[name])
