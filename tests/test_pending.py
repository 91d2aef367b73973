import re

import pytest

from unfloat_audit.pending import PendingError, read_rows, rewrite, row_cell

CORNER = "tt_025C_1v80"
VARIANT = "plain"

EBUFN_DISABLE = "disable:sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/plain"
EINVP_DISABLE = "disable:sky130_fd_sc_hd__einvp_1/tt_025C_1v80/plain"
EBUFN_ENABLE = "offgrid:sky130_fd_sc_hd__ebufn_1.three_state_enable/tt_025C_1v80/plain"
EINVP_COMBINATIONAL = "offgrid:sky130_fd_sc_hd__einvp_1.combinational/tt_025C_1v80/plain"
EINVP_CELL = "cell:sky130_fd_sc_hd__einvp_1/tt_025C_1v80/plain"


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# reading

def test_rows_parse_into_key_and_reason(tmp_path):
    path = pending(
        tmp_path,
        f"{EBUFN_DISABLE} three_state_disable left out: 82 of 98 points do not converge\n"
        "\n"
        "   \n"
        "unbuilt:cells:sky130_fd_sc_hd__ebufn_2   not characterised yet  \n",
    )

    rows = read_rows(path)

    assert rows == {
        EBUFN_DISABLE: "three_state_disable left out: 82 of 98 points do not converge",
        "unbuilt:cells:sky130_fd_sc_hd__ebufn_2": "not characterised yet",
    }


@pytest.mark.parametrize("bare", [EINVP_DISABLE, EINVP_DISABLE + "    "])
def test_a_row_without_a_reason_fails_naming_its_line(tmp_path, bare):
    path = pending(tmp_path, f"{EBUFN_DISABLE} waiting on the estimator\n\n{bare}\n")

    with pytest.raises(PendingError, match=re.escape(f"{path}:3: row {EINVP_DISABLE} has no reason")):
        read_rows(path)


def test_a_duplicated_key_fails_naming_its_line(tmp_path):
    path = pending(tmp_path, f"{EBUFN_DISABLE} first reason\n{EINVP_DISABLE} other cell\n{EBUFN_DISABLE} second reason\n")

    with pytest.raises(PendingError, match=re.escape(f"{path}:3: row {EBUFN_DISABLE} stands twice")):
        read_rows(path)


def test_a_missing_list_fails(tmp_path):
    path = tmp_path / "pending"

    with pytest.raises(PendingError, match="is missing"):
        read_rows(path)


# comparing

CELLS = ("sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__einvp_1")

def rows(*keys):
    return {key: "reason" for key in keys}


def compare(omitted, listed, corner, variant, cells):
    """Keys that a rewrite adds and removes, as check-pending --check reports them."""
    text = "".join(f"{key} {reason}\n" for key, reason in listed.items())
    _, added, removed = rewrite(text, [f"{key} reason" for key in sorted(omitted)], corner, variant, cells)
    return added, removed


def test_every_left_out_arc_listed_matches():
    omitted = {EBUFN_DISABLE, EINVP_COMBINATIONAL}

    assert compare(omitted, rows(EINVP_COMBINATIONAL, EBUFN_DISABLE), CORNER, VARIANT, CELLS) == ([], [])


def test_left_out_arcs_without_a_row_come_back_sorted():
    omitted = {EINVP_DISABLE, EBUFN_ENABLE, EBUFN_DISABLE}

    unlisted, stale = compare(omitted, rows(EINVP_DISABLE), CORNER, VARIANT, CELLS)

    assert unlisted == [EBUFN_DISABLE, EBUFN_ENABLE]
    assert stale == []


def test_rows_for_written_arcs_come_back_sorted():
    omitted = {EBUFN_DISABLE}

    unlisted, stale = compare(omitted, rows(EINVP_CELL, EBUFN_DISABLE, EINVP_COMBINATIONAL), CORNER, VARIANT, CELLS)

    assert unlisted == []
    assert stale == [EINVP_CELL, EINVP_COMBINATIONAL]


def test_rows_outside_this_corner_and_variant_are_ignored():
    others = rows(
        "disable:sky130_fd_sc_hd__ebufn_1/ss_100C_1v60/plain",
        "offgrid:sky130_fd_sc_hd__einvp_1.combinational/ff_n40C_1v95/plain",
        "disable:sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/extracted",
        "cell:sky130_fd_sc_hd__einvp_1/tt_025C_1v80/plain_extracted",
    )

    assert compare(set(), others, CORNER, VARIANT, CELLS) == ([], [])


def test_unbuilt_rows_are_ignored():
    unbuilt = rows(
        "unbuilt:disable:estimator",
        "unbuilt:corners:ss_100C_1v60",
        "unbuilt:disable:sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/plain",
    )

    assert compare({EBUFN_DISABLE}, unbuilt | rows(EBUFN_DISABLE), CORNER, VARIANT, CELLS) == ([], [])


def test_left_out_arc_with_a_row_of_another_corner_is_unlisted():
    listed = rows("disable:sky130_fd_sc_hd__ebufn_1/ss_100C_1v60/plain")

    assert compare({EBUFN_DISABLE}, listed, CORNER, VARIANT, CELLS) == ([EBUFN_DISABLE], [])


def test_rows_of_cells_outside_the_set_are_ignored():
    others = rows(
        "disable:sky130_fd_sc_hd__ebufn_8/tt_025C_1v80/plain",
        "offgrid:sky130_fd_sc_hd__einvn_4.three_state_enable/tt_025C_1v80/plain",
        "cell:sky130_fd_sc_hd__einvp_8/tt_025C_1v80/plain",
    )

    assert compare(set(), others, CORNER, VARIANT, CELLS) == ([], [])


def test_row_of_a_cell_in_the_set_is_stale_when_written():
    listed = rows("offgrid:sky130_fd_sc_hd__einvp_1.three_state_enable/tt_025C_1v80/plain")

    assert compare(set(), listed, CORNER, VARIANT, CELLS) == ([], sorted(listed))


def test_left_out_arc_of_a_cell_outside_the_set_is_added_and_its_old_row_kept():
    omitted = {"disable:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/plain"}

    assert compare(omitted, rows(*omitted), CORNER, VARIANT, CELLS) == (sorted(omitted), [])


def test_cell_is_read_from_each_kind_of_row():
    assert row_cell("disable:sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/plain") == "sky130_fd_sc_hd__ebufn_1"
    assert row_cell("offgrid:sky130_fd_sc_hd__einvp_8.combinational/tt_025C_1v80/plain") == "sky130_fd_sc_hd__einvp_8"
    assert row_cell("cell:sky130_fd_sc_hd__einvn_4/tt_025C_1v80/plain") == "sky130_fd_sc_hd__einvn_4"


# rewriting

def test_rows_of_the_scope_are_replaced_in_place_and_others_kept():
    text = f"miss:tests:first a reason\n{EBUFN_DISABLE} old reason\n{EINVP_CELL} old cell\nunbuilt:audit:second another\n"

    written, added, removed = rewrite(text, [f"{EINVP_DISABLE} new reason"], CORNER, VARIANT, CELLS)

    assert written == f"miss:tests:first a reason\n{EINVP_DISABLE} new reason\nunbuilt:audit:second another\n"
    assert (added, removed) == ([EINVP_DISABLE], [EINVP_CELL, EBUFN_DISABLE])


def test_new_rows_follow_the_last_left_out_row_of_other_scopes():
    other = "disable:sky130_fd_sc_hd__ebufn_1/ss_100C_1v60/plain old"
    text = f"{other}\nunbuilt:audit:second another\n"

    written, _, _ = rewrite(text, [f"{EBUFN_DISABLE} reason"], CORNER, VARIANT, CELLS)

    assert written == f"{other}\n{EBUFN_DISABLE} reason\nunbuilt:audit:second another\n"


def test_a_reworded_reason_changes_the_text_but_no_key():
    written, added, removed = rewrite(f"{EBUFN_DISABLE} old\n", [f"{EBUFN_DISABLE} new"], CORNER, VARIANT, CELLS)

    assert (written, added, removed) == (f"{EBUFN_DISABLE} new\n", [], [])


@pytest.mark.parametrize(
    "line",
    [
        EBUFN_DISABLE,
        "disable:sky130_fd_sc_hd__ebufn_1/ss_100C_1v60/plain reason",
        "unbuilt:audit:histograms reason",
    ],
)
def test_a_left_out_line_without_a_reason_or_of_another_scope_fails(line):
    with pytest.raises(PendingError, match="is not a row of tt_025C_1v80"):
        rewrite("", [line], CORNER, VARIANT, CELLS)
