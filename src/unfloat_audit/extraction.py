import hashlib
import itertools
import math
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

from .netlist import NetlistError, instance_lines, ports, subcircuit

SCRIPT = Path(__file__).resolve().parents[2] / "extract" / "extract.tcl"

# internal net mappings that a comparison may try
MAX_MAPPINGS = 100_000

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)

# parameters that the kit's subcircuits carry and a layout must reproduce; diffusion areas and perimeters are the layout's own
COMPARED = ("w", "l", "m", "nf")


def spice_value(text, where):
    match = VALUE.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def run_magic(kit, cell, run_folder, script=SCRIPT):
    """Extract one cell with a Magic script, the project's unless given, in an emptied run folder, returning what ext2spice wrote."""
    if kit.magicrc is None or kit.layouts is None:
        raise NetlistError(f"kit {kit.name}: the kit description names no magicrc or layouts, so {cell.name} cannot be extracted")
    layout = kit.layouts / f"{cell.name}.mag"
    for needed in (kit.magicrc, layout, Path(script)):
        if not needed.is_file():
            raise NetlistError(f"{cell.name}: cannot extract, {needed} does not exist")
    magic = shutil.which("magic")
    if magic is None:
        raise NetlistError(f"{cell.name}: cannot extract, magic is not on PATH")

    run_folder = Path(run_folder)
    if run_folder.exists():
        shutil.rmtree(run_folder)
    run_folder.mkdir(parents=True)
    output = run_folder / f"{cell.name}.spice"
    environment = dict(os.environ, EXTRACT_CELL=cell.name, EXTRACT_LAYOUTS=str(kit.layouts), EXTRACT_OUTPUT=str(output))

    # stdin is closed so that Magic, which falls back to its console after a script error, ends instead of waiting
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)],
        cwd=run_folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    (run_folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise NetlistError(f"{cell.name}: Magic wrote no netlist (exit {result.returncode}); see {run_folder / 'magic.log'}")
    return output.read_text()


def canonical(text, cell, source):
    """The extracted subcircuit with its capacitors sorted by their nodes and numbered again.

    Magic writes the coupling capacitors in an order that changes from run to run, so they are sorted, which keeps
    the netlist, and with it the simulation cache key, the same for the same layout. Its '$ **FLOATING' remarks are dropped.
    """
    block = subcircuit(text, cell.name, source)
    lines = [line.split(" $ ")[0].rstrip() for line in block.splitlines()]
    header = [line for line in lines if not line.startswith("C")]
    capacitors = []
    for line in lines:
        if line.startswith("C"):
            words = line.split()
            if len(words) != 4:
                raise NetlistError(f"{source}: capacitor card {line!r} is not NAME NODE NODE VALUE")
            capacitors.append((tuple(sorted(words[1:3])), words[3]))
    capacitors.sort()
    cards = [f"C{k} {a} {b} {value}" for k, ((a, b), value) in enumerate(capacitors)]
    return "\n".join(header[:-1] + cards + header[-1:])


def node_capacitance(block, node, source):
    """Sum of the capacitor cards on one node, in farads; a capacitor from the node to itself counts nothing."""
    total = 0.0
    for line in block.splitlines():
        if line.startswith("C"):
            words = line.split()
            if node in words[1:3] and words[1] != words[2]:
                total += spice_value(words[3], f"{source} {words[0]}")
    return total


def devices(block, kinds, source):
    """Transistors as model, compared parameters, gate, the unordered channel nodes and body; other elements but capacitors are errors."""
    found = []
    for line in instance_lines(block):
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5:
            raise NetlistError(f"{source}: {words[0]} has {len(nodes) - 1} nodes, not the four of a transistor")
        drain, gate, source_node, body, model = nodes
        if not any(re.search(pattern, model) for pattern in kinds.values()):
            raise NetlistError(f"{source}: {words[0]} uses model {model}, which is not a transistor of the kit description")
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"{source}: {words[0]} has no w or l")
        # nine significant digits, so that 420000u and 0.42 are one width
        sizes = tuple(float(f"{spice_value(parameters.get(name, '1'), f'{source} {words[0]} {name}'):.9g}") for name in COMPARED)
        found.append((model, sizes, gate, frozenset((drain, source_node)), body))
    for line in block.splitlines()[1:-1]:
        if line.strip() and line[0].upper() not in "XMC*+":
            raise NetlistError(f"{source}: element {line.split()[0]} is neither a transistor nor a capacitor")
    return found


def size_text(device):
    model, sizes, *_ = device
    return f"{model} " + " ".join(f"{name}={value:g}" for name, value in zip(COMPARED, sizes) if name in ("w", "l") or value != 1)


def colours(found, fixed, rounds):
    """Colour refinement of the nets: ports keep their names, and each round adds the devices a net touches and how."""
    nets = {net for device in found for net in (device[2], *device[3], device[4])}
    colour = {net: (net if net in fixed else "internal") for net in nets}
    for _ in range(rounds):
        touches = {net: [] for net in nets}
        for model, sizes, gate, channel, body in found:
            for net in channel:
                other = next(iter(channel - {net}), net)
                touches[net].append(("channel", model, sizes, colour[gate], colour[other], colour[body]))
            touches[gate].append(("gate", model, sizes, tuple(sorted(colour[n] for n in channel)), colour[body]))
            touches[body].append(("body", model, sizes, colour[gate], tuple(sorted(colour[n] for n in channel))))
        colour = {net: digest((colour[net], sorted(map(repr, touches[net])))) for net in nets}
    return colour


def digest(value):
    return hashlib.sha256(repr(value).encode()).hexdigest()[:16]


def mapped(found, mapping):
    return Counter((model, sizes, mapping.get(gate, gate), frozenset(mapping.get(n, n) for n in channel), mapping.get(body, body))
                   for model, sizes, gate, channel, body in found)


def matching(kit_devices, extracted_devices, port_names):
    """A map from the extraction's internal nets to the kit's under which the two device lists are equal, or None."""
    fixed = set(port_names)
    rounds = len({net for device in kit_devices for net in (device[2], *device[3], device[4])}) + 1
    kit_colours = colours(kit_devices, fixed, rounds)
    extracted_colours = colours(extracted_devices, fixed, rounds)
    if Counter(kit_colours.values()) != Counter(extracted_colours.values()):
        return None
    target = mapped(kit_devices, {})
    classes = {}
    for net, colour in extracted_colours.items():
        if net not in fixed:
            classes.setdefault(colour, ([], []))[0].append(net)
    for net, colour in kit_colours.items():
        if net not in fixed:
            classes[colour][1].append(net)

    candidates = math.prod(math.factorial(len(ours)) for ours, _ in classes.values())
    if candidates > MAX_MAPPINGS:
        raise NetlistError(f"{candidates} net mappings to try, more than {MAX_MAPPINGS}; the comparison cannot decide")
    choices = [[dict(zip(sorted(ours), order)) for order in itertools.permutations(sorted(theirs))] for ours, theirs in classes.values()]
    for combination in itertools.product(*choices):
        mapping = {}
        for part in combination:
            mapping.update(part)
        if mapped(extracted_devices, mapping) == target:
            return mapping
    return None


def compare(kit_block, extracted_block, cell, kinds, source):
    """Stop unless the extraction has the kit subcircuit's ports in order, its transistors by model and size, and its connectivity."""
    kit_ports, extracted_ports = ports(kit_block), ports(extracted_block)
    if kit_ports != extracted_ports:
        raise NetlistError(f"{source}: extracted {cell.name} has ports {extracted_ports}, the kit's subcircuit {kit_ports}")
    kit_devices = devices(kit_block, kinds, f"kit {cell.name}")
    extracted_devices = devices(extracted_block, kinds, source)

    kit_sizes = Counter(size_text(device) for device in kit_devices)
    extracted_sizes = Counter(size_text(device) for device in extracted_devices)
    if kit_sizes != extracted_sizes:
        only_kit = ", ".join(f"{count} x {text}" for text, count in sorted((kit_sizes - extracted_sizes).items()))
        only_extracted = ", ".join(f"{count} x {text}" for text, count in sorted((extracted_sizes - kit_sizes).items()))
        raise NetlistError(
            f"{source}: extracted {cell.name} differs from the kit's subcircuit in its transistors; "
            f"only in the kit: {only_kit or 'none'}; only in the extraction: {only_extracted or 'none'}"
        )
    try:
        found = matching(kit_devices, extracted_devices, kit_ports)
    except NetlistError as error:
        raise NetlistError(f"{source}: extracted {cell.name}: {error}") from None
    if found is None:
        raise NetlistError(f"{source}: extracted {cell.name} has the kit's transistors but not their connections")


def write_extracted(kit, cell, folder, run_folder, reference_block):
    """Extract a cell, compare it with the kit's subcircuit and write it under folder, rewriting only a changed file."""
    text = run_magic(kit, cell, run_folder)
    source = f"{Path(run_folder) / (cell.name + '.spice')}"
    block = canonical(text, cell, source)
    compare(reference_block, block, cell, kit.devices, source)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.spice"
    layout = kit.layouts / f"{cell.name}.mag"
    content = f"* {cell.name}, extracted by extract/extract.tcl from {layout}, capacitance only\n{block}\n"
    if not path.is_file() or path.read_text() != content:
        partial = path.with_suffix(".partial")
        partial.write_text(content)
        partial.replace(path)
    return path
