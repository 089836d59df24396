import re
import subprocess
import threading
from pathlib import Path

import pytest

from gistwire import build, kits
from gistwire.__main__ import main
from gistwire.cells import cell_spec
from gistwire.characterise.combinational import TABLES, Arc, CellResult
from gistwire.characterise.constraints import Constraint, Counter
from gistwire.liberty.header import HeaderError
from gistwire.spice import runner

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
TT = "tt_025C_1v80"
HD_LIBRARY = f"gistwire_sky130_fd_sc_hd__{TT}.lib"


@pytest.fixture
def decks(monkeypatch):
    """Deck contexts handed to the runner; any deck at all fails the build."""
    started = []

    def run_job(job):
        started.append(job.context)
        raise runner.SimulationError(f"{job.context}: deck started")

    monkeypatch.setattr(runner, "run_job", run_job)
    return started


def fake_cell(conditions, twin):
    spec = cell_spec(twin)
    arcs = []
    for pin in spec.inputs:
        arc = Arc(pin, "negative_unate", [5e-12, 1e-10], [1e-15, 1e-14])
        arc.tables = {table: [[1e-11, 2e-11], [3e-11, 4e-11]] for table in TABLES}
        arcs.append(arc)
    return CellResult(twin=twin, name=conditions.kit.cell_name(twin), spec=spec, max_capacitance=2.5e-13,
                      arcs=arcs, rise_capacitance={pin: 4e-15 for pin in spec.inputs},
                      fall_capacitance={pin: 5e-15 for pin in spec.inputs}, capacitance_states={})


def lib_arguments(tmp_path, *options):
    return ["lib", "--library", "hd", "--out", str(tmp_path / "lib"), "--sample-out", str(tmp_path / "lib/sample"),
            "--build", str(tmp_path / "build"), *options]


def cells_of(path):
    return re.findall(r'^  cell \("([^"]+)"\)', path.read_text(), re.M)


# CHECKS BEFORE THE FIRST DECK

def test_unset_flow_home_fails_before_any_deck(tmp_path, monkeypatch, decks):
    # hdll reads nothing under FLOW_HOME, so only the environment check can stop this build
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(kits.KitError, match="FLOW_HOME is not set"):
        build.build(["hdll"], [TT], list(kits.BUILT_CELLS), tmp_path / "lib", tmp_path / "lib/sample",
                    tmp_path / "build")
    assert decks == []


def test_unwritable_build_folder_fails_before_any_deck(tmp_path, decks):
    # a folder below a regular file cannot be created, even by root
    blocker = tmp_path / "afile"
    blocker.write_text("")
    with pytest.raises(build.BuildError, match=rf"{re.escape(str(blocker))}/build: output folder cannot be written"):
        build.build(["hd"], [TT], list(kits.BUILT_CELLS), tmp_path / "lib", tmp_path / "lib/sample",
                    blocker / "build")
    assert decks == []


def test_garbled_header_of_the_second_kit_fails_before_any_deck(tmp_path, monkeypatch, decks):
    kit_path = kits.Kit.liberty_path

    def liberty_path(kit, corner):
        return CASES / "header_garbled.lib" if kit.key == "hdll" else kit_path(kit, corner)

    monkeypatch.setattr(kits.Kit, "liberty_path", liberty_path)
    with pytest.raises(HeaderError, match=r"header_garbled\.lib:\d+: slew_derate_from_library"):
        build.build(["hd", "hdll"], [TT], list(kits.BUILT_CELLS), tmp_path / "lib", tmp_path / "lib/sample",
                    tmp_path / "build")
    assert decks == []


@pytest.mark.parametrize("command, cell, listed", [("lib", "nokit", "nand3_1"), ("sample", "mux2_1", "dfrtp_1")])
def test_unknown_cell_or_one_outside_the_sample_fails_before_any_deck(tmp_path, capsys, decks, command, cell,
                                                                       listed):
    arguments = [command, "--library", "hd", "--build", str(tmp_path / "build"), "--cells", "inv_2", cell]
    assert main(arguments) == 1
    error = capsys.readouterr().err
    assert repr(cell) in error and listed in error
    assert decks == []


def test_an_error_in_one_kit_sets_the_shared_failed_event():
    failed = threading.Event()
    seen = []

    def work(key):
        if key == "hdll":
            raise kits.KitError("hdll failed")
        seen.append(failed.wait(5))

    with pytest.raises(kits.KitError, match="hdll failed"):
        build._parallel(work, ["hd", "hdll"], failed)
    assert seen == [True]


# PARTIAL AND FULL LIBRARIES

def test_a_one_cell_build_leaves_lib_untouched(tmp_path, monkeypatch, capsys, decks):
    monkeypatch.setattr(build, "characterise_cell", fake_cell)
    sentinels = [tmp_path / "lib" / HD_LIBRARY, tmp_path / "lib/sample" / HD_LIBRARY]
    for sentinel in sentinels:
        sentinel.parent.mkdir(parents=True, exist_ok=True)
        sentinel.write_text("sentinel\n")

    assert main(lib_arguments(tmp_path, "--cells", "inv_2")) == 0
    assert [sentinel.read_text() for sentinel in sentinels] == ["sentinel\n", "sentinel\n"]
    partial = tmp_path / "build/lib/partial" / HD_LIBRARY
    assert cells_of(partial) == ["sky130_fd_sc_hd__inv_2"]
    assert f"wrote {partial}\n" in capsys.readouterr().out
    assert not (tmp_path / "build/characterisation.json").exists()
    assert decks == []


def test_a_build_of_every_built_cell_writes_lib(tmp_path, monkeypatch, decks):
    monkeypatch.setattr(build, "characterise_cell", fake_cell)
    monkeypatch.setattr(build, "characterise_constraints", lambda conditions, spec: ([], [], Counter()))
    assert main(lib_arguments(tmp_path)) == 0
    assert cells_of(tmp_path / "lib" / HD_LIBRARY) == [f"sky130_fd_sc_hd__{twin}" for twin in kits.BUILT_CELLS]
    assert cells_of(tmp_path / "lib/sample" / HD_LIBRARY) == [f"sky130_fd_sc_hd__{twin}" for twin in kits.BUILT_CELLS
                                                              if twin in kits.SAMPLE_CELLS]
    assert not (tmp_path / "build/lib/partial").exists()


def one_setup_table(conditions, spec):
    slews = [5e-12, 1.5e-9]
    group = Constraint("D", "CLK", "setup_rising", {"rise_constraint": [[1e-11, 2e-11], [3e-11, 4e-11]]},
                       {"rise_constraint": (slews, slews)})
    return [group], [], Counter()


def test_the_flop_constraints_go_into_lib_and_not_into_the_sample(tmp_path, monkeypatch, decks):
    monkeypatch.setattr(build, "characterise_cell", fake_cell)
    monkeypatch.setattr(build, "characterise_constraints", one_setup_table)
    assert main(lib_arguments(tmp_path)) == 0
    assert "timing_type : setup_rising;" in (tmp_path / "lib" / HD_LIBRARY).read_text()
    sample = (tmp_path / "lib/sample" / HD_LIBRARY).read_text()
    assert "sky130_fd_sc_hd__dfrtp_1" in sample and "setup_rising" not in sample


def test_a_sample_build_characterises_no_constraint(tmp_path, monkeypatch, decks):
    def refused(conditions, spec):
        raise AssertionError("a sample build characterised the flop's constraints")

    monkeypatch.setattr(build, "characterise_cell", fake_cell)
    monkeypatch.setattr(build, "characterise_constraints", refused)
    assert main(["sample", "--library", "hd", "--out", str(tmp_path / "sample"), "--build", str(tmp_path / "build")]) == 0
    assert "sky130_fd_sc_hd__dfrtp_1" in cells_of(tmp_path / "sample" / HD_LIBRARY)


# ONE LINE PER ERROR

def derived_header(tmp_path, old, new):
    text = (CASES / "header_good.lib").read_text()
    assert text.count(old) == 1
    path = tmp_path / "vpwr_1v2.lib"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("kind", ["lef", "garbled", "vpwr"])
def test_main_prints_one_line_without_traceback(tmp_path, monkeypatch, capsys, decks, kind):
    if kind == "lef":
        path = CASES / "cells_without_inv_2.lef"
        monkeypatch.setattr(kits.Kit, "cell_lef_path", property(lambda kit: path))
        expected = rf"gistwire: MACRO sky130_fd_sc_hd__inv_2 is missing from {re.escape(str(path))}$"
    else:
        if kind == "garbled":
            path = CASES / "header_garbled.lib"
            expected = rf"gistwire: {re.escape(str(path))}:\d+: slew_derate_from_library: "
        else:
            path = derived_header(tmp_path, 'voltage_map("VPWR", 1.8000000000);', 'voltage_map("VPWR", 1.2000000000);')
            expected = rf"gistwire: {re.escape(str(path))}: voltage_map\(VPWR\): found 1\.2, expected 1\.8 "
        monkeypatch.setattr(kits.Kit, "liberty_path", lambda kit, corner: path)

    assert main(lib_arguments(tmp_path, "--cells", "inv_2")) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and error.endswith("\n")
    assert re.match(expected, error)
    assert "Traceback" not in error
    assert decks == []


# MAKEFILE

def test_make_lib_with_nokit_fails_at_once_with_the_known_names():
    outputs = [ROOT / "rc" / "sky130_nom.tcl", ROOT / "reports" / "layer_rc.md"]
    before = [path.stat().st_mtime_ns for path in outputs]
    completed = subprocess.run(["make", "lib", "LIBRARY=nokit"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert "unknown kit or library 'nokit'" in completed.stderr
    for name in ("hd", "sky130_fd_sc_hd", "sky130hdll"):
        assert name in completed.stderr
    assert [path.stat().st_mtime_ns for path in outputs] == before


def test_make_check_refuses_a_narrowed_sample():
    completed = subprocess.run(["make", "check", "CELLS=inv_2"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert "rebuilds the whole CI sample" in completed.stderr
    assert "stage unit-tests" not in completed.stdout


def test_rewrite_writes_the_same_library_from_the_saved_results(tmp_path, monkeypatch, decks):
    monkeypatch.setattr(build, "characterise_cell", fake_cell)
    monkeypatch.setattr(build, "characterise_constraints", lambda conditions, spec: ([], [], Counter()))
    assert main(lib_arguments(tmp_path)) == 0
    sample = tmp_path / "lib/sample" / HD_LIBRARY
    before = sample.read_text()
    sample.write_text("damaged\n")
    assert main(["rewrite", "--out", str(tmp_path / "lib/sample"), "--build", str(tmp_path / "build")]) == 0
    assert sample.read_text() == before


def test_rewrite_without_saved_results_fails(tmp_path, capsys):
    assert main(["rewrite", "--out", str(tmp_path / "lib/sample"), "--build", str(tmp_path / "build")]) == 1
    assert "no saved results" in capsys.readouterr().err


def test_a_partial_sample_keeps_its_results_apart_from_the_whole_sample(tmp_path):
    whole = build.results_path(tmp_path, tmp_path / "lib" / "sample" / "gistwire_x.lib")
    partial = build.results_path(tmp_path, tmp_path / "lib" / "partial" / "sample" / "gistwire_x.lib")
    assert whole == tmp_path / "results" / "sample" / "gistwire_x.pickle"
    assert partial == tmp_path / "results" / "partial_sample" / "gistwire_x.pickle"
    assert build.results_folder(tmp_path, tmp_path / "lib" / "partial") == tmp_path / "results" / "partial"
