import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gistwire import build, kits
from gistwire.characterise import combinational, grid
from gistwire.characterise.combinational import Conditions, PointCache, arc_states_of, flat_model, flop_arc_states
from gistwire.cells import cell_spec, is_sequential
from gistwire.liberty.header import read_header
from gistwire.spice.runner import SimulationError
from sample_results import deck_models, settle_models

pytestmark = [pytest.mark.spice,
              pytest.mark.skipif(not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None,
                                 reason="needs the kits and ngspice")]

ROOT = Path(__file__).resolve().parents[1]
TT = "tt_025C_1v80"


def conditions_for(library, folder, step_factor=1.0):
    kit = kits.find_kit(library)
    corner = kits.find_corner(TT)
    netlist = build.netlist_for(kit, folder).resolve()
    return Conditions(kit, corner, read_header(kit.liberty_path(TT)), netlist, folder / "run", step_factor,
                      models=deck_models())


def timed_states(library, twin):
    spec = cell_spec(twin)
    if is_sequential(spec):
        return [state for state in flop_arc_states(spec, library, 1.8) if state.timing]
    return arc_states_of(spec)


def production_model(library, twin, folder):
    """The settle model of the first state: the sample build's, else one from a search of that state alone."""
    state = timed_states(library, twin)[0]
    return settle_models(conditions_for(library, Path(folder)), twin, [state])[state.label]


def simulate_point(conditions, twin, slew, load, model):
    spec = cell_spec(twin)
    state = timed_states(conditions.kit.key, twin)[0]
    cache = PointCache()
    cache.simulate(conditions, spec, [(state, slew, load, model)], f"x{conditions.step_factor}")
    return cache.get(state, slew, load)


@pytest.mark.parametrize("library", ["hd", "hdll"])
@pytest.mark.parametrize("twin", kits.BUILT_CELLS)
def test_halving_the_step_moves_delay_and_slew_by_less_than_half_a_percent(library, twin, tmp_path):
    model = production_model(library, twin, str(tmp_path))
    # the shortest slew, where a fiftieth of the ramp sets the step, and the longest slew into
    # the smallest load, where the output edge is far faster than the ramp
    for slew, load in ((grid.FIRST_SLEW, 5e-15), (1.5e-9, grid.FIRST_LOAD)):
        full = simulate_point(conditions_for(library, tmp_path), twin, slew, load, model)
        half = simulate_point(conditions_for(library, tmp_path, 0.5), twin, slew, load, model)
        for table in combinational.TABLES:
            if table in full:
                assert abs(half[table] - full[table]) < 0.005 * abs(full[table]), (slew, table, full[table],
                                                                                   half[table])


def test_a_measure_that_does_not_trigger_stops_the_build_and_writes_no_liberty(tmp_path, monkeypatch):
    # B held low leaves nand2_1's output high, so no output edge follows A
    def wrong_states(spec, pin):
        return [({name: 0 for name in spec.inputs if name != pin}, "negative_unate")]

    monkeypatch.setattr(combinational, "side_states", wrong_states)
    out = tmp_path / "lib"
    with pytest.raises(SimulationError) as caught:
        build.build(["hd"], [TT], ["nand2_1"], out, out / "sample", tmp_path / "build")
    message = str(caught.value)
    assert "sky130_fd_sc_hd__nand2_1" in message and TT in message
    assert re.search(r"measure\s+delay", message)
    assert re.search(r"point slew [0-9.]+ ps load [0-9.]+ fF", message)
    assert not out.exists() or not list(out.rglob("*.lib"))


def run_hand_deck(folder, ramp, load, half):
    text = (ROOT / "tests/cases/inv_2_hand.sp").read_text().replace("@PDK_ROOT@", os.environ["PDK_ROOT"])
    text = re.sub(r"^\.param .*$", f".param ramp={ramp:.6e} load={load:.6e} half={half:.6e}", text, flags=re.M)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hand.sp").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    completed = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-0-9.eE+]+)", completed.stdout, flags=re.M))
    assert {"fall_delay", "rise_delay", "fall_slew", "rise_slew"} <= set(figures), completed.stdout[-2000:]
    return {name: float(value) for name, value in figures.items()}


def test_inv_2_delay_agrees_with_a_hand_built_deck(tmp_path):
    slew, load = 100e-12, 10e-15
    ours = simulate_point(conditions_for("hd", tmp_path), "inv_2", slew, load, flat_model(3e-9))
    hand = run_hand_deck(tmp_path / "hand", slew / 0.6, load, 3e-9)
    assert ours["cell_fall"] == pytest.approx(hand["fall_delay"], rel=0.01)
    assert ours["cell_rise"] == pytest.approx(hand["rise_delay"], rel=0.01)
    # the edges differ by far more than the tolerance, so a swap could not pass
    assert abs(hand["rise_delay"] - hand["fall_delay"]) > 0.05 * hand["fall_delay"]


def test_written_max_capacitance_gives_the_limit_slew_in_a_hand_built_deck(tmp_path):
    text = (ROOT / "lib/gistwire_sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    cell = text[text.index('cell ("sky130_fd_sc_hd__inv_2")'):]
    max_capacitance = float(re.search(r"max_capacitance : ([0-9.eE+-]+);", cell).group(1)) * 1e-12
    hand = run_hand_deck(tmp_path / "hand", 1.5e-9 / 0.6, max_capacitance, 10e-9)
    assert max(hand["rise_slew"], hand["fall_slew"]) == pytest.approx(1.5e-9, rel=0.01, abs=0)
