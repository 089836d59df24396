import os
import re
from pathlib import Path

import pytest

from gistwire.cells import cell_spec, timing_sense
from gistwire.characterise.combinational import TABLES, Arc, CellResult
from gistwire.checks import abc_mapping
from gistwire.checks.abc_mapping import LibraryCells, check_file, folder_names, judge, main, read_cells
from gistwire.liberty.header import read_header
from gistwire.liberty.writer import write_liberty
from test_writer import flop, inverter

CASES = Path(__file__).parent / "cases"
PREFIX = "sky130_fd_sc_hd__"
AREAS = {"inv_2": 3.7536, "nand2_1": 3.7536, "nand3_1": 5.0048, "a21oi_2": 8.7584, "mux2_1": 11.2608,
         "buf_8": 16.2656, "dfrtp_1": 25.024}
MAPPING = ("inv_2", "buf_8", "nand2_1", "a21oi_2", "dfrtp_1")
SAMPLE = ("inv_2", "a21oi_2", "dfrtp_1")
NO_TWO_INPUT = ("inv_2", "buf_8", "nand3_1", "a21oi_2", "mux2_1", "dfrtp_1")
SCAN_ASSERTION = "Scl_LibertyScanTable"


# LIBRARIES
def combinational(twin, points):
    """A cell whose tables have points slews by points + 1 loads, with made-up delays that grow with both."""
    spec = cell_spec(twin)
    slews = [5e-12 * 3 ** i for i in range(points)]
    loads = [5e-16 * 2 ** j for j in range(points + 1)]
    arcs = []
    for position, pin in enumerate(spec.inputs):
        arc = Arc(pin, timing_sense(spec, pin), slews, loads)
        rows = [[(20 + 5 * position) * 1e-12 + 0.3 * slew + 4e3 * load for load in loads] for slew in slews]
        arc.tables = {name: rows for name in TABLES}
        arcs.append(arc)
    pins = {pin: 2e-15 for pin in spec.inputs}
    return CellResult(twin=twin, name=PREFIX + twin, spec=spec, max_capacitance=2e-13, arcs=arcs,
                      rise_capacitance=pins, fall_capacitance=pins, capacitance_states={})


def result(twin, points):
    if twin == "inv_2":
        return inverter()
    if twin == "dfrtp_1":
        return flop()
    return combinational(twin, points)


def write(folder, twins, edit=None):
    header = read_header(CASES / "header_good.lib")
    results = [result(twin, points) for points, twin in enumerate(twins, 2)]
    path = write_liberty(Path(folder) / "library.lib", header, "gistwire_test__tt_025C_1v80", "tt_025C_1v80",
                         results, {PREFIX + twin: AREAS[twin] for twin in twins}, "tests")
    if edit is not None:
        path.write_text(edit(path.read_text()))
    return path


def placeholder(text):
    """Every template's indices put back to the placeholder that R28 found."""
    return re.sub(r'(  lu_table_template \("[^"]+"\) \{\n(?:    .*\n)*?  \})',
                  lambda match: re.sub(r'index_(\d) \("[^"]*"\)', r'index_\1 ("1, 2")', match.group(1)), text)


def run(capsys, paths, build):
    status = main([str(path) for path in paths] + ["--build", str(build)])
    return status, capsys.readouterr().out.splitlines()


# MAPPING
def test_the_written_library_maps_with_no_generic_cell(tmp_path, capsys):
    path = write(tmp_path, MAPPING)
    status, lines = run(capsys, [path], tmp_path / "build")
    assert status == 0, lines
    assert lines[0].startswith(f"PASS {path}: ") and lines[-1] == "abc mapping: PASS"
    verdict = check_file(path, tmp_path / "again")
    assert verdict.verdict == "PASS" and sum(verdict.cells.values()) > 0
    assert not [cell for cell in verdict.cells if cell.startswith("$")]
    assert set(verdict.cells) <= {PREFIX + twin for twin in MAPPING}
    assert (tmp_path / "build" / "checks" / "abc_mapping" / "library" / "yosys.log").is_file()


def test_two_gate_classes_are_too_few_for_abc(tmp_path):
    verdict = check_file(write(tmp_path, ("inv_2", "nand2_1", "dfrtp_1")), tmp_path / "build")
    assert verdict.verdict == "FAIL" and verdict.cells is None
    assert "Error: Current library is not available." in verdict.detail


def test_a_library_without_a_buffer_fails(tmp_path):
    # ABC's &nf mapper crashes on such a library (signal 11), which Yosys reports as status B
    verdict = check_file(write(tmp_path, ("inv_2", "nand2_1", "a21oi_2", "dfrtp_1")), tmp_path / "build")
    assert verdict.verdict == "FAIL" and verdict.cells is None
    assert "ABC failed with status B" in verdict.detail


def test_the_placeholder_templates_of_r28_fail(tmp_path, capsys):
    path = write(tmp_path, MAPPING, placeholder)
    assert '("1, 2")' in path.read_text()
    status, lines = run(capsys, [path], tmp_path / "build")
    assert status == 1
    assert lines[0].startswith(f"FAIL {path}: no netlist; ") and SCAN_ASSERTION in lines[0]
    assert "ABC failed with status 6" in lines[0]
    assert lines[-1] == "abc mapping: FAIL (1 of 1 files)"


def test_a_file_rewritten_with_an_older_time_is_read_again(tmp_path):
    # Yosys's own cache would hand ABC the conversion of the good file that stood at this path before
    path = write(tmp_path, MAPPING)
    assert check_file(path, tmp_path / "build").verdict == "PASS"
    path.write_text(placeholder(path.read_text()))
    os.utime(path, (946684800, 946684800))
    verdict = check_file(path, tmp_path / "build")
    assert verdict.verdict == "FAIL" and SCAN_ASSERTION in verdict.detail


# NO TWO-INPUT GATE
@pytest.mark.parametrize("twins, message", [
    (SAMPLE, "Library with only 2 cell classes cannot be used."),
    (NO_TWO_INPUT, "cannot detect the AND2, NAND2, OR2, and NOR2 gate."),
])
def test_a_library_without_a_two_input_gate_is_not_a_pass_and_names_abc(tmp_path, capsys, twins, message):
    path = write(tmp_path, twins)
    assert read_cells(path).two_input_gates == {}
    status, lines = run(capsys, [path], tmp_path / "build")
    assert status == 2
    assert lines[0].startswith(f"MISS {path}: no netlist; not mapped") and f'ABC: "{message}"' in lines[0]
    assert lines[-1] == "abc mapping: MISS (1 of 1 files not mapped)"


def test_the_reader_alone_catches_the_placeholder_where_nothing_can_map(tmp_path):
    verdict = check_file(write(tmp_path, SAMPLE, placeholder), tmp_path / "build")
    assert verdict.verdict == "FAIL" and "ABC's Liberty reader failed" in verdict.detail
    assert SCAN_ASSERTION in verdict.detail


def test_a_failure_outranks_a_miss(tmp_path, capsys):
    missed = write(tmp_path / "missed", SAMPLE)
    failed = write(tmp_path / "failed", MAPPING, placeholder)
    for order in ([missed, failed], [failed, missed]):
        status, lines = run(capsys, order, tmp_path / "build")
        assert status == 1 and lines[-1] == "abc mapping: FAIL (1 of 2 files)"
        assert sorted(line.split()[0] for line in lines[:2]) == ["FAIL", "MISS"]


@pytest.mark.parametrize("function, gate", [("!(A&B)", "NAND2"), ("(A+B)", "OR2"), ("A B", "AND2"),
                                            ("!(A|B)", "NOR2"), ("A^B", None), ("!A", None)])
def test_two_input_gates_are_found_by_function(tmp_path, function, gate):
    path = write(tmp_path, MAPPING, lambda text: text.replace('function : "!(A&B)";', f'function : "{function}";'))
    cells = read_cells(path)
    assert cells.names == {PREFIX + twin for twin in MAPPING}
    assert cells.two_input_gates == ({PREFIX + "nand2_1": gate} if gate else {})


def test_a_flop_is_not_a_two_input_gate(tmp_path):
    path = write(tmp_path, SAMPLE, lambda text: text.replace('next_state : "D";', 'next_state : "D&RESET_B";'))
    assert read_cells(path).two_input_gates == {}


# BAD INPUT
def test_a_missing_file_fails(tmp_path, capsys):
    status, lines = run(capsys, [tmp_path / "absent.lib"], tmp_path / "build")
    assert status == 1 and lines[0] == f"FAIL {tmp_path / 'absent.lib'}: no netlist; Liberty file is missing"


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:len(text) // 2], "file ends inside"),
    (lambda text: text.replace("cell (", "cell ((", 1), "unexpected '\\('"),
])
def test_a_garbled_file_fails(tmp_path, capsys, garble, message):
    path = write(tmp_path, MAPPING, garble)
    status, lines = run(capsys, [path], tmp_path / "build")
    assert status == 1 and lines[0].startswith(f"FAIL {path}: no netlist; ")
    assert re.search(message, lines[0])


def test_a_file_of_no_text_fails(tmp_path, capsys):
    path = tmp_path / "library.lib"
    path.write_bytes(b"library (x) {\n  \xff\xfe\x00\x01 ;\n}\n")
    status, lines = run(capsys, [path], tmp_path / "build")
    assert status == 1 and "not a text file" in lines[0]


def test_a_library_of_no_cell_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("empty") {\n  time_unit : "1ns";\n}\n')
    verdict = check_file(path, tmp_path / "build")
    assert verdict.verdict == "FAIL" and verdict.detail == "the library has no cell"


def test_a_missing_tool_fails(tmp_path, monkeypatch):
    path = write(tmp_path, MAPPING)
    monkeypatch.setenv("PATH", str(tmp_path / "no_tools"))
    verdict = check_file(path, tmp_path / "build")
    assert verdict.verdict == "FAIL" and verdict.detail == "yosys is not on PATH"
    verdict = check_file(write(tmp_path / "sample", SAMPLE), tmp_path / "build")
    assert verdict.verdict == "FAIL" and verdict.detail == "yosys-abc is not on PATH"


def test_a_missing_design_cannot_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(abc_mapping, "DESIGN", tmp_path / "absent.v")
    assert main([str(write(tmp_path, MAPPING)), "--build", str(tmp_path / "build")]) == 1
    assert "cannot run" in capsys.readouterr().err


# VERDICTS
LIBRARY = LibraryCells({"inv", "nand"}, {"nand": "NAND2"})


def test_a_generic_cell_left_fails():
    verdict = judge(Path("x.lib"), 0, "", {"inv": 3, "$_AND_": 1, "nand": 5}, LIBRARY)
    assert verdict.verdict == "FAIL" and verdict.detail == "cells left unmapped: $_AND_ 1"
    assert verdict.line() == "FAIL x.lib: 9 cells; cells left unmapped: $_AND_ 1"


def test_a_cell_that_is_not_in_the_library_fails():
    verdict = judge(Path("x.lib"), 0, "", {"inv": 3, "nor": 1}, LIBRARY)
    assert verdict.verdict == "FAIL" and verdict.detail == "cells that are not in the library: nor 1"


def test_a_design_of_no_cell_fails():
    assert judge(Path("x.lib"), 0, "", {}, LIBRARY).detail == "the design maps to no cell"
    assert judge(Path("x.lib"), 0, "", {"inv": 0}, LIBRARY).verdict == "FAIL"
    assert judge(Path("x.lib"), 0, "", {"inv": 1}, LIBRARY).verdict == "PASS"


def test_an_error_line_fails_whatever_the_exit_status():
    assert judge(Path("x.lib"), 0, "ERROR: ABC failed with status 6\n", {"inv": 1}, LIBRARY).verdict == "FAIL"
    assert judge(Path("x.lib"), 0, "ABC: Error: Current library is not available.\n", {"inv": 1},
                 LIBRARY).verdict == "FAIL"
    verdict = judge(Path("x.lib"), 1, "nothing said\n", {"inv": 1}, LIBRARY)
    assert verdict.detail == "Yosys exit 1: no message"
    assert judge(Path("x.lib"), -6, "", None, LIBRARY).detail == "Yosys signal 6: no message"
    assert judge(Path("x.lib"), 0, "", None, LIBRARY).detail == "Yosys wrote no statistics"


def test_the_abort_is_named_before_the_error_in_either_order():
    abort = "yosys-abc: x.c:1: f: Assertion `a == b' failed."
    error = "ERROR: ABC failed with status 6"
    for text in (f"{abort}\n{error}\n", f"{error}\n{abort}\n"):
        assert judge(Path("x.lib"), 1, text, None, LIBRARY).detail == f"Yosys exit 1: {abort}; {error}"


def test_files_of_one_name_get_folders_of_their_own():
    assert folder_names([Path("lib/a.lib"), Path("lib/b.lib")]) == ["a", "b"]
    assert folder_names([Path("lib/a.lib"), Path("lib/sample/a.lib")]) == ["lib_a", "sample_a"]
    assert folder_names([Path("lib/a.lib"), Path("lib/a.lib")]) == ["lib_a_1", "lib_a_2"]
