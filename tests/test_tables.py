import numpy as np
import pytest

from unfloat_audit.tables import TableError, interpolate, interpolate_1d_rows

SLEWS = [0.1, 0.3, 0.7, 1.5]
LOADS = [1.0, 2.0, 5.0]

# no two corners equal and no cell a plane, so a swapped weight shows
VALUES = [
    [1.0, 2.0, 4.0],
    [1.5, 3.0, 6.5],
    [2.5, 4.5, 9.0],
    [4.0, 7.5, 15.0],
]


def test_bilinear_off_grid_in_the_last_interval_of_both_axes():
    # slew 1.3 lies 0.75 of the way from 0.7 to 1.5, load 4.4 lies 0.8 of the way from 2 to 5
    low = 4.5 + 0.8 * (9.0 - 4.5)
    high = 7.5 + 0.8 * (15.0 - 7.5)
    expected = low + 0.75 * (high - low)

    assert expected == pytest.approx(12.15)
    assert interpolate(SLEWS, LOADS, VALUES, 1.3, 4.4) == pytest.approx(expected, rel=1e-12)


def test_bilinear_off_grid_in_the_first_interval_of_both_axes():
    # slew 0.2 lies half way from 0.1 to 0.3, load 1.25 a quarter of the way from 1 to 2
    low = 1.0 + 0.25 * (2.0 - 1.0)
    high = 1.5 + 0.25 * (3.0 - 1.5)
    expected = low + 0.5 * (high - low)

    assert interpolate(SLEWS, LOADS, VALUES, 0.2, 1.25) == pytest.approx(expected, rel=1e-12)


def test_bilinear_weights_follow_each_axis_not_the_other():
    along_slew = interpolate(SLEWS, LOADS, VALUES, 1.1, 1.0)
    along_load = interpolate(SLEWS, LOADS, VALUES, 0.1, 3.5)

    assert along_slew == pytest.approx(2.5 + 0.5 * (4.0 - 2.5))
    assert along_load == pytest.approx(2.0 + 0.5 * (4.0 - 2.0))


def test_bilinear_returns_each_grid_value_exactly():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert interpolate(SLEWS, LOADS, VALUES, slew, load) == VALUES[i][j]


@pytest.mark.parametrize(
    "slew, load",
    [
        (np.nextafter(0.1, 0.0), 2.0),
        (np.nextafter(1.5, 2.0), 2.0),
        (0.3, np.nextafter(1.0, 0.0)),
        (0.3, np.nextafter(5.0, 6.0)),
    ],
    ids=["below first slew", "above last slew", "below first load", "above last load"],
)
def test_bilinear_just_outside_the_range_fails(slew, load):
    with pytest.raises(TableError, match="outside the axis"):
        interpolate(SLEWS, LOADS, VALUES, slew, load)


@pytest.mark.parametrize(
    "slews, loads",
    [
        ([0.1, 0.7, 0.3, 1.5], LOADS),
        (SLEWS, [1.0, 5.0, 2.0]),
        ([0.1, 0.3, 0.3, 1.5], LOADS),
    ],
    ids=["slews unsorted", "loads unsorted", "slew repeated"],
)
def test_bilinear_on_an_axis_that_is_not_increasing_fails(slews, loads):
    with pytest.raises(TableError, match="not strictly increasing"):
        interpolate(slews, loads, VALUES, 0.5, 1.5)


def test_bilinear_on_a_single_point_axis_fails():
    with pytest.raises(TableError, match="two or more points"):
        interpolate([0.1], LOADS, [VALUES[0]], 0.1, 1.5)


def test_bilinear_on_a_table_that_does_not_match_its_indices_fails():
    with pytest.raises(TableError, match="does not match"):
        interpolate(SLEWS, LOADS, np.transpose(VALUES), 0.5, 1.5)

    with pytest.raises(TableError, match="does not match"):
        interpolate(SLEWS, LOADS, [row[:2] for row in VALUES], 0.5, 1.5)


def test_bilinear_at_a_missing_value_fails():
    with pytest.raises(TableError):
        interpolate(SLEWS, LOADS, VALUES, float("nan"), 2.0)


def test_rows_in_the_last_interval():
    row = interpolate_1d_rows(SLEWS, VALUES, 1.1)

    np.testing.assert_allclose(row, [2.5 + 0.5 * 1.5, 4.5 + 0.5 * 3.0, 9.0 + 0.5 * 6.0], rtol=1e-12)


def test_rows_on_grid_points():
    np.testing.assert_array_equal(interpolate_1d_rows(SLEWS, VALUES, 0.3), VALUES[1])
    np.testing.assert_array_equal(interpolate_1d_rows(SLEWS, VALUES, 1.5), VALUES[3])


def test_rows_outside_the_axis_fail():
    with pytest.raises(TableError):
        interpolate_1d_rows(SLEWS, VALUES, np.nextafter(1.5, 2.0))


def test_rows_that_do_not_match_the_axis_fail():
    with pytest.raises(TableError):
        interpolate_1d_rows(SLEWS[:3], VALUES, 0.5)
