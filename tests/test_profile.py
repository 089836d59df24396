import json
import re
from pathlib import Path

import pytest

from gistwire import report
from gistwire.__main__ import main
from gistwire.profile import (NO_DECK, Deck, ProfileError, ci_time_section, deck_rows, idle_attribution,
                              read_record, read_tests)
from gistwire.report import ReportError, write_report

CASES = Path(__file__).parent / "cases"
RECORD = CASES / "profile_record.json"
TESTS = CASES / "spice_tests.xml"

INV_GRID = ("sky130_fd_sc_hd", "inv_2", "grid")
INV_CENTRES = ("sky130_fd_sc_hd", "inv_2", "refinement centres")
DFRTP_SEARCH = ("sky130_fd_sc_hdll", "dfrtp_1", "constraint search")


def deck(start, end, cell="sky130_fd_sc_hd__inv_2", kind="grid"):
    library, name = cell.split("__")
    return Deck(library, name, kind, start, end, 1, 0.0)


def garbled(tmp_path, change):
    record = json.loads(RECORD.read_text())
    change(record)
    path = tmp_path / "garbled_record.json"
    path.write_text(json.dumps(record))
    return path


# IDLE ATTRIBUTION

def test_the_hand_worked_record_on_two_workers():
    # 0-1 both grid decks; 1-1.5 the rise grid deck alone; 1.5-3 grid and search; 3-4 search alone;
    # 4-5 search and centres; 5-7 search alone; 7-10 nothing
    record = read_record(RECORD)
    idle, core_seconds = idle_attribution(record.decks, record.workers, record.wall_s)
    assert idle == {INV_GRID: 0.5, DFRTP_SEARCH: 3.0, NO_DECK: 3.0}
    assert core_seconds == 0.5 + 1.0 + 2.0 + 2 * 3.0

    rows, _ = deck_rows(record)
    assert [(row["library"], row["cell"], row["kind"]) for row in rows] == [DFRTP_SEARCH, INV_GRID, INV_CENTRES,
                                                                           ("", "", NO_DECK)]
    assert [row["deck_wall_s"] for row in rows] == [5.5, 4.0, 1.0, 0.0]
    assert [row["idle_s"] for row in rows] == [3.0, 0.5, 0.0, 3.0]
    assert rows[1]["decks"] == 2 and rows[1]["transients"] == 128 and rows[1]["analysis_s"] == 2.75


def test_core_seconds_and_deck_wall_fill_the_workers_times_the_wall():
    record = read_record(RECORD)
    rows, core_seconds = deck_rows(record)
    assert sum(row["deck_wall_s"] for row in rows) + core_seconds == record.workers * record.wall_s


@pytest.mark.parametrize("workers, long_share, short_share, core_seconds", [
    (2, 3.0, 0.0, 3.0),
    # 1-2 has two decks on three workers, so each takes half of it
    (3, 3.5, 0.5, 7.0),
])
def test_overlapping_decks_give_the_same_attribution_in_both_orders(workers, long_share, short_share, core_seconds):
    long = deck(0.0, 4.0, kind="grid")
    short = deck(1.0, 2.0, kind="refinement grid")
    for decks in ([long, short], [short, long]):
        idle, core = idle_attribution(decks, workers, 4.0)
        assert idle.get(INV_GRID, 0.0) == long_share
        assert idle.get(("sky130_fd_sc_hd", "inv_2", "refinement grid"), 0.0) == short_share
        assert core == core_seconds


def test_a_row_takes_one_share_per_running_deck():
    decks = [deck(0.0, 2.0), deck(0.0, 2.0), deck(0.0, 2.0, "sky130_fd_sc_hdll__inv_2")]
    idle, core_seconds = idle_attribution(decks, 4, 2.0)
    assert idle[INV_GRID] == pytest.approx(4 / 3, rel=1e-12, abs=0)
    assert idle["sky130_fd_sc_hdll", "inv_2", "grid"] == pytest.approx(2 / 3, rel=1e-12, abs=0)
    assert core_seconds == 2.0


def test_stretches_with_no_deck_running_go_to_their_own_row():
    decks = [deck(0.0, 1.0), deck(3.0, 4.0, kind="refinement centres")]
    idle, core_seconds = idle_attribution(decks, 2, 5.0)
    assert idle == {INV_GRID: 1.0, INV_CENTRES: 1.0, NO_DECK: 3.0}
    assert core_seconds == 1.0 + 2 * 2.0 + 1.0 + 2 * 1.0


def test_a_deck_one_millisecond_after_another_leaves_a_millisecond_with_no_deck():
    first, later = deck(0.0, 2.0), deck(2.001, 4.0, kind="refinement centres")
    idle, core_seconds = idle_attribution([first, later], 2, 4.0)
    assert idle[INV_GRID] == 2.0
    assert idle[INV_CENTRES] == pytest.approx(1.999, rel=1e-12, abs=0)
    assert idle[NO_DECK] == pytest.approx(0.001, rel=1e-9, abs=0)
    assert core_seconds == pytest.approx(4.001, rel=1e-12, abs=0)

    # a deck that starts as the other ends, and one of no length, leave no stretch without a deck
    idle, core_seconds = idle_attribution([first, deck(2.0, 4.0), deck(1.0, 1.0)], 2, 4.0)
    assert idle == {INV_GRID: 4.0} and core_seconds == 4.0


def test_a_deck_past_the_rounded_wall_time_extends_the_sweep(tmp_path):
    path = garbled(tmp_path, lambda record: record["decks"][2].update(end=10.04))
    record = read_record(path)
    idle, core_seconds = idle_attribution(record.decks, record.workers, record.wall_s)
    assert idle[DFRTP_SEARCH] == pytest.approx(6.04, rel=1e-12, abs=0)
    assert idle[INV_GRID] == 0.5 and NO_DECK not in idle
    assert core_seconds == pytest.approx(0.5 + 1.0 + 5.04, rel=1e-12, abs=0)


# GARBLED BUILD RECORDS

def test_a_missing_record_or_one_that_is_not_json_fails_naming_it(tmp_path):
    with pytest.raises(ReportError, match=re.escape(str(tmp_path / "absent.json"))):
        read_record(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text(RECORD.read_text()[:-20])
    with pytest.raises(ProfileError, match=rf"{re.escape(str(broken))}: not JSON"):
        read_record(broken)


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("workers"), "no entry 'workers'"),
    (lambda record: record.pop("wall_s"), "no entry 'wall_s'"),
    (lambda record: record["decks"][1].pop("end"), "deck 1 has no entry 'end'"),
    (lambda record: record["decks"][3].pop("kind"), "deck 3 has no entry 'kind'"),
    (lambda record: record["decks"][2].update(end=1.4), "deck 2 ends at 1.4 s, before its start at 1.5 s"),
    (lambda record: record["decks"][0].update(start="0.0"), "deck 0 start is '0.0', not a number"),
    (lambda record: record["decks"][0].update(analysis_s=None), "deck 0 analysis_s is None, not a number"),
    (lambda record: record["decks"][0].update(transients=64.5), "deck 0 transients is 64.5, not a whole number"),
    (lambda record: record.update(wall_s="10 s"), "wall_s is '10 s', not a number"),
    (lambda record: record.update(workers=True), "workers is True, not a whole number"),
    (lambda record: record.update(workers=0), "workers is 0, below 1"),
    (lambda record: record.update(decks=[]), "holds no decks"),
    (lambda record: record["decks"][0].update(cell="inv_2"), "names no library"),
    (lambda record: record["decks"][2].update(end=10.2), "ends at 10.2 s, after the build's 10.0 s"),
])
def test_a_garbled_record_fails_naming_the_file(tmp_path, change, message):
    path = garbled(tmp_path, change)
    with pytest.raises(ReportError, match=rf"{re.escape(str(path))}: .*{re.escape(message)}"):
        read_record(path)


# JUNIT XML

def test_the_ngspice_test_times_are_read_with_their_ids():
    tests = read_tests(TESTS)
    assert len(tests) == 7
    slowest = max(tests, key=lambda test: test.seconds)
    assert slowest.test_id == ("tests/test_single_edge.py::"
                               "test_doubling_the_settle_window_moves_no_value_of_the_case_arc")
    assert slowest.seconds == 36.476 and slowest.outcome == "passed"
    assert sum(test.seconds for test in tests) == pytest.approx(50.018, rel=1e-12, abs=0)


def test_classes_and_outcomes_of_testcases(tmp_path):
    path = tmp_path / "outcomes.xml"
    path.write_text('<testsuites><testsuite name="pytest">'
                    '<testcase classname="tests.sub.test_spice.TestDecks" name="test_a[x-1]" time="1.5"/>'
                    '<testcase classname="tests.test_spice" name="test_b" time="0.25"><skipped/></testcase>'
                    '<testcase classname="tests.test_spice" name="test_c" time="2"><failure/></testcase>'
                    '<testcase classname="tests.test_spice" name="test_d" time="0"><error/></testcase>'
                    '</testsuite></testsuites>')
    assert [(test.test_id, test.seconds, test.outcome) for test in read_tests(path)] == [
        ("tests/sub/test_spice.py::TestDecks::test_a[x-1]", 1.5, "passed"),
        ("tests/test_spice.py::test_b", 0.25, "skipped"),
        ("tests/test_spice.py::test_c", 2.0, "failed"),
        ("tests/test_spice.py::test_d", 0.0, "error")]


@pytest.mark.parametrize("text, message", [
    ('<testsuites><testsuite name="pytest" tests="0"></testsuite></testsuites>', "holds no testcase"),
    ('<testsuites><testsuite><testcase classname="tests.test_spice" name="test_a"/></testsuite></testsuites>',
     "tests/test_spice.py::test_a has time None, not a number"),
    ('<testsuite><testcase classname="tests.test_spice" name="test_a" time="1,5"/></testsuite>',
     "tests/test_spice.py::test_a has time '1,5', not a number"),
    ('<testsuite><testcase classname="tests.test_spice" name="test_a" time="nan"/></testsuite>',
     "tests/test_spice.py::test_a has time 'nan'"),
    ('<testsuite><testcase classname="tests.test_spice" name="test_a" time="1.5"></testsuite>', "not XML"),
    ("", "not XML"),
])
def test_a_junit_file_without_usable_testcases_fails_naming_it(tmp_path, text, message):
    path = tmp_path / "spice-tests.xml"
    path.write_text(text)
    with pytest.raises(ReportError, match=rf"{re.escape(str(path))}: {re.escape(message)}"):
        read_tests(path)


def test_a_missing_junit_file_fails_naming_it(tmp_path):
    with pytest.raises(ReportError, match=re.escape(str(tmp_path / "spice-tests.xml"))):
        read_tests(tmp_path / "spice-tests.xml")


# SECTION AND REPORT

def test_the_section_names_the_run_and_holds_both_tables():
    text = ci_time_section(RECORD, TESTS, "a hand-worked record")
    lines = text.splitlines()
    assert lines[0] == "## CI time"
    assert lines[2] == ("These figures come from a hand-worked record, whose build `python3 -m gistwire sample` ran "
                        "on 2026-12-20 15:18 UTC at source `4860ff7` with 2 workers and took 10.0 s of wall time.")
    assert "| sky130_fd_sc_hdll | dfrtp_1 | constraint search | 1 | 9 | 4.5 s | 5.5 s | 3.0 s |" in lines
    assert "| sky130_fd_sc_hd | inv_2 | grid | 2 | 128 | 2.8 s | 4.0 s | 0.5 s |" in lines
    assert f"| {NO_DECK} | | | | | | | 3.0 s |" in lines
    assert "| Total | | | 4 | 186 | 7.8 s | 10.5 s | 6.5 s |" in lines
    assert "Of 10.0 s of wall time, 6.5 s had a core idle; 9.5 of 20.0 core-seconds were left idle." in text
    assert lines.index("| Total, 7 tests | 7 passed | 50.02 s |") > lines.index("| ngspice test | Outcome | Time |")
    assert lines[-1].startswith("Analysis time is ngspice's own")


def fake_report(record, signoff_dir, lookup=None):
    return ("<!-- Generated by gistwire.report (python3 -m gistwire report) from build/characterisation.json, "
            "build/constraint_lookup.json and signoff's reports; do not edit. -->\n# Characterisation\n")


def test_the_report_gains_the_section_only_with_all_three_inputs(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "_report_text", fake_report)
    out = tmp_path / "characterisation.md"
    write_report(RECORD, tmp_path, out)
    assert out.read_text() == fake_report(None, None)

    write_report(RECORD, tmp_path, out, RECORD, TESTS, "a hand-worked record")
    text = out.read_text()
    assert text.startswith(fake_report(None, None).splitlines()[0].replace(
        " and signoff's reports;", f", signoff's reports, {RECORD} and {TESTS};"))
    assert text.endswith("\n" + ci_time_section(RECORD, TESTS, "a hand-worked record"))

    for partial in ((RECORD, None, None), (RECORD, TESTS, None), (None, TESTS, "a run")):
        with pytest.raises(ReportError, match="together"):
            write_report(RECORD, tmp_path, out, *partial)


def test_the_report_command_takes_the_three_options_together(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["report", "--build", str(tmp_path), "--profile", str(RECORD), "--run", "a run"])
    assert stopped.value.code == 2
    assert "--profile, --tests and --run go together" in capsys.readouterr().err

    calls = []
    monkeypatch.setattr("gistwire.__main__.write_report", lambda *arguments: calls.append(arguments))
    assert main(["report", "--build", str(tmp_path), "--out", str(tmp_path / "out.md"), "--profile", str(RECORD),
                 "--tests", str(TESTS), "--run", "a run"]) == 0
    assert main(["report", "--build", str(tmp_path), "--out", str(tmp_path / "out.md")]) == 0
    assert calls[0][3:] == (str(RECORD), str(TESTS), "a run", tmp_path / "constraint_lookup.json")
    assert calls[1][3:] == (None, None, None, tmp_path / "constraint_lookup.json")
