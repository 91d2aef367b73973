import re
from pathlib import Path


class NetlistError(Exception):
    pass


def subcircuit(text, name, source):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError(f"{source}: no subcircuit {name}")
    return match.group(0)


def ports(block):
    lines = block.splitlines()
    words = lines[0].split()[2:]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return [word for word in words if "=" not in word]


def write_plain(kit, cell, folder):
    """Copy the kit's subcircuit of a cell, checking its ports against the kit description."""
    text = Path(kit.spice).read_text()
    block = subcircuit(text, cell.name, kit.spice)
    found = ports(block)
    if found != list(cell.ports):
        raise NetlistError(f"{kit.spice}: {cell.name} has ports {found}, the kit description says {list(cell.ports)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.spice"
    content = f"* {cell.name}, copied from {kit.spice}\n{block}\n"
    if not path.is_file() or path.read_text() != content:
        path.write_text(content)
    return path


def instance_lines(block):
    joined = []
    for line in block.splitlines()[1:]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return [line for line in joined if line.split()[0][0].upper() in "XM"]


def transistors(block, devices, source):
    """Each transistor of a subcircuit as its name, its kind by the kit description's devices, and its drain, gate, source and body."""
    found = []
    for line in instance_lines(block):
        words = [word for word in line.split() if "=" not in word]
        model = words[-1]
        kinds = [kind for kind, pattern in devices.items() if re.search(pattern, model)]
        if len(kinds) != 1:
            raise NetlistError(f"{source}: {words[0]} uses model {model}, which the kit description's devices do not name as one of {sorted(devices)}")
        if len(words) != 6:
            raise NetlistError(f"{source}: {words[0]} has {len(words) - 2} nodes, not the four of a transistor")
        found.append((words[0], kinds[0], *words[1:5]))
    return found


def port_roles(block, ports, devices, source):
    """The pg_type that the transistors give each port: bodies are wells, sources and drains are rails.

    A port that reaches a rail terminal takes the rail's type even when it also biases a body, as a tied well does.
    """
    roles = {port: set() for port in ports}
    for _, kind, drain, _, source_node, body in transistors(block, devices, source):
        rail, well = ("primary_power", "nwell") if kind == "p" else ("primary_ground", "pwell")
        for node, role in ((drain, rail), (source_node, rail), (body, well)):
            if node in roles:
                roles[node].add(role)
    types = {}
    for port, found in roles.items():
        rails = found & {"primary_power", "primary_ground"}
        if len(rails) > 1:
            raise NetlistError(f"{source}: port {port} is the rail of both n and p transistors")
        if found:
            types[port] = rails.pop() if rails else found.pop() if len(found) == 1 else "/".join(sorted(found))
    return types


def rail_pairs(neighbours, path, rail):
    """The node pairs of every simple path that goes on from path and ends at the rail, never passing through it."""
    if path[-1] == rail:
        return {frozenset(step) for step in zip(path, path[1:])}
    pairs = set()
    for node in neighbours.get(path[-1], ()):
        if node not in path:
            pairs |= rail_pairs(neighbours, path + [node], rail)
    return pairs


def stack_gates(block, output, power, ground, devices, source):
    """The gate nets of each kind's channel-connected stack from the output to its rail, n to ground and p to power.

    A transistor counts only when it lies on a path that reaches the rail, so a branch that ends short of the rail adds no gate.
    """
    if output not in ports(block):
        raise NetlistError(f"{source}: no output port {output}")
    found = transistors(block, devices, source)
    gates = {}
    for kind, rail in (("n", ground), ("p", power)):
        channels = {}
        for _, device_kind, drain, gate, source_node, _ in found:
            if device_kind == kind and drain != source_node:
                channels.setdefault(frozenset((drain, source_node)), set()).add(gate)
        neighbours = {}
        for pair in channels:
            for node in pair:
                neighbours.setdefault(node, set()).update(pair - {node})
        pairs = rail_pairs(neighbours, [output], rail)
        if not pairs:
            raise NetlistError(f"{source}: no {kind} transistor path from output {output} reaches {rail}")
        gates[kind] = tuple(sorted(set().union(*(channels[pair] for pair in pairs))))
    return gates
