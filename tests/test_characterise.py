import threading
from types import SimpleNamespace

import pytest

from unfloat_audit import characterise as characterisation


class StoppingPool:
    """A pool whose stop releases every caller waiting in run with the error that stopped it."""

    def __init__(self):
        self.stopped = threading.Event()
        self.error = None

    def run(self, decks):
        return [{} for _ in decks]

    def stop(self, error):
        if self.error is None:
            self.error = error
        self.stopped.set()


def fake_cells(monkeypatch, disable_work, arc_work):
    monkeypatch.setattr(characterisation, "prepare", lambda kit, corner, cell, variant, build: (SimpleNamespace(index_1=[1], index_2=[1]), None))
    monkeypatch.setattr(characterisation, "capacitance_deck", lambda setup: SimpleNamespace(name="cap"))
    monkeypatch.setattr(characterisation, "capacitance_result", lambda setup, values, name: None)
    monkeypatch.setattr(characterisation.disable, "run_disable", disable_work)
    monkeypatch.setattr(characterisation, "arc_rounds", arc_work)
    monkeypatch.setattr(characterisation, "result_record", lambda setup, cell, state, capacitance, result: result)


def test_the_disable_work_runs_beside_the_arc_rounds(monkeypatch):
    both = threading.Barrier(2, timeout=10)

    def disable_work(jobs, pool, probes):
        both.wait()
        return {0: "disable"}

    fake_cells(monkeypatch, disable_work, lambda setups, capacitances, states, pool: both.wait())

    assert characterisation.characterise(None, None, ["cell"], "plain", "build", StoppingPool()) == ["disable"]


def test_a_disable_failure_stops_the_arc_rounds_and_is_the_error_raised(monkeypatch):
    pool = StoppingPool()

    def disable_work(jobs, pool, probes):
        raise ValueError("disable failed")

    def arc_work(setups, capacitances, states, pool):
        assert pool.stopped.wait(10)
        raise RuntimeError("cancelled by the stop")

    fake_cells(monkeypatch, disable_work, arc_work)

    with pytest.raises(ValueError, match="disable failed"):
        characterisation.characterise(None, None, ["cell"], "plain", "build", pool)
    assert isinstance(pool.error, ValueError)


def test_an_arc_failure_stops_the_disable_work_and_is_the_error_raised(monkeypatch):
    pool = StoppingPool()

    def disable_work(jobs, pool, probes):
        assert pool.stopped.wait(10)
        raise RuntimeError("cancelled by the stop")

    def arc_work(setups, capacitances, states, pool):
        raise ValueError("arcs failed")

    fake_cells(monkeypatch, disable_work, arc_work)

    with pytest.raises(ValueError, match="arcs failed"):
        characterisation.characterise(None, None, ["cell"], "plain", "build", pool)
