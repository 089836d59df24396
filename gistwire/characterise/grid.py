import bisect
import math

import numpy as np

POINTS_PER_AXIS = 8
FIRST_SLEW = 5e-12          # s
FIRST_LOAD = 0.5e-15        # F
CENTRE_PERCENT = 3.0
CENTRE_SECONDS = 1e-12
REFINE_ROUNDS = 4


def log_axis(first, last, count=POINTS_PER_AXIS):
    if not (0 < first < last):
        raise ValueError(f"axis from {first} to {last} is empty")
    return [float(value) for value in np.geomspace(first, last, count)]


def bilinear(index_1, index_2, values, x, y):
    """Bilinear lookup inside the table, as a Liberty reader does between grid points."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"table of shape {values.shape} does not fit indices {len(index_1)} x {len(index_2)}")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise ValueError(f"({x}, {y}) lies outside the table")
    i = min(max(bisect.bisect_right(list(index_1), x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(list(index_2), y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def centres(index_1, index_2):
    """Midpoint of every grid cell in both axes at once, with its cell's position."""
    return [((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2, i, j)
            for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def centre_miss(table_value, simulated):
    """Signed error of the table at a centre when it misses the bound, else None."""
    error = table_value - simulated
    if abs(error) > max(CENTRE_PERCENT / 100 * abs(simulated), CENTRE_SECONDS):
        return error
    return None


def insert_through(index_1, index_2, missed):
    """New indices with a point through the centre of every missed cell."""
    new_1 = sorted(set(index_1) | {(index_1[i] + index_1[i + 1]) / 2 for i, _ in missed})
    new_2 = sorted(set(index_2) | {(index_2[j] + index_2[j + 1]) / 2 for _, j in missed})
    return new_1, new_2


def slowest(candidates):
    """The largest value and the position of the state that gave it; ties go to the first."""
    if not candidates:
        raise ValueError("no sensitising state was simulated")
    best = 0
    for position, value in enumerate(candidates):
        if value > candidates[best]:
            best = position
    return candidates[best], best


def bound_interval(value, percent=CENTRE_PERCENT, seconds=CENTRE_SECONDS):
    """Least and greatest simulated value from which a table value lies within percent or seconds, for either
    sign; by default the centre bound."""
    share = percent / 100
    if value >= 0:
        least, greatest = value / (1 + share), value / (1 - share)
    else:
        least, greatest = value / (1 - share), value / (1 + share)
    return min(value - seconds, least), max(value + seconds, greatest)


def _lagrange(index, values, x):
    """Value at x of the parabola through the three index points nearest x, or the line through two."""
    index = list(index)
    if len(index) < 3:
        return float(np.interp(x, index, values))
    nearest = sorted(range(len(index)), key=lambda position: (abs(index[position] - x), position))[:3]
    total = 0.0
    for position in nearest:
        weight = 1.0
        for other in nearest:
            if other != position:
                weight *= (x - index[other]) / (index[position] - index[other])
        total += weight * values[position]
    return total


def quadratic(index_1, index_2, values, x, y):
    """Value at (x, y) of the parabolas through the three nearest index points along each axis in turn."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"table of shape {values.shape} does not fit indices {len(index_1)} x {len(index_2)}")
    column = [_lagrange(index_2, row, y) for row in values]
    return _lagrange(index_1, column, x)


def _bend(index, values, low, spread):
    """Midpoint error of a straight line over the interval from index[low], from the bend of its neighbours.

    Each value may lie up to spread above the truth, and the second difference of three
    unevenly spaced points magnifies that, so the bend counts only beyond what spread alone
    can give.
    """
    errors = []
    width = index[low + 1] - index[low]
    for first in (low - 1, low):
        if first < 0 or first + 2 >= len(index):
            continue
        x0, x1, x2 = index[first:first + 3]
        y0, y1, y2 = values[first:first + 3]
        second = 2 * ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
        noise = 2 * spread * (1 / (x2 - x1) + 1 / (x1 - x0)) / (x2 - x0)
        errors.append(max(abs(second) - noise, 0.0) * width ** 2 / 8)
    return max(errors, default=math.inf)


def split_axes(index_1, index_2, values, i, j, spread=CENTRE_SECONDS):
    """Axes through which a missed cell is split: each whose bend explains at least half the other's.

    spread is how far a value may lie from the truth. A cell whose bend shows along neither
    axis is split through both.
    """
    values = np.asarray(values, dtype=float)
    along_1 = max(_bend(index_1, values[:, column], i, spread) for column in (j, j + 1))
    along_2 = max(_bend(index_2, values[row], j, spread) for row in (i, i + 1))
    if along_1 == along_2 == 0:
        return True, True
    return along_1 >= along_2 / 2, along_2 >= along_1 / 2


def insert_axes(index_1, index_2, splits):
    """New indices with a midpoint through every cell and axis asked for; splits holds (i, j, along_1, along_2)."""
    new_1 = sorted(set(index_1) | {(index_1[i] + index_1[i + 1]) / 2 for i, _, along_1, _ in splits if along_1})
    new_2 = sorted(set(index_2) | {(index_2[j] + index_2[j + 1]) / 2 for _, j, _, along_2 in splits if along_2})
    return new_1, new_2
