import json
import math
import shutil
from pathlib import Path

import pytest

from gistwire.paths.states import HEADER, PathStatesError, parse_label, read_record, side_levels, write_record

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
A21OI = "sky130_fd_sc_hd__a21oi_2"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
# the build's states.json of hd a21oi_2, its transition tables left out
A21OI_CASE = CASES / "path_states_a21oi_2_hd.json"
# dfrtp_1 on a 3 by 4 grid whose RESET_B cell_fall entry (i, j) holds the state (2i + j) mod 4,
# so every entry differs from each of its neighbours
FLOP_CASE = CASES / "path_states_dfrtp_1_pattern.json"
FLOP_PINS = ("CLK", "D", "RESET_B")
RESET_STATES = [
    "RESET_B_CLK0_D0_Q1_a_1108_47#=1.8_a_1283_21#=0",
    "RESET_B_CLK0_D1_Q1_a_1108_47#=1.8_a_1283_21#=0",
    "RESET_B_CLK1_D0_Q1_a_1108_47#=1.8_a_1283_21#=0_a_543_47#=0_a_761_289#=1.8",
    "RESET_B_CLK1_D1_Q1_a_1108_47#=1.8_a_1283_21#=0_a_543_47#=0_a_761_289#=1.8",
]


def run_tree(tmp_path, *cases):
    run_dir = tmp_path / "run"
    for case in cases:
        cell = json.loads(case.read_text())["cell"]
        folder = run_dir / CORNER / cell
        folder.mkdir(parents=True)
        shutil.copy(case, folder / "states.json")
    return run_dir


def edit_states(run_dir, cell, change):
    path = run_dir / CORNER / cell / "states.json"
    states = json.loads(path.read_text())
    change(states)
    path.write_text(json.dumps(states))


@pytest.fixture
def written(tmp_path):
    run_dir = run_tree(tmp_path, A21OI_CASE, FLOP_CASE)
    path = tmp_path / "path_states.txt"
    record = write_record(run_dir, CORNER, [A21OI, FLOP], path, "tests/cases")
    return record, path


# LABELS
def test_a_flop_label_reads_its_underscored_pin_and_presets():
    label = parse_label("CLK_D1_RESET_B1_Q0_a_1108_47#=0_a_1283_21#=1.8", FLOP_PINS)
    assert label.pin == "CLK"
    assert label.sides == {"D": 1, "RESET_B": 1}
    assert label.stored == 0
    assert label.presets == {"a_1108_47#": 0.0, "a_1283_21#": 1.8}

    clear = parse_label(RESET_STATES[2], FLOP_PINS)
    assert (clear.pin, clear.sides, clear.stored) == ("RESET_B", {"CLK": 1, "D": 0}, 1)
    assert clear.presets == {"a_1108_47#": 1.8, "a_1283_21#": 0.0, "a_543_47#": 0.0, "a_761_289#": 1.8}
    assert parse_label("RESET_B_CLK1_D0_Q0", FLOP_PINS).presets == {}


def test_combinational_labels_read_against_the_pins():
    label = parse_label("B1_A10_A21", ("A1", "A2", "B1"))
    assert (label.pin, label.sides, label.stored, label.presets) == ("B1", {"A1": 0, "A2": 1}, None, {})
    assert parse_label("A", ("A",)).sides == {}
    # one pin name begins the other
    assert parse_label("A_N_A1", ("A", "A_N")).sides == {"A": 1}
    assert parse_label("A_A_N0", ("A", "A_N")).sides == {"A_N": 0}


@pytest.mark.parametrize("label", [
    "B1_A21_A10",                                   # sides out of name order
    "B1_A10",                                       # a side pin left out
    "B1_A10_A21_C11",                               # a pin the cell does not have
    "B1_A10_A22",                                   # a level other than 0 or 1
    "Y_A10_A21",                                    # arc pin not an input
])
def test_a_label_that_is_not_made_so_fails(label):
    with pytest.raises(PathStatesError, match="does not read"):
        parse_label(label, ("A1", "A2", "B1"))


def test_a_preset_not_written_as_the_characterisation_writes_it_fails():
    with pytest.raises(PathStatesError, match="does not read"):
        parse_label("CLK_D1_RESET_B1_Q0_a_1108_47#=0.0", FLOP_PINS)
    with pytest.raises(PathStatesError, match="does not read"):
        parse_label("CLK_D1_RESET_B1_a_1108_47#=0", FLOP_PINS)


# WRITING AND READING
def test_the_record_reads_back_as_written(written):
    record, path = written
    assert read_record(path) == record
    lines = path.read_text().splitlines()
    assert lines[0] == HEADER
    assert "generated" in lines[0].lower() and "path-states" in lines[0]
    assert "grid 0123 2301 0123" in lines
    assert record.cells[FLOP].inputs == FLOP_PINS
    assert list(record.cells[FLOP].arcs["RESET_B"].tables) == ["cell_fall"]


def test_every_entry_keeps_its_state(written):
    record, _ = written
    for case in (A21OI_CASE, FLOP_CASE):
        states = json.loads(case.read_text())
        for arc in states["arcs"]:
            kept = record.cells[states["cell"]].arcs[arc["pin"]]
            assert kept.index_1_s == pytest.approx(arc["index_1_s"], rel=1e-6)
            assert kept.index_2_f == pytest.approx(arc["index_2_f"], rel=1e-6)
            assert set(kept.tables) == {"cell_rise", "cell_fall"} & set(arc["states"])
            for name, table in kept.tables.items():
                assert [[table.labels[entry] for entry in row] for row in table.grid] == arc["states"][name]


def test_a_missing_states_json_fails(tmp_path):
    run_dir = run_tree(tmp_path, A21OI_CASE)
    with pytest.raises(PathStatesError, match=r"sky130_fd_sc_hd__inv_2/states\.json is missing"):
        write_record(run_dir, CORNER, [A21OI, "sky130_fd_sc_hd__inv_2"], tmp_path / "record.txt", "run")
    assert not (tmp_path / "record.txt").exists()


def test_an_unreadable_states_json_fails(tmp_path):
    run_dir = run_tree(tmp_path, A21OI_CASE)
    path = run_dir / CORNER / A21OI / "states.json"
    path.write_text(path.read_text()[:500])
    with pytest.raises(PathStatesError, match=f"{path}: unreadable"):
        write_record(run_dir, CORNER, [A21OI], tmp_path / "record.txt", "run")


def drop_cell_rise(states):
    del states["arcs"][0]["states"]["cell_rise"]


def drop_every_table(states):
    states["arcs"][1]["states"] = {}


def drop_a_row(states):
    states["arcs"][0]["states"]["cell_fall"].pop()


def shorten_a_row(states):
    states["arcs"][1]["states"]["cell_fall"][2].pop()


def misname_a_state(states):
    states["arcs"][1]["states"]["cell_fall"][0][0] = "CLK_D1_RESET_B1_Q0"


def misname_the_cell(states):
    states["cell"] = "sky130_fd_sc_hd__dfrtp_2"


@pytest.mark.parametrize("change, message", [
    (drop_cell_rise, "arc CLK: cell_rise is missing beside rise_transition"),
    (drop_every_table, "arc RESET_B: neither cell_rise nor cell_fall"),
    (drop_a_row, "arc CLK cell_fall: the grid has 2 rows of 4, not 3 of 4"),
    (shorten_a_row, "arc RESET_B cell_fall: the grid has 3 rows of 3 or 4, not 3 of 4"),
    (misname_a_state, "arc RESET_B cell_fall: state CLK_D1_RESET_B1_Q0 belongs to pin CLK"),
    (misname_the_cell, "holds sky130_fd_sc_hd__dfrtp_2 at tt_025C_1v80"),
])
def test_a_faulty_states_json_fails(tmp_path, change, message):
    run_dir = run_tree(tmp_path, FLOP_CASE)
    edit_states(run_dir, FLOP, change)
    with pytest.raises(PathStatesError, match=message):
        write_record(run_dir, CORNER, [FLOP], tmp_path / "record.txt", "run")


def replace_line(lines, start, new):
    number = next(n for n, line in enumerate(lines) if line.startswith(start))
    return lines[:number] + ([new] if new is not None else []) + lines[number + 1:], number + 1


@pytest.mark.parametrize("start, new, message", [
    ("grid", "grid 0123 2301 012z", "character outside 0 to 3"),
    ("grid", "grid 0123 2301 012", "not 3 rows of 4"),
    ("grid", "grid 0120 2101 0120", "leaves a label unused"),
    ("index_2_f 1e-15", "index_2_f 1e-15 4e-15 1.6e-14 6.4e-1x", "not a number"),
    ("index_1_s 1e-11", "index_1_s 1e-11 1e-09 1e-10", "not a rising list"),
    ("table cell_fall RESET_B", "table cell_fall RESET_B_CLK0_Q1 RESET_B_CLK0_D1_Q1", "does not read"),
    ("table cell_rise CLK", "table cell_rise B1_A10_A21", "does not read"),
    ("arc RESET_B", "arc Q positive_unate", "not an input"),
    ("arc RESET_B", "timing RESET_B positive_unate", "unknown or garbled"),
    ("corner", "corner  tt_025C_1v80", "expected the corner line"),
    ("format", "format 2", "not 1"),
    ("source", "sources tests/cases", "expected the source line"),
    ("end", "end 3 cells", "does not count the 2 cells"),
])
def test_a_garbled_record_line_fails_naming_it(written, start, new, message):
    _, path = written
    lines, number = replace_line(path.read_text().splitlines(), start, new)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PathStatesError, match=f"{path}:{number}: .*{message}"):
        read_record(path)


def test_a_truncated_record_fails(written):
    _, path = written
    text = path.read_text()
    lines = text.splitlines()
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(PathStatesError, match=f"{path}:{len(lines) - 3}: .*truncated"):
        read_record(path)

    path.write_text(text[:len(text) // 2])
    with pytest.raises(PathStatesError, match=f"{path}:{len(path.read_text().splitlines())}: "):
        read_record(path)

    lines = text.splitlines()
    path.write_text("\n".join(lines[:lines.index("table cell_fall " + " ".join(RESET_STATES))] + ["end 2 cells"]))
    with pytest.raises(PathStatesError, match=f"{path}:{len(lines) - 2}: arc RESET_B .* has no table"):
        read_record(path)


def test_a_line_after_the_end_fails(written):
    _, path = written
    path.write_text(path.read_text() + "cell sky130_fd_sc_hd__inv_2 A\n")
    with pytest.raises(PathStatesError, match=f"{path}:{len(path.read_text().splitlines())}: a line after"):
        read_record(path)


def test_a_file_without_the_generated_note_fails(written):
    _, path = written
    path.write_text("\n".join(path.read_text().splitlines()[1:]))
    with pytest.raises(PathStatesError, match=f"{path}:1: not a path-state record"):
        read_record(path)


# LOOKUP
@pytest.mark.parametrize("slew_ns, load_pf, row, column", [
    (0.1, 0.016, 1, 2),         # on an entry
    (0.03, 0.003, 0, 1),        # off the grid in both axes
    (0.04, 0.009, 1, 2),        # past the geometric midpoints, short of the arithmetic ones
    (0.031, 0.0079, 0, 1),      # just below the midpoints 0.0316 ns and 0.008 pF
    (0.032, 0.0081, 1, 2),      # just above them
    (0.3, 0.03, 1, 2),          # last interval, below the midpoints 0.316 ns and 0.032 pF
    (0.33, 0.034, 2, 3),        # last interval, above them
    (1.45, 0.09, 2, 3),         # past the last index, within a factor 1.5
    (0.007, 0.0007, 0, 0),      # before the first index, within a factor 1.5
])
def test_the_nearest_entry_gives_the_side_levels(written, slew_ns, load_pf, row, column):
    record, _ = written
    state = (2 * row + column) % 4
    label, levels = side_levels(record, FLOP, "RESET_B", "fall", slew_ns, load_pf)
    assert label == RESET_STATES[state]
    assert levels == {"CLK": state // 2, "D": state % 2}


def test_the_clock_arc_gives_d_and_the_stored_output(written):
    record, _ = written
    label, levels = side_levels(record, FLOP, "CLK", "rise", 0.1, 0.004)
    assert levels == {"D": 1, "RESET_B": 1}
    assert parse_label(label, record.cells[FLOP].inputs).stored == 0
    assert side_levels(record, FLOP, "CLK", "fall", 0.1, 0.004)[1] == {"D": 0, "RESET_B": 1}


def test_a_combinational_arc_gives_its_side_levels(written):
    record, _ = written
    assert side_levels(record, A21OI, "B1", "rise", 0.1, 0.005) == ("B1_A11_A20", {"A1": 1, "A2": 0})
    assert side_levels(record, A21OI, "A2", "fall", 0.1, 0.005) == ("A2_A11_B10", {"A1": 1, "B1": 0})


@pytest.mark.parametrize("slew_ns, load_pf, axis", [
    (1.6, 0.004, "input slew 1.6 ns"),
    (0.006, 0.004, "input slew 0.006 ns"),
    (0.1, 0.1, "load 0.1 pF"),
    (0.1, 0.0006, "load 0.0006 pF"),
    (math.nan, 0.004, "input slew nan ns"),
    (0.1, 0.0, "load 0 pF"),
])
def test_a_point_far_past_the_table_fails(written, slew_ns, load_pf, axis):
    record, _ = written
    with pytest.raises(PathStatesError, match=f"{axis} lies outside .* by more than a factor 1.5"):
        side_levels(record, FLOP, "RESET_B", "fall", slew_ns, load_pf)


def test_values_in_the_wrong_unit_fail(written):
    record, _ = written
    slew_ns, load_pf = 0.1, 0.005
    side_levels(record, A21OI, "B1", "rise", slew_ns, load_pf)
    for slew, load in ((slew_ns * 1000, load_pf), (slew_ns, load_pf * 1000),
                       (slew_ns / 1000, load_pf), (slew_ns, load_pf / 1000), (slew_ns * 1e-9, load_pf * 1e-12)):
        with pytest.raises(PathStatesError, match="by more than a factor 1.5"):
            side_levels(record, A21OI, "B1", "rise", slew, load)


def test_an_unknown_cell_pin_or_edge_fails_naming_the_known_ones(written):
    record, _ = written
    with pytest.raises(PathStatesError, match=f"sky130_fd_sc_hd__inv_2 is not in .*{A21OI}, {FLOP}"):
        side_levels(record, "sky130_fd_sc_hd__inv_2", "A", "rise", 0.1, 0.005)
    with pytest.raises(PathStatesError, match="no delay arc from 'D'; its arcs are from CLK, RESET_B"):
        side_levels(record, FLOP, "D", "rise", 0.1, 0.005)
    with pytest.raises(PathStatesError, match="RESET_B has no cell_rise table; it has cell_fall"):
        side_levels(record, FLOP, "RESET_B", "rise", 0.1, 0.005)
    with pytest.raises(PathStatesError, match="edge 'high'"):
        side_levels(record, A21OI, "B1", "high", 0.1, 0.005)
