import threading
from types import SimpleNamespace

import numpy as np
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
    monkeypatch.setattr(characterisation, "capacitance_result", lambda setup, values, name: SimpleNamespace(on_resistance={0: 1e3}, output_written=1e-15))
    monkeypatch.setattr(characterisation.disable, "run_disable", disable_work)
    monkeypatch.setattr(characterisation, "arc_rounds", arc_work)
    monkeypatch.setattr(characterisation, "result_record", lambda setup, cell, state, capacitance, result: {"disable": result})
    monkeypatch.setattr(characterisation, "start_deck", lambda setup, r_on, c_out: SimpleNamespace(name="start"))
    monkeypatch.setattr(characterisation, "start_spreads", lambda setup, values, tables, deck: [])


def test_the_disable_work_runs_beside_the_arc_rounds(monkeypatch):
    both = threading.Barrier(2, timeout=10)

    def disable_work(jobs, pool, probes):
        both.wait()
        return {0: "disable"}

    fake_cells(monkeypatch, disable_work, lambda setups, capacitances, states, pool: (both.wait(), states[0].update(tables={"enable": {}})))

    assert characterisation.characterise(None, None, ["cell"], "plain", "build", StoppingPool()) == [{"disable": "disable", "enable_start": []}]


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


def test_the_values_of_a_cut_grid_are_those_of_the_whole():
    from unfloat_audit import bench
    from unfloat_audit.synthetic import Driver, synthetic_setup

    made = synthetic_setup(Driver("instant", 1 / 8.4e3, 2e-15, (30e-12, 45e-12)), (10e-12, 1.5e-9), (2e-15, 20e-15))
    points = bench.grid_points(made.index_1, made.index_2)
    whole, names = bench.arcs_deck(made, 8.4e3, 1.4e-15, points, "arcs1")
    values = {}
    for k, name in enumerate(names):
        values |= {f"{name}_in": 1e-12 * k, f"{name}_out": 1e-12 * (3 * k + 7), f"{name}_lo": 0.0, f"{name}_hi": 2e-12 * k}
    pieces = [bench.arcs_deck(made, 8.4e3, 1.4e-15, [(n, *points[n]) for n in chosen], f"arcs1_{k}") for k, chosen in enumerate(([0, 2], [1, 3]))]
    outputs = {deck.name: {key: value for key, value in values.items() if key.rsplit("_", 1)[0] in piece_names} for deck, piece_names in pieces}

    cut = characterisation.pieces_values(made, outputs, pieces, len(points))

    expected = bench.arc_values(made, values, names, len(points), whole.name)
    assert all(np.array_equal(cut[key], expected[key]) for key in expected)
