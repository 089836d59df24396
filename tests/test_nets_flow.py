import fnmatch
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import pytest

from gistwire import kits
from gistwire.errors import GistwireError
from gistwire.nets import estimator as estimator_lines, place_route, readout, run, spef, synthesis
from gistwire.nets.designs import Block
from gistwire.nets.names import normalise
from gistwire.nets.place_route import PlaceRouteError, check_log, place_and_route, read_lengths
from gistwire.nets.synthesis import SynthesisError, check_netlist, kit_liberty, synthesise
from gistwire.nets.table import net_rows

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DONT_USE_CASE = CASES / "nets_dont_use.v"
FANOUT_CASE = CASES / "nets_fanout.v"
FANOUT_SPEF = CASES / "nets_fanout_spef.txt"
CLEAN_LOG = (CASES / "nets_clean_log.txt").read_text()

# routing-layer indices of the estimator's debug output, and the via above each layer
LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")
VIAS = ("mcon", "via", "via2", "via3", "via4")

# the estimator prints lengths with two decimals, and r and c in kohm and pF with three
HAND_LIMIT = 0.02
PRINTED = 0.0005 + 1e-9


@dataclass(frozen=True)
class CaseBlock:
    """A design of tests/cases with the attributes of a Block that synthesis and place and route read."""
    design: str
    size: int
    twin: str
    source: Path
    parameter: str = "WIDTH"
    role: str = "training"

    @property
    def name(self):
        return f"{self.design}_{self.size}_{self.twin}"

    @property
    def kit(self):
        return kits.find_kit(self.twin)


def _cell_types(netlist):
    return {match[0] for match in synthesis.INSTANCE_PATTERN.findall(Path(netlist).read_text())} - synthesis.KEYWORDS


def _excluded_by_pattern(kit, cells):
    """Cells whose kit suffix matches a pattern of DONT_USE, found without synthesis.dont_use."""
    found = set()
    for cell in cells:
        suffix = cell[len(kit.prefix):] if cell.startswith(kit.prefix) else cell
        if any(fnmatch.fnmatchcase(suffix, pattern) for patterns in synthesis.DONT_USE.values()
               for pattern in patterns):
            found.add(cell)
    return found


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


# ONE BLOCK, PLACED AND ROUTED TWICE

@pytest.fixture(scope="module")
def mac(tmp_path_factory, build):
    block = Block("mac", 8, "hd")
    folder = tmp_path_factory.mktemp("mac")
    netlist, simulation, _ = synthesise(block, folder, build)
    liberty = kit_liberty(block.kit, build)
    runs = []
    for name in ("first", "second"):
        run = folder / name
        run.mkdir()
        place_and_route(block, netlist, liberty, run)
        runs.append(run)

    first = runs[0]
    capacitance = estimator_lines.layer_capacitance(place_route.RC_FILE)
    halves = estimator_lines.stub_halves((first / "openroad.log").read_text(),
                                         estimator_lines.routing_layers(block.kit.tech_lef_path), capacitance)
    whole = spef.write_whole_spef(first / "raw.spef", first / "whole.spef", halves,
                                  estimator_lines.resolution(capacitance))
    sta_block = readout.read_back(liberty, netlist, block.design, first / "whole.spef", first)
    lengths = read_lengths(first / "lengths.txt")
    rows = net_rows(block, sta_block, spef.match_nets(sta_block.nets, whole), lengths)
    return SimpleNamespace(
        block=block, folder=folder, netlist=netlist, simulation=simulation, liberty=liberty, runs=runs,
        raw={normalise(name): net for name, net in spef.read_spef(first / "raw.spef").nets.items()},
        whole={normalise(name): net for name, net in whole.nets.items()},
        rows={normalise(row.net): row for row in rows},
        lengths={normalise(name): value for name, value in lengths.items()})


def test_gate_level_testbench_on_the_mapped_netlist(mac, tmp_path):
    assert run.gate_level(mac.block, mac.simulation, tmp_path / "good") > 0

    # the flop that drives acc[0] drives a wire of its own, so the port floats
    text = mac.simulation.read_text()
    assert text.count(".Q(acc[0])") == 1
    broken = tmp_path / "broken.v"
    broken.write_text(text.replace(".Q(acc[0])", ".Q(loose)", 1))
    with pytest.raises(GistwireError, match="FAIL mac 8"):
        run.gate_level(mac.block, broken, tmp_path / "broken")


def test_place_and_route_is_deterministic(mac):
    first, second = ((run / "raw.spef").read_bytes() for run in mac.runs)
    assert len(first) > 0
    assert first == second
    assert (mac.runs[0] / "lengths.txt").read_bytes() == (mac.runs[1] / "lengths.txt").read_bytes()


# ONE ROUTED NET BY HAND

SEGMENT = re.compile(r"^\S+ -> \S+ ([\d.]+)u layer=(\d+) r=([\d.]+) c=([\d.]+)$")
STUB = re.compile(r"^\S+ -> (\S+) \(-?[\d.]+, -?[\d.]+\) ([\d.]+)u layer=(\d+) r=([\d.]+) via_res=[\d.]+ c=([\d.]+)$")
VIA = re.compile(r"^\S+ -> \S+ via (\d+)-(\d+) r=([\d.]+)$")
# each stub is printed a second time, with its length in whole microns
STUB_AGAIN = re.compile(r"^pin \S+ -> to grid \d+u layer=\d+ r=[\d.]+ via_res=[\d.]+ c=[\d.]+$")


def _rc_file():
    text = place_route.RC_FILE.read_text()
    layers = {name: (float(resistance), float(capacitance)) for name, resistance, capacitance in re.findall(
        r"^set_layer_rc -layer (\S+) -resistance (\S+) -capacitance (\S+)$", text, re.M)}
    vias = {name: float(resistance) for name, resistance in re.findall(
        r"^set_layer_rc -via (\S+) -resistance (\S+)$", text, re.M)}
    assert set(layers) == set(LAYERS) and set(vias) == set(VIAS)
    return layers, vias


def _estimator_nets(log):
    nets = {}
    net = None
    prefix = "[DEBUG EST-est_rc] "
    for line in log.splitlines():
        if not line.startswith(prefix):
            continue
        text = line[len(prefix):]
        if text.startswith("net "):
            net = nets.setdefault(normalise(text[4:]), {"segments": [], "stubs": [], "vias": []})
        elif match := SEGMENT.match(text):
            net["segments"].append((float(match[1]), int(match[2]), float(match[3]), float(match[4])))
        elif match := STUB.match(text):
            net["stubs"].append((match[1], float(match[2]), int(match[3]), float(match[4]), float(match[5])))
        elif match := VIA.match(text):
            net["vias"].append((int(match[1]), int(match[2]), float(match[3])))
        elif not STUB_AGAIN.match(text):
            raise AssertionError(f"unread estimator line {text!r}")
    return nets


@pytest.fixture(scope="module")
def estimator(mac):
    return _estimator_nets((mac.runs[0] / "openroad.log").read_text())


def test_estimator_layers_are_routing_layers(mac, estimator):
    assert tuple(estimator_lines.routing_layers(mac.block.kit.tech_lef_path)) == LAYERS
    layers, vias = _rc_file()
    assert set(estimator) == set(mac.raw)
    for net in estimator.values():
        for lower, upper, printed in net["vias"]:
            assert abs(lower - upper) == 1
            assert abs(printed - vias[VIAS[min(lower, upper) - 1]]) <= PRINTED
        for length, layer, printed, _ in net["segments"]:
            assert abs(printed - length * layers[LAYERS[layer - 1]][0]) <= PRINTED


def test_routed_net_against_a_hand_calculation(mac, estimator):
    layers, _ = _rc_file()
    chosen = sorted(name for name, net in estimator.items()
                    if any(length > 0 for length, *_ in net["segments"])
                    and len(net["stubs"]) == 2 and len(mac.raw[name].connections) == 2)[0]
    net = estimator[chosen]
    pins = {pin.replace("/", ":") for pin, *_ in net["stubs"]}
    assert pins == {pin for _, pin, _ in mac.raw[chosen].connections}

    wires = [(length, layer, printed) for length, layer, _, printed in net["segments"]]
    wires += [(length, layer, printed) for _, length, layer, _, printed in net["stubs"]]
    hand = 0.0  # fF
    for length, layer, printed in wires:
        capacitance = length * layers[LAYERS[layer - 1]][1]
        assert abs(printed - capacitance) <= PRINTED
        hand += capacitance * 1e3

    total = mac.whole[chosen].total * 1e15
    sta = mac.rows[chosen].wire_capacitance_fF
    assert abs(total - hand) <= HAND_LIMIT * hand, (chosen, hand, total)
    assert abs(sta - hand) <= HAND_LIMIT * hand, (chosen, hand, sta)


def test_every_pin_node_gets_its_own_stub_half(mac, estimator):
    layers, _ = _rc_file()
    checked = 0
    for name, net in estimator.items():
        caps = {normalise(node): value for node, _, value in mac.whole[name].caps}
        for pin, length, layer, _, _ in net["stubs"]:
            node = normalise(pin.replace("/", ":"))
            half = length * layers[LAYERS[layer - 1]][1] * 1e-12 / 2
            resolution = 0.005 * layers[LAYERS[layer - 1]][1] * 1e-12 / 2
            if half == 0:
                continue
            assert abs(caps[node] - half) <= 0.001 * mac.whole[name].total + 2 * resolution, (name, pin)
            checked += 1
    assert checked > 500


def test_zero_length_net_gets_its_pin_halves_back(mac):
    chosen = sorted(name for name, net in mac.raw.items()
                    if mac.lengths[name] == 0 and len(net.connections) == 2 and len(net.caps) == 1)[0]
    raw = mac.raw[chosen]
    whole = mac.whole[chosen]
    assert raw.total > 0
    assert abs(raw.capacitance - raw.total / 2) <= 1e-4 * raw.total / 2, chosen
    assert abs(whole.capacitance - raw.total) <= 0.001 * raw.total, chosen
    assert abs(mac.rows[chosen].wire_capacitance_fF - raw.total * 1e15) <= 0.001 * raw.total * 1e15, chosen


# FANOUT AS OPENSTA COUNTS IT

def test_fanout_counts_sink_pins_and_output_port(tmp_path, build):
    block = CaseBlock("nets_fanout", 1, "hd", FANOUT_CASE)
    liberty = kit_liberty(block.kit, build)
    sta_block = readout.read_back(liberty, FANOUT_CASE, block.design, FANOUT_SPEF, tmp_path)
    whole = spef.read_spef(FANOUT_SPEF)

    # no route, so any length
    lengths = {name: 1.0 for name in whole.nets}
    rows = {row.net: row for row in net_rows(block, sta_block, spef.match_nets(sta_block.nets, whole), lengths)}

    net = sta_block.nets["inverted"]
    assert [cell for _, cell in net.loads].count(None) == 1
    assert net.fanout == 3
    assert rows["inverted"].fanout == 3
    assert rows["inverted"].kind == "port"
    assert rows["inverted"].driver_cell == "sky130_fd_sc_hd__inv_1"
    assert rows["y"].fanout == 1

    report = (tmp_path / "report_net.txt").read_text()
    block_text = report.split("Net inverted\n")[1].split("\nNet ")[0]
    assert re.findall(r"^ Number of loads: (\d+)$", block_text, re.M) == ["3"]


# THE DONT_USE LIST

# cells of each kit named by hand, one or more of every group that the kit has
LEFT_OUT = {
    "hd": {"decap_3", "diode_2", "lpflow_decapkapwr_3", "probe_p_8", "probec_p_8", "lpflow_isobufsrc_1",
           "lpflow_inputiso1p_1", "dlclkp_1", "sdlclkp_1", "clkbuf_4", "clkinv_1", "clkinvlp_2", "clkdlybuf4s15_1",
           "dlygate4sd1_1", "dlymetal6s2s_1", "sdfrtp_1", "sedfxtp_1", "ebufn_1", "einvn_0", "einvp_1",
           "macro_sparecell"},
    "hdll": {"decap_3", "diode_2", "probe_p_8", "probec_p_8", "inputiso1p_1", "isobufsrc_1", "sdlclkp_1",
             "clkbuf_4", "clkinv_1", "clkinvlp_2", "clkmux2_1", "dlygate4sd1_1", "sdfrtp_1", "sedfxbp_1",
             "ebufn_1", "einvn_1", "einvp_1", "muxb4to1_1"},
}
KEPT = {twin: {"inv_1", "inv_2", "nand2_1", "a21oi_2", "mux2_1", "dfrtp_1", "dfstp_1", "conb_1", "xor2_1", "buf_8"}
        for twin in ("hd", "hdll")}

@pytest.fixture(scope="module")
def dont_use_blocks(tmp_path_factory, build):
    blocks = {}
    for twin in ("hd", "hdll"):
        block = CaseBlock("nets_dont_use", 6, twin, DONT_USE_CASE)
        folder = tmp_path_factory.mktemp(f"dont_use_{twin}")
        netlist = synthesise(block, folder, build)[0]
        blocks[twin] = SimpleNamespace(block=block, folder=folder, netlist=netlist,
                                       cells=synthesis.liberty_cells(kit_liberty(block.kit, build)))
    return blocks


@pytest.mark.parametrize("twin", ["hd", "hdll"])
def test_no_dont_use_cell_is_mapped(dont_use_blocks, twin):
    case = dont_use_blocks[twin]
    types = _cell_types(case.netlist)
    assert any(cell.endswith("dfrtp_1") for cell in types)
    assert all(cell.startswith(case.block.kit.prefix) for cell in types)
    assert _excluded_by_pattern(case.block.kit, types) == set()


def test_dont_use_finds_every_group_in_each_kit(dont_use_blocks):
    empty = set()
    for twin, case in dont_use_blocks.items():
        kit = case.block.kit
        excluded = synthesis.dont_use(kit, case.cells)
        names = {cell[len(kit.prefix):] for cell, _ in excluded}
        assert KEPT[twin].isdisjoint(names)
        assert LEFT_OUT[twin] <= names
        for reason, patterns in synthesis.DONT_USE.items():
            if not [cell for cell, group in excluded if group == reason]:
                empty.add((twin, patterns))
    assert empty == {("hdll", ("macro_sparecell",))}

    isolation = {"hd": ("lpflow_isobufsrc_1", "lpflow_inputiso1p_1"), "hdll": ("isobufsrc_1", "inputiso1p_1")}
    for twin, suffixes in isolation.items():
        kit = dont_use_blocks[twin].block.kit
        excluded = {cell for cell, _ in synthesis.dont_use(kit, dont_use_blocks[twin].cells)}
        assert {kit.prefix + suffix for suffix in suffixes} <= excluded


def test_without_the_list_abc_maps_excluded_cells(dont_use_blocks, tmp_path):
    case = dont_use_blocks["hd"]
    script = (case.folder / "synth.ys").read_text()
    assert "-dont_use " in script
    free = re.sub(r" -dont_use \S+", "", script).replace(str(case.folder), str(tmp_path))
    (tmp_path / "synth.ys").write_text(free)

    result = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "synth.log"), str(tmp_path / "synth.ys")],
                            capture_output=True, text=True, cwd=tmp_path, env=dict(os.environ, TMPDIR="/tmp"))
    assert result.returncode == 0, result.stderr
    mapped = _excluded_by_pattern(case.block.kit, _cell_types(tmp_path / "netlist.v"))
    assert mapped, "ABC mapped no excluded cell without the dont_use flags"


# SYNTHESIS FAILURES

def _variant(tmp_path, good, bad):
    text = DONT_USE_CASE.read_text()
    assert good in text
    path = tmp_path / DONT_USE_CASE.name
    path.write_text(text.replace(good, bad, 1))
    return path


def test_syntax_error_names_the_block(tmp_path, build):
    source = _variant(tmp_path, "assign merged = ~a | b;", "assign merged = ~a | b")
    block = CaseBlock("nets_dont_use", 6, "hd", source)
    with pytest.raises(SynthesisError, match=r"^nets_dont_use 6 on hd: Yosys failed .*syntax error"):
        synthesise(block, tmp_path / "synthesis", build)


def test_undriven_output_stops_synthesis(tmp_path, build):
    source = _variant(tmp_path, "    assign any_set = |(a & b);\n", "")
    block = CaseBlock("nets_dont_use", 6, "hd", source)
    with pytest.raises(SynthesisError, match=r"^nets_dont_use 6 on hd: wires without a driver: any_set;"):
        synthesise(block, tmp_path / "synthesis", build)


CHECKED = """module nets_check (a, b, y, out);
  input a;
  input b;
  output y;
  output out;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(y)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(a),
    .B(b),
    .Y(out)
  );
endmodule
"""
NAND = """  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(a),
    .B(b),
    .Y(out)
  );
"""


@pytest.mark.parametrize("bad, message", [
    ("  assign out = 1'bx;\n", "output ports without a driver: out"),
    (NAND.replace("sky130_fd_sc_hd__nand2_1", "\\$_AND_"), r"synthesis left generic cells \\\$_AND_"),
], ids=["x", "generic"])
def test_check_netlist_refuses_x_and_generic_cells(tmp_path, bad, message):
    block = CaseBlock("nets_check", 1, "hd", tmp_path / "nets_check.v")
    allowed = {"sky130_fd_sc_hd__inv_1": {"Y"}, "sky130_fd_sc_hd__nand2_1": {"Y"}}
    path = tmp_path / "netlist.v"
    path.write_text(CHECKED)
    check_netlist(block, path, allowed)

    assert NAND in CHECKED
    path.write_text(CHECKED.replace(NAND, bad))
    with pytest.raises(SynthesisError, match=rf"^nets_check 1 on hd: {message}"):
        check_netlist(block, path, allowed)


# COMMAND LINE

def test_unknown_library_lists_the_known_ones(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gistwire", "nets", "--library", "nokit", "--build",
                             str(tmp_path / "build")], capture_output=True, text=True, cwd=REPOSITORY)
    assert result.returncode != 0
    assert "'nokit'" in result.stderr
    assert re.search(r"\bhd\b", result.stderr) and re.search(r"\bhdll\b", result.stderr), result.stderr
    assert "Traceback" not in result.stderr


# PLACE AND ROUTE LOG

TOTAL = "Total             4935           913           18.50%             0 /  0 /  0\n"


def test_clean_log_passes(tmp_path):
    assert TOTAL in CLEAN_LOG
    check_log(Block("mac", 8, "hd"), CLEAN_LOG, 0, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    (TOTAL, TOTAL.replace("0 /  0 /  0", "0 /  2 /  2"), r"overflow \(horizontal, vertical, total\) of 0, 2, 2"),
    (TOTAL, TOTAL.replace("0 /  0 /  0", "0 /  0 /  5"), r"overflow \(horizontal, vertical, total\) of 0, 0, 5"),
    ("gistwire: done\n", "[ERROR GRT-0118] Routing congestion too high.\ngistwire: done\n", "GRT-0118"),
    ("gistwire: done\n", "", "stopped before the end"),
])
def test_bad_log_fails(tmp_path, old, new, message):
    assert old in CLEAN_LOG
    with pytest.raises(PlaceRouteError, match=message):
        check_log(Block("mac", 8, "hd"), CLEAN_LOG.replace(old, new, 1), 0, tmp_path)


def test_log_without_congestion_report_fails(tmp_path):
    start = CLEAN_LOG.index("[INFO GRT-0096]")
    end = CLEAN_LOG.index("[INFO GRT-0018]")
    with pytest.raises(PlaceRouteError, match="no congestion report"):
        check_log(Block("mac", 8, "hd"), CLEAN_LOG[:start] + CLEAN_LOG[end:], 0, tmp_path)


def test_error_exit_fails(tmp_path):
    with pytest.raises(PlaceRouteError, match=r"exit 1"):
        check_log(Block("mac", 8, "hd"), CLEAN_LOG, 1, tmp_path)


# NEW DESIGNS ON THEIR MAPPED NETLISTS
NEW_DESIGNS = ("spi_ctrl", "regfile", "mix_round", "sort_net")


def flop_driven_output(netlist):
    """An output port bit that a flop's Q pin drives directly, and its count of such connections."""
    text = Path(netlist).read_text()
    outputs = {match[3].lstrip("\\") for match in synthesis.PORT_PATTERN.findall(text) if match[0] == "output"}
    for match in re.finditer(r"\.Q\(\s*([^()\s]+?)\s*\)", text):
        name = match.group(1).lstrip("\\")
        if name.split("[")[0] in outputs:
            return match.group(0), text.count(match.group(0))
    raise AssertionError(f"{netlist}: no output port is driven by a flop's Q pin")


@pytest.mark.parametrize("design", NEW_DESIGNS)
def test_new_design_bench_fails_with_an_output_port_left_floating(design, tmp_path):
    from gistwire.nets.designs import DESIGNS

    size = DESIGNS[design][2][0]
    block = Block(design, size, "hd")
    _, simulation, _ = synthesise(block, tmp_path / "synthesis", tmp_path / "build")
    assert run.gate_level(block, simulation, tmp_path / "good") > 0

    connection, count = flop_driven_output(simulation)
    assert count == 1
    broken = tmp_path / "broken.v"
    broken.write_text(simulation.read_text().replace(connection, ".Q(loose)", 1))
    with pytest.raises(GistwireError, match=f"FAIL {design} {size}"):
        run.gate_level(block, broken, tmp_path / "broken")


def test_a_missing_design_file_stops_synthesis_naming_it(tmp_path):
    block = CaseBlock("absent", 8, "hd", tmp_path / "absent.v")
    with pytest.raises(SynthesisError, match=r"^absent 8 on hd: design file .*absent.v is missing"):
        synthesise(block, tmp_path / "synthesis", tmp_path / "build")
