KINDS = ("disable:", "offgrid:", "cell:")


class PendingError(Exception):
    pass


def read_rows(path):
    """Rows of the pending list as key and reason; a row without a reason fails."""
    if not path.is_file():
        raise PendingError(f"pending list {path} is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise PendingError(f"{path}:{number}: row {key} has no reason")
        if key in rows:
            raise PendingError(f"{path}:{number}: row {key} stands twice")
        rows[key] = reason.strip()
    return rows


def row_cell(key):
    """Cell that a left-out row names: disable:CELL/..., offgrid:CELL.TYPE/... or cell:CELL/..."""
    kind, _, rest = key.partition(":")
    name = rest.split("/", 1)[0]
    return name.split(".", 1)[0] if kind == "offgrid" else name


def compare(omitted, rows, corner, variant, cells):
    """Left-out arcs with no row, and rows of these cells, corner and variant for arcs that were written."""
    scope = f"/{corner}/{variant}"
    cells = set(cells)
    listed = {key for key in rows if key.startswith(KINDS) and key.endswith(scope) and row_cell(key) in cells}
    return sorted(set(omitted) - listed), sorted(listed - set(omitted))
