import contextlib
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import characterise as characterisation
from .pool import Pool


class BenchmarkError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    """One characterisation of a cell at one job count, times in seconds."""

    jobs: int
    processes: int
    transients: int
    wall: float
    cpu: float
    disable_probes: bool

    def __post_init__(self):
        if self.jobs < 1:
            raise BenchmarkError(f"a job count must be 1 or more, not {self.jobs}")
        if self.processes < 1 or self.transients < 1:
            raise BenchmarkError(f"-j {self.jobs}: a run needs an ngspice process and a transient, not {self.processes} and {self.transients}")
        if not self.wall > 0 or not self.cpu > 0:
            raise BenchmarkError(f"-j {self.jobs}: wall time {self.wall} s and ngspice CPU time {self.cpu} s must both be positive")

    @property
    def ratio(self):
        return self.wall / self.cpu


def job_counts(values, cores):
    """Job counts to run, 1 and the number of cores unless given."""
    if values is None:
        if cores is None:
            raise BenchmarkError("the number of cores is unknown, so give the job counts with --jobs-list")
        values = [1, cores]
    values = list(values)
    for jobs in values:
        if jobs < 1:
            raise BenchmarkError(f"a job count must be 1 or more, not {jobs}")
    if len(values) < 2:
        raise BenchmarkError("give two job counts or more, so that their process and transient counts can be compared")
    return values


def run_folder(build, corner, variant, cell, jobs):
    return Path(build) / "bench" / corner.name / variant / cell.name / f"j{jobs}"


def disable_probes_ran(records, jobs):
    """Whether the off-grid disable probes ran, which they do only where the disable tables converge on both edges."""
    try:
        [record] = records
        return record["disable"]["offgrid"] is not None
    except (KeyError, TypeError, ValueError) as error:
        raise BenchmarkError(f"-j {jobs}: the characterisation returned no single cell record with its disable results ({error!r})") from None


def pool_row(pool, jobs, wall, disable_probes):
    """The row of one run, refused where the pool took a deck from its cache or could not count a deck's transients."""
    if pool.reused:
        raise BenchmarkError(f"-j {jobs}: {pool.reused} deck(s) came from the cache, so the run is no measurement of their cost")
    if pool.uncounted:
        raise BenchmarkError(f"-j {jobs}: the transients of {', '.join(pool.uncounted)} cannot be counted from the deck text")
    return Row(jobs, pool.processes, pool.transients, wall, pool.cpu_seconds, disable_probes)


def measure(kit, corner, cell, variant, build, jobs, probes, progress=None):
    """Characterise one cell at one job count in a fresh folder with an empty cache, timing the characterisation alone."""
    progress = sys.stderr if progress is None else progress
    folder = run_folder(build, corner, variant, cell, jobs)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pool = Pool(folder, jobs=jobs, progress=progress, init=kit.init_text())

    # characterise reports its rounds on stdout, which carries only the table here
    with contextlib.redirect_stdout(progress):
        start = time.perf_counter()
        records = characterisation.characterise(kit, corner, [cell], variant, folder, pool, probes)
        wall = time.perf_counter() - start
    return pool_row(pool, jobs, wall, disable_probes_ran(records, jobs))


def check_counts(cell, rows):
    if len(rows) < 2:
        raise BenchmarkError(f"{cell}: {len(rows)} run(s), so there are no counts to compare")
    if len({(row.processes, row.transients) for row in rows}) > 1:
        runs = ", ".join(f"{row.processes} processes and {row.transients} transients at -j {row.jobs}" for row in rows)
        raise BenchmarkError(f"{cell}: the runs differ in their counts, {runs}")
    if len({row.disable_probes for row in rows}) > 1:
        ran = ", ".join(f"{'ran' if row.disable_probes else 'did not run'} at -j {row.jobs}" for row in rows)
        raise BenchmarkError(f"{cell}: the off-grid disable probes {ran}")


def measure_cell(kit, corner, cell, variant, build, jobs_list, probes, progress=None):
    rows = [measure(kit, corner, cell, variant, build, jobs, probes, progress) for jobs in jobs_list]
    check_counts(cell.name, rows)
    return rows


def pool_folder(build, variant, jobs):
    return Path(build) / "bench" / "pool" / variant / f"j{jobs}"


def measure_pool(kit, corners, cells, variant, build, jobs, probes, progress=None):
    """Characterise every cell at every corner in one pool at one job count, a thread per corner, from an empty cache."""
    progress = sys.stderr if progress is None else progress
    folder = pool_folder(build, variant, jobs)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pool = Pool(folder, jobs=jobs, progress=progress, init=kit.init_text())

    def cells_at(corner):
        return characterisation.characterise(kit, corner, cells, variant, folder, pool, probes)

    with contextlib.redirect_stdout(progress):
        start = time.perf_counter()
        found = characterisation.each_corner(pool, corners, cells_at)
        wall = time.perf_counter() - start
    records = [record for records in found for record in records]
    if len(records) != len(corners) * len(cells):
        raise BenchmarkError(f"-j {jobs}: {len(records)} cell records for {len(cells)} cells at {len(corners)} corners")
    ran = sum(disable_probes_ran([record], jobs) for record in records)
    return pool_row(pool, jobs, wall, ran)


def pool_text(command, corners, cells, variant, probes, rows):
    """Text of the pooled case: speed-up over the first job count, and wall time times jobs over ngspice CPU time."""
    check_counts("the pooled case", rows)
    first = rows[0]
    lines = [
        f"Cost of one pool across cells and corners, written by `{command}`.",
        "",
        f"Each run characterises {' and '.join(cells)} at {' and '.join(corners)}, {variant} netlist, with the {probes} set",
        "of off-grid disable probes, in one pool fed by a thread per corner, in a fresh folder with an empty cache. The",
        "pool runs the dearest deck first. Calibration and the synthetic drivers are not run. The speed-up is the wall",
        f"time at -j {first.jobs} over that of the row. The last column is wall time times jobs over the ngspice CPU time, 1.0 when",
        "every job runs ngspice all the time.",
        "",
        f"    {'jobs':>4}  {'ngspice processes':>17}  {'transients':>10}  {'wall s':>9}  {'ngspice CPU s':>13}  {'speed-up':>8}  {'wall x jobs / CPU':>17}",
    ]
    for row in rows:
        lines.append(
            f"    {row.jobs:>4}  {row.processes:>17}  {row.transients:>10}  {row.wall:>9.1f}  {row.cpu:>13.1f}  "
            f"{first.wall / row.wall:>8.2f}  {row.wall * row.jobs / row.cpu:>17.3f}"
        )
    lines += [
        "",
        f"Every run started {first.processes} ngspice processes and ran {first.transients} transients. The off-grid disable probes ran",
        f"for {first.disable_probes} of the {len(corners) * len(cells)} cell records.",
    ]
    return "\n".join(lines) + "\n"


def report_text(command, corner, variant, probes, results):
    """Text of the benchmark, one table per cell, from (cell name, rows) pairs."""
    lines = [
        f"Characterisation cost per cell, written by `{command}`.",
        "",
        f"Each run characterises one cell at {corner}, {variant} netlist, with the {probes} set of off-grid disable probes,",
        "in a fresh folder with an empty cache. It covers the capacitance, the arc rounds with their off-grid runs, and",
        "the disable openings, solver check, grid and opening check. The off-grid disable probes run only where the",
        "disable tables converge on both edges. Calibration and the synthetic drivers are not run. Wall time is taken around the",
        "characterisation. CPU time is the user and system time of the ngspice processes, summed.",
    ]
    for cell, rows in results:
        check_counts(cell, rows)
        lines += [
            "",
            cell,
            "",
            f"    {'jobs':>4}  {'ngspice processes':>17}  {'transients':>10}  {'wall s':>9}  {'ngspice CPU s':>13}  {'wall / CPU':>10}",
        ]
        for row in rows:
            lines.append(
                f"    {row.jobs:>4}  {row.processes:>17}  {row.transients:>10}  {row.wall:>9.1f}  {row.cpu:>13.1f}  {row.ratio:>10.3f}"
            )
        first = rows[0]
        lines += ["", f"Every run started {first.processes} ngspice processes and ran {first.transients} transients."]
        if first.disable_probes:
            lines.append("The off-grid disable probes ran and are in these figures.")
        else:
            lines.append("The disable tables did not converge on both edges, so no off-grid disable probe ran and none is in these figures.")
    return "\n".join(lines) + "\n"
