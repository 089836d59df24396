import dataclasses
import json
import math
import re
import shutil
from pathlib import Path

import pytest

import gistwire.wire_load.select
from gistwire import kits
from gistwire.__main__ import main
from gistwire.liberty.wire_load import read_wire_loads
from gistwire.paths import replay, run, sta, states
from gistwire.paths.flow import CLOCK_SLEW_NS
from gistwire.paths.replay import ReplayError
from gistwire.paths.report import write_report
from gistwire.paths.run import PathCheckError
from gistwire.paths.sta import StaError

CASES = Path(__file__).parent / "cases"
LIB = Path(__file__).resolve().parents[1] / "lib" / "gistwire_sky130_fd_sc_hd__tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"
VDD = 1.8

# CAPTURES AND FIXTURES
# path_chain.v               dfrtp_1 ff0 -> inv_2 u1 -> a21oi_2 u2 -> dfrtp_1 ff1, with dfrtp_1 ff2 a load on u1/Y
# path_chain_ports.spice     replay.write_port_subckts of the hd kit SPICE for those three cells
# path_chain_sta.txt         the log of sta.run(LIB, path_chain.v, "chain", path_count=1, no SPEF and no wire-load
#                            group, decks, subckts=path_chain_ports.spice, arcs u1 A Y and u2 A1 Y), OpenSTA 3.1.0
# path_chain_deck.sp         path1_1.sp of that run, its model include made relative
# path_limits_violated.txt   report_check_types -max_capacitance -max_slew -violators of path_chain.v with
#                            set_load 0.3 on port q, between the limit marks
# path_dcalc_inv_2_pi.txt    report_dcalc _0543_ A Y of sta_spef.log of a pathcheck 32 hd run, with the SPEF's Pi model
# path_report_pathcheck_32_hd.txt  path 1 of that log
# path_states_inv_2_small.json     a made-up states.json of inv_2: state A on a 3 by 3 grid
CHAIN = CASES / "path_chain.v"
PORTS = CASES / "path_chain_ports.spice"
CHAIN_LOG = CASES / "path_chain_sta.txt"
DECK = CASES / "path_chain_deck.sp"
LIMITS = CASES / "path_limits_violated.txt"
DCALC_PI = CASES / "path_dcalc_inv_2_pi.txt"
ROUTED_PATH = CASES / "path_report_pathcheck_32_hd.txt"

INV = "sky130_fd_sc_hd__inv_2"
A21OI = "sky130_fd_sc_hd__a21oi_2"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
STATE_CASES = (CASES / "path_states_inv_2_small.json", CASES / "path_states_a21oi_2_hd.json",
               CASES / "path_states_dfrtp_1_pattern.json")


def between(text, start, end):
    """The lines strictly between the line start and the next line end."""
    lines = text.splitlines()
    first = lines.index(start)
    return "\n".join(lines[first + 1:lines.index(end, first)])


def chain_table():
    return between(CHAIN_LOG.read_text(), "gistwire: path 1 ff0/CLK ff1/D", "gistwire: end path 1")


def swap(text, old, new):
    """text with its one occurrence of old replaced, so a fixture edit cannot miss silently."""
    assert text.count(old) == 1, old
    return text.replace(old, new)


def drop(text, *fragments):
    """text without the one line holding each fragment."""
    lines = text.splitlines()
    for fragment in fragments:
        hits = [line for line in lines if fragment in line]
        assert len(hits) == 1, fragment
        lines.remove(hits[0])
    return "\n".join(lines)


# STA: ONE PATH
def test_the_chain_path_reads_stage_by_stage():
    path = sta.parse_path(chain_table(), 1, "chain")
    assert (path.index, path.start, path.end) == (1, "ff0/CLK", "ff1/D")
    assert [(stage.instance, stage.cell, stage.source.port, stage.sink.port) for stage in path.stages] == [
        ("ff0", FLOP, "CLK", "Q"), ("u1", INV, "A", "Y"), ("u2", A21OI, "A1", "Y")]
    # the table, line by line: edge, slew (ns), arrival (ns) and, on outputs, cap (pF)
    pins = [(pin.pin, pin.edge, pin.slew, pin.arrival, pin.load)
            for stage in path.stages for pin in (stage.source, stage.sink)] + [
        (path.end_pin.pin, path.end_pin.edge, path.end_pin.slew, path.end_pin.arrival, path.end_pin.load)]
    assert pins == [
        ("ff0/CLK", "rise", 0.100000, 0.000000, None),
        ("ff0/Q", "fall", 0.035259, 0.236015, 0.004042),
        ("u1/A", "fall", 0.035259, 0.236015, None),
        ("u1/Y", "rise", 0.032826, 0.280493, 0.005072),
        ("u2/A1", "rise", 0.032826, 0.280493, None),
        ("u2/Y", "fall", 0.018134, 0.310701, 0.001066),
        ("ff1/D", "fall", 0.018134, 0.310701, None),
    ]
    assert path.end_pin.cell == FLOP
    # endpoint arrival 0.310701 ns less the clock pin's 0.000000 ns
    assert path.delay == pytest.approx(0.310701 - 0.0, abs=1e-9)


def test_a_routed_path_of_fifteen_stages_reads():
    text = ROUTED_PATH.read_text()
    path = sta.parse_path(between(text, "gistwire: path 1 _1249_/CLK _1298_/D", "gistwire: end path 1"))
    assert (path.start, path.end) == ("_1249_/CLK", "_1298_/D")
    assert len(path.stages) == 15      # the launching flop and 14 gates
    assert path.stages[2].cell == "sky130_fd_sc_hd__mux2_1"
    assert (path.stages[2].source.port, path.stages[2].sink.port) == ("A0", "X")
    # the routed wire from _0710_/X to _0711_/B: 0.000874 ns and a slew of 0.200105 ns grown to 0.200106
    assert (path.stages[2].sink.slew, path.stages[3].source.slew) == (0.200105, 0.200106)
    assert path.stages[3].source.arrival - path.stages[2].sink.arrival == pytest.approx(0.000874, abs=1e-9)
    assert path.delay == pytest.approx(3.363197 - 0.0, abs=1e-9)


GARBLED_TABLES = {
    "garbled pin line": (lambda text: swap(text, "0.005072    0.032826    0.044478    0.280493 ^ u1/Y",
                                           "0.005072    0.032826    0.04"), "unread line"),
    "no column header": (lambda text: drop(text, "Cap        Slew       Delay"), "no report_checks table"),
    "no data arrival": (lambda text: text[:text.index("data arrival time")].rsplit("\n", 1)[0],
                        "no data arrival time"),
    "through a port": (lambda text: swap(text, "^ ff0/CLK (sky130_fd_sc_hd__dfrtp_1)", "^ clk (in)"),
                       "passes port clk"),
    "output pin last": (lambda text: drop(text, "u2/A1 (", "ff1/D ("), "the last pin u2/Y is an output"),
    "arrival disagrees": (lambda text: swap(text, " 0.310701   data arrival time", " 0.320701   data arrival time"),
                          "the endpoint arrives at 0.310701, the data arrival time is 0.320701"),
}


@pytest.mark.parametrize("case", GARBLED_TABLES)
def test_a_garbled_path_table_fails(case):
    change, message = GARBLED_TABLES[case]
    with pytest.raises(StaError, match=re.escape(message)):
        sta.parse_path(change(chain_table()), 1, "chain")


# STA: THE LOG
def test_the_chain_log_reads_whole():
    result = sta.parse_log(CHAIN_LOG.read_text(), "chain")
    assert result.violators == []
    assert [(path.start, path.end) for path in result.paths] == [("ff0/CLK", "ff1/D")]
    assert set(result.dcalc) == {("u1", "A", "Y"), ("u2", "A1", "Y")}
    # no SPEF and no wire-load group: report_dcalc prints no Pi model and the wire is nothing
    assert result.dcalc["u2", "A1", "Y"] == [sta.DcalcEdge("rise", "fall", 0.030208, 0.018134, 0.0),
                                             sta.DcalcEdge("fall", "rise", 0.054148, 0.033861, 0.0)]


@pytest.mark.parametrize("change, message", [
    (lambda log: drop(log, "gistwire: limits", "gistwire: end limits"), "holds no limit report"),
    (lambda log: drop(log, "gistwire: end path 1"), "section path has no end"),
    (lambda log: log[:log.rindex("gistwire: end dcalc")], "section dcalc has no end"),
    (lambda log: swap(log, "gistwire: path 1 ff0/CLK ff1/D", "gistwire: path 1 ff0/CLK ff2/D"),
     "path 1 reports ff0/CLK to ff1/D, not ff0/CLK to ff2/D"),
], ids=["no limit section", "path without end", "dcalc without end", "mark and table differ"])
def test_a_log_out_of_shape_fails(change, message):
    with pytest.raises(StaError, match=re.escape(message)):
        sta.parse_log(change(CHAIN_LOG.read_text()), "chain")


def test_a_log_without_its_path_report_or_an_arc_fails():
    log = CHAIN_LOG.read_text()
    whole = sta.parse_log(log, "chain")
    assert sta.check_complete(whole, 1, [("u1", "A", "Y")], "chain") is whole
    without_path = log[:log.index("gistwire: path 1")] + log[log.index("gistwire: end path 1") + 21:]
    with pytest.raises(StaError, match="chain: 0 register-to-register paths, not 1"):
        sta.check_complete(sta.parse_log(without_path, "chain"), 1, [], "chain")
    with pytest.raises(StaError, match="chain: report_dcalc printed nothing for u2 B1 Y"):
        sta.check_complete(whole, 1, [("u2", "B1", "Y")], "chain")


def test_limits_read_one_slew_and_one_capacitance_violation():
    lines = between(LIMITS.read_text(), "gistwire: limits", "gistwire: end limits").splitlines()
    assert sta.parse_limits(lines, "limits") == [("max slew", "ff1/Q", 1.50, 3.15),
                                                 ("max capacitance", "ff1/Q", 0.14, 0.30)]


def test_an_unread_line_in_the_limits_fails():
    lines = between(LIMITS.read_text(), "gistwire: limits", "gistwire: end limits").splitlines()
    lines.insert(3, "max fanout 12 ff1/Q")
    with pytest.raises(StaError, match="unread line in the limit report: 'max fanout 12 ff1/Q'"):
        sta.parse_limits(lines, "limits")


def dcalc_text():
    return between(DCALC_PI.read_text(), "gistwire: dcalc _0543_ A Y", "gistwire: end dcalc")


def test_dcalc_reads_both_edges_and_the_pi_model_wire():
    rise, fall = sta.parse_dcalc(dcalc_text(), "dcalc")
    assert (rise.input_edge, rise.output_edge, rise.delay, rise.slew) == ("rise", "fall", 0.056896, 0.046125)
    assert (fall.input_edge, fall.output_edge, fall.delay, fall.slew) == ("fall", "rise", 0.074387, 0.049795)
    # Pi model C2=0.000850 C1=0.006766, then C2=0.000854 C1=0.006932
    assert rise.wire == pytest.approx(0.000850 + 0.006766, abs=1e-12)
    assert fall.wire == pytest.approx(0.000854 + 0.006932, abs=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if "->" not in line), "printed no arc"),
    (lambda text: drop(text, "Delay = 0.056896"), "the rise edge has no delay"),
    (lambda text: swap(text, "Delay = 0.074387", "Delay = 0.074387\nDelay = 0.074387"),
     "two Delay lines for one edge"),
], ids=["no arc", "edge without delay", "two delays"])
def test_a_dcalc_report_out_of_shape_fails(change, message):
    with pytest.raises(StaError, match=message):
        sta.parse_dcalc(change(dcalc_text()), "dcalc")


@pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA (sta) is not on PATH")
def test_the_chain_captures_are_what_opensta_writes(tmp_path):
    decks = tmp_path / "decks"
    (tmp_path / "no_models.spice").write_text("* none\n")
    result = sta.run(LIB, CHAIN, "chain", tmp_path, arcs=[("u1", "A", "Y"), ("u2", "A1", "Y")], path_count=1,
                     decks=decks, subckts=PORTS, models=tmp_path / "no_models.spice")
    captured = sta.parse_log(CHAIN_LOG.read_text(), "chain")
    assert (result.violators, result.paths, result.dcalc) == (captured.violators, captured.paths, captured.dcalc)
    written = (decks / "path1_1.sp").read_text().replace(f'"{tmp_path / "no_models.spice"}"', '"no_models.spice"')
    # the capture's title line says where it came from, after which OpenSTA's own title follows
    title, body = DECK.read_text().split("\n", 1)
    assert written == "* " + title.split("; ", 1)[1] + "\n" + body, \
        "OpenSTA writes another deck; capture tests/cases/path_chain_deck.sp again"


# BOUND
@pytest.mark.parametrize("sta_ns, spice_ns, passes", [
    (1.099, 1.0, True),        # OpenSTA 9.9% above ngspice
    (1.101, 1.0, False),       # 10.1% above
    (0.901, 1.0, True),        # 9.9% below
    (0.899, 1.0, False),       # 10.1% below
])
def test_the_bound_is_ten_percent_of_ngspice(sta_ns, spice_ns, passes):
    assert replay.error(sta_ns, spice_ns) == pytest.approx(sta_ns - 1.0)
    assert replay.within(sta_ns, spice_ns) is passes


@pytest.mark.parametrize("spice_ns", [0.0, -0.2, math.nan])
def test_a_non_positive_ngspice_delay_fails(spice_ns):
    with pytest.raises(ReplayError, match="is not positive"):
        replay.error(0.3, spice_ns)
    with pytest.raises(ReplayError, match="is not positive"):
        replay.within(0.3, spice_ns)


# REPLAY RESULT
GOOD_LOG = """
Circuit: * gistwire path replay: chain path 1
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
clock_edge          =  2.83333e-10
end_edge            =  5.93333e-10
before              =  1.79998e+00
GW clock_edge=2.83333e-10 end_edge=5.93333e-10 before=1.79998e+00
"""


def test_a_result_line_gives_the_delay_and_the_level_before():
    measured = replay.parse_result(GOOD_LOG, 0, Path("path1.log"), 1.5)
    assert measured.delay == pytest.approx(0.310, abs=1e-9)      # (5.93333 - 2.83333) x 0.1 ns
    assert (measured.before, measured.seconds) == (1.79998, 1.5)


@pytest.mark.parametrize("text, returncode, detail", [
    (GOOD_LOG + "Error: no such vector v(ff1_d)\n", 0, "Error: no such vector v(ff1_d)"),
    (GOOD_LOG.replace("end_edge            =  5.93333e-10", "meas end_edge failed!"), 0, "meas end_edge failed!"),
    (GOOD_LOG.replace("GW clock_edge", "clock_edge"), 0, "no result line"),
    (GOOD_LOG, 1, "exit 1"),
    (GOOD_LOG.replace("end_edge=5.93333e-10", "end_edge=$&end_edge"), 0, "unreadable result line"),
], ids=["error line", "failed", "no result line", "exit 1", "unreadable value"])
def test_a_failed_replay_fails_with_its_reason(text, returncode, detail):
    with pytest.raises(ReplayError, match=r"path1\.log: .*" + re.escape(detail)):
        replay.parse_result(text, returncode, Path("path1.log"))


# REPLAY DECK
@pytest.fixture(scope="module")
def record(tmp_path_factory):
    """A path-state record of inv_2, a21oi_2 and dfrtp_1, written as path-states writes it."""
    folder = tmp_path_factory.mktemp("states")
    for case in STATE_CASES:
        target = folder / "run" / CORNER / json.loads(case.read_text())["cell"]
        target.mkdir(parents=True)
        shutil.copy(case, target / "states.json")
    return states.write_record(folder / "run", CORNER, [INV, A21OI, FLOP], folder / "record.states", "tests/cases")


@pytest.fixture(scope="module")
def pins():
    return replay.cell_pins(PORTS, LIB)


def chain_path(table=None):
    return sta.parse_path(table or chain_table(), 1, "chain")


def build(deck, path, record, pins):
    return replay.build(deck, path, pins, record, (["mc_mm_switch=0"], ["/models/tt.spice"]), str(PORTS), VDD, 25.0,
                        CLOCK_SLEW_NS, run.slew_scale(LIB), "chain path 1")


def sources(deck):
    """Node -> value of every constant or pwl source of the replay deck."""
    found = {}
    for line in deck.splitlines():
        match = re.match(r"^v\w* (\S+) 0 (.+)$", line)
        if match:
            assert match.group(1) not in found, line
            found[match.group(1)] = match.group(2)
    return found


def pwl(value):
    """The (time, volts) points of a pwl(...) source."""
    numbers = [float(word) for word in re.fullmatch(r"pwl\((.*)\)", value).group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


def flipped_deck():
    """The captured deck with every side level of the path's gates opposite to the record's slowest state."""
    deck = DECK.read_text()
    deck = swap(deck, "v1 ff0/D 0 0.000", "v1 ff0/D 0 1.800")
    deck = swap(deck, "v1 u2/A2 0 1.800", "v1 u2/A2 0 0.000")
    return swap(deck, "v2 u2/B1 0 0.000", "v2 u2/B1 0 1.800")


def test_the_replay_drives_the_launching_clock_pin_with_the_ramp(record, pins):
    replayed = build(DECK.read_text(), chain_path(), record, pins)
    lines = replayed.deck.splitlines()
    # the clock net's stage is left out: the source drives ff0's CLK pin, stage2's first node
    assert "xstage1" not in replayed.deck
    assert "xstage2 ff0_CLK ff0_Q u1_A stage2" in lines
    assert any(line.startswith("xff0 ff0_CLK ") for line in lines)
    # 20% to 80% of the ramp is the clock slew of 0.1 ns, so the whole ramp is 0.1 / 0.6 ns
    ramp = 0.1e-9 / (0.80 - 0.20)
    points = pwl(sources(replayed.deck)["ff0_CLK"])
    assert [volts for _, volts in points] == [0, 0, VDD]
    assert points[2][0] - points[1][0] == pytest.approx(ramp, rel=1e-5)
    assert replayed.edge == pytest.approx(points[1][0], rel=1e-5)
    assert "meas tran clock_edge when v(ff0_CLK)=0.9 rise=1" in lines
    assert (replayed.end_edge, replayed.vdd) == ("fall", VDD)


def test_every_clear_pin_is_held_inactive(record, pins):
    # the deck holds RESET_B at 0, the clear of Liberty's clear : "!RESET_B"
    deck = DECK.read_text()
    assert "v2 ff0/RESET_B 0 0.000" in deck and "v6 ff2/RESET_B 0 0.000" in deck
    levels = sources(build(deck, chain_path(), record, pins).deck)
    assert levels["ff0_RESET_B"] == "1.8"      # the launching flop
    assert levels["ff2_RESET_B"] == "1.8"      # a load flop on u1/Y
    assert levels["ff2_CLK"] == "0.000"        # a load's other pins as written


def test_each_gate_takes_the_side_levels_of_its_state(record, pins):
    path = chain_path()
    levels = sources(build(flipped_deck(), path, record, pins).deck)
    checked = set()
    for stage in path.stages:
        _, wanted = states.side_levels(record, stage.cell, stage.source.port, stage.sink.edge, stage.source.slew,
                                       stage.sink.load)
        for pin, level in wanted.items():
            assert levels[replay.node(f"{stage.instance}/{pin}")] == f"{VDD * level:g}", (stage.instance, pin)
            checked.add(f"{stage.instance}/{pin}")
    assert checked == {"ff0/D", "ff0/RESET_B", "u2/A2", "u2/B1"}
    # the states: ff0 stores 1 and launches its D of 0; a21oi_2 A1 falling at Y is the slowest with A2 1 and B1 0
    assert (levels["ff0_D"], levels["u2_A2"], levels["u2_B1"]) == ("0", "1.8", "0")


def test_the_stored_state_is_set_by_nodeset(record, pins):
    path = chain_path()
    label, _ = states.side_levels(record, FLOP, "CLK", "fall", path.stages[0].source.slew, path.stages[0].sink.load)
    presets = states.parse_label(label, record.cells[FLOP].inputs).presets
    assert presets == {"a_1108_47#": 1.8, "a_1283_21#": 0.0}
    lines = build(DECK.read_text(), path, record, pins).deck.splitlines()
    assert [line for line in lines if line.startswith(".nodeset")] == [
        ".nodeset v(xstage2.xff0.a_1108_47#)=1.8", ".nodeset v(xstage2.xff0.a_1283_21#)=0"]


def test_the_endpoint_flop_is_added_with_its_clock_low(record, pins):
    lines = build(DECK.read_text(), chain_path(), record, pins).deck.splitlines()
    # ports CLK D RESET_B VGND VNB VPB VPWR Q
    assert "xend 0 ff1_D vdd 0 0 vdd vdd ff1_Q_open sky130_fd_sc_hd__dfrtp_1" in lines
    assert "vdd vdd 0 1.8" in lines
    assert "meas tran end_edge when v(ff1_D)=0.9 fall=1 td=2e-10" in lines


def test_no_node_name_holds_a_slash(record, pins):
    assert "/" in DECK.read_text()
    for mode in (record, None):
        deck = build(DECK.read_text(), chain_path(), mode, pins).deck
        for line in deck.splitlines():
            if not line.startswith(("*", ".include")):
                assert "/" not in line, line


def test_without_states_the_deck_keeps_its_side_levels_and_presets_the_flop_output(pins):
    replayed = build(DECK.read_text(), chain_path(), None, pins)
    levels = sources(replayed.deck)
    assert (levels["u2_A2"], levels["u2_B1"]) == ("1.8", "0")
    assert replayed.turned == ()
    assert levels["ff0_RESET_B"] == "1.8"
    # ff0/Q falls on the path, so Q starts at the supply and D holds 0 through the one clock edge
    assert levels["ff0_D"] == "0"
    assert [line for line in replayed.deck.splitlines() if line.startswith(".nodeset")] == [
        ".nodeset v(ff0_q)=1.8"]
    clock = pwl(levels["ff0_CLK"])
    rises = [(start, end) for (start, low), (end, high) in zip(clock, clock[1:]) if low == 0 and high == VDD]
    assert len(rises) == 1
    assert replayed.edge == pytest.approx(rises[0][0], rel=1e-5)
    assert "meas tran clock_edge when v(ff0_CLK)=0.9 rise=1" in replayed.deck.splitlines()


def test_without_states_a_written_side_level_that_blocks_the_path_is_turned(pins):
    # A2 at 0 or B1 at 1 holds Y of a21oi_2 low, so only A2=1 and B1=0 let A1 through
    replayed = build(flipped_deck(), chain_path(), None, pins)
    levels = sources(replayed.deck)
    assert (levels["u2_A2"], levels["u2_B1"]) == ("1.8", "0")
    assert replayed.turned == ("u2",)


def test_a_cell_without_a_subcircuit_fails(tmp_path, record):
    ports = tmp_path / "ports.spice"
    ports.write_text(PORTS.read_text().replace(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n", ""))
    with pytest.raises(ReplayError, match=f"chain path 1: .* has no subcircuit of {INV}$"):
        build(DECK.read_text(), chain_path(), record, replay.cell_pins(ports, LIB))


def test_a_deck_whose_gates_are_not_the_paths_fails(record, pins):
    path = chain_path(chain_table().replace("u1/", "u9/"))
    with pytest.raises(ReplayError, match=re.escape("the deck's gates ['ff0', 'u1', 'u2'] are not the path's "
                                                    "['ff0', 'u9', 'u2']")):
        build(DECK.read_text(), path, record, pins)


def test_a_deck_without_the_launching_stage_fails(record, pins):
    with pytest.raises(ReplayError, match="the deck has no stage of the launching flop ff0"):
        build(drop(DECK.read_text(), "xstage2 "), chain_path(), record, pins)


def test_a_path_without_its_launching_flop_fails(record, pins):
    path = chain_path()
    path = dataclasses.replace(path, stages=path.stages[1:])
    with pytest.raises(ReplayError, match=f"{INV} is not launched from its clock pin"):
        build(DECK.read_text(), path, record, pins)


def test_a_side_pin_the_state_does_not_set_fails(record, pins):
    # a record of a21oi_2 that knows of A1 and B1 only, so its A1 state sets B1 and not A2
    arc = record.cells[A21OI].arcs["A1"]
    narrow = states.CellStates(A21OI, ("A1", "B1"), {"A1": dataclasses.replace(arc, tables={
        name: states.StateTable(("A1_B10",), table.grid) for name, table in arc.tables.items()})})
    partial = dataclasses.replace(record, cells={**record.cells, A21OI: narrow})
    with pytest.raises(ReplayError, match="state A1_B10 sets no level on side pin A2 of u2"):
        build(DECK.read_text(), chain_path(), partial, pins)


def test_a_side_pin_the_deck_does_not_tie_fails(record, pins):
    with pytest.raises(ReplayError, match="the deck ties no source to side pin B1 of u2"):
        build(drop(DECK.read_text(), "v2 u2/B1 0"), chain_path(), record, pins)


# FUNCTIONS AND NON-UNATE ARCS
MUX = "(A0&!S)|(A1&S)"


@pytest.mark.parametrize("levels, value", [
    ({"A0": 1, "A1": 0, "S": 0}, 1), ({"A0": 1, "A1": 0, "S": 1}, 0),
    ({"A0": 0, "A1": 1, "S": 0}, 0), ({"A0": 0, "A1": 1, "S": 1}, 1)])
def test_the_mux_function_reads_by_hand(levels, value):
    assert replay.evaluate(MUX, levels) == value


@pytest.mark.parametrize("function, levels, message", [
    ("!(A&B)", {"A": 1}, "reads pin B, which has no level"),
    ("A'", {"A": 1}, "postfix inverse"),
    ("(A&", {"A": 1}, "not an expression"),
    ("A % B", {"A": 1, "B": 0}, "unread character")])
def test_a_function_that_cannot_be_read_fails(function, levels, message):
    with pytest.raises(ReplayError, match=message):
        replay.evaluate(function, levels)


@pytest.mark.parametrize("sides, input_edge, output_edge, made", [
    ({"A0": 1, "A1": 0}, "rise", "fall", True),     # S rising selects A1
    ({"A0": 0, "A1": 1}, "rise", "fall", False),    # X rises instead
    ({"A0": 0, "A1": 1}, "fall", "fall", True),
    ({"A0": 1, "A1": 1}, "rise", "rise", False)])   # X stays
def test_only_a_side_state_that_makes_the_edge_launches_it(sides, input_edge, output_edge, made):
    assert replay.launches(MUX, "S", sides, input_edge, output_edge) is made


def _mux_stage(input_edge, output_edge):
    pin = sta.PinLine
    return sta.Stage(pin("m/S", "sky130_fd_sc_hd__mux2_1", input_edge, 0.1, 1.0),
                     pin("m/X", "sky130_fd_sc_hd__mux2_1", output_edge, 0.05, 1.2, 0.004))


@pytest.mark.parametrize("recorded, turned", [({"A0": 0, "A1": 1}, True), ({"A0": 1, "A1": 0}, False)])
def test_a_recorded_state_of_the_other_sense_turns_to_the_one_that_makes_the_path(recorded, turned):
    # the slower sense of mux2_1 S to X fall can be S falling with A0=0 and A1=1, where the path has S rising
    cell = replay.CellPins(("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"), {}, functions={"X": MUX})
    levels, turn = replay._sensitised(cell, "X", "S", _mux_stage("rise", "fall"), recorded, "mux", "recorded")
    assert (levels, turn) == ({"A0": 1, "A1": 0}, turned)


def test_a_function_with_several_states_of_the_edge_and_a_recorded_one_that_misses_fails():
    cell = replay.CellPins(("A", "B", "C", "Y"), {}, functions={"Y": "!(A&(B|C))"})
    stage = sta.Stage(sta.PinLine("g/A", "cell", "rise", 0.1, 1.0), sta.PinLine("g/Y", "cell", "fall", 0.1, 1.1, 0.004))
    with pytest.raises(ReplayError, match="3 side states make this edge and the recorded one does not"):
        replay._sensitised(cell, "Y", "A", stage, {"B": 0, "C": 0}, "gate", "recorded")


def test_a_state_that_leaves_a_side_pin_of_the_function_unset_fails():
    cell = replay.CellPins(("A0", "A1", "S", "X"), {}, functions={"X": MUX})
    with pytest.raises(ReplayError, match="state recorded sets no level on side pin A1 of m"):
        replay._sensitised(cell, "X", "S", _mux_stage("rise", "fall"), {"A0": 1}, "mux", "recorded")


def test_the_written_library_gives_each_output_function():
    functions = replay.output_functions(LIB)
    assert functions["sky130_fd_sc_hd__mux2_1"] == {"X": MUX}
    assert functions[A21OI] == {"Y": "!((A1&A2)|B1)"}
    assert functions[FLOP] == {"Q": "IQ"}


# FLOPS AND PORTS
def test_the_written_librarys_flop_clears_at_reset_b_low():
    assert replay.flop_pins(LIB) == {FLOP: ("CLK", "D", {"RESET_B": 1})}


@pytest.mark.parametrize("expression, pin, inactive", [
    ("!RESET_B", "RESET_B", 1),
    ("(!RESET_B)", "RESET_B", 1),
    ("SET_B'", "SET_B", 1),         # asserted while SET_B is 0, as !SET_B
    ("SET", "SET", 0),
])
def test_a_clear_or_preset_pin_is_inactive_at_the_other_level(expression, pin, inactive):
    assert replay._inactive(expression, "flop", "preset") == (pin, inactive)


def test_a_clear_of_two_pins_fails():
    with pytest.raises(ReplayError, match=re.escape("flop: clear expression '(A & B)' is not one pin or its inverse")):
        replay._inactive("(A & B)", "flop", "clear")


def test_port_subckts_are_the_cells_ports(tmp_path):
    out = replay.write_port_subckts(CASES / "hd_cells.spice", [INV], tmp_path / "ports.spice")
    assert Path(out).read_text() == f".subckt {INV} A VGND VNB VPB VPWR Y\n.ends\n\n"


def test_port_subckts_of_a_missing_cell_fail(tmp_path):
    with pytest.raises(ReplayError, match=f"hd_cells.spice has no subcircuit of {A21OI}$"):
        replay.write_port_subckts(CASES / "hd_cells.spice", [INV, A21OI], tmp_path / "ports.spice")
    assert not (tmp_path / "ports.spice").exists()


def test_a_continued_subckt_line_keeps_all_its_ports():
    assert replay.subckt_ports(CASES / "hd_cells.spice")["sky130_fd_sc_hd__nand2_1"] == (
        "A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")


NEGATIVE_EDGE_FLOP = """
  cell ("kit__dfbbn_1") {
    ff ("IQ", "IQ_N") {
      clocked_on : "!CLK_N";
      next_state : "D";
      clear : "!RESET_B";
      preset : "!SET_B";
    }
  }
"""


def test_the_pins_of_a_block_read_beside_a_negative_edge_flop_of_its_liberty(tmp_path):
    # the kit-mapped blocks pass the kit's Liberty, which holds dfbbn_1 and the scan flops
    liberty = tmp_path / "kit.lib"
    text = LIB.read_text()
    liberty.write_text(text[:text.rindex("}")] + NEGATIVE_EDGE_FLOP + "}\n")
    flop = replay.cell_pins(PORTS, liberty)[FLOP]
    assert (flop.ports, flop.inactive, flop.clock, flop.data) == (
        ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"), {"RESET_B": 1}, "CLK", "D")


# WIRE LOADS
WITHOUT_GROUPS = CASES / "wire_load_checks_none.lib"       # wire_load_checks_good.lib without its groups
WITH_GROUPS = CASES / "wire_load_checks_good.lib"


def test_a_written_library_without_groups_takes_the_candidates(tmp_path):
    assert not read_wire_loads(WITHOUT_GROUPS).groups
    out, origin = run.wire_load_library(WITHOUT_GROUPS, WITH_GROUPS, tmp_path / "wire_load.lib")
    assert (out, origin) == (tmp_path / "wire_load.lib", "candidate")
    merged, candidate = read_wire_loads(out), read_wire_loads(WITH_GROUPS)
    assert merged.groups == candidate.groups
    assert merged.rows == candidate.rows
    text = out.read_text()
    assert text.startswith("/* Generated by gistwire.paths from wire_load_checks_none.lib with the wire-load "
                           "groups of cases/wire_load_checks_good.lib; not for release. */\n")
    # the written library's cells follow the groups, as they were
    cells = WITHOUT_GROUPS.read_text()
    assert text.endswith(cells[cells.index('  cell ("sky130_fd_sc_hd__inv_2")'):])


def test_a_written_library_with_groups_is_used_as_it_is(tmp_path):
    out = tmp_path / "wire_load.lib"
    assert run.wire_load_library(WITH_GROUPS, tmp_path / "missing.lib", out) == (WITH_GROUPS, "written")
    assert not out.exists()


def test_a_missing_candidate_fails(tmp_path):
    with pytest.raises(PathCheckError, match="carries no wire-load group and .*missing.lib is missing"):
        run.wire_load_library(WITHOUT_GROUPS, tmp_path / "missing.lib", tmp_path / "wire_load.lib")


def test_a_candidate_in_other_capacitance_units_fails(tmp_path):
    candidate = tmp_path / "candidate.lib"
    text = WITH_GROUPS.read_text()
    candidate.write_text(swap(text, "capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);"))
    with pytest.raises(PathCheckError, match="candidate.lib: capacitive_load_unit differs from"):
        run.wire_load_library(WITHOUT_GROUPS, candidate, tmp_path / "wire_load.lib")


def test_the_group_follows_the_selector_by_area():
    assert run.select is gistwire.wire_load.select.select
    rows = read_wire_loads(WITH_GROUPS).rows
    # wire_load_from_area (100, 1000, "gistwire_medium")
    assert run.select(rows, 500.0) == "gistwire_medium" == gistwire.wire_load.select.select(rows, 500.0)


# ARCS, RECORD AND LIMITS
def block_netlist(path, twins):
    kit = kits.find_kit("hd")
    instances = "\n".join(f"  {kit.cell_name(twin)} _{k}_ ();" for k, twin in enumerate(twins))
    path.write_text(f"module block (clk);\n  input clk;\n{instances}\nendmodule\n")
    return path


def test_a_netlist_without_a_built_cell_has_no_fixed_arcs(tmp_path):
    netlist = block_netlist(tmp_path / "block.v", [twin for twin in kits.BUILT_CELLS if twin != "mux2_1"])
    with pytest.raises(PathCheckError, match="holds no sky130_fd_sc_hd__mux2_1, so its arcs cannot be reported"):
        run.fixed_arcs(netlist, LIB, kits.find_kit("hd"))


def test_the_fixed_arcs_are_every_arc_of_each_built_cell(tmp_path):
    netlist = block_netlist(tmp_path / "block.v", kits.BUILT_CELLS)
    arcs = run.fixed_arcs(netlist, LIB, kits.find_kit("hd"))
    flop = kits.BUILT_CELLS.index("dfrtp_1")
    assert (f"_{flop}_", "CLK", "Q") in arcs and (f"_{flop}_", "RESET_B", "Q") in arcs
    assert len(arcs) == sum(len(found) for found in run.output_arcs(LIB).values())


def test_the_output_arcs_of_the_written_library():
    arcs = run.output_arcs(LIB)
    assert arcs[FLOP] == [("CLK", "Q"), ("RESET_B", "Q")]
    assert ("S", "X") in arcs["sky130_fd_sc_hd__mux2_1"]
    assert arcs["sky130_fd_sc_hd__mux2_1"] == [("A0", "X"), ("A1", "X"), ("S", "X")]


def a21oi_record(tmp_path, change=None):
    states_json = json.loads((CASES / "path_states_a21oi_2_hd.json").read_text())
    if change:
        change(states_json)
    folder = tmp_path / "run" / CORNER / A21OI
    folder.mkdir(parents=True)
    (folder / "states.json").write_text(json.dumps(states_json))
    return states.write_record(tmp_path / "run", CORNER, [A21OI], tmp_path / "record.states", "tests/cases")


def test_a_record_of_the_librarys_indices_is_current(tmp_path):
    run.check_record(a21oi_record(tmp_path), LIB)


def test_a_record_whose_index_differs_is_stale(tmp_path):
    def change(states_json):
        arc = next(arc for arc in states_json["arcs"] if arc["pin"] == "B1")
        arc["index_2_f"][3] *= 1.01
    with pytest.raises(PathCheckError, match=f"does not hold the indices of {A21OI} B1 cell_rise; it is stale"):
        run.check_record(a21oi_record(tmp_path, change), LIB)


def test_a_pin_past_its_limit_stops_the_block():
    result = sta.StaResult([("max slew", "ff1/Q", 1.5, 3.15)], [])
    with pytest.raises(PathCheckError, match="chain_hd: 1 pins past their limits; worst max slew ff1/Q 3.15 "
                                             "against 1.5; no path"):
        run.check_limits("chain_hd", result)
    assert run.check_limits("chain_hd", sta.StaResult([], [])) is None


@pytest.mark.parametrize("order", [1, -1])
def test_the_limit_message_names_the_worst_pin_of_each_check_in_either_order(order):
    violators = [("max capacitance", "u1/Y", 0.14, 0.15), ("max capacitance", "u2/Y", 0.10, 0.13),
                 ("max slew", "u1/Y", 1.5, 1.6)][::order]
    with pytest.raises(PathCheckError, match="chain_hd: 2 pins past their limits; worst max capacitance u2/Y 0.13 "
                                             "against 0.1, max slew u1/Y 1.6 against 1.5;"):
        run.check_limits("chain_hd", sta.StaResult(violators, []))


# COMMAND LINE
@pytest.mark.parametrize("command", ["path-check", "path-states"])
def test_an_unknown_library_fails_and_lists_the_known(command, tmp_path, capsys):
    extra = ["--out", str(tmp_path / "states")] if command == "path-states" else []
    assert main([command, "--library", "nokit", "--build", str(tmp_path)] + extra) == 1
    error = capsys.readouterr().err
    assert "'nokit'" in error and "sky130_fd_sc_hd" in error and "sky130_fd_sc_hdll" in error
    assert list(tmp_path.iterdir()) == []


# REPORT
def report_record(errors):
    stages = [{"instance": "ff0", "cell": FLOP, "from": "CLK", "to": "Q", "edge": "rise", "slew_ns": 0.1,
               "load_pF": 0.002, "arrival_ns": 0.3}]
    rows = [{"block": "pathcheck_32_hd", "design": "pathcheck", "size": 32, "twin": "hd", "role": "own",
             "path": index, "start": "ff0/CLK", "end": f"ff{index}/D", "end_edge": "rise", "stages": stages,
             "sta_ns": 1.0 + error, "spice_ns": 1.0, "error": error, "turned": [], "replay_s": 3.0}
            for index, error in enumerate(errors, 1)]
    rows.append(dict(rows[0], block="crc_alu_16_hd_kit", role="kit", error=0.5, sta_ns=1.5))
    blocks = [{"block": "pathcheck_32_hd", "design": "pathcheck", "size": 32, "twin": "hd", "role": "own",
               "cells": 700, "flow_s": 6.0, "violators": [], "testbench_checks": 4004, "buffers": 2,
               "area_um2": 7000.0, "group": "gistwire_small", "group_origin": "candidate", "wire_load_paths": [],
               "dcalc": [{"instance": "u1", "cell": INV, "from": "A", "to": "Y", "input_edge": "rise",
                          "output_edge": "fall", "spef_delay_ns": 0.1, "wire_load_delay_ns": 0.11,
                          "spef_wire_pF": 0.002, "wire_load_wire_pF": 0.003, "spef_slew_ns": 0.05,
                          "wire_load_slew_ns": 0.06}]},
              {"block": "crc_alu_16_hd_kit", "design": "crc_alu", "size": 16, "twin": "hd", "role": "kit",
               "cells": 40, "flow_s": 2.0, "violators": [["max slew", "u9/Y", 1.5, 2.0]]}]
    return {"commit": "0000000", "date": "2026-01-01 00:00 UTC", "workers": 2, "lib_run": True, "bound": 0.1,
            "step_ps": 1.0, "clock_slew_ns": 0.1, "period_ns": 10.0, "blocks": blocks, "rows": rows,
            "replay_s": 30.0, "step_s": 40.0,
            "tools": {"yosys": "Yosys 0.69", "openroad": "26Q2", "sta": "3.1.0", "ngspice": "ngspice-45"}}


@pytest.mark.parametrize("errors", [(0.031, -0.052), (-0.052, 0.031)])
def test_the_report_names_the_worst_path_of_our_library_in_either_order(errors, tmp_path):
    text = write_report(tmp_path / "path_check.md", report_record(errors)).read_text()
    worst = errors.index(-0.052) + 1
    assert f"Worst error -5.20% (pathcheck_32_hd path {worst}), against the bound of 10%." in text
    # the kit-mapped row, at +50%, is reported apart and never taken for our worst
    assert "| crc_alu_16_hd_kit | 1 |" in text.split("## The kit's path error")[1]
    assert "gistwire_small (candidate)" in text
    assert "| u1 | inv_2 | A to Y | rise to fall | 0.1000 | 0.1100 | +10.0% | 2.00 | 3.00 |" in text
