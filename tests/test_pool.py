import io
import math
import os
import re
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from unfloat_audit.bench import arcs_deck, grid_points
from unfloat_audit.calibration import calibration_deck
from unfloat_audit.capacitance import capacitance_deck
from unfloat_audit.disable import Held, Opening, Run, Solver, count_transients, disable_deck
from unfloat_audit.pool import Deck, Pool, deck_cost, deck_key, time_points, transient_count
from unfloat_audit.results import SimulationError
from unfloat_audit.synthetic import Driver, parameters, synthetic_setup

INSTANT = Driver("instant", 1 / 8.4e3, 2e-15, (30e-12, 45e-12))


def rc_deck(name, resistance="1k"):
    return Deck(
        name,
        f"""tiny rc for the cache
vin in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out {resistance}
c1 out 0 1p
.control
tran 10p 10n
meas tran out_final find v(out) at=9n
.endc
.end
""",
    )


def pool(build):
    return Pool(build, jobs=2, progress=io.StringIO())


def folders_with(tmp_path, name, contents):
    """One folder per content, each holding a file of that name."""
    folders = []
    for index, content in enumerate(contents):
        folder = tmp_path / f"folder{index}"
        folder.mkdir()
        (folder / name).write_text(content)
        folders.append(folder)
    return folders


def test_key_changes_when_an_included_file_changes(tmp_path):
    load = tmp_path / "load.inc"
    load.write_text("c1 out 0 1p\n")
    deck = Deck("rc", f'tiny rc\n.include "{load}"\n.end\n')
    text = deck.text
    before = deck_key(deck)

    load.write_text("c1 out 0 2p\n")

    assert deck.text == text
    assert deck_key(deck) != before


def test_key_follows_include_content_not_deck_text(tmp_path):
    deck = Deck("rc", "tiny rc\n.include load.inc\n.end\n")
    first, second, same = folders_with(tmp_path, "load.inc", ["c1 out 0 1p\n", "c1 out 0 2p\n", "c1 out 0 1p\n"])

    assert deck_key(deck, first) != deck_key(deck, second)
    assert deck_key(deck, first) == deck_key(deck, same)


def test_key_follows_nested_includes(tmp_path):
    deck = Deck("rc", 'tiny rc\n.inc "outer.inc"\n.end\n')
    first, second = folders_with(tmp_path, "inner.inc", ["c1 out 0 1p\n", "c1 out 0 2p\n"])
    for folder in (first, second):
        (folder / "outer.inc").write_text(".include inner.inc\nr1 in out 1k\n")

    assert deck_key(deck, first) != deck_key(deck, second)


def test_key_follows_a_lib_file_with_a_section(tmp_path):
    deck = Deck("rc", 'tiny rc\n.lib "models.lib" tt\n.end\n')
    first, second = folders_with(tmp_path, "models.lib", [".lib tt\n.param r=1k\n.endl tt\n", ".lib tt\n.param r=2k\n.endl tt\n"])

    assert deck_key(deck, first) != deck_key(deck, second)


def test_key_does_not_follow_a_lib_section_header(tmp_path):
    deck = Deck("rc", "tiny rc\n.lib tt\n.param r=1k\n.endl tt\n.end\n")
    first, second = folders_with(tmp_path, "tt", ["one\n", "two\n"])

    assert deck_key(deck, first) == deck_key(deck, second)
    assert deck_key(deck, tmp_path) == deck_key(deck, first)


def test_key_with_a_missing_included_file_fails(tmp_path):
    deck = Deck("rc", f".include {tmp_path / 'absent.inc'}\n.end\n")

    with pytest.raises(SimulationError, match="absent.inc does not exist"):
        deck_key(deck, tmp_path)


def test_key_with_a_missing_nested_file_fails(tmp_path):
    (tmp_path / "outer.inc").write_text(".include absent.inc\n")
    deck = Deck("rc", ".include outer.inc\n.end\n")

    with pytest.raises(SimulationError, match="absent.inc does not exist"):
        deck_key(deck, tmp_path)


def test_relative_include_resolves_in_the_current_folder(tmp_path, monkeypatch):
    (tmp_path / "load.inc").write_text("c1 out 0 1p\n")
    monkeypatch.chdir(tmp_path)

    assert deck_key(Deck("rc", ".include load.inc\n.end\n")) == deck_key(Deck("rc", ".include load.inc\n.end\n"), tmp_path)


def test_second_run_of_a_deck_simulates_nothing(tmp_path):
    build = tmp_path / "build"
    first = pool(build)
    values = first.run([rc_deck("rc")])
    assert (first.simulated, first.reused) == (1, 0)

    second = pool(build)
    again = second.run([rc_deck("rc")])

    assert (second.simulated, second.reused) == (0, 1)
    assert again == values
    assert values[0]["out_final"] == pytest.approx(1 - math.exp(-8), abs=1e-3)


def test_outputs_come_in_the_order_given(tmp_path):
    build = tmp_path / "build"
    fast, slow = rc_deck("fast", "1k"), rc_deck("slow", "4k")

    forward = pool(build).run([fast, slow])
    backward = pool(build).run([slow, fast])

    assert forward[0]["out_final"] > forward[1]["out_final"]
    assert backward == forward[::-1]


def test_deck_with_a_failed_measurement_fails_naming_the_deck(tmp_path):
    deck = rc_deck("meas_out_of_range")
    deck.text = deck.text.replace("find v(out) at=9n", "when v(out)=5 rise=1")
    runner = pool(tmp_path / "build")

    with pytest.raises(SimulationError, match="meas_out_of_range.*failure"):
        runner.run([deck])

    assert runner.simulated == 0
    assert not list((tmp_path / "build").glob("cache/*.out"))


def test_deck_that_ngspice_rejects_fails_naming_the_deck(tmp_path):
    deck = rc_deck("unknown_model")
    deck.text = deck.text.replace("c1 out 0 1p\n", "c1 out 0 1p\nq5 out nowhere\n")

    with pytest.raises(SimulationError, match="unknown_model"):
        pool(tmp_path / "build").run([deck])

    assert not list((tmp_path / "build").glob("cache/*.out"))


def test_deck_with_a_missing_included_file_fails(tmp_path):
    deck = rc_deck("rc")
    deck.text = deck.text.replace(".control", f".include {tmp_path / 'absent.inc'}\n.control")

    with pytest.raises(SimulationError, match="absent.inc does not exist"):
        pool(tmp_path / "build").run([deck])


def test_two_decks_with_one_name_fail(tmp_path):
    runner = pool(tmp_path / "build")

    with pytest.raises(SimulationError, match="share a name"):
        runner.run([rc_deck("rc", "1k"), rc_deck("rc", "2k")])

    assert runner.simulated == 0
    assert not (tmp_path / "build" / "run").exists()


def test_key_changes_when_a_nested_include_changes(tmp_path):
    inner = tmp_path / "inner.inc"
    inner.write_text("c1 out 0 1p\n")
    outer = tmp_path / "outer.inc"
    outer.write_text(f'.include "{inner}"\n')
    deck = Deck("nested", f'nested include\n.include "{outer}"\n.end\n')
    before = deck_key(deck)

    # the outer file keeps its text, time and size
    inner.write_text("c1 out 0 2p\n")

    assert deck_key(deck) != before


# counters for the benchmark

def two_transient_deck(name):
    return Deck(
        name,
        """tiny rc, two transients around an operating point
vin in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 10n
meas tran out_final find v(out) at=9n
op
TRAN 10p 5n
.endc
.end
""",
    )


def initial_solutions(build, name):
    """Transients that ngspice itself reports in a deck's output, one initial transient solution each."""
    [output] = build.glob(f"run/*/{name}.out")
    return output.read_text().count("Initial Transient Solution")


def test_a_run_counts_its_process_transients_and_cpu_time(tmp_path):
    build = tmp_path / "build"
    runner = pool(build)

    start = time.perf_counter()
    runner.run([two_transient_deck("two")])
    wall = time.perf_counter() - start

    assert (runner.processes, runner.transients, runner.uncounted) == (1, 2, [])
    assert initial_solutions(build, "two") == 2
    assert 0 < runner.cpu_seconds < wall


def test_calibration_deck_counts_as_ngspice_reports_it(tmp_path):
    build = tmp_path / "build"
    runner = pool(build)

    runner.run([calibration_deck()])

    assert (runner.processes, runner.transients) == (1, 1)
    assert initial_solutions(build, "calibration") == 1


def test_capacitance_deck_counts_as_ngspice_reports_it(tmp_path):
    build = tmp_path / "build"
    runner = pool(build)
    made = synthetic_setup(INSTANT, (60e-12, 1.5e-9), (2e-15, 20e-15))
    made.extra = parameters(INSTANT, "{enable_high < vdd/2 ? 1 : 0}", "1", "1e-12")
    deck = capacitance_deck(made)

    runner.run([deck])

    assert runner.transients == initial_solutions(build, deck.name) > 0


def test_cpu_time_of_two_processes_is_summed(tmp_path):
    runner = pool(tmp_path / "build")

    runner.run([rc_deck("one")])
    first = runner.cpu_seconds
    runner.run([rc_deck("two", "2k")])

    assert (runner.processes, runner.transients) == (2, 2)
    assert runner.cpu_seconds > first > 0


def test_cost_is_kept_apart_for_each_bench_named_by_the_last_three_parts(tmp_path):
    runner = pool(tmp_path / "build")

    runner.run([rc_deck("rc_23.05ps.one.tt.plain"), two_transient_deck("two.one.tt.plain"), rc_deck("rc.other.tt.plain", "2k")])

    assert sorted(runner.by_bench) == ["one.tt.plain", "other.tt.plain"]
    assert [runner.by_bench[bench][0] for bench in ("one.tt.plain", "other.tt.plain")] == [3, 1]
    assert sum(cpu for _, cpu in runner.by_bench.values()) == pytest.approx(runner.cpu_seconds, rel=1e-12)
    assert all(cpu > 0 for _, cpu in runner.by_bench.values())


def test_a_cache_hit_counts_nothing(tmp_path):
    build = tmp_path / "build"
    pool(build).run([two_transient_deck("two")])

    again = pool(build)
    again.run([two_transient_deck("two")])

    assert (again.reused, again.simulated) == (1, 0)
    assert (again.processes, again.transients, again.cpu_seconds, again.uncounted, again.by_bench) == (0, 0, 0.0, [], {})


def test_a_failing_deck_still_raises_and_counts_its_process_alone(tmp_path):
    deck = two_transient_deck("meas_out_of_range")
    deck.text = deck.text.replace("find v(out) at=9n", "when v(out)=5 rise=1")
    runner = pool(tmp_path / "build")

    with pytest.raises(SimulationError, match="meas_out_of_range.*failure"):
        runner.run([deck])

    assert (runner.simulated, runner.processes, runner.transients) == (0, 1, 0)
    assert runner.cpu_seconds > 0


def test_a_deck_ngspice_rejects_still_raises(tmp_path):
    deck = two_transient_deck("unknown_model")
    deck.text = deck.text.replace("c1 out 0 1p\n", "c1 out 0 1p\nq5 out nowhere\n")
    runner = pool(tmp_path / "build")

    with pytest.raises(SimulationError, match="unknown_model"):
        runner.run([deck])

    assert runner.transients == 0
    assert not list((tmp_path / "build").glob("cache/*.out"))


def test_a_looping_deck_runs_but_is_listed_as_uncounted(tmp_path):
    deck = rc_deck("loop")
    deck.text = deck.text.replace("tran 10p 10n\n", "repeat 2\ntran 10p 10n\nend\n")
    runner = pool(tmp_path / "build")

    runner.run([deck])

    assert (runner.simulated, runner.processes, runner.transients, runner.uncounted) == (1, 1, 0, ["loop"])


def control(*commands):
    return "title\nr1 a 0 1k\n.control\n" + "".join(command + "\n" for command in commands) + ".endc\n.end\n"


@pytest.mark.parametrize(
    "text, count",
    [
        (control(), 0),
        (control("tran 1p 1n"), 1),
        (control("tran 1p 1n", "  Tran 1p 2n 0 1p uic", "op"), 2),
        (control("meas tran x find v(a) at=1n", "let tran_end = 1", "print tran_end", "* tran 1p 1n"), 0),
        (control("transient"), 0),
        ("tran as a title line\nr1 a 0 1k\n.end\n", 0),
        ("title\ntran a 0 b 0 z0=50 td=1n\n.control\ntran 1p 1n\n.endc\n.end\n", 1),
        ("title\n.control\ntran 1p 1n\n.endc\n.control\ntran 1p 1n\n.endc\n.end\n", 2),
    ],
)
def test_transient_count_from_the_text(text, count):
    assert transient_count(text) == count


@pytest.mark.parametrize(
    "text",
    [
        control("repeat 3", "tran 1p 1n", "end"),
        control("foreach r 1k 2k", "tran 1p 1n", "end"),
        control("while 1", "tran 1p 1n", "end"),
        control("dowhile 1", "tran 1p 1n", "end"),
        control("label again", "tran 1p 1n", "goto again"),
        control("run"),
        control("source more.cir"),
        "title\nr1 a 0 1k\n.tran 1p 1n\n.print tran v(a)\n.end\n",
        "title\nr1 a 0 1k\n.TRAN 1p 1n\n.control\nrun\n.endc\n.end\n",
    ],
)
def test_a_deck_whose_text_cannot_tell_is_not_counted(text):
    assert transient_count(text) is None


def test_arcs_deck_has_a_transient_for_each_point_arc_and_edge():
    made = synthetic_setup(INSTANT, (10e-12, 100e-12, 1.5e-9), (2e-15, 20e-15))

    deck, names = arcs_deck(made, 8.4e3, 1.4e-15, grid_points(made.index_1, made.index_2), "arcs1")

    assert transient_count(deck.text) == len(names) == 6 * 2 * 2


def test_disable_deck_counts_as_the_disable_bench_does():
    made = synthetic_setup(INSTANT, (60e-12, 1.5e-9), (2e-15, 20e-15))
    capacitance = SimpleNamespace(output_written=3e-15)
    runs = [Run("rise", 60e-12, 2e-15, 5e5), Run("fall", 1.5e-9, 20e-15, 1e6), Run("fall", 1.5e-9, 20e-15, 2e6)]
    held = [Held("fall", 60e-12, 1e6)]
    openings = {("rise", 60e-12): Opening("gate", 30e-12, 30e-12), ("fall", 1.5e-9): Opening("gate", 45e-12, 45e-12)}

    deck, _ = disable_deck(made, capacitance, Solver(1e-7, 400), runs, held, openings)

    # each run shares its transient with its tail
    assert transient_count(deck.text) == count_transients(runs, held) == 4


# order of the queue

def costed_deck(name, stop, step):
    return Deck(
        name,
        f"""rc deck of a given length
vin in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p {stop} 0 {step}
meas tran out_final find v(out) at=9n
.endc
.end
""",
    )


@pytest.mark.parametrize("given", [("dear", "cheap"), ("cheap", "dear")])
def test_the_dearest_deck_starts_first_in_either_order(tmp_path, given):
    decks = {"dear": costed_deck("dear", "10n", "10p"), "cheap": costed_deck("cheap", "10n", "100p")}
    runner = Pool(tmp_path / "build", jobs=1, progress=io.StringIO())

    outputs = runner.run([decks[name] for name in given])

    assert deck_cost(decks["dear"]) == pytest.approx(10 * deck_cost(decks["cheap"]))
    assert runner.started == ["dear", "cheap"]
    assert [set(values) for values in outputs] == [{"out_final"}, {"out_final"}]


def test_decks_of_two_callers_share_one_queue(tmp_path):
    runner = Pool(tmp_path / "build", jobs=1, progress=io.StringIO())
    outputs = []
    thread = threading.Thread(target=lambda: outputs.append(runner.run([costed_deck("first", "10n", "100p")])))
    thread.start()
    outputs.append(runner.run([costed_deck("second", "10n", "5p")]))
    thread.join()

    assert sorted(runner.started) == ["first", "second"]
    assert len(outputs) == 2
    assert len(runner._threads) == 1


def test_a_failure_stops_every_queued_deck(tmp_path):
    runner = Pool(tmp_path / "build", jobs=1, progress=io.StringIO())
    bad = costed_deck("bad", "10n", "1p")
    bad.text = bad.text.replace("find v(out) at=9n", "when v(out)=5 rise=1")

    with pytest.raises(SimulationError, match="bad"):
        runner.run([bad, costed_deck("waiting", "10n", "100p")])
    with pytest.raises(SimulationError, match="stopped after an earlier failure"):
        runner.run([costed_deck("later", "10n", "100p")])

    assert runner.started == ["bad"]


@pytest.mark.parametrize(
    "line, points",
    [
        ("tran 1p 10n 0 10p", 1000),
        ("tran 1p 10n", 50),
        ("tran 1e-12 6.1777e-10 0 1e-11", 61.777),
        ("TRAN 1p 2u 0 1n uic", 2000),
        ("tran 1p 10meg 0 1meg", 10),
    ],
)
def test_time_points_of_a_transient(line, points):
    assert time_points(f"title\n.control\n{line}\n.endc\n") == pytest.approx(points)


def test_a_garbled_transient_adds_no_points():
    assert time_points("title\n.control\ntran 1p tenns 0 1p\ntran 1p 1n 0 10p\n.endc\n") == pytest.approx(100)


def test_cost_counts_the_devices_of_an_included_netlist(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a z\nX0 z a 0 0 nfet w=1 l=0.15\nX1 z a 1 1 pfet w=1 l=0.15\nM2 z a 0 0 nch\nC1 z 0 1f\n.ends\n")
    deck = costed_deck("cell", "10n", "10p")
    bare = deck_cost(deck)
    deck.text = deck.text.replace("r1 in out 1k", f'.include "{netlist}"\n.lib "{tmp_path / "models.lib"}" tt\nr1 in out 1k')

    assert bare == pytest.approx(1000)
    assert deck_cost(deck) == pytest.approx(3000)


def ngspice_children():
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().split()
        except OSError:
            continue
        if fields[1] == "(ngspice)" and int(fields[3]) == os.getpid():
            found.append(int(fields[0]))
    return found


def test_a_failure_returns_only_once_every_running_deck_has_ended(tmp_path):
    runner = Pool(tmp_path / "build", jobs=2, progress=io.StringIO())
    bad = costed_deck("bad", "10n", "1p")
    bad.text = bad.text.replace("find v(out) at=9n", "when v(out)=5 rise=1")
    long = costed_deck("long", "2u", "1p")

    with pytest.raises(SimulationError, match="bad"):
        runner.run([long, bad])

    assert ngspice_children() == []


def test_progress_names_each_deck_with_its_cpu_time_or_the_cache(tmp_path):
    build = tmp_path / "build"
    first = pool(build)
    first.run([two_transient_deck("two")])
    again = pool(build)
    again.run([two_transient_deck("two")])

    [simulated] = first.progress.getvalue().splitlines()
    [cached] = again.progress.getvalue().splitlines()
    assert re.fullmatch(r"decks done 1 of 1: two, \d+\.\d s of ngspice CPU", simulated)
    assert cached == "decks done 1 of 1: two, from the cache"


# the kit's ngspice initialisation

BEHAVIOUR = "set ngbehavior=hsa\n"


def test_each_worker_folder_carries_the_kit_initialisation_and_ngspice_reads_it(tmp_path):
    runner = Pool(tmp_path / "build", jobs=1, progress=io.StringIO(), init=BEHAVIOUR)

    runner.run([two_transient_deck("two")])

    folder = tmp_path / "build" / "run" / "worker1"
    assert (folder / ".spiceinit").read_text() == BEHAVIOUR
    assert "Compatibility modes selected: hs a" in (folder / "two.out").read_text()


def test_a_pool_without_initialisation_removes_a_stale_one(tmp_path):
    folder = tmp_path / "build" / "run" / "worker1"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(BEHAVIOUR)

    pool(tmp_path / "build").run([two_transient_deck("two")])

    assert not (folder / ".spiceinit").exists()
    assert "No compatibility mode selected" in (folder / "two.out").read_text()


def test_the_initialisation_is_part_of_the_cache_key():
    deck = two_transient_deck("two")

    keys = {deck_key(deck), deck_key(deck, init=BEHAVIOUR), deck_key(deck, init="set ngbehavior=ps\n")}

    assert len(keys) == 3
