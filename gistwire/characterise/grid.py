import bisect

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
