import json
import math
import xml.etree.ElementTree as ElementTree
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

from .errors import ReportError

NO_DECK = "no deck running"

# allow the last deck to end this far past wall_s, which the build rounds to 0.1 s
WALL_SLACK_S = 0.1


class ProfileError(ReportError):
    pass


@dataclass(frozen=True)
class Deck:
    library: str
    cell: str
    kind: str
    start: float
    end: float
    transients: int
    analysis_s: float

    @property
    def key(self):
        return self.library, self.cell, self.kind


@dataclass(frozen=True)
class BuildRecord:
    path: Path
    command: str
    date: str
    source: str
    workers: int
    wall_s: float
    decks: list


@dataclass(frozen=True)
class SpiceTest:
    test_id: str
    seconds: float
    outcome: str


# BUILD RECORD

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProfileError(f"{where} is {value!r}, not a number")
    return float(value)


def _count(value, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ProfileError(f"{where} is {value!r}, not a whole number")
    return value


def _text(value, where):
    if not isinstance(value, str) or not value:
        raise ProfileError(f"{where} is {value!r}, not a name")
    return value


def _entry(mapping, key, where):
    if not isinstance(mapping, dict):
        raise ProfileError(f"{where} is not an object")
    if key not in mapping:
        raise ProfileError(f"{where} has no entry {key!r}")
    return mapping[key]


def _deck(entry, where):
    cell = _text(_entry(entry, "cell", where), f"{where} cell")
    library, separator, name = cell.partition("__")
    if not separator or not library or not name:
        raise ProfileError(f"{where} cell {cell!r} names no library before '__'")
    start = _number(_entry(entry, "start", where), f"{where} start")
    end = _number(_entry(entry, "end", where), f"{where} end")
    if end < start:
        raise ProfileError(f"{where} ends at {end} s, before its start at {start} s")
    transients = _count(_entry(entry, "transients", where), f"{where} transients")
    if transients < 0:
        raise ProfileError(f"{where} transients is {transients}, below zero")
    analysis = _number(_entry(entry, "analysis_s", where), f"{where} analysis_s")
    return Deck(library, name, _text(_entry(entry, "kind", where), f"{where} kind"), start, end, transients,
                analysis)


def read_record(path):
    """Run facts and decks of a build record that gistwire.build wrote."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise ProfileError(f"{path}: cannot read the build record ({error.strerror or error})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ProfileError(f"{path}: not JSON ({error})") from None

    try:
        workers = _count(_entry(record, "workers", "the record"), "workers")
        if workers < 1:
            raise ProfileError(f"workers is {workers}, below 1")
        wall = _number(_entry(record, "wall_s", "the record"), "wall_s")
        if wall < 0:
            raise ProfileError(f"wall_s is {wall}, below zero")
        facts = {key: _text(_entry(record, key, "the record"), key) for key in ("command", "date", "source")}
        entries = _entry(record, "decks", "the record")
        if not isinstance(entries, list):
            raise ProfileError("decks is not a list")
        if not entries:
            raise ProfileError("the record holds no decks")
        decks = [_deck(entry, f"deck {number}") for number, entry in enumerate(entries)]

        # decks inside the build
        first = min(decks, key=lambda deck: deck.start)
        last = max(decks, key=lambda deck: deck.end)
        if first.start < 0:
            raise ProfileError(f"a {first.kind} deck of {first.library}__{first.cell} starts at {first.start} s, "
                               "before the build")
        if last.end > wall + WALL_SLACK_S:
            raise ProfileError(f"a {last.kind} deck of {last.library}__{last.cell} ends at {last.end} s, "
                               f"after the build's {wall} s")
    except ProfileError as error:
        raise ProfileError(f"{path}: {error}") from None
    return BuildRecord(path, facts["command"], facts["date"], facts["source"], workers, wall, decks)


# IDLE CORES

def idle_attribution(decks, workers, wall_s):
    """Wall time with a core idle per (library, cell, kind), and the core-seconds left idle.

    The sweep runs from 0 to the later of wall_s and the last deck's end. Each stretch in which
    fewer than workers decks run is shared equally among the decks running in it, each share going
    to its deck's row; a stretch with no deck goes to NO_DECK.
    """
    end = max([wall_s] + [deck.end for deck in decks])
    starting, ending = defaultdict(list), defaultdict(list)
    for deck in decks:
        starting[deck.start].append(deck.key)
        ending[deck.end].append(deck.key)
    times = sorted({0.0, end} | set(starting) | set(ending))

    running = Counter()
    count = 0
    idle = defaultdict(float)
    core_seconds = 0.0
    for here, after in zip(times, times[1:]):
        # starts before ends, so that a deck of no length leaves the count as it was
        for key in starting.get(here, ()):
            running[key] += 1
        for key in ending.get(here, ()):
            running[key] -= 1
        count += len(starting.get(here, ())) - len(ending.get(here, ()))
        if count >= workers:
            continue

        step = after - here
        core_seconds += (workers - count) * step
        if count == 0:
            idle[NO_DECK] += step
            continue
        for key, decks_of_key in running.items():
            if decks_of_key:
                idle[key] += step * decks_of_key / count
    return dict(idle), core_seconds


# DECK TABLE

def deck_rows(record):
    """One row per (library, cell, kind), largest deck wall time first, then the NO_DECK row."""
    idle, core_seconds = idle_attribution(record.decks, record.workers, record.wall_s)
    rows = {}
    for deck in record.decks:
        row = rows.setdefault(deck.key, {"library": deck.library, "cell": deck.cell, "kind": deck.kind,
                                         "decks": 0, "transients": 0, "analysis_s": 0.0, "deck_wall_s": 0.0})
        row["decks"] += 1
        row["transients"] += deck.transients
        row["analysis_s"] += deck.analysis_s
        row["deck_wall_s"] += deck.end - deck.start
    for key, row in rows.items():
        row["idle_s"] = idle.get(key, 0.0)

    ordered = sorted(rows.values(), key=lambda row: (-row["deck_wall_s"], row["library"], row["cell"], row["kind"]))
    ordered.append({"library": "", "cell": "", "kind": NO_DECK, "decks": 0, "transients": 0, "analysis_s": 0.0,
                    "deck_wall_s": 0.0, "idle_s": idle.get(NO_DECK, 0.0)})
    return ordered, core_seconds


def _deck_lines(record):
    rows, core_seconds = deck_rows(record)
    span = max([record.wall_s] + [deck.end for deck in record.decks])
    lines = [
        "| Library | Cell | Kind | Decks | Transients | Analysis time | Deck wall time | Wall time with a core idle |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row in rows:
        if row["kind"] == NO_DECK:
            lines.append(f"| {NO_DECK} | | | | | | | {row['idle_s']:.1f} s |")
            continue
        lines.append(f"| {row['library']} | {row['cell']} | {row['kind']} | {row['decks']} | {row['transients']} "
                     f"| {row['analysis_s']:.1f} s | {row['deck_wall_s']:.1f} s | {row['idle_s']:.1f} s |")

    idle = sum(row["idle_s"] for row in rows)
    lines += [
        f"| Total | | | {sum(row['decks'] for row in rows)} | {sum(row['transients'] for row in rows)} "
        f"| {sum(row['analysis_s'] for row in rows):.1f} s | {sum(row['deck_wall_s'] for row in rows):.1f} s "
        f"| {idle:.1f} s |",
        "",
        f"Of {span:.1f} s of wall time, {idle:.1f} s had a core idle; {core_seconds:.1f} of "
        f"{record.workers * span:.1f} core-seconds were left idle. A stretch in which fewer than "
        f"{record.workers} decks ran is shared equally among the decks running in it.",
    ]
    return lines


# NGSPICE TESTS

def _test_id(classname, name):
    """pytest's node id from the classname and name it writes to JUnit XML.

    The classname joins the module path and any classes with dots; classes are told apart by
    pytest's own rule that their names start with Test.
    """
    parts = classname.split(".")
    classes = []
    while len(parts) > 1 and parts[-1].startswith("Test"):
        classes.insert(0, parts.pop())
    return "::".join(["/".join(parts) + ".py", *classes, name])


def _outcome(testcase):
    for tag, outcome in (("error", "error"), ("failure", "failed"), ("skipped", "skipped")):
        if testcase.find(tag) is not None:
            return outcome
    return "passed"


def read_tests(path):
    """(test id, seconds, outcome) of every testcase in a JUnit XML file written by pytest."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise ProfileError(f"{path}: cannot read the test times ({error.strerror or error})") from None
    except ElementTree.ParseError as error:
        raise ProfileError(f"{path}: not XML ({error})") from None

    tests = []
    for number, testcase in enumerate(root.iter("testcase")):
        classname, name, time = (testcase.get(key) for key in ("classname", "name", "time"))
        if not classname or not name:
            raise ProfileError(f"{path}: testcase {number} has no classname or name")
        test_id = _test_id(classname, name)
        try:
            seconds = float(time)
        except (TypeError, ValueError):
            raise ProfileError(f"{path}: {test_id} has time {time!r}, not a number") from None
        if not math.isfinite(seconds) or seconds < 0:
            raise ProfileError(f"{path}: {test_id} has time {time!r}")
        tests.append(SpiceTest(test_id, seconds, _outcome(testcase)))
    if not tests:
        raise ProfileError(f"{path}: holds no testcase")
    return tests


def _test_lines(tests):
    lines = ["| ngspice test | Outcome | Time |", "| --- | --- | --- |"]
    for test in sorted(tests, key=lambda test: (-test.seconds, test.test_id)):
        # a pipe in a parametrised id would end the table cell
        test_id = test.test_id.replace("|", "\\|")
        lines.append(f"| `{test_id}` | {test.outcome} | {test.seconds:.2f} s |")
    passed = sum(1 for test in tests if test.outcome == "passed")
    count = f"{len(tests)} test" + ("s" if len(tests) != 1 else "")
    lines.append(f"| Total, {count} | {passed} passed | {sum(test.seconds for test in tests):.2f} s |")
    return lines


# SECTION

def ci_time_section(record_path, tests_path, run):
    """The report's "CI time" section in Markdown, from a build record, pytest's JUnit XML and a run."""
    run = " ".join(str(run).split())
    if not run:
        raise ProfileError("the run description is empty")
    record = read_record(record_path)
    tests = read_tests(tests_path)
    lines = [
        "## CI time",
        "",
        f"These figures come from {run}, whose build `{record.command}` ran on {record.date} at source "
        f"`{record.source}` with {record.workers} workers and took {record.wall_s:.1f} s of wall time.",
        "",
    ]
    lines += _deck_lines(record)
    lines.append("")
    lines += _test_lines(tests)
    lines += [
        "",
        "Analysis time is ngspice's own transient analysis time (`rusage trantime`), which leaves out model "
        "loading, deck parsing and our Python; deck wall time is how long each deck held a core, from its "
        "start to its end.",
    ]
    return "\n".join(lines) + "\n"
