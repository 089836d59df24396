import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import GistwireError

TCL = Path(__file__).with_name("sta.tcl")
MARK = "gistwire: "


class StaError(GistwireError):
    pass


@dataclass
class PinLine:
    pin: str            # instance/pin
    cell: str
    edge: str           # rise or fall
    slew: float         # ns
    arrival: float      # ns
    load: float = None  # pF, on output pins only

    @property
    def instance(self):
        return self.pin.rsplit("/", 1)[0]

    @property
    def port(self):
        return self.pin.rsplit("/", 1)[1]


@dataclass
class Stage:
    source: PinLine     # the cell's input pin on the path
    sink: PinLine       # its output pin

    @property
    def instance(self):
        return self.source.instance

    @property
    def cell(self):
        return self.source.cell


@dataclass
class TimedPath:
    index: int
    start: str          # launching clock pin
    end: str            # endpoint data pin
    stages: list        # Stage, the launching flop first
    end_pin: PinLine

    @property
    def delay(self):
        """Data-path delay from the launching clock pin to the endpoint, in ns."""
        return self.end_pin.arrival - self.stages[0].source.arrival


@dataclass
class DcalcEdge:
    input_edge: str
    output_edge: str
    delay: float        # ns
    slew: float         # ns
    wire: float         # pF, C1 + C2 of the driver's pi model


@dataclass
class StaResult:
    violators: list
    paths: list
    dcalc: dict = field(default_factory=dict)   # (instance, from, to) -> [DcalcEdge]
    log: Path = None


# RUN
def run(liberty, netlist, top, folder, spef=None, wire_load=None, arcs=(), path_count=5, decks=None,
        subckts=None, models=None, clock_port="clk", period=10.0, clock_slew=0.1, name="sta"):
    """One OpenSTA session on the block: limits, the worst setup paths, their decks and report_dcalc.

    The nets take the SPEF, or the wire-load group, or with neither only their pins."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if spef is not None and wire_load is not None:
        raise StaError(f"{top}: a session takes a SPEF or a wire-load group, not both")
    for path in (liberty, netlist, spef):
        if path is not None and not Path(path).is_file():
            raise StaError(f"{top}: {path} is missing")
    values = {"liberty": Path(liberty).resolve(), "netlist": Path(netlist).resolve(), "top": top,
              "spef": Path(spef).resolve() if spef else "", "wire_load": wire_load or "",
              "clock_port": clock_port, "period": period, "clock_slew": clock_slew, "path_count": path_count,
              "decks": Path(decks).resolve() if decks else "", "subckts": Path(subckts).resolve() if subckts else "",
              "models": Path(models).resolve() if models else ""}
    lines = [f"set {key} {{{value}}}" for key, value in values.items()]
    lines.append("set arcs {" + " ".join("{" + " ".join(arc) + "}" for arc in arcs) + "}")
    script = folder / f"{name}.tcl"
    script.write_text("\n".join(lines + [f"source {{{TCL}}}", ""]))
    if decks:
        Path(decks).mkdir(parents=True, exist_ok=True)

    log_path = folder / f"{name}.log"
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", script.name],
                                cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise StaError("OpenSTA (sta) is not on PATH") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    lines = log.splitlines()
    problems = [k for k, line in enumerate(lines) if re.match(r"^(Error|Warning)\b", line)]
    if result.returncode != 0 or problems or f"{MARK}done" not in log:
        # an error such as 1605 names its cells on the line after it
        detail = " ".join(lines[problems[0]:problems[0] + 2]) if problems else (lines or ["no output"])[-1]
        raise StaError(f"{top}: OpenSTA stopped (exit {result.returncode}): {detail}; see {log_path}")
    parsed = parse_log(log, str(log_path))
    parsed.log = log_path
    return check_complete(parsed, path_count, arcs, log_path)


def check_complete(parsed, path_count, arcs, source):
    """Every path and every arc asked for must be in the log."""
    if len(parsed.paths) != path_count:
        raise StaError(f"{source}: {len(parsed.paths)} register-to-register paths, not {path_count}")
    missing = [arc for arc in arcs if tuple(arc) not in parsed.dcalc]
    if missing:
        raise StaError(f"{source}: report_dcalc printed nothing for {' '.join(missing[0])}")
    return parsed


# LOG
def sections(log, source):
    """(kind, words, lines) for each marked section of the log."""
    found, current = [], None
    for number, line in enumerate(log.splitlines(), 1):
        if not line.startswith(MARK):
            if current is not None:
                current[2].append(line)
            continue
        words = line[len(MARK):].split()
        if words and words[0] == "end" and len(words) < 2:
            raise StaError(f"{source}:{number}: section end without a name")
        if words and words[0] == "end":
            if current is None or current[0] != words[1]:
                raise StaError(f"{source}:{number}: section end without its start")
            found.append(current)
            current = None
        elif words and words[0] in ("limits", "path", "dcalc"):
            if current is not None:
                raise StaError(f"{source}:{number}: section {current[0]} has no end")
            current = (words[0], words[1:], [])
    if current is not None:
        raise StaError(f"{source}: section {current[0]} has no end")
    return found


def parse_log(log, source="sta.log"):
    violators, paths, dcalc = None, [], {}
    for kind, words, lines in sections(log, source):
        if kind == "limits":
            violators = parse_limits(lines, source)
        elif kind == "path":
            if len(words) != 3 or not words[0].isdigit():
                raise StaError(f"{source}: unreadable path mark {' '.join(words)!r}")
            path = parse_path("\n".join(lines), int(words[0]), source)
            if (path.start, path.end) != (words[1], words[2]):
                raise StaError(f"{source}: path {words[0]} reports {path.start} to {path.end}, not "
                               f"{words[1]} to {words[2]}")
            paths.append(path)
        else:
            if len(words) != 3:
                raise StaError(f"{source}: unreadable dcalc mark {' '.join(words)!r}")
            dcalc[tuple(words)] = parse_dcalc("\n".join(lines), f"{source} {' '.join(words)}")
    if violators is None:
        raise StaError(f"{source}: the log holds no limit report")
    return StaResult(violators, paths, dcalc)


VIOLATION = re.compile(r"^(\S+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+\(VIOLATED\)$")


def parse_limits(lines, source):
    """Pins past max_capacitance or max_slew, as (check, pin, limit, value)."""
    found, check = [], None
    for line in lines:
        text = line.strip()
        if text in ("max slew", "max capacitance"):
            check = text
        elif match := VIOLATION.match(text):
            if check is None:
                raise StaError(f"{source}: violation line before its check name: {text!r}")
            found.append((check, match.group(1), float(match.group(2)), float(match.group(3))))
        elif text and not (text.startswith("Pin ") or set(text) == {"-"}):
            raise StaError(f"{source}: unread line in the limit report: {text!r}")
    return found


PIN_LINE = re.compile(r"^\s*(?:(?P<cap>[-\d.]+)\s+)?(?P<slew>[-\d.]+)\s+(?P<delay>[-\d.]+)\s+(?P<time>[-\d.]+)\s+"
                      r"(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")
CLOCK_LINE = re.compile(r"^\s*(?:[-\d.]+\s+)?[-\d.]+\s+[-\d.]+\s+clock (\S+) \((rise|fall) edge\)\s*$")
NETWORK_LINE = re.compile(r"^\s*[-\d.]+\s+[-\d.]+\s+clock network delay \(ideal\)\s*$")
ARRIVAL_LINE = re.compile(r"^\s*([-\d.]+)\s+data arrival time\s*$")


def parse_path(text, index=1, source="path report"):
    """The launching flop and every stage of one report_checks -format full path, with slews and loads."""
    where = f"{source}: path {index}"
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if re.match(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$",
                                                            line)]
    if len(header) != 1:
        raise StaError(f"{where}: no report_checks table with the Cap, Slew, Delay and Time columns")
    pins, arrival = [], None
    for line in lines[header[0] + 2:]:
        if not line.strip():
            break
        if match := ARRIVAL_LINE.match(line):
            arrival = float(match.group(1))
            break
        if CLOCK_LINE.match(line) or NETWORK_LINE.match(line):
            continue
        match = PIN_LINE.match(line)
        if not match:
            raise StaError(f"{where}: unread line {line.strip()!r}")
        if "/" not in match.group("pin"):
            raise StaError(f"{where}: the path passes port {match.group('pin')}, not a register")
        pins.append(PinLine(match.group("pin"), match.group("cell"), "rise" if match.group("edge") == "^" else "fall",
                            float(match.group("slew")), float(match.group("time")),
                            float(match.group("cap")) if match.group("cap") else None))
    if arrival is None:
        raise StaError(f"{where}: no data arrival time")
    if len(pins) < 3 or len(pins) % 2 == 0:
        raise StaError(f"{where}: {len(pins)} pin lines, where a path has a clock pin, pairs of input and output "
                       f"pins, and an endpoint")
    stages = []
    for source_pin, sink_pin in zip(pins[:-1:2], pins[1:-1:2]):
        if source_pin.instance != sink_pin.instance or source_pin.load is not None or sink_pin.load is None:
            raise StaError(f"{where}: {source_pin.pin} and {sink_pin.pin} are not the input and output of one cell")
        stages.append(Stage(source_pin, sink_pin))
    end_pin = pins[-1]
    if end_pin.load is not None:
        raise StaError(f"{where}: the last pin {end_pin.pin} is an output")
    if abs(end_pin.arrival - arrival) > 1e-6:
        raise StaError(f"{where}: the endpoint arrives at {end_pin.arrival}, the data arrival time is {arrival}")
    return TimedPath(index, stages[0].source.pin, end_pin.pin, stages, end_pin)


DCALC_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
PI_MODEL = re.compile(r"^Pi model C2=([-\d.e+]+) Rpi=([-\d.e+]+) C1=([-\d.e+]+), Ceff=([-\d.e+]+)$")
LUMPED = re.compile(r"^Lumped capacitance = ([-\d.e+]+)$")
VALUE = re.compile(r"^(Delay|Slew) = ([-\d.e+]+)$")


def parse_dcalc(text, source="report_dcalc"):
    """Each edge of one report_dcalc arc: delay, slew and the driver's wire capacitance."""
    edges, current = [], None
    for line in text.splitlines():
        line = line.strip()
        if match := DCALC_ARC.match(line):
            if current is not None:
                edges.append(_edge(current, source))
            current = {"input_edge": "rise" if match.group(2) == "^" else "fall",
                       "output_edge": "rise" if match.group(4) == "^" else "fall"}
        elif current is None:
            continue
        elif match := PI_MODEL.match(line):
            current["wire"] = float(match.group(1)) + float(match.group(3))
        elif match := LUMPED.match(line):
            current.setdefault("wire", 0.0)
        elif match := VALUE.match(line):
            if match.group(1).lower() in current:
                raise StaError(f"{source}: two {match.group(1)} lines for one edge")
            current[match.group(1).lower()] = float(match.group(2))
    if current is not None:
        edges.append(_edge(current, source))
    if not edges:
        raise StaError(f"{source}: report_dcalc printed no arc")
    return edges


def _edge(values, source):
    missing = [key for key in ("delay", "slew") if key not in values]
    if missing:
        raise StaError(f"{source}: the {values['input_edge']} edge has no {missing[0]}")
    values.setdefault("wire", 0.0)
    return DcalcEdge(**values)
