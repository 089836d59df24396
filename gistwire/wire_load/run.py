import json
import statistics
import time
from collections import defaultdict
from datetime import datetime, timezone
from pathlib import Path

from .. import kits
from ..build import source_commit, write_wire_loads
from ..layer_rc.sources import read_tech_lef
from ..liberty.wire_load import read_wire_loads
from ..liberty.writer import library_name
from ..nets.designs import CORNER, Block
from ..nets.estimator import routing_layers
from ..nets.names import normalise
from ..nets.synthesis import kit_liberty
from ..nets.table import read_rows
from . import crossval, fit, forms, gate
from .evaluate import capacitance
from .model import MODE, WireLoadError, WireLoads, group_record, pending_key
from .select import select

SELECTION = "gistwire_area"
BOUND_LIMIT = 1e-5          # relative, above the rounding to six digits
PENDING = Path(__file__).resolve().parents[2] / "signoff" / "pending"


def block_areas(rows, role):
    areas = {}
    for row in rows:
        if row.role == role:
            key = (row.design, row.size)
            if areas.setdefault(key, row.block_area_um2) != row.block_area_um2:
                raise WireLoadError(f"{row.design} {row.size} {row.twin}: nets disagree on the block area")
    return [fit.BlockArea(design, size, area) for (design, size), area in sorted(areas.items())]


def block_name(design, size, twin):
    return Block(design, size, twin).name


def layer_widths(kit):
    layers = routing_layers(kit.tech_lef_path)
    lef = read_tech_lef(kit.tech_lef_path, layers, [])
    return {index: lef[name].width for index, name in enumerate(layers, 1)}


def block_layers(blocks, rows_by_block, twin, nets_folder):
    """Global-route length per routing layer of each block's fitted nets, from the block's estimator log."""
    layers = {}
    for block in blocks:
        fitted = {normalise(row.net) for row in rows_by_block[block.design, block.size]}
        log = Path(nets_folder) / block_name(block.design, block.size, twin) / "openroad.log"
        if not log.is_file():
            raise WireLoadError(f"{log}: the block's OpenROAD log is missing; run the net statistics again")
        totals = defaultdict(float)
        for net, lengths in fit.segment_lengths(log.read_text()).items():
            if net in fitted:
                for layer, length in lengths.items():
                    totals[layer] += length
        layers[block.design, block.size] = dict(totals)
    return layers


def training_nets(rows, training):
    """The signal and port nets of each training block, keyed by (design, size)."""
    keys = {(block.design, block.size) for block in training}
    by_block = {key: [] for key in keys}
    for row in rows:
        if (row.design, row.size) in keys and row.kind in fit.FIT_KINDS:
            by_block[row.design, row.size].append(row)
    return by_block


def fit_twin(kit, rows, nets_folder):
    """Cross-validation of every form on the training blocks, then the chosen form on all of them.

    The held-out blocks are read for their areas alone, after the form is chosen, to map each class
    row to the held-out blocks that it selects."""
    training = block_areas(rows, "training")
    rows_by_block = training_nets(rows, training)
    widths = layer_widths(kit)
    layers = block_layers(training, rows_by_block, kit.key, nets_folder)
    scores = crossval.cross_validate(training, rows_by_block, layers, widths)
    chosen = crossval.choose(scores)
    class_fit = fit.fit_classes(training, rows_by_block, chosen.form, layers, widths)
    held_out = block_areas(rows, "held out")
    selected = fit.held_out_map(class_fit.bounds, held_out)
    return class_fit, selected, held_out, scores


def design_medians(rows):
    """Median wire capacitance of each design's signal and port nets by fanout class, over its sizes."""
    medians = {}
    for row in rows:
        if row.kind not in fit.FIT_KINDS:
            continue
        entry = medians.setdefault(row.design, {"role": row.role, "classes": defaultdict(list)})
        entry["classes"][gate.class_label(*gate.fanout_class_of(row.fanout))].append(row.wire_capacitance_fF)
    return {design: {"role": entry["role"],
                     "classes": {label: {"nets": len(values), "median_fF": statistics.median(values)}
                                 for label, values in entry["classes"].items()}}
            for design, entry in sorted(medians.items())}


def other_kinds(rows, wire_loads, held_out):
    """Clock and reset nets of each held-out block, against the group its row selects."""
    summary = []
    for block in held_out:
        for kind in ("clock", "reset"):
            nets = [row for row in rows if (row.design, row.size) == (block.design, block.size) and row.kind == kind]
            if not nets:
                continue
            entry = {"block": block.label, "kind": kind, "nets": len(nets),
                     "median_fF": statistics.median(row.wire_capacitance_fF for row in nets),
                     "fanout_median": statistics.median(row.fanout for row in nets)}
            if wire_loads.rows:
                group = wire_loads.group(select(wire_loads.rows, block.area))
                entry["group"] = group.name
                entry["median_error"] = statistics.median(
                    capacitance(group, row.fanout) / (row.wire_capacitance_fF * 1e-15) - 1 for row in nets)
            summary.append(entry)
    return summary


def gate_record(result):
    return {"block": result.block, "area_um2": result.area, "group": result.group, "passed": result.passed,
            "classes": [{"fanouts": fanout_class.label, "nets": len(fanout_class.errors),
                         "median": fanout_class.median, "passed": fanout_class.passed,
                         "signal_nets": len(fanout_class.signal_errors), "signal_median": fanout_class.signal_median,
                         "resistance_median": fanout_class.resistance_median,
                         "errors": fanout_class.errors, "resistance_errors": fanout_class.resistance_errors}
                        for fanout_class in result.classes]}


def check_bounds(wire_loads, bounds, path):
    """The rows read back from a written file must keep the fitted class bounds."""
    found = [row.minimum for row in wire_loads.rows] + [wire_loads.rows[-1].maximum] if wire_loads.rows else []
    if wire_loads.rows and (len(found) != len(bounds) or any(
            abs(value - bound) > BOUND_LIMIT * max(abs(bound), 1.0) for value, bound in zip(found, bounds))):
        raise WireLoadError(f"{path}: selection bounds {', '.join(f'{value:g}' for value in found)} um2 read back, "
                            f"against {', '.join(f'{bound:g}' for bound in bounds)} fitted")


def pending_rows(record):
    """The signoff/pending row of every group that a twin's library leaves out, with its errors per class."""
    rows = []
    for twin, part in record["twins"].items():
        gates = {(result["block"], result["group"]): result for result in part["gates"]}
        for index, group in enumerate(part["groups"]):
            if group["name"] in part["written"]["groups"]:
                continue
            blocks = " and ".join(group["blocks"])
            low, high = part["bounds_um2"][index], part["bounds_um2"][index + 1]
            where = f"{twin} class of {blocks}, {low:.0f} to {high:.0f} um2"
            if group.get("reason"):
                rows.append((pending_key(twin, group["name"]), f"{where}: not fitted, {group['reason']}"))
                continue
            misses = []
            for (block, name), result in gates.items():
                if name == group["name"] and not result["passed"]:
                    classes = ", ".join(f"fanout {fanout_class['fanouts']} {fanout_class['median']:+.1%} "
                                        f"({fanout_class['nets']} nets)" for fanout_class in result["classes"]
                                        if not fanout_class["passed"])
                    design, size = block.removesuffix(f"_{twin}").rsplit("_", 1)
                    misses.append(f"on {design} {size} {classes}")
            rows.append((pending_key(twin, group["name"]),
                         f"{where}: median wire-capacitance error past 25% " + "; ".join(misses)
                         + "; left out of the library"))
    return rows


def check_pending(missed, written, twins, record, path=PENDING):
    """signoff/pending must list every missed or unfitted group of the twins run, and no written one."""
    path = Path(path)
    if not path.is_file():
        raise WireLoadError(f"{path}: the pending list is missing")
    reasons = {}
    for line in path.read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            reasons[key] = " ".join(reason.split())
    listed = {key for key in reasons
              if key.startswith("gistwire:wire_load:") and key.split(":")[2].split("/")[0] in twins}
    problems = [f"{key} is missing" for key in sorted(set(missed) - listed)]
    problems += [f"{key} stands there, but the group is written" for key in sorted(listed & set(written))]
    problems += [f"{key} names no fitted or missed group" for key in sorted(listed - set(missed) - set(written))]
    expected = dict(pending_rows(record))
    problems += [f"{key} gives other figures than the gate" for key in sorted(listed & set(missed))
                 if key in expected and reasons[key] != " ".join(expected[key].split())]
    if problems:
        width = max(len(key) for key, _ in pending_rows(record)) + 2 if missed else 0
        expected = "\n".join(f"{key:<{width}}{reason}" for key, reason in pending_rows(record))
        raise WireLoadError(f"{path} disagrees with the wire-load gate: " + "; ".join(problems)
                            + (f"\nThe gate's rows:\n{expected}" if expected else ""))


def run(twins, build="build", targets=None, nets_folder=None, pending=PENDING):
    """Fit, write the candidates, gate them, and write the passing groups into every target Liberty.

    targets maps a twin to the Liberty paths that receive its groups; each must have been built
    by this build folder, whose saved results hold its cells."""
    started = time.monotonic()
    build = Path(build)
    nets_folder = Path(nets_folder or build / "nets" / "full")
    all_rows = read_rows(nets_folder / "nets.csv")
    folder = build / "wire_load"
    (folder / "candidates").mkdir(parents=True, exist_ok=True)
    nets_record = nets_folder / "record.json"
    if not nets_record.is_file():
        raise WireLoadError(f"{nets_record}: the net statistics left no record; run them again")
    try:
        nets_run = json.loads(nets_record.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise WireLoadError(f"{nets_record}: unreadable record of the net statistics ({error})") from None
    record = {"commit": source_commit(), "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "nets": str(nets_folder / "nets.csv"), "nets_commit": nets_run.get("commit"),
              "nets_date": nets_run.get("date"), "limit": gate.LIMIT, "twins": {}}
    missed, written, products = [], [], []

    for twin in twins:
        kit = kits.find_kit(twin)
        rows = [row for row in all_rows if row.twin == kit.key]
        if not rows:
            raise WireLoadError(f"{nets_folder / 'nets.csv'} has no net of {kit.key}; run the net statistics for it")
        name = library_name(kit, kits.find_corner(CORNER))
        paths = [Path(path) for path in targets[kit.key]]

        # FIT AND CANDIDATES
        class_fit, selected, held_out, scores = fit_twin(kit, rows, nets_folder)
        bounds, class_areas, fitted = class_fit.bounds, class_fit.class_areas, class_fit.groups
        candidates_path = folder / "candidates" / f"{name}.lib"
        write_wire_loads(paths[0], build, fit.candidate_loads(class_fit, SELECTION), out=candidates_path)
        candidates = read_wire_loads(candidates_path)
        check_bounds(candidates, bounds, candidates_path)

        # GATE ON THE GROUPS AS WRITTEN
        nets = {(block.design, block.size): [row for row in rows if (row.design, row.size) == (block.design, block.size)]
                for block in held_out}
        blocks = [(block_name(block.design, block.size, kit.key), block.area, nets[block.design, block.size])
                  for block in held_out]
        passing, rows_left, default, gates = (gate.decide(candidates, class_areas, blocks) if candidates.groups
                                              else ([], (), None, {}))
        product = WireLoads(tuple(group for group in candidates.groups if group.name in passing),
                            SELECTION if passing else None, rows_left, default)

        # KIT BASELINE
        kit_loads = read_wire_loads(kit_liberty(kit, build))
        if kit_loads.default is None:
            raise WireLoadError(f"{kit.library}: the kit Liberty names no default_wire_load")
        kit_group = kit_loads.group(kit_loads.default)
        baseline = [gate.gate_block(block, area, kit_group, block_nets) for block, area, block_nets in blocks]

        products.append((paths, product, blocks))
        for group in fitted:
            key = pending_key(kit.key, group.name)
            (written if group.name in passing else missed).append(key)

        record["twins"][kit.key] = {
            "library": name,
            "form": class_fit.form,
            "forms": dict(forms.FORMS),
            "cross_validation": [crossval.score_record(score) for score in scores],
            "surface": None if class_fit.surface is None else {
                "scale_F": class_fit.surface.scale, "fanout_exponent": class_fit.surface.fanout_exponent,
                "area_exponent": class_fit.surface.area_exponent, "points": class_fit.surface.points},
            "designs": design_medians(rows),
            "classes": [[{"design": block.design, "size": block.size, "area_um2": block.area} for block in members]
                        for members in class_fit.classes],
            "bounds_um2": bounds,
            "held_out_by_class": [[block.label for block in blocks_in] for blocks_in in selected],
            "class_area_um2": class_areas,
            "groups": [{**(group_record(group.group) if group.group else {"name": group.name}),
                        "blocks": group.blocks, "nets": group.nets, "fanout_counts": group.counts,
                        "entries": [{"fanout": entry.fanout, "nets": entry.nets, "designs": entry.designs,
                                     "weight": entry.weight, "capacitance_F": entry.capacitance}
                                    for entry in group.entries],
                        "slope_nets": group.slope_nets, "reason": group.reason} for group in fitted],
            "candidates": {"groups": candidates.names, "rows": [[row.minimum, row.maximum, row.group]
                                                                 for row in candidates.rows],
                           "default": candidates.default},
            "written": {"groups": product.names, "rows": [[row.minimum, row.maximum, row.group] for row in product.rows],
                        "default": product.default},
            "gates": [gate_record(result) for result in gates.values()],
            "baseline": {"group": kit_group.name, "library": kit.library,
                         "gates": [gate_record(result) for result in baseline]},
            "other_kinds": other_kinds(rows, candidates, held_out),
            "mode": MODE,
        }

    record["step_s"] = round(time.monotonic() - started, 2)
    check_pending(missed, written, [kits.find_kit(twin).key for twin in twins], record, pending)

    # PRODUCT LIBERTY, GATED AGAIN AS READ BACK
    for paths, product, blocks in products:
        for path in paths:
            write_wire_loads(path, build, product)
            readback = read_wire_loads(path)
            for block, area, block_nets in blocks:
                if not readback.rows:
                    break
                result = gate.gate_block(block, area, readback.group(select(readback.rows, area)), block_nets)
                if not result.passed:
                    worst = ", ".join(f"{fanout_class.label} {fanout_class.median:+.1%}" for fanout_class in result.misses)
                    raise WireLoadError(f"{path}: written group {result.group} misses on {block}: {worst}")
    record["step_s"] = round(time.monotonic() - started, 2)
    (folder / "fit.json").write_text(json.dumps(record, indent=1))
    return record


def run_line(record):
    return (f"The run read the {record['nets']} of the net statistics at commit {record['nets_commit']} "
            f"({record['nets_date']}) and took {record['step_s']:.1f} s for the fit, the candidate files, the "
            f"gate and the written groups.")
