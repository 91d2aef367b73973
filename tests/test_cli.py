import numpy as np
import pytest

from unfloat_audit import cli
from unfloat_audit.cli import main
from unfloat_audit.disable import Point


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--kit", "nokit", "corners"], "no kit description"),
        (["characterise", "--corner", "nocorner"], "no installed corner nocorner"),
        (["characterise", "--corner", "tt_025C_1v80", "--cells", "ebufn_9"], "no cell ebufn_9"),
        (["characterise", "--corner", "tt_025C_1v80", "--variant", "extracted", "--cells", "ebufn_1"], "variant 'extracted' is not built"),
        (["write", "--corner", "tt_100C_1v80", "--cells", "ebufn_1"], "run characterise first"),
    ],
)
def test_bad_input_fails_before_any_simulation(arguments, message, tmp_path, capsys):
    assert main(["--build", str(tmp_path), *arguments]) == 1

    assert message in capsys.readouterr().err
    assert not (tmp_path / "cache").exists()


def test_worker_count_must_be_positive(tmp_path):
    with pytest.raises(SystemExit, match="positive count"):
        main(["--build", str(tmp_path), "-j", "0", "corners"])


def test_check_pending_without_write_fails(tmp_path):
    with pytest.raises(SystemExit, match="run write first"):
        main(["--build", str(tmp_path), "check-pending", "--corner", "tt_025C_1v80"])


def check_pending(tmp_path, omitted, pending):
    folder = tmp_path / "lib" / "plain" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / "omitted.txt").write_text(omitted)
    rows = tmp_path / "pending"
    rows.write_text(pending)
    return main(["--build", str(tmp_path), "check-pending", "--corner", "tt_025C_1v80", "--pending", str(rows)])


EBUFN_ROW = "disable:sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/plain spread 9 ps\n"
EINVP_ROW = "disable:sky130_fd_sc_hd__einvp_1/tt_025C_1v80/plain spread 9 ps\n"
UNBUILT_ROW = "unbuilt:audit:attributes not built\n"


def test_check_pending_finds_an_unlisted_arc(tmp_path, capsys):
    with pytest.raises(SystemExit, match="does not match"):
        check_pending(tmp_path, EBUFN_ROW, UNBUILT_ROW)

    assert "left out but not pending: disable:sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/plain" in capsys.readouterr().out


def test_check_pending_finds_a_stale_row(tmp_path, capsys):
    with pytest.raises(SystemExit, match="does not match"):
        check_pending(tmp_path, "", EINVP_ROW)

    assert "pending but written: disable:sky130_fd_sc_hd__einvp_1/tt_025C_1v80/plain" in capsys.readouterr().out


def test_check_pending_passes_when_lists_agree(tmp_path, capsys):
    assert check_pending(tmp_path, EBUFN_ROW, EBUFN_ROW + UNBUILT_ROW) == 0

    assert "1 left-out arc(s)" in capsys.readouterr().out


# synthetic driver gate

def synthetic_points(constants):
    points = {}
    for n, constant in enumerate(constants):
        point = Point("fall" if n % 2 else "rise", 10e-12, 2e-15, np.ones(3), np.ones(3), np.ones(3), np.zeros(3))
        point.constant = constant
        point.raw_intercept = constant
        point.converged = True
        points[(point.edge, n, 0)] = point
    return points


def fake_synthetic(monkeypatch, constants, share=0.1):
    points = synthetic_points(constants)
    monkeypatch.setattr(cli, "run_synthetic", lambda *arguments: (None, None, points, {}, {"cell_rise": True, "cell_fall": True}))
    checks = {0: {"cell_rise": {"worst_share": share}, "cell_fall": {"worst_share": 0.0}}}
    monkeypatch.setattr(cli.characterisation, "check_disable", lambda *arguments: checks)


@pytest.mark.parametrize("worse_first", [True, False])
def test_synthetic_gate_passes_just_inside_one_picosecond(monkeypatch, worse_first):
    constants = [30.99e-12, 30.2e-12] if worse_first else [30.2e-12, 30.99e-12]
    fake_synthetic(monkeypatch, constants)

    cli.synthetic_check(None)


@pytest.mark.parametrize("worse_first", [True, False])
def test_synthetic_gate_fails_just_past_one_picosecond(monkeypatch, worse_first):
    constants = [28.99e-12, 30.2e-12] if worse_first else [30.2e-12, 28.99e-12]
    fake_synthetic(monkeypatch, constants)

    with pytest.raises(SystemExit, match="misses the synthetic driver by 1.010 ps"):
        cli.synthetic_check(None)


@pytest.mark.parametrize("share, passed", [(1.0, True), (1.001, False)])
def test_synthetic_gate_holds_the_off_grid_bound(monkeypatch, share, passed):
    fake_synthetic(monkeypatch, [30e-12, 30e-12], share=share)

    if passed:
        cli.synthetic_check(None)
    else:
        with pytest.raises(SystemExit, match="off-grid runs"):
            cli.synthetic_check(None)


# cache gate

@pytest.mark.parametrize("simulated, passed", [(0, True), (1, False)])
def test_expect_cached_fails_when_a_deck_is_simulated(monkeypatch, tmp_path, simulated, passed):
    monkeypatch.setattr(cli, "calibrate", lambda *arguments: None)
    monkeypatch.setattr(cli, "synthetic_check", lambda pool: None)

    def characterise(kit, corner, cells, variant, build, pool):
        pool.simulated = simulated
        return []

    monkeypatch.setattr(cli.characterisation, "characterise", characterise)
    arguments = ["--build", str(tmp_path), "characterise", "--corner", "tt_025C_1v80", "--cells", "ebufn_1", "--expect-cached"]

    if passed:
        assert main(arguments) == 0
    else:
        with pytest.raises(SystemExit, match="simulated again"):
            main(arguments)
