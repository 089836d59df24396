import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..build import models_for, netlist_for
from ..cells import SEQUENTIAL
from ..characterise.grid import bilinear, bound_interval
from ..errors import GistwireError
from ..spice.runner import ngspice_binary
from . import common, constraints
from .common import CheckError

BOUND_PERCENT = 5.0         # of the direct value
BOUND_SECONDS = 2e-12
# related and constrained slew of every point between grid points, s: four across the table and one in each
# corner region
SLEW_POINTS = ((25e-12, 400e-12), (400e-12, 25e-12), (300e-12, 300e-12), (800e-12, 800e-12),
               (12e-12, 60e-12), (60e-12, 12e-12), (150e-12, 1200e-12), (1200e-12, 150e-12))
PULSE_POINTS = (12e-12, 30e-12, 150e-12, 600e-12, 1200e-12)
RESOLUTION = 0.5e-12        # bracket width a resolved point closes to
MAX_ROUNDS = 16             # resolving rounds after the first deck
REACH = 5e-9                # s, farthest a resolving trial goes from the table's value
RESOLVE = ("none", "misses", "all")
RUN_FOLDER = Path("checks/constraint_lookup")


# BOUND
def allowed(value):
    """Least and greatest direct value from which a table value lies within 5% or 2 ps, for either sign."""
    return bound_interval(value, BOUND_PERCENT, BOUND_SECONDS)


def error_of(table_value, direct):
    """Signed error of the table against a direct value, s and percent; below zero is the unsafe side."""
    error = table_value - direct
    return error, (100 * error / abs(direct) if direct else float("inf") if error else 0.0)


# LOOKUP
def lookup(table, written, templates, related, constrained):
    """Value of one written table at two slews, interpolated linearly along each index as OpenSTA reads it."""
    first_is_related = constraints.related_first(table, written, templates)
    if table.pulse:
        index = written.index_1
        if not index[0] <= related <= index[-1]:
            raise CheckError(f"{related * 1e12:.4g} ps lies outside index_1")
        if any(abs(related - value) < 1e-15 for value in index):
            raise CheckError(f"{related * 1e12:.4g} ps is a grid point of the table")
        return float(np.interp(related, index, written.values[0]))
    first, second = (related, constrained) if first_is_related else (constrained, related)
    on_grid = [any(abs(slew - value) < 1e-15 for value in index)
               for slew, index in ((first, written.index_1), (second, written.index_2))]
    if all(on_grid):
        raise CheckError(f"{related * 1e12:.4g}/{constrained * 1e12:.4g} ps is a grid point of the table")
    try:
        return bilinear(written.index_1, written.index_2, written.values, first, second)
    except ValueError as error:
        raise CheckError(str(error)) from None


# PROBES
@dataclass
class Probe:
    """One point between grid points of one table: the table's value, what ngspice gave, and the verdict."""
    library: str
    row: constraints.Row            # cell, table and slews, with the table's value as the point's value
    low: float = None               # s, the direct value must lie above this
    high: float = None              # and at or below this
    verdicts: dict = field(default_factory=dict)    # value -> {state label: Verdict}
    measured: dict = field(default_factory=dict)    # state label -> reference step and delay
    problems: list = field(default_factory=list)
    rounds: int = 0

    @property
    def value(self):
        return self.row.point.value

    @property
    def context(self):
        return f"{self.row.cell} {self.row.table.label} {self.row.table.table} point {self.row.where} ps"

    def fail(self, problem):
        self.problems.append(f"{self.context}: {problem}")

    def passes(self, value):
        """Whether every state passes at value, or None where a state has no verdict."""
        found = self.verdicts.get(value, {})
        if any(state.label not in found for state in self.row.states):
            return None
        return all(found[state.label].passed for state in self.row.states)

    @property
    def bracket(self):
        """Largest value seen to fail and least seen to pass, each None until seen."""
        outcomes = {value: self.passes(value) for value in self.verdicts}
        failing = [value for value, passed in outcomes.items() if passed is False]
        passing = [value for value, passed in outcomes.items() if passed is True]
        return max(failing, default=None), min(passing, default=None)

    @property
    def decided(self):
        return self.low is not None and self.passes(self.low) is not None and self.passes(self.high) is not None

    @property
    def within(self):
        """The direct value lies above low, since low fails, and at or below high, since high passes."""
        return self.decided and self.passes(self.low) is False and self.passes(self.high) is True

    @property
    def passed(self):
        return not self.problems and self.within

    @property
    def resolved(self):
        failing, passing = self.bracket
        return failing is not None and passing is not None and passing - failing <= RESOLUTION

    def next_value(self):
        """The next value that narrows the direct bracket, or None when none is needed or allowed."""
        failing, passing = self.bracket
        if failing is not None and passing is not None:
            if failing > passing:
                self.fail(f"passes at {passing * 1e12:.4g} ps and fails at the larger {failing * 1e12:.4g} ps")
                return None
            return None if passing - failing <= RESOLUTION else (failing + passing) / 2
        growth = (self.high - self.low) * 2 ** self.rounds
        value = failing + growth if passing is None else passing - growth
        if abs(value - self.value) > REACH:
            side = "fails at every value up to" if passing is None else "passes at every value down to"
            self.fail(f"{side} {(failing if passing is None else passing) * 1e12:.4g} ps")
            return None
        return value


def probes_of(library, only=None):
    """A probe at every point between grid points of every constraint table of each flop."""
    probes = []
    for row in constraints.written_rows(library, only):
        points = [(slew, slew) for slew in PULSE_POINTS] if row.table.pulse else SLEW_POINTS
        written = None
        if not row.problems:
            group = library.cells[row.cell][row.table.pin][row.table.group, row.table.related]
            written = group[row.table.table]
        for related, constrained in points:
            probe = Probe(library.name, constraints.Row(row.cell, row.twin, row.table, states=row.states))
            probe.row.point = constraints.Point(related, constrained, 0.0)
            probes.append(probe)
            if row.problems:
                probe.problems += row.problems
                continue
            try:
                value = lookup(row.table, written, library.templates, related, constrained)
            except CheckError as error:
                probe.fail(f"{row.table.table} in {library.path}: {error}")
                continue
            probe.row.point = constraints.Point(related, constrained, value)
            probe.low, probe.high = allowed(value)
    return probes


# RUNNING
def _plans(library, asks, build_dir, folder_name, stage):
    """Decks of one round, one per probe and state, each with the probe's trials of this round."""
    plans = []
    try:
        netlist = Path(netlist_for(library.kit, build_dir)).resolve()
        models = models_for(library.corner.name, build_dir)
    except GistwireError as error:
        for probe, _ in asks:
            probe.fail(f"no deck netlist or models: {error}")
        return plans
    run_dir = Path(build_dir).resolve() / RUN_FOLDER / folder_name
    ports = {}
    for probe, trials in asks:
        for state in probe.row.states:
            folder = run_dir / probe.row.twin / f"{probe.row.table.folder}_{probe.row.where.replace('/', '_')}" / \
                state.folder / stage
            try:
                if probe.row.cell not in ports:
                    ports[probe.row.cell] = common.subcircuit_ports(netlist, probe.row.cell)
                plan = constraints.build_plan(library, probe.row, state, netlist, models, ports[probe.row.cell],
                                              folder, trials, measured=probe.measured.get(state.label))
            except (GistwireError, OSError) as error:
                probe.fail(f"state {state.label}: {error}")
                break
            plan.probe = probe
            plans.append(plan)
    return plans


def _run(plans):
    def work(plan):
        probe = plan.probe
        try:
            results = constraints.run_plan(plan)
            verdicts = constraints.judge_plan(plan, results)
        except (GistwireError, OSError) as error:
            message = str(error)
            probe.problems.append(message if plan.context in message else f"{plan.context}: {message}")
            return
        if plan.measured is None:
            probe.measured[plan.state.label] = {key: results["reference"][key] for key in ("step", "delay")}
        for name, (value, _) in plan.trials.items():
            probe.verdicts.setdefault(value, {})[plan.state.label] = verdicts[name]

    common.run_each(plans, work)


def decide(probes, simulate, resolve="misses"):
    """First trials of every probe at low and high, then rounds that narrow the direct value where asked.

    simulate takes (probe, trials) pairs, where trials map a name to a value, and records a
    verdict for every state of each probe at each value.
    """
    if resolve not in RESOLVE:
        raise ValueError(f"resolve is one of {', '.join(RESOLVE)}, not {resolve!r}")
    asks = [(probe, {"low": probe.low, "high": probe.high}) for probe in probes if not probe.problems]
    if not asks:
        return
    simulate(asks)

    def wanted(probe):
        if probe.problems or not probe.decided or resolve == "none":
            return False
        return resolve == "all" or not probe.within

    for number in range(MAX_ROUNDS):
        asks = []
        for probe in probes:
            value = probe.next_value() if wanted(probe) else None
            if value is not None:
                probe.rounds += 1
                asks.append((probe, {f"round{number}": value}))
        if not asks:
            return
        simulate(asks)
    for probe in probes:
        if wanted(probe) and not probe.resolved and not probe.problems:
            failing, passing = probe.bracket
            probe.fail(f"direct bracket [{_ps(failing, 2)}, {_ps(passing, 2)}] ps did not close to "
                       f"{RESOLUTION * 1e12:g} ps in {MAX_ROUNDS} rounds")


def run_probes(libraries, build_dir, resolve="misses"):
    """Every probe of every library in ngspice, each library in its own run folder."""
    folders, used = {}, {}
    for library, _ in libraries:
        used[library.name] = used.get(library.name, 0) + 1
        folders[id(library)] = library.name if used[library.name] == 1 else f"{library.name}_{used[library.name]}"
    owners = {id(probe): library for library, probes in libraries for probe in probes}
    rounds = [0]

    def simulate(asks):
        stage = "first" if rounds[0] == 0 else f"round{rounds[0]}"
        rounds[0] += 1
        plans = []
        for library, _ in libraries:
            mine = [(probe, trials) for probe, trials in asks if owners[id(probe)] is library]
            if mine:
                plans += _plans(library, mine, build_dir, folders[id(library)], stage)
        if plans:
            ngspice_binary()
            _run(plans)

    decide([probe for _, probes in libraries for probe in probes], simulate, resolve)


# REPORT
def _ps(value, digits=4):
    return "-" if value is None else f"{value * 1e12:.{digits}f}"


def judge_probe(probe):
    """Failure lines of one probe: its problems, or how far the table lies from the direct value."""
    if probe.problems:
        return list(probe.problems)
    if not probe.decided:
        return [f"{probe.context}: not every trial gave a result"]
    if probe.within:
        return []
    failing, passing = probe.bracket
    if probe.resolved:
        error, percent = error_of(probe.value, passing)
        direct = f"direct {passing * 1e12:.4g} ps (fails at {failing * 1e12:.4g} ps)"
        size = f"error {error * 1e12:+.2f} ps ({percent:+.1f}%)"
    elif probe.passes(probe.high) is False:
        direct, size = f"fails at {probe.high * 1e12:.4g} ps", "the table lies on the unsafe side"
    else:
        direct, size = f"passes at {probe.low * 1e12:.4g} ps", "the table lies on the safe side"
    return [f"{probe.context}: table {probe.value * 1e12:.4g} ps, {direct}, {size}, "
            f"past {BOUND_PERCENT:g}% or {BOUND_SECONDS * 1e12:g} ps"]


def figures(probe):
    failing, passing = probe.bracket
    error, percent = error_of(probe.value, passing) if probe.resolved else (None, None)
    return {"library": probe.library, "cell": probe.row.cell, "group": probe.row.table.group,
            "pin": probe.row.table.pin, "table": probe.row.table.table,
            "related_ps": probe.row.point.related_slew * 1e12, "constrained_ps": probe.row.point.constrained_slew * 1e12,
            "table_ps": None if probe.low is None else probe.value * 1e12,
            "low_ps": None if probe.low is None else probe.low * 1e12,
            "high_ps": None if probe.high is None else probe.high * 1e12,
            "failing_ps": None if failing is None else failing * 1e12,
            "passing_ps": None if passing is None else passing * 1e12,
            "error_ps": None if error is None else error * 1e12, "error_pct": percent,
            "passed": probe.passed, "problems": judge_probe(probe)}


def format_table(library, probes):
    lines = [f"{library.name} ({library.path})",
             f"{'cell':<26} {'group':<28} {'table':<16} {'point ps':>9} {'table ps':>10} {'allowed ps':>19} "
             f"{'direct ps':>19} {'error':>8}"]
    for probe in probes:
        failing, passing = probe.bracket
        direct = "-" if failing is None and passing is None else f"({_ps(failing, 2)}, {_ps(passing, 2)}]"
        error = f"{error_of(probe.value, passing)[1]:+.1f}%" if probe.resolved else "-"
        allowed_range = "-" if probe.low is None else f"({_ps(probe.low, 2)}, {_ps(probe.high, 2)}]"
        verdict = "" if probe.passed else "  FAIL"
        lines.append(f"{probe.row.cell:<26} {probe.row.table.label:<28} {probe.row.table.table:<16} "
                     f"{probe.row.where:>9} {_ps(None if probe.low is None else probe.value, 2):>10} "
                     f"{allowed_range:>19} {direct:>19} "
                     f"{error:>8}{verdict}")
    lines.append(f"{sum(probe.passed for probe in probes)} of {len(probes)} points between grid points lie within "
                 f"{BOUND_PERCENT:g}% or {BOUND_SECONDS * 1e12:g} ps of ngspice")
    return "\n".join(lines)


def check(paths, build_dir, only=None, resolve="misses"):
    """Check every file; returns the printed report, the failures and every probe's figures."""
    libraries, failures = [], []
    for path in paths:
        try:
            library = constraints.read_library(path)
        except (GistwireError, OSError) as error:
            failures.append(str(error) if str(path) in str(error) else f"{path}: {error}")
            continue
        if not constraints.flop_cells(library):
            failures.append(f"{path}: no flop to check ({', '.join(library.kit.prefix + twin for twin in SEQUENTIAL)})")
            continue
        libraries.append((library, probes_of(library, only)))
    try:
        run_probes(libraries, build_dir, resolve)
    except GistwireError as error:
        failures.append(str(error))
    report, record = [], []
    for library, probes in libraries:
        for probe in probes:
            failures += judge_probe(probe)
            record.append(figures(probe))
        report.append(format_table(library, probes))
    return "\n\n".join(report), failures, record


def _table_key(text):
    parts = tuple(text.split("/"))
    if len(parts) != 3:
        raise argparse.ArgumentTypeError(f"{text!r} is not GROUP/PIN/TABLE, such as setup_rising/D/rise_constraint")
    return parts


def main(argv=None):
    parser = common.parser_for(
        "constraint_lookup",
        "Simulate every setup, hold, recovery, removal and min_pulse_width table of each flop in written Liberty "
        "files at points between its grid points, in decks of the check's own, and fail any point where the "
        f"table's bilinear value lies more than {BOUND_PERCENT:g}% or {BOUND_SECONDS * 1e12:g} ps from ngspice.",
        RUN_FOLDER)
    parser.add_argument("--resolve", choices=RESOLVE, default="misses",
                        help=f"points whose direct value is narrowed to {RESOLUTION * 1e12:g} ps after the first "
                             "deck has judged them; default misses")
    parser.add_argument("--table", type=_table_key, action="append", metavar="GROUP/PIN/TABLE",
                        help="check only these tables; default every table")
    parser.add_argument("--record", type=Path, metavar="JSON", help="write every point's figures here")
    arguments = parser.parse_args(argv)

    def run():
        report, failures, record = check(arguments.liberty, arguments.build,
                                         None if arguments.table is None else set(arguments.table),
                                         arguments.resolve)
        if arguments.record is not None:
            arguments.record.parent.mkdir(parents=True, exist_ok=True)
            arguments.record.write_text(json.dumps(record, indent=1))
        return report, failures

    return common.finish("constraint lookup", run)


if __name__ == "__main__":
    sys.exit(main())
