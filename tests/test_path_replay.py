import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gistwire import build, kits
from gistwire.paths import replay, sta, states
from gistwire.paths import run as path_run
from gistwire.paths.flow import CLOCK_SLEW_NS, PERIOD_NS
from gistwire.paths.replay import ReplayError
from gistwire.spice.runner import SPICEINIT

pytestmark = [pytest.mark.spice,
              pytest.mark.skipif(not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None
                                 or shutil.which("sta") is None, reason="needs the kits, ngspice and OpenSTA")]

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_025C_1v80"
HAND_FIGURE = re.compile(r"^(\w+)\s*=\s*([-0-9.eE+]+)", re.M)
PLACEHOLDER = re.compile(r"@[A-Z_]+@")

CHAIN = """module chain (clk, rst_n, din, dout);
  input clk, rst_n, din;
  output dout;
  wire q, y;
  {prefix}dfrtp_1 launch (.CLK(clk), .D(din), .RESET_B(rst_n), .Q(q));
  {prefix}inv_2 stage (.A(q), .Y(y));
  {prefix}dfrtp_1 capture (.CLK(clk), .D(y), .RESET_B(rst_n), .Q(dout));
endmodule
"""

# Four inverters load the launching flop so that its path through B1 is later than those
# through A1 and A2, which without them is the other way round.
SIDE_CHAIN = """module chain (clk, rst_n, din, a1_in, a2_in, dout);
  input clk, rst_n, din, a1_in, a2_in;
  output dout;
  wire q, a1, a2, y, spare0, spare1, spare2, spare3;
  {prefix}dfrtp_1 launch (.CLK(clk), .D(din), .RESET_B(rst_n), .Q(q));
  {prefix}dfrtp_1 side1 (.CLK(clk), .D(a1_in), .RESET_B(rst_n), .Q(a1));
  {prefix}dfrtp_1 side2 (.CLK(clk), .D(a2_in), .RESET_B(rst_n), .Q(a2));
  {prefix}inv_2 load0 (.A(q), .Y(spare0));
  {prefix}inv_2 load1 (.A(q), .Y(spare1));
  {prefix}inv_2 load2 (.A(q), .Y(spare2));
  {prefix}inv_2 load3 (.A(q), .Y(spare3));
  {prefix}a21oi_2 stage (.A1(a1), .A2(a2), .B1(q), .Y(y));
  {prefix}dfrtp_1 capture (.CLK(clk), .D(y), .RESET_B(rst_n), .Q(dout));
endmodule
"""

# the states of a21oi_2 in which B1 switches Y, as (A1, A2)
B1_SIDES = ((0, 0), (0, 1), (1, 0))

TWINS = ["hd", "hdll"]


@dataclasses.dataclass
class Chain:
    kit: kits.Kit
    path: sta.TimedPath
    deck: str           # write_path_spice's deck of the one path
    liberty: Path
    netlist: Path
    pins: dict


# OPENSTA AND REPLAY
def timed_chain(kit, template, folder, build_dir):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = build.netlist_for(kit, build_dir).resolve()
    verilog = folder / "chain.v"
    verilog.write_text(template.format(prefix=kit.prefix))
    ports = replay.write_port_subckts(netlist, [kit.cell_name(twin) for twin in kits.BUILT_CELLS],
                                      folder / "ports.spice")
    no_models = folder / "no_models.spice"
    no_models.write_text("* the replay includes the corner's models itself\n")
    liberty = path_run.written_library(kit)
    result = sta.run(liberty, verilog, "chain", folder, path_count=1, decks=folder / "decks", subckts=ports,
                     models=no_models, period=PERIOD_NS, clock_slew=CLOCK_SLEW_NS)
    path = result.paths[0]
    deck = (folder / "decks" / "path1_1.sp").read_text()
    return Chain(kit, path, deck, liberty, netlist, replay.cell_pins(netlist, liberty))


def built_replay(chain, record, models, title, step_ps=replay.STEP_PS):
    corner = kits.find_corner(CORNER)
    return replay.build(chain.deck, chain.path, chain.pins, record, models, chain.netlist, corner.vdd,
                        corner.temperature, CLOCK_SLEW_NS, path_run.slew_scale(chain.liberty),
                        f"{chain.kit.key} {title}", step_ps=step_ps)


def committed_record(kit):
    record = states.read_record(path_run.states_record(kit))
    path_run.check_record(record, path_run.written_library(kit))
    return record


def forced_record(text, cell, pin, label):
    """The record with every table of one arc holding the one label."""
    lines, inside, current, replaced = [], False, None, 0
    for line in text.splitlines():
        keyword, _, rest = line.partition(" ")
        if keyword == "cell":
            current, inside = rest.split()[0], False
        elif keyword == "arc":
            inside = current == cell and rest.split()[0] == pin
        elif inside and keyword == "table":
            lines.append(f"table {rest.split()[0]} {label}")
            replaced += 1
            continue
        elif inside and keyword == "grid":
            continue
        lines.append(line)
    assert replaced, f"the record has no table of {cell} {pin}"
    return "\n".join(lines) + "\n"


# HAND-WRITTEN DECK
def hand_delay(chain, models, folder):
    """CLK 50% to capture D 50% of the hand-written chain, in ns, after checking its ramp and starting levels."""
    text = (CASES / f"path_chain_hand_{chain.kit.key}.sp").read_text()
    ramp = float(re.search(r"^\.param ramp=([\d.]+)p\b", text, re.M).group(1)) * 1e-3
    assert ramp == pytest.approx(CLOCK_SLEW_NS * path_run.slew_scale(chain.liberty), rel=1e-4)

    params, includes = models
    text = (text.replace("@MODEL_PARAMS@", " ".join(params))
            .replace("@MODEL_INCLUDES@", "\n".join(f'.include "{path}"' for path in includes))
            .replace("@NETLIST@", str(chain.netlist)))
    assert not PLACEHOLDER.search(text)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hand.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    completed = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = {name: float(value) for name, value in HAND_FIGURE.findall(completed.stdout)}
    assert {"q_before", "y_before", "delay"} <= set(figures), completed.stdout[-2000:]

    vdd = kits.find_corner(CORNER).vdd
    assert abs(figures["q_before"]) < 0.05 * vdd and abs(figures["y_before"] - vdd) < 0.05 * vdd, figures
    return figures["delay"] * 1e9


# FIXTURES
@pytest.fixture(scope="module")
def build_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="module")
def models(build_dir):
    return build.models_for(CORNER, build_dir)


@pytest.fixture(scope="module")
def inverter_chain(request, tmp_path_factory, build_dir):
    kit = kits.find_kit(request.param)
    chain = timed_chain(kit, CHAIN, tmp_path_factory.mktemp(f"chain_{kit.key}"), build_dir)
    assert [(stage.instance, stage.source.port, stage.sink.port, stage.sink.edge) for stage in chain.path.stages] \
        == [("launch", "CLK", "Q", "rise"), ("stage", "A", "Y", "fall")]
    assert (chain.path.end, chain.path.end_pin.edge) == ("capture/D", "fall")
    return chain


@pytest.fixture(scope="module")
def inverter_replay(inverter_chain, models, tmp_path_factory):
    built = built_replay(inverter_chain, committed_record(inverter_chain.kit), models, "chain")
    return replay.run(built, tmp_path_factory.mktemp(f"replay_{inverter_chain.kit.key}"), "step_1ps")


# CHAIN AGAINST THE HAND-WRITTEN DECK
@pytest.mark.parametrize("inverter_chain", TWINS, indirect=True)
def test_the_chain_replay_agrees_with_the_hand_written_deck(inverter_chain, models, request, tmp_path):
    hand = hand_delay(inverter_chain, models, tmp_path / "hand")
    print(f"{inverter_chain.kit.key} hand-written {hand:.5f} ns, OpenSTA {inverter_chain.path.delay:.5f} ns")
    replayed = request.getfixturevalue("inverter_replay").delay
    print(f"{inverter_chain.kit.key} replay {replayed:.5f} ns ({replayed / hand - 1:+.3%} against the hand deck)")
    assert replayed == pytest.approx(hand, rel=0.01), f"replay {replayed:.5f} ns, hand-written {hand:.5f} ns"


# STEP AND RESET
@pytest.mark.parametrize("inverter_chain", TWINS, indirect=True)
def test_a_tenth_of_the_step_moves_the_chain_replay_by_under_half_a_percent(inverter_chain, models, request,
                                                                          tmp_path):
    coarse = request.getfixturevalue("inverter_replay").delay
    built = built_replay(inverter_chain, committed_record(inverter_chain.kit), models, "chain at 0.1 ps", 0.1)
    fine = replay.run(built, tmp_path, "step_0.1ps").delay
    print(f"{inverter_chain.kit.key} step 1 ps {coarse:.5f} ns, step 0.1 ps {fine:.5f} ns ({coarse / fine - 1:+.3%})")
    assert coarse == pytest.approx(fine, rel=0.005), f"step 1 ps {coarse:.5f} ns, step 0.1 ps {fine:.5f} ns"


@pytest.mark.parametrize("inverter_chain", TWINS, indirect=True)
def test_a_launching_flop_held_in_reset_fails_the_replay(inverter_chain, models, request, tmp_path):
    # the deck must replay before the edit, so that the failure below is the reset's
    request.getfixturevalue("inverter_replay")
    built = built_replay(inverter_chain, committed_record(inverter_chain.kit), models, "chain in reset")
    launch = inverter_chain.path.stages[0]
    (clear,) = inverter_chain.pins[launch.cell].inactive
    source = re.escape(replay.node(f"{launch.instance}/{clear}"))
    deck, count = re.subn(rf"^(v\w+ {source} 0) \S+$", r"\1 0", built.deck, flags=re.M)
    assert count == 1, f"the deck ties no single source to {launch.instance}/{clear}"
    with pytest.raises(ReplayError, match=r"found no edge or failed \(.*end_edge|endpoint sits at"):
        replay.run(dataclasses.replace(built, deck=deck), tmp_path, "in_reset")


# SIDE STATE OF A21OI_2 B1
@pytest.mark.parametrize("twin", ["hd", "hdll"])
def test_the_recorded_side_state_replays_as_the_slowest_of_the_three(twin, build_dir, models, tmp_path):
    kit = kits.find_kit(twin)
    chain = timed_chain(kit, SIDE_CHAIN, tmp_path / "sta", build_dir)
    assert [(stage.instance, stage.source.port) for stage in chain.path.stages] == [("launch", "CLK"),
                                                                                     ("stage", "B1")]
    cell = kit.cell_name("a21oi_2")
    stage = chain.path.stages[1]
    lookup = ("B1", stage.sink.edge, stage.source.slew, stage.sink.load)

    # one replay per forced state
    committed_path = path_run.states_record(kit)
    delays = {}
    for a1, a2 in B1_SIDES:
        label = f"B1_A1{a1}_A2{a2}"
        forced_path = tmp_path / f"{label}.states"
        forced_path.write_text(forced_record(committed_path.read_text(), cell, "B1", label))
        forced = states.read_record(forced_path)
        assert states.side_levels(forced, cell, *lookup) == (label, {"A1": a1, "A2": a2})
        delays[label] = replay.run(built_replay(chain, forced, models, label), tmp_path, label).delay

    # the committed record's choice
    record = committed_record(kit)
    chosen, _ = states.side_levels(record, cell, *lookup)
    committed = replay.run(built_replay(chain, record, models, "committed"), tmp_path, "committed").delay
    slowest = max(delays, key=delays.get)
    spread = ", ".join(f"{label} {delay:.5f} ns" for label, delay in delays.items())
    print(f"{twin} {stage.sink.edge} at Y: {spread}; committed {chosen} {committed:.5f} ns")

    ordered = sorted(delays.values())
    assert all(later - earlier > 0.001 * later for earlier, later in zip(ordered, ordered[1:])), spread
    assert chosen == slowest, f"the record chooses {chosen}, the slowest replay is {slowest}: {spread}"
    assert committed == pytest.approx(delays[slowest], rel=0.001), f"committed {committed:.5f} ns; {spread}"
