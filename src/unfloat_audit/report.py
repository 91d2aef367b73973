from collections import defaultdict

import numpy as np

from .tables import interpolate
from .writer import disable_values

EDGE_NAMES = {"rise": "cell_rise (0 to Z)", "fall": "cell_fall (1 to Z)"}


def span(values, scale, digits=1):
    low, high = min(values) * scale, max(values) * scale
    if round(low, digits) == round(high, digits):
        return f"{low:.{digits}f}"
    return f"{low:.{digits}f} to {high:.{digits}f}"


def finite_max(values, what):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"a {what} in the results is not a finite number")
    return float(values.max())


def kit_value(kit_tables, cell, table, slew, load):
    """The kit's table at the point, interpolated as OpenSTA would; n/a where the kit has no such table."""
    tables = kit_tables.get(cell)
    if tables is None or table not in tables:
        return np.nan
    kit = tables[table]
    return float(interpolate(kit.index_1, kit.index_2, kit.values, slew, load))


def ps(value, digits=1):
    return "n/a" if not np.isfinite(value) else f"{value * 1e12:.{digits}f}"


REVIEW_CASE = ("ebufn_1", "fall", -1)


def made_by(command, run):
    source = f"the cached ngspice runs of `{run}`" if run else "the cached ngspice runs"
    return f"Written by `{command}` from {source}."


def disable_report(records, command, kit_tables, run=None):
    """Per arc and slew: the fit of t_release over the pull resistances, beside the reported-only figures and the kit."""
    lines = [
        f"# Disable arcs at {records[0]['corner']}, {records[0]['variant']} netlist",
        "",
        made_by(command, run),
        "",
        "Every disable transient runs beside its post-edge tail, a second instance of the cell in the same transient with",
        "the same enable edge, whose Z a 1 S hold keeps at the run's V0 until the opening time. The opening time is taken",
        "per edge and slew from the output stack's gate that turns off, as the time it settles within 5 % of the supply of",
        "its off level, plus 50 ps. The residue, the run's crossing from the input midpoint less the tail's crossing from its",
        "opening, is fitted over eleven resistances a factor of root two apart by a constant and terms in R, R ln R and",
        "1/R. The constant is t_release. A point is a value when the constants fitted with the lowest and with the highest",
        "resistance left out agree with the full fit within 1 ps or 2 %, whichever is larger, and V0 is within 2 % of the",
        "rail. The solver check runs at the slowest slew and the smallest load. The opening check runs at the fastest",
        "slew and the smallest load, where it opens every tail 500 ps later and must move no constant by more than 0.2 ps.",
        "An arc is written only when every point of both edges converges, both checks hold on both edges and the off-grid",
        "check passes.",
        "",
        "One row covers the loads of one slew. Where a column gives a range, it runs from the smallest to the largest load.",
        "The straight line is the intercept of the raw crossings against R at the two lowest resistances, averaged over the",
        "two smallest loads, without the tail.",
        "The held current is the time at which the driver current into a source holding Z at V0 has fallen by 0.632120,",
        "which is reported only. The cell current at opening is what the cell still drives into a tail's hold when it opens,",
        "the largest over the loads and resistances of the slew. Times are in ps and resistances in kOhm.",
        "",
    ]
    for record in records:
        disable = record["disable"]
        offgrid = disable["offgrid"]
        written = disable_values(disable) and offgrid is not None and offgrid["cell_rise"]["passed"] and offgrid["cell_fall"]["passed"]
        cell = record["cell"]
        lines += [f"## {cell}", ""]
        lines += [
            f"{disable['transients']} transients, each run sharing one with its tail, with the held runs that find the openings",
            "and the solver and opening checks.",
            "",
            "| edge | slew | gate | gate settled | tail opened | held current | cell current at opening uA |",
            "|---|---|---|---|---|---|---|",
        ]
        slews = sorted({p["slew"] for p in disable["points"]})
        for edge in ("rise", "fall"):
            for i, slew in enumerate(slews):
                lines.append(
                    f"| {EDGE_NAMES[edge]} | {slew * 1e12:.1f} | {disable['gates'][edge][i]} | {ps(disable['settled'][edge][i])} "
                    f"| {ps(disable['openings'][edge][i])} | {ps(disable['held'][edge][i])} "
                    f"| {1e6 * finite_max([disable['opening_current'][edge][i]], 'opening current'):.3f} |"
                )
        lines += [
            "",
            "| edge | reltol | largest step | constants ps | tighter constants ps | move ps | holds |",
            "|---|---|---|---|---|---|---|",
        ]
        for check in disable["solver_checks"]:
            lines.append(
                f"| {EDGE_NAMES[check['edge']]} | {check['reltol']:.0e} | tau/{check['divisions']} "
                f"| {', '.join(ps(v, 2) for v in check['constants'])} | {', '.join(ps(v, 2) for v in check['tighter_constants'])} "
                f"| {ps(check['move'], 3)} | {'yes' if check['held'] else 'no'} |"
            )
        lines += [
            "",
            "| edge | slew | load fF | constants ps | opened 500 ps later ps | move ps | holds |",
            "|---|---|---|---|---|---|---|",
        ]
        for check in disable["opening_checks"]:
            lines.append(
                f"| {EDGE_NAMES[check['edge']]} | {check['slew'] * 1e12:.1f} | {check['load'] * 1e15:.2f} "
                f"| {', '.join(ps(v, 2) for v in check['constants'])} | {', '.join(ps(v, 2) for v in check['later_constants'])} "
                f"| {ps(check['move'], 3)} | {'yes' if check['held'] else 'no'} |"
            )
        lines.append("")
        for edge, miss in sorted(disable["opening_misses"].items()):
            lines += [f"The opening check misses on the {EDGE_NAMES[edge]} edge, so that edge is no value: {miss}.", ""]
        for edge, miss in sorted(disable["solver_misses"].items()):
            lines += [f"The solver check misses on the {EDGE_NAMES[edge]} edge, so that edge is no value: {miss}.", ""]
        if offgrid is not None:
            lines.append(f"Off-grid check ({offgrid['scope']} probes):")
            lines.append("")
            for table in ("cell_rise", "cell_fall"):
                check = offgrid[table]
                lines.append(
                    f"- {table}: {check['probes']} probes, worst share {check['worst_share']:.2f} "
                    f"({check['worst_error'] * 1e12:+.2f} ps at slew {check['slew'] * 1e12:.1f} ps, load {check['load'] * 1e15:.2f} fF)"
                )
            lines.append("")
        by_arc = defaultdict(lambda: defaultdict(list))
        for point in disable["points"]:
            by_arc[point["edge"]][point["i"]].append(point)
        for edge in ("rise", "fall"):
            rows = by_arc[edge]
            total = sum(len(points) for points in rows.values())
            good = sum(p["converged"] for points in rows.values() for p in points)
            verdict = "written" if written else "left out"
            lines += [
                f"### three_state_disable {EDGE_NAMES[edge]}",
                "",
                f"{good} of {total} points converge; the arc is {verdict}.",
                "",
                "| slew | R | worst V0 off rail % | t_release | worst leave-out move | worst residual | converged | straight line | held current | kit |",
                "|---|---|---|---|---|---|---|---|---|---|",
            ]
            for i in sorted(rows):
                points = sorted(rows[i], key=lambda p: p["j"])
                resistances = [r for p in points for r in p["resistances"]]
                off_rail = finite_max([p["rail_deficit"] for p in points], "V0 deficit")
                moves = finite_max([m for p in points for m in p["moves"]], "leave-out move")
                residual = finite_max([p["residual"] for p in points], "fit residual")
                kit = [kit_value(kit_tables, cell, f"cell_{edge}", p["slew"], p["load"]) for p in points]
                lines.append(
                    f"| {points[0]['slew'] * 1e12:.1f} | {span(resistances, 1e-3, 0)} | {100 * off_rail:.2f} "
                    f"| {span([p['constant'] for p in points], 1e12)} | {moves * 1e12:.2f} | {residual * 1e12:.3f} "
                    f"| {sum(p['converged'] for p in points)} of {len(points)} "
                    f"| {ps(disable['straight_line'][edge][i])} | {ps(disable['held'][edge][i])} "
                    f"| {span(kit, 1e12) if all(np.isfinite(kit)) else 'n/a'} |"
                )
            lines.append("")
        if cell.endswith(REVIEW_CASE[0]):
            edge, i = REVIEW_CASE[1], REVIEW_CASE[2]
            points = sorted(by_arc[edge][sorted(by_arc[edge])[i]], key=lambda p: p["j"])
            lines += [
                f"### Design-review case: {EDGE_NAMES[edge]} at {points[0]['slew'] * 1e12:.0f} ps slew",
                "",
                "| load fF | R | V0 off rail % | t_release | lowest R left out | highest R left out | allowed | residual | kit |",
                "|---|---|---|---|---|---|---|---|---|",
            ]
            for p in points:
                lines.append(
                    f"| {p['load'] * 1e15:.2f} | {span(p['resistances'], 1e-3, 0)} | {100 * p['rail_deficit']:.2f} | {ps(p['constant'])} "
                    f"| {ps(p['leave_out'][0])} | {ps(p['leave_out'][1])} | {ps(p['allowed'])} | {ps(p['residual'], 3)} "
                    f"| {ps(kit_value(kit_tables, cell, f'cell_{edge}', p['slew'], p['load']))} |"
                )
            lines.append("")
    return "\n".join(lines)


def cell_report(records, command, run=None):
    """Capacitances and the off-grid comparison of the combinational and enable tables."""
    lines = [
        f"# Capacitance and delay tables at {records[0]['corner']}, {records[0]['variant']} netlist",
        "",
        made_by(command, run),
        "",
        "Capacitances are charge over swing in fF. Z is measured with the driver off at both data levels, and the larger",
        "is written.",
        "",
        "| cell | data rise | data fall | enable rise | enable fall | Z, data low | Z, data high | Z written |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        c = record["capacitance"]
        figures = [c["data_rise"], c["data_fall"], c["enable_rise"], c["enable_fall"], c["output_data_low"], c["output_data_high"], c["output"]]
        lines.append(f"| {record['cell']} | " + " | ".join(f"{value * 1e15:.3f}" for value in figures) + " |")
    lines += [
        "",
        "Each table is compared with direct runs at the middle of every slew interval, the middle of every load interval",
        "and every cell centre of its final grid. The share is the worst error over the bound of 5 % or 2 ps, whichever is",
        "larger, so a share above 1 misses. The grid gains points where a share exceeds 0.6, for at most three rounds.",
        "",
        "| cell | grid | rounds | arc | table | worst share | error ps | direct ps | slew ps | load fF |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        grid = f"{len(record['index_1'])} x {len(record['index_2'])}"
        for arc, tables in record["offgrid"].items():
            for table, check in tables.items():
                lines.append(
                    f"| {record['cell']} | {grid} | {record['rounds']} | {arc} | {table} | {check['worst_share']:.2f} "
                    f"| {check['worst_error'] * 1e12:+.2f} | {check['worst_direct'] * 1e12:.1f} "
                    f"| {check['slew'] * 1e12:.1f} | {check['load'] * 1e15:.3f} |"
                )
    return "\n".join(lines) + "\n"
