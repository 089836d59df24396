import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kits
from ..errors import GistwireError
from ..liberty.header import check_corner, read_header, read_statements
from ..spice.runner import SPICEINIT, ngspice_binary, worker_count

LIBRARY_PREFIX = "gistwire_"


class CheckError(GistwireError):
    pass


# WRITTEN LIBRARY
def text_of(token):
    return token.text[1:-1] if token.kind == "string" else token.text


def open_library(path):
    """Header, kit, corner and parsed statements of a Liberty file named gistwire_<kit library>__<corner>."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: Liberty file is missing")
    header = read_header(path)
    name = header.library
    kit_library, _, corner_name = name.removeprefix(LIBRARY_PREFIX).partition("__")
    if not name.startswith(LIBRARY_PREFIX) or not corner_name:
        raise CheckError(f"{path}: library {name!r} is not named {LIBRARY_PREFIX}<kit library>__<corner>")
    kit = kits.find_kit(kit_library)
    corner = kits.find_corner(corner_name)
    check_corner(header, corner, path)
    return header, kit, corner, read_statements(path)


def subcircuit_ports(netlist, cell):
    """Ports of one .subckt of a SPICE netlist, continuation lines joined."""
    words = None
    with open(netlist) as stream:
        for line in stream:
            if words is not None:
                if line.startswith("+"):
                    words += line[1:].split()
                    continue
                break
            parts = line.split()
            if len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1] == cell:
                words = parts[2:]
    if words is None:
        raise CheckError(f"{netlist} has no subcircuit {cell}")
    return [word for word in words if "=" not in word]


# DECKS
def run_ngspice(folder, text):
    """Write a deck into its own folder and run it in batch; returns ngspice's output and exit status."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    log = folder / "deck.log"
    log.unlink(missing_ok=True)
    completed = subprocess.run([ngspice_binary(), "-b", "deck.sp", "-o", log.name], cwd=folder,
                               env=dict(os.environ, OMP_NUM_THREADS="1"), stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    return completed.stdout, completed.returncode


def run_each(items, work):
    """Run work on every item, one ngspice at a time per core."""
    with ThreadPoolExecutor(max_workers=worker_count()) as pool:
        list(pool.map(work, items))


# COMMAND LINE
def parser_for(name, description, run_folder):
    """The command line every check takes: written Liberty files and the build folder."""
    parser = argparse.ArgumentParser(prog=f"python3 -m gistwire.checks.{name}", description=description)
    parser.add_argument("liberty", nargs="+", type=Path, metavar="LIBERTY", help="written Liberty files")
    parser.add_argument("--build", type=Path, default=Path("build"), metavar="BUILD",
                        help=f"folder for converted netlists and, under {run_folder}/, the run folders; "
                             "default build")
    return parser


def finish(label, run):
    """Run a check, print its report and every failure, and return the exit status."""
    try:
        kits.check_environment()
        report, failures = run()
    except GistwireError as error:
        print(f"{label}: cannot run: {error}", file=sys.stderr)
        return 1
    if report:
        print(report)
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"{label}: " + ("FAIL" if failures else "PASS"))
    return 1 if failures else 0


def main(name, description, run_folder, check, argv=None):
    """Parse the files and the build folder, run the check, print its report and every failure."""
    arguments = parser_for(name, description, run_folder).parse_args(argv)
    return finish(name.replace("_", " "), lambda: check(arguments.liberty, arguments.build))
