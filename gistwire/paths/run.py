import json
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from .. import kits
from ..build import models_for, netlist_for, source_commit
from ..errors import GistwireError
from ..liberty.wire_load import read_wire_loads
from ..nets.run import TOOLS as NET_TOOLS, each_block, versions
from ..nets.synthesis import kit_liberty, liberty_cells
from ..spice.netlist import convert_cdl, extract_subcircuits
from ..spice.runner import worker_count
from ..wire_load.select import select
from . import flow, replay, sta, states
from .flow import CLOCK_SLEW_NS, PERIOD_NS, PathBlock

CORNER = "tt_025C_1v80"
ROOT = Path(__file__).resolve().parents[2]
LIB = ROOT / "lib"
PATH_COUNT = 5
CHECK_BLOCKS = (("pathcheck", 32), ("crc_alu", 16))
LIB_BLOCKS = (("crc_alu", 64),)
KIT_BLOCKS = (("crc_alu", 16),)


class PathCheckError(GistwireError):
    pass


@dataclass(frozen=True)
class KitBlock:
    """A kit-mapped block of the net statistics, timed with the kit's Liberty and its whole SPEF."""
    design: str
    size: int
    twin: str

    @property
    def name(self):
        return f"{self.design}_{self.size}_{self.twin}_kit"

    @property
    def nets_name(self):
        return f"{self.design}_{self.size}_{self.twin}"

    @property
    def kit(self):
        return kits.find_kit(self.twin)

    role = "kit"


def tool_versions():
    """The flow's tools as the net statistics name them, and ngspice, whose first line is a banner."""
    found = versions(NET_TOOLS)
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    version = re.search(r"\bngspice-[\w.]+", result.stdout + result.stderr)
    if result.returncode != 0 or not version:
        raise PathCheckError("ngspice is not on the path or does not print its version")
    found["ngspice"] = version.group(0)
    return found


def written_library(kit):
    return LIB / f"gistwire_{kit.library}__{CORNER}.lib"


def states_record(kit, folder=LIB / "states"):
    return Path(folder) / f"gistwire_{kit.library}__{CORNER}.states"


def candidate_library(kit, build):
    return Path(build) / "wire_load" / "candidates" / f"gistwire_{kit.library}__{CORNER}.lib"


def write_states(kit, corner, build, out):
    """The side-state record of every built cell of a library, from the last full build's run folders."""
    path = states_record(kit, out)
    path.parent.mkdir(parents=True, exist_ok=True)
    states.write_record(Path(build) / "run", corner, [kit.cell_name(twin) for twin in kits.BUILT_CELLS], path,
                        "the characterisation's run folders")
    return path


def table_indices(liberty):
    """(cell, related pin, table) -> (index_1, index_2) of every cell_rise and cell_fall table, in the file's units."""
    found, cell, related, table = {}, None, None, None
    for line in Path(liberty).read_text().splitlines():
        if match := re.match(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', line):
            cell, related, table = match.group(1), None, None
        elif match := re.match(r'^\s*related_pin\s*:\s*"(\w+)"\s*;', line):
            related = match.group(1)
        elif match := re.match(r"^\s*(cell_rise|cell_fall)\s*\(", line):
            table = match.group(1)
            found[cell, related, table] = [None, None]
        elif table and (match := re.match(r'^\s*index_([12])\s*\(\s*"([^"]*)"\s*\)\s*;', line)):
            found[cell, related, table][int(match.group(1)) - 1] = tuple(float(value) for value in
                                                                          match.group(2).split(","))
        elif re.match(r"^\s*values\s*\(", line):
            table = None
    return found


def check_record(record, liberty):
    """The side-state record must hold the indices of the Liberty's delay tables, or it is stale."""
    indices = table_indices(liberty)
    for cell, cell_states in record.cells.items():
        for pin, arc in cell_states.arcs.items():
            for table in arc.tables:
                written = indices.get((cell, pin, table))
                recorded = ([value * 1e9 for value in arc.index_1_s], [value * 1e12 for value in arc.index_2_f])
                if written is None or None in written or any(
                        len(ours) != len(theirs) or any(abs(a - b) > 1e-5 * abs(b) for a, b in zip(ours, theirs))
                        for ours, theirs in zip(recorded, written)):
                    raise PathCheckError(f"the side-state record of {liberty} does not hold the indices of {cell} "
                                         f"{pin} {table}; it is stale, run make lib")


# WIRE LOADS
def wire_load_library(written, candidate, out):
    """The written library, or while it carries no wire-load group a copy of it with the candidate's groups.

    Returns the library and where its groups come from."""
    text = Path(written).read_text()
    if read_wire_loads(written).groups:
        return Path(written), "written"
    if not Path(candidate).is_file():
        raise PathCheckError(f"{written} carries no wire-load group and {candidate} is missing; run the wire-load "
                             f"step first")
    source = Path(candidate).read_text()
    for unit in ("capacitive_load_unit", "pulling_resistance_unit"):
        ours = re.search(rf"^\s*{unit}\b.*$", text, re.M)
        theirs = re.search(rf"^\s*{unit}\b.*$", source, re.M)
        if not (ours and theirs) or ours.group(0).strip() != theirs.group(0).strip():
            raise PathCheckError(f"{candidate}: {unit} differs from {written}")
    start = re.search(r"^\s*wire_load\s*\(", source, re.M)
    end = re.search(r"^\s*default_wire_load\s*:.*\n", source, re.M)
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    if not (start and end and first_cell) or end.start() < start.start():
        raise PathCheckError(f"{candidate}: no wire-load groups ahead of default_wire_load")
    lines = (text[:first_cell.start()] + source[start.start():end.end()] + text[first_cell.start():]).splitlines(
        keepends=True)
    note = (f"/* Generated by gistwire.paths from {Path(written).name} with the wire-load groups of "
            f"{Path(candidate).parent.name}/{Path(candidate).name}; not for release. */\n")
    if lines[0].lstrip().startswith("/*") and lines[0].rstrip().endswith("*/"):
        lines[0] = note
    else:
        lines.insert(0, note)
    Path(out).write_text("".join(lines))
    read_wire_loads(out)
    return Path(out), "candidate"


def block_area(netlist, liberty):
    areas = {cell: info["area"] for cell, info in liberty_cells(liberty).items()}
    counts = flow.cell_counts(netlist)
    unknown = sorted(set(counts) - set(areas))
    if unknown:
        raise PathCheckError(f"{netlist}: cells {', '.join(unknown)} are not in {liberty}")
    return sum(areas[cell] * count for cell, count in counts.items())


# ARCS
def output_arcs(liberty):
    """Cell -> [(input pin, output pin)] of every delay arc, from the related_pin of output pins' timing groups."""
    arcs, cell, pin, output = {}, None, None, False
    for line in Path(liberty).read_text().splitlines():
        if match := re.match(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', line):
            cell, pin = match.group(1), None
            arcs[cell] = []
        elif match := re.match(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)', line):
            pin, output = match.group(1), False
        elif re.match(r'^\s*direction\s*:\s*"?output"?\s*;', line):
            output = True
        elif cell and pin and output and (match := re.match(r'^\s*related_pin\s*:\s*"(\w+)"\s*;', line)):
            if (match.group(1), pin) not in arcs[cell]:
                arcs[cell].append((match.group(1), pin))
    return arcs


def instance_cells(netlist):
    """Instance -> cell of a flat Verilog netlist."""
    return {instance.lstrip("\\"): cell for cell, instance, _ in
            re.findall(r"^\s*(\S+)\s+(\S+)\s*\((.*?)\);", Path(netlist).read_text(), re.M | re.S)
            if cell not in ("module", "input", "output", "inout", "wire", "assign")}


def fixed_arcs(netlist, liberty, kit):
    """Every delay arc of each built cell at its first instance in the netlist, by name."""
    instances = {}
    for instance, cell in instance_cells(netlist).items():
        instances.setdefault(cell, []).append(instance)
    arcs, found = [], output_arcs(liberty)
    for twin in kits.BUILT_CELLS:
        cell = kit.cell_name(twin)
        if cell not in instances:
            raise PathCheckError(f"{netlist} holds no {cell}, so its arcs cannot be reported")
        if not found.get(cell):
            raise PathCheckError(f"{liberty}: {cell} has no delay arc")
        arcs += [(sorted(instances[cell])[0], source, sink) for source, sink in found[cell]]
    return arcs


def check_limits(name, result):
    """No pin may stand past max_capacitance or max_transition before a replay."""
    if not result.violators:
        return
    pins = {pin for _, pin, _, _ in result.violators}
    worst = {}
    for check, pin, limit, value in result.violators:
        if check not in worst or value / limit > worst[check][2] / worst[check][1]:
            worst[check] = (pin, limit, value)
    raise PathCheckError(f"{name}: {len(pins)} pins past their limits; worst " + ", ".join(
        f"{check} {pin} {value:g} against {limit:g}" for check, (pin, limit, value) in sorted(worst.items()))
        + "; no path is replayed past the tables")


# ONE BLOCK
def check_block(block, folder, build, deck_netlist):
    """Mapping, testbench, repair, route, both OpenSTA sessions and the decks of one own-library block.

    deck_netlist is the SPICE netlist of the library's cells, written once before the blocks run."""
    folder = Path(folder).resolve()
    started = time.monotonic()
    mapped, simulation = flow.map_block(block, folder)
    checks = flow.gate_level(block, simulation, folder / "testbench")
    netlist, spef, buffers, place_seconds = flow.place_route(block, mapped, folder)

    kit = block.kit
    ports = replay.write_port_subckts(deck_netlist, [kit.cell_name(twin) for twin in kits.BUILT_CELLS],
                                      folder / "ports.spice")
    (folder / "no_models.spice").write_text("* the replay includes the corner's models itself\n")
    arcs = fixed_arcs(netlist, block.liberty, kit) if block.design == "pathcheck" else []

    routed = sta.run(block.liberty, netlist, block.design, folder, spef=spef, arcs=arcs, path_count=PATH_COUNT,
                     decks=folder / "decks", subckts=ports, models=folder / "no_models.spice", period=PERIOD_NS,
                     clock_slew=CLOCK_SLEW_NS, name="sta_spef")
    check_limits(block.name, routed)

    area = block_area(netlist, block.liberty)
    loads_library, origin = wire_load_library(block.liberty, candidate_library(kit, build), folder / "wire_load.lib")
    group = select(read_wire_loads(loads_library).rows, area)
    estimated = sta.run(loads_library, netlist, block.design, folder, wire_load=group, arcs=arcs,
                        path_count=PATH_COUNT, period=PERIOD_NS, clock_slew=CLOCK_SLEW_NS, name="sta_wire_load")
    bare = [arc for arc, edges in estimated.dcalc.items() if any(edge.wire <= 0 for edge in edges)]
    if bare:
        raise PathCheckError(f"{block.name}: report_dcalc with wire-load group {group} shows no wire capacitance on "
                             f"{' '.join(bare[0])}")
    return {"block": block, "liberty": Path(block.liberty), "netlist": deck_netlist, "testbench_checks": checks,
            "instances": instance_cells(netlist),
            "buffers": buffers, "cells": sum(flow.cell_counts(netlist).values()), "area_um2": area,
            "place_route_s": place_seconds, "spef": routed, "wire_load": estimated, "group": group,
            "group_origin": origin, "arcs": arcs, "flow_s": time.monotonic() - started}


def check_kit_block(block, folder, build):
    """The kit-mapped block of the net statistics, timed with the kit's Liberty and the same whole SPEF."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    source = Path(build) / "nets" / "full" / block.nets_name
    netlist, spef = source / "netlist.v", source / "whole.spef"
    for path in (netlist, spef):
        if not path.is_file():
            raise PathCheckError(f"{block.name}: {path} is missing; run make nets first")
    kit = block.kit
    liberty = kit_liberty(kit, build)
    cells = sorted(flow.cell_counts(netlist))
    deck_netlist = folder / f"{kit.library}.spice"
    if kit.netlist_format == "spice":
        extract_subcircuits(kit.netlist_path, cells, deck_netlist)
    else:
        convert_cdl(kit.netlist_path, cells, deck_netlist)
    ports = replay.write_port_subckts(deck_netlist, cells, folder / "ports.spice")
    (folder / "no_models.spice").write_text("* the replay includes the corner's models itself\n")
    routed = sta.run(liberty, netlist, block.design, folder, spef=spef, path_count=PATH_COUNT, decks=folder / "decks",
                     subckts=ports, models=folder / "no_models.spice", period=PERIOD_NS, clock_slew=CLOCK_SLEW_NS,
                     name="sta_spef")
    return {"block": block, "liberty": Path(liberty), "netlist": deck_netlist.resolve(), "cells": len(cells),
            "spef": routed, "violators": routed.violators, "flow_s": time.monotonic() - started}


# REPLAYS
def slew_scale(liberty):
    """Full ramp time per Liberty slew: the derate over the rising slew thresholds' span."""
    text = Path(liberty).read_text()[:200000]
    values = {}
    for name in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise", "slew_derate_from_library"):
        match = re.search(rf"^\s*{name}\s*:\s*([\d.]+)\s*;", text, re.M)
        if not match:
            raise PathCheckError(f"{liberty}: no {name} in the header")
        values[name] = float(match.group(1))
    span = values["slew_upper_threshold_pct_rise"] - values["slew_lower_threshold_pct_rise"]
    return values["slew_derate_from_library"] * 100 / span


def replay_jobs(block, result, folder, build, record):
    """One replay per path of the block: (block, path, Replay)."""
    corner = kits.find_corner(CORNER)
    netlist = result["netlist"]
    pins = replay.cell_pins(netlist, result["liberty"])
    # the kit-mapped blocks hold cells whose devices the trimmed models may lack
    models = kits.model_section(CORNER) if record is None else models_for(CORNER, build)
    scale = slew_scale(result["liberty"])
    jobs = []
    for path in result["spef"].paths:
        deck = Path(folder) / "decks" / f"path{path.index}_1.sp"
        if not deck.is_file():
            raise PathCheckError(f"{block.name}: write_path_spice wrote no {deck}")
        built = replay.build(deck.read_text(), path, pins, record, models, netlist, corner.vdd, corner.temperature,
                             CLOCK_SLEW_NS, scale, f"{block.name} path {path.index}")
        jobs.append((block, path, built))
    return jobs


def _stage_record(stage):
    return {"instance": stage.instance, "cell": stage.cell, "from": stage.source.port, "to": stage.sink.port,
            "edge": stage.sink.edge, "slew_ns": stage.source.slew, "load_pF": stage.sink.load,
            "arrival_ns": stage.sink.arrival}


def _dcalc_record(result):
    rows = []
    for arc in result["arcs"]:
        routed_edges, estimated_edges = result["spef"].dcalc[arc], result["wire_load"].dcalc[arc]
        edges = [(edge.input_edge, edge.output_edge) for edge in routed_edges]
        if edges != [(edge.input_edge, edge.output_edge) for edge in estimated_edges]:
            raise PathCheckError(f"{result['block'].name}: report_dcalc edges of {' '.join(arc)} differ between "
                                 f"the SPEF and wire-load sessions")
        for routed, estimated in zip(routed_edges, estimated_edges):
            rows.append({"instance": arc[0], "cell": result["instances"][arc[0]], "from": arc[1], "to": arc[2],
                         "input_edge": routed.input_edge, "output_edge": routed.output_edge,
                         "spef_delay_ns": routed.delay, "wire_load_delay_ns": estimated.delay,
                         "spef_wire_pF": routed.wire, "wire_load_wire_pF": estimated.wire,
                         "spef_slew_ns": routed.slew, "wire_load_slew_ns": estimated.slew})
    return rows


def run(twins, build="build", lib_run=False):
    kits.check_environment()
    started = time.monotonic()
    tools = tool_versions()
    twins = [kits.find_kit(twin).key for twin in twins]
    own = [PathBlock(design, size, twin, written_library(kits.find_kit(twin)))
           for twin in twins for design, size in CHECK_BLOCKS + (LIB_BLOCKS if lib_run else ())]
    kit_blocks = [KitBlock(design, size, twin) for twin in twins for design, size in KIT_BLOCKS] if lib_run else []
    folder = Path(build) / "paths"
    records = {}
    for twin in twins:
        path = states_record(kits.find_kit(twin))
        if not path.is_file():
            raise PathCheckError(f"{path} is missing; run make lib, which writes it with python3 -m gistwire "
                                 f"path-states")
        records[twin] = states.read_record(path)
        check_record(records[twin], written_library(kits.find_kit(twin)))
    workers = min(worker_count(), len(own) + len(kit_blocks))

    # flows, each block with its OpenSTA sessions and decks
    # The deck netlists are written here, once, because blocks of one twin would write the same file at once.
    netlists = {twin: Path(netlist_for(kits.find_kit(twin), build)).resolve() for twin in twins}
    results = each_block(own + kit_blocks, lambda block: check_block(
        block, folder / block.name, build, netlists[block.twin]) if block in own else check_kit_block(
        block, folder / block.name, build), workers)

    # replays
    jobs = [job for block in own + kit_blocks for job in replay_jobs(
        block, results[block], folder / block.name, build, records[block.twin] if block in own else None)]
    replay_started = time.monotonic()
    with ThreadPoolExecutor(worker_count()) as pool:
        futures = [pool.submit(replay.run, built, folder / block.name / "replay", f"path{path.index}")
                   for block, path, built in jobs]
    measured, failures = [], []
    for (block, path, _), future in zip(jobs, futures):
        try:
            measured.append(future.result())
        except GistwireError as error:
            failures.append(f"{block.name} path {path.index}: {error}")
    if failures:
        raise PathCheckError(f"{len(failures)} of {len(jobs)} replays failed:\n  " + "\n  ".join(failures))
    replay_seconds = time.monotonic() - replay_started

    rows = []
    for (block, path, built), result in zip(jobs, measured):
        rows.append({"block": block.name, "design": block.design, "size": block.size, "twin": block.twin,
                     "role": block.role, "path": path.index, "start": path.start, "end": path.end,
                     "end_edge": path.end_pin.edge, "stages": [_stage_record(stage) for stage in path.stages],
                     "sta_ns": path.delay, "spice_ns": result.delay, "error": replay.error(path.delay, result.delay),
                     "turned": list(built.turned), "replay_s": round(result.seconds, 2)})
        print(f"paths {block.name} path {path.index}: {len(path.stages)} stages, OpenSTA {path.delay:.4f} ns, "
              f"ngspice {result.delay:.4f} ns ({rows[-1]['error']:+.2%}), replay {result.seconds:.1f} s")
    blocks = []
    for block in own + kit_blocks:
        result = results[block]
        summary = {"block": block.name, "design": block.design, "size": block.size, "twin": block.twin,
                   "role": block.role, "cells": result["cells"], "flow_s": round(result["flow_s"], 2),
                   "violators": [list(item) for item in result["spef"].violators]}
        if block in own:
            summary.update({"testbench_checks": result["testbench_checks"], "buffers": result["buffers"],
                            "area_um2": result["area_um2"], "group": result["group"],
                            "group_origin": result["group_origin"],
                            "wire_load_paths": [{"path": path.index, "start": path.start, "end": path.end,
                                                 "stages": len(path.stages), "sta_ns": path.delay}
                                                for path in result["wire_load"].paths],
                            "dcalc": _dcalc_record(result) if result["arcs"] else []})
        blocks.append(summary)
    record = {"commit": source_commit(), "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "tools": tools, "workers": workers, "lib_run": lib_run, "bound": replay.BOUND,
              "step_ps": replay.STEP_PS, "clock_slew_ns": CLOCK_SLEW_NS, "period_ns": PERIOD_NS,
              "blocks": blocks, "rows": rows, "replay_s": round(replay_seconds, 2),
              "step_s": round(time.monotonic() - started, 2)}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "record.json").write_text(json.dumps(record, indent=1))
    print(f"paths: {len(rows)} paths replayed in {record['replay_s']:.1f} s, step {record['step_s']:.1f} s; "
          f"wrote {folder / 'record.json'}")
    missed = [row for row in rows if row["role"] != "kit" and abs(row["error"]) > replay.BOUND]
    if missed:
        raise PathCheckError(f"{len(missed)} paths of our library miss the {replay.BOUND:.0%} bound: " + "; ".join(
            f"{row['block']} path {row['path']} {row['error']:+.2%}" for row in missed))
    return record
