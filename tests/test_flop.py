import os
import re
import shutil
from pathlib import Path

import pytest

from gistwire import build, kits
from gistwire.cells import cell_spec
from gistwire.characterise import constraints
from gistwire.characterise.combinational import Conditions, PointCache, flop_arc_states
from gistwire.liberty.header import read_header
from sample_results import deck_models, settle_models

pytestmark = [pytest.mark.spice,
              pytest.mark.skipif(not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None,
                                 reason="needs the kits and ngspice")]

ROOT = Path(__file__).resolve().parents[1]
TT = "tt_025C_1v80"
LIBRARY = "sky130_fd_sc_hd"


def conditions_for(folder, **factors):
    kit = kits.find_kit("hd")
    netlist = build.netlist_for(kit, folder).resolve()
    return Conditions(kit, kits.find_corner(TT), read_header(kit.liberty_path(TT)), netlist, folder / "run",
                      models=deck_models(), **factors)


def cell_text():
    text = (ROOT / "lib" / f"gistwire_{LIBRARY}__{TT}.lib").read_text()
    assert 'time_unit : "1ns"' in text and "capacitive_load_unit (1, pf)" in text
    body = text[text.index(f'cell ("{LIBRARY}__dfrtp_1")'):]
    return body[:body.index('\n  cell ("') if '\n  cell ("' in body else len(body)]


def numbers(quoted, scale):
    return [float(item) * scale for item in quoted.split(",")]


def clock_arc():
    body = cell_text()
    body = body[body.index('related_pin : "CLK";\n        timing_sense'):]
    tables = {}
    for name, index_1, index_2, values in re.findall(
            r'(\w+) \("gistwire_delay_\d+"\) \{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);\s*values \((.*?)\);',
            body[:body.index("\n      }\n")], re.S):
        tables[name] = [numbers(row, 1e-9) for row in re.findall(r'"([^"]+)"', values)]
        axes = (numbers(index_1, 1e-9), numbers(index_2, 1e-12))
    return axes, tables


def written_constraints():
    """(pin, timing_type, table) -> (index_1, index_2 or None, values) in s, from the committed hd file."""
    body = cell_text()
    found = {}
    for pin, pin_body in re.findall(r'pin \("(\w+)"\) \{(.*?)\n    \}', body, re.S):
        for group in re.findall(r"timing \(\) \{(.*?)\n      \}", pin_body, re.S):
            timing_type = re.search(r"timing_type : (\w+);", group).group(1)
            for table, contents in re.findall(r'(\w+_constraint) \("\w+"\) \{(.*?)\n        \}', group, re.S):
                index_1 = numbers(re.search(r'index_1 \("([^"]+)"\)', contents).group(1), 1e-9)
                index_2 = re.search(r'index_2 \("([^"]+)"\)', contents)
                rows = [numbers(row, 1e-9) for row in re.findall(r'"([^"]+)"', contents.split("values")[1])]
                found[pin, timing_type, table] = (index_1, index_2 and numbers(index_2.group(1), 1e-9), rows)
    return found


# WINDOW DOUBLING
def test_doubling_the_settle_window_moves_no_clock_to_q_value(tmp_path):
    (index_1, index_2), tables = clock_arc()
    spec = cell_spec("dfrtp_1")
    normal = conditions_for(tmp_path)
    states = [state for state in flop_arc_states(spec, "hd", normal.vdd) if state.pin == "CLK" and state.timing]
    models = settle_models(normal, "dfrtp_1", states)
    doubled = conditions_for(tmp_path, settle_factor=2.0)
    rows = (0, len(index_1) // 2, len(index_1) - 1)
    columns = (0, len(index_2) // 2, len(index_2) - 1)
    cache = PointCache()
    cache.simulate(doubled, spec, [(state, index_1[i], index_2[j], models[state.label])
                                   for state in states for i in rows for j in columns], "doubled")
    moved = []
    for table, values in tables.items():
        for i in rows:
            for j in columns:
                simulated = [cache.get(state, index_1[i], index_2[j]).get(table) for state in states]
                value = max(item for item in simulated if item is not None)
                if abs(value - values[i][j]) > 0.005 * abs(values[i][j]):
                    moved.append((table, i, j, values[i][j], value))
    assert not moved, moved


def test_doubling_the_window_keeps_every_constraint_passing_at_its_middle_point(tmp_path):
    spec = cell_spec("dfrtp_1")
    written = written_constraints()
    normal = conditions_for(tmp_path)
    doubled = conditions_for(tmp_path, settle_factor=2.0)
    lanes, checks = {}, []
    for kind in constraints.kinds(spec):
        index_1, index_2, values = written[kind.pin, kind.timing_type, kind.table]
        if index_2 is None:
            slews, value = (index_1[1], index_1[1]), values[0][1]
        else:
            slews, value = (index_1[1], index_2[1]), values[1][1]
        for position, state in enumerate(constraints.states(kind, spec)):
            references = []
            for conditions in (normal, doubled):
                placed = constraints.place(conditions, spec, constraints.trial(kind, spec, conditions, state, None,
                                                                               *slews))
                references.append(constraints.time_window(conditions, placed, None, None))
            lanes[kind.label, position, "reference"] = references
            checks.append((kind, position, state, slews, value))
    counter = constraints.Counter()
    delays = constraints._simulate(normal, spec, tmp_path / "check", lanes, True, "reference", counter)

    trials = {}
    for kind, position, state, slews, value in checks:
        normal_delay, normal_slew = (delays[kind.label, position, "reference"][0][key] for key in ("delay", "slew"))
        doubled_delay = delays[kind.label, position, "reference"][1]["delay"]
        assert doubled_delay == pytest.approx(normal_delay, rel=0.005), kind.label
        placed = constraints.place(doubled, spec, constraints.trial(kind, spec, doubled, state, value, *slews))
        trials[kind.label, position] = [constraints.time_window(doubled, placed, normal_delay, normal_slew)]
    values = constraints._simulate(doubled, spec, tmp_path / "check", trials, False, "doubled", counter)

    # a pulse width is written as the larger over its states, and each state passes at it
    passed = {}
    for (label, position), placed_list in trials.items():
        passed.setdefault(label, []).append(constraints.judge(doubled, placed_list[0],
                                                             values[label, position][0]))
    assert all(all(results) for results in passed.values()), passed
