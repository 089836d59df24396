import os
import re
import shutil
from pathlib import Path

import pytest

from gistwire import kits
from gistwire.cells import cell_spec
from gistwire.characterise import constraints as characteriser
from gistwire.characterise import grid
from gistwire.characterise.combinational import Conditions
from gistwire.checks import constraints
from gistwire.checks.constraints import (CheckError, Table, check, judge, main, parse_log, place, read_library,
                                         short_of, stimulus, table_states, written_rows)
from gistwire.liberty.header import read_header
from gistwire.spice.runner import DeckJob, run_job
from hand_decks import captures_in_time, hand_figures

CASES = Path(__file__).parent / "cases"
TT = "tt_025C_1v80"
PS = 1e-12
VDD = 1.8
MIDDLE_SLEW = 86.6025 * PS
# hd CLK high pulse width at the middle slew, from a bisection of the check's own deck that closed
# between 95.1906 ps (fails) and 95.2062 ps (passes)
CLK_HIGH = 95.2062 * PS
CLK_HIGH_TABLE = {("min_pulse_width", "CLK", "rise_constraint")}

needs_spice = pytest.mark.skipif(not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None,
                                 reason="needs the kits and ngspice")


def flop_liberty(folder, clk_high=0.2e-9, name="dfrtp_1.lib", edit=None):
    """The case library with its middle CLK high pulse width in s, written as ns to six digits like the writer."""
    text = (CASES / "constraint_dfrtp_1.lib").read_text().replace("@CLK_HIGH@", f"{clk_high * 1e9:.6g}")
    if edit is not None:
        text = edit(text)
    path = folder / name
    path.write_text(text)
    return path


def rows_by_table(path):
    return {(row.table.group, row.table.pin, row.table.table): row for row in written_rows(read_library(path))}


# JUDGING
DEADLINE = 329.646 * PS
STEP = 0.384 * PS


@pytest.mark.parametrize("expect", [0, 1])
def test_a_capture_at_the_deadline_passes_and_one_step_later_fails(expect):
    figures = {"crossing": DEADLINE, "final": VDD * expect, "highest": VDD, "lowest": 0.0}
    assert judge(figures, DEADLINE, expect, False, VDD)
    assert not judge(dict(figures, crossing=DEADLINE + STEP), DEADLINE, expect, False, VDD)


@pytest.mark.parametrize("final, passes", [(VDD - 0.179, True), (VDD - 0.181, False)])
def test_a_capture_must_end_within_ten_percent_of_the_supply(final, passes):
    figures = {"crossing": DEADLINE - STEP, "final": final, "highest": VDD, "lowest": 0.0}
    assert judge(figures, DEADLINE, 1, False, VDD) is passes


def test_a_capture_that_never_crosses_fails():
    figures = {"crossing": None, "final": 0.0, "highest": 0.01, "lowest": 0.0}
    assert not judge(figures, DEADLINE, 1, False, VDD)


@pytest.mark.parametrize("highest, lowest, passes", [(0.179, 0.0, True), (0.181, 0.0, False),
                                                     (0.0, -0.179, True), (0.0, -0.181, False)])
def test_a_removal_glitch_just_over_ten_percent_fails(highest, lowest, passes):
    figures = {"crossing": None, "final": 0.0, "highest": highest, "lowest": lowest}
    assert judge(figures, DEADLINE, 0, True, VDD) is passes


# THIRTY PERCENT SHORT
@pytest.mark.parametrize("value, short", [(100 * PS, 70 * PS), (-50 * PS, -65 * PS), (95.3133 * PS, 66.71931 * PS)])
def test_thirty_percent_short_gives_less_time_for_either_sign(value, short):
    assert short_of(value) == pytest.approx(short)
    assert short_of(value) < value


# STIMULUS
def crossings(points, level):
    """Times at which a PWL waveform crosses a level, in order."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.fixture(scope="module")
def case_header(tmp_path_factory):
    return read_library(flop_liberty(tmp_path_factory.mktemp("header"))).header


@pytest.mark.parametrize("width, peak", [(60 * PS, VDD * (144.3375 + 60) / (2 * 144.3375)), (200 * PS, VDD)])
def test_a_pulse_narrower_than_its_ramps_is_a_triangle_one_width_wide(case_header, width, peak):
    spec = cell_spec("dfrtp_1")
    table = Table("min_pulse_width", "CLK", "CLK", "rise_constraint")
    [state] = table_states(table, spec)
    placed = place(stimulus(table, spec, case_header, state, width, MIDDLE_SLEW, MIDDLE_SLEW), spec, case_header,
                   VDD, state)
    clock = placed.waveforms["CLK"]
    # the first two crossings are the capture of the stored value
    rising, falling = crossings(clock, VDD / 2)[2:]
    assert falling - rising == pytest.approx(width)
    assert max(level for time, level in clock if time >= placed.timed_start) == pytest.approx(peak, rel=1e-6)
    assert rising == pytest.approx(placed.reference_time)


@pytest.mark.parametrize("group, table_name, value, lead", [
    ("setup_rising", "rise_constraint", 40 * PS, 40 * PS), ("setup_rising", "fall_constraint", -20 * PS, -20 * PS),
    ("hold_rising", "rise_constraint", -30 * PS, 30 * PS), ("recovery_rising", "rise_constraint", 70 * PS, 70 * PS),
    ("removal_rising", "rise_constraint", 50 * PS, -50 * PS)])
def test_the_constrained_edge_leads_the_clock_by_the_value(case_header, group, table_name, value, lead):
    spec = cell_spec("dfrtp_1")
    pin = "D" if group in ("setup_rising", "hold_rising") else "RESET_B"
    table = Table(group, pin, "CLK", table_name)
    [state] = table_states(table, spec)
    # a slower constrained ramp shows whether times are taken between the 50% crossings
    placed = place(stimulus(table, spec, case_header, state, value, MIDDLE_SLEW, 300 * PS), spec, case_header,
                   VDD, state)
    clock = crossings(placed.waveforms["CLK"], VDD / 2)[-1]
    constrained = crossings(placed.waveforms[pin], VDD / 2)[-1]
    assert clock - constrained == pytest.approx(lead)
    assert min(points[1][0] for points in placed.waveforms.values()) == pytest.approx(constraints.START)


def level_at(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


def every_state():
    spec = cell_spec("dfrtp_1")
    return [(table, state) for table in constraints.tables(spec) for state in table_states(table, spec)]


@pytest.mark.parametrize("table, state", every_state(), ids=lambda item: getattr(item, "folder", None))
def test_every_trial_clocks_its_stored_value_in_before_the_timed_edges(case_header, table, state):
    spec = cell_spec("dfrtp_1")
    value = 40 * PS if table.pulse else 20 * PS
    placed = place(stimulus(table, spec, case_header, state, value, MIDDLE_SLEW, MIDDLE_SLEW), spec, case_header,
                   VDD, state)
    waves = placed.waveforms
    held = state.held

    # every input at its held level where the timed edges begin
    for pin, level in held.items():
        assert level_at(waves[pin], placed.timed_start) == pytest.approx(VDD * level)
    if not held["RESET_B"]:
        # held in reset: RESET_B fell from high 1.5 ns before, and CLK and D never moved
        [clear] = crossings(waves["RESET_B"], VDD / 2)[:1]
        assert level_at(waves["RESET_B"], 0.0) == VDD
        assert placed.timed_start - clear == pytest.approx(constraints.CLOCKING_LEAD)
        for pin in ("CLK", "D"):
            assert level_at(waves[pin], 0.0) == level_at(waves[pin], placed.timed_start)
        return

    # a clock edge captured the stored value with RESET_B high, 1.5 ns before the timed edges
    capture = crossings(waves["CLK"], VDD / 2)[0]
    assert level_at(waves["CLK"], 0.0) == 0.0
    assert placed.timed_start - capture == pytest.approx(constraints.CLOCKING_LEAD)
    around = [0.0, capture, capture + constraints.CLOCKING_WIDTH]
    assert [level_at(waves["D"], time) for time in around] == [VDD * state.stored] * 3
    assert all(level_at(waves["RESET_B"], time) == VDD for time in around)
    # and D moved to its held level 1 ns before the timed edges
    moves = [time for time in crossings(waves["D"], VDD / 2) if time < placed.timed_start]
    assert len(moves) == (held["D"] != state.stored)
    assert all(placed.timed_start - time == pytest.approx(1e-9) for time in moves)


def test_the_deck_presets_the_stored_value_at_time_zero_and_checks_it_where_the_timed_edges_begin(tmp_path):
    spec = cell_spec("dfrtp_1")
    table = Table("hold_rising", "D", "CLK", "fall_constraint")
    [state] = table_states(table, spec)
    library = read_library(flop_liberty(tmp_path))
    [row] = written_rows(library, {("hold_rising", "D", "fall_constraint")})
    ports = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    plan = constraints.build_plan(library, row, state, "cells.spice", ([], []), ports, tmp_path, {"value": 0.0})
    # Q=0 in the slave while CLK is low, both before the capture of that 0 and after it
    assert re.findall(r"^\.nodeset (.*)$", plan.text, flags=re.M) == ["v(xdut.a_1108_47#)=0", "v(xdut.a_1283_21#)=1.8"]
    starts = set(re.findall(r"meas tran state_\w+ find \S+ at=(\S+)", plan.text))
    assert [float(time) for time in starts] == [pytest.approx(plan.reference.timed_start)]
    assert plan.reference.timed_start > constraints.CLOCKING_LEAD


# SIMULATION LOG
CONTEXT = "sky130_fd_sc_hd__dfrtp_1 min_pulse_width on CLK rise_constraint point 86.6 ps state CLK=0 D=1 RESET_B=1 Q=0"
CHECKS = {"q": ("v(q)", 0.0), "node0": ("v(xdut.a_1108_47#)", 0.0), "node1": ("v(xdut.a_1283_21#)", 1.8)}
TRIAL_NAMES = ("pilot", "reference", "value", "short")
GOOD_LOG = """GW start trial=pilot
GW state trial=pilot q=4.6426E-09 node0=3.6093E-08 node1=1.8
GW point trial=pilot delay=1.8865E-10 slew=1.91878E-11 final=1.8 step=3.83756E-13 stop=1.91031E-09
GW start trial=reference
GW state trial=reference q=4.64261E-09 node0=3.6093E-08 node1=1.8
GW point trial=reference delay=1.88615E-10 slew=1.89991E-11 final=1.8 step=3.83756E-13 stop=1.91031E-09
GW start trial=value
GW state trial=value q=4.64261E-09 node0=3.6093E-08 node1=1.8
GW point trial=value crossing=3.29504E-10 final=1.8 highest=1.80251 lowest=-0.0737798 stop=7.71568E-10
GW start trial=short
GW state trial=short q=4.64261E-09 node0=3.6093E-08 node1=1.8
GW point trial=short crossing=never final=1.02E-08 highest=0.0101 lowest=-0.0168 stop=7.26568E-10
"""


def parsed(log):
    return parse_log(log, CONTEXT, TRIAL_NAMES, CHECKS, 0.018, "deck.log")


def test_a_clean_log_gives_every_figure():
    results = parsed(GOOD_LOG)
    assert results["reference"]["delay"] == pytest.approx(188.615 * PS)
    assert results["value"]["crossing"] == pytest.approx(329.504 * PS)
    assert results["short"]["crossing"] is None


@pytest.mark.parametrize("old, new, message", [
    ("crossing=3.29504E-10", "crossing=3.295#4E-10", "trial value: measure crossing did not trigger"),
    ("final=1.8 highest=1.80251", "highest=1.80251", "trial value: measure final did not trigger"),
    ("GW point trial=short crossing=never final=1.02E-08 highest=0.0101 lowest=-0.0168 stop=7.26568E-10\n", "",
     ": no result for trial short"),
    ("delay=1.88615E-10", "delay=never", "trial reference: measure delay did not trigger"),
    ("GW state trial=value", "Error: measure  crossing  when(WHEN) : out of interval\nGW state trial=value",
     "trial value: ngspice line 8"),
    ("GW state trial=short q=4.64261E-09", "GW state trial=short q=0.9", "trial short: state check failed, v\\(q\\)"),
    ("GW state trial=value q=4.64261E-09 node0=3.6093E-08 node1=1.8\n", "", "trial value: no state line"),
])
def test_a_garbled_or_missing_line_fails(old, new, message):
    assert old in GOOD_LOG
    with pytest.raises(CheckError, match=re.escape(CONTEXT) + rf".*{message}"):
        parsed(GOOD_LOG.replace(old, new))


# WRITTEN LIBRARY
def test_the_case_library_gives_every_table_at_its_middle_point(tmp_path):
    rows = rows_by_table(flop_liberty(tmp_path))
    assert len(rows) == 9 and not any(row.problems for row in rows.values())
    setup = rows["setup_rising", "D", "rise_constraint"].point
    assert (setup.related_slew, setup.constrained_slew, setup.value) == pytest.approx((MIDDLE_SLEW, MIDDLE_SLEW,
                                                                                         122 * PS))
    assert rows["hold_rising", "D", "fall_constraint"].point.value == pytest.approx(-422 * PS)
    assert rows["min_pulse_width", "CLK", "rise_constraint"].point.value == pytest.approx(200 * PS)
    assert rows["min_pulse_width", "CLK", "fall_constraint"].point.value == pytest.approx(820 * PS)
    assert len(rows["min_pulse_width", "RESET_B", "fall_constraint"].states) == 2


UNEVEN = '''rise_constraint ("gistwire_constraint") {
          index_1 ("0.01, 0.02, 0.03");
          index_2 ("0.1, 0.2, 0.3, 0.4, 0.5");
          values ("0.011, 0.012, 0.013, 0.014, 0.015", "0.021, 0.022, 0.023, 0.024, 0.025", \\
                  "0.031, 0.032, 0.033, 0.034, 0.035");
        }'''


def uneven_setup(text, swapped=False):
    text, count = re.subn(r'rise_constraint \("gistwire_constraint"\) \{.*?\}', lambda _: UNEVEN, text, count=1,
                          flags=re.S)
    assert count == 1, "the case library has no setup table to replace"
    if swapped:
        text = text.replace("variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;",
                            "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;")
    return text


@pytest.mark.parametrize("swapped, related, constrained", [(False, 0.02e-9, 0.3e-9), (True, 0.3e-9, 0.02e-9)])
def test_the_middle_point_of_a_table_whose_corners_all_differ(tmp_path, swapped, related, constrained):
    path = flop_liberty(tmp_path, edit=lambda text: uneven_setup(text, swapped))
    row = rows_by_table(path)["setup_rising", "D", "rise_constraint"]
    assert not row.problems
    # row 1 along index_1, column 2 along index_2
    assert (row.point.related_slew, row.point.constrained_slew, row.point.value) == pytest.approx(
        (related, constrained, 0.023e-9), rel=1e-6, abs=0)


def test_a_missing_table_fails(tmp_path):
    def without_hold_fall(text):
        hold = text.index("timing_type : hold_rising;")
        start = text.index("fall_constraint", hold)
        end = text.index("}", start) + 1
        return text[:start] + text[end:]

    path = flop_liberty(tmp_path, edit=without_hold_fall)
    rows = rows_by_table(path)
    assert rows["hold_rising", "D", "fall_constraint"].problems == [
        f"sky130_fd_sc_hd__dfrtp_1 hold_rising on D fall_constraint point - ps state every state: "
        f"fall_constraint is missing from {path}"]
    assert not rows["hold_rising", "D", "rise_constraint"].problems
    report, failures = check([path], tmp_path, only={("hold_rising", "D", "fall_constraint")})
    assert failures == rows["hold_rising", "D", "fall_constraint"].problems
    assert "hold_rising on D" in report and "FAIL" in report


def test_a_missing_group_or_pin_fails(tmp_path):
    no_recovery = flop_liberty(tmp_path, name="no_recovery.lib",
                               edit=lambda text: text.replace("timing_type : recovery_rising;", ""))
    [problem] = rows_by_table(no_recovery)["recovery_rising", "RESET_B", "rise_constraint"].problems
    assert problem.endswith(f"no recovery_rising group related to CLK on pin RESET_B in {no_recovery}")

    no_clear = flop_liberty(tmp_path, name="no_clear.lib", edit=lambda text: text.replace('pin ("RESET_B")',
                                                                                         'pin ("SET_B")'))
    rows = rows_by_table(no_clear)
    for key in (("recovery_rising", "RESET_B", "rise_constraint"), ("removal_rising", "RESET_B", "rise_constraint"),
                ("min_pulse_width", "RESET_B", "fall_constraint")):
        assert rows[key].problems[0].endswith(f"pin RESET_B is missing from {no_clear}")


def test_a_table_that_does_not_fit_its_index_fails(tmp_path):
    path = flop_liberty(tmp_path, edit=lambda text: text.replace('values ("0.81, 0.82, 0.83")',
                                                                 'values ("0.81, 0.82")'))
    [problem] = rows_by_table(path)["min_pulse_width", "CLK", "fall_constraint"].problems
    assert problem.endswith("values do not fit index_1 of 3 points")


def test_a_library_without_a_flop_cannot_be_checked(tmp_path, monkeypatch, capsys):
    text = (CASES / "pin_capacitance_inv_2.lib").read_text()
    for key in ("@CAPACITANCE@", "@RISE@", "@FALL@", "@MAX_CAPACITANCE@"):
        text = text.replace(key, "0.004")
    path = tmp_path / "inv_2.lib"
    path.write_text(text)
    monkeypatch.setattr(constraints.kits, "check_environment", lambda: None)
    assert main([str(path), "--build", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert f"FAIL {path}: no flop to check (sky130_fd_sc_hd__dfrtp_1)" in output
    assert output.rstrip().endswith("constraints: FAIL")


def test_a_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(constraints.kits, "check_environment", lambda: None)
    assert main([str(tmp_path / "none.lib"), "--build", str(tmp_path)]) == 1
    assert f"FAIL {tmp_path / 'none.lib'}: Liberty file is missing" in capsys.readouterr().out


def test_a_check_that_cannot_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main([str(flop_liberty(tmp_path)), "--build", str(tmp_path)]) == 1
    assert "cannot run: PDK_ROOT is not set" in capsys.readouterr().err


# IN NGSPICE
@pytest.mark.spice
@needs_spice
def test_the_found_pulse_width_passes_and_a_width_forty_percent_smaller_fails(tmp_path):
    report, failures = check([flop_liberty(tmp_path, CLK_HIGH, "found.lib")], tmp_path / "found", CLK_HIGH_TABLE)
    assert failures == []
    assert re.search(r"min_pulse_width on CLK\s+rise_constraint\s+86.6\s+95.2062\s+66.6443\s+yes\s+yes\n", report)

    small = 0.6 * CLK_HIGH
    report, failures = check([flop_liberty(tmp_path, small, "small.lib")], tmp_path / "small", CLK_HIGH_TABLE)
    assert re.search(r"min_pulse_width on CLK\s+rise_constraint\s+86.6\s+57.1237\s+39.9866\s+no\s+yes\s+FAIL", report)
    [failure] = failures
    assert failure.startswith("sky130_fd_sc_hd__dfrtp_1 min_pulse_width on CLK rise_constraint point 86.6 ps "
                              "state CLK=0 D=1 RESET_B=1 Q=0: does not pass at the written value 57.1237 ps")


# AGAINST A HAND-WRITTEN DECK
def hand_passes(folder, width):
    """Whether the hand deck's pulse of this width captures within 110% of its twin's long-pulse delay."""
    figures = hand_figures(folder, "dfrtp_1_pulse_hand.sp",
                           lambda text: re.sub(r"^\.param width=\S+", f".param width={width:.6e}", text, flags=re.M))
    assert abs(figures["before"]) < 0.01 * VDD and abs(figures["before_long"]) < 0.01 * VDD
    return captures_in_time(figures, VDD)


def clk_high_kind():
    return next(kind for kind in characteriser.kinds(cell_spec("dfrtp_1"))
                if kind.pulse and kind.pin == "CLK" and kind.table == "rise_constraint")


@pytest.fixture(scope="module")
def hand_verdicts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    return {width: hand_passes(folder / f"{width / PS:.4f}", width) for width in (CLK_HIGH, CLK_HIGH - PS)}


@pytest.mark.spice
@needs_spice
def test_a_search_over_the_hand_deck_finds_the_checked_pulse_width(tmp_path, hand_verdicts):
    kind = clk_high_kind()
    search = characteriser.Search(*kind.start, "hand deck CLK high pulse", floor=kind.floor)
    count = [0]

    def simulate(asks):
        verdicts = []
        for _, value in asks:
            count[0] += 1
            # the hand deck gives a verdict only, so the search halves
            verdicts.append((hand_passes(tmp_path / f"step{count[0]}", value), None))
        return verdicts

    characteriser.run_searches([search], simulate)
    failing, passing = search.bracket
    assert abs(search.value - CLK_HIGH) <= 1 * PS, (failing, passing)
    assert hand_verdicts == {CLK_HIGH: True, CLK_HIGH - PS: False}


def characteriser_passes(folder, widths):
    """Verdicts of the characteriser's own trial decks, after its own reference capture."""
    kit, corner = kits.KITS["hd"], kits.find_corner(TT)
    header = read_header(kit.liberty_path(TT))
    conditions = Conditions(kit, corner, header, kit.netlist_path, folder)
    spec = cell_spec("dfrtp_1")
    kind = clk_high_kind()
    [state] = characteriser.states(kind, spec)
    slew = grid.log_axis(grid.FIRST_SLEW, header.default_max_transition_s, characteriser.POINTS)[1]

    def run(name, placed_list, reference):
        text, keys = characteriser.build_deck(conditions, spec, placed_list, reference, f"dfrtp_1 CLK high {name}")
        job = DeckJob(folder=folder / name, text=text, keys=keys,
                      points=[f"trial {index}" for index in range(len(placed_list))], context=f"dfrtp_1 CLK high {name}")
        return run_job(job).results

    def placed(width, delay=None, output_slew=None):
        made = characteriser.trial(kind, spec, conditions, state, width, slew, slew)
        return characteriser.time_window(conditions, characteriser.place(conditions, spec, made), delay, output_slew)

    [reference] = run("reference", [placed(None)], True)
    trials = [placed(width, reference["delay"], reference["slew"]) for width in widths]
    results = run("trials", trials, False)
    return {width: characteriser.judge(conditions, trial, values)
            for width, trial, values in zip(widths, trials, results)}


@pytest.mark.spice
@needs_spice
def test_the_characteriser_trial_deck_agrees_with_the_hand_deck(tmp_path, hand_verdicts):
    assert characteriser_passes(tmp_path, list(hand_verdicts)) == hand_verdicts
