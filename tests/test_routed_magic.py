import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from gistwire.kits import find_kit
from gistwire.routed.ext import ExtError, read_ext, wire_capacitance
from gistwire.routed.magic import MARK, run_magic

CASES = Path(__file__).parent / "cases"
MAGIC_UNIT = 0.005      # um per internal unit at magscale 1 2

# met1 in the ngspice() extract style of sky130A.tech
SIDEWALL = 44.0         # aF/um, divided by spacing plus SIDEWALL_OFFSET
SIDEWALL_OFFSET = 0.25  # um
AREA = 25.78            # aF/um2 to substrate
PERIMETER = 40.57       # aF/um to substrate
OVER_LI1 = 114.20       # aF/um2 to li1 below
LI1 = (67, 20)


def _layout(name):
    """Rectangles per layer and the placed cells of a committed .mag, in um."""
    rectangles, uses, layer, cell = {}, [], None, None
    for line in (CASES / f"{name}.mag").read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "<<":
            layer = fields[1]
        elif fields[0] == "rect":
            rectangles.setdefault(layer, []).append(tuple(int(value) * MAGIC_UNIT for value in fields[1:5]))
        elif fields[0] == "use":
            cell = fields[1]
        elif fields[0] == "transform":
            uses.append((cell, int(fields[3]) * MAGIC_UNIT, int(fields[6]) * MAGIC_UNIT))
    return rectangles, uses


def _extract(folder, names, cell_gds=None):
    for name in names:
        shutil.copy(CASES / f"{name}.mag", folder)
    lines = [f'puts "{MARK} begin [::tcl::clock::milliseconds]"']
    if cell_gds is not None:
        lines += ["gds readonly true", "gds rescale false", f"gds read {{{cell_gds}}}"]
    lines += ["extract style ngspice()", "extract do coupling", "extract no resistance"]
    for name in names:
        lines += [f"load {name}", "extract all"]
    lines += [f'puts "{MARK} end [::tcl::clock::milliseconds]"', "quit -noprompt"]
    run_magic(folder, "\n".join(lines) + "\n", names[0])
    return {name: folder / f"{name}.ext" for name in names}


def _garbled(tmp_path, source, text):
    path = tmp_path / source.name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    return _extract(tmp_path_factory.mktemp("pair"), ["routed_pair"])["routed_pair"]


@pytest.fixture(scope="module")
def row(tmp_path_factory):
    cell_gds = find_kit("hd").cell_gds_path
    # The kit's start-up file puts its mag folder on Magic's search path, so without the GDS
    # Magic would quietly take the cells from there; stop on a missing GDS instead.
    if not cell_gds.is_file():
        pytest.fail(f"{cell_gds} is missing")
    return _extract(tmp_path_factory.mktemp("row"), ["routed_row", "routed_row_wire"], cell_gds)


# TWO PARALLEL WIRES
def test_pair_against_the_tech_file(pair):
    first, second = sorted(_layout("routed_pair")[0]["metal1"], key=lambda box: box[1])
    length, width, spacing = first[2] - first[0], first[3] - first[1], second[1] - first[3]
    coupling = SIDEWALL / (spacing + SIDEWALL_OFFSET) * length * 1e-18
    # the facing sides shield each other's fringe, so each wire keeps one long side and both ends
    node = (AREA * width * length + PERIMETER * (length + 2 * width)) * 1e-18

    result = wire_capacitance(read_ext(pair), {"A", "B"}, "routed_pair")
    for net in ("A", "B"):
        assert result[net].to_nets == pytest.approx(coupling, rel=0.01, abs=0)
        assert result[net].to_cells == 0.0
        assert result[net].total == pytest.approx(node + coupling, rel=0.03, abs=0)


def test_number_replaced_by_text(tmp_path, pair):
    text, count = re.subn(r'^(cap "A" "B") \S+', r"\1 plenty", pair.read_text(), flags=re.M)
    assert count == 1
    with pytest.raises(ExtError, match=r":\d+: 'plenty' is not a number in 'cap"):
        read_ext(_garbled(tmp_path, pair, text))


def test_file_cut_before_its_scale_line(tmp_path, pair):
    text = pair.read_text()
    cut = text[:text.index("\nscale ") + 1]
    with pytest.raises(ExtError, match="no scale line, so the file is not a Magic .ext file or was cut short"):
        read_ext(_garbled(tmp_path, pair, cut))


def test_unknown_keyword(tmp_path, pair):
    text = pair.read_text().replace('\ncap "A" "B"', '\ncoupling "A" "B" 1.0\ncap "A" "B"', 1)
    with pytest.raises(ExtError, match=r":\d+: unknown keyword 'coupling'"):
        read_ext(_garbled(tmp_path, pair, text))


def test_net_the_layout_does_not_hold(pair):
    with pytest.raises(ExtError, match="routed_pair: Magic gave back no node for 1 nets, among them C, in "):
        wire_capacitance(read_ext(pair), {"A", "C"}, "routed_pair")


# ONE WIRE OVER A ROW OF CELLS
def _li1_under_the_wire():
    """um2 of the placed cells' li1 that the wire covers, from the kit's GDS."""
    rectangles, uses = _layout("routed_row")
    layout = db.Layout()
    layout.read(str(find_kit("hd").cell_gds_path))
    li1 = layout.layer(*LI1)
    placed = db.Region()
    for cell, x, y in uses:
        shapes = db.Region(layout.cell(cell).begin_shapes_rec(li1))
        placed += shapes.moved(round(x / layout.dbu), round(y / layout.dbu))
    (left, bottom, right, top), = rectangles["metal1"]
    wire = db.Region(db.Box(*(round(value / layout.dbu) for value in (left, bottom, right, top))))
    return (placed.merged() & wire).area() * layout.dbu ** 2


def test_wire_reads_more_over_the_cells(row):
    assert _layout("routed_row")[0]["metal1"] == _layout("routed_row_wire")[0]["metal1"]
    with_cells = read_ext(row["routed_row"])
    assert len(with_cells.uses) == 10

    over = wire_capacitance(with_cells, {"W"}, "routed_row")["W"]
    alone = wire_capacitance(read_ext(row["routed_row_wire"]), {"W"}, "routed_row_wire")["W"]
    assert alone.to_cells == 0.0
    assert over.to_cells > 0.0
    assert over.total > alone.total


# Only an AssertionError counts as the expected failure, so a missing Magic or GDS still fails.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "Magic reads 7486 aF with the cells and 2740 aF alone, 4746 aF more, where the 2.17 um2 of li1 under "
    "the wire gives 192 aF by hand (24.7 times); 2375 aF of the difference is sidewall coupling to the "
    "rails, the rest goes to the li1 and poly nodes, and the wire's node line keeps its unshielded 2740 aF"))
def test_wire_over_the_cells_against_the_li1_under_it(row):
    over = wire_capacitance(read_ext(row["routed_row"]), {"W"}, "routed_row")["W"]
    alone = wire_capacitance(read_ext(row["routed_row_wire"]), {"W"}, "routed_row_wire")["W"]
    hand = _li1_under_the_wire() * (OVER_LI1 - AREA) * 1e-18
    assert over.total - alone.total == pytest.approx(hand, rel=0.3, abs=0)
