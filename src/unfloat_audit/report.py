import numpy as np

from .offgrid import MAX_ROUNDS, REFINE_SHARE, Miss, Probe
from .tables import TableError, interpolate_1d_rows
from .writer import disable_values

EDGE_NAMES = {"rise": "cell_rise (0 to Z)", "fall": "cell_fall (1 to Z)"}
EDGES = tuple(EDGE_NAMES)


def span(values, scale, digits=1):
    low, high = min(values) * scale, max(values) * scale
    if round(low, digits) == round(high, digits):
        return f"{low:.{digits}f}"
    return f"{low:.{digits}f} to {high:.{digits}f}"


def ps(value, digits=1):
    return "n/a" if not np.isfinite(value) else f"{value * 1e12:.{digits}f}"


def made_by(command, run):
    source = f"the cached ngspice runs of `{run}`" if run else "the cached ngspice runs"
    return f"Written by `{command}` from {source}."


def multiple(load, base):
    return f"{round(load / base, 2):g}L"


def kit_row(kit_tables, cell, edge, slew):
    """The kit's disable entries over its load axis at one of its own slews, or None where it has no such row."""
    table = kit_tables.get(cell, {}).get(f"cell_{edge}")
    if table is None:
        return None
    found = np.flatnonzero(np.isclose(table.index_1, slew, rtol=1e-9, atol=0))
    if found.size != 1:
        return None
    return np.asarray(table.values, dtype=float)[int(found[0])]


def checked_limit(limit, cell):
    """A limit whose figures can be shown; a converged limit must carry finite figures and a failed one its reasons."""
    where = f"{cell}: a disable limit at slew {limit['slew'] * 1e12:.1f} ps ({limit['edge']})"
    figures = np.asarray([limit["c_inf"], *limit["moves"], limit["allowed"], limit["last_move"], *limit["constants"]], dtype=float)
    reasons = limit["reasons"]
    if limit["converged"] and not np.all(np.isfinite(figures)):
        raise ValueError(f"{where} converged but holds a figure that is not a finite number")
    if not limit["converged"] and not reasons:
        raise ValueError(f"{where} did not converge and gives no reason")
    if not len(limit["loads"]) or len(limit["loads"]) != len(limit["constants"]):
        raise ValueError(f"{where} has {len(limit['loads'])} loads and {len(limit['constants'])} constants")
    return limit


def leave_out_text(limit):
    moves = np.asarray(limit["moves"], dtype=float)
    if not np.all(np.isfinite(moves)):
        return "n/a"
    return f"{ps(float(moves.max()), 2)} of {ps(limit['allowed'], 2)}"


def limit_row(limit, disable, base, kit):
    i = limit["i"]
    edge = limit["edge"]
    loads = limit["loads"]
    used = multiple(loads[0], base) if len(loads) == 1 else f"{multiple(loads[0], base)} to {multiple(loads[-1], base)}"
    verdict = "yes" if limit["converged"] else "; ".join(limit["reasons"])
    kit_text = "n/a" if kit is None else span(kit, 1e12)
    return (
        f"| {limit['slew'] * 1e12:.1f} | {disable['gates'][edge][i]} | {ps(disable['settled'][edge][i])} | {ps(disable['openings'][edge][i])} "
        f"| {ps(disable['effective'][edge][i])} | {used} | {', '.join(ps(value, 2) for value in limit['constants'])} "
        f"| {ps(limit['c_inf'], 2)} | {leave_out_text(limit)} | {ps(limit['last_move'], 2)} | {verdict} | {kit_text} |"
    )


def offgrid_rows(disable, cell):
    """A row per limit between the kit's slews against the written table, which may hold that slew as an added point."""
    index_1 = np.asarray(disable["index_1"], dtype=float)
    rows = []
    for limit in disable["offgrid_limits"]:
        edge = limit["edge"]
        try:
            interpolated = float(interpolate_1d_rows(index_1, disable["tables"][f"cell_{edge}"], limit["slew"]))
        except TableError as error:
            raise ValueError(f"{cell}: the {edge} disable table cannot be read at slew {limit['slew'] * 1e12:.1f} ps ({error})") from None
        added = bool(np.any(np.isclose(index_1, limit["slew"], rtol=1e-9, atol=0)))
        direct = limit["c_inf"] if limit["converged"] else np.nan
        share = Miss("disable", f"cell_{edge}", Probe("slew", None, 0, limit["slew"], np.nan), interpolated, direct).share
        shown = f"{share:.2f}" if np.isfinite(share) else "n/a"
        verdict = "yes" if limit["converged"] else "; ".join(limit["reasons"])
        rows.append(
            f"| {EDGE_NAMES[edge]} | {limit['slew'] * 1e12:.1f} | {'yes' if added else 'no'} | {ps(limit['c_inf'], 2)} "
            f"| {ps(interpolated, 2)} | {shown} | {verdict} |"
        )
    return rows


def index_text(disable):
    kit = sum(limit["edge"] == EDGES[0] for limit in disable["limits"])
    written = len(disable["index_1"])
    if written == kit:
        return f"The written tables hold the kit's {kit} slews."
    return f"The written tables hold {written} slews, the kit's {kit} and {written - kit} added between them."


def disable_report(records, command, kit_tables, run=None):
    """Per cell, edge and slew: the limit over the load of the disable constant, its checks, and the kit's values."""
    lines = [
        f"# Disable arcs at {records[0]['corner']}, {records[0]['variant']} netlist",
        "",
        made_by(command, run),
        "",
        "Each disable constant is the limit c_inf of the cell's turn-off time as the load grows without bound, one value per",
        "slew of the table's index. At each load the residue of eleven pull resistances a factor of root two apart is fitted by",
        "a constant and terms in R, R ln R and 1/R. The loads are 4L, 8L and 16L, where L is the largest load of the kit's",
        "disable table for the cell at the corner. The constants over the loads are fitted by c_inf + beta/C over three loads",
        "and by c_inf + beta/C + gamma/C^2 over four or more. A limit converges when the limits fitted with the smallest and",
        "with the largest load left out agree with the full fit within 1 ps or 2 % of c_inf, whichever is larger, and the last",
        "doubling of the load moves the constant by no more than that allowance. Otherwise the largest load is doubled, up to",
        "256L.",
        "",
        "The opening time is taken per edge and slew from the released output device's gate, as the time it settles within",
        "5 % of the supply of its off level, plus 50 ps. The solver check runs at the slowest slew at 16L, and again at the",
        "largest load used there. The opening check runs at the fastest slew at 4L, where every tail opened 500 ps later must",
        "move no constant by more than 0.2 ps. The held runs hold Z at V0 with an ideal source and fit the effective release",
        "time t_eff at three resistances by t_held + kR + m/R. Their t_held must lie within the limit's allowance of c_inf.",
        "An arc is written only when every limit of both edges converges, every check holds on both edges and the off-grid",
        "check passes.",
        "",
        "The table's index starts as the kit's slews. Limits are also run at the middle of the slew intervals and compared",
        f"with linear interpolation of the table. A slew whose limit lies more than {REFINE_SHARE} of the bound (5 % or 2 ps,",
        "whichever is larger) from the interpolated value joins the index, and the middles of the intervals it bounds are run",
        f"in turn, for at most {MAX_ROUNDS} rounds of comparison.",
        "",
        "In the tables below the gate is the released output device's gate, t_eff is that of the lowest rung, and the leave-out",
        "move is the larger of the two against its allowance. The kit column gives the range of the kit's disable table over",
        "its load axis at the slew. Times are in ps.",
        "",
    ]
    for record in records:
        lines += cell_section(record, kit_tables)
    return "\n".join(lines)


def cell_section(record, kit_tables):
    """The limits of one cell by edge and slew, its solver, opening and held-run checks, and its off-grid limits."""
    disable = record["disable"]
    cell = record["cell"]
    base = disable["base_load"]
    if not np.isfinite(base) or not base > 0:
        raise ValueError(f"{cell}: the disable record's base load L is not a positive number")
    offgrid = disable["offgrid"]
    written = disable_values(disable) and offgrid is not None and offgrid["cell_rise"]["passed"] and offgrid["cell_fall"]["passed"]
    limits = [checked_limit(limit, cell) for limit in disable["limits"]]
    solvers = disable["solvers"]
    lines = [
        f"## {cell}",
        "",
        f"L is {base * 1e15:.2f} fF. The disable work ran {disable['transients']} transients, held runs and checks included.",
        index_text(disable),
        "The limits ran at "
        + " and ".join(
            f"reltol {solvers[edge]['reltol']:.0e} with the largest step tau/{solvers[edge]['divisions']} on the {EDGE_NAMES[edge]} edge"
            for edge in EDGES
        )
        + ".",
        "",
    ]
    for edge in EDGES:
        mine = sorted((limit for limit in limits if limit["edge"] == edge), key=lambda limit: limit["i"])
        good = sum(bool(limit["converged"]) for limit in mine)
        lines += [
            f"### three_state_disable {EDGE_NAMES[edge]}",
            "",
            f"{good} of {len(mine)} limits converge, and the arc is {'written' if written else 'left out'}.",
            "",
            "| slew | gate | gate settled | tail opened | t_eff | loads | constants | c_inf | leave-out move | last doubling | converged | kit |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        lines += [limit_row(limit, disable, base, kit_row(kit_tables, cell, edge, limit["slew"])) for limit in mine]
        lines.append("")

    lines += [
        "### Solver checks",
        "",
        "A confirming row repeats the check at the slowest slew and the largest load used, where the limit went past 16L.",
        "",
        "| edge | reltol | largest step | slew | load | constants | tighter constants | move | holds | confirming |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for check in disable["solver_checks"]:
        lines.append(
            f"| {EDGE_NAMES[check['edge']]} | {check['reltol']:.0e} | tau/{check['divisions']} | {check['slew'] * 1e12:.1f} "
            f"| {multiple(check['load'], base)} | {', '.join(ps(v, 2) for v in check['constants'])} "
            f"| {', '.join(ps(v, 2) for v in check['tighter_constants'])} | {ps(check['move'], 3)} "
            f"| {'yes' if check['held'] else 'no'} | {'yes' if check['confirming'] else 'no'} |"
        )
    lines.append("")
    for edge, miss in sorted(disable["solver_misses"].items()):
        lines += [f"The solver check misses on the {EDGE_NAMES[edge]} edge, so that edge is no value: {miss}.", ""]

    lines += [
        "### Opening checks",
        "",
        "| edge | slew | load | delay | constants | later constants | move | holds |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for check in disable["opening_checks"]:
        lines.append(
            f"| {EDGE_NAMES[check['edge']]} | {check['slew'] * 1e12:.1f} | {multiple(check['load'], base)} | {ps(check['delay'], 0)} "
            f"| {', '.join(ps(v, 2) for v in check['constants'])} | {', '.join(ps(v, 2) for v in check['later_constants'])} "
            f"| {ps(check['move'], 3)} | {'yes' if check['held'] else 'no'} |"
        )
    lines.append("")
    for edge, miss in sorted(disable["opening_misses"].items()):
        lines += [f"The opening check misses on the {EDGE_NAMES[edge]} edge, so that edge is no value: {miss}.", ""]

    lines += [
        "### Held runs",
        "",
        "| edge | slew | R kOhm | t_eff | t_held | c_inf | difference | allowed | agreed |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for check in disable["held_checks"]:
        lines.append(
            f"| {EDGE_NAMES[check['edge']]} | {check['slew'] * 1e12:.1f} | {', '.join(f'{r * 1e-3:.0f}' for r in check['resistances'])} "
            f"| {', '.join(ps(v, 2) for v in check['effective'])} | {ps(check['t_held'], 2)} | {ps(check['c_inf'], 2)} "
            f"| {ps(check['difference'], 2)} | {ps(check['allowed'], 2)} | {'yes' if check['agreed'] else 'no'} |"
        )
    lines.append("")
    for edge, miss in sorted(disable["held_misses"].items()):
        lines += [f"The held runs miss on the {EDGE_NAMES[edge]} edge, so that edge is no value: {miss}.", ""]
    for miss in disable["synthetic_misses"]:
        lines += [f"The synthetic drivers miss at this corner, so no disable arc is written: {miss}.", ""]

    lines += ["### Off the grid", ""]
    rows = offgrid_rows(disable, cell)
    if rows:
        lines += [
            "Each limit between the kit's slews is compared with linear interpolation of the written table. The share is the",
            "difference over the bound of 5 % or 2 ps, whichever is larger, so a share above 1 misses. A slew added to the",
            "table's index reads its own limit there.",
            "",
            "| edge | slew | added to the index | c_inf | table | share | converged |",
            "|---|---|---|---|---|---|---|",
            *rows,
            "",
        ]
    else:
        lines += ["No limit was run between the kit's slews.", ""]
    if offgrid is not None:
        lines += [f"Off-grid check ({offgrid['scope']} probes):", ""]
        for table in ("cell_rise", "cell_fall"):
            check = offgrid[table]
            lines.append(
                f"- {table}: {check['probes']} probes, worst share {check['worst_share']:.2f} "
                f"({check['worst_error'] * 1e12:+.2f} ps at slew {check['slew'] * 1e12:.1f} ps)"
            )
        lines.append("")
    return lines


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
