import json
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from ..build import source_commit
from ..errors import GistwireError
from ..kits import check_environment
from ..spice.runner import worker_count
from . import estimator, readout, spef
from .designs import all_blocks
from .place_route import RC_FILE, place_and_route, read_lengths
from .simulate import run_testbench
from .synthesis import kit_liberty, synthesise
from .table import net_rows, write_rows


def build_block(block, folder, build):
    """Synthesis, placement, global route, whole SPEF and OpenSTA's reading of one block."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist, simulation, synthesis_seconds = synthesise(block, folder, build)
    started = time.monotonic()
    checks = gate_level(block, simulation, folder / "testbench")
    testbench_seconds = time.monotonic() - started
    liberty = kit_liberty(block.kit, build)
    place_route_seconds = place_and_route(block, netlist, liberty, folder)

    started = time.monotonic()
    raw = spef.read_spef(folder / "raw.spef")
    capacitance = estimator.layer_capacitance(RC_FILE)
    halves = estimator.stub_halves((folder / "openroad.log").read_text(),
                                   estimator.routing_layers(block.kit.tech_lef_path), capacitance)
    whole = spef.write_whole_spef(folder / "raw.spef", folder / "whole.spef", halves,
                                  estimator.resolution(capacitance))
    sta_block = readout.read_back(liberty, netlist, block.design, folder / "whole.spef", folder)
    spef_nets = spef.match_nets(sta_block.nets, whole)
    rows = net_rows(block, sta_block, spef_nets, read_lengths(folder / "lengths.txt"))
    write_rows(folder / "nets.csv", rows)
    summary = {
        "block": block.name, "design": block.design, "size": block.size, "twin": block.twin, "role": block.role,
        "testbench_checks": checks, "cells": sta_block.cells, "area_um2": sta_block.area, "nets": len(rows),
        "length_um": sum(row.length_um for row in rows),
        "wire_capacitance_fF": sum(row.wire_capacitance_fF for row in rows),
        "raw_capacitance_fF": sum(net.capacitance for net in raw.nets.values()) * 1e15,
        "synthesis_s": round(synthesis_seconds, 2), "testbench_s": round(testbench_seconds, 2),
        "place_route_s": round(place_route_seconds, 2),
        "readout_s": round(time.monotonic() - started, 2),
    }
    return rows, summary


TESTBENCHES = Path(__file__).resolve().parents[2] / "tests" / "cases"


def gate_level(block, simulation, folder):
    """The design's own testbench on the mapped netlist, with the kit's functional cell models."""
    models = block.kit.verilog_path
    sources = [TESTBENCHES / f"tb_{block.design}.v", simulation, models.with_name("primitives.v"), models]
    return run_testbench(block.design, block.size, sources, folder,
                         defines=("GATE_LEVEL", "FUNCTIONAL", "UNIT_DELAY=#1"))


TOOLS = (("yosys", ["yosys", "-V"]), ("openroad", ["openroad", "-version"]), ("sta", ["sta", "-version"]))


def each_block(blocks, work, workers):
    """work(block) for every block on a pool of workers; block -> result.

    Every block runs to its end, and any failure then stops the step naming each failed block."""
    results, failures = {}, []
    with ThreadPoolExecutor(workers) as pool:
        futures = {block: pool.submit(work, block) for block in blocks}
        for block, future in futures.items():
            try:
                results[block] = future.result()
            except GistwireError as error:
                failures.append(error)
            except OSError as error:
                failures.append(GistwireError(f"{block.name}: {error}"))
    if failures:
        raise failures[0] if len(failures) == 1 else GistwireError(
            f"{len(failures)} blocks failed:\n  " + "\n  ".join(str(error) for error in failures))
    return results


def versions(tools=TOOLS):
    found = {}
    for tool, command in tools:
        result = subprocess.run(command, capture_output=True, text=True)
        lines = (result.stdout + result.stderr).strip().splitlines()
        if result.returncode != 0 or not lines:
            raise GistwireError(f"{tool} is not on the path or does not print its version")
        found[tool] = lines[0].strip()
    return found


def run(twins, build="build", sample=False):
    check_environment()
    started = time.monotonic()
    blocks = all_blocks(twins, sample)
    kind = "sample" if sample else "full"
    folder = Path(build) / "nets" / kind
    folder.mkdir(parents=True, exist_ok=True)
    tools = versions()
    workers = min(worker_count(), len(blocks))
    for kit in {block.kit for block in blocks}:
        kit_liberty(kit, build)

    results = each_block(blocks, lambda block: build_block(block, folder / block.name, build), workers)

    rows = [row for block in blocks for row in results[block][0]]
    write_rows(folder / "nets.csv", rows)
    record = {
        "kind": kind, "commit": source_commit(), "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "workers": workers, "tools": tools, "blocks": [results[block][1] for block in blocks],
        "step_s": round(time.monotonic() - started, 2),
    }
    (folder / "record.json").write_text(json.dumps(record, indent=1))
    for summary in record["blocks"]:
        print(f"nets {summary['block']}: {summary['cells']} cells, {summary['nets']} nets, "
              f"{summary['area_um2']:.1f} um2, place and route {summary['place_route_s']:.1f} s")
    print(f"nets: {len(blocks)} blocks in {record['step_s']:.1f} s on {workers} workers; wrote {folder / 'nets.csv'}")
    return rows, record

