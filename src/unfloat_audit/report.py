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
