import math
import statistics
from dataclasses import dataclass

import numpy

from ..errors import GistwireError
from ..wire_load import gate

# the least-squares fit needs at least this many nets, as a fanout class of the gate does
FIT_NETS = gate.CLASS_NETS


class CompareError(GistwireError):
    pass


@dataclass
class NetComparison:
    block: str
    twin: str
    role: str
    net: str
    kind: str                   # signal, port, clock or reset
    fanout: int
    pins: int                   # fanout plus the driver
    estimate_fF: float          # OpenSTA on the whole SPEF of the global route
    wire_load_fF: float         # the group that the selector picks for the block, at the net's fanout
    magic_fF: float             # the routing's own capacitance in the top-level extraction


@dataclass
class ClassRow:
    fanouts: str
    nets: int
    estimate_median: float      # median of estimate / Magic
    estimate_quartiles: tuple
    estimate_sums: float        # sum of estimates / sum of Magic
    wire_load_median: float
    wire_load_quartiles: tuple
    wire_load_sums: float


def _ratios(values, reference):
    return [value / actual for value, actual in zip(values, reference)]


def _quartiles(values):
    if len(values) < 2:
        return (values[0], values[0])
    low, _, high = statistics.quantiles(values, n=4, method="inclusive")
    return (low, high)


def class_row(label, nets):
    if not nets:
        raise CompareError(f"fanout class {label} has no net")
    bad = [net.net for net in nets if not (math.isfinite(net.magic_fF) and net.magic_fF > 0)]
    if bad:
        raise CompareError(f"{len(bad)} nets have no positive Magic capacitance, among them {', '.join(bad[:5])}")
    magic = [net.magic_fF for net in nets]
    estimate = _ratios([net.estimate_fF for net in nets], magic)
    wire_load = _ratios([net.wire_load_fF for net in nets], magic)
    return ClassRow(label, len(nets), statistics.median(estimate), _quartiles(estimate),
                    sum(net.estimate_fF for net in nets) / sum(magic), statistics.median(wire_load),
                    _quartiles(wire_load), sum(net.wire_load_fF for net in nets) / sum(magic))


def class_table(nets, with_ports=True):
    """Rows per merged fanout class of the wire-load gate, over its signal and port nets.

    The classes are merged on the nets compared, so a table without port nets can merge further."""
    kinds = gate.GATED_KINDS if with_ports else ("signal",)
    chosen = [net for net in nets if net.kind in kinds]
    if not chosen:
        raise CompareError("no signal or port net to compare")
    table = []
    for low, high in gate.merged_classes([net.fanout for net in chosen]):
        members = [net for net in chosen if net.fanout >= low and (high is None or net.fanout <= high)]
        table.append(class_row(gate.class_label(low, high), members))
    return table


def kind_rows(nets):
    """Clock and reset nets, each kind as a class of its own."""
    rows = []
    for kind in ("clock", "reset"):
        members = [net for net in nets if net.kind == kind]
        if members:
            rows.append(class_row(kind, members))
    return rows


@dataclass
class PinFit:
    a: float                    # per unit of the estimate
    b_fF: float                 # per pin
    nets: int
    median_error: float         # median of (fit - Magic) / Magic over the fitted nets


def fit_pins(nets):
    """Magic = a * estimate + b * pins by least squares on the relative error.

    Each net's equation is divided by its Magic capacitance, so that a short net weighs as much as a
    long one."""
    if len(nets) < FIT_NETS:
        raise CompareError(f"the fit has {len(nets)} nets; it needs at least {FIT_NETS}")
    magic = numpy.array([net.magic_fF for net in nets], dtype=float)
    if not numpy.all(numpy.isfinite(magic) & (magic > 0)):
        raise CompareError("a fitted net has no positive Magic capacitance")
    matrix = numpy.column_stack([[net.estimate_fF for net in nets], [net.pins for net in nets]]) / magic[:, None]
    if numpy.linalg.matrix_rank(matrix) < 2:
        raise CompareError("the fit's nets cannot tell the estimate from the pin count apart")
    (a, b), *_ = numpy.linalg.lstsq(matrix, numpy.ones(len(nets)), rcond=None)
    errors = matrix @ numpy.array([a, b]) - 1
    return PinFit(float(a), float(b), len(nets), float(numpy.median(errors)))


def corrected(nets, pin_fit):
    """The same nets with the estimate replaced by the fit's a * estimate + b * pins."""
    return [NetComparison(net.block, net.twin, net.role, net.net, net.kind, net.fanout, net.pins,
                          pin_fit.a * net.estimate_fF + pin_fit.b_fF * net.pins, net.wire_load_fF, net.magic_fF)
            for net in nets]


# FLAT EXTRACTION AGAINST THE HIERARCHICAL READING
# the median over a block's nets of (flat total less the cells' own pin capacitance) / hierarchical reading
FLAT_LIMIT = 0.01


@dataclass
class FlatAgreement:
    nets: int
    median: float
    sums: float
    lowest: list                # (net, ratio), the three lowest
    highest: list               # (net, ratio), the three highest


def flat_agreement(block, hierarchical, flat):
    """Hold the hierarchical reading of each net to the flat one; both map net -> F.

    A median off 1 by more than FLAT_LIMIT stops the study, because then the reading does not count
    what the routing adds to a net."""
    if not hierarchical or set(hierarchical) != set(flat):
        raise CompareError(f"{block}: the flat and hierarchical readings hold different nets")
    bad = sorted(name for name, value in hierarchical.items() if not (math.isfinite(value) and value > 0))
    if bad:
        raise CompareError(f"{block}: nets with no positive hierarchical reading: {', '.join(bad[:5])}")
    ratios = sorted((flat[name] / hierarchical[name], name) for name in hierarchical)
    median = statistics.median(ratio for ratio, _ in ratios)
    agreement = FlatAgreement(len(ratios), median, sum(flat.values()) / sum(hierarchical.values()),
                              [(name, ratio) for ratio, name in ratios[:3]],
                              [(name, ratio) for ratio, name in ratios[-3:]])
    if abs(median - 1) > FLAT_LIMIT:
        raise CompareError(f"{block}: the flat extraction reads {median - 1:+.2%} against the hierarchical one at "
                           f"the median over {len(ratios)} nets, past {FLAT_LIMIT:.0%}")
    return agreement
