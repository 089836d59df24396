import json

import pytest

from gistwire import build, kits
from gistwire.liberty.wire_load import read_wire_loads
from gistwire.nets.table import NetRow, write_rows
from gistwire.wire_load import run
from gistwire.wire_load.model import WireLoadError
from test_liberty_wire_load import INVERTER_AREA, TT, kit_header
from test_writer import inverter

LIBRARY = "gistwire_sky130_fd_sc_hd__tt_025C_1v80"
TRAINING = {("mac", 8): 3000.0, ("uart_fifo", 8): 5000.0, ("mac", 16): 10000.0, ("uart_fifo", 16): 12000.0,
            ("mac", 24): 30000.0, ("uart_fifo", 32): 33000.0}
SCALES = {8: 1.0, 16: 1.4, 24: 1.4, 32: 1.4}    # wire capacitance of each training size against the smallest
HELD_OUT = {("crc_alu", 16): 4000.0, ("crc_alu", 32): 11000.0, ("crc_alu", 64): 31000.0}
COUNTS = {1: 10, 2: 10, 3: 6}


def wire_fF(fanout, index):
    return 2.0 + 1.5 * fanout + 0.01 * index


def block_nets(design, size, role, area, scale=1.0):
    rows = []
    for fanout, count in COUNTS.items():
        for index in range(count if role == "training" else 10):
            capacitance = wire_fF(fanout, index) * scale
            rows.append(NetRow(design, size, "hd", role, "signal", f"n{fanout}_{index}", "sky130_fd_sc_hd__inv_2",
                               fanout, capacitance / 0.2e-3 / 1000, capacitance, 40.0 + fanout, 2.0, area))
    return rows


@pytest.fixture
def step(tmp_path):
    """A build folder with a net table of six training and three held-out blocks, and saved cell results."""
    def make(scales=None):
        scales = scales or {}
        nets = tmp_path / "build" / "nets" / "full"
        rows = []
        for (design, size), area in TRAINING.items():
            rows += block_nets(design, size, "training", area, SCALES[size])
        for (design, size), area in HELD_OUT.items():
            rows += block_nets(design, size, "held out", area, scales.get(size, 1.0 if size == 16 else 1.4))
        write_rows(nets / "nets.csv", rows)
        (nets / "record.json").write_text(json.dumps({"commit": "test", "date": "today"}))
        for design, size in TRAINING:
            log = "".join(f"[DEBUG EST-est_rc] net n{fanout}_{index}\n"
                          f"[DEBUG EST-est_rc] x:1 -> x:2 13.80u layer=2 r=0.006 c=0.002\n"
                          for fanout, count in COUNTS.items() for index in range(count))
            folder = nets / run.block_name(design, size, "hd")
            folder.mkdir(parents=True)
            (folder / "openroad.log").write_text(log)
        liberty = tmp_path / "lib" / f"{LIBRARY}.lib"
        kit, corner = kits.find_kit("hd"), kits.find_corner(TT)
        build.write(kit, corner, kit_header(), [inverter()], INVERTER_AREA, liberty, tmp_path / "build")
        return liberty
    return make


def pending_file(tmp_path, record=None, keys=()):
    path = tmp_path / "pending"
    rows = dict(run.pending_rows(record)) if record else {}
    path.write_text("".join(f"{key}  {rows.get(key, 'reason')}\n" for key in keys))
    return path


def test_every_group_passing_is_written_with_its_selection(tmp_path, step):
    liberty = step()
    record = run.run(["hd"], tmp_path / "build", {"hd": [liberty]}, pending=pending_file(tmp_path))
    written = read_wire_loads(liberty)
    assert written.names == ["gistwire_small", "gistwire_medium", "gistwire_large"]
    assert [row.group for row in written.rows] == written.names and written.default == "gistwire_small"
    assert written.rows[1].minimum == pytest.approx((5000 * 10000) ** 0.5, rel=1e-5)
    small = written.group("gistwire_small")
    assert small.capacitance * 1e15 == pytest.approx(0.2, rel=1e-5)
    assert written.group("gistwire_medium").capacitance * 1e15 == pytest.approx(0.2, rel=1e-5)
    assert dict(written.group("gistwire_medium").fanout_length)[1] == pytest.approx(
        1.4 * dict(small.fanout_length)[1], rel=1e-5)
    assert small.area == pytest.approx(0.14, rel=1e-5)      # met1 at its LEF width
    assert [fanout for fanout, _ in small.fanout_length] == [1, 2, 3]
    assert record["twins"]["hd"]["written"]["groups"] == written.names
    assert json.loads((tmp_path / "build" / "wire_load" / "fit.json").read_text())["twins"]["hd"]["library"] == LIBRARY
    assert read_wire_loads(tmp_path / "build" / "wire_load" / "candidates" / f"{LIBRARY}.lib").names == written.names


def test_a_middle_miss_is_listed_and_its_row_repointed(tmp_path, step):
    # crc_alu 32 reads what the small class does, 40% below the medium group, so its row takes small
    liberty = step({32: 1.0})
    keys = [f"gistwire:wire_load:hd/{name}" for name in ("gistwire_small", "gistwire_medium", "gistwire_large")]
    with pytest.raises(WireLoadError, match="hd/gistwire_medium is missing") as caught:
        run.run(["hd"], tmp_path / "build", {"hd": [liberty]}, pending=pending_file(tmp_path))
    assert "wire_load" not in liberty.read_text()

    expected = str(caught.value).split("The gate's rows:\n", 1)[1]
    assert expected.startswith(keys[1]) and "fanout 1 +40.0% (10 nets)" in expected
    (tmp_path / "pending").write_text(expected + "\n")
    record = run.run(["hd"], tmp_path / "build", {"hd": [liberty]}, pending=tmp_path / "pending")
    written = read_wire_loads(liberty)
    assert written.names == ["gistwire_small", "gistwire_large"] and written.default == "gistwire_small"
    assert [row.group for row in written.rows] == ["gistwire_small", "gistwire_small", "gistwire_large"]
    assert [key for key, _ in run.pending_rows(record)] == [keys[1]]
    gates = {(gate["block"], gate["group"]): gate["passed"] for gate in record["twins"]["hd"]["gates"]}
    assert gates == {("crc_alu_16_hd", "gistwire_small"): True, ("crc_alu_32_hd", "gistwire_medium"): False,
                     ("crc_alu_32_hd", "gistwire_small"): True, ("crc_alu_64_hd", "gistwire_large"): True}


def test_missing_log_or_record_stops_the_step(tmp_path, step):
    liberty = step()
    nets = tmp_path / "build" / "nets" / "full"
    (nets / "mac_8_hd" / "openroad.log").unlink()
    with pytest.raises(WireLoadError, match="OpenROAD log is missing"):
        run.run(["hd"], tmp_path / "build", {"hd": [liberty]}, pending=pending_file(tmp_path))
    (nets / "record.json").write_text("{")
    with pytest.raises(WireLoadError, match="unreadable record of the net statistics"):
        run.run(["hd"], tmp_path / "build", {"hd": [liberty]}, pending=pending_file(tmp_path))
