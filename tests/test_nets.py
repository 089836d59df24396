import csv
from pathlib import Path
from types import SimpleNamespace

import pytest

from gistwire.errors import GistwireError
from gistwire.kits import KITS, KitError
from gistwire.nets import estimator, readout, report, synthesis
from gistwire.nets.designs import Block, all_blocks
from gistwire.nets.place_route import PlaceRouteError, read_lengths
from gistwire.nets.readout import ReadoutError, parse_report_net
from gistwire.nets.table import COLUMNS, NetRow, TableError, kind, net_rows, write_rows

CASES = Path(__file__).parent / "cases"
REPORT_NET = (CASES / "nets_report_net.txt").read_text()


# OPENSTA READOUT
def test_report_net_reads_counts_caps_and_pins():
    nets = parse_report_net(REPORT_NET)
    assert list(nets) == ["_000_", "acc[3]", "clk"]
    assert nets["acc[3]"].fanout == 4
    assert nets["acc[3]"].wire_capacitance == 8.325
    assert nets["acc[3]"].pin_capacitance == (6.768, 7.353)
    assert nets["acc[3]"].loads[-1] == ("acc[3]", None)
    assert nets["clk"].drivers == [("clk", None)]
    assert nets["_000_"].drivers == [("_673_/Y", "sky130_fd_sc_hd__o21ai_0")]


@pytest.mark.parametrize("old, new, message", [
    (" Wire capacitance: 8.325000-8.325000", " Wire capacitance: 8.3x5", "unreadable value"),
    (" Wire capacitance: 8.325000-8.325000\n", "", "lacks wire capacitance"),
    (" Number of loads: 4", " Number of loads: 5", "lists 1 drivers and 4 loads but counts 1 and 5"),
    (" _614_/A input (sky130_fd_sc_hd__xnor3_1) 2.300000-2.588000", " _614_/A somewhere", "unreadable pin line"),
    (" Wire capacitance: 8.325000-8.325000", " Wire capacitance: 8.325000-8.425000", "has wire capacitance"),
])
def test_report_net_garbled_fails(old, new, message):
    assert old in REPORT_NET
    with pytest.raises(ReadoutError, match=message):
        parse_report_net(REPORT_NET.replace(old, new, 1))


def test_report_net_empty_or_repeated_fails():
    with pytest.raises(ReadoutError, match="no net"):
        parse_report_net("")
    with pytest.raises(ReadoutError, match="reported twice"):
        parse_report_net(REPORT_NET + "\n" + REPORT_NET)


def test_readout_needs_area_and_cells():
    log = "gistwire: area 12.5\ngistwire: cells 3\ngistwire: clock_pin _746_/CLK\ngistwire: async_pin _746_/RESET_B\n"
    block = readout.parse(log, REPORT_NET)
    assert (block.area, block.cells, block.clock_pins, block.async_pins) == \
        (12.5, 3, {"_746_/CLK"}, {"_746_/RESET_B"})
    with pytest.raises(ReadoutError, match="no block area"):
        readout.parse(log.replace("gistwire: area 12.5\n", ""), REPORT_NET)


# NET KIND
def _net(pins):
    return SimpleNamespace(drivers=pins[:1], loads=pins[1:])


def test_kind_takes_clock_then_reset_then_port():
    clock, reset = {"f1/CLK"}, {"f1/RESET_B"}
    assert kind(_net([("clk", None), ("f1/CLK", "dfrtp_1")]), clock, reset) == "clock"
    assert kind(_net([("rst_n", None), ("f1/RESET_B", "dfrtp_1")]), clock, reset) == "reset"
    assert kind(_net([("u1/Y", "inv_1"), ("f1/RESET_B", "dfrtp_1"), ("f1/CLK", "dfrtp_1")]), clock, reset) == "clock"
    assert kind(_net([("u1/Y", "inv_1"), ("f1/CLK", "dfrtp_1"), ("f1/RESET_B", "dfrtp_1")]), clock, reset) == "clock"
    assert kind(_net([("u1/Y", "inv_1"), ("out", None)]), clock, reset) == "port"
    assert kind(_net([("u1/Y", "inv_1"), ("u2/A", "inv_1")]), clock, reset) == "signal"


# PER-NET TABLE
BLOCK = Block("mac", 8, "hd")


def _sta_block():
    return readout.StaBlock(100.0, 3, {"_746_/CLK", "_747_/CLK"}, set(), parse_report_net(REPORT_NET))


def _spef_nets(scale=1.0):
    totals = {"_000_": 1.48345e-15, "acc[3]": 8.325e-15, "clk": 4.0e-15}
    return {name: SimpleNamespace(total=total * scale, resistance=10.0) for name, total in totals.items()}


LENGTHS = {"_000_": 0.0, "acc\\[3\\]": 27.6, "clk": 13.8}


def test_net_rows_kind_fanout_and_values():
    rows = {row.net: row for row in net_rows(BLOCK, _sta_block(), _spef_nets(), LENGTHS)}
    assert rows["acc[3]"].kind == "port" and rows["acc[3]"].fanout == 4
    assert rows["acc[3]"].length_um == 27.6 and rows["acc[3]"].pin_capacitance_fF == 7.353
    assert rows["clk"].kind == "clock" and rows["clk"].driver_cell == "port"
    assert rows["_000_"].driver_cell == "sky130_fd_sc_hd__o21ai_0" and rows["_000_"].role == "training"


@pytest.mark.parametrize("scale", [1.0011, 1 / 1.0011])
def test_net_rows_total_just_past_the_limit_fails(scale):
    with pytest.raises(TableError, match="against a \\*D_NET total"):
        net_rows(BLOCK, _sta_block(), _spef_nets(scale), LENGTHS)


@pytest.mark.parametrize("scale", [1.0009, 1 / 1.0009])
def test_net_rows_total_just_inside_the_limit_passes(scale):
    assert len(net_rows(BLOCK, _sta_block(), _spef_nets(scale), LENGTHS)) == 3


def test_net_rows_route_report_must_match():
    with pytest.raises(TableError, match="no global-route length: clk"):
        net_rows(BLOCK, _sta_block(), _spef_nets(), {k: v for k, v in LENGTHS.items() if k != "clk"})
    with pytest.raises(TableError, match="OpenSTA does not: extra"):
        net_rows(BLOCK, _sta_block(), _spef_nets(), dict(LENGTHS, extra=1.0))


def test_rows_are_written_with_six_digits(tmp_path):
    rows = net_rows(BLOCK, _sta_block(), _spef_nets(), LENGTHS)
    write_rows(tmp_path / "nets.csv", rows)
    with open(tmp_path / "nets.csv", newline="") as stream:
        written = list(csv.DictReader(stream))
    assert list(written[0]) == COLUMNS
    assert [(row["net"], row["kind"], row["fanout"], row["wire_capacitance_fF"]) for row in written] == \
        [("_000_", "signal", "1", "1.48345"), ("acc[3]", "port", "4", "8.325"), ("clk", "clock", "2", "4")]


# ROUTE LENGTHS
def test_lengths_read_and_garbled(tmp_path):
    path = tmp_path / "lengths.txt"
    path.write_text("tool net total_wl #pins \ngrt: _000_ 0 2\ngrt: acc\\[3\\] 27.6 5\n")
    assert read_lengths(path) == {"_000_": 0.0, "acc\\[3\\]": 27.6}
    path.write_text("tool net total_wl #pins \ngrt: _000_ zero 2\n")
    with pytest.raises(PlaceRouteError, match="lengths.txt:2"):
        read_lengths(path)
    path.write_text("tool net total_wl #pins \ngrt: _000_ 0 2\ngrt: _000_ 13.8 2\n")
    with pytest.raises(PlaceRouteError, match="lengths.txt:3: net _000_ is reported twice"):
        read_lengths(path)
    path.write_text("net length\n")
    with pytest.raises(PlaceRouteError, match="not a report_wire_length table"):
        read_lengths(path)


# REPORT AND SAMPLE COMPARISON
def test_fanout_classes_at_their_bounds():
    assert [report.fanout_class(f) for f in (4, 5, 7, 8, 15, 16, 40)] == \
        [(4, 4), (5, 7), (5, 7), (8, 15), (8, 15), (16, None), (16, None)]
    assert report.fanout_class(0) is None


def _committed(tmp_path, blocks):
    path = tmp_path / "net_stats.md"
    path.write_text("# Net statistics\n\n" + "\n".join(report._block_table(blocks)) + "\n")
    return path


SAMPLE = {"block": "mac_8_hd", "role": "training", "cells": 388, "area_um2": 3643.49, "nets": 408,
          "length_um": 11329.8, "wire_capacitance_fF": 2649.1, "synthesis_s": 3.6, "testbench_s": 1.0,
          "place_route_s": 2.0}


def test_sample_matches_committed(tmp_path):
    path = _committed(tmp_path, [SAMPLE])
    assert report.compare_sample({"blocks": [SAMPLE]}, path) == []
    assert report.compare_sample({"blocks": [dict(SAMPLE, wire_capacitance_fF=2649.1 * 1.0009)]}, path) == []


@pytest.mark.parametrize("change, name", [
    ({"cells": 389}, "cells"), ({"nets": 407}, "nets"),
    ({"wire_capacitance_fF": 2649.1 * 1.0011}, "wire_capacitance_fF"),
    ({"wire_capacitance_fF": 2649.1 / 1.0011}, "wire_capacitance_fF"),
    ({"length_um": 11329.8 * 1.0011}, "length_um"), ({"block": "mac_9_hd"}, "not in the committed report"),
])
def test_sample_differs_from_committed(tmp_path, change, name):
    path = _committed(tmp_path, [SAMPLE])
    stale = report.compare_sample({"blocks": [dict(SAMPLE, **change)]}, path)
    assert len(stale) == 1 and name in stale[0]


def test_committed_report_missing_or_garbled(tmp_path):
    with pytest.raises(GistwireError, match="no committed net statistics report"):
        report.compare_sample({"blocks": [SAMPLE]}, tmp_path / "none.md")
    path = _committed(tmp_path, [SAMPLE])
    path.write_text(path.read_text().replace("| 388 |", "| many |"))
    with pytest.raises(GistwireError, match="unreadable block row"):
        report.compare_sample({"blocks": [SAMPLE]}, path)
    path.write_text("# Net statistics\n")
    with pytest.raises(GistwireError, match="no block table"):
        report.compare_sample({"blocks": [SAMPLE]}, path)


# DESIGNS AND SYNTHESIS CHECKS
def test_sample_blocks_are_the_smallest_sizes():
    assert [block.name for block in all_blocks(["hd"], sample=True)] == [
        "mac_8_hd", "uart_fifo_8_hd", "spi_ctrl_6_hd", "regfile_8_hd", "mix_round_48_hd", "crc_alu_16_hd",
        "sort_net_3_hd"]
    assert len(all_blocks(["sky130_fd_sc_hd", "sky130hdll"])) == 42
    with pytest.raises(KitError, match="known: hd"):
        all_blocks(["nokit"])


def test_dont_use_groups_by_suffix():
    kit = KITS["hdll"]
    cells = [kit.prefix + name for name in ("inv_2", "lpflow_isobufsrc_1", "isobufsrc_1", "clkbuf_4", "fill_1",
                                             "sdfrtp_1", "dfrtp_1", "conb_1")]
    excluded = dict(synthesis.dont_use(kit, cells))
    assert sorted(name[len(kit.prefix):] for name in excluded) == \
        ["clkbuf_4", "fill_1", "isobufsrc_1", "lpflow_isobufsrc_1", "sdfrtp_1"]


NETLIST = """module mac(clk, y);
  input clk;
  output y;
  sky130_fd_sc_hd__inv_2 _1_ (
    .A(clk),
    .Y(y)
  );
endmodule
"""


def test_area_mismatches_both_ways():
    cells = {"a": {"area": 10.11, "outputs": set()}, "b": {"area": 9.89, "outputs": set()},
             "c": {"area": 10.09, "outputs": set()}, "d": {"area": 9.91, "outputs": set()},
             "e": {"area": None, "outputs": set()}, "f": {"area": 10.0, "outputs": set()}}
    lef = {name: 10.0 for name in "abcde"}
    assert {cell: reason.split()[0] for cell, reason in synthesis.area_mismatches(cells, lef)} == \
        {"a": "its", "b": "its", "e": "its", "f": "the"}


def test_liberty_cells_reads_area_and_outputs(tmp_path):
    path = tmp_path / "cells.lib"
    path.write_text('library (x) {\n  cell ("x__inv_2") {\n    area : 3.7536;\n    pg_pin ("VPWR") {\n    }\n'
                    '    pin ("A") {\n      direction : "input";\n    }\n    pin ("Y") {\n      direction : "output";\n'
                    '    }\n  }\n}\n')
    assert synthesis.liberty_cells(path) == {"x__inv_2": {"area": 3.7536, "outputs": {"Y"}}}
    path.write_text("library (x) {\n}\n")
    with pytest.raises(synthesis.SynthesisError, match="no cell found"):
        synthesis.liberty_cells(path)


def test_check_netlist(tmp_path):
    path = tmp_path / "netlist.v"
    allowed = {"sky130_fd_sc_hd__inv_2": {"Y"}}
    path.write_text(NETLIST)
    synthesis.check_netlist(BLOCK, path, allowed)
    path.write_text(NETLIST.replace("sky130_fd_sc_hd__inv_2", "\\$_NOT_ "))
    with pytest.raises(synthesis.SynthesisError, match="mac 8 on hd: synthesis left generic cells"):
        synthesis.check_netlist(BLOCK, path, allowed)
    path.write_text(NETLIST.replace("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkinv_2"))
    with pytest.raises(synthesis.SynthesisError, match="outside the kit's logic cells"):
        synthesis.check_netlist(BLOCK, path, allowed)
    path.write_text(NETLIST.replace("    .Y(y)\n", "    .Y(z)\n"))
    with pytest.raises(synthesis.SynthesisError, match="output ports without a driver: y"):
        synthesis.check_netlist(BLOCK, path, allowed)
    path.write_text(NETLIST.replace("    .A(clk),\n    .Y(y)\n", "    .A(y),\n    .Y(clk)\n"))
    with pytest.raises(synthesis.SynthesisError, match="output ports without a driver: y"):
        synthesis.check_netlist(BLOCK, path, allowed)
    with pytest.raises(synthesis.SynthesisError, match="wrote no netlist"):
        synthesis.check_netlist(BLOCK, tmp_path / "none.v", allowed)


# ESTIMATOR DEBUG LINES
ESTIMATOR_LOG = (CASES / "nets_estimator_log.txt").read_text()
LAYERS = ["li1", "met1", "met2"]
PER_UM = {"li1": 1e-18, "met1": 2e-16, "met2": 3e-16}


def test_stub_halves_by_layer():
    halves = estimator.stub_halves(ESTIMATOR_LOG, LAYERS, PER_UM)
    assert set(halves) == {"_000_", "acc[0]"}
    assert halves["_000_"] == pytest.approx({("_714_", "D"): 3.78e-16, ("_675_", "Y"): 5.94e-16}, rel=1e-12, abs=0)
    assert halves["acc[0]"][(None, "acc[0]")] == pytest.approx(10.06 * 1.5e-16, rel=1e-12, abs=0)
    assert halves["acc[0]"][("_619_", "B_N")] == pytest.approx(1.72e-16, rel=1e-12, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("3.78u layer=2 r=0.003", "3.78u lyr=2 r=0.003", "unread estimator line"),
    ("10.06u layer=3", "10.06u layer=4", "routing layer 4, which has no capacitance"),
    ("[DEBUG EST-est_rc] net acc\\[0\\]\n", "", "a second stub to pin _675_/Y|connects"),
    ("[DEBUG EST-est_rc] net _000_\n", "", "before any net"),
])
def test_stub_halves_garbled(old, new, message):
    assert old in ESTIMATOR_LOG
    text = ESTIMATOR_LOG.replace(old, new, 1)
    if "net acc" in old:
        text = text.replace("acc\\[0\\]:2 -> _694_/Q", "acc\\[0\\]:2 -> _675_/Y", 1)
    with pytest.raises(estimator.EstimatorError, match=message):
        estimator.stub_halves(text, LAYERS, PER_UM)
    with pytest.raises(estimator.EstimatorError, match="no estimator debug line"):
        estimator.stub_halves("[INFO GRT-0018] Total wirelength: 11316 um\n", LAYERS, PER_UM)


def test_layers_and_capacitance_of_the_stack(tmp_path):
    layers = estimator.routing_layers(KITS["hd"].tech_lef_path)
    assert layers == ["li1", "met1", "met2", "met3", "met4", "met5"]
    per_um = estimator.layer_capacitance(Path(__file__).parents[1] / "rc" / "sky130_nom.tcl")
    assert set(per_um) == set(layers)
    assert estimator.resolution({"met1": 2e-16, "met2": 3e-16}) == pytest.approx(3e-16 * 0.0025, rel=1e-12, abs=0)
    (tmp_path / "empty.tcl").write_text("# nothing\n")
    with pytest.raises(estimator.EstimatorError, match="no set_layer_rc line"):
        estimator.layer_capacitance(tmp_path / "empty.tcl")
    (tmp_path / "cut.lef").write_text("LAYER mcon\n  TYPE CUT ;\nEND mcon\n")
    with pytest.raises(estimator.EstimatorError, match="no routing layer"):
        estimator.routing_layers(tmp_path / "cut.lef")


def test_fanout_table_keeps_nets_without_a_load():
    row = NetRow("mac", 8, "hd", "training", "signal", "_9_", "inv_1", 0, 13.8, 3.0, 50.0, 0.0, 100.0)
    lines = report._fanout_table([row, NetRow(**dict(row.__dict__, net="_8_", fanout=1))])
    assert lines[2].startswith("| 0 (no load) | 1 |") and lines[3].startswith("| 1 | 1 |")


def test_names_that_collide_stop_the_table():
    with pytest.raises(TableError, match="both read as acc\\[3\\]"):
        net_rows(BLOCK, _sta_block(), _spef_nets(), dict(LENGTHS, **{"acc[3]": 27.6}))
