from collections import defaultdict

import numpy as np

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


def disable_report(records, command):
    lines = [
        f"# Disable arcs at {records[0]['corner']}, {records[0]['variant']} netlist",
        "",
        f"Written by `{command}` from the cached ngspice runs.",
        "",
        "Each table point is fitted over three pull resistances at its own load. The output's own tail, from the measured",
        "off-state C(v) of Z, is subtracted at every point before the fit. A point is a value when the constants of successive",
        "resistance pairs agree within 1 ps or 2 %, whichever is larger, and V0 is within 2 % of the rail. One row covers the",
        "seven loads of one slew. The intercept column is the straight line through the raw crossings at the two smallest",
        "resistances, at the two smallest loads, without the C(v) subtraction. Times are in ps, resistances in kOhm and",
        "capacitances in fF.",
        "",
    ]
    for record in records:
        verdicts = record["disable"]["converged"]
        written = all([verdicts["cell_rise"], verdicts["cell_fall"]])
        by_arc = defaultdict(lambda: defaultdict(list))
        for point in record["disable"]["points"]:
            by_arc[point["edge"]][point["i"]].append(point)
        for edge in ("rise", "fall"):
            rows = by_arc[edge]
            total = sum(len(points) for points in rows.values())
            good = sum(p["converged"] for points in rows.values() for p in points)
            # the writer keeps three_state_disable only when both edges converge
            verdict = "written" if written else "left out"
            lines += [
                f"## {record['cell']} three_state_disable {EDGE_NAMES[edge]}",
                "",
                f"{good} of {total} points converge; the arc is {verdict}.",
                "",
                "| slew | R | worst V0 off rail % | t_release | worst spread | extra C | two-load intercept |",
                "|---|---|---|---|---|---|---|",
            ]
            for i in sorted(rows):
                points = sorted(rows[i], key=lambda p: p["j"])
                rail = record["vdd"] if edge == "fall" else 0.0
                resistances = [r for p in points for r in p["resistances"]]
                off_rail = finite_max([abs(v - rail) for p in points for v in p["v0"]], "V0") / record["vdd"]
                if len(points) < 2:
                    raise ValueError(f"{record['cell']} {edge} slew {i}: the two-load intercept needs two loads")
                intercept = (points[0]["raw_intercept"] + points[1]["raw_intercept"]) / 2
                lines.append(
                    f"| {points[0]['slew'] * 1e12:.1f} | {span(resistances, 1e-3, 0)} | {100 * off_rail:.2f} "
                    f"| {span([p['constant'] for p in points], 1e12)} | {finite_max([p['spread'] for p in points], 'spread') * 1e12:.1f} "
                    f"| {span([p['extra_capacitance'] for p in points], 1e15, 3)} | {intercept * 1e12:.1f} |"
                )
            lines.append("")
    return "\n".join(lines)


def cell_report(records, command):
    """Capacitances and the off-grid comparison of the combinational and enable tables."""
    lines = [
        f"# Capacitance and delay tables at {records[0]['corner']}, {records[0]['variant']} netlist",
        "",
        f"Written by `{command}` from the cached ngspice runs.",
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
