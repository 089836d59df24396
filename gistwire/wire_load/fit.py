import math
from collections import defaultdict
from dataclasses import dataclass, field

import numpy

from ..nets.designs import DESIGNS
from ..nets.estimator import NET, PREFIX, SEGMENT
from ..nets.names import normalise
from . import forms
from .forms import ENTRY_NETS
from .gate import repoint
from .model import WireLoad, WireLoadError, WireLoads
from .select import rows_for

CLASS_COUNT = 3
GROUP_NAMES = {2: ("gistwire_small", "gistwire_large"),
               3: ("gistwire_small", "gistwire_medium", "gistwire_large")}
FIT_KINDS = ("signal", "port")
SLOPE_NETS = 10         # nets behind the slope
END_FACTOR = 10         # the last row ends at this times the largest training area


@dataclass(frozen=True)
class BlockArea:
    design: str
    size: int
    area: float         # um2, sum of the Liberty cell areas

    @property
    def label(self):
        return f"{self.design} {self.size}"


@dataclass
class FittedGroup:
    """A class's fit: the group when every count is met, otherwise the reason it is not written."""
    name: str
    blocks: list
    nets: int
    counts: dict        # training nets per fanout
    group: WireLoad | None = None
    entries: list = field(default_factory=list)
    slope_nets: int = 0
    reason: str | None = None
    form: str = "a"
    surface: forms.Surface | None = None


# AREA CLASSES

def geometric_mean(values):
    return math.exp(sum(math.log(value) for value in values) / len(values))


def area_classes(blocks, count=CLASS_COUNT):
    """Training blocks split by area into count classes of equal size, and the row bounds between them.

    Each bound is the geometric mean of the largest area below it and the smallest above it, the first
    row starts at 0 and the last ends at END_FACTOR times the largest training area. A mean over all the
    blocks of the two classes can fall below the largest block of the lower class where that class
    spreads wide (hd uart_fifo 8 at 7682 um2 beside four blocks under 4600 um2)."""
    if count not in GROUP_NAMES:
        raise WireLoadError(f"{count} area classes; the fit takes {' or '.join(map(str, GROUP_NAMES))}")
    blocks = sorted(blocks, key=lambda block: (block.area, block.design, block.size))
    if len(blocks) < count or len(blocks) % count:
        raise WireLoadError(f"{len(blocks)} training blocks cannot form {count} classes of equal size")
    if any(not block.area > 0 for block in blocks):
        raise WireLoadError("a training block has no area: " + ", ".join(block.label for block in blocks
                                                                          if not block.area > 0))
    per_class = len(blocks) // count
    classes = [blocks[index:index + per_class] for index in range(0, len(blocks), per_class)]
    designs = {block.design for block in blocks}
    for number, members in enumerate(classes, 1):
        if {block.design for block in members} != designs:
            raise WireLoadError(f"area class {number} ({', '.join(block.label for block in members)}) does not pool "
                                f"every training design ({', '.join(sorted(designs))})")
    bounds = [0.0]
    bounds += [math.sqrt(lower[-1].area * upper[0].area) for lower, upper in zip(classes, classes[1:])]
    bounds.append(END_FACTOR * blocks[-1].area)
    rows = rows_for(bounds, GROUP_NAMES[count])
    for row, members in zip(rows, classes):
        for block in members:
            if not row.minimum <= block.area < row.maximum:
                raise WireLoadError(f"training block {block.label} ({block.area:g} um2) lies outside its class row "
                                    f"[{row.minimum:g}, {row.maximum:g})")
    return classes, bounds


def held_out_map(bounds, held_out):
    """The held-out blocks that each class row selects; a class that none selects stops the fit."""
    selected = [[] for _ in bounds[1:]]
    for block in held_out:
        for index, (low, high) in enumerate(zip(bounds, bounds[1:])):
            if low <= block.area < high:
                selected[index].append(block)
                break
        else:
            raise WireLoadError(f"held-out block {block.label} ({block.area:g} um2) lies past the last row, which "
                                f"ends at {bounds[-1]:g} um2")
    empty = [index for index, blocks in enumerate(selected) if not blocks]
    if empty:
        rows = "; ".join(f"class {index + 1} [{bounds[index]:g}, {bounds[index + 1]:g}) um2" for index in empty)
        areas = ", ".join(f"{block.label} {block.area:g} um2" for block in held_out)
        raise WireLoadError(f"no held-out block selects {rows}; held-out areas: {areas}")
    return selected


# GROUP FIT

def check_training(rows):
    """Stop on any net of a held-out design, naming its block."""
    for row in rows:
        if row.role != "training" or DESIGNS.get(row.design, ("training",))[0] != "training":
            raise WireLoadError(f"held-out block {row.design} {row.size} {row.twin} in the fit's input "
                                f"(net {row.net})")


def fit_group(name, rows, area_per_um, form="a", surface=None, class_area=None):
    """capacitance and resistance per um, fanout_length, slope and area of one class's nets by one form.

    rows are the class's signal and port nets. Forms (a) to (c) stand an entry only at a fanout with
    ENTRY_NETS nets and take the slope over the nets from half the last entry on. Forms (d) and (e)
    write the power law at every fanout up to the last entry of (b), with its own slope there; (e)
    takes the twin's surface, evaluated at class_area."""
    if form not in forms.FORMS:
        raise WireLoadError(f"form {form!r} is not one of {', '.join(forms.FORMS)}")
    check_training(rows)
    unloaded = [row.net for row in rows if row.fanout < 1]
    if unloaded:
        raise WireLoadError(f"group {name}: nets with no load cannot be fitted: {', '.join(unloaded[:5])}")
    counts = dict(sorted(_count(row.fanout for row in rows).items()))
    fitted = FittedGroup(name, [], len(rows), counts, form=form)
    length = sum(row.length_um for row in rows)
    if not rows or not length > 0:
        fitted.reason = f"{len(rows)} nets with {length:g} um of global route"
        return fitted
    capacitance = forms.design_ratio(rows, lambda row: row.wire_capacitance_fF * 1e-15)
    resistance = forms.design_ratio(rows, lambda row: row.resistance_ohm)
    if not (math.isfinite(capacitance) and capacitance > 0 and math.isfinite(resistance) and resistance > 0):
        raise WireLoadError(f"group {name}: {capacitance * 1e15:g} fF/um and {resistance:g} ohm/um from "
                            f"{len(rows)} nets and {length:g} um; every net needs a wire capacitance, a "
                            f"resistance and a finite length")

    # ENTRIES
    try:
        if form == "a":
            fitted.entries = forms.pooled_entries(rows)
        else:
            fitted.entries = forms.weighted_entries(rows)
        if form == "c":
            fitted.entries = forms.pooled_violators(fitted.entries)
        if not fitted.entries:
            needs = f"{ENTRY_NETS} nets" + ("" if form == "a" else f" from {forms.ENTRY_DESIGNS} designs")
            fitted.reason = f"no fanout has {needs} (counts {_counts_text(counts)})"
            return fitted
        if form in ("d", "e"):
            last = fitted.entries[-1].fanout
            if form == "d":
                surface = forms.power_law(fitted.entries, f"group {name}")
                class_area = 1.0
            elif surface is None or class_area is None:
                raise WireLoadError(f"group {name}: form (e) needs the twin's surface and the class area")
            fitted.surface = surface
            fitted.entries = forms.power_entries(rows, surface, class_area, last)
    except WireLoadError as error:
        if form not in ("d", "e"):
            raise
        fitted.reason = str(error)
        return fitted

    # SLOPE
    last = fitted.entries[-1].fanout
    if form in ("d", "e"):
        slope = surface.slope(last, class_area) / capacitance
        fitted.slope_nets = sum(1 for row in rows if row.fanout >= last / 2)
    else:
        tail = [row for row in rows if row.fanout >= last / 2]
        fitted.slope_nets = len(tail)
        if len(tail) < SLOPE_NETS or len({row.fanout for row in tail}) < 2:
            fitted.reason = (f"{len(tail)} nets at fanouts {sorted({row.fanout for row in tail})} for the slope "
                             f"from fanout {last / 2:g}; it needs {SLOPE_NETS} nets at two fanouts or more")
            return fitted
        slope = float(numpy.polyfit([row.fanout for row in tail],
                                    [row.wire_capacitance_fF * 1e-15 / capacitance for row in tail], 1)[0])

    fitted.group = WireLoad(name, capacitance, resistance, slope, area_per_um,
                            tuple((entry.fanout, entry.capacitance / capacitance) for entry in fitted.entries))
    return fitted


@dataclass
class ClassFit:
    """One form fitted to every area class of a set of training blocks."""
    form: str
    classes: list
    bounds: list
    groups: list            # FittedGroup per class
    class_areas: dict       # group name -> um2
    surface: forms.Surface | None = None


def fit_classes(blocks, rows_by_block, form, layers, widths, count=CLASS_COUNT):
    """Area classes of blocks and one group per class by form.

    rows_by_block holds the signal and port nets of each (design, size), and layers the global-route
    length per routing layer of those nets."""
    classes, bounds = area_classes(blocks, count)
    names = GROUP_NAMES[len(classes)]
    class_areas = {name: geometric_mean([block.area for block in members]) for name, members in zip(names, classes)}
    for block in blocks:
        check_training(rows_by_block[block.design, block.size])

    surface, surface_error = None, None
    if form == "e":
        points = defaultdict(list)
        for block in blocks:
            points[block.design] += forms.block_points(rows_by_block[block.design, block.size], block.area)
        try:
            surface = forms.power_surface(points)
        except WireLoadError as error:
            surface_error = str(error)

    groups = []
    for name, members in zip(names, classes):
        class_rows = [row for block in members for row in rows_by_block[block.design, block.size]]
        totals = defaultdict(float)
        for block in members:
            for layer, length in layers[block.design, block.size].items():
                totals[layer] += length
        if surface_error:
            group = FittedGroup(name, [], len(class_rows), dict(sorted(_count(row.fanout for row in class_rows).items())),
                                reason=surface_error, form=form)
        else:
            group = fit_group(name, class_rows, area_per_um(totals, widths), form, surface, class_areas[name])
        group.blocks = [block.label for block in members]
        groups.append(group)
    return ClassFit(form, classes, bounds, groups, class_areas, surface)


def candidate_loads(class_fit, selection):
    """Every fitted group, with each unfitted class's row naming its nearest fitted group."""
    names = [group.name for group in class_fit.groups]
    made = [group.group for group in class_fit.groups if group.group is not None]
    if not made:
        return WireLoads((), None, (), None)
    rows = repoint(rows_for(class_fit.bounds, names), [group.name for group in made], class_fit.class_areas)
    return WireLoads(tuple(made), selection, rows, rows[0].group)


def _count(values):
    counts = defaultdict(int)
    for value in values:
        counts[value] += 1
    return counts


def _counts_text(counts):
    return ", ".join(f"{fanout}: {number}" for fanout, number in counts.items())


# LAYER MIX

def segment_lengths(log):
    """Global-route segment length per routing layer index, in um, per normalised net name.

    Read from the estimator's debug lines, which print each routed segment with its layer."""
    nets, net = {}, None
    for line in log.splitlines():
        if not line.startswith(PREFIX):
            continue
        text = line[len(PREFIX):].strip()
        if match := NET.match(text):
            net = nets.setdefault(normalise(match.group(1)), defaultdict(float))
        elif match := SEGMENT.match(text):
            if net is None:
                raise WireLoadError(f"estimator segment before any net: {text!r}")
            net[int(match.group(2))] += float(match.group(1))
    if not nets:
        raise WireLoadError("the log holds no estimator debug line")
    return nets


def area_per_um(layer_lengths, widths):
    """Wire area per um of route: the width of each routing layer weighted by its length."""
    total = sum(layer_lengths.values())
    if not total > 0:
        raise WireLoadError("the class's nets have no routed segment")
    unknown = sorted(set(layer_lengths) - set(widths))
    if unknown:
        raise WireLoadError(f"routing layer index {unknown} has no width")
    return sum(length * widths[layer] for layer, length in layer_lengths.items()) / total
