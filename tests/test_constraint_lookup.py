import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gistwire.characterise.grid import bilinear
from gistwire.checks import common, constraint_lookup, constraints
from gistwire.checks.constraint_lookup import (BOUND_SECONDS, RESOLUTION, Probe, allowed, check, decide, error_of,
                                               lookup, main, probes_of, run_probes)
from gistwire.checks.constraints import Point, Row, Verdict, read_library, related_first, written_rows
from hand_decks import captures_in_time, hand_figures

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
LIB = Path(__file__).parents[1] / "lib"
PS = 1e-12
SETUP_RISE = ("setup_rising", "D", "rise_constraint")
RESET_PULSE = ("min_pulse_width", "RESET_B", "fall_constraint")

needs_spice = pytest.mark.skipif(not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None,
                                 reason="needs the kits and ngspice")


def case_liberty(folder, edit=None, name="dfrtp_1.lib"):
    text = (CASES / "constraint_dfrtp_1.lib").read_text().replace("@CLK_HIGH@", "0.72")
    if edit is not None:
        text = edit(text)
    path = folder / name
    path.write_text(text)
    return path


def probes_by_table(path, only=None):
    found = {}
    for probe in probes_of(read_library(path), only):
        key = (probe.row.table.group, probe.row.table.pin, probe.row.table.table)
        found.setdefault(key, []).append(probe)
    return found


# BOUND
@pytest.mark.parametrize("table, direct, inside", [
    # 5% governs above 40 ps
    (100 * PS, 100 * PS / 1.05 + 0.001 * PS, True), (100 * PS, 100 * PS / 1.05 - 0.01 * PS, False),
    (100 * PS, 100 * PS / 0.95 - 0.001 * PS, True), (100 * PS, 100 * PS / 0.95 + 0.01 * PS, False),
    (-60 * PS, -60 * PS / 0.95 + 0.001 * PS, True), (-60 * PS, -60 * PS / 0.95 - 0.01 * PS, False),
    (-60 * PS, -60 * PS / 1.05 - 0.001 * PS, True), (-60 * PS, -60 * PS / 1.05 + 0.01 * PS, False),
    # 2 ps governs below it
    (10 * PS, 8.001 * PS, True), (10 * PS, 7.99 * PS, False), (10 * PS, 11.999 * PS, True), (10 * PS, 12.01 * PS, False),
    (0.0, -1.999 * PS, True), (0.0, 2.01 * PS, False),
])
def test_the_allowed_range_holds_exactly_the_direct_values_within_five_percent_or_two_ps(table, direct, inside):
    low, high = allowed(table)
    assert (low < direct <= high) is inside
    assert (abs(table - direct) <= max(0.05 * abs(direct), BOUND_SECONDS)) is inside


def test_the_error_is_signed_against_the_direct_value():
    assert error_of(83.45 * PS, 113.2 * PS) == pytest.approx((-29.75 * PS, -26.281), rel=1e-4)
    assert error_of(-13.3 * PS, 11.7 * PS)[1] == pytest.approx(-213.68, rel=1e-4)


# LOOKUP
def by_hand(x0, x1, y0, y1, q00, q10, q01, q11, x, y):
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return q00 * (1 - u) * (1 - v) + q10 * u * (1 - v) + q01 * (1 - u) * v + q11 * u * v


SLEWS = (5 * PS, 86.6025 * PS, 1500 * PS)


def test_lookup_between_grid_points_in_both_axes_and_in_the_last_interval(tmp_path):
    found = probes_by_table(case_liberty(tmp_path), {SETUP_RISE})
    values = {(probe.row.point.related_slew, probe.row.point.constrained_slew): probe.value
              for probe in found[SETUP_RISE]}
    low, middle, high = SLEWS
    # first interval of index_1 and last of index_2, whose corners are 0.112, 0.122, 0.113 and 0.123 ns
    assert values[25 * PS, 400 * PS] == pytest.approx(
        by_hand(low, middle, middle, high, 0.112e-9, 0.122e-9, 0.113e-9, 0.123e-9, 25 * PS, 400 * PS))
    # last interval of both axes, whose corners are 0.122, 0.132, 0.123 and 0.133 ns
    assert values[800 * PS, 800 * PS] == pytest.approx(
        by_hand(middle, high, middle, high, 0.122e-9, 0.132e-9, 0.123e-9, 0.133e-9, 800 * PS, 800 * PS))
    assert values[400 * PS, 25 * PS] != pytest.approx(values[25 * PS, 400 * PS])


def test_lookup_follows_the_template_when_its_variables_are_swapped(tmp_path):
    swapped = case_liberty(tmp_path, lambda text: text.replace(
        "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;",
        "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;"))
    plain = case_liberty(tmp_path, name="plain.lib")
    first = {(probe.row.point.related_slew, probe.row.point.constrained_slew): probe.value
             for probe in probes_by_table(swapped, {SETUP_RISE})[SETUP_RISE]}
    second = {(probe.row.point.constrained_slew, probe.row.point.related_slew): probe.value
              for probe in probes_by_table(plain, {SETUP_RISE})[SETUP_RISE]}
    assert first == pytest.approx(second)


def test_a_pulse_width_is_read_along_its_one_index(tmp_path):
    found = {probe.row.point.related_slew: probe for probe in probes_by_table(case_liberty(tmp_path),
                                                                             {RESET_PULSE})[RESET_PULSE]}
    short, long = found[30 * PS], found[600 * PS]
    assert short.value == pytest.approx(0.91e-9 + (30 * PS - SLEWS[0]) / (SLEWS[1] - SLEWS[0]) * 0.01e-9)
    assert long.value == pytest.approx(0.92e-9 + (600 * PS - SLEWS[1]) / (SLEWS[2] - SLEWS[1]) * 0.01e-9)
    assert len(short.row.states) == 2


def test_a_point_on_the_grid_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(constraint_lookup, "SLEW_POINTS", ((SLEWS[1], SLEWS[2]), (SLEWS[1], 400 * PS)))
    [on_grid, between] = probes_by_table(case_liberty(tmp_path), {SETUP_RISE})[SETUP_RISE]
    assert on_grid.problems and on_grid.problems[0].endswith("86.6/1500 ps is a grid point of the table")
    assert not between.problems


def test_a_point_outside_the_table_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(constraint_lookup, "PULSE_POINTS", (2000 * PS,))
    [outside] = probes_by_table(case_liberty(tmp_path), {RESET_PULSE})[RESET_PULSE]
    assert outside.problems[0].endswith("2000 ps lies outside index_1")


def opensta_checks(folder, liberty, clock_slew, data_slew):
    """Library setup time of a rising D and hold time of a falling D at ff/D, ns, as OpenSTA reads them."""
    script = folder / "checks.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}", f"read_verilog {CASES / 'constraint_lookup_one_flop.v'}", "link_design one_flop",
        "create_clock -name clk -period 10 [get_ports clk]",
        f"set_clock_transition {clock_slew / 1e-9:.6g} [get_clocks clk]",
        f"set_input_transition {data_slew / 1e-9:.6g} [get_ports d]",
        "set_input_delay 0 -clock clk [get_ports d]",
        "report_checks -rise_to ff/D -path_delay max -format full -digits 6",
        "report_checks -fall_to ff/D -path_delay min -format full -digits 6"]) + "\n")
    completed = subprocess.run(["sta", "-no_splash", "-exit", str(script)], cwd=folder, capture_output=True,
                               text=True, timeout=300)
    output = completed.stdout + completed.stderr
    assert completed.returncode == 0 and not re.search(r"^(Warning|Error)\b", output, re.M), output[-1000:]
    setup = re.search(r"(-?[0-9.]+)\s+[-0-9.]+\s+library setup time", output)
    hold = re.search(r"(-?[0-9.]+)\s+[-0-9.]+\s+library hold time", output)
    assert setup and hold, output[-1000:]
    return -float(setup.group(1)), float(hold.group(1))


@pytest.mark.skipif(shutil.which("sta") is None, reason="needs OpenSTA")
def test_the_lookup_agrees_with_opensta_on_the_order_of_the_two_slews(tmp_path):
    liberty = FIXTURES / "constraint_lookup_ab91908_hd.lib"
    found = probes_by_table(liberty, {SETUP_RISE, ("hold_rising", "D", "fall_constraint")})
    values = {(key[0], probe.row.point.related_slew, probe.row.point.constrained_slew): probe.value
              for key, probes in found.items() for probe in probes}
    setup, hold = opensta_checks(tmp_path, liberty, 25 * PS, 400 * PS)
    assert setup * 1e-9 == pytest.approx(values["setup_rising", 25 * PS, 400 * PS], abs=0.001 * PS)
    assert hold * 1e-9 == pytest.approx(values["hold_rising", 25 * PS, 400 * PS], abs=0.001 * PS)
    # the other order of the slews reads another value, so a swap would show
    assert setup * 1e-9 != pytest.approx(values["setup_rising", 400 * PS, 25 * PS], abs=1 * PS)


# MISSING OR GARBLED INPUT
def test_a_missing_table_fails_at_every_point(tmp_path):
    def without_setup_rise(text):
        start = text.index('rise_constraint ("gistwire_constraint")')
        return text[:start] + text[text.index("}", start) + 1:]

    found = probes_by_table(case_liberty(tmp_path, without_setup_rise))
    assert all(probe.problems and probe.problems[0].endswith("rise_constraint is missing from "
                                                             f"{tmp_path / 'dfrtp_1.lib'}")
               for probe in found[SETUP_RISE])
    assert not any(probe.problems for probe in found["setup_rising", "D", "fall_constraint"])


def test_a_garbled_table_fails(tmp_path, capsys, monkeypatch):
    path = case_liberty(tmp_path, lambda text: text.replace('values ("0.91, 0.92, 0.93")', 'values ("0.91, x, 0.93")'))
    found = probes_by_table(path, {RESET_PULSE})
    assert all("holds a value that is not a number" in probe.problems[0] for probe in found[RESET_PULSE])
    monkeypatch.setattr(common.kits, "check_environment", lambda: None)
    assert main([str(path), "--build", str(tmp_path), "--table", "min_pulse_width/RESET_B/fall_constraint"]) == 1
    output = capsys.readouterr().out
    assert "holds a value that is not a number" in output and output.rstrip().endswith("constraint lookup: FAIL")


def test_a_missing_file_or_a_library_without_a_flop_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(common.kits, "check_environment", lambda: None)
    assert main([str(tmp_path / "none.lib"), "--build", str(tmp_path)]) == 1
    assert f"FAIL {tmp_path / 'none.lib'}: Liberty file is missing" in capsys.readouterr().out
    text = (CASES / "pin_capacitance_inv_2.lib").read_text()
    for key in ("@CAPACITANCE@", "@RISE@", "@FALL@", "@MAX_CAPACITANCE@"):
        text = text.replace(key, "0.004")
    (tmp_path / "inv_2.lib").write_text(text)
    assert main([str(tmp_path / "inv_2.lib"), "--build", str(tmp_path)]) == 1
    assert "no flop to check" in capsys.readouterr().out


def test_a_table_name_that_is_not_group_pin_table_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        main([str(case_liberty(tmp_path)), "--table", "setup_rising/D"])


def test_a_check_that_cannot_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main([str(case_liberty(tmp_path)), "--build", str(tmp_path)]) == 1
    assert "cannot run: PDK_ROOT is not set" in capsys.readouterr().err


# DECIDING AND RESOLVING ON SYNTHETIC THRESHOLDS
def synthetic_probe(table_value, pulse=False):
    spec = constraints.SEQUENTIAL["dfrtp_1"]
    key = RESET_PULSE if pulse else SETUP_RISE
    table = next(table for table in constraints.tables(spec) if (table.group, table.pin, table.table) == key)
    row = Row("sky130_fd_sc_hd__dfrtp_1", "dfrtp_1", table, Point(300 * PS, 300 * PS, table_value),
              states=constraints.table_states(table, spec))
    probe = Probe("case", row)
    probe.low, probe.high = allowed(table_value)
    return probe


def thresholds(probe, *values):
    """A simulate function under which each state passes at and above its own threshold."""
    by_state = dict(zip((state.label for state in probe.row.states), values))
    trials = []

    def simulate(asks):
        for asked, named in asks:
            for value in named.values():
                trials.append(value)
                for state in asked.row.states:
                    passed = value >= by_state[state.label]
                    asked.verdicts.setdefault(value, {})[state.label] = Verdict(passed, "")
    return simulate, trials


@pytest.mark.parametrize("direct, within", [(100 * PS / 1.05 + 0.01 * PS, True), (100 * PS / 1.05 - 0.01 * PS, False),
                                            (100 * PS / 0.95, True), (100 * PS / 0.95 + 0.01 * PS, False)])
def test_two_trials_decide_a_point_just_inside_and_just_past_the_bound(direct, within):
    probe = synthetic_probe(100 * PS)
    simulate, trials = thresholds(probe, direct)
    decide([probe], simulate, "none")
    assert probe.within is within and probe.passed is within
    assert trials == [probe.low, probe.high]


@pytest.mark.parametrize("direct", [87.3 * PS, 113.2 * PS, 99.6 * PS])
def test_a_resolved_point_brackets_its_direct_value(direct):
    probe = synthetic_probe(100 * PS)
    simulate, _ = thresholds(probe, direct)
    decide([probe], simulate, "all")
    failing, passing = probe.bracket
    assert failing < direct <= passing and passing - failing <= RESOLUTION
    assert not probe.problems


def test_misses_alone_are_resolved_by_default():
    inside, past = synthetic_probe(100 * PS), synthetic_probe(100 * PS)
    simulate_inside, inside_trials = thresholds(inside, 99 * PS)
    simulate_past, past_trials = thresholds(past, 130 * PS)

    def simulate(asks):
        simulate_inside([ask for ask in asks if ask[0] is inside])
        simulate_past([ask for ask in asks if ask[0] is past])

    decide([inside, past], simulate)
    assert len(inside_trials) == 2 and len(past_trials) > 2
    [message] = constraint_lookup.judge_probe(past)
    error = float(re.search(r"error ([-+0-9.]+) ps", message).group(1))
    assert -30.0 - RESOLUTION / PS <= error <= -30.0
    assert message.endswith("past 5% or 2 ps")


@pytest.mark.parametrize("first, second", [(410 * PS, 455 * PS), (455 * PS, 410 * PS)])
def test_the_direct_value_of_two_states_is_the_larger_in_either_order(first, second):
    probe = synthetic_probe(430 * PS, pulse=True)
    assert len(probe.row.states) == 2
    simulate, _ = thresholds(probe, first, second)
    decide([probe], simulate, "all")
    failing, passing = probe.bracket
    assert failing < 455 * PS <= passing
    assert not probe.within


def test_a_point_that_passes_below_where_it_fails_is_refused():
    probe = synthetic_probe(100 * PS)
    state = probe.row.states[0].label

    def simulate(asks):
        for asked, named in asks:
            for name, value in named.items():
                asked.verdicts.setdefault(value, {})[state] = Verdict(name == "low", "")

    decide([probe], simulate, "misses")
    assert probe.problems and "passes at" in probe.problems[0] and "fails at the larger" in probe.problems[0]


def test_a_point_that_fails_at_every_value_is_refused():
    probe = synthetic_probe(100 * PS)
    simulate, _ = thresholds(probe, 1.0)
    decide([probe], simulate, "misses")
    assert probe.problems and "fails at every value up to" in probe.problems[0]


def test_an_unknown_resolve_mode_is_refused():
    with pytest.raises(ValueError):
        decide([synthetic_probe(100 * PS)], lambda asks: None, "some")


# IN NGSPICE
def ab91908(twin):
    """dfrtp_1 and the header of lib/ as committed at ab91908."""
    return FIXTURES / f"constraint_lookup_ab91908_{twin}.lib"


@pytest.mark.spice
@needs_spice
def test_the_tables_of_ab91908_miss_between_their_grid_points(tmp_path, monkeypatch):
    monkeypatch.setattr(constraint_lookup, "SLEW_POINTS", ((25 * PS, 400 * PS), (400 * PS, 25 * PS),
                                                           (300 * PS, 300 * PS), (800 * PS, 800 * PS)))
    monkeypatch.setattr(constraint_lookup, "PULSE_POINTS", (30 * PS, 600 * PS))
    tables = {SETUP_RISE, ("min_pulse_width", "CLK", "rise_constraint")}
    report, failures, record = check([ab91908("hd"), ab91908("hdll")], tmp_path, tables)
    by_point = {(entry["library"].split("_sc_")[1].split("__")[0], entry["group"], entry["pin"],
                 round(entry["related_ps"]), round(entry["constrained_ps"])): entry for entry in record}
    # ab91908 wrote 83.5 ps where D needs 113 ps
    missed = by_point["hd", "setup_rising", "D", 25, 400]
    assert not missed["passed"] and 112 < missed["passing_ps"] < 114.5 and missed["error_pct"] < -20
    assert not by_point["hd", "min_pulse_width", "CLK", 600, 600]["passed"]
    assert not by_point["hdll", "setup_rising", "D", 25, 400]["passed"]
    assert not by_point["hdll", "min_pulse_width", "CLK", 600, 600]["passed"]
    assert len(failures) >= 6 and "FAIL" in report


def e5247d8(twin):
    """dfrtp_1 and the header of lib/ as committed at e5247d8, whose decks started from the DC operating point."""
    return FIXTURES / f"constraint_lookup_e5247d8_{twin}.lib"


def on_index(slew, index):
    """The index point a slew stands for, where the file's rounding puts it just past the last one."""
    nearest = min(index, key=lambda point: abs(point - slew))
    return nearest if abs(nearest - slew) < 1e-15 else slew


def written_value(library, group, table, related, constrained):
    """A table's bilinear value at any point, on its grid too, which the check's own probes refuse."""
    [row] = written_rows(library, {(group, "D", table)})
    written = library.cells[row.cell]["D"][group, "CLK"][table]
    first, second = ((related, constrained) if related_first(row.table, written, library.templates)
                     else (constrained, related))
    return row, bilinear(written.index_1, written.index_2, written.values, on_index(first, written.index_1),
                         on_index(second, written.index_2))


def probe_at(library, group, table, related, constrained):
    row, value = written_value(library, group, table, related, constrained)
    probe = Probe(library.name, Row(row.cell, row.twin, row.table, states=row.states))
    probe.row.point = Point(related, constrained, value)
    probe.low, probe.high = allowed(value)
    return probe


FALLING_D_POINTS = [("hold_rising", 400 * PS, 25 * PS), ("setup_rising", 1500 * PS, 5 * PS)]


def falling_d_probes(paths, folder):
    libraries = [(library, [probe_at(library, group, "fall_constraint", related, constrained)
                            for group, related, constrained in FALLING_D_POINTS])
                 for library in map(read_library, paths)]
    run_probes(libraries, folder, "misses")
    return libraries


@pytest.mark.spice
@needs_spice
def test_the_tables_of_e5247d8_ask_too_little_of_a_falling_d_after_a_clocked_start(tmp_path):
    libraries = falling_d_probes([e5247d8("hd"), e5247d8("hdll")], tmp_path)
    for _, probes in libraries:
        for probe in probes:
            # the direct value lies more than 2 ps above the table, on the unsafe side
            failing, passing = probe.bracket
            assert not probe.passed and probe.passes(probe.high) is False, probe.context
            assert probe.resolved and passing - probe.value > BOUND_SECONDS, (probe.context, failing, passing)


@pytest.mark.spice
@needs_spice
def test_the_tables_of_lib_meet_a_falling_d_after_a_clocked_start(tmp_path):
    libraries = falling_d_probes(sorted(LIB.glob("gistwire_*.lib")), tmp_path)
    assert len(libraries) == 2
    for _, probes in libraries:
        for probe in probes:
            assert probe.passed, probe.problems or probe.context


# AGAINST A HAND-WRITTEN DECK
def falling_d_passes(folder, offset, clk_slew, d_slew, hold):
    """Whether the hand deck's flop, with D falling offset after the clock crossing, captures in time.

    A hold keeps the 1 that D held, so Q rises from the 0 it was clocked to; a setup captures
    the 0, so Q falls from 1.
    """
    start, edge = (0.0, "rise") if hold else (1.8, "fall")

    def edit(text):
        text = text.replace("@Q_EDGE@", edge).replace("@SLAVES@", " ".join(
            f"v({flop}.a_1108_47#)={start} v({flop}.a_1283_21#)={1.8 - start}" for flop in ("x1", "x2")))
        return re.sub(r"^\.param offset=\S+ clk_slew=\S+ d_slew=\S+ away=\S+ stored=\S+",
                      f".param offset={offset:.6e} clk_slew={clk_slew:.6e} d_slew={d_slew:.6e} "
                      f"away={1 if hold else -1} stored={0 if hold else 1}", text, flags=re.M)

    figures = hand_figures(folder, "dfrtp_1_falling_d_hand.sp", edit)
    assert abs(figures["before"] - start) < 0.018 and abs(figures["before_long"] - start) < 0.018
    return captures_in_time(figures, 1.8 - start)


@pytest.mark.spice
@needs_spice
def test_the_direct_hold_between_grid_points_agrees_with_a_hand_written_deck(tmp_path, monkeypatch):
    # hd hold of a falling D at a 400 ps clock and a 25 ps D, where ab91908's table was 25 ps short
    monkeypatch.setattr(constraint_lookup, "SLEW_POINTS", ((400 * PS, 25 * PS),))
    _, _, [entry] = check([ab91908("hd")], tmp_path, {("hold_rising", "D", "fall_constraint")}, "all")
    failing, passing = entry["failing_ps"] * PS, entry["passing_ps"] * PS
    assert 5 * PS < passing < 20 * PS
    assert falling_d_passes(tmp_path / "passing", passing + RESOLUTION, 400 * PS, 25 * PS, hold=True)
    assert not falling_d_passes(tmp_path / "failing", failing - RESOLUTION, 400 * PS, 25 * PS, hold=True)


GRID_POINTS = [("hold_rising", 5 * PS, 5 * PS), ("setup_rising", 1500 * PS, 5 * PS)]


@pytest.mark.spice
@needs_spice
@pytest.mark.parametrize("group, related, constrained", GRID_POINTS)
def test_the_hand_deck_fails_the_grid_points_of_e5247d8_for_a_falling_d(tmp_path, group, related, constrained):
    _, value = written_value(read_library(e5247d8("hd")), group, "fall_constraint", related, constrained)
    hold = group == "hold_rising"
    assert not falling_d_passes(tmp_path / "written", value if hold else -value, related, constrained, hold)


@pytest.mark.spice
@needs_spice
@pytest.mark.parametrize("group, related, constrained", GRID_POINTS)
def test_the_written_grid_points_of_a_falling_d_sit_on_the_hand_decks_boundary(tmp_path, group, related, constrained):
    # each written entry passes, and 1.5 ps less setup or hold fails
    _, value = written_value(read_library(LIB / "gistwire_sky130_fd_sc_hd__tt_025C_1v80.lib"), group, "fall_constraint",
                             related, constrained)
    hold = group == "hold_rising"
    offset = value if hold else -value
    unsafe = 1.5 * PS if hold else -1.5 * PS
    assert falling_d_passes(tmp_path / "written", offset, related, constrained, hold)
    assert not falling_d_passes(tmp_path / "unsafe", offset - unsafe, related, constrained, hold)
