import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kits
from ..build import models_for, netlist_for
from ..cells import SEQUENTIAL, FlopState, latch_levels, subcircuit_ports
from ..characterise.grid import FIRST_LOAD
from ..errors import GistwireError
from ..spice.runner import ERROR_PATTERN, SEED, ngspice_binary
from . import common
from .common import CheckError, text_of as _text
from .common import subcircuit_ports as netlist_ports

SHORT_FRACTION = 0.30       # of the written value's size, taken off it
DEGRADE = 1.10              # a capture may take this share of the reference clock-to-output delay
HOLD_FRACTION = 0.10        # of the supply: level the output must end within, or keep
STATE_FRACTION = 0.01       # of the supply, where the timed edges begin
LONG = 1e-9                 # s, setup, recovery or pulse of the reference capture, before both ramps
PILOT_TAIL = 1e-9           # s, simulated after the last edge of the pilot reference
TAIL = 50e-12               # s, added to every window
STEPS_PER_EDGE = 50
MAX_STEP = 10e-12           # s
START = 50e-12              # s, where the first edge of every trial begins
LOAD = FIRST_LOAD
TRIALS = ("value", "short")
RUN_FOLDER = Path("checks/constraints")
RELATED = "related_pin_transition"
CONSTRAINED = "constrained_pin_transition"
CLOCKING_SLEW = 100e-12     # s, Liberty transition of the edges that put the stored value in
CLOCKING_LEAD = 1.5e-9      # s, from the capturing crossing to the start of the first timed ramp
CLOCKING_WIDTH = 0.3e-9     # s, of the capturing clock pulse
DATA_AFTER = 0.5e-9         # s, from the capturing crossing to D's move to its held level


# TABLES AND STATES
@dataclass(frozen=True)
class Table:
    group: str          # timing_type
    pin: str            # pin the group is written on
    related: str
    table: str          # rise_constraint or fall_constraint

    @property
    def pulse(self):
        return self.group == "min_pulse_width"

    @property
    def label(self):
        return f"{self.group} on {self.pin}"

    @property
    def folder(self):
        return f"{self.group}_{self.pin}_{self.table}"


def tables(spec):
    clock, data, clear = spec.clock, spec.data, spec.clear
    return [
        Table("setup_rising", data, clock, "rise_constraint"),
        Table("setup_rising", data, clock, "fall_constraint"),
        Table("hold_rising", data, clock, "rise_constraint"),
        Table("hold_rising", data, clock, "fall_constraint"),
        Table("recovery_rising", clear, clock, "rise_constraint"),
        Table("removal_rising", clear, clock, "rise_constraint"),
        Table("min_pulse_width", clock, clock, "rise_constraint"),
        Table("min_pulse_width", clock, clock, "fall_constraint"),
        Table("min_pulse_width", clear, clear, "fall_constraint"),
    ]


@dataclass(frozen=True)
class State:
    levels: tuple       # (pin, 0 or 1) of every input at the start
    stored: int         # Q before the timed edges

    @property
    def held(self):
        return dict(self.levels)

    @property
    def label(self):
        return " ".join(f"{pin}={level}" for pin, level in self.levels) + f" Q={self.stored}"

    @property
    def folder(self):
        return "_".join(f"{pin}{level}" for pin, level in self.levels) + f"_Q{self.stored}"


def table_states(table, spec):
    """Every state a table is checked in; the written value is the largest over them."""
    clock, data, clear = spec.clock, spec.data, spec.clear

    def state(stored, levels):
        return State(tuple(sorted(levels.items())), stored)

    # constrained pin before its first edge
    first = 0 if table.table == "rise_constraint" else 1
    # a setup captures the new D into a Q that holds the old one; a hold must keep the old D
    if table.group == "setup_rising":
        return [state(first, {clock: 0, data: first, clear: 1})]
    if table.group == "hold_rising":
        return [state(1 - first, {clock: 0, data: first, clear: 1})]
    if table.group in ("recovery_rising", "removal_rising"):
        return [state(0, {clock: 0, data: 1, clear: 0})]
    if table.pin == clock:
        return [state(0, {clock: first, data: 1, clear: 1})]
    return [state(1, {clock: level, data: 1, clear: 1}) for level in (0, 1)]


def short_of(value):
    """30% less time than the written value, for a negative value as well."""
    return value - SHORT_FRACTION * abs(value)


def middle(count):
    return count // 2


# WRITTEN LIBRARY
@dataclass
class WrittenTable:
    template: str
    index_1: list           # s
    index_2: list           # s, None for a pulse width
    values: list            # s, rows along index_1, or one row for a pulse width


@dataclass
class WrittenLibrary:
    path: Path
    name: str
    header: object
    kit: kits.Kit
    corner: kits.Corner
    templates: dict         # name -> (variable_1, variable_2 or None)
    cells: dict             # cell name -> {pin -> {(timing_type, related_pin) -> {table -> WrittenTable or problem}}}


@dataclass(frozen=True)
class Point:
    related_slew: float     # s
    constrained_slew: float
    value: float


def _simple(group):
    return {statement.name: statement for statement in group.body or [] if statement.kind == "simple"}


def _simple_text(statements, name):
    statement = statements.get(name)
    return _text(statement.values[0]) if statement is not None and len(statement.values) == 1 else None


def _floats(token, scale):
    text = re.sub(r"\\\r?\n", " ", _text(token))
    values = []
    for word in text.split(","):
        value = float(word)
        if not math.isfinite(value):
            raise ValueError(f"{word.strip()!r} is not a number")
        values.append(value * scale)
    return values


def _table(group, scale):
    """One constraint table in s, or a sentence saying what is wrong with it."""
    if len(group.values) != 1:
        return "names no template"
    parts = {statement.name: statement for statement in group.body or [] if statement.kind == "complex"}
    try:
        index_1 = _floats(parts["index_1"].values[0], scale) if "index_1" in parts else None
        index_2 = _floats(parts["index_2"].values[0], scale) if "index_2" in parts else None
        rows = [_floats(token, scale) for token in parts["values"].values] if "values" in parts else None
    except (ValueError, IndexError) as error:
        return f"holds a value that is not a number ({error})"
    if index_1 is None or rows is None:
        return "has no index_1 or no values"
    return WrittenTable(_text(group.values[0]), index_1, index_2, rows)


def _timing_groups(pin_group, scale):
    groups = {}
    for statement in pin_group.body or []:
        if statement.name != "timing" or statement.kind != "group":
            continue
        attributes = _simple(statement)
        key = (_simple_text(attributes, "timing_type"), _simple_text(attributes, "related_pin"))
        found = {}
        for table in statement.body or []:
            if table.kind == "group" and table.name in ("rise_constraint", "fall_constraint"):
                found[table.name] = (_table(table, scale) if table.name not in found
                                     else f"{table.name} is given twice in one group")
        if key in groups:
            found = {name: f"{key[0]} related to {key[1]} is given in more than one timing group"
                     for name in {*found, *groups[key]}}
        groups[key] = found
    return groups


def read_library(path):
    """Header, kit, corner, table templates and the constraint tables of every cell of one Liberty file."""
    header, kit, corner, library = common.open_library(path)
    scale = header.time_scale
    templates, cells = {}, {}
    for group in library.body:
        if group.kind != "group" or not group.values:
            continue
        if group.name == "lu_table_template":
            attributes = _simple(group)
            templates[_text(group.values[0])] = (_simple_text(attributes, "variable_1"),
                                                 _simple_text(attributes, "variable_2"))
        elif group.name == "cell":
            pins = {}
            for statement in group.body or []:
                if statement.name == "pin" and statement.kind == "group":
                    for token in statement.values:
                        pins[_text(token)] = _timing_groups(statement, scale)
            cells[_text(group.values[0])] = pins
    return WrittenLibrary(Path(path), header.library, header, kit, corner, templates, cells)


def related_first(table, written, templates):
    """Whether index_1 holds the related slew, once the template and the table's shape are checked."""
    if written.template not in templates:
        raise CheckError(f"template {written.template!r} is not defined in the library")
    variables = templates[written.template]
    if table.pulse:
        if variables[0] not in (RELATED, CONSTRAINED) or variables[1] is not None:
            raise CheckError(f"template {written.template!r} has variables {variables}, not one slew")
        if written.index_2 is not None or len(written.values) != 1 or len(written.values[0]) != len(written.index_1):
            raise CheckError(f"values do not fit index_1 of {len(written.index_1)} points")
        return True
    if set(variables) != {RELATED, CONSTRAINED}:
        raise CheckError(f"template {written.template!r} has variables {variables}, not the two slews")
    if written.index_2 is None:
        raise CheckError("has no index_2")
    if len(written.values) != len(written.index_1) or any(len(row) != len(written.index_2)
                                                          for row in written.values):
        raise CheckError(f"values do not fit index_1 of {len(written.index_1)} and index_2 of "
                         f"{len(written.index_2)} points")
    return variables[0] == RELATED


def middle_point(table, written, templates):
    """Slews and value of the middle of one written table, read through its template's variables."""
    first_is_related = related_first(table, written, templates)
    if table.pulse:
        i = middle(len(written.index_1))
        return Point(written.index_1[i], written.index_1[i], written.values[0][i])
    i, j = middle(len(written.index_1)), middle(len(written.index_2))
    first, second = written.index_1[i], written.index_2[j]
    if first_is_related:
        return Point(first, second, written.values[i][j])
    return Point(second, first, written.values[i][j])


# ROWS
@dataclass
class Verdict:
    passed: bool
    detail: str             # what Q did, for a failure message


@dataclass
class Row:
    cell: str
    twin: str
    table: Table
    point: Point = None
    states: list = field(default_factory=list)
    verdicts: dict = field(default_factory=dict)    # state label -> {trial: Verdict}
    problems: list = field(default_factory=list)

    @property
    def short(self):
        return None if self.point is None else short_of(self.point.value)

    @property
    def where(self):
        if self.point is None:
            return "-"
        if self.table.pulse:
            return f"{self.point.related_slew * 1e12:.4g}"
        return f"{self.point.related_slew * 1e12:.4g}/{self.point.constrained_slew * 1e12:.4g}"

    def context(self, state="every state"):
        return f"{self.cell} {self.table.label} {self.table.table} point {self.where} ps state {state}"

    def fail(self, problem, state="every state"):
        self.problems.append(f"{self.context(state)}: {problem}")

    def _complete(self):
        return (self.point is not None and bool(self.states)
                and all(set(TRIALS) <= self.verdicts.get(state.label, {}).keys() for state in self.states))

    @property
    def passes(self):
        """Passes at the written value in every state, or None when a trial is missing."""
        if not self._complete():
            return None
        return all(self.verdicts[state.label]["value"].passed for state in self.states)

    @property
    def fails_short(self):
        """Fails 30% short in at least one state, since the written value is the largest over the states."""
        if not self._complete():
            return None
        return not all(self.verdicts[state.label]["short"].passed for state in self.states)

    @property
    def passed(self):
        return not self.problems and self.passes is True and self.fails_short is True

    def judge(self):
        if not self._complete():
            if not self.problems:
                self.fail("not every trial gave a result")
            return
        for state in self.states:
            verdict = self.verdicts[state.label]["value"]
            if not verdict.passed:
                self.fail(f"does not pass at the written value {self.point.value * 1e12:.6g} ps: {verdict.detail}",
                          state.label)
        if not self.fails_short:
            if len(self.states) == 1:
                [state] = self.states
                self.fail(f"still passes 30% short, at {self.short * 1e12:.6g} ps: "
                          f"{self.verdicts[state.label]['short'].detail}", state.label)
                return
            details = "; ".join(f"{state.label}: {self.verdicts[state.label]['short'].detail}"
                                for state in self.states)
            self.fail(f"still passes 30% short, at {self.short * 1e12:.6g} ps ({details})")


def flop_cells(library):
    """(cell name, twin) of every flop the check knows in the library."""
    found = []
    for name in library.cells:
        twin = name.removeprefix(library.kit.prefix)
        if name.startswith(library.kit.prefix) and twin in SEQUENTIAL:
            found.append((name, twin))
    return found


def written_rows(library, only=None):
    """One row per constraint table of every flop, with its middle point; `only` narrows the tables."""
    rows = []
    for name, twin in flop_cells(library):
        spec = SEQUENTIAL[twin]
        pins = library.cells[name]
        for table in tables(spec):
            if only is not None and (table.group, table.pin, table.table) not in only:
                continue
            row = Row(name, twin, table, states=table_states(table, spec))
            rows.append(row)
            if table.pin not in pins:
                row.fail(f"pin {table.pin} is missing from {library.path}")
                continue
            group = pins[table.pin].get((table.group, table.related))
            if group is None:
                row.fail(f"no {table.group} group related to {table.related} on pin {table.pin} in {library.path}")
                continue
            written = group.get(table.table)
            if written is None:
                row.fail(f"{table.table} is missing from {library.path}")
                continue
            if isinstance(written, str):
                row.fail(f"{table.table} in {library.path} {written}")
                continue
            try:
                row.point = middle_point(table, written, library.templates)
            except CheckError as error:
                row.fail(f"{table.table} in {library.path}: {error}")
                continue
            if table.pulse and row.point.value <= 0:
                row.fail(f"pulse width {row.point.value * 1e12:.6g} ps is not positive")
    return rows


# STIMULUS
@dataclass(frozen=True)
class Edge:
    pin: str
    time: float             # s, crossing of the input threshold, from the related edge
    direction: str          # rise or fall
    slew: float             # Liberty transition


@dataclass
class Stimulus:
    edges: list
    reference: Edge         # edge the capture is timed from
    expect: int             # Q the capture must reach, or keep
    quiet: bool = False     # Q must keep its value from start to end


def clocking(spec, state):
    """Levels at time zero and the edges, timed from the capture, that put the state's stored value in.

    A flop that has never been clocked starts from the DC operating point, which leaves the
    floating node of the master's feedback 0.4 V lower than any clock or reset does, and a
    falling D then needs several ps less setup or hold. A clock pulse with D at the stored
    value captures it; where RESET_B is held low, its falling edge clears Q instead.
    """
    clock, data, clear = spec.clock, spec.data, spec.clear
    levels = state.held
    if not levels[clear]:
        return {**levels, clear: 1}, [Edge(clear, 0.0, "fall", CLOCKING_SLEW)]
    edges = [Edge(clock, 0.0, "rise", CLOCKING_SLEW)]
    if not levels[clock]:
        edges.append(Edge(clock, CLOCKING_WIDTH, "fall", CLOCKING_SLEW))
    if levels[data] != state.stored:
        edges.append(Edge(data, DATA_AFTER, "rise" if levels[data] else "fall", CLOCKING_SLEW))
    return {clock: 0, data: state.stored, clear: 1}, edges


def ramp(header, slew, direction):
    """0-100% time of a straight ramp whose lower-to-upper threshold time is the slew times the derate."""
    lower = getattr(header, f"slew_lower_threshold_pct_{direction}")
    upper = getattr(header, f"slew_upper_threshold_pct_{direction}")
    return slew * header.slew_derate_from_library * 100 / (upper - lower)


def stimulus(table, spec, header, state, value, related_slew, constrained_slew):
    """Edges of one trial; value None gives the reference capture with a long setup, recovery or pulse."""
    clock, data = spec.clock, spec.data
    levels = state.held
    reference = value is None
    if table.pulse:
        pin = table.pin
        first = "rise" if levels[pin] == 0 else "fall"
        second = "fall" if first == "rise" else "rise"
        if reference:
            value = LONG + ramp(header, related_slew, first) + ramp(header, related_slew, second)
        edges = [Edge(pin, 0.0, first, related_slew), Edge(pin, value, second, related_slew)]
        if pin == clock:
            return Stimulus(edges, edges[0] if first == "rise" else edges[1], levels[data])
        return Stimulus(edges, edges[0], 0)

    clock_edge = Edge(clock, 0.0, "rise", related_slew)
    direction = "rise" if levels[table.pin] == 0 else "fall"
    if reference:
        value = LONG + ramp(header, related_slew, "rise") + ramp(header, constrained_slew, direction)
    before = Edge(table.pin, -value, direction, constrained_slew)
    after = Edge(table.pin, value, direction, constrained_slew)
    if table.group == "setup_rising":
        return Stimulus([before, clock_edge], clock_edge, 1 - levels[data])
    if table.group == "hold_rising":
        return Stimulus([clock_edge, after], clock_edge, levels[data])
    # a removal is timed against the capture that follows a long recovery
    if table.group == "recovery_rising" or reference:
        return Stimulus([before, clock_edge], clock_edge, levels[data])
    return Stimulus([clock_edge, after], clock_edge, 0, quiet=True)


@dataclass
class Placed:
    stimulus: Stimulus
    waveforms: dict         # pin -> [(s, V), ...]
    reference_time: float   # s, threshold crossing of the reference edge
    last_end: float         # s, where the last ramp ends
    shortest_ramp: float    # s, of the timed edges
    timed_start: float      # s, where the first timed ramp begins, once the stored value is in


def _threshold_lead(header, direction):
    """Share of a ramp that passes before it crosses the input threshold."""
    share = getattr(header, f"input_threshold_pct_{direction}") / 100
    return share if direction == "rise" else 1 - share


def _on_ramp(direction, begin, length, vdd, time):
    share = (time - begin) / length
    return vdd * (share if direction == "rise" else 1 - share)


def place(stimulus_, spec, header, vdd, state):
    """Absolute times, so that the first clocking ramp begins at START, and one PWL waveform per input.

    Two ramps of one pin that overlap meet at the crossing of their lines, so that a pulse
    narrower than its ramps becomes a triangle that stops short of the rail.
    """
    def begins_of(edges, ramps):
        return [edge.time - length * _threshold_lead(header, edge.direction) for edge, length in zip(edges, ramps)]

    timed_ramps = [ramp(header, edge.slew, edge.direction) for edge in stimulus_.edges]
    timed_begins = begins_of(stimulus_.edges, timed_ramps)
    initial, clocking_edges = clocking(spec, state)
    capture = min(timed_begins) - CLOCKING_LEAD
    clocking_edges = [Edge(edge.pin, capture + edge.time, edge.direction, edge.slew) for edge in clocking_edges]
    clocking_ramps = [ramp(header, edge.slew, edge.direction) for edge in clocking_edges]
    edges = clocking_edges + stimulus_.edges
    ramps = clocking_ramps + timed_ramps
    begins = begins_of(clocking_edges, clocking_ramps) + timed_begins
    shift = START - min(begins)
    waveforms = {}
    for pin in spec.inputs:
        level = vdd * initial[pin]
        points = [(0.0, level)]
        previous = None
        mine = sorted((begin + shift, length, edge.direction)
                      for edge, length, begin in zip(edges, ramps, begins) if edge.pin == pin)
        for begin, length, direction in mine:
            end_level = vdd if direction == "rise" else 0.0
            if previous is not None and begin < points[-1][0]:
                first_begin, first_length, _ = previous
                meet = ((1 + first_begin / first_length + begin / length)
                        / (1 / first_length + 1 / length))
                points[-1] = (meet, _on_ramp(previous[2], first_begin, first_length, vdd, meet))
            else:
                points.append((begin, level))
            points.append((begin + length, end_level))
            previous = (begin, length, direction)
            level = end_level
        if len(points) == 1:
            points.append((START, level))
        waveforms[pin] = points
    reference = stimulus_.reference
    reference_time = reference.time + shift
    last_end = max(begin + length for begin, length in zip(begins, ramps)) + shift
    return Placed(stimulus_, waveforms, reference_time, last_end, min(timed_ramps),
                  timed_start=min(timed_begins) + shift)


# DECKS
DECK = """\
* constraint check: {context}
.param {switches}
{includes}
.include "{netlist}"
.temp {temperature}
.option seed={seed}

* SUPPLIES
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0

* INPUTS
* Each trial writes its own waveforms into these sources before its transient.
{sources}

* CELL AND LOAD
xdut {ports} {cell}
cload {output} 0 {load}

* STORED STATE
{nodesets}

.control
set num_threads=1
set rndseed={seed}
{control}
quit
.endc
.end
"""


def _number(value):
    return f"{value:.9e}"


def _pwl(points):
    return " ".join(f"{_number(time)} {_number(level)}" for time, level in points)


@dataclass
class Plan:
    """One deck: the pilot and reference captures, then one trial per value, all in one state."""
    row: Row
    state: State
    folder: Path
    reference: Placed
    trials: dict            # name -> (value, Placed)
    checks: dict            # key -> (node, V) where the timed edges begin
    vdd: float
    text: str = ""
    measured: dict = None   # step and delay of a reference already simulated, which this deck then skips

    @property
    def context(self):
        return self.row.context(self.state.label)

    @property
    def expected(self):
        """Names of every capture the log must report."""
        return (*(REFERENCES if self.measured is None else ()), *self.trials)


def _output_levels(header, vdd, expect):
    edge = "rise" if expect else "fall"
    threshold = vdd * getattr(header, f"output_threshold_pct_{edge}") / 100
    lower = vdd * getattr(header, f"slew_lower_threshold_pct_{edge}") / 100
    upper = vdd * getattr(header, f"slew_upper_threshold_pct_{edge}") / 100
    return edge, threshold, lower, upper


def _state_lines(name, checks, placed):
    lines = [f"meas tran state_{key} find {node} at={_number(placed.timed_start)}" for key, (node, _) in checks.items()]
    lines.append(f'echo "GW state trial={name} ' + " ".join(f"{key}=$&state_{key}" for key in checks) + '"')
    return lines


def _reference_lines(name, placed, header, vdd, output, checks, window):
    edge, threshold, lower, upper = _output_levels(header, vdd, placed.stimulus.expect)
    at = _number(placed.reference_time)
    return [
        f'echo "GW start trial={name}"',
        *window,
        *_state_lines(name, checks, placed),
        f"meas tran crossing when v({output})={threshold:.6g} {edge}=1 from={at}",
        f"meas tran lower when v({output})={lower:.6g} {edge}=1 from={at}",
        f"meas tran upper when v({output})={upper:.6g} {edge}=1 from={at}",
        f"meas tran q_final find v({output}) at=$gw_last",
        f"let delay = crossing - {at}",
        "let slew = abs(upper - lower)",
    ]


def control_lines(plan, header, spec):
    """Pilot capture for the step, reference capture for the delay, then each trial with its own PWL."""
    vdd = plan.vdd
    output = spec.output.lower()
    reference = plan.reference
    ramp_step = min(reference.shortest_ramp / STEPS_PER_EDGE, MAX_STEP)
    pilot_stop = reference.last_end + PILOT_TAIL
    if plan.measured is not None:
        lines = [f'set gw_step = "{_number(plan.measured["step"])}"',
                 f'set gw_delay = "{_number(plan.measured["delay"])}"']
        return lines + trial_lines(plan, header, output)

    # PILOT REFERENCE
    # Figures pass from one transient to the next as shell variables, because each tran opens a new
    # plot and the vectors of the last one drop out of reach. The end of a window is read one step
    # early, since a measure at the stop time itself falls outside the interval.
    lines = _reference_lines("pilot", reference, header, vdd, output, plan.checks, [
        f"set gw_last = {_number(pilot_stop - ramp_step)}",
        f"tran {_number(ramp_step)} {_number(pilot_stop)} 0 {_number(ramp_step)}",
    ])
    lines += [
        f"let step = slew / {STEPS_PER_EDGE}",
        f"if step > {_number(ramp_step)}",
        f"  let step = {_number(ramp_step)}",
        "end",
        f"let window = {_number(reference.last_end + TAIL)} + 2 * delay",
        'set gw_step = "$&step"',
        'set gw_stop = "$&window"',
        "let last = window - step",
        'set gw_last = "$&last"',
        'echo "GW point trial=pilot delay=$&delay slew=$&slew final=$&q_final step=$gw_step stop=$gw_stop"',
    ]

    # REFERENCE CAPTURE
    lines += _reference_lines("reference", reference, header, vdd, output, plan.checks, [
        "tran $gw_step $gw_stop 0 $gw_step",
    ])
    lines += [
        'set gw_delay = "$&delay"',
        'echo "GW point trial=reference delay=$&delay slew=$&slew final=$&q_final step=$gw_step stop=$gw_stop"',
    ]
    return lines + trial_lines(plan, header, output)


def trial_lines(plan, header, output):
    """Each trial with its own PWL, timed against the reference delay in gw_delay."""
    vdd = plan.vdd
    lines = []
    for name, (_, placed) in plan.trials.items():
        # a quiet trial fails by a flip away from the level it keeps, so that is the crossing looked for
        toward = 1 - placed.stimulus.expect if placed.stimulus.quiet else placed.stimulus.expect
        edge, threshold, _, _ = _output_levels(header, vdd, toward)
        at = _number(placed.reference_time)
        extreme, beyond = ("max", "ge") if toward else ("min", "le")
        report = "final=$&q_final highest=$&highest lowest=$&lowest stop=$gw_stop"
        lines.append(f'echo "GW start trial={name}"')
        lines += [f"alter @v{pin.lower()}[pwl] = [ {_pwl(points)} ]" for pin, points in placed.waveforms.items()]
        lines += [
            f"let window = {_number(placed.last_end + TAIL)} + 2 * $gw_delay",
            "let last = window - $gw_step",
            'set gw_stop = "$&window"',
            'set gw_last = "$&last"',
            "tran $gw_step $gw_stop 0 $gw_step",
            *_state_lines(name, plan.checks, placed),
            f"meas tran q_final find v({output}) at=$gw_last",
            f"meas tran highest max v({output}) from={_number(placed.timed_start)} to=$gw_last",
            f"meas tran lowest min v({output}) from={_number(placed.timed_start)} to=$gw_last",
            f"meas tran extreme {extreme} v({output}) from={at} to=$gw_last",
            f"if extreme {beyond} {threshold:.6g}",
            f"  meas tran crossing when v({output})={threshold:.6g} {edge}=1 from={at}",
            f'  echo "GW point trial={name} crossing=$&crossing {report}"',
            "else",
            f'  echo "GW point trial={name} crossing=never {report}"',
            "end",
        ]
    return lines


def build_plan(library, row, state, netlist, models, ports, folder, trials, measured=None):
    """Deck of one row in one state; trials map a name to the value it is simulated at.

    With measured (step and delay of an earlier deck's reference capture at the same point and
    state), the deck runs the trials alone.
    """
    spec = SEQUENTIAL[row.twin]
    header = library.header
    vdd = library.corner.vdd
    known = subcircuit_ports(spec)
    if [port.upper() for port in ports] != [port.upper() for port in known]:
        raise CheckError(f"ports {' '.join(ports)} of {row.cell} in {netlist} are not {' '.join(known)}")
    point = row.point

    def placed(value):
        made = stimulus(row.table, spec, header, state, value, point.related_slew, point.constrained_slew)
        return place(made, spec, header, vdd, state)

    reference = placed(None)

    # latch nodes at time zero, and once the clocking edges have put the stored value in
    def latched(levels, edges):
        first = min(edges, key=lambda edge: edge.time)
        others = tuple(sorted((pin, level) for pin, level in levels.items() if pin != first.pin))
        return latch_levels(spec, library.kit.key, FlopState(first.pin, first.direction, others, state.stored, False),
                            vdd)

    presets = latched(*clocking(spec, state))
    checks = {"q": (f"v({spec.output.lower()})", vdd * state.stored)}
    for position, (node, level) in enumerate(sorted(latched(state.held, reference.stimulus.edges).items())):
        checks[f"node{position}"] = (f"v(xdut.{node.lower()})", level)

    plan = Plan(row, state, folder, reference, {name: (value, placed(value)) for name, value in trials.items()},
                checks, vdd, measured=measured)
    params, includes = models
    plan.text = DECK.format(
        context=plan.context,
        switches=" ".join(params),
        includes="\n".join(f'.include "{path}"' for path in includes),
        netlist=netlist,
        temperature=library.corner.temperature,
        seed=SEED,
        vdd=vdd,
        sources="\n".join(f"v{pin.lower()} {pin.lower()} 0 pwl({_pwl(points)})"
                          for pin, points in reference.waveforms.items()),
        ports=" ".join(port.lower() for port in known),
        cell=row.cell,
        output=spec.output.lower(),
        load=_number(LOAD),
        nodesets="\n".join(f".nodeset v(xdut.{node.lower()})={level:.6g}" for node, level in sorted(presets.items()))
        or "* none",
        control="\n".join(control_lines(plan, header, spec)),
    )
    return plan


# LOG
REFERENCES = ("pilot", "reference")
REFERENCE_KEYS = ("delay", "slew", "final", "step", "stop")
TRIAL_KEYS = ("crossing", "final", "highest", "lowest", "stop")


def _fields(line):
    return dict(item.split("=", 1) for item in line.split()[2:] if "=" in item)


def _figure(context, trial, key, text, log):
    if key == "crossing" and text == "never":
        return None
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{context} trial {trial}: measure {key} did not trigger (printed {text!r}) "
                         f"in {log}") from None
    if not math.isfinite(value):
        raise CheckError(f"{context} trial {trial}: {key} = {text} in {log}")
    return value


def parse_log(text, context, trials, checks, tolerance, log):
    """Figures of every trial from the GW lines; an error line, a gap or a wrong state before the edge fails."""
    results, checked, current = {}, set(), None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("GW start "):
            current = _fields(line).get("trial")
            continue
        if line.startswith("GW state "):
            fields = _fields(line)
            trial = fields.pop("trial", None)
            for key, (node, expected) in checks.items():
                value = _figure(context, trial, key, fields.get(key, ""), log)
                if abs(value - expected) > tolerance:
                    raise CheckError(f"{context} trial {trial}: state check failed, {node} is at {value:.4g} V "
                                     f"where the timed edges begin and {expected:.4g} V is intended "
                                     f"(tolerance {tolerance:.3g} V) in {log}")
            checked.add(trial)
            continue
        if line.startswith("GW point "):
            fields = _fields(line)
            trial = fields.pop("trial", None)
            if trial not in trials:
                raise CheckError(f"{context}: result for unknown trial {trial!r} in {log}")
            if trial not in checked:
                raise CheckError(f"{context} trial {trial}: no state line before the edge in {log}")
            keys = REFERENCE_KEYS if trial in REFERENCES else TRIAL_KEYS
            results[trial] = {key: _figure(context, trial, key, fields.get(key, ""), log) for key in keys}
            current = None
            continue
        if ERROR_PATTERN.search(line):
            where = f"trial {current}" if current is not None else "before the first trial"
            raise CheckError(f"{context} {where}: ngspice line {number}: {line.strip()} in {log}")
    missing = [trial for trial in trials if trial not in results]
    if missing:
        raise CheckError(f"{context}: no result for trial {missing[0]} ({len(missing)} missing) in {log}")
    return results


def read_log(plan, output="", returncode=0):
    log = plan.folder / "deck.log"
    if not log.is_file():
        raise CheckError(f"{plan.context}: ngspice wrote no log {log} (exit {returncode}): {output.strip()[-300:]}")
    results = parse_log(log.read_text() + "\n" + output, plan.context, plan.expected,
                        plan.checks, STATE_FRACTION * plan.vdd, log)
    if returncode != 0:
        raise CheckError(f"{plan.context}: ngspice exited with {returncode}; see {log}")
    return results


def run_plan(plan):
    return read_log(plan, *common.run_ngspice(plan.folder, plan.text))


# JUDGING
def deadline(placed, reference_delay):
    return placed.reference_time + DEGRADE * reference_delay


def judge(figures, deadline_, expect, quiet, vdd):
    """A capture crosses by the deadline and ends within 10% of its level; a quiet trial never leaves it."""
    target = vdd * expect
    if quiet:
        return max(abs(figures["highest"] - target), abs(figures["lowest"] - target)) <= HOLD_FRACTION * vdd
    crossing = figures["crossing"]
    return (crossing is not None and crossing <= deadline_
            and abs(figures["final"] - target) <= HOLD_FRACTION * vdd)


def describe(figures, reference_time, deadline_, quiet):
    if quiet:
        return f"Q spans {figures['lowest']:.4g} V to {figures['highest']:.4g} V"
    ending = f"ends at {figures['final']:.4g} V"
    if figures["crossing"] is None:
        return f"Q never crosses its threshold and {ending}"
    return (f"Q crosses {(figures['crossing'] - reference_time) * 1e12:.2f} ps after the reference edge, "
            f"deadline {(deadline_ - reference_time) * 1e12:.2f} ps, and {ending}")


def judge_plan(plan, results):
    """Verdict of every trial of one deck, once the reference capture has been checked."""
    reference = plan.measured or results["reference"]
    expect = plan.reference.stimulus.expect
    if plan.measured is None and abs(reference["final"] - plan.vdd * expect) > HOLD_FRACTION * plan.vdd:
        raise CheckError(f"{plan.context} trial reference: the long capture ends at {reference['final']:.4g} V, "
                         f"not within {100 * HOLD_FRACTION:g}% of {plan.vdd * expect:.4g} V")
    verdicts = {}
    for name, (_, placed) in plan.trials.items():
        stimulus_ = placed.stimulus
        figures = results[name]
        due = deadline(placed, reference["delay"])
        verdicts[name] = Verdict(judge(figures, due, stimulus_.expect, stimulus_.quiet, plan.vdd),
                                 describe(figures, placed.reference_time, due, stimulus_.quiet))
    return verdicts


# RUNNING
def library_plans(library, rows, build_dir, folder_name):
    """Decks of every row that can run; a row whose deck cannot be built fails here."""
    plans = []
    try:
        netlist = Path(netlist_for(library.kit, build_dir)).resolve()
        models = models_for(library.corner.name, build_dir)
    except GistwireError as error:
        for row in rows:
            row.fail(f"no deck netlist or models: {error}")
        return plans
    run_dir = Path(build_dir).resolve() / RUN_FOLDER / folder_name
    ports = {}
    for row in rows:
        if row.problems:
            continue
        trials = {"value": row.point.value, "short": row.short}
        for state in row.states:
            try:
                if row.cell not in ports:
                    ports[row.cell] = netlist_ports(netlist, row.cell)
                plans.append(build_plan(library, row, state, netlist, models, ports[row.cell],
                                        run_dir / row.twin / f"{row.table.folder}_{state.folder}", trials))
            except (GistwireError, OSError) as error:
                row.fail(str(error), state.label)
                break
    return plans


def run_plans(plans):
    def work(plan):
        try:
            plan.row.verdicts[plan.state.label] = judge_plan(plan, run_plan(plan))
        except (GistwireError, OSError) as error:
            message = str(error)
            if plan.context not in message:
                message = f"{plan.context}: {message}"
            plan.row.problems.append(message)

    common.run_each(plans, work)


# REPORT
def _yes(flag):
    return "-" if flag is None else "yes" if flag else "no"


def format_table(library, rows):
    lines = [f"{library.name} ({library.path})",
             f"{'cell':<26} {'group':<28} {'table':<16} {'point ps':>11} {'value ps':>10} {'short ps':>10} "
             f"{'passes':>6} {'fails short':>11}"]
    for row in rows:
        value = "-" if row.point is None else f"{row.point.value * 1e12:.4f}"
        short = "-" if row.point is None else f"{row.short * 1e12:.4f}"
        verdict = "" if row.passed else "  FAIL"
        lines.append(f"{row.cell:<26} {row.table.label:<28} {row.table.table:<16} {row.where:>11} {value:>10} "
                     f"{short:>10} {_yes(row.passes):>6} {_yes(row.fails_short):>11}{verdict}")
    lines.append(f"{sum(row.passed for row in rows)} of {len(rows)} tables pass at the written value "
                 f"and fail {100 * SHORT_FRACTION:g}% short")
    return "\n".join(lines)


def check(paths, build_dir, only=None):
    """Check every file; returns the printed report and the list of failures."""
    libraries, failures = [], []
    for path in paths:
        try:
            library = read_library(path)
        except (GistwireError, OSError) as error:
            failures.append(str(error) if str(path) in str(error) else f"{path}: {error}")
            continue
        if not flop_cells(library):
            failures.append(f"{path}: no flop to check ({', '.join(library.kit.prefix + twin for twin in SEQUENTIAL)})")
            continue
        libraries.append((library, written_rows(library, only)))

    plans, used = [], {}
    for library, rows in libraries:
        used[library.name] = used.get(library.name, 0) + 1
        folder_name = library.name if used[library.name] == 1 else f"{library.name}_{used[library.name]}"
        plans += library_plans(library, rows, build_dir, folder_name)
    if plans:
        try:
            ngspice_binary()
        except GistwireError as error:
            failures.append(str(error))
        else:
            run_plans(plans)

    report = []
    for library, rows in libraries:
        for row in rows:
            row.judge()
            failures += row.problems
        report.append(format_table(library, rows))
    return "\n\n".join(report), failures


def main(argv=None):
    return common.main(
        "constraints",
        "Simulate the middle point of every setup, hold, recovery, removal and min_pulse_width table of each "
        "flop in written Liberty files, in decks of the check's own, and fail any table whose written value "
        f"does not pass or whose value {100 * SHORT_FRACTION:g}% short still passes.", RUN_FOLDER, check, argv)


if __name__ == "__main__":
    sys.exit(main())
