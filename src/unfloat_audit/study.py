import dataclasses
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise as characterisation
from .bench import arc_values, arcs_deck
from .extraction import SCRIPT, canonical, compare, run_magic
from .histograms import Entry, kit_arc, table_entries
from .netlist import subcircuit

KIT_TIMING_TYPES = {"combinational": "combinational", "enable": "three_state_enable"}
MEASURES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}

# options whose netlist and models the characterisation already ran, taken from its results rather than simulated again
RECORDED = {"extracted": "extracted", "plain": "plain"}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Option:
    name: str
    description: str


OPTIONS = (
    Option("extracted", "the extracted netlist as built: capacitance only, coupling capacitors kept, combined models"),
    Option("no_coupling", "extracted with Magic's coupling capacitance off, so that each coupling capacitor goes to the substrate"),
    Option("no_wiring", "extracted with every capacitor card removed, the transistors' diffusion areas and perimeters kept"),
    Option("plain", "the kit's subcircuit, transistors with width and length only"),
    Option("models", "extracted as built, simulated with the kit's other model library"),
    Option("own_pin", "extracted as built, each load less the kit's Z capacitance, as if the kit's index counted the driving pin"),
)


@dataclass(frozen=True)
class Summary:
    option: Option
    entries: int
    median: float
    delay: float
    slew: float
    delay_magnitude: float
    slew_magnitude: float


def no_coupling_script(folder):
    """A copy of the project's Magic script with coupling capacitance turned off before the extraction."""
    text = SCRIPT.read_text()
    if "\nextract all\n" not in text:
        raise StudyError(f"{SCRIPT}: no 'extract all' line to turn coupling off before")
    path = Path(folder) / "extract_no_coupling.tcl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace("\nextract all\n", "\nextract no coupling\nextract all\n"))
    return path


def write_study_netlist(path, cell, block, how):
    path.parent.mkdir(parents=True, exist_ok=True)
    content = f"* {cell.name}, {how}\n{block}\n"
    if not path.is_file() or path.read_text() != content:
        path.write_text(content)
    return path


def study_netlist(kit, cell, option, build):
    """The netlist of one option, under build/study/netlists unless it is one of the two variants."""
    build = Path(build).resolve()
    extracted = characterisation.write_netlist(kit, cell, "extracted", build)
    if option in ("models", "own_pin"):
        return extracted
    folder = build / "study" / "netlists" / option
    if option == "no_wiring":
        block = subcircuit(extracted.read_text(), cell.name, extracted)
        stripped = "\n".join(line for line in block.splitlines() if not line.startswith("C"))
        return write_study_netlist(folder / f"{cell.name}.spice", cell, stripped, "the extracted netlist with every capacitor card removed")
    if option == "no_coupling":
        plain = characterisation.write_netlist(kit, cell, "plain", build)
        script = no_coupling_script(build / "study")
        text = run_magic(kit, cell, build / "study" / "run" / cell.name, script)
        source = str(build / "study" / "run" / cell.name / f"{cell.name}.spice")
        block = canonical(text, cell, source)
        compare(subcircuit(plain.read_text(), cell.name, plain), block, cell, kit.devices, source)
        return write_study_netlist(folder / f"{cell.name}.spice", cell, block, "extracted by extract/extract.tcl with coupling capacitance off")
    raise StudyError(f"no study option {option!r}")


def study_points(option, index_1, index_2, own_pin):
    """Simulated (slew, load) points with the kit grid position each stands for; own_pin drops loads at or under the pin."""
    points = []
    for i, slew in enumerate(index_1):
        for j, load in enumerate(index_2):
            if option == "own_pin":
                if load - own_pin > 0:
                    points.append(((slew, load - own_pin), (i, j)))
            else:
                points.append(((slew, load), (i, j)))
    return points


def kit_tables(liberty_cell, cell, index_1, index_2):
    tables = {}
    for arc, timing_type in KIT_TIMING_TYPES.items():
        found = kit_arc(liberty_cell, cell.output, timing_type)
        for table in MEASURES:
            if table not in found.tables:
                raise StudyError(f"{liberty_cell.name}: the kit's {timing_type} arc has no {table} table")
            kit = found.tables[table]
            if not (np.allclose(kit.index_1, index_1, rtol=1e-9, atol=0) and np.allclose(kit.index_2, index_2, rtol=1e-9, atol=0)):
                raise StudyError(f"{liberty_cell.name}: the kit's {timing_type} {table} table is not on the cell's grid")
            tables[(arc, table)] = kit
    return tables


def errors(cell_name, measured, positions, kit):
    """Each simulated value against the kit's entry at the grid position it stands for, at the kit's slew and load."""
    found = []
    for (arc, table), values in measured.items():
        for value, (i, j) in zip(values, positions):
            if not np.isfinite(value):
                raise StudyError(f"{cell_name} {arc} {table}: no finite value at slew index {i}, load index {j}")
            grid = kit[(arc, table)]
            found.append(Entry(cell_name, arc, table, float(grid.index_1[i]), float(grid.index_2[j]), float(value), float(grid.values[i, j])))
    return found


def summarise(option, found):
    if not found:
        raise StudyError(f"study option {option.name}: no entry to compare")
    every = np.array([error.relative for error in found])
    delay = np.array([error.relative for error in found if error.measure == "delay"])
    slew = np.array([error.relative for error in found if error.measure == "slew"])
    return Summary(
        option, len(found), float(np.median(np.abs(every))), float(np.median(delay)), float(np.median(slew)),
        float(np.median(np.abs(delay))), float(np.median(np.abs(slew))),
    )


def run_study(kit, corner, cells, build, pool, options=OPTIONS):
    """Arcs of each cell at the kit's grid under each option, against the kit's tables, summarised per option."""
    found = {option.name: [] for option in options}
    jobs = []
    for cell in cells:
        setup, liberty_cell = characterisation.prepare(kit, corner, cell, "extracted", build)
        own_pin = liberty_cell.pins[cell.output].capacitance
        if own_pin is None:
            raise StudyError(f"{liberty_cell.name}: the kit gives {cell.output} no capacitance")
        tables = kit_tables(liberty_cell, cell, setup.index_1, setup.index_2)
        for option in options:
            if option.name in RECORDED:
                record = characterisation.load(build, RECORDED[option.name], corner.name, cell.name)
                found[option.name] += table_entries(record, liberty_cell, cell.output)
                continue
            record = characterisation.load(build, "extracted", corner.name, cell.name)["capacitance"]
            r_on = max(record["on_resistance_low"], record["on_resistance_high"])
            chosen = dataclasses.replace(setup, netlist=study_netlist(kit, cell, option.name, build), variant=f"study-{option.name}")
            if option.name == "models":
                if kit.other_models is None:
                    raise StudyError(f"kit {kit.name}: the kit description names no other model library")
                chosen = dataclasses.replace(chosen, library=f'.lib "{kit.other_models}" {kit.model_section(corner.header.process)}')
            points = study_points(option.name, setup.index_1, setup.index_2, own_pin)
            deck, names = arcs_deck(chosen, r_on, record["output"], [point for point, _ in points], "study")
            jobs.append((option, cell, chosen, deck, names, points, tables))

    outputs = pool.run([job[3] for job in jobs])
    for (option, cell, chosen, deck, names, points, tables), values in zip(jobs, outputs):
        measured = arc_values(chosen, values, names, len(points), deck.name)
        found[option.name] += errors(cell.name, measured, [position for _, position in points], tables)
    return [summarise(option, found[option.name]) for option in options]


def study_report(summaries, corner, cells, command, run, seconds, decks):
    made = f" in the run `{run}`" if run else ""
    lines = [
        f"# Extracted median against the kit at {corner}",
        "",
        f"Written by `{command}`{made} in {seconds:.0f} s; {decks[0]} decks were simulated and {decks[1]} taken from the cache.",
        "",
        f"Each option gives the combinational and enable arcs of {', '.join(cells)} at every point of",
        "the kit's own grid, and compares delays and slews with the kit's tables at the same point. The extracted and plain",
        "rows are the characterisation's own tables of those variants, and the other options are simulated here. The first",
        "figure is the median magnitude of the relative error over every entry, the measure of signoff's reference median,",
        "here over the kit's grid alone. The signed medians show which way each option moves the tables.",
        "",
        "| Option | Netlist and models | Entries | Median magnitude | Delay, signed | Slew, signed | Delay magnitude | Slew magnitude |",
        "|---|---|---:|---:|---:|---:|---:|---:|",
    ]
    for summary in summaries:
        lines.append(
            f"| {summary.option.name} | {summary.option.description} | {summary.entries} | {summary.median * 100:.2f} % | "
            f"{summary.delay * 100:+.2f} % | {summary.slew * 100:+.2f} % | {summary.delay_magnitude * 100:.2f} % | "
            f"{summary.slew_magnitude * 100:.2f} % |"
        )
    return "\n".join(lines) + "\n"
