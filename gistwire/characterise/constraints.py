import math
from dataclasses import dataclass, field

import numpy as np

from ..cells import FlopState, latch_levels, subcircuit_ports
from ..errors import GistwireError
from ..spice.runner import DeckJob, run_jobs, template, worker_count
from . import grid
from .combinational import MAX_STEP, SETTLE_FLOOR, SETTLED_FRACTION, START, STEP_FRACTION, _number, deck_fields

POINTS = 3                      # per table axis
MAX_STEPS = 24                  # simulations per bisection, probes and growth included
BRACKET_SECONDS = 1e-12
BRACKET_FRACTION = 0.05         # of the larger end of the bracket
DEGRADE = 1.10                  # a capture may take this share of the reference clock-to-output delay
HOLD_FRACTION = 0.10            # of the supply: level the output must keep or end within
LONG = 1e-9                     # s, between the two edges of a reference capture
REFERENCE_TAIL = 0.6e-9         # s, simulated after the reference edge of a reference capture
CEILING = 5e-9                  # s, largest value a search tries
LOAD = grid.FIRST_LOAD
FIRST_GROWTH = 4e-12            # s
RETRIES = 2                     # finer steps tried after a timestep failure
RAMP_FRACTION = 10              # steps per input ramp; the output edge keeps STEP_FRACTION
AIM_FRACTION = 0.4              # of the closing width, past a secant estimate
REACH_FRACTION = 0.9            # of the closing width, from an end the estimate lies close to
MARGIN_FRACTION = 0.1           # of the closing width, least distance of a trial from either end
NO_CROSSING = -1                # s, printed when Q never reaches the output threshold
NEAR_FRACTION = 0.25            # of the margin: least delay Q adds to the reference for a usable figure
REFINE_ROUNDS = 8               # rounds of centre checks and insertion on a constraint table
START_FRACTION = 0.45           # of the closing width, each side of a predicted value
LEAST_HALF = 0.05e-12           # s, least half-width of a bracket around a predicted value
CLOCKING_SLEW = 100e-12         # s, of the edges that clock the stored value in
CLOCKING_LEAD = 1.5e-9          # s, from the capturing edge to the start of the first timed ramp
CLOCKING_WIDTH = 0.3e-9         # s, of the capturing clock pulse
DATA_AFTER = 0.5e-9             # s, from the capturing edge to D's move to its held level
SOURCES = ("a", "b", "c", "d")  # series sources of each input: two timed edges, two clocking edges


class BisectionError(GistwireError):
    pass


# BISECTION
class Search:
    """Least passing value of one constraint point, where every larger value passes.

    It probes the starting bracket and widens whichever end is wrong by a doubling step.
    Each trial's lateness, where it can be measured, gives a figure that falls through zero
    at the boundary. Two figures on one side give a secant step, in the widening phase too,
    and figures at both ends of the bracket a regula falsi step with the Illinois change.
    Where no two figures serve, or a secant step did not halve the bracket, the trial
    halves it. The search ends when the bracket is below both BRACKET_SECONDS and
    BRACKET_FRACTION of its larger end. Every simulation counts towards MAX_STEPS. A search
    that runs out of steps or never passes records its error and gives no value.
    """

    def __init__(self, low, high, label, floor=-CEILING, ceiling=CEILING, growth=None, margin=None,
                 least_growth=FIRST_GROWTH):
        if not low < high:
            raise ValueError(f"{label}: bracket [{low}, {high}] is empty")
        self.label = label
        self.low, self.high = low, high
        self.floor, self.ceiling = floor, ceiling
        self.failing = None         # largest value seen to fail
        self.passing = None         # least value seen to pass
        self.growth = max(high - low, least_growth, growth or 0.0)
        self.steps = 0
        self.error = None
        self.margin = margin        # s, deadline less the reference clock-to-output delay
        self.figures = {}           # value -> figure of its lateness, where it could be measured
        self.kept = []              # end kept by each step inside the bracket: "fail" or "pass"
        self.halve_next = False

    @property
    def done(self):
        return self.error is not None or (self.failing is not None and self.passing is not None
                                          and closed(self.failing, self.passing))

    @property
    def bracket(self):
        return self.failing, self.passing

    @property
    def value(self):
        if self.error is not None:
            raise BisectionError(self.error)
        if not self.done:
            raise BisectionError(f"{self.label}: search has not finished")
        return self.passing

    def next(self):
        """The next value to simulate, or None when the search is over."""
        if self.done:
            return None
        if self.steps >= MAX_STEPS:
            self.error = (f"{self.label}: bracket [{_ps(self.failing)}, {_ps(self.passing)}] ps did not close "
                          f"in {MAX_STEPS} steps")
            return None
        if self.passing is None:
            if self.high > self.ceiling:
                self.error = f"{self.label}: fails at every value up to {_ps(self.ceiling)} ps"
                return None
            # a secant on the late captures may reach past the boundary sooner than the doubling step
            guess = self.one_side(self.failing, late=True)
            if guess is not None and self.failing < guess + self.aim(guess) < self.high:
                return guess + self.aim(guess)
            return self.high
        if self.failing is None:
            if self.low < self.floor:
                self.error = f"{self.label}: passes at every value down to {_ps(self.floor)} ps"
                return None
            guess = self.one_side(self.passing, late=False)
            if guess is not None and self.low < guess - self.aim(guess) < self.passing:
                return guess - self.aim(guess)
            return self.low
        return self.inside()

    @staticmethod
    def aim(value):
        """How far past an estimate a trial goes, so that a good estimate lands on the far side."""
        return AIM_FRACTION * closing_width(value, value)

    def inside(self):
        """Next trial inside a bracket that holds a pass and a fail."""
        failing, passing = self.failing, self.passing
        middle = (failing + passing) / 2
        estimate = None if self.halve_next else self.estimate()
        if estimate is None:
            return middle
        # An estimate close to one end puts the trial just within closing reach of that end.
        # Otherwise the trial goes a little past the estimate towards the farther end, so
        # that it moves that end and a good estimate closes the bracket in two trials.
        width = closing_width(failing, passing)
        if passing - estimate <= (REACH_FRACTION - AIM_FRACTION) * width:
            value = passing - REACH_FRACTION * width
        elif estimate - failing <= (REACH_FRACTION - AIM_FRACTION) * width:
            value = failing + REACH_FRACTION * width
        elif estimate - failing > passing - estimate:
            value = estimate - AIM_FRACTION * width
        else:
            value = estimate + AIM_FRACTION * width
        margin = min(MARGIN_FRACTION * width, (passing - failing) / 4)
        return min(max(value, failing + margin), passing - margin)

    def estimate(self):
        """Where the lateness crosses zero, or None where no two figures give it."""
        failing, passing = self.failing, self.passing
        late, early = self.figures.get(failing), self.figures.get(passing)
        if late is not None and early is not None:
            # Illinois: an end kept by the last two steps counts its figure at half
            if self.kept[-2:] == ["fail", "fail"]:
                late /= 2
            elif self.kept[-2:] == ["pass", "pass"]:
                early /= 2
            return (failing * early - passing * late) / (early - late)
        if early is not None:
            estimate = self.one_side(passing, late=False)
        elif late is not None:
            estimate = self.one_side(failing, late=True)
        else:
            return None
        return estimate if estimate is not None and failing < estimate < passing else None

    def one_side(self, end, late):
        """Zero of a secant through the two measured trials nearest the boundary, all late or all in time."""
        if end is None or end not in self.figures:
            return None
        side = sorted(((value, figure) for value, figure in self.figures.items()
                       if (value <= end if late else value >= end)), reverse=late)
        if len(side) < 2:
            return None
        (near, near_figure), (far, far_figure) = side[0], side[1]
        if (near_figure - far_figure) * (far - near) <= 0:
            return None     # the figure must fall as the value rises
        return near - near_figure * (far - near) / (far_figure - near_figure)

    def record(self, value, passed, figure=None):
        """One trial's verdict, with its lateness where it could be measured (s, above zero when late)."""
        self.steps += 1
        bracketed = self.failing is not None and self.passing is not None
        before = None if not bracketed else self.passing - self.failing
        # A figure whose sign disagrees with the verdict says nothing about where the boundary
        # is, and neither does one far on the passing side, where Q keeps its reference delay
        # to within the simulator's noise. Near the boundary the inverse of the delay Q adds
        # to the reference is closer to a straight line in the value than the lateness itself,
        # so the secant works on that.
        if (figure is not None and self.margin is not None and (figure <= 0) == passed
                and figure + self.margin > NEAR_FRACTION * self.margin):
            self.figures[value] = 1 / self.margin - 1 / (figure + self.margin)
        if passed:
            self.passing = value if self.passing is None else min(self.passing, value)
            if self.failing is None:
                self.low = value - self.growth
                self.growth *= 2
        else:
            self.failing = value if self.failing is None else max(self.failing, value)
            if self.passing is None:
                self.high = value + self.growth
                self.growth *= 2
        if bracketed:
            self.kept.append("fail" if passed else "pass")
            # a secant step that did not halve the bracket is followed by a halving step
            self.halve_next = not self.halve_next and self.passing - self.failing > before / 2


def closing_width(failing, passing):
    return min(BRACKET_SECONDS, BRACKET_FRACTION * max(abs(failing), abs(passing)))


def closed(failing, passing):
    width = passing - failing
    return width < BRACKET_SECONDS and width < BRACKET_FRACTION * max(abs(failing), abs(passing))


def _ps(value):
    return "none" if value is None else f"{value * 1e12:.4g}"


def run_searches(searches, simulate):
    """Advance every search one simulation at a time, all together, until each is done.

    simulate takes (search, value) pairs and gives (passed, lateness or None) for each.
    """
    run_points([(index, (), lambda finished, search=search: search) for index, search in enumerate(searches)],
               simulate)


def run_points(points, simulate):
    """Searches of many table points, each started once the points it depends on have finished.

    points holds (key, keys of the points it depends on, start), where start takes the
    searches made so far and returns the point's Search. Every round simulates the next
    value of each search under way, so a lane never waits for other lanes' points.
    Returns the searches by key.
    """
    searches, waiting, active = {}, list(points), []

    def ready(entry):
        return all(other in searches and searches[other].done for other in entry[1])

    while True:
        for entry in list(waiting):
            if ready(entry):
                waiting.remove(entry)
                searches[entry[0]] = entry[2](searches)
                active.append(searches[entry[0]])
        asks = [(search, search.next()) for search in active]
        asks = [(search, value) for search, value in asks if value is not None]
        if not asks:
            # a search that gave up in next() may have let a waiting point start
            if any(ready(entry) for entry in waiting):
                continue
            if waiting:
                raise BisectionError(f"{len(waiting)} points wait for points that never start, first {waiting[0][0]}")
            return searches
        for (search, value), (passed, late) in zip(asks, simulate(asks)):
            search.record(value, passed, late)


def waves(shape):
    """Table points in order of distance from the first, each with the neighbour it starts from."""
    points = [(i, j) for i in range(shape[0]) for j in range(shape[1])]
    order = {}
    for i, j in points:
        order.setdefault(i + j, []).append(((i, j), (i - 1, j) if i else (i, j - 1) if j else None))
    return [order[distance] for distance in sorted(order)]


def prerequisites(shape, point, neighbour):
    """Points whose searches must have finished before this one starts: its neighbour and those
    expected_move reads, so that a point starts from the same bracket whenever it starts."""
    if neighbour is None:
        return ()
    (i, j), (k, m) = point, neighbour
    step = (i - k, j - m)
    wanted = [neighbour, (i, j - 1), (k, m - 1), (k - step[0], m - step[1])]
    inside = [(a, b) for a, b in wanted if 0 <= a < shape[0] and 0 <= b < shape[1] and (a, b) != point]
    return tuple(dict.fromkeys(inside))


def expected_move(searches, lane, point, neighbour):
    """Size of the last finished step in the same direction, to size the first widening of a bracket.

    From (i-1, j) to (i, j) the value is expected to move as it did from (i-1, j-1) to (i, j-1),
    or from (i-2, j) to (i-1, j); along the first row, as it did one point before.
    """
    (i, j), (k, m) = point, neighbour
    step = (i - k, j - m)
    pairs = [((i, j - 1), (k, m - 1)), ((k, m), (k - step[0], m - step[1]))]
    for later, earlier in pairs:
        found = [searches.get((*lane, at)) for at in (later, earlier)]
        if all(search is not None and search.error is None and search.done for search in found):
            return abs(found[0].passing - found[1].passing)
    return None


def prediction(searches, lane, point):
    """Bilinear extrapolation from the three finished points before an inner point, or None.

    It misses the written value by a few picoseconds where the move from the neighbour is tens,
    so a search started around it needs no probe of direction and little widening.
    """
    i, j = point
    if i < 1 or j < 1:
        return None
    found = [searches.get((*lane, at)) for at in ((i - 1, j), (i, j - 1), (i - 1, j - 1))]
    if not all(search is not None and search.error is None and search.done for search in found):
        return None
    return found[0].passing + found[1].passing - found[2].passing


# KINDS OF CONSTRAINT
@dataclass(frozen=True)
class Kind:
    """One table of one constraint group, and how a trial of it is built and judged."""
    timing_type: str        # setup_rising, hold_rising, recovery_rising, removal_rising, min_pulse_width
    pin: str                # constrained pin, where the group is written
    related: str
    table: str              # rise_constraint or fall_constraint
    start: tuple            # bracket of the first point, s
    floor: float = -CEILING

    @property
    def label(self):
        return f"{self.timing_type}_{self.pin}_{self.table}"

    @property
    def pulse(self):
        return self.timing_type == "min_pulse_width"


def kinds(spec):
    clock, data, clear = spec.clock, spec.data, spec.clear
    return [
        Kind("setup_rising", data, clock, "rise_constraint", (-100e-12, 300e-12)),
        Kind("setup_rising", data, clock, "fall_constraint", (-100e-12, 300e-12)),
        Kind("hold_rising", data, clock, "rise_constraint", (-300e-12, 100e-12)),
        Kind("hold_rising", data, clock, "fall_constraint", (-300e-12, 100e-12)),
        Kind("recovery_rising", clear, clock, "rise_constraint", (-100e-12, 300e-12)),
        Kind("removal_rising", clear, clock, "rise_constraint", (-100e-12, 400e-12)),
        Kind("min_pulse_width", clock, clock, "rise_constraint", (10e-12, 400e-12), floor=0.0),
        Kind("min_pulse_width", clock, clock, "fall_constraint", (10e-12, 400e-12), floor=0.0),
        Kind("min_pulse_width", clear, clear, "fall_constraint", (10e-12, 400e-12), floor=0.0),
    ]


@dataclass(frozen=True)
class Edge:
    pin: str
    middle: float           # s, where the ramp crosses half the supply, before placement
    direction: str          # rise or fall
    slew: float             # table index


@dataclass
class Trial:
    """One transient: starting levels, edges, the stored value, and how it is judged."""
    levels: dict            # every input before its first edge, 0 or 1
    edges: list
    stored: int             # Q before the first edge
    reference: Edge         # edge whose capture is timed
    judge: str              # capture, or quiet for a removal
    expect: int             # Q the capture must reach, or keep
    early: bool = False     # a setup: D cannot move Q once the clock edge has closed the master


def clocking(spec, trial_):
    """Levels at time zero and the edges, timed from the capture, that put the stored value in.

    The DC operating point leaves a floating node of the master's feedback at the supply, while
    any clock or reset couples it about 0.4 V above, where it stays through a whole trial and
    asks a falling D for several ps more setup or hold. Every trial therefore first captures its
    stored value with a clock pulse, or clears it with RESET_B where that is held low.
    """
    clock, data, clear = spec.clock, spec.data, spec.clear
    levels = trial_.levels
    if not levels[clear]:
        return {**levels, clear: 1}, [Edge(clear, 0.0, "fall", CLOCKING_SLEW)]
    edges = [Edge(clock, 0.0, "rise", CLOCKING_SLEW)]
    if not levels[clock]:
        edges.append(Edge(clock, CLOCKING_WIDTH, "fall", CLOCKING_SLEW))
    if levels[data] != trial_.stored:
        edges.append(Edge(data, DATA_AFTER, "rise" if levels[data] else "fall", CLOCKING_SLEW))
    return {clock: 0, data: trial_.stored, clear: 1}, edges


def states(kind, spec):
    """Side states a kind is simulated in, as (held levels, stored value); the largest value wins."""
    clock, data, clear = spec.clock, spec.data, spec.clear
    if kind.timing_type in ("setup_rising", "hold_rising"):
        old = 0 if kind.table == "rise_constraint" else 1
        # a setup captures the new D into a Q that holds the old one; a hold must keep the old D
        stored = old if kind.timing_type == "setup_rising" else 1 - old
        return [({clock: 0, data: old, clear: 1}, stored)]
    if kind.timing_type in ("recovery_rising", "removal_rising"):
        return [({clock: 0, data: 1, clear: 0}, 0)]
    if kind.pin == clock:
        start = 0 if kind.table == "rise_constraint" else 1
        return [({clock: start, data: 1, clear: 1}, 0)]
    return [({clock: level, data: 1, clear: 1}, 1) for level in (0, 1)]


def trial(kind, spec, conditions, state, value, related_slew, constrained_slew):
    """The transient of one value; value None gives the reference with a long setup or pulse."""
    clock, data, clear = spec.clock, spec.data, spec.clear
    levels, stored = state
    ramp = conditions.ramp
    long_value = value is None
    if long_value:
        value = LONG + (ramp(related_slew, "rise") + ramp(constrained_slew, "rise")) / 2
    if kind.pulse:
        pin = kind.pin
        first = "rise" if levels[pin] == 0 else "fall"
        second = "fall" if first == "rise" else "rise"
        edges = [Edge(pin, 0.0, first, related_slew), Edge(pin, value, second, related_slew)]
        if pin == clock:
            reference = edges[0] if first == "rise" else edges[1]
            return Trial(levels, edges, stored, reference, "capture", levels[data])
        return Trial(levels, edges, stored, edges[0], "capture", 0)
    clock_edge = Edge(clock, 0.0, "rise", related_slew)
    direction = "rise" if levels[kind.pin] == 0 else "fall"
    # a removal is timed against the capture that follows a long recovery
    if kind.timing_type in ("setup_rising", "recovery_rising") or (long_value and kind.timing_type == "removal_rising"):
        moved = Edge(kind.pin, -value, direction, constrained_slew)
        expect = 1 - levels[data] if kind.timing_type == "setup_rising" else levels[data]
        return Trial(levels, [moved, clock_edge], stored, clock_edge, "capture", expect,
                     early=kind.timing_type == "setup_rising")
    moved = Edge(kind.pin, value, direction, constrained_slew)
    if kind.timing_type == "hold_rising":
        return Trial(levels, [clock_edge, moved], stored, clock_edge, "capture", levels[data])
    return Trial(levels, [clock_edge, moved], stored, clock_edge, "quiet", 0)


# DECKS
@dataclass
class Placed:
    """A trial with absolute times."""
    trial: Trial
    sources: dict           # pin -> 7-value pulse lists of its series sources, two timed and two clocking
    reference_time: float   # s, middle of the reference edge
    last_edge_end: float
    reference_end: float
    ramps: list
    timed_start: float      # s, where the first timed ramp begins, once the stored value is in
    stop: float = 0.0
    step: float = 0.0
    deadline: float = 0.0


def _before_crossing(conditions, edge, ramp):
    """Time from the start of a straight ramp to its input-threshold crossing."""
    share = getattr(conditions.header, f"input_threshold_pct_{edge.direction}") / 100
    return ramp * (share if edge.direction == "rise" else 1 - share)


def _pulse_sources(conditions, first, second, level):
    """The two series sources of a pulse whose edges cross their thresholds at first.middle and second.middle.

    Both edges keep the slope of their slew. A pulse too short to reach the other rail
    turns back where the two slopes meet, so it is a triangle whose width at the
    thresholds is the one asked for.
    """
    vdd = conditions.vdd
    sign = 1.0 if first.direction == "rise" else -1.0
    ramps = [conditions.ramp(edge.slew, edge.direction) for edge in (first, second)]
    slopes = [vdd / ramp for ramp in ramps]
    begin = first.middle - _before_crossing(conditions, first, ramps[0])
    # the second edge's threshold, as a distance from the rail the pulse leaves
    back = vdd * (1 - _before_crossing(conditions, second, ramps[1]) / ramps[1])
    turn = (back + slopes[1] * second.middle + slopes[0] * begin) / (slopes[0] + slopes[1])
    height = slopes[0] * (turn - begin)
    if height >= vdd:
        end = second.middle - _before_crossing(conditions, second, ramps[1])
        return ([level, level + sign * vdd, begin, ramps[0], ramps[0], 1.0, 2.0],
                [0.0, -sign * vdd, end, ramps[1], ramps[1], 1.0, 2.0]), begin, end + ramps[1]
    fall = height / slopes[1]
    return ([level, level + sign * height, begin, turn - begin, turn - begin, 1.0, 2.0],
            [0.0, -sign * height, turn, fall, fall, 1.0, 2.0]), begin, turn + fall


def place(conditions, spec, trial_):
    """Absolute times of a trial, whose clocking edges begin at START and whose timed edges follow them."""
    ramps = [conditions.ramp(edge.slew, edge.direction) for edge in trial_.edges]
    starts = [edge.middle - _before_crossing(conditions, edge, ramp) for edge, ramp in zip(trial_.edges, ramps)]
    initial, clocking_edges = clocking(spec, trial_)
    capture = min(starts) - CLOCKING_LEAD
    clocking_edges = [Edge(edge.pin, capture + edge.middle, edge.direction, edge.slew) for edge in clocking_edges]
    clocking_ramps = [conditions.ramp(edge.slew, edge.direction) for edge in clocking_edges]
    clocking_starts = [edge.middle - _before_crossing(conditions, edge, ramp)
                       for edge, ramp in zip(clocking_edges, clocking_ramps)]
    shift = START - min(clocking_starts + starts)
    vdd = conditions.vdd
    sources, ends = {}, []
    for pin in spec.inputs:
        level = initial[pin] * vdd
        pulses = [[level, level, 0.0, 1e-12, 1e-12, 1.0, 2.0]] + [[0.0, 0.0, 0.0, 1e-12, 1e-12, 1.0, 2.0]] * 3
        mine = [Edge(edge.pin, edge.middle + shift, edge.direction, edge.slew)
                for edge in trial_.edges if edge.pin == pin]
        if len(mine) == 2:
            pair, _, end = _pulse_sources(conditions, mine[0], mine[1], level)
            pulses[:2] = [list(pulse) for pulse in pair]
            ends.append(end)
        elif mine:
            edge = mine[0]
            ramp = conditions.ramp(edge.slew, edge.direction)
            begin = edge.middle - _before_crossing(conditions, edge, ramp)
            swing = vdd if edge.direction == "rise" else -vdd
            pulses[0] = [level, level + swing, begin, ramp, ramp, 1.0, 2.0]
            ends.append(begin + ramp)

        # the clocking edges are steps of their own sources, after the two of the timed edges
        clocked = [(edge, ramp) for edge, ramp in zip(clocking_edges, clocking_ramps) if edge.pin == pin]
        for position, (edge, ramp) in enumerate(clocked):
            begin = edge.middle + shift - _before_crossing(conditions, edge, ramp)
            swing = vdd if edge.direction == "rise" else -vdd
            pulses[2 + position] = [0.0, swing, begin, ramp, ramp, 1.0, 2.0]
        sources[pin] = pulses
    reference = trial_.reference
    reference_ramp = conditions.ramp(reference.slew, reference.direction)
    reference_time = reference.middle + shift
    reference_end = reference_time + reference_ramp - _before_crossing(conditions, reference, reference_ramp)
    return Placed(trial_, sources, reference_time, last_edge_end=max(ends), reference_end=reference_end,
                  ramps=ramps, timed_start=min(starts) + shift)


def time_window(conditions, placed, delay, output_slew):
    """Deadline, stop and step once the reference delay is known (delay None: a reference run).

    A trial's window spans its slowest ramp, up to 2.5 ns, while a fiftieth of its fastest
    ramp is 0.17 ps, which made the constraints cost twice the tables. A trial therefore
    takes a tenth of its ramps and keeps a fiftieth of the output edge, whose timing it
    judges. A reference capture keeps the tables' rule, a fiftieth of its ramps or of the
    output edge expected (output_slew, where known).
    """
    if delay is None:
        step = min(min(placed.ramps) / STEP_FRACTION, MAX_STEP)
    else:
        step = min(min(placed.ramps) / RAMP_FRACTION, MAX_STEP)
    if output_slew is not None:
        step = min(step, output_slew / STEP_FRACTION)
    settle = SETTLE_FLOOR * conditions.settle_factor
    if delay is None:
        placed.deadline = placed.reference_end + REFERENCE_TAIL * conditions.settle_factor
        placed.stop = max(placed.deadline, placed.last_edge_end) + settle
    else:
        # D still moving after the clock edge of a setup cannot move Q, because the master
        # has closed, so only the clock edge sets how long Q is watched
        watched = placed.reference_end if placed.trial.early else placed.last_edge_end
        placed.deadline = placed.reference_time + DEGRADE * delay
        placed.stop = max(placed.deadline, watched + 2 * delay * conditions.settle_factor) + settle
    placed.step = step * conditions.step_factor
    return placed


def _threshold(conditions, name, edge):
    return conditions.vdd * getattr(conditions.header, f"{name}_threshold_pct_{edge}") / 100


def point_lines(conditions, spec, placed, index, reference, divisor=1):
    """Control lines of one transient: alter the sources and the window, run, measure, report."""
    lines = [f'echo "GW start p={index}"']
    for pin, pulses in placed.sources.items():
        for name, pulse in zip(SOURCES, pulses):
            lines.append(f"alter @v{pin.lower()}_{name}[pulse] = [ {' '.join(_number(v) for v in pulse)} ]")
    step = placed.step / divisor
    lines.append(f"tran {_number(step)} {_number(placed.stop)} 0 {_number(step)}")
    out = spec.output.lower()
    checks = _checks(conditions, spec, placed.trial)
    for key, (node, _) in checks.items():
        lines.append(f"meas tran {key} find {node} at={_number(placed.timed_start)}")
    lines.append(f'echo "GW state p={index} ' + " ".join(f"{key}=$&{key}" for key in checks) + '"')
    last = placed.stop - step
    if reference:
        edge = placed.trial.reference
        out_edge = "rise" if placed.trial.expect else "fall"
        lower = _threshold(conditions, "slew_lower", out_edge)
        upper = _threshold(conditions, "slew_upper", out_edge)
        first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
        # the clocking edges come first, so every crossing is looked for after them
        after = f"td={_number(placed.timed_start)}"
        lines += [
            f"meas tran delay trig v({edge.pin.lower()}) val={_threshold(conditions, 'input', edge.direction):.6g} "
            f"{after} {edge.direction}=1 targ v({out}) val={_threshold(conditions, 'output', out_edge):.6g} {after} "
            f"{out_edge}=1",
            f"meas tran slew trig v({out}) val={first:.6g} {after} {out_edge}=1 targ v({out}) val={second:.6g} "
            f"{after} {out_edge}=1",
            f"meas tran settled find v({out}) at={_number(last)}",
        ]
        keys = ("delay", "slew", "settled")
    else:
        # last crossing of the output threshold, for the lateness figure; a crossing measure
        # that finds none is an ngspice error, so it runs only where Q lies on both sides
        threshold = _threshold(conditions, "output", "rise" if placed.trial.expect else "fall")
        reached = f"vecmax(v({out})) gt {threshold:.6g} and vecmin(v({out})) lt {threshold:.6g}"
        lines += [
            f"meas tran deadline find v({out}) at={_number(placed.deadline)}",
            f"meas tran settled find v({out}) at={_number(last)}",
            f"meas tran highest max v({out}) from={_number(placed.timed_start)} to={_number(last)}",
            f"meas tran lowest min v({out}) from={_number(placed.timed_start)} to={_number(last)}",
            f"if {reached}",
            f"  meas tran crossing when v({out})={threshold:.6g} cross=last",
            "else",
            f"  let crossing = {NO_CROSSING}",
            "end",
        ]
        keys = ("deadline", "settled", "highest", "lowest", "crossing")
    lines.append(f'echo "GW point p={index} ' + " ".join(f"{key}=$&{key}" for key in keys) + '"')
    lines.append("destroy all")
    return lines, keys


def _checks(conditions, spec, trial_):
    vdd = conditions.vdd
    checks = {"before": (f"v({spec.output.lower()})", vdd if trial_.stored else 0.0)}
    for position, (node, level) in enumerate(sorted(_presets(conditions, spec, trial_).items())):
        checks[f"check{position}"] = (f"v(xdut.{node.lower()})", level)
    return checks


def _latched(conditions, spec, levels, edges, stored):
    """Latch nodes that hold the stored value with the inputs at these levels, before the first of the edges."""
    first = min(edges, key=lambda edge: edge.middle)
    held = tuple(sorted((pin, level) for pin, level in levels.items() if pin != first.pin))
    state = FlopState(first.pin, first.direction, held, stored, False)
    return latch_levels(spec, conditions.kit.key, state, conditions.vdd)


def _presets(conditions, spec, trial_):
    """Latch nodes that hold the stored value when the timed edges begin."""
    return _latched(conditions, spec, trial_.levels, trial_.edges, trial_.stored)


def _nodesets(conditions, spec, placed):
    """Latch nodes that hold the stored value at time zero, before the clocking edges."""
    return _latched(conditions, spec, *clocking(spec, placed.trial), placed.trial.stored)


def build_deck(conditions, spec, placed_list, reference, title, divisor=1):
    sources = []
    for pin, pulses in placed_list[0].sources.items():
        name = pin.lower()
        nodes = ["0", *(f"{name}_{source}" for source in SOURCES[:-1]), name]
        for source, pulse, low, high in zip(SOURCES, pulses, nodes, nodes[1:]):
            sources.append(f"v{name}_{source} {high} {low} pulse({' '.join(_number(v) for v in pulse)})")
    presets = _nodesets(conditions, spec, placed_list[0])
    body, keys = [], None
    for index, placed in enumerate(placed_list):
        lines, keys = point_lines(conditions, spec, placed, index, reference, divisor)
        body += lines
    text = template("constraint.sp").format(
        **deck_fields(conditions, title),
        sources="\n".join(sources),
        ports=" ".join(port.lower() for port in subcircuit_ports(spec)),
        cell=conditions.kit.cell_name(spec.twin),
        output=spec.output.lower(),
        load=_number(LOAD),
        presets="\n".join(f".nodeset v(xdut.{node.lower()})={level:.6g}" for node, level in sorted(presets.items()))
        or "* none",
        points="\n".join(body),
    )
    return text, keys


def figure(conditions, placed, values):
    """Lateness of a capture against its deadline, s, above zero when late.

    None where it says nothing about the boundary: Q never reached its new value, did not
    stay there, or the trial is a removal, whose Q either stays put or flips.
    """
    vdd = conditions.vdd
    trial_ = placed.trial
    target = vdd if trial_.expect else 0.0
    if trial_.judge != "capture" or values["crossing"] < 0 or abs(values["settled"] - target) > HOLD_FRACTION * vdd:
        return None
    return values["crossing"] - placed.deadline


def judge(conditions, placed, values):
    """Whether a trial passes: the capture reaches its level by the deadline and stays, or Q never moves."""
    vdd = conditions.vdd
    trial_ = placed.trial
    target = vdd if trial_.expect else 0.0
    if trial_.judge == "quiet":
        return max(abs(values["highest"] - target), abs(values["lowest"] - target)) <= HOLD_FRACTION * vdd
    edge = "rise" if trial_.expect else "fall"
    threshold = _threshold(conditions, "output", edge)
    reached = values["deadline"] >= threshold if trial_.expect else values["deadline"] <= threshold
    return reached and abs(values["settled"] - target) <= HOLD_FRACTION * vdd


# CHARACTERISATION
@dataclass
class Constraint:
    """One timing group on a constrained pin, as the writer prints it; every key is a table name."""
    pin: str
    related_pin: str
    timing_type: str
    tables: dict = field(default_factory=dict)
    indices: dict = field(default_factory=dict)     # (index_1, index_2), index_2 None for a pulse width
    states: dict = field(default_factory=dict)
    brackets: dict = field(default_factory=dict)    # [failing, passing] of each entry's search
    steps: dict = field(default_factory=dict)       # simulations of each entry's search
    refinement: dict = field(default_factory=dict)  # rounds, size, centres checked and first-round misses


@dataclass
class Counter:
    transients: int = 0
    bisection_steps: int = 0
    centre_trials: int = 0
    retried: int = 0            # decks run again at a finer step
    seconds: float = 0.0
    analysis_seconds: float = 0.0

    def add(self, job, reference):
        self.transients += job.transients
        self.bisection_steps += 0 if reference else job.transients
        self.seconds += job.seconds
        self.analysis_seconds += job.analysis_seconds


def _simulate(conditions, spec, folder, placed_by_lane, reference, stage, counter, kind=None):
    """Run every placed trial, in one deck per stored state; returns each lane's values in order.

    Trials that preset and check the same nodes at the same levels share a deck, because the
    .nodeset lines hold for the whole deck, while the sources are altered per trial.
    """
    # a round waits for its slowest deck, so its trials are spread over the cores
    size = math.ceil(sum(map(len, placed_by_lane.values())) / worker_count())
    decks, owners, seen = {}, {}, {}
    for lane, placed_list in placed_by_lane.items():
        for position, placed in enumerate(placed_list):
            checks = _checks(conditions, spec, placed.trial)
            key = (tuple(sorted((key, node, level) for key, (node, level) in checks.items())),
                   tuple(sorted(_nodesets(conditions, spec, placed).items())))

            # a trial already placed in this call, such as the long recovery that removal and
            # recovery both take as their reference, is simulated once
            text = "\n".join(point_lines(conditions, spec, placed, 0, reference)[0])
            if (key, text) in seen:
                owners[lane, position] = seen[key, text]
                continue
            part = 0
            while len(decks.get((key, part), ([],))[0]) >= size:
                part += 1
            entry = decks.setdefault((key, part), ([], checks))
            owners[lane, position] = seen[key, text] = ((key, part), len(entry[0]))
            entry[0].append(placed)
    jobs = []
    for number, (placed_list, checks) in enumerate(decks.values()):
        stored = "".join(f"_{node.removeprefix('v(').removesuffix(')')}={level:g}"
                         for node, level in checks.values())
        title = (f"{conditions.kit.cell_name(spec.twin)} constraint trials{stored} "
                 f"corner {conditions.corner.name}")
        text, keys = build_deck(conditions, spec, placed_list, reference, title)

        # A trial near the flop's decision point can fail ngspice's timestep at one step size
        # and pass at half of it with the same figures, so such a deck runs again finer.
        def finer(attempt, placed_list=placed_list, title=title):
            return build_deck(conditions, spec, placed_list, reference, title, 2 ** attempt)[0]

        jobs.append(DeckJob(folder=folder / f"{stage}_{number}", text=text, keys=keys,
                            points=[f"trial {index}" for index in range(len(placed_list))], context=title,
                            state_checks=checks, state_tolerance=SETTLED_FRACTION * conditions.vdd,
                            finer=finer, retries=RETRIES,
                            kind=kind or ("reference captures" if reference else "constraint search"),
                            cell=conditions.kit.cell_name(spec.twin)))
    run_jobs(jobs, label=f"{spec.twin} {stage}", failed=conditions.failed, urgent=True)
    for job in jobs:
        counter.add(job, reference)
        counter.retried += job.retried
    results = dict(zip(decks, (job.results for job in jobs)))
    return {lane: [results[owners[lane, position][0]][owners[lane, position][1]]
                   for position in range(len(placed_list))]
            for lane, placed_list in placed_by_lane.items()}


# REFINEMENT
@dataclass
class Grid:
    """Index of one constraint table as it grows, with the verdict of every cell centre checked so far."""
    kind: Kind
    index_1: list
    index_2: list                                   # None for a pulse width
    checked: dict = field(default_factory=dict)     # cell corners -> whether lookup met the bound at its centre
    rounds: int = 0
    first_round: dict = None

    def points(self):
        if self.kind.pulse:
            return [(slew, slew) for slew in self.index_1]
        return [(related, constrained) for related in self.index_1 for constrained in self.index_2]

    def cells(self):
        """(corners, i, j, centre) of every cell; a pulse width's cells are the intervals of its index."""
        if self.kind.pulse:
            return [((low, high), i, 0, ((low + high) / 2,) * 2)
                    for i, (low, high) in enumerate(zip(self.index_1, self.index_1[1:]))]
        return [((self.index_1[i], self.index_1[i + 1], self.index_2[j], self.index_2[j + 1]), i, j, (x, y))
                for x, y, i, j in grid.centres(self.index_1, self.index_2)]

    def table(self, values):
        """Rows along index_1 of the values at every point, or one row for a pulse width."""
        if self.kind.pulse:
            return [values[point] for point in self.points()]
        return [[values[related, constrained] for constrained in self.index_2] for related in self.index_1]

    def lookup(self, values, point):
        if self.kind.pulse:
            return float(np.interp(point[0], self.index_1, self.table(values)))
        return grid.bilinear(self.index_1, self.index_2, self.table(values), *point)

    def predict(self, values, point):
        """A value at a new point from the parabolas through the nearest points of the index as it was."""
        if self.kind.pulse:
            return grid.quadratic(self.index_1, [0.0], [[value] for value in self.table(values)], point[0], 0.0)
        return grid.quadratic(self.index_1, self.index_2, self.table(values), *point)

    def insert(self, values, missed):
        """Index points through the missed cells, along the axes whose bend explains each miss."""
        if self.kind.pulse:
            self.index_1 = sorted(set(self.index_1) | {(self.index_1[i] + self.index_1[i + 1]) / 2
                                                       for i, _ in missed})
            return
        table = self.table(values)
        splits = [(i, j, *grid.split_axes(self.index_1, self.index_2, table, i, j)) for i, j in missed]
        self.index_1, self.index_2 = grid.insert_axes(self.index_1, self.index_2, splits)


def characterise_constraints(conditions, spec, counter=None):
    """Every constraint table of a flop by bisection, refined through every cell centre that lookup misses.

    Returns the groups and the tables left out with their errors.
    """
    counter = counter or Counter()
    folder = conditions.run_dir / conditions.corner.name / conditions.kit.cell_name(spec.twin) / "constraints"
    slews = grid.log_axis(grid.FIRST_SLEW, conditions.header.default_max_transition_s, POINTS)
    table_kinds = kinds(spec)
    lanes = {kind.label: list(enumerate(states(kind, spec))) for kind in table_kinds}
    grids = {kind.label: Grid(kind, list(slews), None if kind.pulse else list(slews)) for kind in table_kinds}
    references, found, stages = {}, {}, [0]     # found: (label, position, point) -> finished Search

    def stage(name):
        stages[0] += 1
        return f"{name}{stages[0]}"

    def label_of(kind, position, point):
        where = f"{point[0] * 1e12:.4g}" if kind.pulse else f"{point[0] * 1e12:.4g}/{point[1] * 1e12:.4g}"
        return (f"{conditions.kit.cell_name(spec.twin)} {kind.label} state {position} slews {where} ps "
                f"corner {conditions.corner.name}")

    # REFERENCE CAPTURES
    # Each point has its own, because a fast constrained edge leaves a tail: at hdll's recovery with a
    # 307 ps clock, the capture 1 ns after a 5 ps RESET_B edge was 0.14 ps slower than after a 440 ps one.
    # Q's edge hardly changes with the input slews, so the capture at the fastest slews, whose ramps
    # alone set a fine step, gives the output edge that bounds the step of every other capture.
    edges = {}

    def ensure_references(wanted):
        wanted = list(wanted)
        first = (slews[0], slews[0])
        for edge_only in (True, False):
            placed_by_lane = {}
            for kind, position, point in wanted:
                key = (kind.label, position, point)
                lane = (kind.label, position)
                if key in references or key in placed_by_lane or edge_only == (lane in edges):
                    continue
                if edge_only:
                    point, key = first, (kind.label, position, first)
                state = dict(lanes[kind.label])[position]
                made = trial(kind, spec, conditions, state, None, *point)
                placed_by_lane[key] = [time_window(conditions, place(conditions, spec, made), None,
                                                   edges.get(lane))]
            if placed_by_lane:
                results = _simulate(conditions, spec, folder, placed_by_lane, True, stage("reference"), counter)
                for key, [values] in results.items():
                    references[key] = (values["delay"], values["slew"])
                    if key[2] == first:
                        edges[key[:2]] = values["slew"]

    def placed_trial(kind, position, point, value):
        state = dict(lanes[kind.label])[position]
        delay, slew = references[kind.label, position, point]
        made = trial(kind, spec, conditions, state, value, *point)
        return time_window(conditions, place(conditions, spec, made), delay, slew)

    def run_placed(asks, name, kind_name=None):
        """Verdict and lateness of each (kind, position, point, value) in asks."""
        by_lane, owners = {}, []
        for kind, position, point, value in asks:
            placed = placed_trial(kind, position, point, value)
            lane = (kind.label, position)
            by_lane.setdefault(lane, []).append(placed)
            owners.append((lane, len(by_lane[lane]) - 1, placed))
        values = _simulate(conditions, spec, folder, by_lane, False, stage(name), counter, kind_name)
        return [(judge(conditions, placed, values[lane][index]), figure(conditions, placed, values[lane][index]))
                for lane, index, placed in owners]

    def simulate(asks):
        return run_placed([(*search.lane, value) for search, value in asks], "step")

    def search_for(kind, position, point, low, high, growth=None, least_growth=FIRST_GROWTH):
        delay = references[kind.label, position, point][0]
        search = Search(low, high, label_of(kind, position, point), floor=kind.floor, growth=growth,
                        margin=(DEGRADE - 1) * delay, least_growth=least_growth)
        search.lane = (kind, position, point)
        return search

    # FIRST GRID
    # Each point starts from the bracket of a finished neighbour, or from an extrapolation of three.
    def shape(kind):
        return (POINTS, 1) if kind.pulse else (POINTS, POINTS)

    def point_at(kind, position):
        i, j = position
        return (slews[i], slews[i] if kind.pulse else slews[j])

    def starter(kind, position, point, neighbour):
        def start(finished):
            growth, least = None, FIRST_GROWTH
            guess = prediction(finished, (kind.label, position), point)
            if guess is not None:
                # both ends of a bracket around the prediction are probed before any widening
                low, high, least = guess - BRACKET_SECONDS, guess + BRACKET_SECONDS, 0.0
            elif neighbour is None or finished[kind.label, position, neighbour].error is not None:
                low, high = kind.start
            else:
                previous = finished[kind.label, position, neighbour]
                low, high = previous.failing, previous.passing
                growth = expected_move(finished, (kind.label, position), point, neighbour)
            return search_for(kind, position, point_at(kind, point), low, high, growth, least)
        return start

    ensure_references([(kind, position, point) for kind in table_kinds for position, _ in lanes[kind.label]
                       for point in Grid(kind, list(slews), None if kind.pulse else list(slews)).points()])
    first = [((kind.label, position, point),
              tuple((kind.label, position, before) for before in prerequisites(shape(kind), point, neighbour)),
              starter(kind, position, point, neighbour))
             for kind in table_kinds for position, _ in lanes[kind.label]
             for wave in waves(shape(kind)) for point, neighbour in wave]
    for (label, position, point), search in run_points(first, simulate).items():
        found[label, position, point_at(grids[label].kind, point)] = search

    def finished_values(kind, position):
        return {point: search.passing for (label, lane, point), search in found.items()
                if label == kind.label and lane == position and search.error is None}

    def slowest_values(kind):
        """The largest value over the states at every point where every state has one."""
        per_state = [finished_values(kind, position) for position, _ in lanes[kind.label]]
        return {point: max(values[point] for values in per_state) for point in grids[kind.label].points()
                if all(point in values for values in per_state)}

    def failed(kind):
        return [search.error for (label, _, _), search in found.items()
                if label == kind.label and search.error is not None]

    def complete(kind):
        return not failed(kind) and len(slowest_values(kind)) == len(grids[kind.label].points())

    # CENTRE CHECKS AND INSERTION
    # A centre is tried at the two ends of the values from which lookup lies within the bound: the
    # lower end must fail in some state and the upper end pass in every state.
    misses = {}
    for round_number in range(REFINE_ROUNDS + 1):
        pending = [kind for kind in table_kinds if complete(kind) and kind.label not in misses]
        checks = []
        for kind in pending:
            values = slowest_values(kind)
            for corners, i, j, centre in grids[kind.label].cells():
                if corners not in grids[kind.label].checked:
                    least, greatest = grid.bound_interval(grids[kind.label].lookup(values, centre))
                    checks.append((kind, corners, i, j, centre, least, greatest))
        ensure_references([(kind, position, centre) for kind, _, _, _, centre, _, _ in checks
                           for position, _ in lanes[kind.label]])
        asks = [(kind, position, centre, value) for kind, _, _, _, centre, least, greatest in checks
                for position, _ in lanes[kind.label] for value in (least, greatest)]
        verdicts = run_placed(asks, "centre", "constraint centres") if asks else []
        counter.centre_trials += len(asks)
        outcome = iter(passed for passed, _ in verdicts)
        for kind, corners, _, _, _, _, _ in checks:
            low_passes, high_passes = [], []
            for _ in lanes[kind.label]:
                low_passes.append(next(outcome))
                high_passes.append(next(outcome))
            grids[kind.label].checked[corners] = not all(low_passes) and all(high_passes)

        growing = []
        for kind in pending:
            table = grids[kind.label]
            missed = [(i, j) for corners, i, j, _ in table.cells() if not table.checked[corners]]
            if round_number == 0:
                table.first_round = {"missed": len(missed), "cells": len(table.cells())}
            if not missed:
                continue
            if round_number == REFINE_ROUNDS:
                misses[kind.label] = [(corners, centre) for corners, i, j, centre in table.cells()
                                      if not table.checked[corners]]
                continue
            table.rounds += 1
            old = {position: finished_values(kind, position) for position, _ in lanes[kind.label]}
            index = (list(table.index_1), None if kind.pulse else list(table.index_2))
            table.insert(slowest_values(kind), missed)
            growing.append((kind, old, index))
        if not growing:
            break

        # NEW POINTS
        # Each starts from a narrow bracket around the parabolas through the points before it.
        ensure_references([(kind, position, point) for kind, _, _ in growing for position, _ in lanes[kind.label]
                           for point in grids[kind.label].points()])
        points = []
        for kind, old, index in growing:
            before = Grid(kind, *index)
            for position, _ in lanes[kind.label]:
                for point in grids[kind.label].points():
                    if (kind.label, position, point) in found:
                        continue
                    guess = before.predict(old[position], point)
                    half = max(START_FRACTION * closing_width(guess, guess), LEAST_HALF)
                    points.append(((kind.label, position, point), (),
                                   lambda finished, kind=kind, position=position, point=point, guess=guess,
                                   half=half: search_for(kind, position, point, guess - half, guess + half,
                                                         least_growth=0.0)))
        found.update(run_points(points, simulate))

    # CENTRES THAT STILL MISS
    # Their simulated value gives the error that the table is left out with.
    measured = []
    for label, cells in misses.items():
        kind = grids[label].kind
        values = slowest_values(kind)
        for corners, centre in cells:
            guess = grids[label].lookup(values, centre)
            for position, _ in lanes[label]:
                measured.append(((label, position, corners), (),
                                 lambda finished, kind=kind, position=position, centre=centre, guess=guess:
                                 search_for(kind, position, centre, guess - BRACKET_SECONDS,
                                            guess + BRACKET_SECONDS)))
    centre_searches = run_points(measured, simulate) if measured else {}

    # TABLES
    groups, left_out = {}, []
    for kind in table_kinds:
        table = grids[kind.label]
        errors = failed(kind)
        if kind.label in misses:
            values = slowest_values(kind)
            for corners, centre in misses[kind.label]:
                searches = [centre_searches[kind.label, position, corners] for position, _ in lanes[kind.label]]
                where = f"{centre[0] * 1e12:.4g}" if kind.pulse else f"{centre[0] * 1e12:.4g}/{centre[1] * 1e12:.4g}"
                broken = [search.error for search in searches if search.error is not None]
                if broken:
                    errors += broken
                    continue
                simulated = max(search.passing for search in searches)
                error = grids[kind.label].lookup(values, centre) - simulated
                errors.append(f"centre {where} ps still misses after {REFINE_ROUNDS} rounds: table "
                              f"{(error + simulated) * 1e12:.4g} ps, ngspice {simulated * 1e12:.4g} ps, "
                              f"{error * 1e12:+.2f} ps ({100 * error / abs(simulated) if simulated else math.inf:+.1f}%)")
        if errors:
            left_out.append({"group": kind.label, "errors": errors})
            continue
        rows, owners, brackets, steps = [], [], [], []
        for related in table.index_1:
            row = [(related, related)] if kind.pulse else [(related, constrained) for constrained in table.index_2]
            cells = []
            for point in row:
                searches = [found[kind.label, position, point] for position, _ in lanes[kind.label]]
                value, owner = grid.slowest([search.passing for search in searches])
                cells.append((value, owner, list(searches[owner].bracket), sum(search.steps for search in searches)))
            rows.append([cell[0] for cell in cells])
            owners.append([cell[1] for cell in cells])
            brackets.append([cell[2] for cell in cells])
            steps.append([cell[3] for cell in cells])
        key = (kind.pin, kind.related, kind.timing_type)
        group = groups.setdefault(key, Constraint(kind.pin, kind.related, kind.timing_type))
        group.tables[kind.table] = [row[0] for row in rows] if kind.pulse else rows
        group.indices[kind.table] = (list(table.index_1), None if kind.pulse else list(table.index_2))
        group.states[kind.table] = owners
        group.brackets[kind.table] = brackets
        group.steps[kind.table] = steps
        group.refinement[kind.table] = {"rounds": table.rounds, "size": [len(table.index_1),
                                                                         1 if kind.pulse else len(table.index_2)],
                                        "centres": len(table.checked), "first_round": table.first_round}
    return list(groups.values()), left_out, counter
