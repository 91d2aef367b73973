import pytest

from unfloat_audit.cli import main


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
