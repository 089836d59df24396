import math
import re
from types import SimpleNamespace

import pytest

from gistwire.cells import cell_spec, flop_states, latch_levels, timing_sense
from gistwire.characterise import constraints
from gistwire.characterise.combinational import (Arc, Conditions, PointCache, _fill, arc_states_of,
                                                 flop_arc_states, state_tables)
from gistwire.characterise.constraints import BisectionError, Search, closed, run_points, run_searches, waves

PS = 1e-12


# NON-UNATE PICK
def mux_cache(delays):
    """A cache whose two S states give the cell_rise delays named, and equal values elsewhere."""
    cache = PointCache()
    for state in arc_states_of(cell_spec("mux2_1")):
        if state.pin != "S":
            continue
        rise = delays[state.sense]
        cache.values[cache.key(state, 5 * PS, 1e-15)] = {
            "cell_rise": rise, "rise_transition": 30 * PS, "cell_fall": 80 * PS, "fall_transition": 20 * PS}
    return cache


@pytest.mark.parametrize("positive, negative", [(100 * PS, 130 * PS), (130 * PS, 100 * PS)])
def test_the_slower_select_state_sets_cell_rise_in_both_orders(positive, negative):
    spec = cell_spec("mux2_1")
    assert timing_sense(spec, "S") == "non_unate"
    states = [state for state in arc_states_of(spec) if state.pin == "S"]
    assert sorted(state.sense for state in states) == ["negative_unate", "positive_unate"]
    arc = Arc("S", "non_unate", [5 * PS], [1e-15])
    _fill(arc, states, mux_cache({"positive_unate": positive, "negative_unate": negative}))
    assert arc.tables["cell_rise"] == [[130 * PS]]
    slower = "positive_unate" if positive > negative else "negative_unate"
    owner = next(state.label for state in states if state.sense == slower)
    assert arc.states["cell_rise"] == [[owner]]


# FLOP STATES
def test_clock_states_give_one_table_edge_each():
    spec = cell_spec("dfrtp_1")
    states = [state for state in flop_arc_states(spec, "hd", 1.8) if state.pin == "CLK" and state.timing]
    assert {state.label.split("_")[1]: state_tables(state) for state in states} == {
        "D1": ["cell_rise", "rise_transition"], "D0": ["cell_fall", "fall_transition"]}
    assert all(state.edges == ("rise",) for state in states)


def test_the_stored_value_is_preset_in_the_latch_that_holds_it():
    spec = cell_spec("dfrtp_1")
    by_label = {state.label: state for state in flop_states(spec)}
    clock_low = latch_levels(spec, "hdll", by_label["D_rise_CLK0_RESET_B1_Q1"], 1.8)
    assert clock_low == {"s0": 1.8, "net82": 0.0}
    clock_high = latch_levels(spec, "hdll", by_label["D_rise_CLK1_RESET_B1_Q0"], 1.8)
    assert clock_high == {"m1": 0.0, "m0": 1.8, "s0": 0.0, "net82": 1.8}
    assert latch_levels(spec, "hd", by_label["RESET_B_rise_CLK1_D1_Q0"], 1.8) == {}


def test_clear_states_cover_every_clock_and_data_level():
    spec = cell_spec("dfrtp_1")
    clears = [state for state in flop_states(spec) if state.pin == "RESET_B" and state.switches]
    assert sorted(state.levels for state in clears) == [
        (("CLK", 0), ("D", 0)), (("CLK", 0), ("D", 1)), (("CLK", 1), ("D", 0)), (("CLK", 1), ("D", 1))]
    assert all(state.edge == "fall" and state.stored == 1 for state in clears)


# BISECTION
def threshold_search(threshold, low=-100 * PS, high=300 * PS):
    search = Search(low, high, "synthetic")
    run_searches([search], lambda asks: [(value >= threshold, None) for _, value in asks])
    return search


@pytest.mark.parametrize("threshold", [2.0 * PS, -0.8 * PS])
def test_bisection_finds_a_synthetic_threshold_within_its_bracket(threshold):
    search = threshold_search(threshold)
    failing, passing = search.bracket
    assert failing < threshold <= passing
    assert closed(failing, passing)
    assert search.value == passing
    assert search.steps <= constraints.MAX_STEPS


@pytest.mark.parametrize("threshold", [2.0 * PS, -0.8 * PS])
def test_bisection_widens_a_neighbour_bracket_that_misses(threshold):
    for low, high in ((40 * PS, 41 * PS), (-41 * PS, -40 * PS)):
        search = threshold_search(threshold, low, high)
        assert search.bracket[0] < threshold <= search.bracket[1]


def test_a_bracket_that_cannot_close_fails_without_a_value():
    # at a threshold of zero the 5% rule can never be met
    search = threshold_search(0.0)
    assert search.steps == constraints.MAX_STEPS
    with pytest.raises(BisectionError, match="did not close in 24 steps"):
        search.value


def test_a_point_that_never_captures_fails():
    search = Search(-100 * PS, 300 * PS, "never")
    run_searches([search], lambda asks: [(False, None) for _ in asks])
    with pytest.raises(BisectionError, match="fails at every value"):
        search.value


def test_a_point_that_always_captures_fails():
    search = Search(10 * PS, 300 * PS, "always", floor=0.0)
    run_searches([search], lambda asks: [(True, -20 * PS) for _ in asks])
    with pytest.raises(BisectionError, match="passes at every value"):
        search.value


def test_the_stopping_rule_needs_both_bounds():
    assert not closed(100 * PS, 101.01 * PS)            # 5% holds, 1 ps does not
    assert closed(100 * PS, 100.99 * PS)
    assert not closed(2.0 * PS, 2.11 * PS)              # 1 ps holds, 5% does not
    assert closed(2.0 * PS, 2.09 * PS)


# STEPS ON THE LATENESS FIGURE
def lateness_model(threshold, delay=200 * PS, spread=20 * PS, tau=15 * PS):
    """A flop whose capture passes from threshold up, with a figure like Q's lateness against its deadline.

    Below threshold Q arrives later without bound as the value nears the point where the flop
    no longer decides, and from there down nothing is captured, so no figure can be measured.
    """
    margin = (constraints.DEGRADE - 1) * delay
    undecided = threshold - spread / (math.exp(margin / tau) - 1)

    def simulate(asks):
        results = []
        for _, value in asks:
            if value <= undecided:
                results.append((False, None))
            else:
                results.append((value >= threshold, tau * math.log(1 + spread / (value - undecided)) - margin))
        return results
    return simulate, margin


def searched(threshold, low, high, figures, growth=None):
    simulate, margin = lateness_model(threshold)
    search = Search(low, high, "lateness", growth=growth, margin=margin)
    run_searches([search], simulate if figures else lambda asks: [(passed, None) for passed, _ in simulate(asks)])
    return search


# Halving from [-100, 300] ps probes 150 ps itself on its fifth trial, before any figure of the
# failing side exists, and the lateness step needs as many trials (11). Listed in signoff/pending.
HALVING_LANDS_ON_THRESHOLD = pytest.mark.xfail(strict=True, reason="halving probes the 150 ps threshold itself")


WIDE_START = (-100 * PS, 300 * PS)


@pytest.mark.parametrize("threshold, start", [
    pytest.param(threshold, start,
                 marks=HALVING_LANDS_ON_THRESHOLD if (threshold, start) == (150 * PS, WIDE_START) else ())
    for threshold in (2.0 * PS, -0.8 * PS, 150 * PS)
    for start in (WIDE_START, (-7.3 * PS, -6.6 * PS), (3.1 * PS, 3.8 * PS))])
def test_the_lateness_step_closes_in_fewer_trials_than_halving_and_writes_a_passing_value(threshold, start):
    low, high = start if start[0] < 0 and start[1] > 0 else (threshold + start[0], threshold + start[1])
    halving = searched(threshold, low, high, figures=False)
    stepped = searched(threshold, low, high, figures=True)
    assert stepped.steps < halving.steps
    failing, passing = stepped.bracket
    assert closed(failing, passing) and failing < threshold <= passing
    assert stepped.value == passing >= threshold


def bracketed(failing, passing, figures):
    search = Search(failing - 10 * PS, passing + 10 * PS, "bracketed")
    search.failing, search.passing = failing, passing
    search.figures = dict(figures)
    return search


def test_a_figure_that_cannot_be_measured_takes_a_halving_step():
    # no figure at either end, and one figure alone, both halve
    assert bracketed(40 * PS, 80 * PS, {}).next() == pytest.approx(60 * PS, rel=1e-12, abs=0)
    assert bracketed(40 * PS, 80 * PS, {80 * PS: -5 * PS}).next() == pytest.approx(60 * PS, rel=1e-12, abs=0)


def test_figures_at_both_ends_place_the_trial_near_their_zero():
    # a straight figure from +10 at 40 ps to -30 at 80 ps crosses zero at 50 ps
    value = bracketed(40 * PS, 80 * PS, {40 * PS: 10 * PS, 80 * PS: -30 * PS}).next()
    assert 49 * PS < value < 51 * PS


@pytest.mark.parametrize("figure, passed", [(2 * PS, True), (-2 * PS, False)])
def test_a_figure_whose_sign_disagrees_with_the_verdict_is_dropped(figure, passed):
    search = Search(40 * PS, 80 * PS, "disagrees")
    search.record(80 * PS, passed, figure)
    assert search.figures == {}


def test_a_secant_step_that_does_not_halve_the_bracket_is_followed_by_a_halving_step():
    search = bracketed(40 * PS, 80 * PS, {40 * PS: 10 * PS, 80 * PS: -30 * PS})
    value = search.next()
    search.record(value, True, -1 * PS)      # passes just above 50 ps: the bracket is now [40, ~50]
    assert search.halve_next is False
    search = bracketed(40 * PS, 80 * PS, {40 * PS: 10 * PS, 80 * PS: -30 * PS})
    value = search.next()
    search.record(value, False, 1 * PS)      # fails: the bracket shrinks to [~50, 80], not by half
    assert search.halve_next is True
    failing, passing = search.bracket
    assert search.next() == pytest.approx((failing + passing) / 2, rel=1e-12, abs=0)


# POINTS OF A TABLE
@pytest.mark.parametrize("order", [("quick", "slow"), ("slow", "quick")])
def test_a_lane_starts_its_next_point_without_waiting_for_a_slower_lane(order):
    thresholds = {"quick": 100 * PS, "slow": 1.3 * PS}
    starts = {"quick": (99.4 * PS, 100.3 * PS), "slow": (-100 * PS, 300 * PS)}
    rounds = []

    def starter(lane, point):
        def start(finished):
            low, high = starts[lane] if point == 0 else finished[lane, 0].bracket
            return Search(low, high, f"{lane} {point}")
        return start

    def simulate(asks):
        rounds.append({search.label for search, _ in asks})
        return [(value >= thresholds[search.label.split()[0]], None) for search, value in asks]

    points = [((lane, point), () if point == 0 else ((lane, 0),), starter(lane, point))
              for lane in order for point in (0, 1)]
    searches = run_points(points, simulate)
    slow_first = searches["slow", 0].steps
    assert searches["quick", 0].steps + searches["quick", 1].steps < slow_first
    # the quick lane's second point ran beside the slow lane's first, not after it
    assert all("quick 1" not in round_ for round_ in rounds[slow_first:])
    assert any("quick 1" in round_ and "slow 0" in round_ for round_ in rounds)


@pytest.mark.parametrize("swap", [False, True])
def test_an_inner_point_is_predicted_alike_from_unequal_neighbours_in_both_orders(swap):
    lane = ("setup", 0)
    before, left = (40 * PS, 70 * PS) if not swap else (70 * PS, 40 * PS)
    searches = {(*lane, (0, 0)): finished(20 * PS), (*lane, (0, 1)): finished(before),
                (*lane, (1, 0)): finished(left)}
    assert constraints.prediction(searches, lane, (1, 1)) == pytest.approx(90 * PS, rel=1e-12, abs=0)
    assert constraints.prediction(searches, lane, (0, 2)) is None


def test_waves_start_each_point_from_a_finished_neighbour():
    seen = set()
    for wave in waves((3, 3)):
        for point, neighbour in wave:
            assert neighbour is None or neighbour in seen
        seen.update(point for point, _ in wave)
    assert seen == {(i, j) for i in range(3) for j in range(3)}
    assert [len(wave) for wave in waves((3, 1))] == [1, 1, 1]


# JUDGING A TRIAL
def judge_conditions():
    header = SimpleNamespace(output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0)
    return SimpleNamespace(vdd=1.8, header=header)


def placed(judge, expect):
    return SimpleNamespace(trial=SimpleNamespace(judge=judge, expect=expect))


@pytest.mark.parametrize("deadline, settled, passes", [(0.91, 1.79, True), (0.89, 1.79, False), (0.91, 1.6, False)])
def test_a_capture_must_cross_by_the_deadline_and_stay(deadline, settled, passes):
    values = {"deadline": deadline, "settled": settled, "highest": 1.8, "lowest": 0.0}
    assert constraints.judge(judge_conditions(), placed("capture", 1), values) is passes


@pytest.mark.parametrize("highest, passes", [(0.17, True), (0.19, False)])
def test_a_removal_passes_only_while_q_keeps_its_reset_value(highest, passes):
    values = {"deadline": 0.0, "settled": 0.0, "highest": highest, "lowest": 0.0}
    assert constraints.judge(judge_conditions(), placed("quiet", 0), values) is passes


# PLACING A TRIAL
def place_conditions(threshold=50.0):
    header = SimpleNamespace(input_threshold_pct_rise=threshold, input_threshold_pct_fall=threshold,
                             output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
                             slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
                             slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
                             slew_derate_from_library=0.75)
    return Conditions(None, SimpleNamespace(vdd=1.8), header, None, None)


def crossing(pulse, threshold, vdd=1.8):
    low, high, begin, ramp = pulse[:4]
    return begin + ramp * (threshold * vdd - low) / (high - low)


@pytest.mark.parametrize("threshold", [50.0, 40.0])
def test_a_setup_puts_the_data_crossing_its_value_before_the_clock_crossing(threshold):
    spec = cell_spec("dfrtp_1")
    conditions = place_conditions(threshold)
    kind = next(kind for kind in constraints.kinds(spec) if kind.label == "setup_rising_D_fall_constraint")
    state = constraints.states(kind, spec)[0]
    placed = constraints.place(conditions, spec, constraints.trial(kind, spec, conditions, state, 70 * PS,
                                                                   20 * PS, 300 * PS))
    data = crossing(placed.sources["D"][0], threshold / 100)
    clock = crossing(placed.sources["CLK"][0], threshold / 100)
    assert clock - data == pytest.approx(70 * PS, abs=1e-18)
    assert clock == pytest.approx(placed.reference_time, abs=1e-18)
    assert min(source[0][2] for source in placed.sources.values() if source[0][0] != source[0][1]) == \
        pytest.approx(placed.timed_start)
    assert min(pulse[2] for pulses in placed.sources.values() for pulse in pulses if pulse[0] != pulse[1]) == \
        pytest.approx(constraints.START)


def source_level(pulse, time):
    low, high, begin, rise = pulse[:4]
    share = min(max((time - begin) / rise, 0.0), 1.0)
    return low + (high - low) * share


def crossings(pulses, level, times):
    values = [sum(source_level(pulse, time) for pulse in pulses) for time in times]
    found = []
    for position in range(1, len(times)):
        before, after = values[position - 1] - level, values[position] - level
        if before * after < 0:
            found.append(times[position - 1] + (times[position] - times[position - 1]) * before / (before - after))
    return found, max(values)


@pytest.mark.parametrize("width, peak", [(10 * PS, 0.5 + 10 / 250), (90 * PS, 0.5 + 90 / 250), (300 * PS, 1.0)])
def test_a_pulse_keeps_its_width_at_the_threshold_and_narrow_ones_are_triangles(width, peak):
    spec = cell_spec("dfrtp_1")
    conditions = place_conditions()
    kind = next(kind for kind in constraints.kinds(spec) if kind.label == "min_pulse_width_CLK_rise_constraint")
    state = constraints.states(kind, spec)[0]
    placed = constraints.place(conditions, spec, constraints.trial(kind, spec, conditions, state, width,
                                                                   100 * PS, 100 * PS))
    times = [placed.timed_start + (index + 0.5) * 0.01 * PS for index in range(100000)]
    found, highest = crossings(placed.sources["CLK"], 0.9, times)
    assert len(found) == 2 and found[1] - found[0] == pytest.approx(width, abs=0.02 * PS)
    assert highest == pytest.approx(peak * 1.8, abs=1e-3)
    assert placed.last_edge_end == pytest.approx(max(times[index] for index in range(len(times))
                                                     if sum(source_level(pulse, times[index])
                                                            for pulse in placed.sources["CLK"]) > 1e-9), abs=0.02 * PS)


def level(pulses, time):
    return sum(source_level(pulse, time) for pulse in pulses)


def every_trial():
    spec = cell_spec("dfrtp_1")
    return [(kind, state) for kind in constraints.kinds(spec) for state in constraints.states(kind, spec)]


@pytest.mark.parametrize("kind, state", every_trial(),
                         ids=lambda item: getattr(item, "label", None) or f"CLK{item[0]['CLK']}_Q{item[1]}")
def test_every_trial_clocks_its_stored_value_in_before_its_timed_edges(kind, state):
    spec = cell_spec("dfrtp_1")
    conditions = place_conditions()
    value = 40 * PS if kind.pulse else 20 * PS
    placed = constraints.place(conditions, spec, constraints.trial(kind, spec, conditions, state, value,
                                                                   100 * PS, 100 * PS))
    sources = placed.sources
    held, stored = state
    times = [index * 1 * PS for index in range(round(placed.timed_start / PS) + 1)]

    def crossings_of(pin):
        return crossings(sources[pin], 0.9, times)[0]

    for pin, held_level in held.items():
        assert level(sources[pin], placed.timed_start) == pytest.approx(1.8 * held_level)
    if not held["RESET_B"]:
        # held in reset: RESET_B fell 1.5 ns before the timed edges, and CLK and D never moved
        [clear] = crossings_of("RESET_B")
        assert level(sources["RESET_B"], 0.0) == pytest.approx(1.8)
        assert placed.timed_start - clear == pytest.approx(constraints.CLOCKING_LEAD)
        assert crossings_of("CLK") == [] and crossings_of("D") == []
        return

    # a clock edge captured the stored value with RESET_B high, then D moved to its held level 1 ns before
    capture = crossings_of("CLK")[0]
    assert level(sources["CLK"], 0.0) == 0.0
    assert placed.timed_start - capture == pytest.approx(constraints.CLOCKING_LEAD)
    for time in (0.0, capture, capture + constraints.CLOCKING_WIDTH):
        assert level(sources["D"], time) == pytest.approx(1.8 * stored)
        assert level(sources["RESET_B"], time) == pytest.approx(1.8)
    moves = crossings_of("D")
    assert len(moves) == (held["D"] != stored)
    assert all(placed.timed_start - time == pytest.approx(1e-9, abs=1 * PS) for time in moves)


def test_the_deck_presets_the_stored_value_at_time_zero_and_checks_it_where_the_timed_edges_begin():
    spec = cell_spec("dfrtp_1")
    conditions = round_conditions()
    kind = next(kind for kind in constraints.kinds(spec) if kind.label == "hold_rising_D_fall_constraint")
    [state] = constraints.states(kind, spec)
    made = constraints.trial(kind, spec, conditions, state, 20 * PS, 20 * PS, 20 * PS)
    placed = constraints.time_window(conditions, constraints.place(conditions, spec, made), 100 * PS, 20 * PS)
    conditions.netlist, conditions.models = "cells.spice", ([], [])
    text, _ = constraints.build_deck(conditions, spec, [placed], False, "hold")
    # Q=0 in the slave while CLK is low, both before the capture of that 0 and after it
    assert re.findall(r"^\.nodeset (.*)$", text, flags=re.M) == ["v(xdut.a_1108_47#)=0", "v(xdut.a_1283_21#)=1.8"]
    times = set(re.findall(r"^meas tran (?:before|check\d) find \S+ at=(\S+)$", text, flags=re.M))
    assert [float(time) for time in times] == [pytest.approx(placed.timed_start)]


# DECKS OF A ROUND
def round_conditions():
    conditions = place_conditions()
    conditions.kit = SimpleNamespace(key="hd", cell_name=lambda twin: f"sky130_fd_sc_hd__{twin}")
    conditions.corner = SimpleNamespace(name="tt_025C_1v80", vdd=1.8, temperature=25.0)
    return conditions


def test_trials_go_back_to_their_lanes_whatever_the_deck_grouping(monkeypatch, tmp_path):
    spec = cell_spec("dfrtp_1")
    conditions = round_conditions()
    by_label = {kind.label: kind for kind in constraints.kinds(spec)}
    lanes = {}
    for label in ("setup_rising_D_rise_constraint", "hold_rising_D_fall_constraint", "removal_rising_RESET_B_rise_constraint"):
        kind = by_label[label]
        state = constraints.states(kind, spec)[0]
        lanes[label] = [constraints.time_window(conditions, constraints.place(
            conditions, spec, constraints.trial(kind, spec, conditions, state, value * PS, 20 * PS, 20 * PS)),
            100 * PS, 20 * PS) for value in (10, 20, 30)]
    decks = []

    def run_jobs(jobs, **options):
        for job in jobs:
            decks.append(job)
            # each trial reports its own deadline, so that the mapping back can be seen
            job.results = [{"deadline": float(line.split("at=")[1]), "settled": 0.0, "highest": 0.0, "lowest": 0.0}
                           for line in job.text.splitlines() if line.startswith("meas tran deadline")]
    monkeypatch.setattr(constraints, "run_jobs", run_jobs)
    monkeypatch.setattr(constraints, "build_deck", lambda conditions, spec, placed_list, reference, title, divisor=1: (
        "\n".join(f"meas tran deadline find v(q) at={placed.deadline!r}" for placed in placed_list), ("deadline",)))
    for cores, expected in ((1, 2), (9, 9)):
        decks.clear()
        monkeypatch.setattr(constraints, "worker_count", lambda: cores)
        values = constraints._simulate(conditions, spec, tmp_path, lanes, False, "round", constraints.Counter())
        assert len(decks) == expected
        for lane, placed_list in lanes.items():
            assert [value["deadline"] for value in values[lane]] == [placed.deadline for placed in placed_list]


def test_a_reference_that_two_lanes_share_is_simulated_once(monkeypatch, tmp_path):
    spec = cell_spec("dfrtp_1")
    conditions = round_conditions()
    by_label = {kind.label: kind for kind in constraints.kinds(spec)}
    lanes = {}
    for label in ("recovery_rising_RESET_B_rise_constraint", "removal_rising_RESET_B_rise_constraint",
                  "setup_rising_D_rise_constraint"):
        kind = by_label[label]
        state = constraints.states(kind, spec)[0]
        lanes[label] = [constraints.time_window(conditions, constraints.place(
            conditions, spec, constraints.trial(kind, spec, conditions, state, None, 20 * PS, slew)), None, None)
            for slew in (20 * PS, 300 * PS)]
    simulated = []

    def run_jobs(jobs, **options):
        for job in jobs:
            placed = [line for line in job.text.splitlines() if line.startswith("placed")]
            simulated.extend(placed)
            job.results = [{"delay": float(line.split()[1]), "slew": 0.0, "settled": 0.0} for line in placed]
    monkeypatch.setattr(constraints, "run_jobs", run_jobs)
    monkeypatch.setattr(constraints, "build_deck", lambda conditions, spec, placed_list, reference, title, divisor=1: (
        "\n".join(f"placed {placed.stop!r} {placed.sources}" for placed in placed_list), ("delay",)))
    values = constraints._simulate(conditions, spec, tmp_path, lanes, True, "reference", constraints.Counter())
    # removal takes the long recovery as its reference, so four distinct trials of six
    assert len(simulated) == 4
    recovery, removal = lanes["recovery_rising_RESET_B_rise_constraint"], lanes["removal_rising_RESET_B_rise_constraint"]
    assert [placed.sources for placed in recovery] == [placed.sources for placed in removal]
    assert values["removal_rising_RESET_B_rise_constraint"] == values["recovery_rising_RESET_B_rise_constraint"]
    assert values["setup_rising_D_rise_constraint"][0]["delay"] == lanes["setup_rising_D_rise_constraint"][0].stop


def finished(value):
    search = Search(value - 0.5 * PS, value, "done")
    search.failing, search.passing = value - 0.5 * PS, value
    return search


def test_the_first_widening_follows_the_last_step_in_the_same_direction():
    lane = ("setup", 0)
    searches = {(*lane, (0, 0)): finished(40 * PS), (*lane, (0, 1)): finished(70 * PS),
                (*lane, (1, 0)): finished(20 * PS)}
    # (1, 1) starts from (0, 1) and expects the move from (0, 0) to (1, 0)
    assert constraints.expected_move(searches, lane, (1, 1), (0, 1)) == pytest.approx(20 * PS)
    # (0, 2) starts from (0, 1) and expects the move from (0, 0) to (0, 1)
    assert constraints.expected_move(searches, lane, (0, 2), (0, 1)) == pytest.approx(30 * PS)
    assert constraints.expected_move(searches, lane, (0, 1), (0, 0)) is None


def test_a_sized_first_widening_needs_fewer_steps_and_finds_the_same_bracket():
    plain = threshold_search(131 * PS, 69.5 * PS, 70 * PS)
    sized = Search(69.5 * PS, 70 * PS, "sized", growth=60 * PS)
    run_searches([sized], lambda asks: [(value >= 131 * PS, None) for _, value in asks])
    assert sized.bracket[0] < 131 * PS <= sized.bracket[1] and closed(*sized.bracket)
    assert sized.steps < plain.steps


# REFINEMENT ON SYNTHETIC THRESHOLDS
def refine_conditions(tmp_path):
    conditions = round_conditions()
    conditions.header.default_max_transition_s = 1.5e-9
    conditions.run_dir = tmp_path
    return conditions


def asked(kind, placed):
    """Value, related slew and constrained slew of a trial, read back from its edges."""
    edges = placed.trial.edges
    if kind.pulse:
        return edges[1].middle - edges[0].middle, edges[0].slew, edges[0].slew
    moved = next(edge for edge in edges if edge.pin == kind.pin)
    related = next(edge for edge in edges if edge.pin == kind.related)
    # a setup or recovery edge comes before the clock, a hold or removal edge after it
    value = related.middle - moved.middle if edges[0] is moved else moved.middle - related.middle
    return value, related.slew, moved.slew


class Trials(list):
    references = None


def synthetic(monkeypatch, labels, thresholds):
    """Only the kinds named, each passing at and above its threshold(related, constrained, state position).

    Returns the trials asked, with the (lane, step) of every reference capture.
    """
    spec = cell_spec("dfrtp_1")
    kinds = [kind for kind in constraints.kinds(spec) if kind.label in labels]
    trials, references = Trials(), []

    def simulate(conditions, spec, folder, placed_by_lane, reference, stage, counter, kind_name=None):
        results = {}
        for lane, placed_list in placed_by_lane.items():
            if reference:
                references.extend((lane, placed.step) for placed in placed_list)
                results[lane] = [{"delay": 150 * PS, "slew": 20 * PS} for _ in placed_list]
                continue
            kind = next(kind for kind in kinds if kind.label == lane[0])
            rows = []
            for placed in placed_list:
                value, related, constrained = asked(kind, placed)
                trials.append((kind.label, lane[1], related, constrained, value))
                rows.append({"passed": value >= thresholds[kind.label](related, constrained, lane[1])})
            results[lane] = rows
        return results

    monkeypatch.setattr(constraints, "kinds", lambda spec: kinds)
    monkeypatch.setattr(constraints, "_simulate", simulate)
    monkeypatch.setattr(constraints, "judge", lambda conditions, placed, values: values["passed"])
    monkeypatch.setattr(constraints, "figure", lambda conditions, placed, values: None)
    trials.references = references
    return trials


SETUP = "setup_rising_D_rise_constraint"
CLK_HIGH = "min_pulse_width_CLK_rise_constraint"
RESET_LOW = "min_pulse_width_RESET_B_fall_constraint"


def built(tmp_path, label):
    groups, left_out, counter = constraints.characterise_constraints(refine_conditions(tmp_path), cell_spec("dfrtp_1"))
    tables = {(group.timing_type, group.pin, table): group for group in groups for table in group.tables}
    return tables, left_out, counter


def test_a_table_that_lookup_already_meets_gains_no_point(monkeypatch, tmp_path):
    synthetic(monkeypatch, {SETUP}, {SETUP: lambda related, constrained, _: 40 * PS - 0.01 * related + 0.05 * constrained})
    tables, left_out, counter = built(tmp_path, SETUP)
    group = tables["setup_rising", "D", "rise_constraint"]
    assert left_out == [] and group.refinement["rise_constraint"]["rounds"] == 0
    assert [len(index) for index in group.indices["rise_constraint"]] == [3, 3]
    assert group.refinement["rise_constraint"]["first_round"] == {"missed": 0, "cells": 4}
    # a centre costs a trial at each end of its interval
    assert counter.centre_trials == 8


def test_a_bend_along_the_constrained_slew_alone_gains_points_on_that_axis_alone(monkeypatch, tmp_path):
    def bent(related, constrained, _):
        return 40 * PS - 0.01 * related + 60 * PS * math.sqrt(constrained / (100 * PS))

    synthetic(monkeypatch, {SETUP}, {SETUP: bent})
    tables, left_out, _ = built(tmp_path, SETUP)
    group = tables["setup_rising", "D", "rise_constraint"]
    index_1, index_2 = group.indices["rise_constraint"]
    assert left_out == [] and len(index_1) == 3 and len(index_2) > 3
    values = group.tables["rise_constraint"]
    for x, y, _, _ in constraints.grid.centres(index_1, index_2):
        # every written value is the passing end of its bracket, so lookup may lie up to 1 ps high
        assert constraints.grid.centre_miss(constraints.grid.bilinear(index_1, index_2, values, x, y),
                                            bent(x, y, 0)) is None


def test_a_pulse_width_that_bends_gains_points_along_its_one_index(monkeypatch, tmp_path):
    def width(slew, _, __):
        return 80 * PS + 120 * PS * math.log10(1 + slew / (20 * PS))

    synthetic(monkeypatch, {CLK_HIGH}, {CLK_HIGH: width})
    tables, left_out, _ = built(tmp_path, CLK_HIGH)
    group = tables["min_pulse_width", "CLK", "rise_constraint"]
    index_1, index_2 = group.indices["rise_constraint"]
    assert left_out == [] and index_2 is None and len(index_1) > 3
    assert len(group.tables["rise_constraint"]) == len(index_1)


@pytest.mark.parametrize("first, second", [(200 * PS, 260 * PS), (260 * PS, 200 * PS)])
def test_a_pulse_width_of_two_states_holds_the_larger_in_either_order(monkeypatch, tmp_path, first, second):
    synthetic(monkeypatch, {RESET_LOW}, {RESET_LOW: lambda related, constrained, position: (first, second)[position]})
    tables, left_out, _ = built(tmp_path, RESET_LOW)
    values = tables["min_pulse_width", "RESET_B", "fall_constraint"].tables["fall_constraint"]
    assert left_out == [] and all(260 * PS <= value <= 261 * PS for value in values)


def test_a_table_whose_centres_still_miss_after_the_last_round_is_left_out_with_its_error(monkeypatch, tmp_path):
    # a step at 300 ps of the related slew that no number of rounds can follow
    synthetic(monkeypatch, {SETUP}, {SETUP: lambda related, constrained, _: 40 * PS + (60 * PS if related > 300 * PS
                                                                                       else 0.0)})
    monkeypatch.setattr(constraints, "REFINE_ROUNDS", 2)
    tables, left_out, _ = built(tmp_path, SETUP)
    assert tables == {}
    [miss] = left_out
    assert miss["group"] == SETUP
    assert all("still misses after 2 rounds" in error and "ps (" in error for error in miss["errors"])


def test_new_points_start_near_the_parabola_through_their_neighbours(monkeypatch, tmp_path):
    def bent(related, constrained, _):
        return 40 * PS + 60 * PS * math.sqrt(constrained / (100 * PS))

    trials = synthetic(monkeypatch, {SETUP}, {SETUP: bent})
    tables, _, counter = built(tmp_path, SETUP)
    index_1, index_2 = tables["setup_rising", "D", "rise_constraint"].indices["rise_constraint"]
    searched = len(index_1) * len(index_2)
    # the first grid takes its own searches; an inserted point closes in a handful of trials
    assert counter.bisection_steps - counter.centre_trials < 9 * 12 + (searched - 9) * 6


def test_every_reference_but_the_first_of_a_lane_steps_by_a_fiftieth_of_its_output_edge(monkeypatch, tmp_path):
    trials = synthetic(monkeypatch, {SETUP}, {SETUP: lambda related, constrained, _: 40 * PS})
    built(tmp_path, SETUP)
    first, *others = trials.references
    assert first[0] == (SETUP, 0, (5 * PS, 5 * PS))
    # the 20 ps output edge of the first bounds the step where the ramps alone would allow 10 ps
    assert others and all(step <= 20 * PS / 50 * (1 + 1e-9) for _, step in others)
    assert any(lane[2] == (1.5e-9, 1.5e-9) for lane, _ in others)
