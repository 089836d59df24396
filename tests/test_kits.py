import pytest

from gistwire import kits
from gistwire.__main__ import main


def test_known_names():
    assert kits.find_kit("hd").library == "sky130_fd_sc_hd"
    assert kits.find_kit("sky130_fd_sc_hdll").key == "hdll"
    assert kits.find_kit("sky130hdll").library == "sky130_fd_sc_hdll"


def test_nokit_as_kit_name_fails_and_lists_the_known_names():
    with pytest.raises(kits.KitError) as caught:
        kits.find_kit("nokit")
    for name in ("hd", "hdll", "sky130_fd_sc_hd", "sky130_fd_sc_hdll"):
        assert name in str(caught.value)


def test_nokit_as_library_name_fails():
    with pytest.raises(kits.KitError, match="sky130_fd_sc_hdll"):
        kits.find_kit("nokit_fd_sc_hd")


@pytest.mark.parametrize("command", ["lib", "sample", "netlist"])
def test_every_command_stops_on_nokit(command, capsys, tmp_path):
    assert main([command, "--library", "nokit", "--build", str(tmp_path)]) == 1
    assert "sky130_fd_sc_hd" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_unknown_corner_fails():
    with pytest.raises(kits.KitError, match="tt_025C_1v80"):
        kits.find_corner("tt_nokit")


def test_twin_table_holds_the_seven_cells():
    assert kits.TWINS == ("inv_2", "nand3_1", "a21oi_2", "mux2_1", "buf_8", "dfrtp_1", "nand2_1")
    assert kits.find_kit("hdll").cell_name("nand2_1") == "sky130_fd_sc_hdll__nand2_1"
    with pytest.raises(kits.KitError):
        kits.find_kit("hd").cell_name("nor2_1")


def test_model_section_is_read_from_the_combined_library():
    if not kits.os.environ.get("PDK_ROOT"):
        pytest.skip("PDK_ROOT is not set")
    params, includes = kits.model_section("ss_n40C_1v44")
    assert "MC_MM_SWITCH=0" in params
    assert any(path.name == "parameters_fet_ss.spice" for path in includes)
    assert all("libs.tech/combined" in str(path) for path in includes)
