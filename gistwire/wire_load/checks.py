import argparse
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..checks.common import CheckError, open_library, text_of
from ..errors import GistwireError
from ..liberty.wire_load import read_wire_loads
from . import evaluate
from .model import MODE, SelectionRow, WireLoadError, group_from_record
from .select import check_rows, select

TOLERANCE = 0.001           # of the expected value
ROLES = ("written", "candidates")
DRIVER = "inv_2"
STEP = 1e-6                 # relative, either side of a selection bound
DIGITS = 12                 # report_dcalc prints fixed decimals in pF and kohm
MOST_INVERTERS = 200000     # largest selection design that is built
TCL = Path(__file__).resolve().parents[2] / "lib" / "gistwire_wire_load.tcl"
RUN_FOLDER = Path("wire_load/checks")
MARK = "gistwire_check:"
PI_MODEL = re.compile(r"^Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=(\S+)$")


# FIT RECORD
@dataclass(frozen=True)
class Part:
    """The groups, rows and default that one kind of file must carry."""
    groups: tuple
    rows: tuple
    default: str | None


@dataclass
class Fit:
    twin: str
    library: str
    bounds: list            # um2
    groups: dict            # name -> WireLoad, fitted groups only
    entries: dict           # name -> {fanout: fitted wire capacitance in F}
    parts: dict             # role -> Part


def _part(entry, fitted, role):
    groups = tuple(str(name) for name in entry["groups"])
    rows = tuple(SelectionRow(float(low), float(high), str(group)) for low, high, group in entry["rows"])
    if not all(math.isfinite(row.minimum) and math.isfinite(row.maximum) for row in rows):
        raise ValueError(f"the {role} part has a row bound that is not finite")
    default = entry["default"]
    named = set(groups) | {row.group for row in rows} | ({default} if default is not None else set())
    unknown = sorted(named - set(fitted))
    if unknown:
        raise ValueError(f"the {role} part names {', '.join(unknown)}, which the record does not fit")
    return Part(groups, rows, None if default is None else str(default))


def _fit(twin, entry):
    groups, entries = {}, {}
    for item in entry["groups"]:
        if "capacitance_F_per_um" not in item:
            continue
        group = group_from_record(item)
        groups[group.name] = group
        entries[group.name] = {int(point["fanout"]): float(point["capacitance_F"]) for point in item["entries"]}
    parts = {role: _part(entry[role], groups, role) for role in ROLES}
    bounds = [float(bound) for bound in entry["bounds_um2"]]
    if len(bounds) < 2 or not all(math.isfinite(bound) for bound in bounds):
        raise ValueError(f"bounds {bounds} are not finite class bounds")
    return Fit(twin, str(entry["library"]), bounds, groups, entries, parts)


def read_record(path):
    """The fit record's twins, keyed by the library name that each one's files carry."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: the fit record is missing")
    try:
        record = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"{path}: not a JSON record ({error})") from None
    try:
        fits = [_fit(twin, entry) for twin, entry in record["twins"].items()]
    except (KeyError, TypeError, ValueError, AttributeError, WireLoadError) as error:
        raise CheckError(f"{path}: unreadable fit record ({type(error).__name__}: {error})") from None
    if not fits:
        raise CheckError(f"{path}: the fit record has no twin")
    return {fit.library: fit for fit in fits}


# WRITTEN LIBRARY
@dataclass
class Library:
    path: Path
    name: str
    header: object
    driver: str             # inverter cell of the check nets
    driver_area: float      # um2
    wire_loads: object


def read_library(path):
    path = Path(path)
    header, kit, _, statements = open_library(path)
    driver = kit.cell_name(DRIVER)
    area = None
    for group in statements.body:
        if group.name != "cell" or group.kind != "group" or [text_of(token) for token in group.values] != [driver]:
            continue
        for statement in group.body:
            if statement.name == "area" and statement.kind == "simple" and len(statement.values) == 1:
                try:
                    area = float(text_of(statement.values[0]))
                except ValueError:
                    area = None
    if area is None or not math.isfinite(area) or area <= 0:
        raise CheckError(f"{path}: no cell {driver} with an area, which the check nets are built from")
    return Library(path, header.library, header, driver, area, read_wire_loads(path))


# OPENSTA
@dataclass(frozen=True)
class Wire:
    capacitance: float      # F, C1 + C2 of the pi model
    resistance: float       # ohm, Rpi


@dataclass(frozen=True)
class Design:
    """A flat netlist of inverters whose cell area lies next to a selection bound."""
    name: str
    inverters: int
    fanout: int             # output ports on the probe inverter


@dataclass
class DesignResult:
    group: str | None = None
    error: str | None = None
    area: float | None = None
    unset: Wire | None = None
    wire: Wire | None = None


@dataclass
class Measurement:
    nets: dict = field(default_factory=dict)        # (group, fanout) -> Wire
    picks: list = field(default_factory=list)       # (group, error) per area, one of them None
    designs: dict = field(default_factory=dict)     # name -> DesignResult
    errors: dict = field(default_factory=dict)      # group -> set_wire_load_model error


def _ports(fanout, prefix):
    return [f"{prefix}_{index}" for index in range(fanout)]


def _driver_lines(cell, instance, fanout, prefix):
    net = f"{instance}_y"
    lines = [f"  wire {net};", f"  {cell} {instance} (.A(a), .Y({net}));"]
    lines += [f"  assign {port} = {net};" for port in _ports(fanout, prefix)]
    return lines


def _module(name, ports, body):
    lines = [f"module {name} (a{''.join(', ' + port for port in ports)});", "  input a;"]
    lines += [f"  output {port};" for port in ports]
    return "\n".join(lines + body + ["endmodule", ""])


def fanout_netlist(cell, fanouts):
    ports, body = [], []
    for fanout in fanouts:
        ports += _ports(fanout, f"y{fanout}")
        body += _driver_lines(cell, f"load{fanout}", fanout, f"y{fanout}")
    return _module("fanouts", ports, body)


def design_netlist(cell, design):
    body = _driver_lines(cell, "probe", design.fanout, "y")
    body += [f"  {cell} fill{index} (.A(a), .Y());" for index in range(1, design.inverters)]
    return _module(design.name, _ports(design.fanout, "y"), body)


def _tcl_word(value):
    text = str(value)
    if not re.fullmatch(r"[\w./+-]+", text):
        raise CheckError(f"{text!r} cannot be passed to OpenSTA as one word")
    return text


def _script(library, fanouts, areas, designs):
    liberty = _tcl_word(library.path.resolve())
    dcalc = f"report_dcalc -from {{}}/A -to {{}}/Y -digits {DIGITS}"
    lines = [f"set liberty {liberty}", "read_liberty $liberty", f"source {_tcl_word(TCL)}", ""]

    lines.append("# PICKS")
    for index, area in enumerate(areas):
        lines += [f"if {{[catch {{gistwire_wire_load_for_area $liberty {area!r}}} result]}} {{",
                  f'  puts "{MARK} pick {index} error $result"',
                  "} else {",
                  f'  puts "{MARK} pick {index} group $result"',
                  "}"]

    lines += ["", "# SELECTION DESIGNS"]
    for design in designs:
        name = _tcl_word(design.name)
        lines += [f"read_verilog {name}.v", f"link_design {name}",
                  f'puts "{MARK} unset {name}"', dcalc.format("probe", "probe"),
                  "if {[catch {gistwire_set_wire_load $liberty} result]} {",
                  f'  puts "{MARK} design {name} error $result"',
                  "} else {",
                  f'  puts "{MARK} design {name} group $result"',
                  "}",
                  f'puts "{MARK} area {name} [gistwire_design_area]"',
                  f'puts "{MARK} wire {name}"',
                  dcalc.format("probe", "probe")]

    # OpenSTA keeps a net's estimated parasitics when the group changes, so every group gets a fresh link.
    lines += ["", "# FANOUTS"]
    for group, group_fanouts in fanouts.items():
        word = _tcl_word(group)
        lines += ["read_verilog fanouts.v", "link_design fanouts",
                  f"if {{[catch {{set_wire_load_model -name {word} -library {_tcl_word(library.name)}}} result]}} {{",
                  f'  puts "{MARK} group {word} error $result"',
                  "} else {"]
        for fanout in group_fanouts:
            lines += [f'  puts "{MARK} net {word} {fanout}"', "  " + dcalc.format(f"load{fanout}", f"load{fanout}")]
        lines.append("}")
    lines += [f'puts "{MARK} done"', ""]
    return "\n".join(lines)


def _blocks(log):
    """Marker line -> the lines printed after it, up to the next marker."""
    blocks, current = [], None
    for line in log.splitlines():
        if line.startswith(MARK):
            current = (line[len(MARK):].split(), [])
            blocks.append(current)
        elif current is not None:
            current[1].append(line)
    return blocks


def _wire(lines, library, where):
    """Wire capacitance and resistance of one report_dcalc; no pi model means no wire at all."""
    if not any(line.startswith("Arc type:") for line in lines):
        raise CheckError(f"{where}: report_dcalc printed no arc")
    found = set()
    for line in lines:
        match = PI_MODEL.match(line.strip())
        if match:
            try:
                c2, rpi, c1 = (float(match.group(index)) for index in (1, 2, 3))
            except ValueError:
                raise CheckError(f"{where}: unreadable pi model {line.strip()!r}") from None
            found.add(((c1 + c2) * library.header.capacitance_scale, rpi * library.header.resistance_scale))
    if len(found) > 1:
        raise CheckError(f"{where}: the arcs of one net show different pi models")
    return Wire(*found.pop()) if found else Wire(0.0, 0.0)


def measure(library, folder, fanouts, areas=(), designs=()):
    """One OpenSTA run: the Tcl selector at areas, the selection designs, and every group at its fanouts.

    fanouts maps a group name to the fanouts at which its wire is reported."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not TCL.is_file():
        raise CheckError(f"{TCL}: the Tcl selector is missing")
    every = sorted({fanout for values in fanouts.values() for fanout in values})
    (folder / "fanouts.v").write_text(fanout_netlist(library.driver, every))
    for design in designs:
        (folder / f"{design.name}.v").write_text(design_netlist(library.driver, design))
    script = folder / "check.tcl"
    script.write_text(_script(library, fanouts, list(areas), list(designs)))

    log_path = folder / "sta.log"
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", script.name],
                                cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("OpenSTA (sta) is not on PATH") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    problems = [line for line in log.splitlines() if re.match(r"^(Error|Warning)\b", line)]
    if result.returncode != 0 or problems or f"{MARK} done" not in log:
        detail = problems[0] if problems else (log.strip().splitlines() or ["no output"])[-1]
        raise CheckError(f"{library.path}: OpenSTA stopped (exit {result.returncode}): {detail}; see {log_path}")

    measurement = Measurement(picks=[None] * len(areas))
    for words, lines in _blocks(log):
        kind, rest = words[0], words[1:]
        where = f"{log_path}: {' '.join(words[:3])}"
        if kind == "pick":
            outcome = " ".join(rest[2:])
            measurement.picks[int(rest[0])] = (outcome, None) if rest[1] == "group" else (None, outcome)
        elif kind == "unset":
            measurement.designs.setdefault(rest[0], DesignResult()).unset = _wire(lines, library, where)
        elif kind == "design":
            outcome = measurement.designs.setdefault(rest[0], DesignResult())
            if rest[1] == "group":
                outcome.group = " ".join(rest[2:])
            else:
                outcome.error = " ".join(rest[2:])
        elif kind == "area":
            measurement.designs.setdefault(rest[0], DesignResult()).area = float(rest[1])
        elif kind == "wire":
            measurement.designs.setdefault(rest[0], DesignResult()).wire = _wire(lines, library, where)
        elif kind == "net":
            measurement.nets[rest[0], int(rest[1])] = _wire(lines, library, where)
        elif kind == "group":
            measurement.errors[rest[0]] = " ".join(rest[2:])
    if None in measurement.picks:
        missing = areas[measurement.picks.index(None)]
        raise CheckError(f"{log_path}: the Tcl selector printed no answer for area {missing}")
    return measurement


# ITEMS
def within(found, expected, tolerance=TOLERANCE):
    return abs(found - expected) <= tolerance * abs(expected)


def _error(found, expected):
    if expected == 0:
        return "n/a"
    return f"{(found - expected) / expected:+.3%}"


class Report:
    def __init__(self):
        self.lines = []
        self.failures = 0

    def item(self, check, library, subject, passed, values):
        self.lines.append(f"{'PASS' if passed else 'FAIL'} {check} {library} {subject}: {values}")
        self.failures += not passed

    def compare(self, check, library, subject, found, expected, unit, found_label, expected_label):
        passed = found > 0 and expected > 0 and within(found, expected)
        self.item(check, library, subject, passed, f"{found_label} {found:.6g} {unit}, {expected_label} "
                                                   f"{expected:.6g} {unit} ({_error(found, expected)})")

    def note(self, text):
        self.lines.append(f"NOTE {text}")

    def unreadable(self, what, error):
        self.lines.append(f"FAIL read {what}: {error}")
        self.failures += 1


def lookup_fanouts(group):
    """Fanouts off the entries: inside every gap, past the last entry, and below a first entry above 1."""
    entries = [fanout for fanout, _ in group.fanout_length]
    fanouts = set()
    for lower, upper in zip(entries, entries[1:]):
        if upper - lower > 1:
            fanouts |= {lower + 1, (lower + upper) // 2, upper - 1}
    fanouts |= {entries[-1] + 1, 2 * entries[-1] + 1}
    if entries[0] > 1:
        fanouts |= {1, entries[0] - 1}
    return sorted(fanouts)


def probe_areas(rows):
    """Areas either side of and on every interior bound, with the group each must select (None: an error)."""
    areas = [(0.0, rows[0].group)]
    for before, after in zip(rows, rows[1:]):
        bound = after.minimum
        areas += [(bound * (1 - STEP), before.group), (bound, after.group), (bound * (1 + STEP), after.group)]
    end = rows[-1].maximum
    areas += [(end * (1 - STEP), rows[-1].group), (end, None)]
    return areas


def selection_designs(rows, inverter_area, fit):
    """A design within one inverter's area below and above every interior bound, with the group it must select."""
    designs = []
    for index, (before, after) in enumerate(zip(rows, rows[1:]), 1):
        bound = after.minimum
        below = math.ceil(bound / inverter_area) - 1
        if below * inverter_area >= bound:
            below -= 1
        above = math.floor(bound / inverter_area) + 1
        if above * inverter_area <= bound:
            above += 1
        for name, count, row in ((f"below{index}", below, before), (f"above{index}", above, after)):
            if not 1 <= count <= MOST_INVERTERS:
                raise CheckError(f"bound {bound:g} um2 needs {count} inverters of {inverter_area:g} um2")
            fanout = fit.groups[row.group].fanout_length[0][0]
            designs.append((Design(name, count, max(fanout, 1)), bound, row.group))
    return designs


def _check_values(report, library, fit, groups):
    name = library.name
    for group in groups:
        fitted = fit.groups.get(group.name)
        if fitted is None:
            report.item("resistance", name, group.name, False, "the fit record has no fitted group of this name")
            continue
        report.compare("resistance", name, group.name, group.resistance, fitted.resistance, "ohm/um",
                       "written", "fitted")
        report.compare("area", name, group.name, group.area, fitted.area, "um2/um", "written", "fitted")

        problems = []
        written = [fanout for fanout, _ in group.fanout_length]
        expected = [fanout for fanout, _ in fitted.fanout_length]
        if written != expected:
            problems.append(f"entries at fanouts {written}, fitted at {expected}")
        else:
            for (fanout, length), (_, fitted_length) in zip(group.fanout_length, fitted.fanout_length):
                if not within(length, fitted_length):
                    problems.append(f"fanout {fanout} {length:.6g} um against {fitted_length:.6g} um fitted")
        if not within(group.slope, fitted.slope):
            problems.append(f"slope {group.slope:.6g} um against {fitted.slope:.6g} um fitted")
        report.item("fanout_length_written", name, group.name, not problems,
                    "; ".join(problems) or f"{len(written)} entries and the slope equal the fit")


def _check_selection(report, library, fit, part, role):
    name = library.name
    loads = library.wire_loads
    rows = loads.rows
    if not rows:
        report.item("selection_rows", name, "rows", False, "the file has no default_wire_load_selection")
    else:
        try:
            check_rows(rows)
            report.item("selection_rows", name, "rows", True, f"{len(rows)} rows from 0 to {rows[-1].maximum:g} um2")
        except WireLoadError as error:
            report.item("selection_rows", name, "rows", False, str(error))

    written, expected = sorted(loads.names), sorted(part.groups)
    report.item("selection_groups", name, "groups", written == expected,
                f"file {', '.join(written) or 'none'}, {role} {', '.join(expected) or 'none'}")
    report.item("selection_default", name, "default", loads.default == part.default,
                f"file {loads.default}, {role} {part.default}")
    # bounds are held to the fitted class bounds, which re-pointing a row never moves
    for index in range(max(len(rows), len(part.rows))):
        found = rows[index] if index < len(rows) else None
        wanted = part.rows[index] if index < len(part.rows) else None
        fitted = fit.bounds[index:index + 2]
        passed = (found is not None and wanted is not None and found.group == wanted.group and len(fitted) == 2
                  and _bound_within(found.minimum, fitted[0]) and _bound_within(found.maximum, fitted[1]))
        report.item("selection_record", name, f"row {index + 1}", passed,
                    f"file {_row_text(found)}, {role} {_row_text(wanted)}, fitted bounds "
                    f"{', '.join(f'{bound:g}' for bound in fitted) or 'none'}")


def _bound_within(found, fitted):
    return found == fitted == 0 or within(found, fitted)


def _row_text(row):
    return "none" if row is None else f"[{row.minimum:g}, {row.maximum:g}) {row.group}"


def _python_pick(rows, area):
    try:
        return select(rows, area), None
    except WireLoadError as error:
        return None, str(error)


def _check_picks(report, library, probes, measurement):
    for (area, wanted), (tcl_group, tcl_error) in zip(probes, measurement.picks):
        group, error = _python_pick(library.wire_loads.rows, area)
        passed = group == wanted and tcl_group == wanted
        values = (f"Python {group or 'error (' + error + ')'}, Tcl {tcl_group or 'error (' + tcl_error + ')'}, "
                  f"record {wanted or 'error (past the last row)'}")
        report.item("selection_pick", library.name, f"area {area:.10g}", passed, values)


def _area_text(area):
    return "unknown" if area is None else f"{area:.10g}"


def _check_designs(report, library, designs, measurement):
    name = library.name
    for design, bound, wanted in designs:
        result = measurement.designs.get(design.name, DesignResult())
        subject = f"design {design.name}"
        if result.unset is not None:
            report.item("selection_unset", name, subject, result.unset.capacitance == 0,
                        f"OpenSTA's wire capacitance before a group is named {result.unset.capacitance:.6g} F")
        expected_area = design.inverters * library.driver_area
        side = "below" if design.name.startswith("below") else "above"
        on_side = result.area is not None and ((result.area < bound) if side == "below" else (result.area > bound))
        area_ok = result.area is not None and abs(result.area - expected_area) <= 1e-9 * expected_area and on_side
        report.item("selection_design", name, subject, result.group == wanted and area_ok,
                    f"{design.inverters} inverters, area {_area_text(result.area)} um2 {side} bound {bound:g}, "
                    f"named {result.group or 'nothing (' + str(result.error) + ')'}, record {wanted}")
        if wanted not in library.wire_loads.names:
            report.item("selection_design_wire", name, subject, False, f"the file has no group {wanted}")
            continue
        expected = evaluate.capacitance(library.wire_loads.group(wanted), design.fanout)
        found = result.wire.capacitance if result.wire else 0.0
        report.compare("selection_design_wire", name, f"{subject} fanout {design.fanout}", found, expected, "F",
                       "OpenSTA", f"{wanted}")


def _check_nets(report, library, fit, measurement):
    name = library.name
    for group in library.wire_loads.groups:
        if group.name in measurement.errors:
            report.item("fanout_length_dcalc", name, group.name, False,
                        f"set_wire_load_model failed: {measurement.errors[group.name]}")
            continue
        fitted = fit.groups.get(group.name)
        if fitted is not None:
            wire = measurement.nets[group.name, 1]
            expected = evaluate.length(fitted, 1) * fitted.resistance
            report.compare("resistance_dcalc", name, f"{group.name} fanout 1", wire.resistance, expected, "ohm",
                           "OpenSTA Rpi", "fanout_length(1) x fitted resistance")
            for fanout, value in sorted(fit.entries[group.name].items()):
                report.compare("fanout_length_dcalc", name, f"{group.name} fanout {fanout}",
                               measurement.nets[group.name, fanout].capacitance, value, "F", "OpenSTA",
                               "fitted entry")
        for fanout in lookup_fanouts(group):
            report.compare("fanout_length_lookup", name, f"{group.name} fanout {fanout}",
                           measurement.nets[group.name, fanout].capacitance, evaluate.capacitance(group, fanout),
                           "F", "OpenSTA", "evaluator")


def check_library(path, fits, role, build, report):
    """Every item of one Liberty file, added to report."""
    try:
        library = read_library(path)
    except GistwireError as error:
        report.unreadable(path, error)
        return
    fit = fits.get(library.name)
    if fit is None:
        report.unreadable(path, f"the fit record has no twin of library {library.name}")
        return
    part = fit.parts[role]
    loads = library.wire_loads

    report.item("mode", library.name, "default_wire_load_mode", loads.mode == MODE,
                f"file {loads.mode}, expected {MODE}")
    if not loads.groups:
        if part.groups:
            report.item("selection_groups", library.name, "groups", False,
                        f"the file has no wire_load group, {role} {', '.join(part.groups)}")
        else:
            report.note(f"{library.name} {path}: no wire_load group is written, and the record's {role} part "
                        f"names none")
        return

    _check_values(report, library, fit, loads.groups)
    _check_selection(report, library, fit, part, role)

    # One OpenSTA run per file carries every net, pick and selection design.
    fanouts = {}
    for group in loads.groups:
        chosen = {1, *lookup_fanouts(group)}
        chosen |= set(fit.entries.get(group.name, {}))
        fanouts[group.name] = sorted(chosen)
    probes = probe_areas(part.rows) if part.rows else []
    folder = Path(build) / RUN_FOLDER / library.name / _slug(path)
    try:
        designs = selection_designs(part.rows, library.driver_area, fit) if part.rows else []
        measurement = measure(library, folder, fanouts, [area for area, _ in probes],
                              [design for design, _, _ in designs])
    except GistwireError as error:
        report.unreadable(path, error)
        return
    _check_nets(report, library, fit, measurement)
    _check_picks(report, library, probes, measurement)
    _check_designs(report, library, designs, measurement)


def _slug(path):
    path = Path(path)
    try:
        parent = path.resolve().parent.relative_to(Path.cwd().resolve())
    except ValueError:
        parent = Path(path.resolve().parent.name)
    return "_".join(parent.parts) or "here"


# COMMAND LINE
def run(liberty_paths, fit_path, role="written", build="build"):
    """Check every Liberty file against the fit record; returns the report."""
    report = Report()
    try:
        fits = read_record(fit_path)
    except GistwireError as error:
        report.unreadable(fit_path, error)
        return report
    for path in liberty_paths:
        check_library(Path(path), fits, role, build, report)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gistwire.wire_load.checks",
                                     description="Check the wire loads of written Liberty files against the fit "
                                                 "record and OpenSTA.")
    parser.add_argument("liberty", nargs="+", type=Path, metavar="LIBERTY", help="written Liberty files")
    parser.add_argument("--fit", type=Path, default=Path("build/wire_load/fit.json"),
                        help="fit record of the wire-load step; default build/wire_load/fit.json")
    parser.add_argument("--build", type=Path, default=Path("build"),
                        help=f"build folder, whose {RUN_FOLDER}/<library>/ holds the OpenSTA runs; default build")
    parser.add_argument("--role", choices=ROLES, default="written",
                        help="the record part the files must match: written (lib/, lib/sample/) or candidates "
                             "(build/wire_load/candidates/); default written")
    arguments = parser.parse_args(argv)

    report = run(arguments.liberty, arguments.fit, arguments.role, arguments.build)
    for line in report.lines:
        print(line)
    print(f"wire_load checks: {'FAIL' if report.failures else 'PASS'} ({report.failures} failed of "
          f"{sum(not line.startswith('NOTE') for line in report.lines)})")
    return 1 if report.failures else 0


if __name__ == "__main__":
    sys.exit(main())
