import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kits
from ..build import models_for, netlist_for
from ..cells import SUPPLIES, cell_spec, evaluate, flop_states, is_sequential, latch_levels, side_states
from ..characterise.combinational import CAPACITANCE_SLEW, START
from ..characterise.grid import FIRST_LOAD, log_axis
from ..errors import GistwireError
from ..spice.runner import SEED, DeckJob, ngspice_binary, parse_log
from . import common
from .common import CheckError, subcircuit_ports, text_of as _text

TOLERANCE = 0.01            # of the simulated value
STEPS_PER_RAMP = 200        # a step of its own, so that the check shares no step error with the characteriser
TAIL = 20e-12               # s, simulated past the end of the ramp
STATE_FRACTION = 0.01       # of the supply, before the edge
EDGES = ("rise", "fall")
RUN_FOLDER = Path("checks/pin_capacitance")


# WRITTEN LIBRARY
@dataclass
class WrittenCell:
    name: str
    inputs: dict = field(default_factory=dict)     # pin -> {attribute: F or None}
    outputs: dict = field(default_factory=dict)    # pin -> max_capacitance in F, or None


@dataclass
class WrittenLibrary:
    path: Path
    name: str
    header: object
    kit: kits.Kit
    corner: kits.Corner
    cells: list


def _number(statement):
    if len(statement.values) != 1:
        return None
    try:
        value = float(_text(statement.values[0]))
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _pin(cell, group, scale):
    attributes = {statement.name: statement for statement in group.body or [] if statement.kind == "simple"}
    direction = attributes.get("direction")
    direction = _text(direction.values[0]) if direction is not None and direction.values else None
    for token in group.values:
        name = _text(token)
        if direction == "input":
            cell.inputs[name] = {}
            for attribute in ("rise_capacitance", "fall_capacitance"):
                value = _number(attributes[attribute]) if attribute in attributes else None
                cell.inputs[name][attribute] = None if value is None else value * scale
        elif direction == "output":
            value = _number(attributes["max_capacitance"]) if "max_capacitance" in attributes else None
            cell.outputs[name] = None if value is None else value * scale


def read_library(path):
    """Header, kit, corner and the input and output pins of every cell of one written Liberty file."""
    header, kit, corner, library = common.open_library(path)
    scale = header.capacitance_scale
    cells = []
    for group in library.body:
        if group.name != "cell" or group.kind != "group" or not group.values:
            continue
        cell = WrittenCell(_text(group.values[0]))
        for statement in group.body:
            if statement.name == "pin" and statement.kind == "group":
                _pin(cell, statement, scale)
        cells.append(cell)
    return WrittenLibrary(Path(path), header.library, header, kit, corner, cells)


# COMPARISON
def relative_error(written, simulated):
    return (written - simulated) / simulated


def within(written, simulated, tolerance=TOLERANCE):
    return abs(written - simulated) <= tolerance * abs(simulated)


def largest(values):
    """The largest (value, label) pair; ties go to the first."""
    if not values:
        raise CheckError("no sensitising state was simulated")
    best = values[0]
    for value, label in values[1:]:
        if value > best[0]:
            best = (value, label)
    return best


@dataclass
class State:
    levels: dict        # other inputs -> 0 or 1
    presets: dict       # node inside the cell -> V, set by .nodeset and checked before the edge
    output: float       # V on the output before the edge
    stored: int = None  # Q of a flop before the edge

    @property
    def label(self):
        parts = [f"{name}={value}" for name, value in sorted(self.levels.items())]
        if self.stored is not None:
            parts.append(f"Q={self.stored}")
        return " ".join(parts) or "none"

    @property
    def folder(self):
        side = "".join(f"_{name}{value}" for name, value in sorted(self.levels.items()))
        return side + ("" if self.stored is None else f"_Q{self.stored}")


@dataclass
class Row:
    cell: str
    twin: str
    pin: str
    edge: str
    written: float = None       # F
    simulated: float = None     # F
    state: str = "-"
    problems: list = field(default_factory=list)
    states: list = field(default_factory=list)
    charges: list = field(default_factory=list)     # (F, state label) per simulated state
    load: float = None          # F

    @property
    def context(self):
        return f"{self.cell} pin {self.pin} edge {self.edge}"

    @property
    def passed(self):
        return (not self.problems and self.written is not None and self.simulated is not None
                and within(self.written, self.simulated))

    def fail(self, problem, state="every state"):
        self.problems.append(f"{self.context} state {state}: {problem}")

    def judge(self):
        """Pick the largest simulated state once every state has run, and judge the row."""
        if self.problems or self.written is None:
            return
        if len(self.charges) != len(self.states):
            self.fail("not every state gave a result")
            return
        self.simulated, self.state = largest(self.charges)
        if self.simulated <= 0:
            self.fail(f"simulated capacitance {self.simulated * 1e15:.4g} fF is not positive", self.state)
        elif not within(self.written, self.simulated):
            self.fail(f"written {self.written * 1e15:.6g} fF misses simulated {self.simulated * 1e15:.6g} fF "
                      f"by {100 * relative_error(self.written, self.simulated):+.2f}%", self.state)


def pin_states(spec, kit_key, pin, edge, vdd):
    """Every state whose larger charge the written value holds."""
    start = 0 if edge == "rise" else 1
    if is_sequential(spec):
        return [State(state.held, latch_levels(spec, kit_key, state, vdd), vdd * state.stored, state.stored)
                for state in flop_states(spec) if state.pin == pin and state.edge == edge]
    return [State(levels, {}, vdd * evaluate(spec.function, {**levels, pin: start}))
            for levels, _ in side_states(spec, pin)]


def written_rows(library):
    """One row per input pin and edge of every cell, with the written value, the load and the states."""
    rows = []
    vdd = library.corner.vdd
    for cell in library.cells:
        twin = cell.name.removeprefix(library.kit.prefix)
        try:
            if not cell.name.startswith(library.kit.prefix):
                raise CheckError(f"is not a cell of {library.kit.library}")
            spec = cell_spec(kits.find_twin(twin))
        except GistwireError as error:
            row = Row(cell.name, twin, "-", "-")
            row.fail(str(error))
            rows.append(row)
            continue

        max_capacitance = cell.outputs.get(spec.output)
        for pin in cell.inputs:
            if pin not in spec.inputs:
                row = Row(cell.name, twin, pin, "-")
                row.fail(f"is not an input of {twin} ({', '.join(spec.inputs)})")
                rows.append(row)
        for pin in spec.inputs:
            for edge in EDGES:
                row = Row(cell.name, twin, pin, edge)
                rows.append(row)
                attribute = f"{edge}_capacitance"
                if pin not in cell.inputs:
                    row.fail(f"input pin {pin} is missing from {library.path}")
                    continue
                row.written = cell.inputs[pin][attribute]
                if row.written is None:
                    row.fail(f"{attribute} is missing from {library.path} or is not a number")
                if spec.output not in cell.outputs:
                    row.fail(f"output pin {spec.output} is missing from {library.path}")
                elif max_capacitance is None or max_capacitance <= FIRST_LOAD:
                    row.fail(f"max_capacitance of {spec.output} is missing from {library.path} "
                             f"or not above {FIRST_LOAD * 1e15:g} fF")
                else:
                    row.load = log_axis(FIRST_LOAD, max_capacitance)[1]
                row.states = pin_states(spec, library.kit.key, pin, edge, vdd)
                if not row.states:
                    row.fail(f"no state of {twin} lets {pin} switch")
    return rows


# DECKS
DECK = """\
* pin capacitance check: {context}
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

* SIDE INPUTS
{sides}

* RAMP, SENSE SOURCE AND LOAD
vramp drive 0 pwl(0 {first} {start} {first} {end} {last})
vsense drive {pin} 0
xdut {ports} {cell}
cload {output} 0 {load}

* STORED STATE
{nodesets}

.control
set num_threads=1
set rndseed={seed}
echo "GW start p=0"
tran {step} {stop} 0 {step}
{state_measures}
echo "GW state p=0 {state_report}"
meas tran charge integ i(vsense) from={start} to={end}
echo "GW point p=0 charge=$&charge"
quit
.endc
.end
"""


def ramp_time(header, edge):
    """0-100% time of a straight ramp whose threshold-to-threshold time is the slew times the derate."""
    lower = getattr(header, f"slew_lower_threshold_pct_{edge}")
    upper = getattr(header, f"slew_upper_threshold_pct_{edge}")
    return CAPACITANCE_SLEW * header.slew_derate_from_library * 100 / (upper - lower)


@dataclass
class Deck:
    row: Row
    state: State
    job: DeckJob
    vdd: float


def build_deck(library, row, state, ports, netlist, models, folder):
    spec = cell_spec(row.twin)
    vdd = library.corner.vdd
    known = set(spec.inputs) | set(SUPPLIES) | {spec.output}
    if set(ports) != known or len(ports) != len(known):
        raise CheckError(f"ports {' '.join(ports)} of {row.cell} in {netlist} do not match "
                         f"{' '.join(sorted(known))}")
    ramp = ramp_time(library.header, row.edge)
    end = START + ramp
    step = ramp / STEPS_PER_RAMP
    first, last = (0.0, vdd) if row.edge == "rise" else (vdd, 0.0)
    params, includes = models

    # state before the edge
    checks = {"before": (f"v({spec.output.lower()})", state.output)}
    for position, (node, level) in enumerate(sorted(state.presets.items())):
        checks[f"check{position}"] = (f"v(xdut.{node.lower()})", level)

    context = f"{row.context} state {state.label}"
    text = DECK.format(
        context=context,
        switches=" ".join(params),
        includes="\n".join(f'.include "{path}"' for path in includes),
        netlist=netlist,
        temperature=library.corner.temperature,
        seed=SEED,
        vdd=vdd,
        sides="\n".join(f"vside_{name.lower()} {name.lower()} 0 {vdd if level else 0}"
                        for name, level in sorted(state.levels.items())) or "* none",
        first=first,
        last=last,
        start=f"{START:.6e}",
        end=f"{end:.6e}",
        pin=row.pin.lower(),
        ports=" ".join(port.lower() for port in ports),
        cell=row.cell,
        output=spec.output.lower(),
        load=f"{row.load:.6e}",
        nodesets="\n".join(f".nodeset v(xdut.{node.lower()})={level:.6g}"
                           for node, level in sorted(state.presets.items())) or "* none",
        step=f"{step:.6e}",
        stop=f"{end + TAIL:.6e}",
        state_measures="\n".join(f"meas tran {key} find {node} at={START:.6e}" for key, (node, _) in checks.items()),
        state_report=" ".join(f"{key}=$&{key}" for key in checks),
    )
    return DeckJob(folder=folder, text=text, keys=("charge",),
                   points=[f"slew {CAPACITANCE_SLEW * 1e12:g} ps load {row.load * 1e15:.4g} fF"],
                   context=context, state_checks=checks, state_tolerance=STATE_FRACTION * vdd)


def read_log(job, output="", returncode=0):
    """Charge of one deck from its log; an error line, a wrong state or a missing figure fails."""
    log = job.folder / "deck.log"
    if not log.is_file():
        raise CheckError(f"{job.context}: ngspice wrote no log {log} (exit {returncode}): {output.strip()[-300:]}")
    results = parse_log(job, log.read_text() + "\n" + output)
    if returncode != 0:
        raise CheckError(f"{job.context}: ngspice exited with {returncode}; see {log}")
    return results[0]["charge"]


def run_deck(job):
    return read_log(job, *common.run_ngspice(job.folder, job.text))


def capacitance(charge, edge, vdd):
    """Charge into the pin on a rise, out of it on a fall, over the swing."""
    return (charge if edge == "rise" else -charge) / vdd


def library_decks(library, rows, build_dir, folder_name):
    """Decks of every row that can run; a row whose deck cannot be built fails here."""
    decks = []
    try:
        netlist = Path(netlist_for(library.kit, build_dir)).resolve()
        models = models_for(library.corner.name, build_dir)
    except GistwireError as error:
        for row in rows:
            row.fail(f"no deck netlist or models: {error}")
        return decks
    run_dir = Path(build_dir).resolve() / RUN_FOLDER / folder_name
    ports = {}
    for row in rows:
        if row.problems or row.written is None:
            continue
        for state in row.states:
            try:
                if row.cell not in ports:
                    ports[row.cell] = subcircuit_ports(netlist, row.cell)
                job = build_deck(library, row, state, ports[row.cell], netlist, models,
                                 run_dir / row.twin / f"{row.pin}_{row.edge}{state.folder}")
            except (GistwireError, OSError) as error:
                row.fail(str(error), state.label)
                break
            decks.append(Deck(row, state, job, library.corner.vdd))
    return decks


def run_decks(decks):
    def work(deck):
        try:
            charge = run_deck(deck.job)
        except (GistwireError, OSError) as error:
            message = str(error)
            if deck.job.context not in message:
                message = f"{deck.job.context}: {message}"
            deck.row.problems.append(message)
            return
        deck.row.charges.append((capacitance(charge, deck.row.edge, deck.vdd), deck.state.label))

    common.run_each(decks, work)


# REPORT
def format_table(library, rows):
    lines = [f"{library.name} ({library.path})",
             f"{'cell':<28} {'pin':<8} {'edge':<5} {'written fF':>11} {'simulated fF':>13} {'error %':>8}  state"]
    for row in rows:
        written = "-" if row.written is None else f"{row.written * 1e15:.5f}"
        simulated = "-" if row.simulated is None else f"{row.simulated * 1e15:.5f}"
        error = ("-" if row.written is None or not row.simulated
                 else f"{100 * relative_error(row.written, row.simulated):+.2f}")
        verdict = "" if row.passed else "  FAIL"
        lines.append(f"{row.cell:<28} {row.pin:<8} {row.edge:<5} {written:>11} {simulated:>13} {error:>8}  "
                     f"{row.state}{verdict}")
    passed = sum(row.passed for row in rows)
    lines.append(f"{passed} of {len(rows)} pin edges within {100 * TOLERANCE:g}%")
    return "\n".join(lines)


def check(paths, build_dir):
    """Check every file; returns the printed report and the list of failures."""
    libraries, failures = [], []
    for path in paths:
        try:
            library = read_library(path)
        except (GistwireError, OSError) as error:
            failures.append(str(error) if str(path) in str(error) else f"{path}: {error}")
            continue
        if not library.cells:
            failures.append(f"{path}: no cell to check")
        libraries.append((library, written_rows(library)))

    decks = []
    used = {}
    for library, rows in libraries:
        used[library.name] = used.get(library.name, 0) + 1
        folder_name = library.name if used[library.name] == 1 else f"{library.name}_{used[library.name]}"
        decks += library_decks(library, rows, build_dir, folder_name)
    if decks:
        try:
            ngspice_binary()
        except GistwireError as error:
            failures.append(str(error))
        else:
            run_decks(decks)

    report = []
    for library, rows in libraries:
        for row in rows:
            row.judge()
            failures += row.problems
        report.append(format_table(library, rows))
    return "\n\n".join(report), failures


def main(argv=None):
    return common.main(
        "pin_capacitance",
        "Simulate rise_capacitance and fall_capacitance of every input pin of written Liberty files in decks of "
        "their own, with a 0 V source in series with the input, and fail any pin whose written value misses the "
        f"simulated one by more than {100 * TOLERANCE:g}%.", RUN_FOLDER, check, argv)


if __name__ == "__main__":
    sys.exit(main())
