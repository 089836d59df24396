import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import GistwireError

TCL = Path(__file__).with_name("sta_nets.tcl")


class ReadoutError(GistwireError):
    pass


@dataclass
class StaNet:
    name: str
    pin_capacitance: tuple      # fF, least and greatest over rise and fall
    wire_capacitance: float     # fF
    drivers: list = field(default_factory=list)    # (pin or port, cell or None)
    loads: list = field(default_factory=list)      # (pin or port, cell or None)
    counts: dict = field(default_factory=dict)     # drivers, loads and pins as OpenSTA prints them

    @property
    def fanout(self):
        """Sink pins plus top-level output ports, OpenSTA's count for its wire-load lookup."""
        return self.counts["loads"]


@dataclass
class StaBlock:
    area: float                 # um2, sum of the Liberty areas of the cells
    cells: int
    clock_pins: set
    async_pins: set
    nets: dict                  # name as OpenSTA prints it -> StaNet


def read_back(liberty, netlist, top, spef, folder):
    """OpenSTA reads the netlist with the whole SPEF and reports every net with six digits."""
    folder = Path(folder)
    report = folder / "report_net.txt"
    report.unlink(missing_ok=True)
    script = folder / "nets.tcl"
    values = {"liberty": liberty, "netlist": netlist, "top": top, "spef": spef, "report": report}
    script.write_text("\n".join([f"set {name} {{{value}}}" for name, value in values.items()]
                                + [f"source {{{TCL}}}", ""]))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / "sta.log").write_text(log)
    problems = [line for line in log.splitlines() if re.match(r"^(Error|Warning)\b", line)]
    if result.returncode != 0 or problems or "gistwire: done" not in log:
        detail = problems[0] if problems else (log.strip().splitlines() or ["no output"])[-1]
        raise ReadoutError(f"{top}: OpenSTA failed to read the block back (exit {result.returncode}): {detail}; "
                           f"see {folder / 'sta.log'}")
    return parse(log, report.read_text() if report.is_file() else "", report)


def parse(log, report_text, source="report_net"):
    area = re.search(r"^gistwire: area (\S+)$", log, re.M)
    cells = re.search(r"^gistwire: cells (\d+)$", log, re.M)
    if not area or not cells:
        raise ReadoutError(f"{source}: OpenSTA printed no block area or cell count")
    block = StaBlock(float(area.group(1)), int(cells.group(1)),
                     set(re.findall(r"^gistwire: clock_pin (\S+)$", log, re.M)),
                     set(re.findall(r"^gistwire: async_pin (\S+)$", log, re.M)),
                     parse_report_net(report_text, source))
    return block


RANGE = r"(-?[\d.]+(?:e[-+]?\d+)?)(?:-(-?[\d.]+(?:e[-+]?\d+)?))?"
PIN_LINE = re.compile(r"^ (\S+) (input|output|bidirect|tristate|internal) (?:port|\((\S+)\))(?: " + RANGE + r")?$")


def _range(text, source, net):
    match = re.fullmatch(RANGE, text.strip())
    if not match:
        raise ReadoutError(f"{source}: net {net}: unreadable value {text!r}")
    low = float(match.group(1))
    return low, float(match.group(2)) if match.group(2) else low


def parse_report_net(text, source="report_net"):
    """Every `report_net` block; a line out of place stops rather than being skipped."""
    nets = {}
    net = None
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if not line.strip():
            continue
        if line.startswith("Net "):
            net = StaNet(line[4:].strip(), None, None)
            if net.name in nets:
                raise ReadoutError(f"{where}: net {net.name} is reported twice")
            nets[net.name] = net
            section = "summary"
            continue
        if net is None:
            raise ReadoutError(f"{where}: line before the first net: {line!r}")
        if line in ("Driver pins", "Load pins"):
            section = line
            continue
        if section == "summary":
            match = re.match(r"^ (Pin|Wire|Total) capacitance: (.+)$", line)
            count = re.match(r"^ Number of (drivers|loads|pins): (\d+)$", line)
            if match and match.group(1) == "Pin":
                net.pin_capacitance = _range(match.group(2), where, net.name)
            elif match and match.group(1) == "Wire":
                low, high = _range(match.group(2), where, net.name)
                # rise and fall share one parasitic network and differ only by single-precision sums
                if abs(high - low) > 2e-6 + 1e-4 * abs(high):
                    raise ReadoutError(f"{where}: net {net.name} has wire capacitance {low} to {high}")
                net.wire_capacitance = high
            elif count:
                net.counts[count.group(1)] = int(count.group(2))
            elif not match:
                raise ReadoutError(f"{where}: unreadable line {line!r}")
            continue
        pin = PIN_LINE.match(line)
        if not pin:
            raise ReadoutError(f"{where}: unreadable pin line {line!r}")
        (net.drivers if section == "Driver pins" else net.loads).append((pin.group(1), pin.group(3)))

    for net in nets.values():
        missing = [name for name, value in (("pin capacitance", net.pin_capacitance),
                                            ("wire capacitance", net.wire_capacitance)) if value is None]
        missing += [f"number of {name}" for name in ("drivers", "loads", "pins") if name not in net.counts]
        if missing:
            raise ReadoutError(f"{source}: net {net.name} lacks {', '.join(missing)}")
        if net.counts["loads"] != len(net.loads) or net.counts["drivers"] != len(net.drivers):
            raise ReadoutError(f"{source}: net {net.name} lists {len(net.drivers)} drivers and {len(net.loads)} "
                               f"loads but counts {net.counts['drivers']} and {net.counts['loads']}")
    if not nets:
        raise ReadoutError(f"{source}: no net reported")
    return nets
