import csv
import json
import statistics
import tomllib
from pathlib import Path

from . import kits
from .errors import ReportError
from .profile import ci_time_section

GENERATOR = "gistwire.report (python3 -m gistwire report)"


CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def kit_medians(csv_path):
    """Median absolute error of delays and slews against the kit's tables, per cell and over all.

    Signoff's reference CSV also holds the constraint entries, whose median it gives as a
    figure of its own, so they are left out here.
    """
    errors = {}
    with open(csv_path, newline="") as stream:
        reader = csv.DictReader(stream)
        for row in reader:
            if row.get("table") in CONSTRAINT_TABLES:
                continue
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
                errors.setdefault(row["cell"], []).append(abs(own - kit) / abs(kit) * 100)
            except (KeyError, ValueError, ZeroDivisionError) as error:
                raise ReportError(f"{csv_path} line {reader.line_num}: cannot read the entry ({error})") from None
    if not errors:
        raise ReportError(f"{csv_path} holds no entries")
    every = [value for values in errors.values() for value in values]
    return {cell: statistics.median(values) for cell, values in errors.items()}, statistics.median(every), len(every)


def signoff_figures(signoff_dir, name, corner, limits_dir="signoff"):
    report_path = Path(signoff_dir) / name / "report.json"
    report = _read_json(report_path)
    try:
        figure = report["figures"][f"kit_median_error_{corner}_plain_pct"]
        constraints = report["figures"].get(f"kit_median_error_{corner}_constraints_pct")
        arcs = report["checks"]["arcs"]["items"]
        version, verdict = report["version"], report["verdict"]
        passed = sum(1 for item in arcs if item["status"] == "pass")
    except (KeyError, TypeError) as error:
        raise ReportError(f"{report_path}: no entry {error}") from None
    per_cell, overall, count = kit_medians(Path(signoff_dir) / name / "models" / f"reference.{corner}.csv")
    if abs(overall - figure) > 0.01:
        raise ReportError(f"{report_path}: median of the reference CSV is {overall:.3f}%, "
                          f"signoff reports {figure:.3f}%")
    limits = arc_limits(Path(limits_dir) / f"{name}.limits.toml")
    return {"version": version, "verdict": verdict, "median": figure, "constraints": constraints,
            "entries": count, "cells": per_cell,
            "arcs": f"{passed} of {len(arcs)}", "worst": worst_arc_items(arcs, *limits)}


def arc_limits(path):
    """Signoff's arcs bound, in percent and picoseconds, from the locked limits file."""
    try:
        limits = tomllib.loads(Path(path).read_text())["limits"]
        return float(limits["arc_error_pct"]), float(limits["arc_error_ps"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: no arcs bound ({error})") from None


def worst_arc_items(items, arc_percent=5.0, arc_ps=2.0):
    """Signoff's arcs item with the largest error at a grid point and between points.

    The error is the table less the slowest side state that ngspice simulated, ranked by
    its share of signoff's bound (arc_percent or arc_ps, whichever is looser).
    """
    worst = {}
    for item in items:
        if "table_ps" not in item:
            continue
        try:
            simulated = max(item["ngspice_ps"])
            error = item["table_ps"] - simulated
        except (KeyError, TypeError, ValueError) as error:
            raise ReportError(f"arcs item {item.get('name')!r} has no ngspice figure ({error})") from None
        ratio = abs(error) / max(arc_percent / 100 * abs(simulated), arc_ps)
        place = "between" if item["name"].endswith("/between") else "grid"
        if ratio > worst.get(place, {"ratio": -1.0})["ratio"]:
            worst[place] = {"name": item["name"], "text": item["text"], "error_ps": error,
                            "error_pct": 100 * error / simulated, "ratio": ratio}
    if "grid" not in worst:
        raise ReportError("signoff's arcs check holds no item at a grid point")
    return worst


def _worst(cell):
    arcs = [arc for arc in cell["arcs"] if arc["worst_centre"].get("ratio") is not None]
    return max(arcs, key=lambda arc: arc["worst_centre"]["ratio"])


def _corners(values):
    """First, middle and last entry of a constraint table, in ps."""
    if values and isinstance(values[0], list):
        entries = [values[0][0], values[len(values) // 2][len(values[0]) // 2], values[-1][-1]]
    else:
        entries = [values[0], values[len(values) // 2], values[-1]]
    return ", ".join(f"{value * 1e12:.4g}" for value in entries)


def _constraint_lines(record, lookup):
    flops = [cell for cell in record["cells"] if cell.get("constraints") or cell.get("constraint_misses")]
    if not flops:
        return []
    lines = [
        "",
        "## Constraints",
        "",
        "Setup, hold, recovery, removal and pulse widths are found by a bracketing search, whose steps follow "
        "the lateness of each capture where it can be measured and halve the bracket elsewhere. A point passes "
        "when Q reaches its new value within 110% of the clock-to-Q delay after a long setup, and a removal "
        "passes only while Q keeps its reset value. The written value is the passing end of a bracket below both "
        "1 ps and 5% of its larger end. Each table starts on 3 by 3 points (`related_pin_transition` by "
        "`constrained_pin_transition`; pulse widths by the pin's own transition). The centre of every grid cell "
        "is then tried at the two ends of the range of values within which bilinear lookup meets 3% or 1 ps, "
        "and a cell that misses gains index points through its centre, along each axis whose bend explains the "
        "miss. The table gives the size after the last round, the rounds of insertion, the cells that missed in "
        "the first round, the centres tried in all, and the first, middle and last entry.",
        "",
        "| Library | Cell | Pin | Group | Table | Size | Rounds | First round misses | Centres | Entries (ps) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for cell in flops:
        for group in cell["constraints"]:
            for table, values in group["tables_s"].items():
                refined = group["refinement"][table]
                rows, columns = refined["size"]
                first = refined["first_round"]
                lines.append(f"| {cell['library']} | {cell['cell'].split('__')[1]} | {group['pin']} "
                             f"| {group['timing_type']} (related {group['related_pin']}) | {table} "
                             f"| {rows if columns == 1 else f'{rows} x {columns}'} | {refined['rounds']} "
                             f"| {first['missed']} of {first['cells']} | {refined['centres']} | {_corners(values)} |")
        for miss in cell.get("constraint_misses", []):
            lines.append(f"| {cell['library']} | {cell['cell'].split('__')[1]} | | {miss['group']} | left out "
                         f"| | | | | {'; '.join(miss['errors'])} |")
    retried = ", ".join(f"{cell.get('retried_decks', 0)} in {cell['library']}" for cell in flops)
    lines += ["", f"Constraint decks run again at a finer step after ngspice's timestep failed: {retried}."]
    return lines + _lookup_lines(lookup)


def _lookup_lines(entries):
    """Worst point of every table in the constraint lookup check, ranked by its share of 5% or 2 ps."""
    if not entries:
        raise ReportError("the build holds a flop, so the report needs the constraint lookup record "
                          "(python3 -m gistwire.checks.constraint_lookup --resolve all --record ...)")
    lines = [
        "",
        "### Between grid points",
        "",
        "`python3 -m gistwire.checks.constraint_lookup --resolve all` simulates every constraint table at points "
        "between its grid points in decks of its own, with PWL inputs and its own reference capture, and narrows "
        "the direct value to a bracket of 0.5 ps. The error is the table's bilinear value less the passing end; "
        "below zero is the unsafe side. The table gives the worst point of each table.",
        "",
        "| Library | Table | Points within 5% or 2 ps | Worst point (ps) | Table (ps) | ngspice (ps) | Error |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    tables = {}
    for entry in entries:
        tables.setdefault((entry["library"], entry["group"], entry["pin"], entry["table"]), []).append(entry)
    for (library, group, pin, table), found in tables.items():
        resolved = [entry for entry in found if entry["error_ps"] is not None]
        if not resolved:
            raise ReportError(f"constraint lookup record: {library} {group} {pin} {table} has no resolved point")

        def share(entry):
            return abs(entry["error_ps"]) / max(0.05 * abs(entry["passing_ps"]), 2.0)

        worst = max(resolved, key=share)
        point = (f"{worst['related_ps']:.4g}" if group == "min_pulse_width"
                 else f"{worst['related_ps']:.4g}/{worst['constrained_ps']:.4g}")
        lines.append(f"| {library.removeprefix('gistwire_')} | {group} on {pin}, {table} "
                     f"| {sum(entry['passed'] for entry in found)} of {len(found)} | {point} "
                     f"| {worst['table_ps']:.2f} | {worst['passing_ps']:.2f} "
                     f"| {worst['error_ps']:+.2f} ps ({worst['error_pct']:+.1f}%) |")
    return lines


def _read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None


def write_report(characterisation, signoff_dir, path, profile=None, tests=None, run=None, lookup=None):
    """Write the report; with a build record, pytest's JUnit XML of the ngspice tests and a run's
    description, the CI time section is added at its end. lookup is the record of the constraint
    lookup check, which the report needs whenever the build holds a flop."""
    given = [value is not None for value in (profile, tests, run)]
    if any(given) and not all(given):
        raise ReportError("the CI time section needs the build record, the ngspice test XML and the run "
                          "description together")
    record = _read_json(characterisation)
    entries = _read_json(lookup) if lookup is not None else []
    try:
        text = _report_text(record, signoff_dir, entries)
    except (KeyError, TypeError) as error:
        raise ReportError(f"{characterisation}: no entry {error}") from None

    if all(given):
        text = text.replace(" and signoff's reports; do not edit.",
                            f", signoff's reports, {profile} and {tests}; do not edit.", 1)
        text += "\n" + ci_time_section(profile, tests, run)
    Path(path).write_text(text)
    return path


def _report_text(record, signoff_dir, lookup):
    lines = [
        f"<!-- Generated by {GENERATOR} from build/characterisation.json, build/constraint_lookup.json and "
        "signoff's reports; do not edit. -->",
        "# Characterisation",
        "",
        f"The figures below come from one build, `{record['command']}` on {record['date']} at source "
        f"`{record['source']}`, with {record['workers']} workers, and from `signoff run signoff/hd.toml` and "
        "`signoff run signoff/hdll.toml` on the Liberty it wrote (signoff SIGNOFF_VERSION).",
        "",
        "## Centre refinement and kit tables",
        "",
        "The first round is the initial 8 by 8 grid, whose 49 centres per arc are simulated before any point "
        "is inserted. The centre error is the largest miss of bilinear lookup at a grid cell's centre after "
        "the last round, against the slowest side state simulated there (bound 3% or 1 ps). Both rank "
        "misses by their share of that bound. The kit median is the median "
        "absolute error of the cell's delays and slews against the kit's own tables at the same corner, "
        "taken from signoff's `reference` check (bound 25% over the library, for plain netlists).",
        "",
        "| Library | Cell | Arcs | First round misses | Rounds | Largest table | Centre error | At slew, load "
        "| max_capacitance | Kit median |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    signoff = {}
    for cell in record["cells"]:
        kit = kits.find_kit(cell["library"])
        key = (kit.key, cell["corner"])
        if key not in signoff:
            signoff[key] = signoff_figures(signoff_dir, kit.key, cell["corner"])
        worst = _worst(cell)["worst_centre"]
        rows, columns = max((arc["size"] for arc in cell["arcs"]), key=lambda size: size[0] * size[1])
        largest = f"{rows} x {columns}"
        median = signoff[key]["cells"].get(cell["cell"])
        missed = sum(arc["first_round"]["missed"] for arc in cell["arcs"])
        cells = sum(arc["first_round"]["cells"] for arc in cell["arcs"])
        first = max((arc["first_round"] for arc in cell["arcs"]), key=lambda worst: worst["ratio"])
        lines.append(
            f"| {cell['library']} | {cell['cell'].split('__')[1]} | {len(cell['arcs'])} "
            f"| {missed} of {cells}, worst {first['error_s'] * 1e12:+.2f} ps ({first['error_pct']:+.1f}%) "
            f"at {first['slew_s'] * 1e12:.4g} ps, {first['load_f'] * 1e15:.4g} fF "
            f"| {max(arc['rounds'] for arc in cell['arcs'])} | {largest} "
            f"| {worst['error_s'] * 1e12:+.2f} ps ({worst['error_pct']:+.2f}%, {worst['table']}) "
            f"| {worst['slew_s'] * 1e12:.4g} ps, {worst['load_f'] * 1e15:.4g} fF "
            f"| {cell['max_capacitance_f'] * 1e15:.4g} fF "
            f"| {'not in the lib' if median is None else f'{median:.2f}%'} |")
        if cell["missed"]:
            lines.append(f"| | left out: {len(cell['missed'])} arcs still miss | | | | | | | | |")
    lines += ["", "| Library | Corner | Signoff verdict | Arcs items passed | Kit median (entries) "
              "| Kit median of constraints |", "| --- | --- | --- | --- | --- | --- |"]
    for (library, corner), figures in signoff.items():
        constraints = "none" if figures["constraints"] is None else f"{figures['constraints']:.1f}%"
        lines.append(f"| {kits.find_kit(library).library} | {corner} | {figures['verdict']} | {figures['arcs']} "
                     f"| {figures['median']:.2f}% ({figures['entries']}) | {constraints} |")
    lines += ["", "Signoff's `arcs` check simulates one grid point and one point between grid points of every table. "
              "The largest error of each kind is the table less the slowest side state in ngspice, ranked by its "
              "share of the bound (5% or 2 ps).", "",
              "| Library | Point | Item | Signoff's reading | Error |", "| --- | --- | --- | --- | --- |"]
    for (library, corner), figures in signoff.items():
        for place in ("grid", "between"):
            worst = figures["worst"].get(place)
            if worst is None:
                continue
            item = worst["name"].removesuffix("/between").replace(f"/{corner}/", " ")
            lines.append(f"| {kits.find_kit(library).library} | {'grid point' if place == 'grid' else 'between'} "
                         f"| {item} | {worst['text']} | {worst['error_ps']:+.2f} ps ({worst['error_pct']:+.2f}%) |")

    lines += _constraint_lines(record, lookup)

    transients = sum(cell["transients"] for cell in record["cells"])
    analysis = sum(cell["analysis_s"] for cell in record["cells"])
    lines += [
        "",
        "## CPU time",
        "",
        "ngspice reports its own transient analysis time (`rusage trantime`), which leaves out model loading, "
        "deck parsing and our Python. The ratio of the build's whole CPU time to it is a benchmark, not a "
        "timed test. Our goal for it is 1.2 or less.",
        "",
        "| Transients | CPU time | Transient analysis time | Ratio | Wall time |",
        "| --- | --- | --- | --- | --- |",
        f"| {transients} | {record['cpu_s']:.0f} s | {analysis:.0f} s | {record['cpu_s'] / analysis:.2f} "
        f"| {record['wall_s']:.0f} s on {record['workers']} workers |",
        "",
        "| Library | Cell | Transients | Of them constraint trials | Analysis time |",
        "| --- | --- | --- | --- | --- |",
    ]
    for cell in record["cells"]:
        lines.append(f"| {cell['library']} | {cell['cell'].split('__')[1]} | {cell['transients']} "
                     f"| {cell.get('bisection_steps', 0)} | {cell['analysis_s']:.0f} s |")
    versions = sorted({figures["version"] for figures in signoff.values()})
    return "\n".join(lines).replace("SIGNOFF_VERSION", ", ".join(versions)) + "\n"
