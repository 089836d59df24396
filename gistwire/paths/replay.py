import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ..errors import GistwireError
from ..spice.runner import ERROR_PATTERN, SPICEINIT, ngspice_binary
from . import states as side_states

BOUND = 0.10            # data-path delay of every replayed path against OpenSTA
STEP_PS = 1.0
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
SEED = 1
# write_path_spice joins the pins of a net without parasitics by 1e-4 ohm, through which ngspice
# finds no operating point for the hd flops; such a joint gets 1 ohm, against drivers of kilohms
JOINT = 0.01
JOINT_REPLAY = 1.0


class ReplayError(GistwireError):
    pass


@dataclass(frozen=True)
class CellPins:
    """What the replay needs of one cell: its subcircuit ports and its inactive clear and preset levels."""
    ports: tuple
    inactive: dict      # clear or preset pin -> 0 or 1
    clock: str = None   # a flop's clock pin
    data: str = None    # a flop's data pin
    functions: dict = None      # output pin -> Liberty function


@dataclass
class Replay:
    deck: str
    edge: float         # the launching clock's rising edge, s
    stop: float         # s
    end_edge: str       # rise or fall at the endpoint
    vdd: float
    turned: tuple = ()  # stages whose recorded state needs the other input edge


@dataclass
class Measured:
    delay: float        # ns, launching clock pin to endpoint
    before: float       # V, the endpoint at the launching clock edge
    seconds: float


# SUBCIRCUITS
def subckt_ports(netlist):
    """Cell -> port names of every .subckt line of a SPICE netlist, with its + continuation lines."""
    ports, current = {}, None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0] == "+" and current is not None:
            ports[current] += tuple(words[1:])
            continue
        if words and words[0].startswith("+") and current is not None:
            ports[current] += tuple([words[0][1:]] + words[1:])
            continue
        current = None
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1]
            ports[current] = tuple(word for word in words[2:] if "=" not in word)
    if not ports:
        raise ReplayError(f"{netlist}: no subcircuit")
    return ports


def write_port_subckts(netlist, cells, path):
    """Port-only copies of the cells' subcircuits, which write_path_spice can read."""
    ports = subckt_ports(netlist)
    missing = sorted(set(cells) - set(ports))
    if missing:
        raise ReplayError(f"{netlist} has no subcircuit of {', '.join(missing)}")
    Path(path).write_text("".join(f".subckt {cell} {' '.join(ports[cell])}\n.ends\n\n" for cell in sorted(cells)))
    return path


# LIBERTY CELLS
def cell_bodies(liberty):
    """(cell, text of its group) of every cell of a Liberty file."""
    text = Path(liberty).read_text()
    starts = list(re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)\s*\{', text, re.M))
    if not starts:
        raise ReplayError(f"{liberty}: no cell")
    return [(match.group(1), text[match.end():following.start() if following else len(text)])
            for match, following in zip(starts, starts[1:] + [None])]


def flop_pins(liberty):
    """Flop cell -> (clock pin, data pin, {clear or preset pin: inactive level}) from the Liberty ff groups.

    A clock or next state that is not one pin gives None, and such a flop cannot launch a replayed path."""
    found = {}
    for cell, body in cell_bodies(liberty):
        group = re.search(r"\bff\s*\([^)]*\)\s*\{(.*?)\}", body, re.S)
        if not group:
            continue
        attributes = dict(re.findall(r'(\w+)\s*:\s*"([^"]*)"\s*;', group.group(1)))
        inactive = {}
        for kind in ("clear", "preset"):
            if kind in attributes:
                pin, level = _inactive(attributes[kind], cell, kind)
                inactive[pin] = level
        clock = re.fullmatch(r"\s*(\w+)\s*", attributes.get("clocked_on", ""))
        data = re.fullmatch(r"\s*(\w+)\s*", attributes.get("next_state", ""))
        found[cell] = (clock and clock.group(1), data and data.group(1), inactive)
    return found


def _inactive(expression, cell, kind):
    """The level of the one pin of a clear or preset expression at which it is not asserted."""
    match = re.fullmatch(r"\s*\(?\s*(!?)\s*(\w+)\s*\)?\s*", expression) or \
        re.fullmatch(r"\s*\(?\s*(\w+)\s*(')\s*\)?\s*", expression)
    if not match:
        raise ReplayError(f"{cell}: {kind} expression {expression!r} is not one pin or its inverse")
    if match.group(2) == "'":
        return match.group(1), 1
    return match.group(2), 1 if match.group(1) == "!" else 0


def output_functions(liberty):
    """Cell -> {output pin: function} from the Liberty's output pin groups."""
    found = {}
    for cell, body in cell_bodies(liberty):
        functions = {}
        for pin in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{(.*?)(?=\bpin\s*\(|\btiming\s*\(|\Z)', body, re.S):
            if re.search(r'\bdirection\s*:\s*"?output"?\s*;', pin.group(2)):
                function = re.search(r'\bfunction\s*:\s*"([^"]*)"\s*;', pin.group(2))
                if function:
                    functions[pin.group(1)] = function.group(1)
        found[cell] = functions
    return found


TOKEN = re.compile(r"\s*(?:(\w+)|([!&|*+()'^]))")


def evaluate(function, levels):
    """A Liberty function at the given pin levels, 0 or 1."""
    words, position = [], 0
    while position < len(function.rstrip()):
        match = TOKEN.match(function, position)
        if not match:
            raise ReplayError(f"function {function!r} holds an unread character at {position}")
        position = match.end()
        if match.group(1):
            if match.group(1) not in levels:
                raise ReplayError(f"function {function!r} reads pin {match.group(1)}, which has no level")
            words.append(str(int(bool(levels[match.group(1)]))))
        else:
            symbol = match.group(2)
            if symbol == "'":
                raise ReplayError(f"function {function!r}: a postfix inverse is not read")
            words.append({"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or ", "^": " ^ "}.get(
                symbol, symbol))
    try:
        return int(bool(eval("".join(words), {"__builtins__": {}}, {})))
    except SyntaxError:
        raise ReplayError(f"function {function!r} is not an expression of its pins") from None


def launches(function, pin, sides, input_edge, output_edge):
    """Whether the input edge on pin, with the side pins held, makes the output edge."""
    before, after = (0, 1) if input_edge == "rise" else (1, 0)
    start = evaluate(function, {**sides, pin: before})
    end = evaluate(function, {**sides, pin: after})
    return start != end and end == (1 if output_edge == "rise" else 0)


def cell_pins(netlist, liberty):
    ports = subckt_ports(netlist)
    flops = flop_pins(liberty)
    functions = output_functions(liberty)
    pins = {}
    for cell, names in ports.items():
        clock, data, inactive = flops.get(cell, (None, None, {}))
        pins[cell] = CellPins(names, inactive, clock, data, functions.get(cell, {}))
    return pins


# DECK
NODE = re.compile(r"[^A-Za-z0-9_:.]")


def node(name):
    """A node name ngspice reads in a measure as one word."""
    return NODE.sub("_", name)


def _stages(lines):
    """The write_path_spice deck's stage instances and subcircuit bodies."""
    instances, bodies, current = [], {}, None
    for line in lines:
        words = line.split()
        if not words:
            if current is not None:
                bodies[current].append(line)
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].startswith("stage"):
            current = words[1]
            bodies[current] = [line]
        elif words[0].lower() == ".ends" and current is not None:
            bodies[current].append(line)
            current = None
        elif current is not None:
            bodies[current].append(line)
        elif re.fullmatch(r"xstage\d+", words[0]):
            instances.append(words)
    if not instances:
        raise ReplayError("the deck has no stage instance")
    missing = [words[-1] for words in instances if words[-1] not in bodies]
    if missing:
        raise ReplayError(f"the deck has no subcircuit {missing[0]}")
    return instances, bodies


def _gates(body):
    """(instance, input pin, output pin, cell, first line, last line) of the one gate of a stage body."""
    gates = []
    for number, line in enumerate(body):
        match = re.match(r"^\* Gate (\S+) (\S+) -> (\S+)\s*$", line)
        if match:
            following = body[number + 1].split() if number + 1 < len(body) else []
            if not following or following[0].lower() != "x" + match.group(1).lower():
                raise ReplayError(f"gate {match.group(1)} is not followed by its instance")
            gates.append((match.group(1), match.group(2), match.group(3), following[-1], number))
    return gates


def build(deck_text, path, pins, states, models, netlist, vdd, temperature, clock_slew_ns, slew_scale,
          title, step_ps=STEP_PS):
    """The replay deck of one written path, with its clock edge and stop time.

    pins maps every cell to CellPins, and models is (parameter lines, model files) of the corner.
    slew_scale turns a Liberty slew into the 0 to 100% ramp time. With a side-state record, each
    stage takes the slowest state of its table entry and the launching flop starts from the stored
    state of its own. Without one (states None), the side pins keep the levels that write_path_spice
    set, and the launching flop's output is preset to the opposite of the launched value. Either way
    a side state that does not make the path's edge is turned to the one that does."""
    lines = deck_text.splitlines()
    instances, bodies = _stages(lines)
    cells = {words[-1] for body in bodies.values() for words in (line.split() for line in body)
             if words and words[0][:1].lower() == "x"}
    unknown = sorted(cells - set(pins))
    if unknown:
        raise ReplayError(f"{title}: {netlist} has no subcircuit of {', '.join(unknown)}")

    # launching flop and gate stages in path order
    launch = path.stages[0]
    order = []
    for words in instances:
        gates = _gates(bodies[words[-1]])
        if len(gates) > 1:
            raise ReplayError(f"{title}: {words[-1]} holds {len(gates)} gates")
        order.append((words, gates[0] if gates else None))
    first = next((k for k, (_, gate) in enumerate(order) if gate and gate[0] == launch.instance), None)
    if first is None:
        raise ReplayError(f"{title}: the deck has no stage of the launching flop {launch.instance}")
    kept = order[first:]
    if any(gate is None for _, gate in kept):
        raise ReplayError(f"{title}: a stage after the launching flop holds no gate")
    if [gate[0] for _, gate in kept] != [stage.instance for stage in path.stages]:
        raise ReplayError(f"{title}: the deck's gates {[gate[0] for _, gate in kept]} are not the path's "
                          f"{[stage.instance for stage in path.stages]}")
    flop = pins[launch.cell]
    if flop.clock != launch.source.port or flop.data is None:
        raise ReplayError(f"{title}: {launch.cell} is not launched from its clock pin {flop.clock}")

    # clock edge and stored state
    # An endpoint more than 25% late misses the 10% bound anyway, and its measure then fails.
    ramp = clock_slew_ns * 1e-9 * slew_scale
    span = max(path.delay * 1e-9, 0.2e-9)
    launched = 1 if launch.sink.edge == "rise" else 0
    edge = 0.2e-9
    stop = edge + ramp + 1.25 * span + 0.2e-9
    if states is not None:
        label, launch_levels = side_states.side_levels(states, launch.cell, launch.source.port, launch.sink.edge,
                                                       launch.source.slew, launch.sink.load)
        state = side_states.parse_label(label, states.cells[launch.cell].inputs)
        if state.stored != 1 - launched or launch_levels.get(flop.data) != launched:
            raise ReplayError(f"{title}: state {label} of {launch.cell} does not launch a {launch.sink.edge} at "
                              f"its output")
        presets = {f"{node(f'{kept[0][0][0]}.x{launch.instance}')}.{name}": level
                   for name, level in state.presets.items()}
    else:
        # without a record the output node alone is preset, and the flop's slave latch follows it
        label, launch_levels = "as written", {flop.data: launched}
        presets = {node(kept[0][0][2]): vdd * (1 - launched)}

    out = [f"* gistwire path replay: {title}", ".param " + " ".join(models[0])]
    out += [f'.include "{model}"' for model in models[1]]
    out += [f'.include "{netlist}"', f".temp {temperature:g}", f".option seed={SEED}", ""]

    clock_node = node(kept[0][0][1])
    out += ["* LAUNCHING CLOCK", f"vlaunch {clock_node} 0 pwl(0 0 {edge:.6g} 0 {edge + ramp:.6g} {vdd:g})", ""]
    out += ["* STORED STATE"] + [f".nodeset v({name.lower()})={level:g}" for name, level in sorted(presets.items())]
    out.append("")

    out.append("* STAGES")
    out += [" ".join(node(word) if k and k < len(words) - 1 else word for k, word in enumerate(words))
            for words, _ in kept]
    end_node = node(kept[-1][0][-2])
    out.append("")

    # endpoint cell, whose input capacitance write_path_spice leaves out
    end_instance, end_port = path.end.rsplit("/", 1)
    end_cell = path.end_pin.cell
    end = pins.get(end_cell)
    if end is None:
        raise ReplayError(f"{title}: {netlist} has no subcircuit of the endpoint cell {end_cell}")
    connections = []
    for port in end.ports:
        if port == end_port:
            connections.append(end_node)
        elif port in ("VGND", "VNB"):
            connections.append("0")
        elif port in ("VPB", "VPWR"):
            connections.append("vdd")
        elif port in end.inactive:
            connections.append("vdd" if end.inactive[port] else "0")
        elif port == end.clock:
            connections.append("0")
        else:
            connections.append(node(f"{end_instance}/{port}") + "_open")
    out += ["* ENDPOINT", f"vdd vdd 0 {vdd:g}", f"xend {' '.join(connections)} {end_cell}", ""]

    # stage bodies with the replay's side states
    turned = []
    for position, ((words, gate), stage) in enumerate(zip(kept, path.stages)):
        instance, input_pin, output_pin, cell, _ = gate
        if (input_pin, output_pin) != (stage.source.port, stage.sink.port):
            raise ReplayError(f"{title}: stage {instance} is {input_pin} to {output_pin} in the deck and "
                              f"{stage.source.port} to {stage.sink.port} in the path")
        wanted = launch_levels
        if position:
            if states is not None:
                label, wanted = side_states.side_levels(states, cell, input_pin, stage.sink.edge,
                                                        stage.source.slew, stage.sink.load)
            else:
                label, wanted = "as written", _written_levels(bodies[words[-1]], instance, pins[cell], vdd)
            wanted, turn = _sensitised(pins[cell], output_pin, input_pin, stage, wanted, title, label)
            if turn:
                turned.append(instance)
        out += _body(bodies[words[-1]], instance, wanted, pins, vdd, title, label)

    control = [
        ".control", "set num_threads=1", f"set rndseed={SEED}",
        f"tran {step_ps:g}p {stop:.6g} 0 {step_ps:g}p",
        f"meas tran clock_edge when v({clock_node})={vdd / 2:g} rise=1",
        f"meas tran end_edge when v({end_node})={vdd / 2:g} {path.end_pin.edge}=1 td={edge:.6g}",
        f"meas tran before find v({end_node}) at={edge:.6g}",
        'echo "GW clock_edge=$&clock_edge end_edge=$&end_edge before=$&before"',
        "quit", ".endc", ".end", ""]
    return Replay("\n".join(out + [""] + control), edge, stop, path.end_pin.edge, vdd, tuple(turned))


def _written_levels(body, gate_instance, cell, vdd):
    """The side-pin levels that write_path_spice tied on the stage's gate, clear and preset pins aside."""
    levels = {}
    for line in body:
        words = line.split()
        if len(words) == 4 and words[0][:1].lower() == "v" and words[1].rsplit("/", 1)[0] == gate_instance:
            port = words[1].rsplit("/", 1)[1]
            if port not in SUPPLIES and port not in cell.inactive:
                levels[port] = int(float(words[3]) > vdd / 2)
    return levels


def _sensitised(cell, output_pin, input_pin, stage, wanted, title, label):
    """The given side levels, or where they do not make the path's edge the one set that does.

    A non-unate arc's table holds the slower of its two senses, and the slower may be the sense
    that the path does not take, as at mux2_1 S. write_path_spice, for its part, ties the other
    input of a kit xor2_1 or xnor2_1 on the path to the level of the other sense."""
    function = (cell.functions or {}).get(output_pin)
    if function is None:
        raise ReplayError(f"{title}: the Liberty gives no function of {output_pin} of {stage.cell}")
    unset = sorted(set(re.findall(r"\w+", function)) - set(wanted) - {input_pin})
    if unset:
        raise ReplayError(f"{title}: state {label} sets no level on side pin {unset[0]} of {stage.instance}")
    edges = (stage.source.edge, stage.sink.edge)
    if launches(function, input_pin, wanted, *edges):
        return wanted, False
    sides = sorted(wanted)
    choices = [levels for levels in ({pin: (bits >> k) & 1 for k, pin in enumerate(sides)}
                                     for bits in range(2 ** len(sides)))
               if launches(function, input_pin, levels, *edges)]
    if len(choices) != 1:
        raise ReplayError(f"{title}: {stage.instance} {input_pin} {edges[0]} to {output_pin} {edges[1]}: "
                          f"{len(choices)} side states make this edge and the recorded one does not")
    return choices[0], True


def _body(body, gate_instance, wanted, pins, vdd, title, label):
    """One stage subcircuit with node names cleaned, every clear and preset pin inactive, and the gate's
    side pins at the wanted levels."""
    out, cell_of, seen = [], {}, set()
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        head = words[0].lower()
        if head in (".subckt", ".ends"):
            out.append(" ".join(words[:1] + [node(word) for word in words[1:]]) if head == ".subckt" else line)
            continue
        if head.startswith("x"):
            cell_of[words[0][1:]] = words[-1]
            out.append(" ".join([words[0]] + [node(word) for word in words[1:-1]] + [words[-1]]))
            continue
        if head.startswith("v") and len(words) == 4:
            instance, port = words[1].rsplit("/", 1)
            cell = cell_of.get(instance)
            if cell is None:
                raise ReplayError(f"{title}: source {words[0]} drives {words[1]} before its instance")
            value = words[3]
            if port in SUPPLIES:
                pass
            elif port in pins[cell].inactive:
                value = f"{vdd * pins[cell].inactive[port]:g}"
            elif instance == gate_instance:
                if port not in wanted:
                    raise ReplayError(f"{title}: state {label} sets no level on side pin {port} of {instance}")
                value = f"{vdd * wanted[port]:g}"
                seen.add(port)
            out.append(f"{words[0]} {node(words[1])} 0 {value}")
            continue
        if head.startswith(("r", "c")) and len(words) == 4:
            value = words[3]
            if head.startswith("r") and _value(value, title) < JOINT:
                value = f"{JOINT_REPLAY:g}"
            out.append(f"{words[0]} {node(words[1])} {node(words[2])} {value}")
            continue
        raise ReplayError(f"{title}: unread deck line {line.strip()!r}")
    inactive = pins[cell_of[gate_instance]].inactive if gate_instance in cell_of else {}
    unset = sorted(set(wanted) - seen - set(inactive))
    if unset:
        raise ReplayError(f"{title}: the deck ties no source to side pin {unset[0]} of {gate_instance}")
    return out


def _value(text, title):
    try:
        return float(text)
    except ValueError:
        raise ReplayError(f"{title}: element value {text!r} is not a plain number") from None


# RUN
RESULT = re.compile(r"^GW clock_edge=(\S+) end_edge=(\S+) before=(\S+)\s*$", re.M)


def run(replay, folder, name):
    """ngspice on one thread; a measure that finds no edge, or an endpoint not settled before the edge, fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(replay.deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log.unlink(missing_ok=True)
    started = time.monotonic()
    completed = subprocess.run([ngspice_binary(), "-b", deck.name, "-o", log.name], cwd=folder,
                               capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    seconds = time.monotonic() - started
    text = log.read_text(errors="replace") if log.is_file() else ""
    measured = parse_result(text, completed.returncode, log, seconds)
    start = 0.0 if replay.end_edge == "rise" else replay.vdd
    if abs(measured.before - start) > 0.1 * replay.vdd:
        raise ReplayError(f"{log}: the endpoint sits at {measured.before:.3g} V at the clock edge, not at its "
                          f"{replay.end_edge} edge's starting rail {start:g} V")
    return measured


def parse_result(text, returncode, log, seconds=0.0):
    errors = [line for line in text.splitlines() if ERROR_PATTERN.search(line)]
    match = RESULT.search(text)
    if returncode != 0 or errors or not match:
        detail = errors[0].strip() if errors else ("no result line" if not match else f"exit {returncode}")
        raise ReplayError(f"{log}: the replay found no edge or failed ({detail})")
    try:
        clock_edge, end_edge, before = (float(value) for value in match.groups())
    except ValueError:
        raise ReplayError(f"{log}: unreadable result line {match.group(0)!r}") from None
    return Measured((end_edge - clock_edge) * 1e9, before, seconds)


# BOUND
def error(sta_ns, spice_ns):
    """OpenSTA's data-path delay against ngspice's, as a fraction of ngspice's."""
    if not spice_ns > 0:
        raise ReplayError(f"ngspice delay {spice_ns} ns is not positive")
    return (sta_ns - spice_ns) / spice_ns


def within(sta_ns, spice_ns, bound=BOUND):
    return abs(error(sta_ns, spice_ns)) <= bound
