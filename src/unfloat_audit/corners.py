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
    starts: list = field(default_factory=list)
    failed: bool = False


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
    """Statuses of signoff's items that name the corner, from its report.

    A configuration whose [[corner]] has no lib names the point in one failed `present` item and judges nothing
    there, so such a report gives no statuses.
    """
    statuses, names = Counter(), set()
    for check in report["checks"].values():
        for item in check.get("items") or []:
            name = item["name"]
            if name.startswith(f"{corner}/") or f"/{corner}/" in name:
                statuses[item["status"]] += 1
                names.add(name)
    if names == {f"{corner}/present"} and not statuses["pass"]:
        return Counter()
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
    """signoff's kit median of the corner and a verdict from the items that name it, in the first report that judged it.

    A report whose configuration is named for another variant, as `name-extracted` for the plain netlist, is passed over,
    because its items name the point alone.
    """
    for path in paths:
        report = read_report(path)
        name = report.get("name")
        if isinstance(name, str) and "-" in name and not name.endswith(f"-{variant}"):
            continue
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

        # results saved before the start bench existed have no spread, and the report names the point instead
        if all("enable_start" in record for record in records):
            found.starts = [(record["cell"], start_record(start)) for record in records for start in record["enable_start"]]
        else:
            found.starts = None
        found.worst = worst_offgrid(records)
    except (KeyError, TypeError, ValueError) as error:
        raise CornerError(f"garbled results at {corner} ({error!r})") from None
    return found


def start_record(start):
    found = {"edge": start["edge"]}
    found.update({key: float(start[key]) for key in ("slew", "load", "held", "floating", "spread")})
    if found["edge"] not in ("rise", "fall") or not all(np.isfinite(value) for key, value in found.items() if key != "edge"):
        raise ValueError(f"enable start spread {start!r} is not an edge with finite values")
    return found


def characterised(build, variant, corner, cells):
    """Whether every cell has saved results at the point: True for all, False for none, and an error for some."""
    present = [cell.name for cell in cells if characterisation.result_path(build, variant, corner, cell.name).is_file()]
    if not present:
        return False
    if len(present) < len(cells):
        missing = [cell.name for cell in cells if cell.name not in present]
        raise CornerError(
            f"{corner} ({variant}): results for {', '.join(present)} but not for {', '.join(missing)}; a partial set is not audited,"
            " so finish or remove the point's characterisation"
        )
    return True


def medians(kit, corner, cells, build, variant):
    """Entries of each arc class against the kit at the point's grid, the count of kit disable entries compared with
    c_inf, and the count of limits over the load that did not converge."""
    entries, compared, skipped = [], 0, 0
    for cell in cells:
        record = characterisation.load(build, variant, corner.name, cell.name)
        liberty_cell = corner.primary.cell(cell.name)
        try:
            entries += histograms.table_entries(record, liberty_cell, cell.output)
            found, missed = histograms.disable_entries(record, liberty_cell, cell.output)
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"garbled {variant} results of {cell.name} at {corner.name} ({error!r})") from None
        entries += found
        compared += len(found)
        skipped += missed
    return entries, compared, skipped


def share_text(worst):
    if worst is None:
        return "not run"
    return f"{worst.share:.2f} ({worst.error * 1e12:+.1f} ps)"


def corners_report(points, cells, command, run, sources=()):
    """reports/corners.md: a row per point."""
    made = f" from the cached runs of `{run}`" if run else ""
    read = f" Signoff's figures come from {', '.join(f'`{source}`' for source in sources)}, the first that judged a point." if sources else ""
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
        f"probes only where its tables converge on both edges.{read}",
        "",
        "| point | cells written | arcs written | arcs left out | kit median % | signoff | combinational | enable | disable |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for found in points:
        if not found.characterised:
            lines.append(f"| {found.corner} | not characterised | | | | | | | |")
            continue
        if found.failed:
            lines.append(f"| {found.corner} | failed after characterisation | | | | | | | |")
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
    failed = [found.corner for found in points if found.failed]
    if failed:
        lines += ["", "The library, reports or pending rows of " + ", ".join(failed) + " failed after characterisation, and make named the point."]
    lines += start_section(points)
    return "\n".join(lines) + "\n"


def start_section(points):
    """The enable delays' spread between the tables' start and a start 1 ns after a floating operating point."""
    lines = [
        "",
        "## Enable delay and the start of Z",
        "",
        "The enable tables start from an operating point with Z held at the rail it leaves, the slowest start and the case",
        "of a bus that another driver has held. The floating start pulls Z to that rail 1 ns before the edge from an",
        "operating point with Z floating and lets it float again 20 ps before the edge. Each row gives both delays at the",
        "slowest slew and the smallest load of the point, and the spread, the table's value less the floating start's.",
        "It is a finding, and no arc is left out for it.",
        "",
        "| point | cell | edge | slew ps | load fF | table ps | floating start ps | spread ps |",
        "|---|---|---|---:|---:|---:|---:|---:|",
    ]
    rows = 0
    for found in points:
        if found.characterised and not found.failed and found.starts is None:
            lines.append(f"| {found.corner} | the results predate the start bench | | | | | | |")
            rows += 1
            continue
        for cell, start in found.starts:
            lines.append(
                f"| {found.corner} | {cell.split('__')[-1]} | {start['edge']} | {start['slew'] * 1e12:.1f} | {start['load'] * 1e15:.3f} | "
                f"{start['held'] * 1e12:.2f} | {start['floating'] * 1e12:.2f} | {start['spread'] * 1e12:+.2f} |"
            )
            rows += 1
    if not rows:
        lines.append("| no characterised point | | | | | | | |")
    return lines
