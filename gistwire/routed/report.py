import statistics
from pathlib import Path

from ..errors import GistwireError

# the held-out blocks' Magic figures were first read while the reader was written, before any commit of it
FIRST_READ = "an uncommitted run on 0415e6f (2026-12-21), while the .ext reader was written"


def _ratio(value):
    return f"{value:.2f}"


def _class_lines(rows):
    lines = ["| Fanout | Nets | Estimate / Magic, median | Interquartile range | Ratio of sums | "
             "Wire load / Magic, median | Interquartile range | Ratio of sums |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row['fanouts']} | {row['nets']} | {_ratio(row['estimate_median'])} | "
                     f"{_ratio(row['estimate_quartiles'][0])} to {_ratio(row['estimate_quartiles'][1])} | "
                     f"{_ratio(row['estimate_sums'])} | {_ratio(row['wire_load_median'])} | "
                     f"{_ratio(row['wire_load_quartiles'][0])} to {_ratio(row['wire_load_quartiles'][1])} | "
                     f"{_ratio(row['wire_load_sums'])} |")
    return lines


def _label(block):
    design, size, twin = block["design"], block["size"], block["twin"]
    return f"{design} {size} ({twin}, {block['role']})"


def _blocks_section(record):
    layers = list(record["blocks"][0]["detailed_um"])
    lines = ["## Blocks", "",
             "| Block | Role | Instances, taps included | Area (um2) | Nets | Violations left | Iterations | Detailed route (s) | "
             "OpenROAD in all (s) | Magic (s) | Wire-load group |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for block in record["blocks"]:
        lines.append(f"| {block['block']} | {block['role']} | {block['cells']} | {block['area_um2']:.0f} | "
                     f"{block['nets']} | {block['violations']} | {block['iterations']} | {block['route_s']:.0f} | "
                     f"{block['openroad_s']:.0f} | {block['magic_s']:.0f} | {block['group']} |")
    lines += ["", "Route length per layer, global route (segments without pin stubs, from the estimator's "
              "debug lines) against detailed route (OpenROAD's count after the last iteration), in um:", "",
              "| Block | " + " | ".join(layers) + " | All | Global / detailed |",
              "| --- | " + " | ".join("---" for _ in layers) + " | --- | --- |"]
    for block in record["blocks"]:
        cells = [f"{block['global_um'][layer]:.0f} / {block['detailed_um'][layer]:.0f}" for layer in layers]
        global_total, detailed_total = sum(block["global_um"].values()), sum(block["detailed_um"].values())
        lines.append(f"| {block['block']} | " + " | ".join(cells) + f" | {global_total:.0f} / {detailed_total:.0f} | "
                     f"{global_total / detailed_total:.2f} |")
    return lines + [""]


def _parts_section(record):
    lines = ["## Where Magic puts a net's capacitance", "",
             "Sums over every net of the block, in fF. The substrate part is the routing's node lines and the "
             "adjustment is the change that the top level's merge lines make where routing meets a cell. "
             "Couplings to nets hold the rails, and couplings to cells are to nodes that only a cell holds. A net "
             "in pieces has more than one node line at the top level, joined through a cell or by its name.", "",
             "| Block | Substrate | Merge adjustment | To nets and rails | To cell nodes | Total | Nets in pieces |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for block in record["blocks"]:
        parts = block["magic_parts_fF"]
        lines.append(f"| {block['block']} | {parts['substrate']:.1f} | {parts['adjustment']:.1f} | "
                     f"{parts['to_nets']:.1f} | {parts['to_cells']:.1f} | {sum(parts.values()):.1f} | "
                     f"{block['split_nets']} |")
    return lines + [""]


def _flat_section(record):
    lines = ["## Flat extraction against the hierarchical reading", "",
             "Magic also extracted a flattened copy of each block. There a net's total holds its cells' own pin "
             "capacitance, which the cells' .ext files of the hierarchical run give, so the flat total less those "
             "pins is a second reading of the wire capacitance. The study stops when the median of its ratio to "
             "the hierarchical reading is more than 1% off 1 on a block.", "",
             "| Block | Nets | Flat / hierarchical, median | Ratio of sums | Lowest | Highest | Flat Magic (s) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for block in record["blocks"]:
        flat = block["flat"]
        lowest = ", ".join(f"{name} {ratio:.2f}" for name, ratio in flat["lowest"])
        highest = ", ".join(f"{name} {ratio:.2f}" for name, ratio in flat["highest"])
        lines.append(f"| {block['block']} | {flat['nets']} | {flat['median']:.4f} | {flat['sums']:.4f} | {lowest} | "
                     f"{highest} | {block['flat_s']:.0f} |")
    return lines + [""]


def _straight_section(record):
    lines = ["## Straight two-pin nets", "",
             "A net with two pins whose routing is one straight wire, against the fitted layer coefficients of "
             "`rc/sky130_nom.csv`: the wire alone (area and fringe) and the wire between two neighbours at "
             "minimum spacing along its length (area, shielded fringe and coupling on both long sides). Vias, "
             "the cells below and other layers are in neither figure, so a short net, whose via pads and pins "
             "weigh most, can read above both. The longest straight net of each training block is recorded in "
             "`tests/cases/routed_straight_nets.csv`, where a unit test holds it between the two figures.", "",
             "| Block | Layer | Nets | Median length (um) | Magic / alone, median | Magic / two neighbours, median | "
             "Below alone | Above two neighbours |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for block in record["blocks"]:
        for layer in sorted({net["layer"] for net in block["straight"]}):
            nets = [net for net in block["straight"] if net["layer"] == layer]
            lines.append(
                f"| {block['block']} | {layer} | {len(nets)} | {statistics.median(n['length_um'] for n in nets):.2f} | "
                f"{statistics.median(n['magic_fF'] / n['alone_fF'] for n in nets):.2f} | "
                f"{statistics.median(n['magic_fF'] / n['two_neighbours_fF'] for n in nets):.2f} | "
                f"{sum(1 for n in nets if n['magic_fF'] < n['alone_fF'])} | "
                f"{sum(1 for n in nets if n['magic_fF'] > n['two_neighbours_fF'])} |")
    return lines + [""]


def write_report(path, record):
    if not record.get("blocks") or not record.get("twins"):
        raise GistwireError("the study's record holds no block")
    tools = record["tools"]
    lines = [
        "# Routed nets against Magic",
        "",
        f"Generated by `python3 -m gistwire routed-nets` at commit {record['commit']} on {record['date']}, with "
        f"OpenROAD {tools['openroad']} and Magic {tools['magic']}, from the net statistics of commit "
        f"{record['nets_commit']}. The study took {record['step_s']:.0f} s.",
        "",
        "Each block was placed and globally routed again exactly as the net statistics ran it (its raw SPEF "
        "is byte-identical to theirs), then detail-routed by `detailed_route` on one thread with at most "
        f"{record['end_iteration']} iterations, with the power grid in place. Magic read the routed DEF over the "
        "cells' own GDS layouts and extracted it hierarchically with coupling on and resistance off. A net's "
        "wire capacitance is what the top-level extraction adds to it: its node lines, its merge adjustments "
        "and every coupling from it to another node, in full. The cells' own pin capacitance is left out, "
        "because Liberty carries it.",
        "",
        "The estimate is OpenSTA's wire capacitance on the whole SPEF of the global route, as the net "
        "statistics record it. The wire load is the group that our selector picks for the block's area among "
        "the chosen form's candidate groups, at the net's fanout. No group is written into the library yet, "
        "so the candidates stand in for it. Ratios are per net, and fanout classes follow the wire-load "
        "gate's classes and merging rule on the nets compared.",
        "",
        f"The held-out blocks' Magic figures were first read by {FIRST_READ}. The pin fit below reads the "
        "training blocks alone, and no bound or form of the wire-load step reads this study.",
        "",
    ]
    lines += _blocks_section(record)
    lines += ["## Wire capacitance by fanout class", ""]
    for block in record["blocks"]:
        part = record["twins"][block["twin"]]["blocks"][block["block"]]
        lines += [f"### {_label(block)}", "", "Signal and port nets:", ""]
        lines += _class_lines(part["with_ports"]) + ["", "Signal nets without port nets:", ""]
        lines += _class_lines(part["without_ports"]) + [""]
        if part["other_kinds"]:
            lines += ["Clock and reset nets:", ""] + _class_lines(part["other_kinds"]) + [""]
    lines += ["## A term per pin", "",
              "Per twin, Magic = a x estimate + b x pins is fitted by least squares on the relative error over the "
              "training block's signal and port nets, where pins counts the fanout and the driver. The held-out "
              "block's classes after it are below. This is a figure for the next design step and no model is "
              "written from it. Least squares on relative error punishes an estimate above Magic more than one "
              "below it by the same factor, so where the ratios spread as widely as here the fit sits below "
              "most nets, and its median error is negative.", "",
              "| Twin | a | b (fF per pin) | Nets | Median error of the fit |", "| --- | --- | --- | --- | --- |"]
    for twin, part in record["twins"].items():
        fit = part["fit"]
        lines.append(f"| {twin} | {fit['a']:.4f} | {fit['b_fF']:.4f} | {fit['nets']} | {fit['median_error']:+.1%} |")
    lines.append("")
    for twin, part in record["twins"].items():
        held = [block for block in record["blocks"] if block["twin"] == twin and block["role"] == "held out"]
        lines += [f"### {held[0]['block'] if held else twin} after the fit of {twin}", "",
                  "Signal and port nets (the estimate columns hold the fitted estimate):", ""]
        lines += _class_lines(part["corrected"]["with_ports"]) + ["", "Signal nets without port nets:", ""]
        lines += _class_lines(part["corrected"]["without_ports"]) + [""]
    lines += _parts_section(record)
    lines += _flat_section(record)
    lines += _straight_section(record)
    lines += ["## Not run", "",
              "- Resistance: Magic ran with resistance off, so no net's resistance is compared.",
              "- The other sizes of both designs, the other five designs, and the ss and ff RC corners.",
              "- A correction of the estimate or of the wire loads: the figures above are for designing one.", ""]
    Path(path).write_text("\n".join(lines))
