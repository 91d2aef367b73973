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


def compare(omitted, rows, corner, variant):
    """Left-out arcs with no row, and rows of this corner and variant for arcs that were written."""
    scope = f"/{corner}/{variant}"
    listed = {key for key in rows if key.startswith(KINDS) and key.endswith(scope)}
    return sorted(set(omitted) - listed), sorted(listed - set(omitted))
