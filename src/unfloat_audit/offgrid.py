from dataclasses import dataclass

import numpy as np

from .bench import ARCS, TABLES
from .tables import interpolate

BOUND_FRACTION = 0.05
BOUND_SECONDS = 2e-12

# refine to a share of the bound, since signoff's own simulation of a point differs a little from ours
REFINE_SHARE = 0.6
MAX_ROUNDS = 3


@dataclass
class Probe:
    kind: str
    i: int
    j: int
    slew: float
    load: float


@dataclass
class Miss:
    arc: str
    table: str
    probe: Probe
    table_value: float
    direct: float

    @property
    def error(self):
        return self.table_value - self.direct

    @property
    def allowed(self):
        return max(BOUND_FRACTION * abs(self.direct), BOUND_SECONDS)

    @property
    def share(self):
        share = abs(self.error) / self.allowed
        return share if np.isfinite(share) else np.inf


def probes(index_1, index_2):
    """Points between the index points: mid-slew on each load, mid-load on each slew, and each cell centre."""
    mid_1 = (index_1[:-1] + index_1[1:]) / 2
    mid_2 = (index_2[:-1] + index_2[1:]) / 2
    found = []
    for i, slew in enumerate(mid_1):
        for j, load in enumerate(index_2):
            found.append(Probe("slew", i, j, float(slew), float(load)))
    for i, slew in enumerate(index_1):
        for j, load in enumerate(mid_2):
            found.append(Probe("load", i, j, float(slew), float(load)))
    for i, slew in enumerate(mid_1):
        for j, load in enumerate(mid_2):
            found.append(Probe("centre", i, j, float(slew), float(load)))
    return found


def compare(tables, index_1, index_2, found, measured):
    """Interpolated table against the direct run at every probe, for every arc and table."""
    result = []
    for arc in ARCS:
        for table in TABLES:
            values = tables[arc][table]
            for n, probe in enumerate(found):
                interpolated = interpolate(index_1, index_2, values, probe.slew, probe.load)
                result.append(Miss(arc, table, probe, interpolated, float(measured[(arc, table)][n])))
    return result


def worst(comparisons):
    """The comparison nearest its bound; ties keep the first."""
    best = None
    for comparison in comparisons:
        if best is None or comparison.share > best.share:
            best = comparison
    return best


def refine(index_1, index_2, comparisons):
    """Index points added at the middle of every interval whose probes miss the refinement target."""
    split_1, split_2 = set(), set()
    for comparison in comparisons:
        if comparison.share <= REFINE_SHARE:
            continue
        probe = comparison.probe
        if probe.kind in ("slew", "centre"):
            split_1.add(probe.i)
        if probe.kind in ("load", "centre"):
            split_2.add(probe.j)
    new_1 = np.sort(np.concatenate([index_1, [(index_1[i] + index_1[i + 1]) / 2 for i in split_1]]))
    new_2 = np.sort(np.concatenate([index_2, [(index_2[j] + index_2[j + 1]) / 2 for j in split_2]]))
    return new_1, new_2, bool(split_1 or split_2)
