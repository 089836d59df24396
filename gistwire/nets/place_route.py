import os
import re
import subprocess
import time
from pathlib import Path

from .. import kits
from ..errors import GistwireError

TCL = Path(__file__).with_name("place_route.tcl")
RC_FILE = Path(__file__).resolve().parents[2] / "rc" / "sky130_nom.tcl"

# a design's clock port, which create_clock names so the router keeps its net on the clock layers
CLOCK_PORT = "clk"


class PlaceRouteError(GistwireError):
    pass


def platform():
    return kits.flow_home() / "platforms" / "sky130hd"


def script_values(block, netlist, liberty, folder):
    """The variables that a block's run.tcl sets before it sources the flow's Tcl."""
    kit = block.kit
    return {
        "tech_lef": kit.tech_lef_path,
        "cell_lef": kit.cell_lef_path,
        "liberty": liberty,
        "netlist": netlist,
        "top": block.design,
        "clock_port": CLOCK_PORT,
        "site": "unithd",
        "tap_cell": kit.prefix + "tapvpwrvgnd_1",
        "tracks": platform() / "make_tracks.tcl",
        "pdn": platform() / "pdn.tcl",
        "rc_file": RC_FILE,
        "raw_spef": Path(folder) / "raw.spef",
        "lengths": Path(folder) / "lengths.txt",
    }


def run_script(values, tcl=TCL):
    lines = [f"set {name} {{{value}}}" for name, value in values.items()]
    return "\n".join(lines + [f"source {{{tcl}}}", ""])


def run_openroad(block, script_text, folder, outputs):
    """OpenROAD on one thread on a block's run.tcl; returns the wall time and the log.

    Any error line, overflow, early stop or missing output file stops."""
    folder = Path(folder)
    for name in outputs + ("openroad.log",):
        (folder / name).unlink(missing_ok=True)
    for path in (block.kit.tech_lef_path, block.kit.cell_lef_path, RC_FILE):
        if not Path(path).is_file():
            raise PlaceRouteError(f"{block.name}: {path} is missing")
    script = folder / "run.tcl"
    script.write_text(script_text)

    started = time.monotonic()
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], capture_output=True,
                            text=True, cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"))
    seconds = time.monotonic() - started
    log = result.stdout + result.stderr
    (folder / "openroad.log").write_text(log)
    check_log(block, log, result.returncode, folder)
    for name in outputs:
        if not (folder / name).is_file() or (folder / name).stat().st_size == 0:
            raise PlaceRouteError(f"{block.name}: OpenROAD wrote no {name}; see {folder / 'openroad.log'}")
    return seconds, log


def place_and_route(block, netlist, liberty, folder):
    """OpenROAD on one thread; returns the wall time. Any error line, overflow or missing output stops."""
    text = run_script(script_values(block, netlist, liberty, folder))
    seconds, _ = run_openroad(block, text, folder, ("raw.spef", "lengths.txt"))
    return seconds


OVERFLOW_PATTERN = re.compile(r"^Total\s+\d+\s+\d+\s+[\d.]+%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)\s*$", re.M)


def check_log(block, log, returncode, folder):
    errors = [line for line in log.splitlines() if line.lstrip().startswith("[ERROR")]
    if errors or returncode != 0:
        detail = errors[0] if errors else (log.strip().splitlines() or ["no output"])[-1]
        raise PlaceRouteError(f"{block.name}: OpenROAD failed (exit {returncode}): {detail}; "
                              f"see {Path(folder) / 'openroad.log'}")
    totals = OVERFLOW_PATTERN.findall(log)
    if not totals:
        raise PlaceRouteError(f"{block.name}: the global route printed no congestion report")
    overflow = sum(int(value) for value in totals[-1])
    if overflow:
        raise PlaceRouteError(f"{block.name}: global routing left an overflow (horizontal, vertical, total) of "
                              f"{', '.join(totals[-1])}")
    if "gistwire: done" not in log:
        raise PlaceRouteError(f"{block.name}: OpenROAD stopped before the end of its script")


LENGTH_PATTERN = re.compile(r"^grt:\s+(\S+)\s+(\S+)\s+(\d+)\s*$")


def read_lengths(path):
    """Global-route length per net in um, from report_wire_length -file."""
    lengths = {}
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["tool", "net", "total_wl", "#pins"]:
        raise PlaceRouteError(f"{path}: not a report_wire_length table")
    for number, line in enumerate(lines[1:], 2):
        match = LENGTH_PATTERN.match(line)
        if not match:
            raise PlaceRouteError(f"{path}:{number}: unreadable line {line!r}")
        if match.group(1) in lengths:
            raise PlaceRouteError(f"{path}:{number}: net {match.group(1)} is reported twice")
        try:
            lengths[match.group(1)] = float(match.group(2))
        except ValueError:
            raise PlaceRouteError(f"{path}:{number}: length {match.group(2)!r} is not a number") from None
    return lengths
