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
