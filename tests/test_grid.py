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


# CENTRE INTERVAL OF A CONSTRAINT TABLE
@pytest.mark.parametrize("table, simulated, inside", [
    (100e-12, 100e-12 / 1.03 + 0.001e-12, True), (100e-12, 100e-12 / 1.03 - 0.01e-12, False),
    (100e-12, 100e-12 / 0.97 - 0.001e-12, True), (100e-12, 100e-12 / 0.97 + 0.01e-12, False),
    (-50e-12, -50e-12 / 0.97 + 0.001e-12, True), (-50e-12, -50e-12 / 0.97 - 0.01e-12, False),
    (-50e-12, -50e-12 / 1.03 - 0.001e-12, True), (-50e-12, -50e-12 / 1.03 + 0.01e-12, False),
    (20e-12, 19.001e-12, True), (20e-12, 18.99e-12, False), (20e-12, 20.999e-12, True), (20e-12, 21.01e-12, False),
])
def test_bound_interval_holds_the_simulated_values_that_meet_the_bound(table, simulated, inside):
    least, greatest = grid.bound_interval(table)
    assert (least <= simulated <= greatest) is inside
    assert (grid.centre_miss(table, simulated) is None) is inside


# PREDICTION FROM NEIGHBOURS
def test_quadratic_is_exact_for_a_parabola_along_each_axis_off_the_grid():
    index_1, index_2 = [1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 50.0]

    def shape(x, y):
        return 1 + 2 * x - 0.3 * x * x + 0.01 * y * y - 0.05 * x * y + 0.002 * x * x * y

    values = [[shape(x, y) for y in index_2] for x in index_1]
    assert len({values[0][0], values[0][-1], values[-1][0], values[-1][-1]}) == 4
    for x, y in ((1.5, 13.0), (6.0, 40.0), (3.0, 12.0)):
        assert grid.quadratic(index_1, index_2, values, x, y) == pytest.approx(shape(x, y))
    # a straight line would read the bend wrong
    assert grid.bilinear(index_1, index_2, values, 6.0, 40.0) != pytest.approx(shape(6.0, 40.0), rel=1e-3)


def test_quadratic_on_two_points_is_a_straight_line():
    assert grid.quadratic([1.0, 3.0], [0.0], [[2.0], [6.0]], 2.5, 0.0) == pytest.approx(5.0)


def test_quadratic_refuses_a_table_of_the_wrong_shape():
    with pytest.raises(ValueError):
        grid.quadratic(INDEX_1, INDEX_2[:2], VALUES, 2.0, 15.0)


# AXES OF A MISSED CELL
def bent(along_1, along_2):
    index_1, index_2 = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    return index_1, index_2, [[along_1 * x * x + along_2 * y * y + x + y for y in index_2] for x in index_1]


@pytest.mark.parametrize("along_1, along_2, expected", [
    (1.0, 0.0, (True, False)), (0.0, 1.0, (False, True)),
    (1.0, 0.0004, (True, False)), (0.0004, 1.0, (False, True)),
    (1.0, 0.01, (True, True)), (0.0, 0.0, (True, True)),
])
def test_a_missed_cell_is_split_along_the_axes_whose_bend_explains_it(along_1, along_2, expected):
    index_1, index_2, values = bent(along_1, along_2)
    assert grid.split_axes(index_1, index_2, values, 1, 1) == expected


def test_the_split_follows_the_larger_bend_in_both_orders():
    # a bend of 1 along axis 1 over a 2-wide cell is 0.5; 0.0025 along axis 2 over a 20-wide cell is 0.125
    index_1, index_2, values = bent(1.0, 0.0025)
    assert grid.split_axes(index_1, index_2, values, 1, 1) == (True, False)
    transposed = [list(column) for column in zip(*values)]
    assert grid.split_axes(index_2, index_1, transposed, 1, 1) == (False, True)


def test_insert_axes_adds_midpoints_only_where_asked():
    new_1, new_2 = grid.insert_axes(INDEX_1, INDEX_2, [(1, 0, True, False), (0, 1, False, True)])
    assert new_1 == [1.0, 2.0, 3.0, 4.0]
    assert new_2 == [10.0, 20.0, 35.0, 50.0]


def test_a_bend_that_the_search_brackets_alone_can_give_counts_as_none_in_both_orders():
    # 0.9 ps of bracket on the middle point of an uneven axis fakes a bend of 3.9 ps over its long interval,
    # beside a bend of 5.7 ps along the other axis, 1.4 ps of it beyond what 1 ps of bracket can give
    slews = [5e-12, 86.6e-12, 1500e-12]
    straight = [40e-12 + 0.01 * (slew - 5e-12) for slew in slews]
    bumped = [straight[0], straight[1] + 0.9e-12, straight[2]]
    bent = [0.0, 20e-12, 20e-12 + 1413.4 / 81.6 * 20e-12 * 0.93]
    values = [[bumped[i] + bent[j] for j in range(3)] for i in range(3)]
    assert grid.split_axes(slews, slews, values, 1, 1) == (False, True)
    transposed = [list(column) for column in zip(*values)]
    assert grid.split_axes(slews, slews, transposed, 1, 1) == (True, False)
    # without the allowance the bump splits the cell along both axes
    assert grid.split_axes(slews, slews, values, 1, 1, spread=0.0) == (True, True)
