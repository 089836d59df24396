import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import GistwireError

DECKS = Path(__file__).parent / "decks"
SEED = 1
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
ERROR_PATTERN = re.compile(r"\berror\b|failed|aborted|timestep too small|singular matrix|no convergence", re.IGNORECASE)
TIMESTEP_PATTERN = re.compile(r"timestep too small", re.IGNORECASE)
OPERATING_POINT_PATTERN = re.compile(r"gmin stepping failed|source stepping failed|transient op failed|"
                                     r"operating point could not", re.IGNORECASE)


class SimulationError(GistwireError):
    pass


class DeckCancelled(SimulationError):
    """A deck that was not started because another deck of the build had failed."""


def first_cause(errors):
    """The first error that is not a cancellation, so that the report names the deck that failed."""
    causes = [error for error in errors if not isinstance(error, DeckCancelled)]
    return (causes or errors)[0]


@dataclass
class DeckJob:
    folder: Path          # run folder of this deck, under build/run/
    text: str
    keys: tuple           # figures that every point must print
    points: list          # one description per point, for messages
    context: str          # cell, arc and corner, for messages
    kind: str = "other"   # what the deck is for, in the build's profile
    cell: str = ""
    state_checks: dict = field(default_factory=dict)   # key -> (node, volts) before the edge
    state_tolerance: float = 0.0                       # V
    finer: object = None        # attempt -> deck text with a finer step, for a deck that may be retried
    retries: int = 0
    retried: int = 0
    transients: int = 0
    seconds: float = 0.0
    analysis_seconds: float = 0.0    # ngspice's own transient analysis time
    started: float = 0.0             # wall clock, s since the epoch
    ended: float = 0.0
    results: list = field(default_factory=list)


class Slots:
    """One ngspice process per core across every pool of the build.

    An urgent deck takes the next free slot before any other waiting deck. The bisection
    rounds of a flop's constraints wait for their last deck before the next round starts,
    and behind the table decks of every other cell each round waited for minutes.
    """

    def __init__(self, count):
        self.free = count
        self.urgent = 0
        self.condition = threading.Condition()

    @contextmanager
    def hold(self, urgent=False):
        with self.condition:
            self.urgent += urgent
            try:
                while self.free == 0 or (self.urgent and not urgent):
                    self.condition.wait()
            finally:
                self.urgent -= urgent
            self.free -= 1
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


_slots = None
_slots_lock = threading.Lock()

# PROFILE
# every deck that ran, with its wall interval, for the build's profile of where the time goes
_decks_run = []
_decks_lock = threading.Lock()


def deck_records():
    with _decks_lock:
        return list(_decks_run)


def clear_deck_records():
    with _decks_lock:
        _decks_run.clear()


def _record(job):
    with _decks_lock:
        _decks_run.append({"kind": job.kind, "cell": job.cell, "context": job.context, "folder": str(job.folder),
                           "start": job.started, "end": job.ended, "transients": job.transients,
                           "analysis_s": job.analysis_seconds, "retried": job.retried})


def slots():
    global _slots
    with _slots_lock:
        if _slots is None:
            _slots = Slots(worker_count())
    return _slots


def template(name):
    return (DECKS / name).read_text()


def worker_count():
    value = os.environ.get("GISTWIRE_JOBS")
    if value:
        if not value.isdigit() or int(value) < 1:
            raise SimulationError(f"GISTWIRE_JOBS={value!r} is not a positive count")
        return int(value)
    # the cores this process may run on, which taskset or a batch slot can narrow
    return len(os.sched_getaffinity(0))


def ngspice_binary():
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


def _fields(line):
    return dict(item.split("=", 1) for item in line.split()[2:] if "=" in item)


def _number(job, index, key, text):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{job.context} point {job.points[index]}: measure {key} did not trigger "
                              f"(printed {text!r}) in {job.folder / 'deck.log'}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{job.context} point {job.points[index]}: {key} = {text}")
    return value


def _check_state(job, fields):
    """Every node named by the job must sit at its level before the measured edge; returns the point."""
    index = int(fields.pop("p"))
    for key, (node, expected) in job.state_checks.items():
        value = _number(job, index, key, fields.get(key, ""))
        if abs(value - expected) > job.state_tolerance:
            raise SimulationError(f"{job.context} point {job.points[index]}: state check failed, {node} is at "
                                  f"{value:.4g} V before the edge where {expected:.4g} V is intended "
                                  f"(tolerance {job.state_tolerance:.3g} V) in {job.folder / 'deck.log'}")
    return index


def parse_log(job, log):
    """Figures per point from the GW lines of an ngspice log; any error line, gap or wrong state fails."""
    results = [None] * len(job.points)
    checked = set()
    current = None
    for line_number, line in enumerate(log.splitlines(), 1):
        if line.startswith("GW start "):
            current = int(line.split("p=")[1])
            continue
        if line.startswith("GW state "):
            checked.add(_check_state(job, _fields(line)))
            continue
        if line.startswith("GW point "):
            fields = _fields(line)
            index = int(fields.pop("p"))
            if job.state_checks and index not in checked:
                raise SimulationError(f"{job.context} point {job.points[index]}: no state line before the edge "
                                      f"in {job.folder / 'deck.log'}")
            results[index] = {key: _number(job, index, key, fields.get(key, "")) for key in job.keys}
            current = None
            continue
        if ERROR_PATTERN.search(line):
            where = f"point {job.points[current]}" if current is not None else "before the first point"
            problem = "DC operating point did not converge, " if OPERATING_POINT_PATTERN.search(line) else ""
            raise SimulationError(f"{job.context} {where}: {problem}ngspice line {line_number}: {line.strip()} "
                                  f"in {job.folder / 'deck.log'}")
    missing = [job.points[i] for i, value in enumerate(results) if value is None]
    if missing:
        raise SimulationError(f"{job.context}: no result for point {missing[0]} "
                              f"({len(missing)} missing) in {job.folder / 'deck.log'}")
    return results


def run_job(job):
    """Run a deck; a deck with retries runs again at a finer step after ngspice's timestep fails."""
    for attempt in range(job.retries + 1):
        try:
            return _run_once(job)
        except SimulationError as error:
            if attempt == job.retries or not TIMESTEP_PATTERN.search(str(error)):
                raise
            job.retried += 1
            job.text = job.finer(attempt + 1)


def _run_once(job):
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / ".spiceinit").write_text(SPICEINIT)
    deck = job.folder / "deck.sp"
    deck.write_text(job.text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    wall = time.monotonic()
    log = job.folder / "deck.log"
    log.unlink(missing_ok=True)
    # -o keeps the echo lines and the error lines in order, so that an error names its point
    completed = subprocess.run([ngspice_binary(), "-b", deck.name, "-o", log.name], cwd=job.folder,
                               env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    job.seconds = time.monotonic() - wall
    if completed.returncode != 0 or not log.is_file():
        raise SimulationError(f"{job.context}: ngspice exited with {completed.returncode}; "
                              f"see {log}: {completed.stdout.strip()[-300:]}")
    text = log.read_text()
    job.results = parse_log(job, text + "\n" + completed.stdout)
    analysis = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", text)
    if not analysis:
        raise SimulationError(f"{job.context}: no transient analysis time in {log}")
    job.analysis_seconds = float(analysis[-1])
    job.transients = len(job.points)
    return job


def run_jobs(jobs, label="decks", workers=None, failed=None, urgent=False):
    """Run independent decks on a pool, one ngspice thread each; the first failure stops the build.

    `failed` is an event shared by every pool of one build, so that a failure in one
    cell's decks keeps the other cells from starting new ones.
    """
    failed = failed or threading.Event()
    if not jobs:
        return []
    workers = workers or worker_count()
    done = 0
    lock = threading.Lock()
    total_points = sum(len(job.points) for job in jobs)
    started = time.monotonic()

    def tracked(job):
        nonlocal done
        with slots().hold(urgent):
            if failed.is_set():
                raise DeckCancelled(f"{job.context}: not started, because another deck failed")
            job.started = time.time()
            try:
                run_job(job)
            except BaseException:
                failed.set()
                raise
            finally:
                job.ended = time.time()
        _record(job)
        with lock:
            done += 1
            if sys.stderr.isatty() or done == len(jobs) or done % max(1, len(jobs) // 10) == 0:
                print(f"  {label}: {done}/{len(jobs)} decks, {total_points} transients, "
                      f"{time.monotonic() - started:.0f} s", file=sys.stderr, flush=True)
        return job

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(tracked, job) for job in jobs]
        for future in futures:
            if future.exception() is not None:
                for other in futures:
                    other.cancel()
                break
        # the decks still running finish, and one of them may be the cause
        errors = [future.exception() for future in futures
                  if not future.cancelled() and future.exception() is not None]
        if errors:
            raise first_cause(errors)
    return jobs
