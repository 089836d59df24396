import fnmatch
import functools
import gzip
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from pathlib import Path

from ..errors import GistwireError
from ..lef import macro_areas
from .designs import CORNER

# Cells that are not for logic, by group. ABC and dfflibmap take every cell of the
# Liberty whose function fits unless told otherwise, and ABC was seen using
# lpflow_isobufsrc_1 and lpflow_inputiso1p_1 as AND gates.
DONT_USE = {
    "tap, fill, decap and antenna-diode cells have no logic function": (
        "tap*", "fill*", "decap*", "lpflow_decapkapwr_*", "diode_*"),
    "probe cells carry metal on every layer for probing": ("probe_p_*", "probec_p_*"),
    "isolation, level-shifter, keep-alive and bleeder cells belong to multi-supply designs": (
        "lpflow_*", "inputiso*", "isobufsrc*"),
    "clock gates are inserted by clock gating, not mapped from logic": ("dlclkp_*", "sdlclkp_*"),
    "clock-tree buffers, inverters and muxes are kept for clock trees": (
        "clkbuf_*", "clkinv_*", "clkinvlp_*", "clkdlybuf*", "clkmux2_*"),
    "delay cells are for hold fixing": ("dlygate*", "dlymetal*"),
    "scan flops are for test insertion": ("sdf*", "sedf*"),
    "tri-state drivers need a bus that these designs do not have": ("ebufn_*", "einvn_*", "einvp_*", "muxb*"),
    "the spare-cell macro is a group of unconnected gates": ("macro_sparecell",),
}

# constants map to one tie cell per constant bit, as there is no repair of tie fanout later
TIE_CELL = "conb_1"

# a cell whose Liberty area and LEF size differ by more than this is not mapped
AREA_LIMIT = 0.01


class SynthesisError(GistwireError):
    pass


def kit_liberty(kit, build):
    """The kit Liberty at the typical corner, unpacked into build/kit/ when it is gzipped."""
    source = kit.liberty_path(CORNER)
    if not source.is_file():
        raise SynthesisError(f"{source}: kit Liberty of {kit.library} at {CORNER} is missing")
    if source.suffix != ".gz":
        return source
    target = (Path(build) / "kit" / source.name[:-len(".gz")]).resolve()
    if not target.is_file() or target.stat().st_mtime < source.stat().st_mtime:
        target.parent.mkdir(parents=True, exist_ok=True)
        # a file of this process's own, renamed into place whole, so a reader never sees half of it
        with tempfile.NamedTemporaryFile(dir=target.parent, prefix=target.name, delete=False) as unpacked:
            with gzip.open(source, "rb") as packed:
                shutil.copyfileobj(packed, unpacked)
        Path(unpacked.name).replace(target)
    return target


def liberty_cells(liberty):
    """Area and output pins of every cell, from a line scan of the Liberty."""
    cells, cell, pin = {}, None, None
    for line in Path(liberty).read_text().splitlines():
        match = re.match(r'^\s*(cell|pin)\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', line)
        if match and match.group(1) == "cell":
            cell, pin = match.group(2), None
            cells[cell] = {"area": None, "outputs": set()}
        elif match and cell:
            pin = match.group(2)
        elif cell and re.match(r"^\s*area\s*:", line) and cells[cell]["area"] is None:
            cells[cell]["area"] = float(re.search(r":\s*([0-9.eE+-]+)", line).group(1))
        elif cell and pin and re.match(r'^\s*direction\s*:\s*"?output"?\s*;', line):
            cells[cell]["outputs"].add(pin)
    if not cells:
        raise SynthesisError(f"{liberty}: no cell found")
    return cells


def dont_use(kit, cells):
    """Every cell of the Liberty that falls into a group of DONT_USE, as (cell, reason)."""
    excluded = []
    for cell in cells:
        suffix = cell[len(kit.prefix):] if cell.startswith(kit.prefix) else cell
        for reason, patterns in DONT_USE.items():
            if any(fnmatch.fnmatchcase(suffix, pattern) for pattern in patterns):
                excluded.append((cell, reason))
                break
    return excluded


def area_mismatches(cells, lef_areas):
    """Cells that the placer would not see at their Liberty area, as (cell, reason).

    The hdll Liberty gives 24 cells far less area than their layout (nand2_12 has 3.75 um2
    against 32.5 um2), so ABC picked them for area and the block area was understated."""
    excluded = []
    for cell, info in cells.items():
        if cell not in lef_areas:
            excluded.append((cell, "the cell LEF has no layout of it"))
        elif info["area"] is None or abs(info["area"] / lef_areas[cell] - 1) > AREA_LIMIT:
            excluded.append((cell, f"its Liberty area {info['area']} um2 differs from its LEF size "
                                   f"{lef_areas[cell]:.4f} um2 by more than {AREA_LIMIT:.0%}"))
    return excluded


_logic_lock = threading.Lock()


def logic_cells(kit, liberty):
    """The Liberty's cells and those left out of mapping, with the reason, read once per kit and file."""
    with _logic_lock:
        return _logic_cells(kit, str(liberty))


@functools.lru_cache(maxsize=None)
def _logic_cells(kit, liberty):
    cells = liberty_cells(liberty)
    excluded = dont_use(kit, cells)
    grouped = {cell for cell, _ in excluded}
    excluded += [item for item in area_mismatches(cells, macro_areas(kit.cell_lef_path)) if item[0] not in grouped]
    return cells, excluded


# Ports are split into single bits before the last clean. Otherwise a flop's own wire keeps the
# name of a net that also drives an output bus, and the netlist joins the two with an assign.
def yosys_script(block, liberty, excluded, netlist, simulation):
    tie = block.kit.prefix + TIE_CELL
    flags = " ".join(f"-dont_use {cell}" for cell, _ in excluded)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_verilog -sv {block.source}",
        f"chparam -set {block.parameter} {block.size} {block.design}",
        f"hierarchy -check -top {block.design}",
        "proc",
        "flatten",
        "check -assert",
        f"synth -top {block.design} -flatten",
        f"dfflibmap -liberty {liberty} {flags}",
        "opt",
        f"abc -liberty {liberty} {flags}",
        "opt_clean",
        f"hilomap -hicell {tie} HI -locell {tie} LO",
        "opt_clean",
        f"write_verilog -noattr -noexpr -nohex -nodec {simulation}",
        "splitnets -ports",
        "opt_clean -purge",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
        "",
    ])


def synthesise(block, folder, build):
    """Yosys and ABC against the kit Liberty; returns the netlist, its copy with whole ports for the
    testbench, and Yosys's wall time."""
    if not block.source.is_file():
        raise SynthesisError(f"{block.design} {block.size} on {block.twin}: design file {block.source} is missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    liberty = kit_liberty(block.kit, build)
    cells, excluded = logic_cells(block.kit, liberty)
    (folder / "dont_use.txt").write_text("".join(f"{cell} {reason}\n" for cell, reason in excluded))
    netlist = folder / "netlist.v"
    simulation = folder / "simulation.v"
    for path in (netlist, simulation):
        path.unlink(missing_ok=True)
    script = folder / "synth.ys"
    script.write_text(yosys_script(block, liberty, excluded, netlist, simulation))

    seconds = run_yosys(f"{block.design} {block.size} on {block.twin}", script, folder / "synth.log")
    removed = {cell for cell, _ in excluded}
    check_netlist(block, netlist, {cell: info["outputs"] for cell, info in cells.items() if cell not in removed})
    if not simulation.is_file():
        raise SynthesisError(f"{block.design} {block.size} on {block.twin}: Yosys wrote no {simulation}")
    return netlist, simulation, seconds


def run_yosys(where, script, log_path, error=SynthesisError):
    """Yosys on one script in its own folder; returns the wall time. An error line or a wire without
    a driver raises error, naming where."""
    script, log_path = Path(script), Path(log_path)
    # Yosys's abc can hang where TERM is dumb and TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp")
    started = time.monotonic()
    result = subprocess.run(["yosys", "-q", "-l", str(log_path), str(script)],
                            capture_output=True, text=True, cwd=script.parent, env=environment)
    seconds = time.monotonic() - started
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    errors = [line for line in (log + result.stderr).splitlines() if re.search(r"\bERROR:", line)]
    undriven = re.findall(r"^Warning: Wire \S+?\.\\?(.+?) is used but has no driver\.$", log, re.M)
    if undriven:
        raise error(f"{where}: wires without a driver: {', '.join(undriven[:10])}; see {log_path}")
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise error(f"{where}: Yosys failed (exit {result.returncode}): {detail}; see {log_path}")
    return seconds


INSTANCE_PATTERN = re.compile(r"^\s*(\\?\S+)\s+(\\?\S+)\s*\((.*?)\);", re.M | re.S)
CONNECTION_PATTERN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
PORT_PATTERN = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\\?\S+?)\s*;", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule", "reg"}


def check_netlist(block, netlist, allowed):
    """The written netlist holds only allowed kit cells, and an output pin drives every output port bit.

    allowed maps each cell that may be used to the names of its output pins."""
    where = f"{block.design} {block.size} on {block.twin}"
    if not Path(netlist).is_file():
        raise SynthesisError(f"{where}: Yosys wrote no netlist {netlist}")
    text = Path(netlist).read_text()
    instances = [(cell, body) for cell, _, body in INSTANCE_PATTERN.findall(text) if cell not in KEYWORDS]
    types = {cell for cell, _ in instances}
    generic = sorted(cell for cell in types if cell.startswith("\\$") or cell.startswith("$"))
    if generic:
        raise SynthesisError(f"{where}: synthesis left generic cells {', '.join(generic)}")
    foreign = sorted(types - set(allowed))
    if foreign:
        raise SynthesisError(f"{where}: the netlist holds cells outside the kit's logic cells: "
                             f"{', '.join(foreign[:10])}")
    unknown = re.findall(r"^\s*assign\s+(\S+(?:\s*\[\d+\])?)\s*=\s*\d*'[bh]x\s*;", text, re.M)
    if unknown:
        raise SynthesisError(f"{where}: output ports without a driver: {', '.join(unknown[:10])}")
    if re.search(r"^\s*assign\b", text, re.M):
        raise SynthesisError(f"{where}: the netlist has an assign statement, which joins two ports or a "
                             f"port to a constant without a cell")
    if not types:
        raise SynthesisError(f"{where}: the netlist holds no cell")

    driven = {_bit(net) for cell, body in instances for pin, net in CONNECTION_PATTERN.findall(body)
              if pin in allowed[cell]}
    undriven = []
    for direction, msb, lsb, name in PORT_PATTERN.findall(text):
        if direction != "output":
            continue
        plain = name.lstrip("\\")
        bits = [plain] if msb == "" else [f"{plain}[{bit}]" for bit in
                                           range(min(int(msb), int(lsb)), max(int(msb), int(lsb)) + 1)]
        undriven += [bit for bit in bits if bit not in driven]
    if undriven:
        raise SynthesisError(f"{where}: output ports without a driver: {', '.join(undriven[:10])}")


def _bit(net):
    """One spelling of a connected net: an escaped name loses its backslash, a bus index its spaces."""
    return re.sub(r"\s+", "", net.lstrip("\\"))
