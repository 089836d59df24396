import os
from dataclasses import dataclass
from pathlib import Path

from .errors import GistwireError


class KitError(GistwireError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    magic_style: str
    built: bool


@dataclass(frozen=True)
class Kit:
    key: str            # twin key used on the command line (hd, hdll)
    signoff_kit: str    # kit name that signoff knows
    library: str
    netlist_format: str  # spice: the cells copied out by gistwire.spice.netlist; cdl: converted by it

    @property
    def prefix(self):
        return self.library + "__"

    def cell_name(self, twin):
        return self.prefix + find_twin(twin)

    def liberty_path(self, corner):
        corner = find_corner(corner).name
        if self.key == "hd":
            return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"
        return pdk_root() / "sky130_fd_sc_hdll/nldm" / f"sky130_fd_sc_hdll__{corner}.lib.gz"

    @property
    def netlist_path(self):
        if self.key == "hd":
            return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        return pdk_root() / "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"

    @property
    def cell_lef_path(self):
        if self.key == "hd":
            return flow_home() / "platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef"
        return pdk_root() / "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef"

    @property
    def tech_lef_path(self):
        # hdll places on the unithd site of the hd technology LEF
        return flow_home() / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"

    @property
    def cell_gds_path(self):
        """The cells' layouts, which Magic reads under a routed block (R23)."""
        if self.key == "hd":
            return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
        return pdk_root() / "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds"

    @property
    def verilog_path(self):
        if self.key == "hd":
            return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"
        return pdk_root() / "sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v"


KITS = {
    "hd": Kit("hd", "sky130hd", "sky130_fd_sc_hd", "spice"),
    "hdll": Kit("hdll", "sky130hdll", "sky130_fd_sc_hdll", "cdl"),
}

# twin key -> cell suffix; every name exists in both sky130 libraries, so no swap is needed
TWINS = ("inv_2", "nand3_1", "a21oi_2", "mux2_1", "buf_8", "dfrtp_1", "nand2_1")

# cells whose characterisation is built so far
BUILT_CELLS = ("inv_2", "buf_8", "nand2_1", "nand3_1", "a21oi_2", "mux2_1", "dfrtp_1")

# CI rebuilds this sample and signoff compares it with lib/sample/
SAMPLE_CELLS = ("inv_2", "a21oi_2", "dfrtp_1")

CORNERS = (
    Corner("tt_025C_1v80", "tt", 1.80, 25.0, "ngspice()", True),
    Corner("ss_n40C_1v44", "ss", 1.44, -40.0, "ngspice(hrhc)", False),
    Corner("ff_100C_1v95", "ff", 1.95, 100.0, "ngspice(lrlc)", False),
)


def pdk_root():
    return Path(_environment("PDK_ROOT", "the folder holding sky130A and sky130_fd_sc_hdll"))


def flow_home():
    return Path(_environment("FLOW_HOME", "the OpenROAD flow scripts, whose platforms/sky130hd holds the hd LEF"))


def _environment(name, meaning):
    value = os.environ.get(name)
    if not value:
        raise KitError(f"{name} is not set; it must point at {meaning}")
    return value


def check_environment():
    for name, folder in (("PDK_ROOT", pdk_root()), ("FLOW_HOME", flow_home())):
        if not folder.is_dir():
            raise KitError(f"{name}={folder} is not a folder")


def find_kit(name):
    """Accept a twin key (hd), a library name (sky130_fd_sc_hd) or signoff's kit name (sky130hd)."""
    for kit in KITS.values():
        if name in (kit.key, kit.library, kit.signoff_kit):
            return kit
    known = ", ".join(f"{k.key} ({k.library}, {k.signoff_kit})" for k in KITS.values())
    raise KitError(f"unknown kit or library {name!r}; known: {known}")


def find_twin(twin):
    if twin not in TWINS:
        raise KitError(f"unknown cell {twin!r}; known cells: {', '.join(TWINS)}")
    return twin


def find_corner(name):
    for corner in CORNERS:
        if corner.name == name:
            return corner
    known = ", ".join(c.name for c in CORNERS)
    raise KitError(f"unknown corner {name!r}; known corners: {known}")


def model_section(corner):
    """Parameter lines and model files of the corner's section of libs.tech/combined.

    The files are included directly, because `.lib sky130.lib.spice tt` takes
    9 to 10 s to load where the same files included take about 0.5 s.
    """
    process = find_corner(corner).process
    library = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise KitError(f"model library {library} is missing")
    params, includes, inside = [], [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == process
        elif keyword == ".endl":
            if inside:
                break
        elif inside and keyword == ".param":
            params.append(" ".join(words[1:]))
        elif inside and keyword == ".include":
            path = library.parent / words[1].strip("\"'")
            if not path.is_file():
                raise KitError(f"model file {path} named by section {process} is missing")
            includes.append(path)
    if not includes:
        raise KitError(f"no section {process} in {library}")
    return params, includes
