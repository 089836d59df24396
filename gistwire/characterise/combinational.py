import json
import math
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kits
from ..cells import cell_spec, flop_states, is_sequential, latch_levels, side_states, subcircuit_ports, timing_sense
from ..spice.runner import SEED, DeckJob, SimulationError, run_jobs, template, worker_count
from . import grid

MAX_STEP = 10e-12            # s
STEP_FRACTION = 50           # steps per input ramp or expected output edge
OUTPUT_SLEW_FLOOR = 2.5e-12  # s, least expected output edge
START = 20e-12               # s, first input edge
SETTLE_SLEWS = 6             # output slews allowed for settling after a ramp
SETTLE_FLOOR = 50e-12        # s
SETTLED_FRACTION = 0.01      # of the supply, before the edge and at the end
CAPACITANCE_SLEW = 100e-12   # s, table index of the pin-capacitance ramp
MAX_CAP_ITERATIONS = 12
MAX_CAP_TOLERANCE = 0.002    # of default_max_transition
DECK_POINTS = 64             # transients per deck, against a 0.5 s model load
MIN_DECK_POINTS = 8
KEYS = ("delay", "slew", "settled", "charge")
QUIET_KEYS = ("settled", "charge")
EDGES = ("rise", "fall")


@dataclass
class Conditions:
    """What a deck needs from the kit: corner, header thresholds and netlist."""
    kit: kits.Kit
    corner: kits.Corner
    header: object
    netlist: Path
    run_dir: Path
    step_factor: float = 1.0
    settle_factor: float = 1.0
    failed: threading.Event = field(default_factory=threading.Event)   # shared by one build's decks
    models: tuple = None        # (params, includes) of the corner; None takes kits.model_section

    @property
    def vdd(self):
        return self.corner.vdd

    def ramp(self, slew, edge):
        """Full 0-100% time of a straight ramp whose lower-to-upper time is slew times the derate."""
        h = self.header
        if edge == "rise":
            span = h.slew_upper_threshold_pct_rise - h.slew_lower_threshold_pct_rise
        else:
            span = h.slew_upper_threshold_pct_fall - h.slew_lower_threshold_pct_fall
        return slew * h.slew_derate_from_library / (span / 100)


@dataclass
class ArcState:
    pin: str
    state: dict
    sense: str          # of this state: positive_unate or negative_unate
    presets: dict = field(default_factory=dict)     # node inside the cell -> V, given to .nodeset
    checks: dict = field(default_factory=dict)      # node inside the cell -> V it must hold before the edge
    edges: tuple = ("rise", "fall")                 # input edges simulated
    stored: int = None                              # output level held by a quiet state, 0 or 1
    timing: bool = True                             # False: the output holds, and only the input charge counts

    @property
    def quiet(self):
        return not self.timing

    @property
    def keys(self):
        return KEYS if self.timing else QUIET_KEYS

    @property
    def label(self):
        side = "".join(f"_{name}{value}" for name, value in sorted(self.state.items()))
        stored = "" if self.stored is None else f"_Q{self.stored}"
        preset = "".join(f"_{node}={level:g}" for node, level in sorted(self.presets.items()))
        return f"{self.pin}{side}{stored}{preset}"


@dataclass
class Arc:
    """One timing group: a related pin and its four tables, each the slowest over side states."""
    pin: str
    sense: str
    index_1: list
    index_2: list
    timing_type: str = "combinational"
    tables: dict = field(default_factory=dict)      # cell_rise ... -> 2-D list in s
    states: dict = field(default_factory=dict)      # same keys -> 2-D list of state labels
    worst_centre: dict = field(default_factory=dict)  # error, where, table, in s and percent
    first_round: dict = field(default_factory=dict)   # misses of the initial grid
    rounds: int = 0


@dataclass
class CellResult:
    twin: str
    name: str
    spec: object
    max_capacitance: float
    arcs: list
    rise_capacitance: dict
    fall_capacitance: dict
    capacitance_states: dict
    transients: int = 0
    deck_seconds: float = 0.0        # wall time of the decks, model loads included
    analysis_seconds: float = 0.0
    missed: list = field(default_factory=list)   # centres that still miss after the last round
    constraints: list = field(default_factory=list)
    constraint_misses: list = field(default_factory=list)   # groups left out, with the points that failed
    bisection_steps: int = 0
    retried_decks: int = 0           # constraint decks run again at a finer step
    settle_models: dict = field(default_factory=dict)   # arc state label -> SettleModel of its windows


def _number(value):
    return f"{value:.6e}"


def _vector(values):
    # compose makes a scalar of one value, which ngspice then refuses to index
    padded = list(values) + [values[-1]] if len(values) == 1 else values
    return " ".join(_number(value) for value in padded)


@dataclass(frozen=True)
class SettleModel:
    """Output 20-80% time against load at the smallest and the largest input slew.

    It sets how long a transient runs after its edge. The settle check on every
    point catches a window that was too short, so the model only has to be generous.
    """
    fast_slew: float
    slow_slew: float
    fast: tuple         # (slope s/F, intercept s)
    slow: tuple
    latency: float = 0.0  # s, for an output that moves long after its input (a flop, a two-stage mux)

    def output_slew(self, slew, load):
        share = min(max((slew - self.fast_slew) / (self.slow_slew - self.fast_slew), 0.0), 1.0)
        fast = self.fast[1] + self.fast[0] * load
        slow = self.slow[1] + self.slow[0] * load
        return max(fast + share * (slow - fast), 0.0)

    def settle(self, slew, load):
        return SETTLE_FLOOR + self.latency + SETTLE_SLEWS * self.output_slew(slew, load)


def flat_model(output_slew):
    return SettleModel(0.0, 1.0, (0.0, output_slew), (0.0, output_slew))


def point_timing(conditions, slew, load, model, edge):
    """Ramp, stop time and maximum step of one single-edge transient."""
    ramp = conditions.ramp(slew, edge)
    settle = model.settle(slew, load) * conditions.settle_factor
    # A slow ramp into a strong cell gives an output edge far faster than the ramp, and a
    # 10 ps step put up to 3 ps of error on a 22 ps slew of hdll buf_8, so the step follows
    # the faster of the two edges.
    output = max(model.output_slew(slew, load), OUTPUT_SLEW_FLOOR)
    step = min(ramp / STEP_FRACTION, output / STEP_FRACTION, MAX_STEP) * conditions.step_factor
    return ramp, START + ramp + settle, step


def output_edge(arc_state, edge):
    """Output edge that follows an input edge in this side state."""
    if arc_state.sense == "positive_unate":
        return edge
    return "fall" if edge == "rise" else "rise"


def output_before(conditions, arc_state, edge):
    if arc_state.quiet:
        return conditions.vdd if arc_state.stored else 0.0
    return 0.0 if output_edge(arc_state, edge) == "rise" else conditions.vdd


def state_checks(conditions, arc_state, output, edge):
    """Nodes and the level each must hold just before the input edge, by measure name."""
    before = output_before(conditions, arc_state, edge)
    checks = {"before": (f"v({output.lower()})", before)}
    for position, (node, level) in enumerate(sorted(arc_state.checks.items())):
        checks[f"check{position}"] = (f"v(xdut.{node.lower()})", level)
    return checks


def measures(conditions, arc_state, output, edge):
    """ngspice measure lines of one input edge: delay, slew, settled level and input charge."""
    h = conditions.header
    vdd = conditions.vdd
    pin = arc_state.pin.lower()
    out = output.lower()
    charge = [f"meas tran settled find v({out}) at=$&last",
              f"meas tran charge integ i(vstim) from={START:.6e} to=$&rampend"]
    if arc_state.quiet:
        return "\n".join("  " + line for line in charge)
    out_edge = output_edge(arc_state, edge)
    vin = vdd * getattr(h, f"input_threshold_pct_{edge}") / 100
    vout = vdd * getattr(h, f"output_threshold_pct_{out_edge}") / 100
    lower = vdd * getattr(h, f"slew_lower_threshold_pct_{out_edge}") / 100
    upper = vdd * getattr(h, f"slew_upper_threshold_pct_{out_edge}") / 100
    first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
    lines = [
        f"meas tran delay trig v({pin}) val={vin:.6g} {edge}=1 targ v({out}) val={vout:.6g} {out_edge}=1",
        f"meas tran slew trig v({out}) val={first:.6g} {out_edge}=1 targ v({out}) val={second:.6g} {out_edge}=1",
    ] + charge
    return "\n".join("  " + line for line in lines)


def deck_fields(conditions, title):
    """Template fields that every deck of one corner shares: models, netlist, temperature, seed, supply."""
    if conditions.models is not None:
        params, includes = conditions.models
    else:
        params, includes = kits.model_section(conditions.corner.name)
    return {
        "title": title,
        "switches": " ".join(params),
        "includes": "\n".join(f'.include "{path}"' for path in includes),
        "netlist": conditions.netlist,
        "temperature": conditions.corner.temperature,
        "seed": SEED,
        "vdd": conditions.vdd,
    }


def build_deck(conditions, spec, arc_state, edge, points, title):
    """Deck text for a list of (slew, load, settle model) points of one arc, side state and input edge.

    Every point is its own transient, which starts from the DC operating point of the
    state before the edge, so that no point inherits charge from another edge.
    """
    ramps, loads, stops, steps = [], [], [], []
    for slew, load, model in points:
        ramp, stop, step = point_timing(conditions, slew, load, model, edge)
        ramps.append(ramp)
        loads.append(load)
        stops.append(stop)
        steps.append(step)
    sides = [f"vside_{name.lower()} {name.lower()} 0 {conditions.vdd if value else 0}"
             for name, value in sorted(arc_state.state.items())]
    presets = [f".nodeset v(xdut.{node.lower()})={level:.6g}" for node, level in sorted(arc_state.presets.items())]
    checks = state_checks(conditions, arc_state, spec.output, edge)
    start_level, end_level = (0, conditions.vdd) if edge == "rise" else (conditions.vdd, 0)
    return template("transient.sp").format(
        **deck_fields(conditions, title),
        side_sources="\n".join(sides) if sides else "* none",
        pin=arc_state.pin.lower(),
        start_level=start_level,
        end_level=end_level,
        edge=_number(START),
        ports=" ".join(port.lower() for port in subcircuit_ports(spec)),
        cell=conditions.kit.cell_name(spec.twin),
        output=spec.output.lower(),
        presets="\n".join(presets) if presets else "* none",
        ramps=_vector(ramps),
        loads=_vector(loads),
        stops=_vector(stops),
        steps=_vector(steps),
        indices=" ".join(str(i) for i in range(len(points))),
        state_measures="\n".join(f"  meas tran {key} find {node} at={_number(START)}"
                                  for key, (node, _) in checks.items()),
        state_report=" ".join(f"{key}=$&{key}" for key in checks),
        measures=measures(conditions, arc_state, spec.output, edge),
        report=" ".join(f"{key}=$&{key}" for key in arc_state.keys),
    )


def deck_kind(arc_state, stage):
    """Profile heading of a deck from its arc state and stage name."""
    if arc_state.quiet:
        return "pin capacitance"
    if stage.startswith("maxcap") or stage.startswith("fast"):
        return "max_capacitance search"
    if stage.startswith("centre"):
        return "refinement centres"
    if stage == "grid" or stage.startswith("grid_"):
        return "grid"
    if stage.startswith("grid"):
        return "refinement grid"
    return "other"


def _job(conditions, spec, arc_state, edge, points, stage):
    name = conditions.kit.cell_name(spec.twin)
    folder = conditions.run_dir / conditions.corner.name / name / f"{arc_state.label}_{edge}_{stage}"
    context = (f"{name} arc {arc_state.pin}->{spec.output} input {edge} state {arc_state.label} "
               f"corner {conditions.corner.name}")
    labels = [f"slew {slew * 1e12:.4g} ps load {load * 1e15:.4g} fF" for slew, load, _ in points]
    return DeckJob(folder=folder, text=build_deck(conditions, spec, arc_state, edge, points, context),
                   keys=arc_state.keys, points=labels, context=context, kind=deck_kind(arc_state, stage),
                   cell=name,
                   state_checks=state_checks(conditions, arc_state, spec.output, edge),
                   state_tolerance=SETTLED_FRACTION * conditions.vdd)


def convert(conditions, arc_state, edge, values, label):
    """Table figures of one single-edge point in SI, after the settle check."""
    vdd = conditions.vdd
    if arc_state.quiet:
        rail = output_before(conditions, arc_state, edge)
    else:
        rail = vdd if output_edge(arc_state, edge) == "rise" else 0.0
    if abs(values["settled"] - rail) > SETTLED_FRACTION * vdd:
        raise SimulationError(f"{label}: output at {values['settled']:.4g} V has not settled at "
                              f"{rail:.4g} V at the end of the transient")
    # charge drawn from the source during the ramp, over the swing
    charge = -values["charge"] if edge == "rise" else values["charge"]
    if arc_state.quiet:
        return {f"{edge}_capacitance": charge / vdd}
    out_edge = output_edge(arc_state, edge)
    return {
        f"cell_{out_edge}": values["delay"],
        f"{out_edge}_transition": values["slew"] / conditions.header.slew_derate_from_library,
        f"{edge}_capacitance": charge / vdd,
    }


TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def state_tables(arc_state):
    """Tables that this state's input edges give a value for."""
    edges = {output_edge(arc_state, edge) for edge in arc_state.edges}
    return [table for table in TABLES if table.split("_")[0] in edges or table.split("_")[1] in edges]


def arc_tables(pin_states):
    tables = {table for state in pin_states for table in state_tables(state)}
    return [table for table in TABLES if table in tables]


def _transition(values):
    return max(values[table] for table in ("rise_transition", "fall_transition") if table in values)


def deck_size(transients):
    """Points per deck: at most DECK_POINTS, and small enough to give every core two decks.

    A flop transient takes about a second, so 64 of them in one deck left the other cores idle.
    """
    share = math.ceil(transients / (2 * worker_count()))
    return max(min(DECK_POINTS, share), MIN_DECK_POINTS)


class PointCache:
    def __init__(self):
        self.values = {}
        self.transients = 0
        self.seconds = 0.0
        self.analysis_seconds = 0.0

    @staticmethod
    def key(arc_state, slew, load):
        return (arc_state.label, f"{slew:.9e}", f"{load:.9e}")

    def simulate(self, conditions, spec, requests, stage):
        """Simulate every (arc_state, slew, load) not yet known, one deck per arc state and input edge."""
        by_state = {}
        for arc_state, slew, load, model in requests:
            key = self.key(arc_state, slew, load)
            if key in self.values:
                continue
            entry = by_state.setdefault(arc_state.label, (arc_state, {}))
            entry[1][key] = (slew, load, model)
        jobs, owners = [], []
        size = deck_size(sum(len(wanted) * len(state.edges) for state, wanted in by_state.values()))
        for arc_state, wanted in by_state.values():
            items = list(wanted.items())
            for edge in arc_state.edges:
                for start in range(0, len(items), size):
                    chunk = items[start:start + size]
                    jobs.append(_job(conditions, spec, arc_state, edge, [point for _, point in chunk],
                                     f"{stage}_{start // size}"))
                    owners.append((arc_state, edge, chunk))
        run_jobs(jobs, label=f"{spec.twin} {stage}", failed=conditions.failed)
        figures = {}
        for job, (arc_state, edge, chunk) in zip(jobs, owners):
            self.transients += job.transients
            self.seconds += job.seconds
            self.analysis_seconds += job.analysis_seconds
            for (key, _), values, label in zip(chunk, job.results, job.points):
                figures.setdefault(key, {}).update(convert(conditions, arc_state, edge, values,
                                                           f"{job.context} {label}"))
        self.values.update(figures)

    def get(self, arc_state, slew, load):
        return self.values[self.key(arc_state, slew, load)]


def fit_line(loads, slews):
    """Least-squares slope and intercept of output slew against load."""
    if len(loads) == 1:
        return slews[0] / loads[0], 0.0
    slope, intercept = np.polyfit(np.asarray(loads), np.asarray(slews), 1)
    return float(max(slope, 0.0)), float(max(intercept, 0.0))


def measure_max_capacitance(conditions, spec, arc_states, cache):
    """Load at which the output slew reaches default_max_transition with the largest input slew.

    Also returns a settle model per arc state, from the search points and two more
    transients at the smallest input slew.
    """
    limit = conditions.header.default_max_transition_s
    derate = conditions.header.slew_derate_from_library
    slew = limit
    history = {state.label: [] for state in arc_states}
    latency = {state.label: 0.0 for state in arc_states}
    loads = {state.label: 20e-15 for state in arc_states}
    found = {}
    for iteration in range(MAX_CAP_ITERATIONS):
        requests = [(state, slew, loads[state.label], _search_model(history[state.label], limit * derate))
                    for state in arc_states if state.label not in found]
        if not requests:
            break
        cache.simulate(conditions, spec, requests, f"maxcap{iteration}")
        for state, _, load, _ in requests:
            values = cache.get(state, slew, load)
            transition = _transition(values)
            history[state.label].append((load, transition))
            delays = [values[table] for table in ("cell_rise", "cell_fall") if table in values]
            latency[state.label] = max([latency[state.label], *delays])
            if abs(transition - limit) <= MAX_CAP_TOLERANCE * limit:
                found[state.label] = load
                continue
            loads[state.label] = _next_load(history[state.label], limit)
    missing = [state.label for state in arc_states if state.label not in found]
    if missing:
        raise SimulationError(f"{conditions.kit.cell_name(spec.twin)} corner {conditions.corner.name}: "
                              f"max_capacitance search did not close in {MAX_CAP_ITERATIONS} steps "
                              f"for {', '.join(missing)}")
    max_capacitance = min(found.values())

    # settle model
    slow = {label: fit_line([load for load, _ in points], [value * derate for _, value in points])
            for label, points in history.items()}
    fast_loads = (grid.FIRST_LOAD, max_capacitance)
    requests = [(state, grid.FIRST_SLEW, load, SettleModel(grid.FIRST_SLEW, limit, slow[state.label],
                                                           slow[state.label], latency[state.label]))
                for state in arc_states for load in fast_loads]
    cache.simulate(conditions, spec, requests, "fast")
    models = {}
    for state in arc_states:
        points = [cache.get(state, grid.FIRST_SLEW, load) for load in fast_loads]
        fast = [_transition(values) * derate for values in points]
        # the search's latency came from the slowest ramp into the largest load; the table
        # windows add only what the fast edge's delay needs beyond the floor and two slews,
        # which a simple gate never does, so its windows keep their settle-model length
        latency[state.label] = max([0.0] + [values[f"cell_{edge}"] - SETTLE_FLOOR
                                            - 2 * values[f"{edge}_transition"] * derate
                                            for values in points for edge in EDGES if f"cell_{edge}" in values])
        models[state.label] = SettleModel(grid.FIRST_SLEW, limit, fit_line(fast_loads, fast), slow[state.label],
                                          latency[state.label])
    return max_capacitance, models


def _search_model(history, output_slew):
    """A generous flat window while the search still runs: twice the slowest output seen."""
    largest = max([value for _, value in history], default=output_slew)
    return flat_model(2 * max(largest, output_slew))


def _next_load(history, limit):
    """Secant on load, held within a factor of 4 of the last load."""
    load, value = history[-1]
    if len(history) == 1:
        estimate = load * limit / value
    else:
        previous_load, previous_value = history[-2]
        if value == previous_value:
            estimate = load * limit / value
        else:
            estimate = load + (limit - value) * (load - previous_load) / (value - previous_value)
    return float(min(max(estimate, load / 4), load * 4))


def arc_states_of(spec):
    states = []
    for pin in spec.inputs:
        for state, sense in side_states(spec, pin):
            states.append(ArcState(pin, state, sense))
    return states


def flop_arc_states(spec, kit_key, vdd):
    """Arc states of a flop, the stored value preset and checked inside the cell before each edge.

    Edges that leave Q where it is give pin capacitance only. A rising and a falling edge in
    the same state share one arc state.
    """
    grouped = {}
    for state in flop_states(spec):
        key = (state.pin, state.levels, state.stored, state.switches)
        grouped.setdefault(key, []).append(state)
    arc_states = []
    for (pin, levels, stored, switches), members in grouped.items():
        edges = tuple(member.edge for member in members)
        nodes = latch_levels(spec, kit_key, members[0], vdd)
        if switches:
            sense = "positive_unate" if (edges[0] == "rise") == (stored == 0) else "negative_unate"
        else:
            sense = "none"
        arc_states.append(ArcState(pin, dict(levels), sense, presets=nodes, checks=dict(nodes), edges=edges,
                                   stored=stored, timing=switches))
    return arc_states


def arc_pins(spec):
    """Related pin of each timing group -> (timing_type, timing_sense)."""
    if is_sequential(spec):
        return {spec.clock: ("rising_edge", "non_unate"), spec.clear: ("clear", "positive_unate")}
    return {pin: ("combinational", timing_sense(spec, pin)) for pin in spec.inputs}


def _fill(arc, pin_states, cache):
    """Tables of one arc from the cache, each entry the slowest of the pin's side states."""
    for table in arc_tables(pin_states):
        givers = [state for state in pin_states if table in state_tables(state)]
        values, owners = [], []
        for slew in arc.index_1:
            row, row_owner = [], []
            for load in arc.index_2:
                candidates = [cache.get(state, slew, load)[table] for state in givers]
                value, position = grid.slowest(candidates)
                row.append(value)
                row_owner.append(givers[position].label)
            values.append(row)
            owners.append(row_owner)
        arc.tables[table] = values
        arc.states[table] = owners


def _grid_requests(arc, pin_states, fits):
    return [(state, slew, load, fits[state.label])
            for state in pin_states for slew in arc.index_1 for load in arc.index_2]


def _centre_requests(arc, pin_states, fits):
    return [(state, slew, load, fits[state.label])
            for state in pin_states for slew, load, _, _ in grid.centres(arc.index_1, arc.index_2)]


def _centre_check(arc, pin_states, cache):
    """Misses of the bilinear table at every cell centre, and the worst error seen."""
    missed = set()
    worst = {"ratio": 0.0}
    for slew, load, i, j in grid.centres(arc.index_1, arc.index_2):
        for table in arc_tables(pin_states):
            simulated, _ = grid.slowest([cache.get(state, slew, load)[table] for state in pin_states
                                         if table in state_tables(state)])
            interpolated = grid.bilinear(arc.index_1, arc.index_2, arc.tables[table], slew, load)
            error = interpolated - simulated
            # error as a share of the bound, so that percent and picoseconds rank together
            ratio = abs(error) / max(grid.CENTRE_PERCENT / 100 * abs(simulated), grid.CENTRE_SECONDS)
            if ratio > worst["ratio"]:
                worst = {"ratio": ratio, "error_s": error,
                         "error_pct": 100 * error / simulated if simulated else math.inf,
                         "table": table, "slew_s": slew, "load_f": load}
            if grid.centre_miss(interpolated, simulated) is not None:
                missed.add((i, j))
    return missed, worst


def refine(arcs, by_pin, cache, simulate, models):
    """Insert index points through every cell centre that bilinear lookup misses, for a bounded count of rounds.

    Returns the arcs that still miss, by pin, with the missed cells and the worst error.
    """
    pending = list(arcs)
    missed_cells = {}
    for round_number in range(grid.REFINE_ROUNDS + 1):
        for arc in pending:
            _fill(arc, by_pin[arc.pin], cache)
        requests = [request for arc in pending for request in _centre_requests(arc, by_pin[arc.pin], models)]
        simulate(requests, f"centre{round_number}")
        still = []
        for arc in pending:
            missed, worst = _centre_check(arc, by_pin[arc.pin], cache)
            arc.worst_centre = worst
            arc.rounds = round_number
            if round_number == 0:
                arc.first_round = {"missed": len(missed), "cells": (len(arc.index_1) - 1) * (len(arc.index_2) - 1),
                                   **worst}
            if missed:
                missed_cells[arc.pin] = (missed, worst)
                still.append(arc)
            else:
                missed_cells.pop(arc.pin, None)
        if not still or round_number == grid.REFINE_ROUNDS:
            break
        for arc in still:
            arc.index_1, arc.index_2 = grid.insert_through(arc.index_1, arc.index_2, missed_cells[arc.pin][0])
        requests = [request for arc in still for request in _grid_requests(arc, by_pin[arc.pin], models)]
        simulate(requests, f"grid{round_number + 1}")
        pending = still
    return missed_cells


def characterise_cell(conditions, twin):
    spec = cell_spec(twin)
    name = conditions.kit.cell_name(twin)
    if is_sequential(spec):
        states = flop_arc_states(spec, conditions.kit.key, conditions.vdd)
    else:
        states = arc_states_of(spec)
    timed = arc_pins(spec)
    by_pin = {pin: [state for state in states if state.pin == pin and state.timing] for pin in timed}
    cache = PointCache()

    # MAX CAPACITANCE
    max_capacitance, fits = measure_max_capacitance(conditions, spec, [state for state in states if state.timing],
                                                    cache)
    # a quiet output only has to stay put, so its window and step follow the capacitance ramp
    fits.update({state.label: flat_model(CAPACITANCE_SLEW) for state in states if state.quiet})

    # INITIAL GRID
    slews = grid.log_axis(grid.FIRST_SLEW, conditions.header.default_max_transition_s)
    loads = grid.log_axis(grid.FIRST_LOAD, max_capacitance)
    arcs = [Arc(pin, sense, list(slews), list(loads), timing_type) for pin, (timing_type, sense) in timed.items()]
    capacitance_load = loads[1]
    requests = [request for arc in arcs for request in _grid_requests(arc, by_pin[arc.pin], fits)]
    requests += [(state, CAPACITANCE_SLEW, capacitance_load, fits[state.label]) for state in states]
    cache.simulate(conditions, spec, requests, "grid")

    # CENTRE REFINEMENT
    missed_cells = refine(arcs, by_pin, cache, lambda requests, stage: cache.simulate(conditions, spec, requests, stage),
                          fits)

    # PIN CAPACITANCE
    rise, fall, owners = {}, {}, {}
    for pin in spec.inputs:
        owners[pin] = {}
        for edge, values in (("rise", rise), ("fall", fall)):
            givers = [state for state in states if state.pin == pin and edge in state.edges]
            points = [cache.get(state, CAPACITANCE_SLEW, capacitance_load)[f"{edge}_capacitance"]
                      for state in givers]
            values[pin], position = grid.slowest(points)
            owners[pin][edge] = givers[position].label

    result = CellResult(twin=twin, name=name, spec=spec, max_capacitance=max_capacitance, arcs=arcs,
                        rise_capacitance=rise, fall_capacitance=fall, capacitance_states=owners,
                        transients=cache.transients, deck_seconds=cache.seconds,
                        analysis_seconds=cache.analysis_seconds,
                        missed=[{"pin": pin, "cells": len(cells), **worst}
                                for pin, (cells, worst) in missed_cells.items()],
                        settle_models=fits)
    _write_states(conditions, result, capacitance_load)
    return result


def _write_states(conditions, result, capacitance_load):
    """The side state behind every table entry, for the path replay."""
    folder = conditions.run_dir / conditions.corner.name / result.name
    folder.mkdir(parents=True, exist_ok=True)
    record = {
        "cell": result.name,
        "corner": conditions.corner.name,
        "max_capacitance_f": result.max_capacitance,
        "capacitance_slew_s": CAPACITANCE_SLEW,
        "capacitance_load_f": capacitance_load,
        "capacitance_states": result.capacitance_states,
        "arcs": [{"pin": arc.pin, "sense": arc.sense, "index_1_s": arc.index_1, "index_2_f": arc.index_2,
                  "states": arc.states, "rounds": arc.rounds, "worst_centre": arc.worst_centre}
                 for arc in result.arcs],
        "missed": result.missed,
    }
    (folder / "states.json").write_text(json.dumps(record, indent=1))
