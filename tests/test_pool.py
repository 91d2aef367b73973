import io
import math

import pytest

from unfloat_audit.pool import Deck, Pool, deck_key
from unfloat_audit.results import SimulationError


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
