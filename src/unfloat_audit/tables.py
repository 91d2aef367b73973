import numpy as np


class TableError(Exception):
    pass


def bracket(axis, value):
    axis = np.asarray(axis, dtype=float)
    if axis.size < 2 or np.any(np.diff(axis) <= 0):
        raise TableError(f"axis {axis.tolist()} is not strictly increasing with two or more points")
    if not np.isfinite(value) or value < axis[0] or value > axis[-1]:
        raise TableError(f"{value:g} lies outside the axis {axis[0]:g} to {axis[-1]:g}")
    upper = int(np.searchsorted(axis, value, side="right"))
    upper = min(max(upper, 1), axis.size - 1)
    lower = upper - 1
    weight = (value - axis[lower]) / (axis[upper] - axis[lower])
    return lower, upper, weight


def interpolate_1d_rows(axis, rows, value):
    """Row of a table at a value of its first axis, linear between neighbours."""
    rows = np.asarray(rows, dtype=float)
    if len(rows) != len(axis):
        raise TableError(f"{len(rows)} rows do not match an axis of {len(axis)} points")
    lower, upper, weight = bracket(axis, value)
    return rows[lower] + weight * (rows[upper] - rows[lower])


def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation, as OpenSTA does within a table's range."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"table of shape {values.shape} does not match its indices")
    i0, i1, u = bracket(index_1, x)
    j0, j1, w = bracket(index_2, y)
    low = values[i0, j0] + w * (values[i0, j1] - values[i0, j0])
    high = values[i1, j0] + w * (values[i1, j1] - values[i1, j0])
    return float(low + u * (high - low))
