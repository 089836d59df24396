import re
from dataclasses import dataclass
from pathlib import Path

from .. import kits
from ..errors import GistwireError
from ..nets import estimator, spef
from ..nets.place_route import RC_FILE, run_openroad, run_script, script_values
from ..nets.simulate import run_testbench
from ..nets.synthesis import INSTANCE_PATTERN, KEYWORDS, check_netlist, liberty_cells, run_yosys

RTL = Path(__file__).resolve().parents[2] / "rtl"
TESTBENCHES = Path(__file__).resolve().parents[2] / "tests" / "cases"
TCL = Path(__file__).with_name("place_route.tcl")

PERIOD_NS = 10.0
CLOCK_SLEW_NS = 0.1     # the ideal clock's transition, inside every table's slew range
REPAIR_MARGIN = 20      # percent kept below max_capacitance and max_transition by repair_design
BUFFER = "buf_8"

# role and size parameter of the path check's own design and the held-out crc_alu
DESIGNS = {
    "pathcheck": ("own", "WIDTH"),
    "crc_alu": ("held out", "WIDTH"),
}


class FlowError(GistwireError):
    pass


@dataclass(frozen=True)
class PathBlock:
    design: str
    size: int
    twin: str
    liberty: Path       # the written library the block is mapped with

    @property
    def name(self):
        return f"{self.design}_{self.size}_{self.twin}"

    @property
    def kit(self):
        return kits.find_kit(self.twin)

    @property
    def role(self):
        return DESIGNS[self.design][0]

    @property
    def source(self):
        return RTL / f"{self.design}.v"


# MAPPING
# Reset-to-one flops become dfrtp_1 between inverters, because the library has no other flop.
# Modules kept apart through ABC, such as pathcheck's inverters, are flattened after it.
def yosys_script(block, netlist, simulation, delay_ps):
    liberty = Path(block.liberty).resolve()
    parameter = DESIGNS[block.design][1]
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_verilog -sv {block.source}",
        f"chparam -set {parameter} {block.size} {block.design}",
        f"hierarchy -check -top {block.design}",
        "proc",
        "flatten",
        "check -assert",
        f"synth -top {block.design} -flatten",
        "dfflegalize -cell $_DFF_PN0_ 01",
        f"dfflibmap -liberty {liberty}",
        "opt",
        f"abc -liberty {liberty} -D {delay_ps:g}",
        "setattr -mod -unset keep_hierarchy",
        "flatten",
        "opt_clean",
        f"write_verilog -noattr -noexpr -nohex -nodec {simulation}",
        "splitnets -ports",
        "opt_clean -purge",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
        "",
    ])


def map_block(block, folder):
    """Yosys and ABC against the written library alone; returns the netlist and its whole-port copy."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not block.source.is_file():
        raise FlowError(f"{block.name}: design file {block.source} is missing")
    if not Path(block.liberty).is_file():
        raise FlowError(f"{block.name}: written library {block.liberty} is missing")
    netlist, simulation = folder / "mapped.v", folder / "simulation.v"
    for path in (netlist, simulation):
        path.unlink(missing_ok=True)
    script = folder / "map.ys"
    script.write_text(yosys_script(block, netlist, simulation, PERIOD_NS * 1000))
    run_yosys(block.name, script, folder / "map.log", FlowError)
    cells = liberty_cells(block.liberty)
    check_netlist(block, netlist, {cell: info["outputs"] for cell, info in cells.items()})
    check_constants(block, netlist)
    return netlist, simulation


def check_constants(block, netlist):
    """No cell pin may be tied to a constant, because the library has no tie cell."""
    text = Path(netlist).read_text()
    tied = sum(len(re.findall(r"\(\s*\d*'[bh][01xz]+\s*\)", body))
               for cell, _, body in INSTANCE_PATTERN.findall(text) if cell not in KEYWORDS)
    if tied:
        raise FlowError(f"{block.name}: the mapped netlist ties {tied} cell pins to a constant, and the "
                        f"library has no tie cell")


def cell_counts(netlist):
    counts = {}
    for cell, _, _ in INSTANCE_PATTERN.findall(Path(netlist).read_text()):
        if cell not in KEYWORDS:
            counts[cell] = counts.get(cell, 0) + 1
    return counts


def gate_level(block, simulation, folder):
    """The design's own testbench on the mapped netlist with the kit's functional cell models."""
    models = block.kit.verilog_path
    sources = [TESTBENCHES / f"tb_{block.design}.v", simulation, models.with_name("primitives.v"), models]
    return run_testbench(block.design, block.size, sources, folder,
                         defines=("GATE_LEVEL", "FUNCTIONAL", "UNIT_DELAY=#1"))


# PLACEMENT, REPAIR AND GLOBAL ROUTE
def run_values(block, netlist, folder):
    values = script_values(block, netlist, Path(block.liberty).resolve(), folder)
    del values["lengths"]
    values.update({"period": PERIOD_NS, "clock_slew": CLOCK_SLEW_NS, "margin": REPAIR_MARGIN,
                   "buffer_cell": block.kit.cell_name(BUFFER), "repaired": Path(folder) / "repaired.v"})
    return values


def place_route(block, netlist, folder):
    """OpenROAD on one thread; returns the repaired netlist, the whole SPEF, the buffer count and the time."""
    folder = Path(folder).resolve()
    (folder / "whole.spef").unlink(missing_ok=True)
    seconds, log = run_openroad(block, run_script(run_values(block, netlist, folder), TCL), folder,
                                ("raw.spef", "repaired.v"))
    buffers = re.findall(r"^gistwire: buffers (\d+)$", log, re.M)
    if len(buffers) != 1:
        raise FlowError(f"{block.name}: OpenROAD printed no buffer count; see {folder / 'openroad.log'}")

    capacitance = estimator.layer_capacitance(RC_FILE)
    halves = estimator.stub_halves(log, estimator.routing_layers(block.kit.tech_lef_path), capacitance)
    spef.write_whole_spef(folder / "raw.spef", folder / "whole.spef", halves, estimator.resolution(capacitance))
    return folder / "repaired.v", folder / "whole.spef", int(buffers[0]), seconds
