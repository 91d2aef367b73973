import json
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import characterise as characterisation
from . import histograms
from .bench import ARCS, TABLES
from .writer import select_groups

ARCS_PER_CELL = 3
DISABLE_TABLES = ("cell_rise", "cell_fall")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Worst:
    """The worst off-grid comparison of one arc class at a point, over its cells and tables."""

    cell: str
    table: str
    share: float
    error: float


@dataclass
class Point:
    corner: str
    characterised: bool
    cells_written: list = field(default_factory=list)
    cells_left_out: list = field(default_factory=list)
    arcs_written: int = 0
    arcs_left_out: int = 0
    worst: dict = field(default_factory=dict)
    median: float | None = None
    verdict: str = "not run"
    medians: dict = field(default_factory=dict)


def worst_offgrid(records):
    """Worst share of each arc class over the point's cells; the disable class only where its probes ran."""
    found = {}
    for arc in (*ARCS, "disable"):
        candidates = []
        for record in records:
            if arc == "disable":
                checks = record["disable"]["offgrid"]
                chosen = {} if checks is None else {name: checks[name] for name in DISABLE_TABLES}
            else:
                chosen = {name: record["offgrid"][arc][name] for name in TABLES}
            for name, check in chosen.items():
                share, error = float(check["worst_share"]), float(check["worst_error"])
                if not (np.isfinite(share) and np.isfinite(error)):
                    raise CornerError(f"{record['cell']} at {record['corner']}: the {arc} {name} off-grid check is not a number")
                candidates.append(Worst(record["cell"], name, share, error))
        found[arc] = max(candidates, key=lambda worst: worst.share) if candidates else None
    return found


def point_items(report, corner):
    """Statuses of signoff's items that name the corner, from its report."""
    statuses = Counter()
    for check in report["checks"].values():
        for item in check.get("items") or []:
            name = item["name"]
            if name.startswith(f"{corner}/") or f"/{corner}/" in name:
                statuses[item["status"]] += 1
    return statuses


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path} is missing; run signoff on the corner libraries first")
    try:
        report = json.loads(path.read_text())
        if not isinstance(report["checks"], dict) or not isinstance(report["figures"], dict):
            raise TypeError
    except (json.JSONDecodeError, KeyError, TypeError):
        raise CornerError(f"{path}: does not read as signoff's report with checks and figures") from None
    return report


def signoff_point(paths, corner, variant):
    """signoff's kit median of the corner and a verdict from the items that name it, in the first report that judged it."""
    for path in paths:
        report = read_report(path)
        try:
            statuses = point_items(report, corner)
        except (KeyError, TypeError, AttributeError):
            raise CornerError(f"{path}: an item of signoff's report has no name or status") from None
        if not statuses:
            continue
        figure = report["figures"].get(f"kit_median_error_{corner}_{variant}_pct")
        median = None if figure is None else float(figure["value"] if isinstance(figure, dict) else figure)
        total = sum(statuses.values())
        failed = total - statuses["pass"]
        return median, (f"pass, {total} items" if not failed else f"{failed} of {total} items not passed")
    return None, "not judged"


def point(kit, corner, cells, build, variant):
    """Cells and arcs written and left out at a point, and its worst off-grid errors, from the saved results."""
    records = []
    for cell in cells:
        path = characterisation.result_path(build, variant, corner, cell.name)
        if not path.is_file():
            return Point(corner, False)
        records.append(characterisation.load(build, variant, corner, cell.name))
    found = Point(corner, True)
    scope = f"{corner}/{variant}"
    try:
        for cell, record in zip(cells, records):
            groups, left_out = select_groups(cell, record, scope)
            if record["capacitance_misses"] or not groups:
                found.cells_left_out.append(cell.name)
                found.arcs_left_out += ARCS_PER_CELL
                continue
            found.cells_written.append(cell.name)
            found.arcs_written += len(groups)
            found.arcs_left_out += len(left_out)
        found.worst = worst_offgrid(records)
    except (KeyError, TypeError, ValueError) as error:
        raise CornerError(f"garbled results at {corner} ({error!r})") from None
    return found


def medians(kit, corner, cells, build, variant):
    """Entries of each arc class against the kit at the point's grid, and the count of kit disable entries compared
    with c_inf."""
    entries, compared = [], 0
    for cell in cells:
        record = characterisation.load(build, variant, corner.name, cell.name)
        liberty_cell = corner.primary.cell(cell.name)
        entries += histograms.table_entries(record, liberty_cell, cell.output)
        found, _ = histograms.disable_entries(record, liberty_cell, cell.output)
        entries += found
        compared += len(found)
    return entries, compared


def share_text(worst):
    if worst is None:
        return "not run"
    return f"{worst.share:.2f} ({worst.error * 1e12:+.1f} ps)"


def corners_report(points, cells, command, run):
    """reports/corners.md: a row per point."""
    made = f" from the cached runs of `{run}`" if run else ""
    lines = [
        "# Every point on the plain netlist",
        "",
        f"Written by `{command}`{made}.",
        "",
        f"Each point is characterised for the {len(cells)} cells with its own models, supply, temperature, thresholds and index",
        "grid, and written as a library of its own. A cell is left out where its capacitance bench disagrees with itself, and an",
        "arc where it misses a bound. The kit median and the verdict are signoff's, the verdict counting its items that name the",
        "point. The off-grid columns give the worst share of the bound (5 % or 2 ps, whichever is larger) over the cells and",
        "tables of each arc class, with the error at that probe. A share above 1 misses. The disable class runs its off-grid",
        "probes only where its tables converge on both edges.",
        "",
        "| point | cells written | arcs written | arcs left out | kit median % | signoff | combinational | enable | disable |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for found in points:
        if not found.characterised:
            lines.append(f"| {found.corner} | not characterised | | | | | | | |")
            continue
        median = "not judged" if found.median is None else f"{found.median:.3f}"
        lines.append(
            f"| {found.corner} | {len(found.cells_written)} of {len(cells)} | {found.arcs_written} | {found.arcs_left_out} | {median} | "
            f"{found.verdict} | {share_text(found.worst['combinational'])} | {share_text(found.worst['enable'])} | "
            f"{share_text(found.worst['disable'])} |"
        )
    left = [(found.corner, name) for found in points for name in found.cells_left_out]
    if left:
        lines += ["", "Cells left out: " + ", ".join(f"{name.split('__')[-1]} at {corner}" for corner, name in left) + "."]
    return "\n".join(lines) + "\n"
