import re
import threading
import time
from pathlib import Path

import pytest

from gistwire.spice import runner
from gistwire.spice.runner import DeckCancelled, DeckJob, SimulationError, first_cause, parse_log


def job(points=2):
    return DeckJob(folder=Path("run"), text="", keys=("d1", "s1"), points=[f"point {i}" for i in range(points)],
                   context="sky130_fd_sc_hd__inv_2 arc A->Y corner tt_025C_1v80")


GOOD = """GW start p=0
GW point p=0 d1=1.5E-11 s1=2.0E-11
GW start p=1
GW point p=1 d1=-2.5E-12 s1=3.1E-11
"""


def test_a_clean_log_gives_every_point():
    results = parse_log(job(), GOOD)
    assert results == [{"d1": 1.5e-11, "s1": 2.0e-11}, {"d1": -2.5e-12, "s1": 3.1e-11}]


def test_a_measure_that_did_not_trigger_names_its_point():
    log = GOOD.replace("d1=-2.5E-12", "d1=")
    with pytest.raises(SimulationError, match=r"inv_2 arc A->Y corner tt_025C_1v80 point point 1: measure d1"):
        parse_log(job(), log)


def test_an_error_line_names_the_point_it_came_in():
    log = GOOD.replace("GW start p=1\n", "GW start p=1\nError: measure  d1  trig(TARG) : out of interval\n")
    with pytest.raises(SimulationError, match="point point 1: ngspice line 4"):
        parse_log(job(), log)


def test_a_timestep_failure_stops_the_parse():
    log = GOOD.replace("GW start p=1\n", "GW start p=1\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    with pytest.raises(SimulationError, match="Timestep too small"):
        parse_log(job(), log)


def test_a_missing_point_fails():
    with pytest.raises(SimulationError, match="no result for point point 2"):
        parse_log(job(3), GOOD)


def test_a_garbled_number_fails():
    with pytest.raises(SimulationError, match="s1"):
        parse_log(job(), GOOD.replace("s1=3.1E-11", "s1=3.1E-1x"))


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(SimulationError, match="nan"):
        parse_log(job(), GOOD.replace("s1=3.1E-11", "s1=nan"))


# STATE BEFORE THE EDGE
def checked_job():
    checked = job()
    checked.state_checks = {"before": ("v(y)", 1.8), "check0": ("v(xdut.q)", 0.0)}
    checked.state_tolerance = 0.018
    return checked


STATE = GOOD.replace("GW start p=0\n", "GW start p=0\nGW state p=0 before=1.7821 check0=0.0179\n").replace(
    "GW start p=1\n", "GW start p=1\nGW state p=1 before=1.8 check0=0.0\n")


def test_a_state_within_tolerance_passes():
    assert len(parse_log(checked_job(), STATE)) == 2


@pytest.mark.parametrize("line, node", [("before=1.7819 check0=0.0", "v(y)"), ("before=1.8 check0=0.0181", "v(xdut.q)")])
def test_a_state_just_past_its_tolerance_fails_before_the_edge_measures(line, node):
    log = STATE.replace("before=1.7821 check0=0.0179", line)
    # the edge measure of a wrong state fails too, so the state must be reported first
    log = log.replace("GW point p=0", "Error: measure  d1  trig(TARG) : out of interval\nGW point p=0")
    with pytest.raises(SimulationError, match=rf"point point 0: state check failed, {re.escape(node)}"):
        parse_log(checked_job(), log)


def test_a_point_without_its_state_line_fails():
    with pytest.raises(SimulationError, match="point point 1: no state line"):
        parse_log(checked_job(), STATE.replace("GW state p=1 before=1.8 check0=0.0\n", ""))


def test_a_state_measure_that_did_not_trigger_fails():
    with pytest.raises(SimulationError, match="measure check0 did not trigger"):
        parse_log(checked_job(), STATE.replace("check0=0.0179", "check0="))


def test_an_operating_point_that_does_not_converge_is_named():
    log = GOOD.replace("GW start p=1\n", "GW start p=1\nWarning: Dynamic gmin stepping failed\n")
    with pytest.raises(SimulationError, match="point point 1: DC operating point did not converge"):
        parse_log(job(), log)


# FIRST CAUSE
def test_the_failed_deck_is_reported_before_a_cancelled_one_in_both_orders():
    cause = SimulationError("inv_2 point 3: measure delay did not trigger")
    cancelled = DeckCancelled("a21oi_2: not started, because another deck failed")
    assert first_cause([cancelled, cause]) is cause
    assert first_cause([cause, cancelled]) is cause
    assert first_cause([cancelled]) is cancelled


# SLOTS
def test_an_urgent_deck_takes_the_next_free_slot_before_earlier_waiters():
    slots = runner.Slots(1)
    order = []
    held = threading.Event()
    release = threading.Event()

    def holder():
        with slots.hold():
            held.set()
            release.wait(5)

    def waiter(name, urgent):
        with slots.hold(urgent):
            order.append(name)

    first = threading.Thread(target=holder)
    first.start()
    held.wait(5)
    plain = threading.Thread(target=waiter, args=("plain", False))
    plain.start()
    while not slots.condition._waiters:
        time.sleep(0.01)
    urgent = threading.Thread(target=waiter, args=("urgent", True))
    urgent.start()
    while slots.urgent == 0:
        time.sleep(0.01)
    release.set()
    for thread in (first, plain, urgent):
        thread.join(5)
    assert order == ["urgent", "plain"]
    assert slots.free == 1


# RETRIES
def retry_job(tmp_path, retries):
    return DeckJob(folder=tmp_path, text="coarse", keys=("x",), points=["p"], context="case",
                   finer=lambda attempt: f"finer {attempt}", retries=retries)


def failing(messages):
    def run_once(job):
        if messages:
            raise SimulationError(messages.pop(0))
        return job
    return run_once


def test_a_timestep_failure_runs_the_deck_again_finer(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "_run_once", failing(["case: TRAN:  Timestep too small; time = 1.9e-09"]))
    job = runner.run_job(retry_job(tmp_path, 2))
    assert job.text == "finer 1" and job.retried == 1


def test_other_failures_and_a_deck_without_retries_stop(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "_run_once", failing(["case: measure delay did not trigger"]))
    with pytest.raises(SimulationError, match="did not trigger"):
        runner.run_job(retry_job(tmp_path, 2))
    monkeypatch.setattr(runner, "_run_once", failing(["Timestep too small"]))
    with pytest.raises(SimulationError, match="Timestep"):
        runner.run_job(retry_job(tmp_path, 0))


def test_retries_run_out(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "_run_once", failing(["Timestep too small"] * 3))
    with pytest.raises(SimulationError, match="Timestep"):
        runner.run_job(retry_job(tmp_path, 2))
