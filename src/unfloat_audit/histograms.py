import csv
import json
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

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
    """One table entry of the project against the kit's at the same grid point, in seconds."""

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


def disable_entries(record, liberty_cell, output):
    """t_release of every converged point against the kit's disable table at the same slew and load.

    Points that did not converge carry no t_release and are counted, not compared.
    """
    arc = kit_arc(liberty_cell, output, "three_state_disable")
    points = {(point["edge"], point["i"], point["j"]): point for point in record["disable"]["points"]}
    index_1 = np.asarray(record["kit_index_1"], dtype=float)
    index_2 = np.asarray(record["kit_index_2"], dtype=float)
    entries, skipped = [], 0
    for edge in ("rise", "fall"):
        table = arc.tables.get(f"cell_{edge}")
        if table is None:
            raise HistogramError(f"{liberty_cell.name}: the kit's three_state_disable arc has no cell_{edge} table")
        for a, slew in enumerate(table.index_1):
            for b, load in enumerate(table.index_2):
                i = grid_position(index_1, slew, f"{record['cell']} disable slew")
                j = grid_position(index_2, load, f"{record['cell']} disable load")
                point = points.get((edge, i, j))
                if point is None:
                    raise HistogramError(f"{record['cell']}: no disable point for {edge} at slew {slew:.6g} s, load {load:.6g} F")
                if not point["converged"]:
                    skipped += 1
                    continue
                entries.append(Entry(record["cell"], "disable", f"cell_{edge}", float(slew), float(load), float(point["constant"]), float(table.values[a, b])))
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
    axes.set_title(f"{arc_class} {measure}, {corner}: median {middle:+.1f} {unit}, {values.size} entries", fontsize=9)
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


def summarise(entries, corner, folder):
    summaries = []
    for arc_class in CLASSES:
        for measure in MEASURES:
            values = errors(entries, arc_class, measure)
            if values.size == 0:
                summaries.append(Summary(arc_class, measure, 0, float("nan"), float("nan"), None))
                continue
            picture = draw(values, arc_class, measure, corner, Path(folder) / f"audit_{arc_class}_{measure}_{corner}.png")
            summaries.append(Summary(arc_class, measure, values.size, float(np.median(values)), float(np.median(np.abs(values))), picture))
    return summaries


REFERENCE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]


def reference_entries(path, records):
    """signoff's reference rows of the cells in records, at the kit's own grid points.

    signoff compares every entry of the written tables, the points added between the kit's too. Only entries whose slew and
    load are both indices of the kit's table are kept here, where the kit's value is its own and not interpolated.
    """
    path = Path(path)
    if not path.is_file():
        raise HistogramError(f"{path} is missing; signoff's reference check writes it")
    by_cell = {record["cell"]: record for record in records}
    entries = []
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != REFERENCE_COLUMNS:
        raise HistogramError(f"{path}: the first row is not {', '.join(REFERENCE_COLUMNS)}")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(REFERENCE_COLUMNS):
            raise HistogramError(f"{path}:{number}: {len(row)} fields, not {len(REFERENCE_COLUMNS)}")
        cell, _, timing_type, table, index, own, kit = row
        if cell not in by_cell:
            continue
        if timing_type not in TIMING_CLASSES or table not in TABLE_MEASURES:
            raise HistogramError(f"{path}:{number}: timing type {timing_type!r} or table {table!r} is not one of the audit's")
        record = by_cell[cell]
        try:
            i, j = (int(word) for word in index.split())
            slew, load = record["index_1"][i], record["index_2"][j]
            own_value, kit_value = float(own) * 1e-12, float(kit) * 1e-12
        except (ValueError, IndexError):
            raise HistogramError(f"{path}:{number}: does not read as two indices of {cell}'s table and two times") from None
        on_grid = np.any(np.isclose(record["kit_index_1"], slew, rtol=1e-9, atol=0)) and np.any(
            np.isclose(record["kit_index_2"], load, rtol=1e-9, atol=0)
        )
        if on_grid:
            entries.append(Entry(cell, TIMING_CLASSES[timing_type], table, slew, load, own_value, kit_value))
    missing = sorted(set(by_cell) - {entry.cell for entry in entries})
    if missing:
        raise HistogramError(f"{path}: no entry of {', '.join(missing)} at the kit's grid points")
    return entries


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


CLASS_TIMING_TYPES = {arc_class: timing_type for timing_type, arc_class in TIMING_CLASSES.items()}


def check_kit_values(entries, kit_cells, outputs):
    """Each kit value that signoff wrote must be the kit's own table entry at that slew and load.

    This catches a misread axis or unit in the reference rows before they are drawn.
    """
    for entry in entries:
        if entry.arc_class == "disable":
            continue
        arc = kit_arc(kit_cells[entry.cell], outputs[entry.cell], CLASS_TIMING_TYPES[entry.arc_class])
        table = arc.tables.get(entry.table)
        if table is None:
            raise HistogramError(f"{entry.cell}: the kit's {arc.timing_type} arc has no {entry.table} table")
        i = grid_position(table.index_1, entry.slew, f"{entry.cell} {entry.table} slew")
        j = grid_position(table.index_2, entry.load, f"{entry.cell} {entry.table} load")
        value = float(table.values[i, j])
        if abs(value - entry.kit) > 1e-5 * abs(value) + 1e-17:
            raise HistogramError(
                f"{entry.cell} {arc.timing_type} {entry.table} at {entry.slew * 1e12:.4g} ps and {entry.load * 1e15:.4g} fF: "
                f"signoff's kit value {entry.kit * 1e12:.6g} ps is not the kit's {value * 1e12:.6g} ps"
            )
