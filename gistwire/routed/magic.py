"""Magic's hierarchical extraction of a routed block with the cells' real layouts from the kit.

The cells come from the kit's GDS, so each wire sees the li1, poly and rails under it (R23). The
technology LEF gives the vias that the DEF names, and DEF nets become labels, so each routed net's
top-level node carries its name. Coupling is on and resistance is off."""

import os
import re
import subprocess
from pathlib import Path

from ..errors import GistwireError
from ..layer_rc.extract import magic_binary, magicrc
from ..kits import pdk_root

MARK = "gistwire:"
# a DEF or LEF line that Magic could not read, such as a via it does not know
READ_ERROR = re.compile(r"^(DEF|LEF) read, Line \d+ \((Error|Warning)\)")


class MagicError(GistwireError):
    pass


def extract_script(cell_gds, tech_lef, def_path, top, flat=False):
    # the flat copy is the second reading of the same layout, against which the hierarchical one is held
    flatten = [f"flatten {top}_flat", f"load {top}_flat"] if flat else []
    return "\n".join([
        f'puts "{MARK} begin [::tcl::clock::milliseconds]"',
        "gds readonly true",
        "gds rescale false",
        f"gds read {{{cell_gds}}}",
        f"lef read {{{tech_lef}}}",
        f"def read {{{def_path}}} -labels",
        f"load {top}",
        *flatten,
        "extract style ngspice()",
        "extract do coupling",
        "extract no resistance",
        "extract all",
        f'puts "{MARK} end [::tcl::clock::milliseconds]"',
        "quit -noprompt",
    ]) + "\n"


def run_magic(folder, script, name):
    """Run a Magic script in folder with the kit's start-up file; returns the seconds between its marks.

    A crash, a script that stops before its end mark, or a DEF or LEF line that Magic could not read
    stops the study naming the block."""
    folder = Path(folder)
    (folder / "magic.tcl").write_text(script)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()))
    with open(folder / "magic.log", "w") as log, open(os.devnull) as nothing:
        completed = subprocess.run([magic_binary(), "-dnull", "-noconsole", "-rcfile", str(magicrc()), "magic.tcl"],
                                   cwd=folder, stdin=nothing, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (folder / "magic.log").read_text(errors="replace")
    unread = [line for line in text.splitlines() if READ_ERROR.match(line)]
    if unread:
        raise MagicError(f"{name}: Magic could not read {len(unread)} lines of its input, the first: {unread[0]!r}; "
                         f"see {folder / 'magic.log'}")
    marks = re.findall(rf"^{MARK} (begin|end) (\d+)$", text, re.M)
    if [kind for kind, _ in marks] != ["begin", "end"]:
        state = "crashed" if completed.returncode != 0 else "stopped on a script error"
        raise MagicError(f"{name}: Magic {state} before the end of its script (exit status {completed.returncode}); "
                         f"see {folder / 'magic.log'}")
    if completed.returncode != 0:
        raise MagicError(f"{name}: Magic exited with status {completed.returncode}; see {folder / 'magic.log'}")
    return (int(marks[1][1]) - int(marks[0][1])) / 1000


def extract_block(name, cell_gds, tech_lef, def_path, top, folder, flat=False):
    """Extract a routed DEF into folder, or a flattened copy of it; returns (path of the top .ext, seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.ext"):
        stale.unlink()
    for path in (cell_gds, tech_lef, def_path):
        if not Path(path).is_file():
            raise MagicError(f"{name}: {path} is missing")
    seconds = run_magic(folder, extract_script(Path(cell_gds).resolve(), Path(tech_lef).resolve(),
                                               Path(def_path).resolve(), top, flat), name)
    ext = folder / (f"{top}_flat.ext" if flat else f"{top}.ext")
    if not ext.is_file():
        raise MagicError(f"{name}: Magic wrote no {ext.name}; see {folder / 'magic.log'}")
    return ext, seconds
