"""The routing's own capacitance per net from the top-level .ext file of Magic's hierarchical extraction.

Magic writes one .ext file per cell. The top-level file holds the routing's nodes with their
capacitance to substrate (node lines, in attofarads at cscale 1), every coupling that involves the
routing or an interaction between cells (cap lines, one per pair of nodes), and the connections of
routing nodes to the cells' pin nodes (merge lines), each with the change of capacitance that the
interaction brings. The cells' own files hold each pin's capacitance in the cell alone, which
Liberty carries, so the wire capacitance leaves them out; only the flat second reading below reads
them, to take the pins off a flat total.

A net is the set of names that merge lines join. Its wire capacitance is the sum of the node
capacitance of its top-level nodes, the capacitance changes of its merge lines, and every cap line
between one of its names and a name outside it, each counted in full.
"""

import math
import shlex
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import GistwireError
from ..nets.names import normalise

# keywords of a .ext file (Magic 8.3, format 8.3) and how many fields each must have at least
KEYWORDS = {"timestamp": 2, "version": 2, "tech": 2, "style": 2, "scale": 4, "resistclasses": 1,
            "node": 7, "substrate": 6, "cap": 4, "merge": 3, "use": 9, "port": 8, "equiv": 3,
            "parameters": 2, "device": 2, "fet": 2, "killnode": 2, "attr": 2, "distance": 4, "resist": 4,
            "abstract": 1, "subcap": 3}


class ExtError(GistwireError):
    pass


@dataclass
class ExtFile:
    path: Path
    nodes: dict = field(default_factory=dict)       # top-level node name -> capacitance to substrate in F
    pieces: dict = field(default_factory=dict)      # top-level node name -> node lines that carry it
    caps: list = field(default_factory=list)        # (name, name, F)
    merges: list = field(default_factory=list)      # (name, name, F change)
    uses: dict = field(default_factory=dict)        # instance -> cell


@dataclass
class WireCapacitance:
    net: str                # normalised DEF net name
    substrate: float        # F, the node lines of its top-level nodes
    adjustment: float       # F, the capacitance changes of its merge lines
    to_nets: float          # F, cap lines to top-level nodes of other nets
    to_cells: float         # F, cap lines to nodes inside cells (hierarchical names)
    nodes: int              # top-level node lines, more than one where the routing joins only through a cell

    @property
    def total(self):
        return self.substrate + self.adjustment + self.to_nets + self.to_cells


def _number(text, path, number, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ExtError(f"{path}:{number}: {text!r} is not a number in {line.strip()!r}")
    return value


def read_ext(path):
    """Parse a .ext file; an unknown keyword, a short line or a number that is not one stops the read."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise ExtError(f"{path}: Magic wrote no such file") from None
    ext = ExtFile(path)
    scale = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = shlex.split(line)
        except ValueError:
            raise ExtError(f"{path}:{number}: unbalanced quotes in {line.strip()!r}") from None
        keyword = fields[0]
        if keyword not in KEYWORDS:
            raise ExtError(f"{path}:{number}: unknown keyword {keyword!r}")
        if len(fields) < KEYWORDS[keyword]:
            raise ExtError(f"{path}:{number}: a {keyword} line needs {KEYWORDS[keyword]} fields: {line.strip()!r}")
        if keyword == "scale":
            scale = _number(fields[2], path, number, line)
            if scale <= 0:
                raise ExtError(f"{path}:{number}: capacitance scale {fields[2]} is not positive")
        elif keyword in ("node", "substrate", "cap", "merge") and scale is None:
            raise ExtError(f"{path}:{number}: {keyword} line before the scale line")
        if keyword == "node":
            # a label on pieces that the top level does not join names each piece; ext2spice joins
            # them by the name, and so does this reader, counting the pieces
            value = _number(fields[3], path, number, line) * scale * 1e-18
            ext.nodes[fields[1]] = ext.nodes.get(fields[1], 0.0) + value
            ext.pieces[fields[1]] = ext.pieces.get(fields[1], 0) + 1
        elif keyword == "cap":
            ext.caps.append((fields[1], fields[2], _number(fields[3], path, number, line) * scale * 1e-18))
        elif keyword == "merge":
            change = _number(fields[3], path, number, line) * scale * 1e-18 if len(fields) > 3 else 0.0
            ext.merges.append((fields[1], fields[2], change))
        elif keyword == "use":
            if fields[2] in ext.uses:
                raise ExtError(f"{path}:{number}: instance {fields[2]} is placed twice")
            ext.uses[fields[2]] = fields[1]
    if scale is None:
        raise ExtError(f"{path}: no scale line, so the file is not a Magic .ext file or was cut short")
    if not ext.nodes:
        raise ExtError(f"{path}: no node line")
    return ext


def _groups(ext):
    """Union of the names that merge lines join; returns name -> representative."""
    parent = {}

    def find(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for name in ext.nodes:
        find(name)
    for first, second, _ in ext.merges:
        low, high = sorted((find(first), find(second)))
        parent[high] = low
    return {name: find(name) for name in list(parent)}


def is_cell_node(name):
    """A node inside a cell is named through its instance, as instance/node."""
    return "/" in name


def wire_capacitance(ext, nets, block):
    """Wire capacitance of each of nets (normalised names) that the extraction must give back.

    A net that no top-level node of the file is named after, or a group of merged nodes that holds
    two of the named nets, stops the study naming the block and the nets."""
    groups = _groups(ext)
    named = {}
    for name in ext.nodes:
        if is_cell_node(name):
            continue
        key = normalise(name)
        if key in nets:
            named.setdefault(groups[name], set()).add(key)
    merged = sorted(sorted(keys) for keys in named.values() if len(keys) > 1)
    if merged:
        raise ExtError(f"{block}: Magic merged nets " + "; ".join(" with ".join(keys) for keys in merged)
                       + f" in {ext.path}")
    group_of = {next(iter(keys)): group for group, keys in named.items()}
    missing = sorted(set(nets) - set(group_of))
    if missing:
        raise ExtError(f"{block}: Magic gave back no node for {len(missing)} nets, among them "
                       f"{', '.join(missing[:5])}, in {ext.path}")

    totals = {group: {"substrate": 0.0, "adjustment": 0.0, "to_nets": 0.0, "to_cells": 0.0, "nodes": 0}
              for group in group_of.values()}
    for name, value in ext.nodes.items():
        entry = totals.get(groups[name])
        if entry is not None:
            entry["substrate"] += value
            entry["nodes"] += ext.pieces[name]
    for first, second, change in ext.merges:
        entry = totals.get(groups[first])
        if entry is not None:
            entry["adjustment"] += change
    routed = {groups[name] for name in ext.nodes if not is_cell_node(name)}
    for first, second, value in ext.caps:
        one, other = groups.get(first, first), groups.get(second, second)
        if one == other:
            continue
        for mine, theirs in ((one, other), (other, one)):
            entry = totals.get(mine)
            if entry is not None:
                # the other end is routing (a net or a rail) or a node that only a cell holds
                entry["to_nets" if theirs in routed else "to_cells"] += value
    return {net: WireCapacitance(net, **totals[group]) for net, group in group_of.items()}


# SECOND READING
def pin_capacitance(ext, pin):
    """A cell's own capacitance on one pin node, from the cell's .ext: its node line and its couplings."""
    if pin not in ext.nodes:
        raise ExtError(f"{ext.path}: the cell has no node {pin}")
    return ext.nodes[pin] + sum(value for first, second, value in ext.caps if pin in (first, second) and first != second)


def flat_totals(ext, nets):
    """Each net's whole capacitance in a flat extraction: its node lines and every coupling from it."""
    totals = {}
    for name, value in ext.nodes.items():
        key = normalise(name)
        if key in nets:
            totals[key] = totals.get(key, 0.0) + value
    missing = sorted(set(nets) - set(totals))
    if missing:
        raise ExtError(f"{ext.path}: the flat extraction has no node for {len(missing)} nets, among them "
                       f"{', '.join(missing[:5])}")
    for first, second, value in ext.caps:
        one, other = normalise(first), normalise(second)
        if one == other:
            continue
        for key in (one, other):
            if key in totals:
                totals[key] += value
    return totals
