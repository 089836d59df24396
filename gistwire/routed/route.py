import filecmp
import os
import re
import subprocess
import time
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from ..errors import GistwireError
from ..nets.estimator import routing_layers
from ..nets.place_route import check_log, run_script, script_values
from ..wire_load.fit import segment_lengths

TCL = Path(__file__).with_name("detail_route.tcl")

# the router stops early once no violation is left, and never runs past this count
END_ITERATION = 64

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
LAYER_LENGTH = re.compile(r"^Total wire length on LAYER (\S+) = (\d+) um\.\s*$", re.M)
MARKS = re.compile(r"^gistwire: detailed route (begins|ends) (\d+)$", re.M)


class RouteError(GistwireError):
    pass


@dataclass
class RoutedBlock:
    violations: int             # left after the last iteration
    iterations: int
    detailed_um: dict           # routing layer -> detailed-route length
    global_um: dict             # routing layer -> global-route segment length, without pin stubs
    route_s: float              # detailed_route alone
    openroad_s: float           # the whole OpenROAD run, placement and global route again included


def script(block, netlist, liberty, folder):
    folder = Path(folder)
    values = {
        "end_iteration": END_ITERATION,
        "drc_report": folder / "drc.rpt",
        "routed_lengths": folder / "routed_lengths.txt",
        "routed_def": folder / "routed.def",
    }
    lines = [f"set {name} {{{value}}}" for name, value in values.items()]
    return run_script(script_values(block, netlist, liberty, folder)) + "\n".join(lines + [f"source {{{TCL}}}", ""])


def read_log(block, log, layers):
    """Violations, iterations, per-layer lengths and the router's time from the OpenROAD log."""
    if "gistwire: routed" not in log:
        raise RouteError(f"{block.name}: OpenROAD stopped before writing the routed DEF")
    marks = dict((kind, int(value)) for kind, value in MARKS.findall(log))
    if set(marks) != {"begins", "ends"}:
        raise RouteError(f"{block.name}: the log lacks the marks around detailed_route")
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise RouteError(f"{block.name}: detailed_route printed no violation count")
    tail = log[log.rfind("Number of violations"):]
    lengths = {name: float(value) for name, value in LAYER_LENGTH.findall(tail)}
    if not lengths or set(lengths) - {"li1"} != set(layers) - {"li1"}:
        raise RouteError(f"{block.name}: the last iteration's lengths name layers {sorted(lengths)}, "
                         f"not the routing layers {layers}")
    global_um = defaultdict(float)
    for per_layer in segment_lengths(log).values():
        for index, length in per_layer.items():
            if not 1 <= index <= len(layers):
                raise RouteError(f"{block.name}: a global-route segment on routing layer {index}")
            global_um[layers[index - 1]] += length
    return RoutedBlock(int(counts[-1]), len(counts), lengths, {name: global_um.get(name, 0.0) for name in layers},
                       (marks["ends"] - marks["begins"]) / 1000, 0.0)


def detail_route(block, nets_folder, liberty, folder):
    """Place, globally route and detail-route the block again on one thread, as the net statistics ran it.

    The global route must be the one that the net statistics measured, so the raw SPEF written on
    the way must equal theirs byte for byte."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = Path(nets_folder) / block.name
    netlist = source / "netlist.v"
    for path in (netlist, source / "raw.spef"):
        if not path.is_file():
            raise RouteError(f"{block.name}: {path} is missing; run the net statistics first")
    for name in ("raw.spef", "lengths.txt", "routed.def", "routed_lengths.txt", "drc.rpt", "openroad.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / "run.tcl").write_text(script(block, netlist.resolve(), liberty, folder.resolve()))

    started = time.monotonic()
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "run.tcl"], capture_output=True, text=True,
                            cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"))
    seconds = time.monotonic() - started
    log = result.stdout + result.stderr
    (folder / "openroad.log").write_text(log)
    check_log(block, log, result.returncode, folder)
    if not filecmp.cmp(folder / "raw.spef", source / "raw.spef", shallow=False):
        raise RouteError(f"{block.name}: the global route differs from the net statistics' run "
                         f"({folder / 'raw.spef'} against {source / 'raw.spef'})")
    if not (folder / "routed.def").is_file():
        raise RouteError(f"{block.name}: OpenROAD wrote no routed.def; see {folder / 'openroad.log'}")
    routed = read_log(block, log, routing_layers(block.kit.tech_lef_path))
    routed.openroad_s = seconds
    return routed
