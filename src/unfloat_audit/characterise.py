import json
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

from . import disable, offgrid
from .bench import ARCS, TABLES, Setup, arc_decks, arc_values, as_tables, grid_points
from .capacitance import capacitance_deck, capacitance_result
from .kit import KitError
from .liberty import LibertyError
from .extraction import write_extracted
from .netlist import stack_gates, subcircuit, write_plain
from .start import start_deck, start_spreads

VARIANTS = ("plain", "extracted")

# extracted netlists of this process, by build folder and cell, so that Magic runs once per cell and command
EXTRACTED = {}


class CharacterisationError(Exception):
    pass


def kit_grid(liberty_cell, cell):
    """Index grid of the cell's own combinational tables in the kit file."""
    pin = liberty_cell.pins.get(cell.output)
    if pin is None:
        raise LibertyError(f"{liberty_cell.name}: no pin {cell.output}")
    for arc in pin.arcs:
        if arc.timing_type == "combinational" and "cell_rise" in arc.tables:
            table = arc.tables["cell_rise"]
            return table.index_1, table.index_2
    raise LibertyError(f"{liberty_cell.name}: no combinational cell_rise table to take the index grid from")


def kit_disable_load(liberty_cell, cell):
    """L, the largest load of the kit's three_state_disable delay tables of the cell."""
    pin = liberty_cell.pins.get(cell.output)
    if pin is None:
        raise LibertyError(f"{liberty_cell.name}: no pin {cell.output}")
    loads = [
        float(table.index_2[-1])
        for arc in pin.arcs
        if arc.timing_type == "three_state_disable"
        for name, table in arc.tables.items()
        if name in ("cell_rise", "cell_fall") and table.index_2 is not None and len(table.index_2)
    ]
    if not loads:
        raise LibertyError(f"{liberty_cell.name}: no three_state_disable delay table with a load index to scale the disable loads from")
    return max(loads)


def check_corner(kit, corner, cells):
    """Index grid of each cell at a corner, the same in every file of the point, with one slew axis for all cells,
    at a process that the kit description maps to a model section.

    The files of one point share its run, so a grid that differs between them would give one of them tables that
    were never measured. The slew axis is the corner's, from which its shortest and longest ramps are taken.
    """
    try:
        kit.model_section(corner.header.process)
    except KitError as error:
        raise KitError(f"{corner.primary.path}: {error}") from None
    grids = {}
    for cell in cells:
        first = None
        for liberty in corner.files:
            grid = kit_grid(liberty.cell(cell.name), cell)
            if first is None:
                first = (liberty.path, grid)
            elif not all(np.array_equal(a, b) for a, b in zip(grid, first[1])):
                raise CharacterisationError(f"{liberty.path}: the index of {cell.name} differs from that in {first[0]}, which shares its point")
        grids[cell.name] = first[1]
    named = list(grids.items())
    for name, (slews, _) in named[1:]:
        if not np.array_equal(slews, named[0][1][0]):
            raise CharacterisationError(f"{corner.primary.path}: the slew index of {name} differs from that of {named[0][0]}")
    return grids


def check_variant(variant):
    if variant not in VARIANTS:
        raise CharacterisationError(f"netlist variant {variant!r} is not built (variants: {', '.join(VARIANTS)})")


def bench_setup(kit, corner, cell, variant, build, index_1=(), index_2=()):
    """A bench of one cell at one corner; benches that sweep no slew or load take no index grid."""
    header = corner.header
    netlist = write_netlist(kit, cell, variant, build)
    return Setup(
        cell=cell,
        header=header,
        netlist=netlist,
        subcircuit=cell.name,
        variant=variant,
        index_1=np.asarray(index_1, dtype=float),
        index_2=np.asarray(index_2, dtype=float),
        supplies=kit.supplies,
        library=f'.lib "{kit.models}" {kit.model_section(header.process)}',
        short_name=cell.name.removeprefix(kit.library + "__"),
        gates=release_gates(kit, cell, netlist),
    )


def write_netlist(kit, cell, variant, build):
    """The cell's netlist of a variant under build/netlists; an extraction is compared with the kit's subcircuit first."""
    check_variant(variant)
    build = Path(build).resolve()
    plain = write_plain(kit, cell, build / "netlists" / "plain")
    if variant == "plain":
        return plain
    key = (build, cell.name)
    if key not in EXTRACTED:
        reference = subcircuit(plain.read_text(), cell.name, plain)
        EXTRACTED[key] = write_extracted(kit, cell, build / "netlists" / variant, build / "run" / "extract" / cell.name, reference)
    return EXTRACTED[key]


def release_gates(kit, cell, netlist):
    """Candidate gates of the released device on each disable edge: the pull-down stack's for 0 to Z, the pull-up's for 1 to Z."""
    block = subcircuit(Path(netlist).read_text(), cell.name, netlist)
    supplies = kit.supplies
    stacks = stack_gates(block, cell.output, supplies["power"], supplies["ground"], kit.devices, f"{netlist} {cell.name}")
    return {"rise": (stacks["n"], 0), "fall": (stacks["p"], 1)}


def prepare(kit, corner, cell, variant, build):
    liberty_cell = corner.primary.cell(cell.name)
    index_1, index_2 = kit_grid(liberty_cell, cell)
    setup = bench_setup(kit, corner, cell, variant, build, index_1, index_2)
    setup.disable_load = kit_disable_load(liberty_cell, cell)
    return setup, liberty_cell


def characterise(kit, corner, cells, variant, build, pool, probes="full"):
    """Capacitance first, since its drive resistances set the windows and pull resistances of the other benches.

    The delay and slew grid starts at the kit's indices and gains a point in the middle of every interval
    whose interpolation misses the refinement target, for a bounded number of rounds. The disable tables
    lie over the slew index alone, which gains points in the same way.
    """
    prepared = [prepare(kit, corner, cell, variant, build) for cell in cells]
    setups = [setup for setup, _ in prepared]

    cap_decks = [capacitance_deck(setup) for setup in setups]
    capacitances = [
        capacitance_result(setup, values, deck.name) for setup, deck, values in zip(setups, cap_decks, pool.run(cap_decks))
    ]

    states = []
    for setup, capacitance in zip(setups, capacitances):
        states.append({"index_1": setup.index_1, "index_2": setup.index_2, "rounds": 0, "open": True})

    # the disable work needs only the capacitances, so it runs beside the arc rounds in the same pool, whose workers
    # would otherwise wait on the last long deck of a round
    start_decks = [start_deck(setup, max(c.on_resistance.values()), c.output_written) for setup, c in zip(setups, capacitances)]
    with ThreadPoolExecutor(2) as side:
        disabled = side.submit(disable.run_disable, dict(enumerate(zip(setups, capacitances))), pool, probes)
        started = side.submit(pool.run, start_decks)
        for work in (disabled, started):
            work.add_done_callback(lambda done: done.exception() is not None and pool.stop(done.exception()))
        try:
            arc_rounds(setups, capacitances, states, pool)
        except BaseException as error:
            pool.stop(error)

            # a failure beside the arc rounds stops the pool under them, so it is the cause to report
            for work in (disabled, started):
                if work.done() and work.exception() is not None:
                    raise work.exception() from None
            raise
        disabled = disabled.result()
        started = started.result()

    results = []
    for k, ((setup, liberty_cell), capacitance) in enumerate(zip(prepared, capacitances)):
        record = result_record(setup, liberty_cell, states[k], capacitance, disabled[k])
        spreads = start_spreads(setup, started[k], states[k]["tables"]["enable"], start_decks[k].name)
        record["enable_start"] = [asdict(spread) | {"spread": spread.spread} for spread in spreads]
        results.append(record)
    return results


def arc_rounds(setups, capacitances, states, pool):
    """Combinational and enable arcs on the grid and between its points, refining the grid for a bounded number of rounds."""
    for round_number in range(1, offgrid.MAX_ROUNDS + 1):
        decks, jobs = [], []
        for k, (setup, capacitance) in enumerate(zip(setups, capacitances)):
            state = states[k]
            if not state["open"]:
                continue
            r_on, c_out = max(capacitance.on_resistance.values()), capacitance.output_written
            grid = grid_points(state["index_1"], state["index_2"])
            found = offgrid.probes(state["index_1"], state["index_2"])
            grid_pieces = arc_decks(setup, r_on, c_out, grid, f"arcs{round_number}")
            probe_pieces = arc_decks(setup, r_on, c_out, [(p.slew, p.load) for p in found], f"offgrid{round_number}")
            decks += [deck for deck, _ in grid_pieces + probe_pieces]
            jobs.append((k, grid, grid_pieces, found, probe_pieces))
        if not jobs:
            break
        print(f"characterisation round {round_number}: {len(jobs)} cell(s), {len(decks)} deck(s)", flush=True)
        outputs = dict(zip((deck.name for deck in decks), pool.run(decks)))
        for k, grid, grid_pieces, found, probe_pieces in jobs:
            state = states[k]
            shape = (len(state["index_1"]), len(state["index_2"]))
            measured = pieces_values(setups[k], outputs, grid_pieces, len(grid))
            tables = as_tables(measured, shape)
            direct = pieces_values(setups[k], outputs, probe_pieces, len(found))
            comparisons = offgrid.compare(tables, state["index_1"], state["index_2"], found, direct)
            new_1, new_2, changed = offgrid.refine(state["index_1"], state["index_2"], comparisons)
            state.update(tables=tables, comparisons=comparisons, rounds=round_number)
            if changed and round_number < offgrid.MAX_ROUNDS:
                state.update(index_1=new_1, index_2=new_2)
            else:
                state["open"] = False


def pieces_values(setup, outputs, pieces, count):
    """Arc values over the points of one grid or probe set, gathered from the decks it was cut into."""
    values, names = {}, []
    for deck, deck_names in pieces:
        values.update(outputs[deck.name])
        names += deck_names
    return arc_values(setup, values, names, count, " ".join(deck.name for deck, _ in pieces))


def each_corner(pool, corners, work):
    """work(corner) for every corner at once, each in a thread of its own feeding the one pool.

    The first failure stops the pool for every corner, and is raised once all threads have ended. The errors that
    the stop causes in the other corners are printed after it.
    """
    results, errors = {}, []
    lock = threading.Lock()

    def run(corner):
        try:
            results[corner.name] = work(corner)
        except BaseException as error:
            with lock:
                errors.append((corner.name, error))
            pool.stop(error)

    threads = [threading.Thread(target=run, args=(corner,), name=corner.name) for corner in corners]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        for name, error in errors[1:]:
            print(f"{name} stopped as well: {error}", file=sys.stderr)
        name, error = errors[0]
        if isinstance(error, SystemExit):
            raise SystemExit(f"{name}: {error}")
        raise error
    return [results[corner.name] for corner in corners]


def disable_offgrid_record(result):
    if result.offgrid is None:
        return None
    comparisons = result.offgrid["comparisons"]
    record = {"scope": result.offgrid["scope"]}
    for table in ("cell_rise", "cell_fall"):
        record[table] = worst_record([c for c in comparisons if c.table == table])
    record["slews"] = sorted({c.probe.slew for c in comparisons})
    return record


def worst_record(chosen):
    miss = offgrid.worst(chosen)
    return {
        "probes": len(chosen),
        "worst_share": miss.share,
        "worst_error": miss.error,
        "worst_direct": miss.direct,
        "slew": miss.probe.slew,
        "load": miss.probe.load,
        "passed": miss.share <= 1.0,
    }


def offgrid_record(comparisons):
    record = {}
    for arc in ARCS:
        for table in TABLES:
            record.setdefault(arc, {})[table] = worst_record([c for c in comparisons if c.arc == arc and c.table == table])
    return record


def listed(array):
    return np.asarray(array, dtype=float).tolist()


def result_record(setup, liberty_cell, state, capacitance, result):
    return {
        "cell": setup.cell.name,
        "corner": setup.header.corner,
        "variant": setup.variant,
        "area": liberty_cell.area,
        "vdd": setup.vdd,
        "kit_index_1": listed(setup.index_1),
        "kit_index_2": listed(setup.index_2),
        "index_1": listed(state["index_1"]),
        "index_2": listed(state["index_2"]),
        "rounds": state["rounds"],
        "arcs": {arc: {name: listed(table) for name, table in group.items()} for arc, group in state["tables"].items()},
        "offgrid": offgrid_record(state["comparisons"]),
        "disable": disable_record(setup, result),

        # filled in by the command that ran the corner's capacitance check
        "capacitance_misses": [],
        "capacitance": {
            "data_rise": capacitance.data_rise,
            "data_fall": capacitance.data_fall,
            "enable_rise": capacitance.enable_rise,
            "enable_fall": capacitance.enable_fall,
            "output_data_low": capacitance.output[0],
            "output_data_high": capacitance.output[1],
            "output": capacitance.output_written,
            "curve_edges": listed(capacitance.curve_edges),
            "curve_data_low": listed(capacitance.curves[0]),
            "curve_data_high": listed(capacitance.curves[1]),
            "on_resistance_low": capacitance.on_resistance[0],
            "on_resistance_high": capacitance.on_resistance[1],
        },
    }


def point_record(setup, point):
    return {
        "edge": point.edge,
        "slew": point.slew,
        "load": point.load,
        "resistances": listed(point.resistances),
        "v0": listed(point.v0),
        "crossing": listed(point.crossing),
        "tail": listed(point.tail),
        "opening_current": listed(point.opening_current),
        "residue": listed(point.residue),
        "model": list(point.model),
        "constant": point.constant,
        "leave_out": listed(point.leave_out),
        "moves": listed(point.moves),
        "allowed": point.allowed,
        "residual": point.residual,
        "rail_deficit": point.rail_deficit(setup.vdd),
        "converged": point.converged,
        "reasons": point.reasons,
    }


def limit_record(limit, i):
    return {
        "edge": limit.edge,
        "i": i,
        "slew": limit.slew,
        "base": limit.base,
        "loads": listed(limit.loads),
        "constants": listed(limit.constants),
        "points_converged": [point.converged for point in limit.points],
        "c_inf": limit.c_inf,
        "coefficients": listed(limit.coefficients),
        "leave_out": listed(limit.leave_out),
        "moves": listed(limit.moves),
        "allowed": limit.allowed,
        "last_move": limit.last_move,
        "converged": limit.converged,
        "reasons": list(limit.reasons),
    }


def disable_record(setup, result):
    grid = [float(slew) for slew in setup.index_1]
    limits, between = [], []
    for (edge, slew), limit in sorted(result.limits.items(), key=lambda item: (item[0][1], list(disable.DRIVEN).index(item[0][0]))):
        if slew in grid:
            limits.append(limit_record(limit, grid.index(slew)))
        else:
            between.append(limit_record(limit, None))
    openings = {edge: [result.openings[(edge, slew)] for slew in grid] for edge in disable.DRIVEN}
    return {
        "base_load": disable.base_load(setup),
        "solvers": {edge: {"reltol": solver.reltol, "divisions": solver.divisions} for edge, solver in result.solvers.items()},
        "solver_checks": result.checks,
        "solver_misses": dict(result.solver_misses),
        "opening_checks": result.opening_checks,
        "opening_misses": dict(result.opening_misses),
        "held_checks": result.held,
        "held_misses": dict(result.held_misses),

        # filled in by the command that ran the corner's synthetic drivers
        "synthetic_misses": [],
        "transients": result.transients,
        "index_1": listed(result.index_1),
        "tables": {name: listed(table) for name, table in result.tables.items()},
        "converged": result.converged,
        "limits": limits,
        "offgrid_limits": between,
        "points": [point_record(setup, point) for _, point in sorted(result.points.items(), key=lambda item: (item[0][1], item[0][2], item[0][0]))],
        "gates": {edge: [opening.gate for opening in found] for edge, found in openings.items()},
        "settled": {edge: [opening.settled for opening in found] for edge, found in openings.items()},
        "openings": {edge: [opening.time for opening in found] for edge, found in openings.items()},
        "held": {edge: [opening.held for opening in found] for edge, found in openings.items()},
        "effective": {edge: [opening.effective for opening in found] for edge, found in openings.items()},
        "opening_current": {
            edge: [
                float(np.max([point.opening_current for key, point in result.points.items() if key[0] == edge and key[1] == slew]))
                for slew in grid
            ]
            for edge in disable.DRIVEN
        },
        "offgrid": disable_offgrid_record(result),
    }


def result_path(build, variant, corner, cell):
    return Path(build) / "results" / variant / corner / f"{cell}.json"


def save(build, record):
    path = result_path(build, record["variant"], record["corner"], record["cell"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def load(build, variant, corner, cell):
    path = result_path(build, variant, corner, cell)
    if not path.is_file():
        raise CharacterisationError(f"no results for {cell} at {corner} ({variant}): {path} is missing; run characterise first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"{path}: does not parse: {error}") from None
