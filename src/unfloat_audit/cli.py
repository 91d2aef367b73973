import argparse
import os
import shlex
import sys
import time
from pathlib import Path

import numpy as np

from . import audit as auditing
from . import benchmark
from . import corners as corner_points
from . import histograms
from . import study
from . import characterise as characterisation
from .calibration import calibration_deck, calibration_figures, calibration_report
from .capacitance import (
    ADMITTANCE_POINTS,
    BOUNDS,
    INPUT_FREQUENCY,
    OUTPUT_FREQUENCY,
    admittance_deck,
    admittance_result,
    agreement_csv,
    agreement_table,
    capacitance_agreement,
    capacitance_deck,
    capacitance_result,
)
from .kit import KitError, load_kit
from .liberty import LibertyError, discover_corners, find_corner
from .extraction import node_capacitance
from .netlist import NetlistError, subcircuit
from .pending import PendingError, read_rows, rewrite
from .pool import Pool
from .report import cell_report, disable_report
from .results import SimulationError
from .synthetic import Driver, limit_release, release_errors, run_synthetic, synthetic_slew
from .tables import TableError
from .writer import cell_text, header_text, select_groups

SYNTHETIC_BOUND = 1e-12
INSTANT = (Driver("instant", 1 / 8.4e3, 2e-15, (30e-12, 45e-12)), (10e-12, 1.5e-9), (2e-15, 20e-15))

# the release comes nine driver time constants after the enable edge's kick into the stack node, so the kick has
# decayed and the release time is the whole answer
STACK = (Driver("stack", 1 / 2e3, 2e-15, (400e-12, 450e-12)), (10e-12, 60e-12), (2e-15, 20e-15))

# released 150 and 200 ps after the end of the input ramp, so that a tail opened 50 ps after the ramp opens too early
LATE = (Driver("late", 1 / 8.4e3, 2e-15, (150e-12, 200e-12)), (10e-12, 1.5e-9), (2e-15, 20e-15))


def calibrate(arguments, pool):
    deck = calibration_deck()
    [values] = pool.run([deck])
    figures = calibration_figures(values)
    text = calibration_report(figures, "unfloat-audit calibrate")
    if arguments.report:
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(text)
    print(text, end="")
    if not all(figure.passed for figure in figures):
        raise SystemExit("calibration failed: no cell is characterised on an uncalibrated bench")


def linear_case(kit, corner):
    """The linear release at the shortest and the longest ramp of a corner, with L the largest disable load of its cells."""
    ramps, loads = [], []
    for cell in kit.cells:
        liberty_cell = corner.primary.cell(cell.name)
        index_1, _ = characterisation.kit_grid(liberty_cell, cell)
        ramps += [float(corner.header.waveform.edge(slew)[1][-1]) for slew in (index_1[0], index_1[-1])]
        loads.append(characterisation.kit_disable_load(liberty_cell, cell))
    driver = Driver("linear", 1 / 8.4e3, 2e-15, (0.0, 50e-12), vdd=corner.header.voltage)
    return driver, (synthetic_slew(min(ramps)), synthetic_slew(max(ramps))), (max(loads),)


def synthetic_failures(pool, kit, corner, report=None):
    """Failures of the disable method on the synthetic drivers, each of which must be returned within SYNTHETIC_BOUND.

    The linear release runs at the ramps and the largest disable load of the corner being characterised, so the
    estimator is shown on the conditions of the tables it writes.
    """
    linear = linear_case(kit, corner)
    cases = [INSTANT + ("full",), linear + (None,), STACK + (None,), LATE + (None,)]
    lines = [
        f"Synthetic drivers on the disable bench, written by `unfloat-audit synthetic --corner {corner.name}`.",
        "Each limit over the load must lie within 1 ps of the release time that the driver's elements give in the limit of a large load.",
        "",
    ]
    failed = []
    for driver, slews, loads, scope in cases:
        setup, capacitance, result = run_synthetic(pool, driver, slews, loads, scope)
        errors = release_errors(driver, setup, result)
        worst = max(abs(error) for error in errors.values()) if all(np.isfinite(list(errors.values()))) else np.inf
        solvers = ", ".join(f"{edge} {solver.name}" for edge, solver in result.solvers.items())
        lines.append(f"{driver.kind} release, {driver.delay('rise') * 1e12:.0f} ps (0 to Z) and {driver.delay('fall') * 1e12:.0f} ps (1 to Z), L {setup.disable_load * 1e15:.1f} fF:")
        for (edge, slew), opening in sorted(result.openings.items()):
            lines.append(
                f"  {edge:<4} ramp {setup.ramp(slew) * 1e12:9.1f} ps  gate settled {opening.settled * 1e12:9.3f} ps  "
                f"tail opened {opening.time * 1e12:9.3f} ps after the input midpoint"
            )
        if driver.kind == "linear":
            lines.append(f"  ramps {setup.ramp(slews[0]) * 1e12:.1f} ps and {setup.ramp(slews[1]) * 1e9:.2f} ns, L and {driver.vdd:.2f} V of {corner.name}")
        for (edge, slew), error in sorted(errors.items()):
            limit = result.limits[(edge, slew)]
            expected = limit_release(driver, edge, setup.ramp(slew))
            lines.append(
                f"  {edge:<4} ramp {setup.ramp(slew) * 1e12:9.1f} ps  loads to {limit.largest_multiple:.0f}L  expected {expected * 1e12:9.3f} ps  "
                f"limit {limit.c_inf * 1e12:9.3f} ps  error {error * 1e12:7.3f} ps  leave-out {max(limit.moves) * 1e12:.3f} ps  "
                f"last doubling {limit.last_move * 1e12:.3f} ps"
            )
            for reason in limit.reasons:
                lines.append(f"    not converged: {reason}")
        for check in result.held:
            lines.append(
                f"  held runs, {check['edge']:<4} ramp {setup.ramp(check['slew']) * 1e12:9.1f} ps: t_held {check['t_held'] * 1e12:9.3f} ps "
                f"against the limit {check['c_inf'] * 1e12:9.3f} ps"
            )
        lines.append(f"  worst error {worst * 1e12:.3f} ps over {len(errors)} limits; solvers {solvers}")
        if result.offgrid is not None:
            share = max(record["worst_share"] for record in disable_offgrid_shares(result))
            lines.append(f"  off-grid disable slews: worst share of the bound {share:.3f}")
            if share > 1.0:
                failed.append(f"the {driver.kind} driver's disable tables miss their own off-grid runs by a factor of {share:.2f}")
        for edge, miss in sorted(result.solver_misses.items()):
            lines.append(f"  solver check missed: {miss}")
            failed.append(f"the {driver.kind} synthetic driver's {edge} edge misses the solver check")
        for check in result.opening_checks:
            lines.append(
                f"  opening check, {check['edge']}: tails opened {check['delay'] * 1e12:.0f} ps later move the constants by "
                f"{check['move'] * 1e12:.3f} ps"
            )
        for edge, miss in sorted(result.opening_misses.items()):
            failed.append(f"the {driver.kind} synthetic driver's {edge} edge misses the opening check")
        for edge, miss in sorted(result.held_misses.items()):
            lines.append(f"  held-run check missed: {miss}")
            failed.append(f"the {driver.kind} synthetic driver's {edge} edge misses the held-run check")
        if not worst <= SYNTHETIC_BOUND:
            failed.append(f"the disable method misses the {driver.kind} synthetic driver by {worst * 1e12:.3f} ps")
    text = "".join(line + "\n" for line in lines)
    print(text, end="")
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(text)
    return failed


def synthetic_check(pool, kit, corner, report=None):
    failed = synthetic_failures(pool, kit, corner, report)
    if failed:
        raise SystemExit("; ".join(failed) + "; no disable arc is written")


def disable_offgrid_shares(result):
    record = characterisation.disable_offgrid_record(result)
    return [record["cell_rise"], record["cell_fall"]]


def synthetic(arguments, pool):
    kit = load_kit(arguments.kit)
    corner = find_corner(discover_corners(kit.liberty_dir, kit.liberty_glob), arguments.corner)
    synthetic_check(pool, kit, corner, arguments.report)


def capacitance_check(pool, kit, corner, cells, variant, build, report=None):
    """Charge over swing of every pin against its admittance average, within one bound per pin class; returns the misses.

    A miss shows a bench that disagrees with itself. The capacitance command stops on it, and characterise
    leaves the cell out of that corner's library.
    """
    setups = [characterisation.prepare(kit, corner, cell, variant, build)[0] for cell in cells]
    charge_decks = [capacitance_deck(setup) for setup in setups]
    admittance_decks = [admittance_deck(setup) for setup in setups]
    outputs = pool.run(charge_decks + admittance_decks)
    rows = []
    for k, setup in enumerate(setups):
        charge = capacitance_result(setup, outputs[k], charge_decks[k].name)
        admittance = admittance_result(setup, outputs[len(setups) + k], admittance_decks[k].name)
        rows += capacitance_agreement(setup.cell, charge, admittance)

    bounds = ", ".join(f"{name} {bound * 1e15:.2f} fF" for name, bound in BOUNDS.items())
    lines = [
        f"# Capacitance against its admittance at {corner.name}, {variant} netlist",
        "",
        f"Written by `unfloat-audit capacitance --corner {corner.name} --variant {variant}`.",
        "",
        "Each charge-over-swing capacitance is compared with the AC admittance of the same pin and state, averaged over",
        f"{ADMITTANCE_POINTS} biases across the swing, at {INPUT_FREQUENCY:g} Hz on the inputs and {OUTPUT_FREQUENCY:g} Hz on Z.",
        f"The bounds per pin class are {bounds}. Each lies under the smallest value of its class, so a",
        "doubled value of the smallest cell fails.",
        "",
    ]
    text = "\n".join(lines) + "\n" + agreement_table(rows)
    print(text, end="")
    if report:
        path = Path(report)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        path.with_suffix(".csv").write_text(agreement_csv(rows))
    return [row for row in rows if not row.passed]


def capacitance_miss(row):
    return (
        f"{row.cell} {row.pin} ({row.state}) misses the {row.pin_class} bound: charge {row.charge * 1e15:.4f} fF, "
        f"admittance {row.admittance * 1e15:.4f} fF, bound {row.bound * 1e15:.2f} fF"
    )


def capacitance(arguments, pool):
    kit = load_kit(arguments.kit)
    corner = find_corner(discover_corners(kit.liberty_dir, kit.liberty_glob), arguments.corner)
    characterisation.check_variant(arguments.variant)
    missed = capacitance_check(pool, kit, corner, selected_cells(kit, arguments.cells), arguments.variant, arguments.build, arguments.report)
    if missed:
        raise SystemExit("; ".join(capacitance_miss(row) for row in missed))


def selected_cells(kit, names):
    return [kit.cell(name) for name in names] if names else list(kit.cells)


def characterise(arguments, pool):
    kit = load_kit(arguments.kit)
    found = discover_corners(kit.liberty_dir, kit.liberty_glob)
    corners = [find_corner(found, name) for name in dict.fromkeys(arguments.corner)]
    cells = selected_cells(kit, arguments.cells)
    characterisation.check_variant(arguments.variant)
    for corner in corners:
        characterisation.check_corner(kit, corner, cells)
    start = time.monotonic()
    print(f"characterise: {len(cells)} cell(s) at {len(corners)} corner(s), {arguments.variant} netlist, {pool.jobs} job(s)", flush=True)
    calibrate(argparse.Namespace(report=None), pool)

    def checks(corner):
        failed = synthetic_failures(pool, kit, corner)
        for failure in failed:
            print(f"{corner.name}: {failure}; its disable arcs are left out", flush=True)
        missed = {cell.name: [] for cell in cells}
        for row in capacitance_check(pool, kit, corner, cells, arguments.variant, arguments.build):
            missed[row.cell].append(capacitance_miss(row))
            print(f"{corner.name}: {capacitance_miss(row)}; the cell is left out of this corner", flush=True)
        return failed, missed

    misses = dict(zip((corner.name for corner in corners), characterisation.each_corner(pool, corners, checks)))
    checked = cost(pool, start)

    def cells_at(corner):
        records = characterisation.characterise(kit, corner, cells, arguments.variant, arguments.build, pool, arguments.probes)
        for record in records:
            record["disable"]["synthetic_misses"], capacitance_misses = misses[corner.name]
            record["capacitance_misses"] = capacitance_misses[record["cell"]]
            path = characterisation.save(arguments.build, record)
            print(f"{record['cell']}: results in {path}", flush=True)
        print(f"{corner.name}: {len(records)} cell(s) done {time.monotonic() - start:.0f} s into the run", flush=True)

    characterisation.each_corner(pool, corners, cells_at)
    print(f"ngspice decks simulated {pool.simulated}, taken from the cache {pool.reused}")
    whole = cost(pool, start)
    cells_part = {name: whole[name] - checked[name] for name in whole}
    where = corners[0].name if len(corners) == 1 else f"{len(corners)} corners"
    for what, figures in (("calibration, synthetic drivers and capacitance", checked), (f"{len(cells)} cell(s) at {where}", cells_part)):
        print(
            f"cost of {what}: {figures['transients']} transients in {figures['decks']} simulated deck(s), "
            f"{figures['wall']:.0f} s wall, {figures['cpu']:.0f} s ngspice CPU, {pool.jobs} job(s)"
        )
    for cell in cells:
        for corner in corners:
            bench = f"{cell.name.removeprefix(kit.library + '__')}.{corner.name}.{arguments.variant}"
            transients, cpu = pool.by_bench.get(bench, (0, 0.0))
            print(f"cost of {cell.name} at {corner.name}: {transients} transients, {cpu:.0f} s ngspice CPU")
    if pool.uncounted:
        print(f"the transients of {len(pool.uncounted)} deck(s) could not be counted from their text: {', '.join(pool.uncounted[:4])}")
    if arguments.expect_cached and pool.simulated:
        raise SystemExit(f"{pool.simulated} deck(s) were simulated again although the cache should hold every one")


def cost(pool, start):
    return {"transients": pool.transients, "decks": pool.simulated, "wall": time.monotonic() - start, "cpu": pool.cpu_seconds}


def cell_folder(arguments, corner):
    return Path(arguments.folder) if arguments.folder else Path(arguments.build) / "lib" / arguments.variant / corner


def write(arguments, pool):
    kit = load_kit(arguments.kit)
    corner = find_corner(discover_corners(kit.liberty_dir, kit.liberty_glob), arguments.corner)
    header = corner.header
    folder = cell_folder(arguments, corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.cell"):
        stale.unlink()
    shapes = []
    omitted = []
    for cell in selected_cells(kit, arguments.cells):
        record = characterisation.load(arguments.build, arguments.variant, corner.name, cell.name)
        scope = f"{corner.name}/{arguments.variant}"
        try:
            groups, left_out = select_groups(cell, record, scope)
            capacitance_misses = list(record["capacitance_misses"])
        except (KeyError, TypeError, ValueError) as error:
            path = characterisation.result_path(arguments.build, arguments.variant, corner.name, cell.name)
            raise characterisation.CharacterisationError(f"{path}: garbled results ({error})") from None
        omitted += left_out
        if capacitance_misses:
            omitted.append(f"cell:{cell.name}/{scope} the cell is left out: its charge bench disagrees with its admittance: " + "; ".join(capacitance_misses))
            continue
        if not groups:
            omitted.append(f"cell:{cell.name}/{scope} no arc meets its bounds, so the cell is left out")
            continue
        text = cell_text(kit, cell, header, record["area"], groups, dict(record["capacitance"]))
        (folder / f"{cell.name}.cell").write_text(text)
        shapes += [(len(group[3]),) if group[4] is None else (len(group[3]), len(group[4])) for group in groups]
    (folder / "header.part").write_text(header_text(kit, header, arguments.variant, shapes))
    (folder / "omitted.txt").write_text("".join(line + "\n" for line in omitted))
    for line in omitted:
        print(f"left out: {line}")
    print(f"cells written to {folder}")


def check_pending(arguments, pool):
    """The pending list's rows of what write left out, rewritten from the run; with --check, a list that differs fails."""
    omitted_path = cell_folder(arguments, arguments.corner) / "omitted.txt"
    if not omitted_path.is_file():
        raise SystemExit(f"{omitted_path} is missing; run write first")
    omitted = [line for line in omitted_path.read_text().splitlines() if line.strip()]
    path = Path(arguments.pending)
    read_rows(path)
    cells = [cell.name for cell in selected_cells(load_kit(arguments.kit), arguments.cells)]
    text, added, removed = rewrite(path.read_text(), omitted, arguments.corner, arguments.variant, cells)
    changed = text != path.read_text()
    for key in added:
        print(f"left out, {'not pending' if arguments.check else 'row added'}: {key}")
    for key in removed:
        print(f"written, {'still pending' if arguments.check else 'row removed'}: {key}")
    if arguments.check:
        if changed:
            reworded = "" if added or removed else " (a row's reason differs from what write gave)"
            raise SystemExit(f"{path} does not match what write left out at {arguments.corner} ({arguments.variant}){reworded}")
        print(f"{len(omitted)} left-out arc(s) at {arguments.corner} ({arguments.variant}), each listed in {path}")
        return
    if changed:
        path.write_text(text)
    print(f"{len(omitted)} left-out arc(s) at {arguments.corner} ({arguments.variant}) written to {path}")


def report(arguments, pool):
    kit = load_kit(arguments.kit)
    records = [
        characterisation.load(arguments.build, arguments.variant, arguments.corner, cell.name)
        for cell in selected_cells(kit, arguments.cells)
    ]
    corner = find_corner(discover_corners(kit.liberty_dir, kit.liberty_glob), arguments.corner)
    kit_tables = {}
    for cell in selected_cells(kit, arguments.cells):
        pin = corner.primary.cell(cell.name).pins.get(cell.output)
        for arc in pin.arcs if pin else ():
            if arc.timing_type == "three_state_disable":
                kit_tables[cell.name] = arc.tables
    path = Path(arguments.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    command = f"unfloat-audit report --corner {arguments.corner} --variant {arguments.variant}"
    try:
        disable_text = disable_report(records, command, kit_tables, arguments.run)
        cell_text_report = cell_report(records, command, arguments.run)
    except (KeyError, ValueError) as error:
        raise characterisation.CharacterisationError(f"garbled results for the reports ({error})") from None
    path.write_text(disable_text)
    print(f"disable report written to {path}")
    if arguments.cells_output:
        Path(arguments.cells_output).write_text(cell_text_report)
        print(f"capacitance and off-grid report written to {arguments.cells_output}")


def audit(arguments, pool):
    start = time.monotonic()
    kit = load_kit(arguments.kit)
    corners = discover_corners(kit.liberty_dir, kit.liberty_glob)
    typical = find_corner(corners, arguments.corner)
    cells = selected_cells(kit, arguments.cells)
    variants = list(dict.fromkeys(arguments.variants))
    for variant in variants:
        characterisation.check_variant(variant)
    cells_of = variant_cells(kit, variants, cells, arguments.variant_cells)
    signed = list(dict.fromkeys(arguments.signed))
    unknown = [variant for variant in signed if variant not in variants]
    if unknown:
        raise SystemExit(f"unfloat-audit: signed variant(s) {', '.join(unknown)} are not among the audited {', '.join(variants)}")
    if len(signed) > 1 and "{variant}" not in arguments.signoff_report:
        raise SystemExit(f"unfloat-audit: {arguments.signoff_report} has no {{variant}}, so every netlist would read the same signoff run")
    others = [find_corner(corners, name) for name in dict.fromkeys(arguments.points) if name != typical.name]

    # which points hold results for every cell of each variant, before any deck runs
    built = {}
    for variant in variants:
        if not corner_points.characterised(arguments.build, variant, typical.name, cells_of[variant]):
            raise characterisation.CharacterisationError(f"no {variant} results at {typical.name}; run characterise first")
        built[variant] = [corner for corner in others if corner_points.characterised(arguments.build, variant, corner.name, cells_of[variant])]
    files = sum(len(corner.files) for corner in corners)
    print(f"audit: {len(cells)} cell(s) in {files} files at {len(corners)} points on the {' and '.join(variants)} netlists", flush=True)

    # the kit's load index, read once for every variant
    indices = auditing.kit_indices(corners, cells)
    base, shared = auditing.kit_base(indices)
    offsets = {index.cell: index.offsets(base) for index in indices if index.file == typical.primary.path.name}

    findings, rows, summaries, skipped, gates, records, conventions = {}, {}, {}, {}, {}, {}, {}
    points, unbuilt = [], {}
    kit_cells = {cell.name: typical.primary.cell(cell.name) for cell in cells}
    for variant in variants:
        chosen = cells_of[variant]
        measured = auditing.audit_points(pool, kit, corners, chosen, variant, arguments.build)
        findings[variant], rows[variant] = auditing.audit_files(kit, corners, chosen, measured)
        names = {cell.name for cell in chosen}
        findings[variant] += [auditing.load_index_finding(index, base) for index in indices if index.cell in names]

        # histograms at the typical corner
        records[variant] = {cell.name: characterisation.load(arguments.build, variant, typical.name, cell.name) for cell in chosen}
        entries, _, skipped[variant] = corner_points.medians(kit, typical, chosen, arguments.build, variant)
        findings[variant] += disable_findings(typical, chosen, entries)
        summaries[variant] = histograms.summarise(entries, typical.name, Path(arguments.pictures), variant)
        if variant in signed:
            gates[variant] = histograms.signoff_median(arguments.signoff_report.format(variant=variant), typical.name, variant)
        else:
            gates[variant] = None

        # the typical corner's written values in the kit's load convention
        found = []
        for cell in chosen:
            found += histograms.convention_entries(records[variant][cell.name], kit_cells[cell.name], cell.output, offsets[cell.name])
        conventions[variant] = histograms.convention_summaries(found)

        # every other point with results for all of the variant's cells
        reports = [path.replace("{variant}", variant) for path in arguments.point_reports]
        unbuilt[variant] = [corner.name for corner in others if corner not in built[variant]]
        for corner in built[variant]:
            point = corner_points.point(kit, corner.name, chosen, arguments.build, variant)
            point.median, point.verdict = corner_points.signoff_point(reports, corner.name, variant)
            entries, _, _ = corner_points.medians(kit, corner, chosen, arguments.build, variant)
            findings[variant] += disable_findings(corner, chosen, entries)
            points.append((variant, point, histograms.summarise(entries, corner.name, Path(arguments.pictures), variant)))
            print(f"audit: medians at {corner.name} on the {variant} netlist", flush=True)

    # pin capacitance against the kit, with the extracted netlist's wiring where it was audited
    wiring = {}
    for cell in cells:
        pins = (cell.data, cell.enable, cell.output)
        if "extracted" in variants:
            netlist = characterisation.write_netlist(kit, cell, "extracted", arguments.build)
            block = subcircuit(netlist.read_text(), cell.name, netlist)
            wiring[cell.name] = {pin: node_capacitance(block, pin, netlist) for pin in pins}
        else:
            wiring[cell.name] = dict.fromkeys(pins)
    pins = auditing.pin_capacitances(cells, kit_cells, records, wiring)

    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    pictures = [summary.picture for chosen in summaries.values() for summary in chosen if summary.picture is not None]
    committed = histograms.copy_small(pictures, output)
    (output / "audit_findings.csv").write_text(auditing.findings_csv(findings))
    (output / "audit_capacitance.csv").write_text(auditing.capacitance_csv(rows, {cell.name: cell.data for cell in cells}))
    seconds = time.monotonic() - start
    text = auditing.audit_report(
        findings=findings, rows=rows, summaries=summaries, corners=corners, cells=cells, typical=typical.name,
        skipped=skipped, gates=gates, committed=committed, seconds=seconds, jobs=pool.jobs,
        decks=(pool.simulated, pool.reused), run=arguments.run,
        command=shlex.join(["unfloat-audit", "audit", "--variants", *variants, "--cells", *(cell.name for cell in cells)]),
        pins=pins, points=points, unbuilt=unbuilt, index=(indices, base, shared), conventions=conventions,
    )
    (output / "audit.md").write_text(text)
    print(text, end="")
    print(f"audit written to {output / 'audit.md'} in {seconds:.0f} s")


def disable_findings(corner, cells, entries):
    """The disable class of each cell at a point as a finding on the point's first file, with its median difference."""
    found = []
    for cell in cells:
        differences = [entry.difference for entry in entries if entry.cell == cell.name and entry.arc_class == "disable"]
        error = f"median {np.median(differences) * 1e12:+.1f} ps" if differences else "not compared"
        found.append(
            auditing.Finding(
                corner.primary.path.name, None, corner.name, cell.name, cell.output, "disable",
                "three_state_disable cell_rise and cell_fall", f"t_release, the limit over the load, against {len(differences)} kit entries", error,
            )
        )
    return found


def variant_cells(kit, variants, cells, pairs):
    """Cells audited on each variant: those named for it as VARIANT=CELL, or else every cell."""
    named = {}
    for pair in pairs:
        variant, _, name = pair.partition("=")
        if variant not in variants or not name:
            raise SystemExit(f"unfloat-audit: --variant-cells takes VARIANT=CELL with an audited variant, not {pair!r}")
        named.setdefault(variant, []).append(name)
    chosen = {}
    for variant in variants:
        if variant not in named:
            chosen[variant] = cells
            continue
        found = selected_cells(kit, named[variant])
        outside = [cell.name for cell in found if cell not in cells]
        if outside:
            raise SystemExit(f"unfloat-audit: {', '.join(outside)} on {variant} are not among the audited cells")
        chosen[variant] = found
    return chosen


def median_study(arguments, pool):
    start = time.monotonic()
    kit = load_kit(arguments.kit)
    corner = find_corner(discover_corners(kit.liberty_dir, kit.liberty_glob), arguments.corner)
    cells = selected_cells(kit, arguments.cells)
    print(f"median study: {len(cells)} cell(s), {len(study.OPTIONS)} options", flush=True)
    summaries = study.run_study(kit, corner, cells, arguments.build, pool)
    command = shlex.join(["unfloat-audit", "median-study", "--corner", corner.name, "--cells", *(cell.name for cell in cells)])
    text = study.study_report(
        summaries, corner.name, [cell.name.removeprefix(kit.library + "__") for cell in cells], command, arguments.run,
        time.monotonic() - start, (pool.simulated, pool.reused),
    )
    print(text, end="")
    path = Path(arguments.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def corners(arguments, pool):
    kit = load_kit(arguments.kit)
    found = discover_corners(kit.liberty_dir, kit.liberty_glob)
    if arguments.names:
        print(" ".join(corner.name for corner in found))
        return
    for corner in found:
        process, voltage, temperature = corner.key
        files = ", ".join(f.path.name for f in corner.files)
        print(f"{corner.name:<16} {process:<4} {voltage:5.2f} V {temperature:6.1f} C  {files}")


def bench(arguments, pool):
    try:
        jobs_list = benchmark.job_counts(arguments.jobs_list, os.cpu_count())
    except benchmark.BenchmarkError as error:
        raise SystemExit(f"unfloat-audit: {error}") from None
    kit = load_kit(arguments.kit)
    corner = find_corner(discover_corners(kit.liberty_dir, kit.liberty_glob), arguments.corner)
    cells = [kit.cell(name) for name in arguments.cells]
    characterisation.check_variant(arguments.variant)

    words = ["unfloat-audit", "--kit", arguments.kit, "--build", arguments.build, "bench", "--corner", arguments.corner]
    words += ["--variant", arguments.variant, "--cells", *arguments.cells, "--probes", arguments.probes]
    words += ["--jobs-list", *(str(jobs) for jobs in jobs_list)]
    if arguments.report:
        words += ["--report", arguments.report]
    try:
        results = [
            (cell.name, benchmark.measure_cell(kit, corner, cell, arguments.variant, arguments.build, jobs_list, arguments.probes))
            for cell in cells
        ]
        text = benchmark.report_text(shlex.join(words), corner.name, arguments.variant, arguments.probes, results)
    except benchmark.BenchmarkError as error:
        raise SystemExit(f"unfloat-audit: {error}") from None
    print(text, end="")
    if arguments.report:
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(text)


def bench_pool(arguments, pool):
    try:
        jobs_list = benchmark.job_counts(arguments.jobs_list, os.cpu_count())
    except benchmark.BenchmarkError as error:
        raise SystemExit(f"unfloat-audit: {error}") from None
    kit = load_kit(arguments.kit)
    found = discover_corners(kit.liberty_dir, kit.liberty_glob)
    corners = [find_corner(found, name) for name in dict.fromkeys(arguments.corners)]
    cells = [kit.cell(name) for name in dict.fromkeys(arguments.cells)]
    characterisation.check_variant(arguments.variant)
    for corner in corners:
        characterisation.check_corner(kit, corner, cells)

    words = ["unfloat-audit", "--kit", arguments.kit, "--build", arguments.build, "bench-pool", "--corners", *arguments.corners]
    words += ["--variant", arguments.variant, "--cells", *arguments.cells, "--probes", arguments.probes]
    words += ["--jobs-list", *(str(jobs) for jobs in jobs_list)]
    if arguments.report:
        words += ["--report", arguments.report]
    try:
        rows = [
            benchmark.measure_pool(kit, corners, cells, arguments.variant, arguments.build, jobs, arguments.probes) for jobs in jobs_list
        ]
        names = [cell.name.removeprefix(kit.library + "__") for cell in cells]
        text = benchmark.pool_text(shlex.join(words), [corner.name for corner in corners], names, arguments.variant, arguments.probes, rows)
    except benchmark.BenchmarkError as error:
        raise SystemExit(f"unfloat-audit: {error}") from None
    print(text, end="")
    if arguments.report:
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(text)


def corners_summary(arguments, pool):
    kit = load_kit(arguments.kit)
    found = discover_corners(kit.liberty_dir, kit.liberty_glob)
    chosen = [find_corner(found, name) for name in arguments.corners] if arguments.corners else found
    cells = selected_cells(kit, arguments.cells)
    unknown = sorted(set(arguments.failed) - {corner.name for corner in chosen})
    if unknown:
        raise SystemExit(f"unfloat-audit: failed points {', '.join(unknown)} are not among the points reported")
    points = []
    for corner in chosen:
        if corner.name in arguments.failed:
            summary = corner_points.Point(corner.name, True, failed=True)
        else:
            summary = corner_points.point(kit, corner.name, cells, arguments.build, arguments.variant)
        if summary.characterised and not summary.failed:
            summary.median, summary.verdict = corner_points.signoff_point(arguments.signoff_report, corner.name, arguments.variant)
        points.append(summary)
        state = "failed" if summary.failed else "characterised" if summary.characterised else "not characterised"
        print(f"{corner.name}: {state}, {summary.verdict}", flush=True)
    command = shlex.join(["unfloat-audit", "corners-report", "--variant", arguments.variant])
    text = corner_points.corners_report(points, cells, command, arguments.run, arguments.signoff_report)
    path = Path(arguments.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"corner report written to {path}")


def parser():
    top = argparse.ArgumentParser(prog="unfloat-audit", description="Three-state arc characterisation against the kit's Liberty.")
    top.add_argument("--kit", default="sky130")
    top.add_argument("--build", default="build")
    top.add_argument("-j", "--jobs", type=int, default=None, help="ngspice processes at once (default: the number of cores)")
    commands = top.add_subparsers(dest="command", required=True)

    listing = commands.add_parser("corners", help="list the installed corners, keyed by operating conditions")
    listing.add_argument("--names", action="store_true", help="the corner names alone, on one line")

    calibration = commands.add_parser("calibrate", help="run the two ideal RC circuits and check them")
    calibration.add_argument("--report", default=None)

    drivers = commands.add_parser("synthetic", help="run the disable method on the synthetic drivers and check their release times")
    drivers.add_argument("--corner", required=True, help="corner whose ramps and loads the linear release takes")
    drivers.add_argument("--report", default=None)

    pins = commands.add_parser("capacitance", help="check every pin capacitance against its admittance average")
    pins.add_argument("--corner", required=True)
    pins.add_argument("--variant", default="plain")
    pins.add_argument("--cells", nargs="*", default=None)
    pins.add_argument("--report", default=None, help="markdown report; a CSV of the same rows is written beside it")

    jobs = (
        ("characterise", "measure every arc of the cells at one corner"),
        ("write", "write one Liberty cell file each and the corner header"),
        ("report", "write the disable report of a corner"),
        ("check-pending", "check that every arc left out stands in the pending list"),
    )
    for name, help_text in jobs:
        command = commands.add_parser(name, help=help_text)
        if name == "characterise":
            command.add_argument("--corner", nargs="+", required=True, help="one or more corners, all characterised in one pool")
        else:
            command.add_argument("--corner", required=True)
        command.add_argument("--variant", default="plain")
        command.add_argument("--cells", nargs="*", default=None)
        if name == "report":
            command.add_argument("--output", required=True, help="disable report")
            command.add_argument("--cells-output", default=None, help="capacitance and off-grid report")
            command.add_argument("--run", default=None, help="the run whose cached results the reports hold, as its command line")
        if name == "characterise":
            command.add_argument("--expect-cached", action="store_true", help="fail if any deck has to be simulated")
            command.add_argument(
                "--probes", choices=("full", "ci"), default="full", help="disable held runs and off-grid slews: all, or the end slews and the last interval"
            )
        if name == "check-pending":
            command.add_argument("--pending", default="signoff/pending")
            command.add_argument("--check", action="store_true", help="fail where the list differs from what write left out, and change nothing")
        if name in ("write", "check-pending"):
            command.add_argument("--folder", default=None, help="cell files and omitted.txt (default: BUILD/lib/VARIANT/CORNER)")

    kit_audit = commands.add_parser("audit", help="audit every installed corner file against the transistors, with histograms at one corner")
    kit_audit.add_argument("--corner", required=True, help="corner of the histograms, whose results and signoff reports are read")
    kit_audit.add_argument("--variants", nargs="+", default=["plain"], help="netlist variants, each audited and drawn")
    kit_audit.add_argument("--cells", nargs="*", default=None)
    kit_audit.add_argument(
        "--variant-cells", nargs="*", default=[], metavar="VARIANT=CELL", help="audit only these cells on a variant; the others take --cells"
    )
    kit_audit.add_argument("--signed", nargs="*", default=[], help="variants whose library at the corner signoff judged")
    kit_audit.add_argument("--signoff-report", required=True, help="signoff's report.json of each signed variant, with {variant} in the path")
    kit_audit.add_argument("--pictures", required=True, help="folder of the histograms")
    kit_audit.add_argument("--output", required=True, help="folder of audit.md, the CSV files and the small pictures")
    kit_audit.add_argument("--run", default=None, help="the run that made the report, as its command line")
    kit_audit.add_argument(
        "--points", nargs="*", default=[], help="other points whose histograms and medians are given on each variant with results there for every cell"
    )
    kit_audit.add_argument(
        "--point-reports", nargs="*", default=[],
        help="signoff's report.json of each configuration that judged a point, with {variant} in a path read for each variant",
    )

    median = commands.add_parser("median-study", help="arcs at the kit's grid under extraction, model and load options, against the kit's tables")
    median.add_argument("--corner", required=True)
    median.add_argument("--cells", nargs="*", default=None)
    median.add_argument("--output", required=True)
    median.add_argument("--run", default=None, help="the run that made the report, as its command line")

    cost = commands.add_parser("bench", help="time the characterisation of each cell at -j 1 and at -j the number of cores, from an empty cache")
    cost.add_argument("--corner", required=True)
    cost.add_argument("--variant", default="plain")
    cost.add_argument("--cells", nargs="+", required=True)
    cost.add_argument("--probes", choices=("full", "ci"), default="full", help="disable held runs and off-grid slews, as for characterise")
    cost.add_argument("--jobs-list", type=int, nargs="+", default=None, help="job counts to run (default: 1 and the number of cores)")
    cost.add_argument("--report", default=None)

    pooled = commands.add_parser("bench-pool", help="time every cell at every corner in one pool at -j 1 and at -j the number of cores")
    pooled.add_argument("--corners", nargs="+", required=True)
    pooled.add_argument("--variant", default="plain")
    pooled.add_argument("--cells", nargs="+", required=True)
    pooled.add_argument("--probes", choices=("full", "ci"), default="full", help="disable held runs and off-grid slews, as for characterise")
    pooled.add_argument("--jobs-list", type=int, nargs="+", default=None, help="job counts to run (default: 1 and the number of cores)")
    pooled.add_argument("--report", default=None)

    summary = commands.add_parser("corners-report", help="a row per point: arcs written and left out, signoff's median, worst off-grid errors")
    summary.add_argument("--corners", nargs="*", default=None, help="points to list (default: every installed one)")
    summary.add_argument("--failed", nargs="*", default=[], help="points whose library, reports or pending rows failed")
    summary.add_argument("--variant", default="plain")
    summary.add_argument("--cells", nargs="*", default=None)
    summary.add_argument("--signoff-report", nargs="+", required=True, help="signoff's report.json of each configuration that judged a point")
    summary.add_argument("--output", required=True)
    summary.add_argument("--run", default=None, help="the run whose cached results the report holds, as its command line")
    return top


HANDLERS = {
    "corners": corners,
    "calibrate": calibrate,
    "synthetic": synthetic,
    "capacitance": capacitance,
    "characterise": characterise,
    "write": write,
    "report": report,
    "check-pending": check_pending,
    "bench": bench,
    "bench-pool": bench_pool,
    "corners-report": corners_summary,
    "audit": audit,
    "median-study": median_study,
}


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.jobs is not None and arguments.jobs < 1:
        raise SystemExit("-j takes a positive count")
    try:
        pool = Pool(arguments.build, jobs=arguments.jobs, init=load_kit(arguments.kit).init_text())
        HANDLERS[arguments.command](arguments, pool)
    except (
        KitError,
        LibertyError,
        NetlistError,
        PendingError,
        SimulationError,
        TableError,
        characterisation.CharacterisationError,
        auditing.AuditError,
        study.StudyError,
        histograms.HistogramError,
        corner_points.CornerError,
    ) as error:
        print(f"unfloat-audit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
