import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from gistwire import build, kits
from gistwire.cells import CellSpec, cell_spec
from gistwire.characterise.combinational import ArcState, Conditions, PointCache, flat_model
from gistwire.liberty.header import read_header
from gistwire.spice.runner import SimulationError
from sample_results import deck_models, settle_models

pytestmark = [pytest.mark.spice,
              pytest.mark.skipif(not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None,
                                 reason="needs the kits and ngspice")]

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
TT = "tt_025C_1v80"

# hdll a21oi_2, A2 to Y with Y rising: a grid point where two edges in one transient read
# 250.8 ps and 162.3 ps and a single edge from DC reads 257.6 ps and 155.2 ps
CASE_SLEW = 1.08204e-9
CASE_LOAD = 0.788426e-15
CASE_STATE = ArcState("A2", {"A1": 1, "B1": 0}, "negative_unate")


def conditions_for(library, folder, **factors):
    kit = kits.find_kit(library)
    netlist = build.netlist_for(kit, folder).resolve()
    return Conditions(kit, kits.find_corner(TT), read_header(kit.liberty_path(TT)), netlist, folder / "run",
                      models=deck_models(), **factors)


def written_arc(library, cell, pin):
    """Indices in s and F and the four tables of one arc of a committed Liberty file."""
    text = (ROOT / "lib" / f"gistwire_{library}__{TT}.lib").read_text()
    time_scale = {"1ns": 1e-9, "1ps": 1e-12}[re.search(r'time_unit : "(\w+)"', text).group(1)]
    value, unit = re.search(r"capacitive_load_unit \(([0-9.]+), (\w+)\)", text).groups()
    cap_scale = float(value) * {"pf": 1e-12, "ff": 1e-15}[unit.lower()]
    body = text[text.index(f'cell ("{library}__{cell}")'):]
    body = body[body.index(f'related_pin : "{pin}"'):]
    body = body[:body.index("\n      }\n")]

    def numbers(quoted, scale):
        return [float(item) * scale for item in quoted.split(",")]

    tables = {}
    for name, index_1, index_2, values in re.findall(
            r'(\w+) \("gistwire_delay_\d+"\) \{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);\s*values \((.*?)\);',
            body, re.S):
        rows = re.findall(r'"([^"]+)"', values)
        tables[name] = [numbers(row, time_scale) for row in rows]
        axes = (numbers(index_1, time_scale), numbers(index_2, cap_scale))
    return axes, tables


def grid_position(axis, value):
    # the case is given to four digits, and max_capacitance moves the load axis in the fifth
    positions = [i for i, item in enumerate(axis) if abs(item - value) <= 1e-4 * value]
    assert positions, f"{value} is not a grid point of {axis}"
    return positions[0]


# EDGE HISTORY
def test_the_written_case_point_agrees_with_a_separate_single_edge_deck(tmp_path):
    (index_1, index_2), tables = written_arc("sky130_fd_sc_hdll", "a21oi_2", "A2")
    i, j = grid_position(index_1, CASE_SLEW), grid_position(index_2, CASE_LOAD)

    netlist = build.netlist_for(kits.find_kit("hdll"), tmp_path).resolve()
    text = (CASES / "a21oi_2_hdll_hand.sp").read_text()
    text = text.replace("@PDK_ROOT@", os.environ["PDK_ROOT"]).replace("@NETLIST@", str(netlist))
    # rail-to-rail ramp of the written slew index at hdll's derate of 0.75 and 20-80% thresholds
    text = re.sub(r"^\.param .*$", f".param ramp={index_1[i] * 0.75 / 0.6:.6e} load={index_2[j]:.6e}", text,
                  flags=re.M)
    (tmp_path / "hand.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    completed = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-0-9.eE+]+)", completed.stdout, flags=re.M))
    assert {"rise_delay", "rise_slew"} <= set(figures), completed.stdout[-2000:]

    assert tables["cell_rise"][i][j] == pytest.approx(float(figures["rise_delay"]), rel=0.005)
    assert tables["rise_transition"][i][j] == pytest.approx(float(figures["rise_slew"]) / 0.75, rel=0.005)


def test_doubling_the_settle_window_moves_no_value_of_the_case_arc(tmp_path):
    (index_1, index_2), tables = written_arc("sky130_fd_sc_hdll", "a21oi_2", "A2")
    spec = cell_spec("a21oi_2")
    models = settle_models(conditions_for("hdll", tmp_path), "a21oi_2", [CASE_STATE])
    doubled = conditions_for("hdll", tmp_path, settle_factor=2.0)
    cache = PointCache()
    cache.simulate(doubled, spec, [(CASE_STATE, slew, load, models[CASE_STATE.label])
                                   for slew in index_1 for load in index_2], "doubled")
    moved = []
    for table, rows in tables.items():
        for slew, row in zip(index_1, rows):
            for load, written in zip(index_2, row):
                value = cache.get(CASE_STATE, slew, load)[table]
                if abs(value - written) > 0.005 * abs(written):
                    moved.append((table, slew, load, written, value))
    assert not moved, moved[:5]


# STORED STATE
def case_conditions(folder, cell, case):
    kit = kits.find_kit("hd")
    netlist = folder / "case.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text(f'.include "{kit.netlist_path}"\n.include "{CASES / case}"\n')
    stand_in = SimpleNamespace(cell_name=lambda twin: cell, key="hd")
    return Conditions(stand_in, kits.find_corner(TT), read_header(kit.liberty_path(TT)), netlist, folder / "run")


LATCH = CellSpec("latch", ("A",), "Y", "!(A&Q)")


def test_a_preset_that_holds_the_intended_state_passes(tmp_path):
    conditions = case_conditions(tmp_path, "gistwire_case_latch", "latch_nand2.sp")
    state = ArcState("A", {}, "negative_unate", presets={"q": 1.8, "qb": 0.0}, checks={"q": 1.8})
    cache = PointCache()
    cache.simulate(conditions, LATCH, [(state, 100e-12, 2e-15, flat_model(200e-12))], "held")
    assert 10e-12 < cache.get(state, 100e-12, 2e-15)["cell_fall"] < 200e-12


def test_a_preset_that_leaves_the_latch_at_the_other_rail_stops_the_build(tmp_path):
    conditions = case_conditions(tmp_path, "gistwire_case_latch", "latch_nand2.sp")
    state = ArcState("A", {}, "negative_unate", presets={"q": 0.0, "qb": 1.8}, checks={"q": 1.8})
    with pytest.raises(SimulationError, match=r"gistwire_case_latch arc A->Y .* point slew 100 ps load 2 fF: "
                                              r"state check failed, v\(xdut\.q\) is at"):
        PointCache().simulate(conditions, LATCH, [(state, 100e-12, 2e-15, flat_model(200e-12))], "lost")


def test_an_operating_point_that_does_not_converge_stops_the_build(tmp_path):
    conditions = case_conditions(tmp_path, "gistwire_case_no_op", "no_operating_point.sp")
    state = ArcState("A", {}, "negative_unate")
    spec = CellSpec("no_op", ("A",), "Y", "!A")
    with pytest.raises(SimulationError, match=rf"gistwire_case_no_op arc A->Y input rise state A corner {TT} "
                                              r"point slew 100 ps load 2 fF: DC operating point did not converge"):
        PointCache().simulate(conditions, spec, [(state, 100e-12, 2e-15, flat_model(200e-12))], "no_op")
