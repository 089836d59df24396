import gzip
import os
from pathlib import Path

import pytest

from gistwire.kits import KITS, find_corner
from gistwire.liberty.header import HeaderError, OperatingConditions, check_corner, read_header

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "header_good.lib"


def si(value):
    # Drop approx's default absolute tolerance of 1e-12, which would pass any femto or nano scale.
    return pytest.approx(value, rel=1e-9, abs=0)


def test_good_header_from_gzip(tmp_path):
    # Name it .lib so that only the magic bytes can select gzip, and cut it
    # inside the first cell so that a read past the header fails.
    text = GOOD.read_bytes()
    packed = tmp_path / "header_good.lib"
    packed.write_bytes(gzip.compress(text[: text.index(b"area")]))
    header = read_header(packed)

    assert header.library == "gistwire_test__tt_025C_1v80"
    assert header.capacitive_load_unit == (1.0, "ff")
    assert header.slew_derate_from_library == 0.75
    assert header.slew_upper_threshold_pct_rise == 90.0
    assert header.output_threshold_pct_fall == 45.0
    assert header.operating_conditions == {
        "tt_025C_1v80": OperatingConditions(process=1.0, voltage=1.8, temperature=25.0, tree_type="balanced_tree")
    }
    assert list(header.voltage_map) == ["VPWR", "VGND", "VPB", "VNB"]

    assert header.time_scale == si(1e-9)
    assert header.capacitance_scale == si(1e-15)
    assert header.resistance_scale == si(1e3)
    assert header.current_scale == si(1e-6)
    assert header.default_max_transition_s == si(2.5e-9)


@pytest.mark.parametrize(
    "case, attribute",
    [("header_no_time_unit.lib", "time_unit"), ("header_garbled.lib", "slew_derate_from_library")],
)
def test_bad_header_names_attribute(case, attribute):
    with pytest.raises(HeaderError, match=attribute) as caught:
        read_header(CASES / case)
    assert case in str(caught.value)


def test_leakage_power_unit(tmp_path):
    line = '    leakage_power_unit : "1nW";\n'
    text = GOOD.read_text()
    assert line in text

    absent = tmp_path / "absent.lib"
    absent.write_text(text.replace(line, ""))
    with pytest.raises(HeaderError, match="leakage_power_unit"):
        read_header(absent)

    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace(line, '    leakage_power_unit : "1nWatt";\n'))
    with pytest.raises(HeaderError, match="leakage_power_unit"):
        read_header(garbled)


def test_conflicting_repeat_raises(tmp_path):
    repeated = tmp_path / "repeated.lib"
    repeated.write_text(GOOD.read_text().replace("    nom_voltage", "    nom_voltage : 1.6;\n    nom_voltage", 1))
    with pytest.raises(HeaderError, match="nom_voltage"):
        read_header(repeated)


def test_kit_headers():
    if not os.environ.get("PDK_ROOT"):
        pytest.skip("PDK_ROOT is not set")
    hd = read_header(KITS["hd"].liberty_path("tt_025C_1v80"))
    hdll = read_header(KITS["hdll"].liberty_path("tt_025C_1v80"))

    assert hd.slew_derate_from_library == 1.0
    assert hdll.slew_derate_from_library == 0.75
    for header in (hd, hdll):
        assert header.default_max_transition == 1.5
        assert {"VPWR", "VGND", "VPB", "VNB"} <= set(header.voltage_map)
        assert header.capacitance_scale == si(1e-12)


# CORNER AGREEMENT

TT = find_corner("tt_025C_1v80")


def derived(tmp_path, old, new):
    text = GOOD.read_text()
    assert text.count(old) == 1
    path = tmp_path / "derived.lib"
    path.write_text(text.replace(old, new))
    return path


def test_good_header_agrees_with_tt_only():
    header = read_header(GOOD)
    check_corner(header, TT, GOOD)
    with pytest.raises(HeaderError, match=r"default_operating_conditions: found 'tt_025C_1v80', expected 'ss_n40C_1v44'"):
        check_corner(header, find_corner("ss_n40C_1v44"), GOOD)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("        voltage : 1.8000000000;", "        voltage : 1.2000000000;",
         r"operating_conditions\(tt_025C_1v80\)\.voltage: found 1\.2, expected 1\.8"),
        ("        temperature : 25.000000000;", "        temperature : 27.000000000;",
         r"operating_conditions\(tt_025C_1v80\)\.temperature: found 27, expected 25"),
        ("nom_voltage : 1.8000000000;", "nom_voltage : 1.8000100000;", r"nom_voltage: found 1\.80001, expected 1\.8"),
        ("nom_process : 1.0000000000;", "nom_process : 1.1000000000;", r"nom_process: found 1\.1, expected 1 "),
        ('voltage_map("VPWR", 1.8000000000);', 'voltage_map("VPWR", 1.2000000000);',
         r"voltage_map\(VPWR\): found 1\.2, expected 1\.8"),
        ('voltage_map("VNB", 0.0000000000);', 'voltage_map("VSUB", 0.0000000000);',
         r"voltage_map\(VNB\): missing"),
        ('voltage_map("VNB", 0.0000000000);', 'voltage_map("VNB", 0.0000000000);\n    voltage_map("VDDIO", 3.3);',
         r"voltage_map\(VDDIO\): found 3\.3, expected 0 or 1\.8"),
    ],
)
def test_header_that_disagrees_with_the_corner_fails(tmp_path, old, new, message):
    path = derived(tmp_path, old, new)
    with pytest.raises(HeaderError, match=message) as caught:
        check_corner(read_header(path), TT, path)
    assert str(caught.value).startswith(f"{path}: ")


@pytest.mark.parametrize(
    "old, new, attribute",
    [
        ("slew_lower_threshold_pct_rise : 10.000000000;", "slew_lower_threshold_pct_rise : 90.000000000;",
         "slew_lower_threshold_pct_rise"),
        ("input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : 120.000000000;",
         "input_threshold_pct_rise"),
        ("output_threshold_pct_fall : 45.000000000;", "output_threshold_pct_fall : -5.000000000;",
         "output_threshold_pct_fall"),
        ("slew_derate_from_library : 0.7500000000;", "slew_derate_from_library : 0.0000000000;",
         "slew_derate_from_library"),
        ("slew_derate_from_library : 0.7500000000;", "slew_derate_from_library : 1.2500000000;",
         "slew_derate_from_library"),
    ],
)
def test_threshold_out_of_range_fails(tmp_path, old, new, attribute):
    path = derived(tmp_path, old, new)
    with pytest.raises(HeaderError, match=rf"{path}: {attribute}: "):
        read_header(path)
