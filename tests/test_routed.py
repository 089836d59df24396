import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from gistwire.kits import KitError
from gistwire.nets.designs import Block
from gistwire.routed import compare, ext, straight
from gistwire.routed.route import RouteError, read_log
from gistwire.routed.run import study_blocks

ROOT = Path(__file__).resolve().parents[1]
LAYERS = ["li1", "met1", "met2", "met3", "met4", "met5"]


def net(estimate, pins, magic, kind="signal", fanout=None, wire_load=1.0):
    fanout = pins - 1 if fanout is None else fanout
    return compare.NetComparison("block", "hd", "training", f"n{estimate}_{pins}", kind, fanout, pins, estimate,
                                 wire_load, magic)


# LEAST-SQUARES FIT
def test_fit_gives_back_known_terms():
    nets = [net(estimate, pins, 0.45 * estimate + 0.3 * pins)
            for estimate, pins in zip([0.8, 1.5, 2.2, 3.1, 4.0, 5.5, 7.2, 9.0, 12.0, 15.0, 20.0],
                                      [2, 2, 3, 2, 4, 3, 5, 6, 9, 4, 17])]
    fit = compare.fit_pins(nets)
    assert fit.a == pytest.approx(0.45, rel=1e-9)
    assert fit.b_fF == pytest.approx(0.3, rel=1e-9)
    assert fit.nets == 11
    assert fit.median_error == pytest.approx(0.0, abs=1e-9)


def test_fit_minimises_the_relative_error():
    # an absolute least-squares fit lets the long net decide; the relative one must do better on its own measure
    nets = [net(estimate, 2 + estimate % 3, 0.5 * estimate + 0.2 * (2 + estimate % 3)) for estimate in range(1, 10)]
    nets.append(net(100.0, 2, 30.0))

    def relative(a, b):
        return sum(((a * item.estimate_fF + b * item.pins - item.magic_fF) / item.magic_fF) ** 2 for item in nets)

    fit = compare.fit_pins(nets)
    best = relative(fit.a, fit.b_fF)
    for step_a, step_b in ((1e-3, 0), (-1e-3, 0), (0, 1e-3), (0, -1e-3)):
        assert relative(fit.a + step_a, fit.b_fF + step_b) > best
    matrix = numpy.array([[item.estimate_fF, item.pins] for item in nets])
    absolute = numpy.linalg.lstsq(matrix, numpy.array([item.magic_fF for item in nets]), rcond=None)[0]
    assert relative(*absolute) > 1.5 * best


@pytest.mark.parametrize("count", [1, compare.FIT_NETS - 1])
def test_fit_with_too_few_nets_fails(count):
    nets = [net(1.0 + index, 2 + index % 3, 1.0 + 0.4 * index) for index in range(count)]
    with pytest.raises(compare.CompareError, match="needs at least"):
        compare.fit_pins(nets)


def test_fit_at_the_net_limit_runs():
    nets = [net(1.0 + index, 2 + index % 3, 1.0 + 0.4 * index) for index in range(compare.FIT_NETS)]
    assert compare.fit_pins(nets).nets == compare.FIT_NETS


def test_fit_that_cannot_separate_the_terms_fails():
    nets = [net(0.5 * pins, pins, 0.4 * pins) for pins in range(2, 14)]
    with pytest.raises(compare.CompareError, match="cannot tell"):
        compare.fit_pins(nets)


# CLASS TABLES
def test_class_row_by_hand():
    # ratios 2, 1 and 4: median 2, ratio of sums (2 + 3 + 4) / (1 + 3 + 1) = 1.8
    nets = [net(2.0, 2, 1.0, wire_load=0.5), net(3.0, 2, 3.0, wire_load=6.0), net(4.0, 2, 1.0, wire_load=1.0)]
    row = compare.class_row("1", nets)
    assert row.estimate_median == pytest.approx(2.0)
    assert row.estimate_sums == pytest.approx(9.0 / 5.0)
    assert row.estimate_quartiles == pytest.approx((1.5, 3.0))
    assert row.wire_load_median == pytest.approx(1.0)
    assert row.wire_load_sums == pytest.approx(7.5 / 5.0)


def test_class_row_with_no_magic_capacitance_fails():
    with pytest.raises(compare.CompareError, match="no positive Magic"):
        compare.class_row("1", [net(1.0, 2, 1.0), net(1.0, 2, 0.0)])


def test_class_table_merges_as_the_gate_does():
    nets = [net(1.0, 2, 1.0, fanout=1) for _ in range(12)] + [net(1.0, 3, 2.0, fanout=2) for _ in range(9)]
    # the empty classes above merge down as well, so the last class is open-ended
    assert [row.fanouts for row in compare.class_table(nets)] == ["1+"]
    ports = [net(1.0, 3, 2.0, kind="port", fanout=2)] * 2
    assert [(row.fanouts, row.nets) for row in compare.class_table(nets + ports)] == [("1", 12), ("2+", 11)]
    assert [(row.fanouts, row.nets) for row in compare.class_table(nets + ports, with_ports=False)] == [("1+", 21)]


def test_clock_and_reset_stay_out_of_the_classes():
    nets = [net(1.0, 2, 1.0, fanout=1) for _ in range(10)] + [net(9.0, 20, 3.0, kind="clock", fanout=19)]
    assert [row.nets for row in compare.class_table(nets)] == [10]
    assert [(row.fanouts, row.nets) for row in compare.kind_rows(nets)] == [("clock", 1)]


# DETAILED ROUTE LOG
def route_log(counts, met1=(5520, 5194)):
    lines = ["[DEBUG EST-est_rc] net a", "[DEBUG EST-est_rc] a:1 -> a:2 12.5u layer=2 r=1 c=2",
             "[DEBUG EST-est_rc] net b", "[DEBUG EST-est_rc] a:1 -> a:2 7.5u layer=2 r=1 c=2",
             "[DEBUG EST-est_rc] a:1 -> a:2 4u layer=4 r=1 c=2",
             "gistwire: done", "gistwire: detailed route begins 1000"]
    for count, length in zip(counts, met1):
        lines += [f"[INFO DRT-0199]   Number of violations = {count}.", "Total wire length = 1 um."]
        lines += [f"Total wire length on LAYER {layer} = {length if layer == 'met1' else 10} um." for layer in LAYERS]
    lines += ["gistwire: detailed route ends 571500", "gistwire: routed"]
    return "\n".join(lines)


@pytest.mark.parametrize("counts", [(176, 0), (0, 176)])
def test_route_log_takes_the_last_iteration(counts):
    routed = read_log(Block("uart_fifo", 8, "hd"), route_log(counts), LAYERS)
    assert routed.violations == counts[-1]
    assert routed.iterations == 2
    assert routed.detailed_um["met1"] == 5194
    assert routed.route_s == pytest.approx(570.5)
    assert routed.global_um == {"li1": 0.0, "met1": 20.0, "met2": 0.0, "met3": 4.0, "met4": 0.0, "met5": 0.0}


def test_route_log_without_the_routed_mark_fails():
    with pytest.raises(RouteError, match="before writing the routed DEF"):
        read_log(Block("uart_fifo", 8, "hd"), route_log((0,)).replace("gistwire: routed", ""), LAYERS)


def test_route_log_without_a_violation_count_fails():
    text = "\n".join(line for line in route_log((3, 0)).splitlines() if "DRT-0199" not in line)
    with pytest.raises(RouteError, match="no violation count"):
        read_log(Block("uart_fifo", 8, "hd"), text, LAYERS)


def test_route_log_missing_a_layer_fails():
    text = "\n".join(line for line in route_log((3, 0)).splitlines() if "LAYER met4" not in line)
    with pytest.raises(RouteError, match="routing layers"):
        read_log(Block("uart_fifo", 8, "hd"), text, LAYERS)


# STRAIGHT NETS
def test_hand_capacitance_of_a_met2_wire():
    table = straight.read_csv(straight.RC_TABLE)
    width, alone, two = straight.hand_capacitance("met2", 10.0, table)
    row = table["met2"]
    area, fringe = float(row["area_capacitance_aF_per_um2"]), float(row["fringe_capacitance_aF_per_um"])
    coupling, shielded = float(row["coupling_capacitance_aF_per_um"]), float(row["shielded_fringe_aF_per_um"])
    # drawn 10.14 um by 0.14 um
    assert width == pytest.approx(0.14)
    assert alone == pytest.approx((area * 0.14 * 10.14 + fringe * 20.56) / 1000)
    assert two == pytest.approx((area * 0.14 * 10.14 + (shielded + coupling) * 20.28 + fringe * 0.28) / 1000)
    # about 0.78 and 3.1 fF, so a factor of 2 in either shows
    assert 0.7 < alone < 0.85 and 2.9 < two < 3.3


def test_hand_capacitance_of_an_unknown_layer_fails():
    with pytest.raises(straight.StraightError, match="no fitted coefficients"):
        straight.hand_capacitance("via2", 10.0, straight.read_csv(straight.RC_TABLE))


DEF_TEXT = """VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
NETS 3 ;
    - a ( u1 Y ) ( u2 A ) + USE SIGNAL
      + ROUTED met2 ( 1000 2000 ) ( * 12000 )
      NEW li1 ( 1000 2000 ) L1M1_PR_MR
      NEW met1 ( 1000 12000 ) M1M2_PR ;
    - b ( u1 A ) ( u3 A ) + USE SIGNAL
      + ROUTED met1 ( 1000 2000 ) ( 3000 * )
      NEW met1 ( 3000 2000 ) ( * 4000 ) ;
    - c ( u2 Y ) ( u3 B ) ( u4 B ) + USE SIGNAL
      + ROUTED met1 ( 0 0 ) ( 5000 * ) ;
END NETS
END DESIGN
"""


def test_straight_nets_of_a_small_def(tmp_path):
    path = tmp_path / "case.def"
    path.write_text(DEF_TEXT)

    class Wire:
        total = 1.5e-15

    found = straight.straight_nets("case", path, {"a": Wire(), "b": Wire(), "c": Wire()})
    assert [(item.net, item.layer, item.length_um, item.vias) for item in found] == [("a", "met2", 10.0, 2)]
    assert found[0].magic_fF == pytest.approx(1.5)


def test_straight_net_without_magic_figure_fails(tmp_path):
    path = tmp_path / "case.def"
    path.write_text(DEF_TEXT)
    with pytest.raises(straight.StraightError, match="no Magic figure"):
        straight.straight_nets("case", path, {})


def test_def_without_nets_fails(tmp_path):
    path = tmp_path / "case.def"
    path.write_text(DEF_TEXT.replace("END NETS", ""))
    with pytest.raises(straight.StraightError, match="no NETS section"):
        straight.straight_nets("case", path, {})


# KIT NAMES
def test_study_blocks_are_one_training_and_one_held_out_per_twin():
    blocks = study_blocks(["hd", "sky130_fd_sc_hdll"])
    assert [(block.name, block.role) for block in blocks] == [
        ("uart_fifo_8_hd", "training"), ("crc_alu_16_hd", "held out"),
        ("uart_fifo_8_hdll", "training"), ("crc_alu_16_hdll", "held out")]


def test_nokit_fails_and_lists_the_known_names(tmp_path):
    with pytest.raises(KitError, match="known: hd"):
        study_blocks(["nokit"])
    result = subprocess.run([sys.executable, "-m", "gistwire", "routed-nets", "--library", "nokit",
                             "--build", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "unknown kit or library 'nokit'" in result.stderr and "hdll (sky130_fd_sc_hdll" in result.stderr


# TOP-LEVEL EXTRACTION
EXT_TEXT = """timestamp 1
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
node "a" 10 100.0 0 0 m1 0 0
node "m1_5_5#" 3 20.0 5 5 m1 0 0
node "b" 10 50.0 0 9 m1 0 0
node "b" 10 30.0 0 20 m2 0 0
substrate "VSUBS" 0 0 -1 -1 space 0 0
use cell u1 1 0 0 0 1 0
use cell u2 1 0 10 0 1 0
merge "u1/A" "a" -40.0 0 0
merge "u2/Y" "m1_5_5#"
merge "u2/Y" "a" -5.0
cap "a" "b" 7.0
cap "m1_5_5#" "u1/x" 2.0
cap "u1/A" "u2/Y" 9.0
cap "b" "u2/z" 1.5
cap "u1/A" "b" 0.5
"""


def write_ext(tmp_path, text=EXT_TEXT):
    path = tmp_path / "top.ext"
    path.write_text(text)
    return path


def test_wire_capacitance_by_hand(tmp_path):
    wires = ext.wire_capacitance(ext.read_ext(write_ext(tmp_path)), {"a", "b"}, "case")
    # a joins m1_5_5# through the cells: 100 + 20 aF of node, -45 aF of merges, 7 + 0.5 aF to b, 2 aF to a cell node
    assert wires["a"].substrate == pytest.approx(120e-18)
    assert wires["a"].adjustment == pytest.approx(-45e-18)
    assert wires["a"].to_nets == pytest.approx(7.5e-18)
    assert wires["a"].to_cells == pytest.approx(2e-18)
    assert wires["a"].total == pytest.approx(84.5e-18)
    assert wires["a"].nodes == 2
    # b is written in two pieces that share its name
    assert wires["b"].substrate == pytest.approx(80e-18)
    assert wires["b"].total == pytest.approx(80e-18 + 7.5e-18 + 1.5e-18)
    assert wires["b"].nodes == 2


def test_merged_nets_fail(tmp_path):
    path = write_ext(tmp_path, EXT_TEXT + 'merge "u2/Y" "b"\n')
    with pytest.raises(ext.ExtError, match="merged nets a with b"):
        ext.wire_capacitance(ext.read_ext(path), {"a", "b"}, "case")


def test_missing_net_fails(tmp_path):
    with pytest.raises(ext.ExtError, match="no node for 1 nets, among them c"):
        ext.wire_capacitance(ext.read_ext(write_ext(tmp_path)), {"a", "b", "c"}, "case")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('cap "a" "b" 7.0', 'cap "a" "b" seven'), "not a number"),
    (lambda text: text.replace("scale 1000 1 500000\n", ""), "before the scale line"),
    (lambda text: text + "wire a b\n", "unknown keyword"),
    (lambda text: text + 'cap "a"\n', "needs 4 fields"),
    (lambda text: text + 'node "c\n', "unbalanced quotes"),
])
def test_garbled_ext_fails(tmp_path, change, message):
    with pytest.raises(ext.ExtError, match=message):
        ext.read_ext(write_ext(tmp_path, change(EXT_TEXT)))


def test_missing_ext_fails(tmp_path):
    with pytest.raises(ext.ExtError, match="wrote no such file"):
        ext.read_ext(tmp_path / "top.ext")


# ONE STRAIGHT NET OF EACH TRAINING BLOCK
def test_straight_net_of_a_routed_block_lies_between_the_hand_figures():
    """Magic's reading of the longest straight two-pin net of each training block, recorded by the study,
    must lie between the wire alone and the wire between two neighbours at minimum spacing, both worked from
    its length and the fitted coefficients."""
    table = straight.read_csv(straight.RC_TABLE)
    rows = straight.read_case(ROOT / "tests" / "cases" / "routed_straight_nets.csv")
    assert {row["block"] for row in rows} == {"uart_fifo_8_hd", "uart_fifo_8_hdll"}
    for row in rows:
        _, alone, two = straight.hand_capacitance(row["layer"], row["length_um"], table)
        assert alone < row["magic_fF"] < two, row


def test_longest_straight_net_takes_the_first_name_on_a_tie():
    nets = [straight.StraightNet("b", name, "met1", length, 0.14, 2, 1.0, 0.5, 2.0)
            for name, length in (("y", 4.0), ("x", 4.0), ("z", 3.0))]
    assert straight.longest(nets).net == "x"
    assert straight.longest(list(reversed(nets))).net == "x"
    with pytest.raises(straight.StraightError, match="no straight two-pin net"):
        straight.longest([])


def test_garbled_straight_case_fails(tmp_path):
    path = tmp_path / "case.csv"
    path.write_text("# Generated by hand\n" + ",".join(straight.CASE_FIELDS) + "\nb,n,met1,four,2,1.0\n")
    with pytest.raises(straight.StraightError, match="unreadable line"):
        straight.read_case(path)


# FLAT READING
@pytest.mark.parametrize("scale", [1 + compare.FLAT_LIMIT * 1.1, 1 - compare.FLAT_LIMIT * 1.1])
def test_flat_reading_past_the_limit_fails(scale):
    hierarchical = {"a": 1.0, "b": 2.0, "c": 4.0}
    with pytest.raises(compare.CompareError, match="flat extraction reads"):
        compare.flat_agreement("case", hierarchical, {name: value * scale for name, value in hierarchical.items()})


@pytest.mark.parametrize("scale", [1 + compare.FLAT_LIMIT * 0.9, 1 - compare.FLAT_LIMIT * 0.9])
def test_flat_reading_within_the_limit_passes(scale):
    hierarchical = {"a": 1.0, "b": 2.0, "c": 4.0}
    flat = {name: value * scale for name, value in hierarchical.items()}
    flat["c"] = 8.0
    agreement = compare.flat_agreement("case", hierarchical, flat)
    assert agreement.median == pytest.approx(scale)
    assert agreement.sums == pytest.approx((3.0 * scale + 8.0) / 7.0)
    assert agreement.highest[-1] == ("c", pytest.approx(2.0))
    assert agreement.lowest[0][0] in ("a", "b")


def test_flat_reading_of_other_nets_fails():
    with pytest.raises(compare.CompareError, match="different nets"):
        compare.flat_agreement("case", {"a": 1.0}, {"b": 1.0})


CELL_TEXT = """tech sky130A
scale 1000 1 500000
node "A" 10 30.0 0 0 li 0 0
node "Y" 10 40.0 0 0 li 0 0
node "a_27_47#" 10 5.0 0 0 ndif 0 0
cap "A" "Y" 2.5
cap "A" "a_27_47#" 1.5
"""


def test_pin_capacitance_and_flat_totals_by_hand(tmp_path):
    cell = ext.read_ext(write_ext(tmp_path, CELL_TEXT))
    assert ext.pin_capacitance(cell, "A") == pytest.approx(34e-18)
    assert ext.pin_capacitance(cell, "Y") == pytest.approx(42.5e-18)
    with pytest.raises(ext.ExtError, match="no node B"):
        ext.pin_capacitance(cell, "B")
    totals = ext.flat_totals(cell, {"A", "Y"})
    assert totals["A"] == pytest.approx(34e-18) and totals["Y"] == pytest.approx(42.5e-18)
    with pytest.raises(ext.ExtError, match="no node for 1 nets, among them Z"):
        ext.flat_totals(cell, {"A", "Z"})
