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


def in_scope(key, corner, variant, cells):
    return key.startswith(KINDS) and key.endswith(f"/{corner}/{variant}") and row_cell(key) in set(cells)


def rewrite(text, omitted, corner, variant, cells):
    """The pending list with the rows of this scope replaced by what write left out, and the keys added and removed.

    Each omitted line is a key and its reason, as write gives it. The new rows take the place of the first old row of
    the scope, or follow the last row of the same kinds, or end the list.
    """
    for line in omitted:
        key, _, reason = line.strip().partition(" ")
        if not key.startswith(KINDS) or not key.endswith(f"/{corner}/{variant}") or not reason.strip():
            raise PendingError(f"left-out line {line!r} is not a row of {corner} ({variant}) with a reason")
    lines = [line for line in text.splitlines() if line.strip()]
    old = [line.split(" ", 1)[0] for line in lines if in_scope(line.split(" ", 1)[0], corner, variant, cells)]
    new = [line.strip() for line in omitted]
    places = [k for k, line in enumerate(lines) if in_scope(line.split(" ", 1)[0], corner, variant, cells)]
    if places:
        place = places[0]
    else:
        kinds = [k for k, line in enumerate(lines) if line.startswith(KINDS)]
        place = kinds[-1] + 1 if kinds else len(lines)
    kept = [line for k, line in enumerate(lines) if k not in set(places)]
    place -= sum(1 for k in places if k < place)
    rows = kept[:place] + new + kept[place:]
    keys = {line.split(" ", 1)[0] for line in new}
    return "".join(row + "\n" for row in rows), sorted(keys - set(old)), sorted(set(old) - keys)
