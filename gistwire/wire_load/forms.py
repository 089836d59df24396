import math
import statistics
from collections import Counter, defaultdict
from dataclasses import dataclass
from fractions import Fraction

import numpy

from .model import WireLoadError

# The list is fixed before any form is scored, and its order breaks a tie in the cross-validation.
FORMS = {
    "a": "pooled median per fanout",
    "b": "design-weighted median per fanout",
    "c": "design-weighted median made non-decreasing",
    "d": "C = a f^b per class, fitted to (b)",
    "e": "C = a f^b A^c per twin, over every training block",
}
ENTRY_NETS = 10         # nets behind an entry
ENTRY_DESIGNS = 3       # designs behind an entry of a weighted form
DESIGN_NETS = 10        # a design with this many nets at a fanout weighs one
POWER_FANOUTS = 3       # fanouts behind a power-law fit


@dataclass
class Entry:
    fanout: int
    nets: int
    designs: int
    weight: float       # designs' weight behind the entry
    capacitance: float  # F


@dataclass(frozen=True)
class Surface:
    """C = scale * fanout^fanout_exponent * area^area_exponent, in F with area in um2."""
    scale: float
    fanout_exponent: float
    area_exponent: float
    points: int
    fanouts: int

    def capacitance(self, fanout, area):
        return self.scale * fanout ** self.fanout_exponent * area ** self.area_exponent

    def slope(self, fanout, area):
        """dC/dfanout in F."""
        return self.fanout_exponent * self.capacitance(fanout, area) / fanout


# DESIGN WEIGHTS

def net_weights(rows):
    """Weight of each net at one fanout: a design with n nets there weighs min(n, 10)/10, spread evenly.

    Fractions keep a tie at exactly half the weight exact."""
    counts = Counter(row.design for row in rows)
    return [Fraction(min(counts[row.design], DESIGN_NETS), DESIGN_NETS * counts[row.design]) for row in rows]


def weighted_median(values, weights):
    """The value where the running weight passes half the total; a tie at exactly half takes the midpoint."""
    if not values or len(values) != len(weights):
        raise WireLoadError(f"weighted median of {len(values)} values and {len(weights)} weights")
    if any(not weight > 0 for weight in weights):
        raise WireLoadError("weighted median with a weight that is not positive")
    pairs = sorted(zip(values, weights))
    half = sum(weights) / 2
    running = 0
    for index, (value, weight) in enumerate(pairs):
        running += weight
        if running == half:
            return (value + pairs[index + 1][0]) / 2
        if running > half:
            return value
    raise AssertionError("the running weight never passed half the total")


def design_ratio(rows, numerator):
    """Per-um figure with every design weighing alike: each design's sum over its own route length, averaged."""
    by_design = defaultdict(list)
    for row in rows:
        by_design[row.design].append(row)
    ratios = []
    for design, members in sorted(by_design.items()):
        length = sum(row.length_um for row in members)
        if not length > 0:
            raise WireLoadError(f"design {design} has {len(members)} nets with {length:g} um of global route")
        ratios.append(sum(numerator(row) for row in members) / length)
    return sum(ratios) / len(ratios)


# PER-FANOUT FORMS

def _by_fanout(rows):
    by_fanout = defaultdict(list)
    for row in rows:
        by_fanout[row.fanout].append(row)
    return dict(sorted(by_fanout.items()))


def pooled_entries(rows):
    """Form (a): the plain median at every fanout with ENTRY_NETS nets."""
    entries = []
    for fanout, members in _by_fanout(rows).items():
        if len(members) >= ENTRY_NETS:
            designs = len({row.design for row in members})
            entries.append(Entry(fanout, len(members), designs, float(designs),
                                 statistics.median(row.wire_capacitance_fF for row in members) * 1e-15))
    return entries


def weighted_entries(rows):
    """Form (b): the design-weighted median at every fanout with ENTRY_NETS nets from ENTRY_DESIGNS designs."""
    entries = []
    for fanout, members in _by_fanout(rows).items():
        designs = len({row.design for row in members})
        if len(members) < ENTRY_NETS or designs < ENTRY_DESIGNS:
            continue
        weights = net_weights(members)
        value = weighted_median([row.wire_capacitance_fF for row in members], weights)
        entries.append(Entry(fanout, len(members), designs, float(sum(weights)), value * 1e-15))
    return entries


def pooled_violators(entries):
    """Form (c): adjacent entries that fall are pooled into their weighted mean; no entry is added."""
    blocks = []     # [weight, mean, count of entries]
    for entry in entries:
        blocks.append([entry.weight, entry.capacitance, 1])
        while len(blocks) > 1 and blocks[-2][1] > blocks[-1][1]:
            weight, mean, count = blocks.pop()
            before = blocks[-1]
            total = before[0] + weight
            before[1] = (before[0] * before[1] + weight * mean) / total
            before[0], before[2] = total, before[2] + count
    values = [mean for _, mean, count in blocks for _ in range(count)]
    return [Entry(entry.fanout, entry.nets, entry.designs, entry.weight, value)
            for entry, value in zip(entries, values)]


# POWER LAWS

def _least_squares(columns, targets, weights):
    matrix = numpy.column_stack(columns) * numpy.sqrt(weights)[:, None]
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, numpy.asarray(targets) * numpy.sqrt(weights), rcond=None)
    if rank < len(columns):
        raise WireLoadError("the power-law fit is singular")
    return solution


def power_law(entries, name="class"):
    """Form (d): a and b of C = a f^b, by weighted least squares on log C against log f."""
    if len({entry.fanout for entry in entries}) < POWER_FANOUTS:
        raise WireLoadError(f"{name}: a power law needs entries at {POWER_FANOUTS} fanouts, "
                            f"found {[entry.fanout for entry in entries]}")
    fanouts = numpy.array([entry.fanout for entry in entries], dtype=float)
    values = numpy.array([entry.capacitance for entry in entries])
    if not (values > 0).all():
        raise WireLoadError(f"{name}: a power law needs positive capacitance at every entry")
    intercept, exponent = _least_squares([numpy.ones_like(fanouts), numpy.log(fanouts)], numpy.log(values),
                                         numpy.array([entry.weight for entry in entries]))
    if not exponent > 0:
        raise WireLoadError(f"{name}: fitted fanout exponent {exponent:.4g} is not positive")
    return Surface(math.exp(intercept), float(exponent), 0.0, len(entries), len(entries))


def block_points(rows, area):
    """Form (e)'s points of one block: (fanout, area, median C, weight) at each fanout with ENTRY_NETS nets."""
    return [(fanout, area, statistics.median(row.wire_capacitance_fF for row in members) * 1e-15,
             min(len(members), DESIGN_NETS) / DESIGN_NETS)
            for fanout, members in _by_fanout(rows).items() if len(members) >= ENTRY_NETS]


def power_surface(points_by_design, name="twin"):
    """Form (e): C = a f^b A^c over the blocks' points, each design's points scaled to one weight."""
    fanouts, areas, values, weights = [], [], [], []
    for design, points in sorted(points_by_design.items()):
        total = sum(weight for *_, weight in points)
        if not total > 0:
            continue
        for fanout, area, value, weight in points:
            fanouts.append(fanout)
            areas.append(area)
            values.append(value)
            weights.append(weight / total)
    if len(set(fanouts)) < POWER_FANOUTS:
        raise WireLoadError(f"{name}: a power surface needs points at {POWER_FANOUTS} fanouts, found "
                            f"{sorted(set(fanouts))}")
    if len(set(areas)) < 2:
        raise WireLoadError(f"{name}: a power surface needs blocks of two areas or more")
    if not all(value > 0 and area > 0 for value, area in zip(values, areas)):
        raise WireLoadError(f"{name}: a power surface needs positive capacitance and area at every point")
    intercept, fanout_exponent, area_exponent = _least_squares(
        [numpy.ones(len(fanouts)), numpy.log(fanouts), numpy.log(areas)], numpy.log(values), numpy.array(weights))
    if not fanout_exponent > 0:
        raise WireLoadError(f"{name}: fitted fanout exponent {fanout_exponent:.4g} is not positive")
    return Surface(math.exp(intercept), float(fanout_exponent), float(area_exponent), len(values), len(set(fanouts)))


def power_entries(rows, surface, area, last):
    """Entries of a power law at every fanout from 1 to last, each with the nets and designs found there."""
    by_fanout = _by_fanout(rows)
    entries = []
    for fanout in range(1, last + 1):
        members = by_fanout.get(fanout, [])
        weight = float(sum(net_weights(members))) if members else 0.0
        entries.append(Entry(fanout, len(members), len({row.design for row in members}), weight,
                             surface.capacitance(fanout, area)))
    return entries
