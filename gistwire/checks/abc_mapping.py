import argparse
import gzip
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import zlib
from dataclasses import dataclass
from pathlib import Path

from ..cells import FunctionError, evaluate
from ..errors import GistwireError
from ..liberty.header import read_statements
from .common import CheckError, text_of

DESIGN = Path(__file__).resolve().parents[2] / "rtl" / "mac.v"
TOP = "mac"
PARAMETER = ("WIDTH", 8)
RUN_FOLDER = Path("checks/abc_mapping")
TIME_LIMIT = 600            # s for one Yosys or ABC run; a run past it fails
SEQUENTIAL_GROUPS = {"ff", "latch", "ff_bank", "latch_bank", "statetable"}
TWO_INPUT_GATES = {         # output over inputs (0, 0), (0, 1), (1, 0), (1, 1)
    (0, 0, 0, 1): "AND2",
    (1, 1, 1, 0): "NAND2",
    (0, 1, 1, 1): "OR2",
    (1, 0, 0, 0): "NOR2",
}
EXIT_PASS, EXIT_FAIL, EXIT_MISS = 0, 1, 2

# ABC prints its aborts to stderr and its errors into the Yosys log; the first kind found is named first
PROBLEMS = [re.compile(pattern, re.M) for pattern in (
    r"Assertion .* failed",
    r"^(ABC: )?Error:",
    r"^(ABC: )?Reading .* has failed",
    r"^(ABC: )?Cannot open",
    r"\bERROR:",
    r"^(ABC: )?\*\* cmd error",
    r"^[ \t]*Aborted\b",
    r"^Warning: ABC: .*(conversion failed|falling back)",
)]
NO_TWO_INPUT_GATE = re.compile(r"Library with only \d+ cell classes cannot be used\.|"
                               r"cannot detect the AND2, NAND2, OR2, and NOR2 gate\.")


@dataclass
class Verdict:
    path: Path
    verdict: str                # PASS, FAIL or MISS
    detail: str
    cells: dict = None          # mapped cell type -> count, None without a netlist

    def line(self):
        count = "no netlist" if self.cells is None else f"{sum(self.cells.values())} cells"
        return f"{self.verdict} {self.path}: {count}; {self.detail}"


# LIBRARY
@dataclass
class LibraryCells:
    names: set
    two_input_gates: dict       # cell -> AND2, NAND2, OR2 or NOR2


def _pins(cell):
    inputs, functions = [], []
    for statement in cell.body or []:
        if statement.kind != "group" or statement.name != "pin":
            continue
        attributes = {item.name: item for item in statement.body or [] if item.kind == "simple"}
        direction = attributes.get("direction")
        direction = text_of(direction.values[0]) if direction is not None and direction.values else None
        function = attributes.get("function")
        for token in statement.values:
            if direction == "input":
                inputs.append(text_of(token))
            elif direction == "output" and function is not None and function.values:
                functions.append(text_of(function.values[0]))
    return inputs, functions


def _gate(cell):
    """AND2, NAND2, OR2 or NOR2 where the cell is one, as ABC's genlib reader looks for them; else None."""
    if any(statement.name in SEQUENTIAL_GROUPS for statement in cell.body or []):
        return None
    inputs, functions = _pins(cell)
    if len(inputs) != 2 or len(functions) != 1:
        return None
    try:
        table = tuple(evaluate(functions[0], dict(zip(inputs, bits)))
                      for bits in ((0, 0), (0, 1), (1, 0), (1, 1)))
    except FunctionError:
        return None
    return TWO_INPUT_GATES.get(table)


def read_cells(path):
    """Cell names and two-input gates of a Liberty file, read by our own parser."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: Liberty file is missing")
    try:
        library = read_statements(path)
    except UnicodeDecodeError as error:
        raise CheckError(f"{path}: not a text file ({error.reason})") from None
    except (gzip.BadGzipFile, EOFError, zlib.error) as error:
        raise CheckError(f"{path}: broken gzip stream ({error})") from None
    if library.name != "library" or library.kind != "group":
        raise CheckError(f"{path}: the file does not open with a library group")
    cells = [statement for statement in library.body or []
             if statement.kind == "group" and statement.name == "cell" and statement.values]
    if not cells:
        raise CheckError(f"{path}: the library has no cell")
    gates = {}
    for cell in cells:
        gate = _gate(cell)
        if gate is not None:
            gates[text_of(cell.values[0])] = gate
    return LibraryCells({text_of(cell.values[0]) for cell in cells}, gates)


# RUNS
def _run(command, folder, output):
    """Run one tool in folder with a fresh TMPDIR; returns exit status and all that it printed.

    Yosys caches each Liberty converted for ABC under TMPDIR by path, and trusts the cache while it is
    no older than the file to the second, so a file rewritten within that second or copied with an older
    time would be mapped from its predecessor. The folder is a short name under /tmp, as abc can hang
    where TMPDIR is long."""
    private = tempfile.mkdtemp(prefix="gw-abc-", dir="/tmp")
    try:
        completed = subprocess.run(command, cwd=folder, env=dict(os.environ, TMPDIR=private),
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace", timeout=TIME_LIMIT)
        status, text = completed.returncode, completed.stdout
    except subprocess.TimeoutExpired as error:
        output.write_text(error.stdout or "")
        raise CheckError(f"{command[0]} did not finish within {TIME_LIMIT} s; see {output}") from None
    finally:
        shutil.rmtree(private, ignore_errors=True)
    output.write_text(text)
    return status, text


def _tool(name):
    found = shutil.which(name)
    if found is None:
        raise CheckError(f"{name} is not on PATH")
    return found


def _problems(text, count=2):
    """The first lines of the first kinds of problem that text holds, up to count of them, joined."""
    lines = []
    for pattern in PROBLEMS:
        match = pattern.search(text)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0].strip()
            if line not in lines:
                lines.append(line)
    return "; ".join(lines[:count])


def _status(status):
    return f"signal {-status}" if status < 0 else f"exit {status}"


def read_with_abc(path, folder):
    """ABC's own Liberty reader alone; returns what it printed, or raises on its failure."""
    script = folder / "read_lib.abc"
    script.write_text(f'read_lib -w "{Path(path).resolve()}"\n')
    status, text = _run([_tool("yosys-abc"), "-s", "-f", script.name], folder, folder / "read_lib.log")
    problem = _problems(text)
    if status != 0 or problem:
        raise CheckError(f"ABC's Liberty reader failed ({_status(status)}): {problem or 'no message'}; "
                         f"see {folder / 'read_lib.log'}")
    return text


def yosys_script(path, stat, netlist):
    liberty = Path(path).resolve()
    name, value = PARAMETER
    return "\n".join([
        f'read_verilog -sv "{DESIGN}"',
        f"chparam -set {name} {value} {TOP}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f'dfflibmap -liberty "{liberty}"',
        f'abc -liberty "{liberty}"',
        "opt_clean",
        f'tee -q -o "{stat}" stat -json',
        f'write_verilog -noattr "{netlist}"',
        "",
    ])


def map_with_yosys(path, folder):
    """Yosys and ABC on the design with the library alone; returns exit status, everything printed and
    the mapped cell counts, or None where Yosys wrote no statistics."""
    stat, netlist, log = folder / "stat.json", folder / "netlist.v", folder / "yosys.log"
    for stale in (stat, netlist, log):
        stale.unlink(missing_ok=True)
    (folder / "map.ys").write_text(yosys_script(path, stat.name, netlist.name))
    status, printed = _run([_tool("yosys"), "-q", "-l", log.name, "-s", "map.ys"], folder, folder / "yosys.out")
    text = (log.read_text(errors="replace") if log.is_file() else "") + printed
    return status, text, _cell_counts(stat)


def _cell_counts(stat):
    if not stat.is_file():
        return None
    try:
        report = json.loads(stat.read_text())
        design = report.get("design") or next(iter(report["modules"].values()))
        return {str(cell): int(count) for cell, count in design["num_cells_by_type"].items()}
    except (ValueError, KeyError, TypeError, StopIteration, AttributeError) as error:
        raise CheckError(f"{stat}: cannot read Yosys's statistics ({error})") from None


# VERDICTS
def judge(path, status, text, cells, library, log=None):
    """The verdict on one mapping run from Yosys's exit status, what it printed and the cells it left."""
    problem = _problems(text)
    if status != 0 or problem:
        where = f"; see {log}" if log else ""
        return Verdict(path, "FAIL", f"Yosys {_status(status)}: {problem or 'no message'}{where}")
    if cells is None:
        return Verdict(path, "FAIL", "Yosys wrote no statistics" + (f"; see {log}" if log else ""))
    generic = sorted(cell for cell in cells if cell.startswith("$"))
    if generic:
        return Verdict(path, "FAIL", "cells left unmapped: " + _counted(cells, generic), cells)
    foreign = sorted(set(cells) - library.names)
    if foreign:
        return Verdict(path, "FAIL", "cells that are not in the library: " + _counted(cells, foreign), cells)
    if not sum(cells.values()):
        return Verdict(path, "FAIL", "the design maps to no cell", cells)
    return Verdict(path, "PASS", "mapped with " + _counted(cells, sorted(cells)), cells)


def _counted(cells, names):
    return ", ".join(f"{name} {cells[name]}" for name in names)


def check_file(path, folder):
    path = Path(path)
    try:
        library = read_cells(path)
        folder.mkdir(parents=True, exist_ok=True)
        if library.two_input_gates:
            status, text, cells = map_with_yosys(path, folder)
            return judge(path, status, text, cells, library, folder / "yosys.log")

        # ABC maps nothing without a two-input gate, so only its Liberty reader can be run on the file
        printed = read_with_abc(path, folder)
        said = NO_TWO_INPUT_GATE.search(printed)
        said = f'ABC: "{said.group()}"' if said else "ABC gave no reason"
        return Verdict(path, "MISS", "not mapped, as the library has no two-input AND, NAND, OR or NOR gate "
                                     f"({said}); ABC's Liberty reader read it without error, which covers the "
                                     "delay tables of its combinational cells and not those of its flops")
    except GistwireError as error:
        return Verdict(path, "FAIL", str(error).removeprefix(f"{path}: "))


def folder_names(paths):
    """One run folder name per file: its stem, with its parent folder's name where stems repeat."""
    stems = [Path(path).stem for path in paths]
    names = [stem if stems.count(stem) == 1 else f"{Path(path).resolve().parent.name}_{stem}"
             for path, stem in zip(paths, stems)]
    return [name if names.count(name) == 1 else f"{name}_{index}" for index, name in enumerate(names, 1)]


def check(paths, build):
    if not DESIGN.is_file():
        raise CheckError(f"{DESIGN}: design to map is missing")
    return [check_file(path, Path(build) / RUN_FOLDER / name) for path, name in zip(paths, folder_names(paths))]


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gistwire.checks.abc_mapping",
        description=f"Map {DESIGN.parent.name}/{DESIGN.name} at {PARAMETER[0]}={PARAMETER[1]} with Yosys's "
                    "dfflibmap and abc -liberty on each Liberty file alone, and fail on any Yosys or ABC error, "
                    "any cell left unmapped or foreign to the file, or a design of no cell.",
        epilog="Exit 0 when every file maps, 1 when any file fails or the check cannot run, and 2 when none "
               "fails but a file has no two-input gate, so that only ABC's Liberty reader could be run on it.")
    parser.add_argument("liberty", nargs="+", type=Path, metavar="LIBERTY", help="Liberty files")
    parser.add_argument("--build", type=Path, default=Path("build"), metavar="BUILD",
                        help=f"folder for the runs, one folder per file under {RUN_FOLDER}/; default build")
    arguments = parser.parse_args(argv)

    try:
        verdicts = check(arguments.liberty, arguments.build)
    except GistwireError as error:
        print(f"abc mapping: cannot run: {error}", file=sys.stderr)
        return EXIT_FAIL
    for verdict in verdicts:
        print(verdict.line())
    failed = [verdict for verdict in verdicts if verdict.verdict == "FAIL"]
    missed = [verdict for verdict in verdicts if verdict.verdict == "MISS"]
    if failed:
        print(f"abc mapping: FAIL ({len(failed)} of {len(verdicts)} files)")
        return EXIT_FAIL
    if missed:
        print(f"abc mapping: MISS ({len(missed)} of {len(verdicts)} files not mapped)")
        return EXIT_MISS
    print("abc mapping: PASS")
    return EXIT_PASS


if __name__ == "__main__":
    sys.exit(main())
