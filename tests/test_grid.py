import pytest

from gistwire.characterise import grid


# TABLE WITH FOUR UNEQUAL CORNERS
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0]
VALUES = [[1.0, 3.0, 4.0],
          [2.0, 7.0, 11.0],
          [5.0, 6.0, 17.0]]


def by_hand(x0, x1, y0, y1, q00, q10, q01, q11, x, y):
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return q00 * (1 - u) * (1 - v) + q10 * u * (1 - v) + q01 * (1 - u) * v + q11 * u * v


def test_bilinear_on_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert grid.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_bilinear_off_grid_in_both_axes():
    value = grid.bilinear(INDEX_1, INDEX_2, VALUES, 1.25, 17.0)
    assert value == pytest.approx(by_hand(1, 2, 10, 20, 1.0, 2.0, 3.0, 7.0, 1.25, 17.0))
    assert value == pytest.approx(3.175)


def test_bilinear_in_the_last_interval():
    # last interval of both axes, where the four corners are 7, 11, 6 and 17
    value = grid.bilinear(INDEX_1, INDEX_2, VALUES, 3.0, 40.0)
    assert value == pytest.approx(by_hand(2, 4, 20, 50, 7.0, 6.0, 11.0, 17.0, 3.0, 40.0))
    assert value == pytest.approx(11.5)
    # transposed axes would read the wrong corners
    assert value != pytest.approx(by_hand(2, 4, 20, 50, 7.0, 11.0, 6.0, 17.0, 3.0, 40.0))


def test_bilinear_refuses_points_outside():
    with pytest.raises(ValueError):
        grid.bilinear(INDEX_1, INDEX_2, VALUES, 4.5, 20.0)
    with pytest.raises(ValueError):
        grid.bilinear(INDEX_1, INDEX_2, VALUES, 2.0, 5.0)


def test_bilinear_refuses_a_table_of_the_wrong_shape():
    with pytest.raises(ValueError):
        grid.bilinear(INDEX_1, INDEX_2[:2], VALUES, 2.0, 15.0)


def test_log_axis_ends_exactly_at_its_bounds():
    axis = grid.log_axis(5e-12, 1.5e-9)
    assert len(axis) == 8
    assert axis[0] == 5e-12 and axis[-1] == 1.5e-9
    assert all(b / a == pytest.approx(axis[1] / axis[0]) for a, b in zip(axis, axis[1:]))


def test_centres_are_midpoints_of_every_cell():
    points = grid.centres(INDEX_1, INDEX_2)
    assert len(points) == 4
    assert (1.5, 15.0, 0, 0) in points
    assert (3.0, 35.0, 1, 1) in points


def test_centre_bound_just_past_three_percent():
    assert grid.centre_miss(103.0, 100.0) is None
    assert grid.centre_miss(103.01, 100.0) == pytest.approx(3.01)
    assert grid.centre_miss(96.99, 100.0) == pytest.approx(-3.01)


def test_centre_bound_just_past_one_picosecond():
    # 3% of 20 ps is 0.6 ps, so the picosecond governs
    assert grid.centre_miss(21.0e-12, 20.0e-12) is None
    assert grid.centre_miss(21.01e-12, 20.0e-12) is not None


def test_slowest_state_wins_in_both_orders():
    assert grid.slowest([40e-12, 55e-12]) == (55e-12, 1)
    assert grid.slowest([55e-12, 40e-12]) == (55e-12, 0)
    assert grid.slowest([-3e-12, -1e-12]) == (-1e-12, 1)


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        grid.slowest([])


def test_insert_through_adds_the_missed_midpoints():
    new_1, new_2 = grid.insert_through(INDEX_1, INDEX_2, {(1, 0)})
    assert new_1 == [1.0, 2.0, 3.0, 4.0]
    assert new_2 == [10.0, 15.0, 20.0, 50.0]
