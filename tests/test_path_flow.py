import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from gistwire import kits
from gistwire.build import models_for, netlist_for
from gistwire.nets.synthesis import SynthesisError, check_netlist, liberty_cells
from gistwire.paths import flow, replay, run, sta
from gistwire.paths.flow import CLOCK_SLEW_NS, PERIOD_NS, FlowError, PathBlock
from gistwire.paths.run import PATH_COUNT, PathCheckError
from gistwire.paths.sta import StaError, StaResult
from gistwire.spice.runner import ngspice_binary

CASES = Path(__file__).parent / "cases"
TWINS = ("hd", "hdll")
PAIR_CASES = {twin: CASES / f"path_flow_pair_{twin}.v" for twin in TWINS}
GENERIC_CASE = CASES / "path_flow_generic.v"
TIED_CASE = CASES / "path_flow_tied.v"
GATE_LINE = re.compile(r"^\* Gate (\S+) (\S+) -> (\S+)\s*$", re.M)

needs_flow = pytest.mark.skipif(
    not os.environ.get("PDK_ROOT") or not os.environ.get("FLOW_HOME")
    or any(shutil.which(tool) is None for tool in ("yosys", "iverilog", "vvp", "openroad", "sta")),
    reason="PDK_ROOT, FLOW_HOME, Yosys, Icarus, OpenROAD or OpenSTA is missing")
needs_sta = pytest.mark.skipif(not os.environ.get("PDK_ROOT") or shutil.which("sta") is None,
                               reason="PDK_ROOT or OpenSTA is missing")
needs_spice = pytest.mark.skipif(
    not os.environ.get("PDK_ROOT") or shutil.which("sta") is None or shutil.which("ngspice") is None,
    reason="PDK_ROOT, OpenSTA or ngspice is missing")


def own_block(design, size, twin):
    return PathBlock(design, size, twin, run.written_library(kits.find_kit(twin)))


def deck_gates(deck):
    return GATE_LINE.findall(Path(deck).read_text())


def stage_gates(path):
    return [(stage.instance, stage.source.port, stage.sink.port) for stage in path.stages]


def port_subckts(kit, build, folder):
    """The port-only subcircuits and an empty model file, as the path check hands them to write_path_spice."""
    folder.mkdir(parents=True, exist_ok=True)
    full = Path(netlist_for(kit, build)).resolve()
    ports = replay.write_port_subckts(full, [kit.cell_name(twin) for twin in kits.BUILT_CELLS],
                                      folder / "ports.spice")
    models = folder / "no_models.spice"
    models.write_text("* the models are included around the deck\n")
    return full, ports, models


# PATHCHECK 32, MAPPED, REPAIRED AND ROUTED

def build_pathcheck(twin, folder):
    block = own_block("pathcheck", 32, twin)
    mapped, simulation = flow.map_block(block, folder)
    checks = flow.gate_level(block, simulation, folder / "testbench")
    netlist, spef, buffers, _ = flow.place_route(block, mapped, folder)

    kit = block.kit
    _, ports, models = port_subckts(kit, folder / "build", folder)
    arcs = run.fixed_arcs(netlist, block.liberty, kit)
    timed = sta.run(block.liberty, netlist, block.design, folder, spef=spef, arcs=arcs, path_count=PATH_COUNT,
                    decks=folder / "decks", subckts=ports, models=models, period=PERIOD_NS,
                    clock_slew=CLOCK_SLEW_NS, name="sta_spef")
    return SimpleNamespace(block=block, folder=folder, mapped=mapped, checks=checks, netlist=netlist,
                           buffers=buffers, timed=timed, instances=run.instance_cells(netlist))


@pytest.fixture(scope="module")
def pathcheck(tmp_path_factory):
    built = {}

    def block(twin):
        if twin not in built:
            built[twin] = build_pathcheck(twin, tmp_path_factory.mktemp(f"pathcheck_{twin}"))
        return built[twin]
    return block


@needs_flow
@pytest.mark.parametrize("twin", TWINS)
def test_pathcheck_maps_to_the_six_logic_cells_of_the_written_library(pathcheck, twin):
    case = pathcheck(twin)
    kit = case.block.kit
    mapped = flow.cell_counts(case.mapped)
    assert set(mapped) == {kit.cell_name(cell) for cell in kits.BUILT_CELLS if cell != "buf_8"}
    flow.check_constants(case.block, case.mapped)

    # buf_8 comes from repair_design alone
    buffer = kit.cell_name("buf_8")
    repaired = flow.cell_counts(case.netlist)
    assert repaired.pop(buffer, 0) == case.buffers
    assert repaired == mapped
    flow.check_constants(case.block, case.netlist)


@needs_flow
@pytest.mark.parametrize("twin", TWINS)
def test_gate_level_testbench_passes_on_the_mapped_pathcheck(pathcheck, twin):
    bench = (flow.TESTBENCHES / "tb_pathcheck.v").read_text()
    cycles = int(re.search(r"^\s*parameter CYCLES = (\d+);", bench, re.M).group(1))
    # two checks before reset is released, two each cycle and two at the mid-run reset
    assert pathcheck(twin).checks == 2 * (cycles + 2)


@needs_flow
@pytest.mark.parametrize("twin", TWINS)
def test_repaired_pathcheck_has_no_pin_past_its_limits(pathcheck, twin):
    case = pathcheck(twin)
    assert case.buffers > 0
    assert case.timed.violators == []
    run.check_limits(case.block.name, case.timed)


@needs_flow
@pytest.mark.parametrize("twin", TWINS)
def test_the_path_check_times_path_count_paths_from_flop_clock_to_flop_data(pathcheck, twin):
    case = pathcheck(twin)
    flop = case.block.kit.cell_name("dfrtp_1")
    paths = case.timed.paths
    assert len(paths) == PATH_COUNT
    assert [path.index for path in paths] == list(range(1, PATH_COUNT + 1))
    assert len({path.end for path in paths}) == PATH_COUNT
    for path in paths:
        launch = path.stages[0]
        assert path.start == launch.source.pin
        assert (launch.cell, launch.source.port) == (flop, "CLK")
        assert case.instances[launch.instance] == flop

        end_instance, end_port = path.end.rsplit("/", 1)
        assert end_port == "D"
        assert path.end_pin.cell == flop and case.instances[end_instance] == flop
        assert path.delay > 0

        deck = case.folder / "decks" / f"path{path.index}_1.sp"
        assert deck_gates(deck) == stage_gates(path)


# MAPPED NETLIST CHECKS

def test_a_generic_cell_left_by_the_mapping_fails():
    block = own_block("path_flow_pair", 1, "hd")
    allowed = {cell: info["outputs"] for cell, info in liberty_cells(block.liberty).items()}
    check_netlist(block, PAIR_CASES["hd"], allowed)
    flow.check_constants(block, GENERIC_CASE)
    with pytest.raises(SynthesisError, match=r"^path_flow_pair 1 on hd: synthesis left generic cells \\\$_NOT_$"):
        check_netlist(block, GENERIC_CASE, allowed)


def test_a_cell_pin_tied_to_a_constant_fails():
    block = own_block("path_flow_tied", 1, "hd")
    allowed = {cell: info["outputs"] for cell, info in liberty_cells(block.liberty).items()}
    check_netlist(block, TIED_CASE, allowed)
    flow.check_constants(block, PAIR_CASES["hd"])
    with pytest.raises(FlowError, match=r"^path_flow_tied_1_hd: the mapped netlist ties 1 cell pins to a constant"):
        flow.check_constants(block, TIED_CASE)


def test_a_missing_written_library_stops_the_mapping(tmp_path):
    block = PathBlock("pathcheck", 32, "hd", tmp_path / "absent.lib")
    with pytest.raises(FlowError, match=r"^pathcheck_32_hd: written library .*absent.lib is missing"):
        flow.map_block(block, tmp_path / "map")


@needs_flow
def test_a_truncated_written_library_stops_the_mapping(tmp_path):
    text = run.written_library(kits.find_kit("hd")).read_text()
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(text[:len(text) // 2])
    block = PathBlock("pathcheck", 32, "hd", truncated)
    with pytest.raises(FlowError, match=r"^pathcheck_32_hd: Yosys failed"):
        flow.map_block(block, tmp_path / "map")


# DECKS OF ONE SHORT PATH

@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    built = {}

    def block(twin):
        if twin not in built:
            kit = kits.find_kit(twin)
            folder = tmp_path_factory.mktemp(f"pair_{twin}")
            full, ports, models = port_subckts(kit, folder / "build", folder)
            timed = sta.run(run.written_library(kit), PAIR_CASES[twin], "path_flow_pair", folder, path_count=1,
                            decks=folder / "decks", subckts=ports, models=models, period=PERIOD_NS,
                            clock_slew=CLOCK_SLEW_NS)
            built[twin] = SimpleNamespace(kit=kit, folder=folder, build=folder / "build", full=full, ports=ports,
                                          models=models, timed=timed, deck=folder / "decks" / "path1_1.sp")
        return built[twin]
    return block


@needs_sta
@pytest.mark.parametrize("twin", TWINS)
def test_write_path_spice_writes_a_gate_for_each_stage(pair, twin):
    case = pair(twin)
    path, = case.timed.paths
    assert (path.start, path.end) == ("launch/CLK", "capture/D")
    assert case.deck.is_file()
    assert deck_gates(case.deck) == stage_gates(path) == [("launch", "CLK", "Q"), ("invert", "A", "Y")]


@needs_sta
def test_a_port_file_without_a_cell_of_the_path_stops_write_path_spice(pair, tmp_path):
    case = pair("hd")
    kit = case.kit
    ports = replay.write_port_subckts(case.full, [kit.cell_name("dfrtp_1")], tmp_path / "ports.spice")
    with pytest.raises(StaError, match=r"^path_flow_pair: OpenSTA stopped \(exit 1\): .*missing definitions"):
        sta.run(run.written_library(kit), PAIR_CASES["hd"], "path_flow_pair", tmp_path, path_count=1,
                decks=tmp_path / "decks", subckts=ports, models=case.models)


@needs_sta
def test_a_cell_outside_the_deck_netlist_stops_the_port_file(pair, tmp_path):
    case = pair("hd")
    cells = [case.kit.cell_name("dfrtp_1"), case.kit.prefix + "nand4_1"]
    with pytest.raises(replay.ReplayError, match=r"has no subcircuit of sky130_fd_sc_hd__nand4_1$"):
        replay.write_port_subckts(case.full, cells, tmp_path / "ports.spice")


@pytest.mark.spice
@needs_spice
@pytest.mark.parametrize("twin", TWINS)
def test_ngspice_runs_each_written_deck_with_the_full_netlist(pair, twin, tmp_path):
    case = pair(twin)
    corner = kits.find_corner(run.CORNER)
    parameters, model_files = models_for(run.CORNER, case.build)

    # corner models and the full netlist around the deck
    lines = case.deck.read_text().splitlines()
    includes = [line for line in lines if line.lower().startswith(".include")]
    analyses = [line for line in lines if line.lower().startswith(".tran")]
    assert len(includes) == 2 and len(analyses) == 1
    header = [lines[0], ".param " + " ".join(parameters)]
    header += [f'.include "{path}"' for path in model_files]
    header += [f'.include "{case.full}"', f".temp {corner.temperature:g}"]
    body = [".tran 1p 1n" if line in analyses else line for line in lines[1:] if line not in includes]
    wrapped = tmp_path / "wrapped.sp"
    wrapped.write_text("\n".join(header + body) + "\n")

    result = subprocess.run([ngspice_binary(), "-b", wrapped.name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    assert [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)] == []
    rows = re.search(r"^No\. of Data Rows : (\d+)$", output, re.M)
    assert rows and int(rows.group(1)) > 0, output[-2000:]


# UNREPAIRED COPIES

def without_repair(folder):
    lines = flow.TCL.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.lstrip().startswith("repair_design")]
    assert len(lines) - len(kept) == 2
    copy = folder / "place_route_unrepaired.tcl"
    copy.write_text("".join(kept))
    return copy


@pytest.fixture(scope="module")
def unrepaired(tmp_path_factory, pathcheck):
    built = {}

    def block(design, size, twin):
        if (design, size, twin) not in built:
            folder = tmp_path_factory.mktemp(f"unrepaired_{design}_{size}_{twin}")
            if design == "pathcheck":
                case = pathcheck(twin)
                chosen, mapped = case.block, case.mapped
            else:
                chosen = own_block(design, size, twin)
                mapped, _ = flow.map_block(chosen, folder / "map")
            with pytest.MonkeyPatch.context() as patch:
                patch.setattr(flow, "TCL", without_repair(folder))
                netlist, spef, buffers, _ = flow.place_route(chosen, mapped, folder)
            timed = sta.run(chosen.liberty, netlist, chosen.design, folder, spef=spef, path_count=PATH_COUNT,
                            period=PERIOD_NS, clock_slew=CLOCK_SLEW_NS, name="sta_spef")
            built[design, size, twin] = SimpleNamespace(block=chosen, buffers=buffers, timed=timed)
        return built[design, size, twin]
    return block


def assert_stops_on_a_loaded_pin(case):
    assert case.buffers == 0
    loaded = {pin for check, pin, _, _ in case.timed.violators if check == "max capacitance"}
    with pytest.raises(PathCheckError, match=r"pins past their limits; worst max capacitance \S+ ") as caught:
        run.check_limits(case.block.name, case.timed)
    named = re.search(r"worst max capacitance (\S+) ", str(caught.value)).group(1)
    assert named in loaded, (str(caught.value), sorted(loaded))


# crc_alu 16 is timed on hdll, the twin that comes nearer its limits without repair_design. On hd
# the worst load is 0.0676 pF against a max_capacitance of 0.1394 pF.
@needs_flow
@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="crc_alu 16 on hdll unrepaired: worst load 0.0763 pF against a max_capacitance of "
                          "0.1001 pF, worst slew 1.138 ns against 1.5 ns, so check_limits has nothing to stop")
def test_an_unrepaired_crc_alu_16_stops_before_any_replay(unrepaired):
    assert_stops_on_a_loaded_pin(unrepaired("crc_alu", 16, "hdll"))


# Unrepaired pathcheck 32 on hd stays 2 fF inside max_capacitance on its most loaded flop, so only
# hdll has a pin to catch.
@needs_flow
def test_an_unrepaired_pathcheck_32_stops_before_any_replay(unrepaired):
    assert_stops_on_a_loaded_pin(unrepaired("pathcheck", 32, "hdll"))


def test_the_limit_message_counts_a_pin_past_both_limits_once():
    timed = StaResult(violators=[("max slew", "_1314_/Q", 1.5, 1.94), ("max capacitance", "_1314_/Q", 0.12, 0.15)],
                      paths=[])
    with pytest.raises(PathCheckError, match=r"^pathcheck_32_hdll: 1 pins past their limits; worst max capacitance "
                                             r"_1314_/Q 0.15 against 0.12, max slew _1314_/Q 1.94 against 1.5;"):
        run.check_limits("pathcheck_32_hdll", timed)
