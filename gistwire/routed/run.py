import csv
import json
import time
from dataclasses import asdict, fields
from datetime import datetime, timezone
from pathlib import Path

from .. import kits
from ..build import source_commit
from ..errors import GistwireError
from ..liberty.wire_load import read_wire_loads
from ..liberty.writer import library_name
from ..nets.designs import CORNER, DESIGNS, Block
from ..nets.names import normalise
from ..nets.run import each_block, versions
from ..nets.synthesis import kit_liberty
from ..nets.table import read_rows
from ..spice.runner import worker_count
from ..wire_load.evaluate import capacitance
from ..wire_load.select import select
from . import compare, straight
from .ext import flat_totals, pin_capacitance, read_ext, wire_capacitance
from .magic import extract_block
from .route import END_ITERATION, detail_route

CASE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "routed_straight_nets.csv"

TOOLS = (("openroad", ["openroad", "-version"]), ("magic", ["magic", "--version"]))

# one training and one held-out design, each at its smallest size
STUDY_DESIGNS = ("uart_fifo", "crc_alu")


class StudyError(GistwireError):
    pass


def study_blocks(twins):
    blocks = []
    for twin in twins:
        key = kits.find_kit(twin).key
        for design in STUDY_DESIGNS:
            blocks.append(Block(design, DESIGNS[design][2][0], key))
    return blocks


def wire_load_group(kit, area, build):
    """The group that our selector picks for the block's area among the chosen form's candidates.

    Every group is a candidate while none passes the held-out gate, so the candidates file is read."""
    path = Path(build) / "wire_load" / "candidates" / f"{library_name(kit, kits.find_corner(CORNER))}.lib"
    if not path.is_file():
        raise StudyError(f"{path} is missing; run the wire-load step first")
    loads = read_wire_loads(path)
    return loads.group(select(loads.rows, area)), path


def compare_block(block, folder, nets_folder, build):
    """Detailed route, extraction and the per-net table of one block."""
    folder = Path(folder)
    rows = read_rows(Path(nets_folder) / block.name / "nets.csv")
    liberty = kit_liberty(block.kit, build)
    routed = detail_route(block, nets_folder, liberty, folder)
    arguments = (block.name, block.kit.cell_gds_path, block.kit.tech_lef_path, folder / "routed.def", block.design)
    ext_path, magic_s = extract_block(*arguments, folder / "magic")
    flat_path, flat_s = extract_block(*arguments, folder / "magic_flat", flat=True)
    started = time.monotonic()
    ext = read_ext(ext_path)
    names = {normalise(row.net) for row in rows}
    magic = wire_capacitance(ext, names, block.name)
    agreement = compare.flat_agreement(block.name, {name: wire.total for name, wire in magic.items()},
                                       flat_less_pins(read_ext(flat_path), ext, names, folder))
    area = rows[0].block_area_um2
    group, candidates = wire_load_group(block.kit, area, build)

    nets = []
    for row in rows:
        wire = magic[normalise(row.net)]
        nets.append(compare.NetComparison(block.name, block.twin, block.role, row.net, row.kind, row.fanout,
                                          row.fanout + 1, row.wire_capacitance_fF,
                                          capacitance(group, row.fanout) * 1e15, wire.total * 1e15))
    straight_nets = straight.straight_nets(block.name, folder / "routed.def", magic)
    summary = {
        "block": block.name, "design": block.design, "size": block.size, "twin": block.twin, "role": block.role,
        "cells": len(ext.uses), "area_um2": area, "nets": len(rows), "violations": routed.violations,
        "iterations": routed.iterations, "detailed_um": routed.detailed_um, "global_um": routed.global_um,
        "route_s": routed.route_s, "openroad_s": round(routed.openroad_s, 1), "magic_s": round(magic_s, 1),
        "flat_s": round(flat_s, 1), "flat": asdict(agreement),
        "read_s": round(time.monotonic() - started, 1), "group": group.name, "candidates": str(candidates),
        "split_nets": sum(1 for wire in magic.values() if wire.nodes > 1),
        "magic_parts_fF": {part: sum(getattr(wire, part) for wire in magic.values()) * 1e15
                           for part in ("substrate", "adjustment", "to_nets", "to_cells")},
        "straight": [asdict(net) for net in straight_nets],
    }
    return nets, summary


def flat_less_pins(flat, hierarchical, names, folder):
    """Each net's flat total less its cells' own pin capacitance, from the cells' .ext files of the
    hierarchical run; the pins are those that the routed DEF connects."""
    totals = flat_totals(flat, names)
    def_nets, _ = straight.read_def_nets(Path(folder) / "routed.def")
    cells = {}
    for name in names:
        if name not in def_nets:
            raise StudyError(f"{folder.name}: net {name} is not in the routed DEF")
        for instance, pin in def_nets[name][0]:
            if instance == "PIN":
                continue
            if instance not in hierarchical.uses:
                raise StudyError(f"{folder.name}: instance {instance} of net {name} is not placed in {hierarchical.path}")
            cell = hierarchical.uses[instance]
            if cell not in cells:
                cells[cell] = read_ext(hierarchical.path.with_name(f"{cell}.ext"))
            totals[name] -= pin_capacitance(cells[cell], pin)
    return totals


def write_nets(path, nets):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, [field.name for field in fields(compare.NetComparison)])
        writer.writeheader()
        for net in nets:
            writer.writerow(asdict(net))


def twin_figures(nets):
    """Tables per block, the pin fit on the training block and what it makes of the held-out block."""
    figures = {"blocks": {}}
    for block in sorted({net.block for net in nets}):
        members = [net for net in nets if net.block == block]
        figures["blocks"][block] = {
            "role": members[0].role,
            "with_ports": [asdict(row) for row in compare.class_table(members)],
            "without_ports": [asdict(row) for row in compare.class_table(members, with_ports=False)],
            "other_kinds": [asdict(row) for row in compare.kind_rows(members)],
        }
    training = [net for net in nets if net.role == "training" and net.kind in ("signal", "port")]
    held_out = [net for net in nets if net.role == "held out"]
    pin_fit = compare.fit_pins(training)
    figures["fit"] = asdict(pin_fit)
    figures["corrected"] = {"with_ports": [asdict(row) for row in compare.class_table(compare.corrected(held_out, pin_fit))],
                            "without_ports": [asdict(row) for row in compare.class_table(
                                compare.corrected(held_out, pin_fit), with_ports=False)]}
    return figures


def run(twins, build="build", nets_folder=None):
    kits.check_environment()
    started = time.monotonic()
    build = Path(build)
    nets_folder = Path(nets_folder or build / "nets" / "full")
    blocks = study_blocks(twins)
    folder = build / "routed"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        nets_record = json.loads((nets_folder / "record.json").read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise StudyError(f"{nets_folder / 'record.json'}: no readable record of the net statistics ({error})") from None
    tools = versions(TOOLS)
    for kit in {block.kit for block in blocks}:
        kit_liberty(kit, build)

    results = each_block(blocks, lambda block: compare_block(block, folder / block.name, nets_folder, build),
                         min(worker_count(), len(blocks)))
    nets = [net for block in blocks for net in results[block][0]]
    write_nets(folder / "nets.csv", nets)
    record = {
        "commit": source_commit(), "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "tools": tools, "nets_commit": nets_record.get("commit"), "end_iteration": END_ITERATION,
        "blocks": [results[block][1] for block in blocks],
        "twins": {twin: twin_figures([net for net in nets if net.twin == twin])
                  for twin in dict.fromkeys(block.twin for block in blocks)},
        "step_s": round(time.monotonic() - started, 1),
    }
    (folder / "record.json").write_text(json.dumps(record, indent=1))
    chosen = [straight.longest([straight.StraightNet(**net) for net in summary["straight"]])
              for summary in record["blocks"] if summary["role"] == "training"]
    straight.write_case(CASE, chosen, f"commit {record['commit']}, {record['date']}")
    for summary in record["blocks"]:
        print(f"routed {summary['block']}: {summary['cells']} instances, {summary['violations']} violations after "
              f"{summary['iterations']} iterations, detailed route {summary['route_s']:.0f} s, "
              f"Magic {summary['magic_s']:.0f} s")
    print(f"routed: {len(blocks)} blocks in {record['step_s']:.0f} s; wrote {folder / 'nets.csv'}")
    return nets, record
