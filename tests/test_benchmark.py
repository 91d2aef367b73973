import io
import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from unfloat_audit import benchmark
from unfloat_audit import characterise as characterisation
from unfloat_audit.benchmark import (
    BenchmarkError, Row, check_counts, disable_probes_ran, job_counts, measure, measure_cell, pool_row, report_text, run_folder,
)
from unfloat_audit.cli import main
from unfloat_audit.pool import Deck

CORNER = SimpleNamespace(name="tt_025C_1v80")
CELL = SimpleNamespace(name="sky130_fd_sc_hd__ebufn_1")

# a kit that names no ngspice initialisation, so the pools write no .spiceinit
KIT = SimpleNamespace(name="sky130", init_text=lambda: None)
SOURCE = Path(__file__).resolve().parents[1] / "src"


def rc_deck(name, resistance="1k"):
    return Deck(
        name,
        f"""tiny rc for the benchmark
vin in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out {resistance}
c1 out 0 1p
.control
set num_threads=1
tran 10p 10n
meas tran out_final find v(out) at=9n
.endc
.end
""",
    )


def row(jobs=1, processes=40, transients=1500, wall=600.0, cpu=580.0, disable_probes=True):
    return Row(jobs, processes, transients, wall, cpu, disable_probes)


# rows

@pytest.mark.parametrize("wall, cpu, ratio", [(50.0, 200.0, 0.25), (200.0, 50.0, 4.0)])
def test_ratio_is_wall_over_cpu(wall, cpu, ratio):
    assert row(wall=wall, cpu=cpu).ratio == ratio


def test_one_job_is_a_job_count():
    assert row(jobs=1).jobs == 1


@pytest.mark.parametrize(
    "fields",
    [
        {"jobs": 0},
        {"jobs": -1},
        {"processes": 0},
        {"transients": 0},
        {"wall": 0.0},
        {"cpu": 0.0},
        {"cpu": -1.0},
        {"cpu": math.nan},
        {"wall": math.nan},
    ],
)
def test_a_row_without_a_run_fails(fields):
    with pytest.raises(BenchmarkError):
        row(**fields)


# job counts

def test_default_job_counts_are_one_and_the_cores():
    assert job_counts(None, 8) == [1, 8]


@pytest.mark.parametrize("values", [[1, 2], [2, 1], [1, 1], [1, 2, 8]])
def test_given_job_counts_are_kept(values):
    assert job_counts(values, 8) == values


@pytest.mark.parametrize("values, message", [([0, 2], "not 0"), ([2, 0], "not 0"), ([1, -3], "not -3"), ([2], "two job counts"), ([], "two job counts")])
def test_bad_job_counts_fail(values, message):
    with pytest.raises(BenchmarkError, match=message):
        job_counts(values, 8)


def test_unknown_core_count_needs_a_job_list():
    with pytest.raises(BenchmarkError, match="--jobs-list"):
        job_counts(None, None)


# counts across runs

@pytest.mark.parametrize(
    "first, second",
    [
        ({"processes": 40}, {"processes": 41}),
        ({"processes": 41}, {"processes": 40}),
        ({"transients": 1500}, {"transients": 1501}),
        ({"transients": 1501}, {"transients": 1500}),
    ],
)
def test_unequal_counts_fail(first, second):
    rows = [row(jobs=1, **first), row(jobs=2, **second)]

    with pytest.raises(BenchmarkError, match="differ in their counts"):
        check_counts(CELL.name, rows)
    with pytest.raises(BenchmarkError, match="differ in their counts"):
        report_text("unfloat-audit bench", CORNER.name, "plain", "ci", [(CELL.name, rows)])


@pytest.mark.parametrize("first, second", [(True, False), (False, True)])
def test_disable_probes_in_one_run_alone_fail(first, second):
    rows = [row(jobs=1, disable_probes=first), row(jobs=2, disable_probes=second)]

    with pytest.raises(BenchmarkError, match="off-grid disable probes (ran|did not run) at -j 1"):
        check_counts(CELL.name, rows)


def test_unequal_counts_in_a_third_run_fail():
    rows = [row(jobs=1), row(jobs=2), row(jobs=4, transients=1499)]

    with pytest.raises(BenchmarkError, match="1499 transients at -j 4"):
        check_counts(CELL.name, rows)


def test_one_run_has_nothing_to_compare():
    with pytest.raises(BenchmarkError, match="no counts to compare"):
        check_counts(CELL.name, [row()])


def test_equal_counts_pass():
    check_counts(CELL.name, [row(jobs=1, wall=600.0), row(jobs=2, wall=310.0)])


# the text

def test_table_text_by_hand():
    rows = [row(jobs=1, processes=42, transients=1520, wall=612.34, cpu=590.0), row(jobs=2, processes=42, transients=1520, wall=318.0, cpu=600.0)]
    other = [
        row(jobs=1, processes=7, transients=90, wall=20.0, cpu=16.0, disable_probes=False),
        row(jobs=2, processes=7, transients=90, wall=12.5, cpu=16.2, disable_probes=False),
    ]
    command = "unfloat-audit --kit sky130 --build build bench --corner tt_025C_1v80 --jobs-list 1 2"

    text = report_text(command, CORNER.name, "plain", "ci", [(CELL.name, rows), ("sky130_fd_sc_hd__einvp_1", other)])

    assert text == (
        "Characterisation cost per cell, written by `unfloat-audit --kit sky130 --build build bench --corner tt_025C_1v80 --jobs-list 1 2`.\n"
        "\n"
        "Each run characterises one cell at tt_025C_1v80, plain netlist, with the ci set of off-grid disable probes,\n"
        "in a fresh folder with an empty cache. It covers the capacitance, the arc rounds with their off-grid runs, and\n"
        "the disable openings, solver check, grid and opening check. The off-grid disable probes run only where the\n"
        "disable tables converge on both edges. Calibration and the synthetic drivers are not run. Wall time is taken around the\n"
        "characterisation. CPU time is the user and system time of the ngspice processes, summed.\n"
        "\n"
        "sky130_fd_sc_hd__ebufn_1\n"
        "\n"
        "    jobs  ngspice processes  transients     wall s  ngspice CPU s  wall / CPU\n"
        "       1                 42        1520      612.3          590.0       1.038\n"
        "       2                 42        1520      318.0          600.0       0.530\n"
        "\n"
        "Every run started 42 ngspice processes and ran 1520 transients.\n"
        "The off-grid disable probes ran and are in these figures.\n"
        "\n"
        "sky130_fd_sc_hd__einvp_1\n"
        "\n"
        "    jobs  ngspice processes  transients     wall s  ngspice CPU s  wall / CPU\n"
        "       1                  7          90       20.0           16.0       1.250\n"
        "       2                  7          90       12.5           16.2       0.772\n"
        "\n"
        "Every run started 7 ngspice processes and ran 90 transients.\n"
        "The disable tables did not converge on both edges, so no off-grid disable probe ran and none is in these figures.\n"
    )


def test_text_begins_with_the_command():
    text = report_text("unfloat-audit bench --cells ebufn_1", CORNER.name, "plain", "full", [(CELL.name, [row(jobs=1), row(jobs=8)])])

    assert text.startswith("Characterisation cost per cell, written by `unfloat-audit bench --cells ebufn_1`.\n")
    assert "with the full set of off-grid disable probes" in text


# one run from its pool

def counted_pool(**fields):
    counters = {"reused": 0, "uncounted": [], "processes": 3, "transients": 12, "cpu_seconds": 4.0, **fields}
    return SimpleNamespace(**counters)


def test_pool_row_takes_the_counters():
    assert pool_row(counted_pool(), 2, 3.0, False) == Row(2, 3, 12, 3.0, 4.0, False)


@pytest.mark.parametrize(
    "fields, message",
    [
        ({"reused": 1}, "1 deck\\(s\\) came from the cache"),
        ({"uncounted": ["loop.ebufn_1"]}, "loop.ebufn_1 cannot be counted"),
        ({"processes": 0}, "not 0 and 12"),
        ({"cpu_seconds": 0.0}, "must both be positive"),
    ],
)
def test_pool_row_refuses_a_run_that_is_no_measurement(fields, message):
    with pytest.raises(BenchmarkError, match=message):
        pool_row(counted_pool(**fields), 2, 3.0, True)


@pytest.mark.parametrize("offgrid, ran", [(None, False), ({"scope": "ci"}, True)])
def test_disable_probes_are_read_from_the_record(offgrid, ran):
    assert disable_probes_ran([{"disable": {"offgrid": offgrid}}], 1) is ran


@pytest.mark.parametrize(
    "records",
    [[], [{"disable": {"offgrid": None}}] * 2, [{"disable": {}}], [{}], [{"disable": None}], None],
)
def test_a_missing_or_garbled_record_fails(records):
    with pytest.raises(BenchmarkError, match="no single cell record"):
        disable_probes_ran(records, 1)


def test_run_folder_is_per_corner_variant_cell_and_job_count(tmp_path):
    assert run_folder(tmp_path, CORNER, "plain", CELL, 2) == tmp_path / "bench" / "tt_025C_1v80" / "plain" / "sky130_fd_sc_hd__ebufn_1" / "j2"


# measure, with a small deck standing in for the characterisation

def stand_in(calls, decks):
    def characterise(kit, corner, cells, variant, build, pool, probes="full"):
        calls.append({"cells": cells, "variant": variant, "build": Path(build), "jobs": pool.jobs, "probes": probes, "cache": pool.cache})
        print("characterisation round 1: stand-in")
        for made in decks(pool):
            pool.run(made)
        return [{"cell": CELL.name, "disable": {"offgrid": None}}]

    return characterise


def test_measure_runs_in_a_fresh_folder_with_an_empty_cache(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(characterisation, "characterise", stand_in(calls, lambda pool: [[rc_deck("rc")]]))
    folder = run_folder(tmp_path, CORNER, "plain", CELL, 2)

    # what an earlier run left is not taken
    (folder / "cache").mkdir(parents=True)
    (folder / "stale.txt").write_text("left by an earlier run\n")
    first = measure(KIT, CORNER, CELL, "plain", tmp_path, 2, "ci", io.StringIO())
    again = measure(KIT, CORNER, CELL, "plain", tmp_path, 2, "ci", io.StringIO())

    assert not (folder / "stale.txt").exists()
    assert calls[0] == {"cells": [CELL], "variant": "plain", "build": folder, "jobs": 2, "probes": "ci", "cache": folder / "cache"}
    for made in (first, again):
        assert (made.jobs, made.processes, made.transients, made.disable_probes) == (2, 1, 1, False)
        assert made.ratio == made.wall / made.cpu
    assert "characterisation round" not in capsys.readouterr().out


def test_wall_time_is_taken_around_the_characterisation(tmp_path, monkeypatch):
    monkeypatch.setattr(characterisation, "characterise", stand_in([], lambda pool: [[rc_deck("rc")]]))
    monkeypatch.setattr(benchmark, "time", SimpleNamespace(perf_counter=iter([100.0, 115.0]).__next__))

    made = measure(KIT, CORNER, CELL, "plain", tmp_path, 1, "ci", io.StringIO())

    assert made.wall == 15.0
    assert made.ratio == 15.0 / made.cpu


def test_a_deck_from_the_cache_is_an_error(tmp_path, monkeypatch):
    # the same text under a second name has the same key
    decks = lambda pool: [[rc_deck("first")], [rc_deck("second")]]
    monkeypatch.setattr(characterisation, "characterise", stand_in([], decks))

    with pytest.raises(BenchmarkError, match="-j 1: 1 deck\\(s\\) came from the cache"):
        measure(KIT, CORNER, CELL, "plain", tmp_path, 1, "ci", io.StringIO())


def test_unequal_counts_between_job_counts_are_an_error(tmp_path, monkeypatch):
    decks = lambda pool: [[rc_deck("rc")]] if pool.jobs == 1 else [[rc_deck("rc"), rc_deck("slow", "4k")]]
    monkeypatch.setattr(characterisation, "characterise", stand_in([], decks))

    with pytest.raises(BenchmarkError, match="1 processes and 1 transients at -j 1, 2 processes and 2 transients at -j 2"):
        measure_cell(KIT, CORNER, CELL, "plain", tmp_path, [1, 2], "ci", io.StringIO())


def test_equal_counts_give_one_row_per_job_count(tmp_path, monkeypatch):
    decks = lambda pool: [[rc_deck("rc"), rc_deck("slow", "4k")]]
    monkeypatch.setattr(characterisation, "characterise", stand_in([], decks))

    rows = measure_cell(KIT, CORNER, CELL, "plain", tmp_path, [1, 2], "ci", io.StringIO())

    assert [(made.jobs, made.processes, made.transients) for made in rows] == [(1, 2, 2), (2, 2, 2)]


# the command

def bench(tmp_path, *arguments):
    return main(["--build", str(tmp_path), "bench", *arguments])


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--corner", "tt_025C_1v80", "--cells", "ebufn_9"], "no cell ebufn_9"),
        (["--corner", "tt_025C_1v80", "--cells", "ebufn_1", "einvp_9"], "no cell einvp_9"),
        (["--corner", "nocorner", "--cells", "ebufn_1"], "no installed corner nocorner"),
        (["--corner", "tt_025C_1v80", "--variant", "rc", "--cells", "ebufn_1"], "variant 'rc' is not built"),
    ],
)
def test_bad_input_fails_before_any_run(arguments, message, tmp_path, capsys):
    assert bench(tmp_path, *arguments, "--jobs-list", "1", "2") == 1

    assert message in capsys.readouterr().err
    assert not (tmp_path / "bench").exists()


def test_a_wrong_kit_fails(tmp_path, capsys):
    assert main(["--kit", "nokit", "--build", str(tmp_path), "bench", "--corner", "tt_025C_1v80", "--cells", "ebufn_1"]) == 1

    assert "no kit description" in capsys.readouterr().err


@pytest.mark.parametrize("jobs, message", [(["0", "2"], "not 0"), (["1", "-1"], "not -1"), (["2"], "two job counts")])
def test_bad_job_counts_fail_before_any_run(jobs, message, tmp_path):
    with pytest.raises(SystemExit, match=message):
        bench(tmp_path, "--corner", "tt_025C_1v80", "--cells", "ebufn_1", "--jobs-list", *jobs)

    assert not (tmp_path / "bench").exists()


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--jobs-list", "0", "2"], "a job count must be 1 or more, not 0"),
        (["--cells", "ebufn_9"], "no cell ebufn_9"),
    ],
)
def test_the_command_exits_with_status_one(arguments, message, tmp_path):
    command = ["--build", str(tmp_path), "bench", "--corner", "tt_025C_1v80", "--cells", "ebufn_1", "--jobs-list", "1", "2"]
    result = subprocess.run(
        [sys.executable, "-m", "unfloat_audit", *command, *arguments],
        capture_output=True,
        text=True,
        env={**os.environ, "PYTHONPATH": str(SOURCE)},
    )

    assert result.returncode == 1
    assert message in result.stderr


def test_the_command_prints_and_writes_the_same_text(tmp_path, monkeypatch, capsys):
    asked = []

    def measured(kit, corner, cell, variant, build, jobs_list, probes, progress=None):
        asked.append((cell.name, corner.name, variant, build, jobs_list, probes))
        return [row(jobs=jobs) for jobs in jobs_list]

    monkeypatch.setattr(benchmark, "measure_cell", measured)
    report = tmp_path / "reports" / "bench.md"

    status = bench(tmp_path, "--corner", "tt_025C_1v80", "--cells", "ebufn_1", "--probes", "ci", "--jobs-list", "1", "2", "--report", str(report))

    assert status == 0
    printed = capsys.readouterr().out
    assert printed == report.read_text()
    assert printed.startswith(
        f"Characterisation cost per cell, written by `unfloat-audit --kit sky130 --build {tmp_path} bench --corner tt_025C_1v80 "
        f"--variant plain --cells ebufn_1 --probes ci --jobs-list 1 2 --report {report}`.\n"
    )
    assert asked == [("sky130_fd_sc_hd__ebufn_1", "tt_025C_1v80", "plain", str(tmp_path), [1, 2], "ci")]


def test_the_command_defaults_to_one_job_and_the_cores(tmp_path, monkeypatch, capsys):
    asked = []
    monkeypatch.setattr(benchmark, "measure_cell", lambda *arguments, **named: asked.append(arguments[5]) or [row(jobs=j) for j in arguments[5]])
    monkeypatch.setattr(os, "cpu_count", lambda: 6)

    assert bench(tmp_path, "--corner", "tt_025C_1v80", "--cells", "ebufn_1") == 0

    assert asked == [[1, 6]]
    assert "--jobs-list 1 6`" in capsys.readouterr().out


def test_the_command_fails_on_unequal_counts(tmp_path, monkeypatch):
    monkeypatch.setattr(benchmark, "measure_cell", lambda *arguments, **named: [row(jobs=1), row(jobs=2, processes=41)])

    with pytest.raises(SystemExit, match="differ in their counts"):
        bench(tmp_path, "--corner", "tt_025C_1v80", "--cells", "ebufn_1", "--jobs-list", "1", "2")


# the pooled case: every cell at every corner in one pool

OTHER_CORNER = SimpleNamespace(name="ff_n40C_1v95")
OTHER_CELL = SimpleNamespace(name="sky130_fd_sc_hd__einvp_1")


def pooled_stand_in(calls):
    def characterise(kit, corner, cells, variant, build, pool, probes="full"):
        calls.append((corner.name, [cell.name for cell in cells], pool.jobs))
        pool.run([rc_deck(f"rc.{corner.name}", "1k" if corner is CORNER else "2k")])
        return [{"cell": cell.name, "disable": {"offgrid": None}} for cell in cells]

    return characterise


def test_the_pooled_case_runs_every_corner_in_one_pool(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(characterisation, "characterise", pooled_stand_in(calls))

    made = benchmark.measure_pool(KIT, [CORNER, OTHER_CORNER], [CELL, OTHER_CELL], "plain", tmp_path, 2, "full", io.StringIO())

    assert sorted(calls) == [(name, [CELL.name, OTHER_CELL.name], 2) for name in ("ff_n40C_1v95", "tt_025C_1v80")]
    assert (made.jobs, made.processes, made.transients, made.disable_probes) == (2, 2, 2, 0)
    assert (tmp_path / "bench" / "pool" / "plain" / "j2" / "cache").is_dir()


def test_the_pooled_case_fails_when_a_corner_returns_too_few_records(tmp_path, monkeypatch):
    def characterise(kit, corner, cells, variant, build, pool, probes="full"):
        pool.run([rc_deck(f"rc.{corner.name}")])
        return [] if corner is OTHER_CORNER else [{"cell": cell.name, "disable": {"offgrid": None}} for cell in cells]

    monkeypatch.setattr(characterisation, "characterise", characterise)

    with pytest.raises(BenchmarkError, match="-j 1: 1 cell records for 1 cells at 2 corners"):
        benchmark.measure_pool(KIT, [CORNER, OTHER_CORNER], [CELL], "plain", tmp_path, 1, "full", io.StringIO())


def test_speed_up_and_busy_share_by_hand():
    # 800 s at one job and 125 s at eight: a speed-up of 6.4, and 125 x 8 / 900 of the pool busy
    rows = [row(jobs=1, wall=800.0, cpu=780.0, disable_probes=0), row(jobs=8, wall=125.0, cpu=900.0, disable_probes=0)]

    text = benchmark.pool_text("make bench", ["tt_025C_1v80", "ff_n40C_1v95"], ["ebufn_1", "einvp_1"], "plain", "full", rows)

    assert "       1                 40        1500      800.0          780.0      1.00              1.026" in text
    assert "       8                 40        1500      125.0          900.0      6.40              1.111" in text
    assert "for 0 of the 4 cell records" in text


def test_the_pooled_case_refuses_unequal_counts():
    rows = [row(jobs=1, transients=1500), row(jobs=8, transients=1499)]

    with pytest.raises(BenchmarkError, match="the pooled case: the runs differ in their counts"):
        benchmark.pool_text("make bench", ["tt_025C_1v80"], ["ebufn_1"], "plain", "full", rows)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--corners", "tt_025C_1v80", "nocorner", "--cells", "ebufn_1"], "no installed corner nocorner"),
        (["--corners", "tt_025C_1v80", "--cells", "ebufn_9"], "no cell ebufn_9"),
        (["--corners", "tt_025C_1v80", "--variant", "rc", "--cells", "ebufn_1"], "variant 'rc' is not built"),
    ],
)
def test_the_pooled_case_refuses_bad_input_before_any_run(arguments, message, tmp_path, capsys):
    assert main(["--build", str(tmp_path), "bench-pool", *arguments, "--jobs-list", "1", "2"]) == 1

    assert message in capsys.readouterr().err
    assert not (tmp_path / "bench").exists()


def test_the_pooled_command_writes_its_report(tmp_path, monkeypatch, capsys):
    seen = []

    def measure_pool(kit, corners, cells, variant, build, jobs, probes):
        seen.append(([corner.name for corner in corners], [cell.name for cell in cells], jobs, probes))
        return row(jobs=jobs, wall=800.0 / jobs, cpu=790.0, disable_probes=0)

    monkeypatch.setattr(benchmark, "measure_pool", measure_pool)
    report = tmp_path / "bench_pool.md"
    arguments = ["--corners", "tt_025C_1v80", "ff_n40C_1v95", "--cells", "ebufn_1", "einvp_1", "--jobs-list", "1", "4", "--report", str(report)]

    assert main(["--build", str(tmp_path), "bench-pool", *arguments]) == 0

    names = ["sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__einvp_1"]
    assert seen == [(["tt_025C_1v80", "ff_n40C_1v95"], names, 1, "full"), (["tt_025C_1v80", "ff_n40C_1v95"], names, 4, "full")]
    text = report.read_text()
    assert text == capsys.readouterr().out
    assert "characterises ebufn_1 and einvp_1 at tt_025C_1v80 and ff_n40C_1v95, plain netlist" in text
    assert "      200.0          790.0      4.00" in text
