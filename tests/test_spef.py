import math
from pathlib import Path

import pytest

from gistwire.nets.spef import SpefError, check_whole, match_nets, read_spef, pin_shares, write_whole_spef

CASES = Path(__file__).parent / "cases"
THREE = CASES / "spef_three_resistors.txt"
HALVES = CASES / "spef_pin_halves.txt"


def _variant(tmp_path, case, good, bad):
    text = case.read_text()
    assert good in text
    path = tmp_path / case.name
    path.write_text(text.replace(good, bad, 1))
    return path


# READER

def test_sums_against_a_hand_calculation():
    net = read_spef(THREE).nets["baud\\[0\\]"]
    assert net.total == pytest.approx(5.5e-15, rel=1e-6, abs=0)
    assert net.capacitance == pytest.approx(1.25e-15 + 2.5e-15, rel=1e-6, abs=0)
    assert net.resistance == pytest.approx(12.5 + 150 + 22.5, rel=1e-6, abs=0)
    assert net.connections == [("P", "baud\\[0\\]", "I"), ("I", "u1:A", "I")]


def test_units_scale_the_values(tmp_path):
    plain = read_spef(THREE).nets["baud\\[0\\]"]
    kilo = read_spef(_variant(tmp_path, THREE, "*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")).nets["baud\\[0\\]"]
    pico = read_spef(_variant(tmp_path, THREE, "*C_UNIT 1 FF", "*C_UNIT 1 PF")).nets["baud\\[0\\]"]
    assert kilo.resistance == pytest.approx(1000 * plain.resistance, rel=1e-12, abs=0)
    assert pico.capacitance == pytest.approx(1000 * plain.capacitance, rel=1e-12, abs=0)
    assert pico.total == pytest.approx(1000 * plain.total, rel=1e-12, abs=0)


def test_name_map_is_resolved(tmp_path):
    text = THREE.read_text().replace("baud\\[0\\]", "*7").replace("*PORTS", "*NAME_MAP\n*7 baud\\[0\\]\n\n*PORTS")
    path = tmp_path / "mapped.spef"
    path.write_text(text)
    assert read_spef(path).nets == read_spef(THREE).nets


def test_cut_file_fails(tmp_path):
    path = tmp_path / "cut.spef"
    path.write_text(THREE.read_text().split("*END")[0])
    with pytest.raises(SpefError, match="end of file inside net"):
        read_spef(path)


def test_garbled_value_names_its_line(tmp_path):
    path = _variant(tmp_path, THREE, " 150\n", " 15O\n")
    line = path.read_text().splitlines().index("2 baud\\[0\\]:1 baud\\[0\\]:2 15O") + 1
    with pytest.raises(SpefError, match=rf"spef_three_resistors.txt:{line}: '15O' is not a number"):
        read_spef(path)


def test_missing_capacitance_unit_fails(tmp_path):
    with pytest.raises(SpefError, match=r"no \*C_UNIT"):
        read_spef(_variant(tmp_path, THREE, "*C_UNIT 1 FF\n", ""))


# RESTORATION

FEMTO = 1e-15

# the estimator's pin halves of the case file, which add up to what each net's *CAP lacks
HALVES_PRINTED = {"_000_": {("_1_", "Y"): 1.2 * FEMTO, ("_2_", "A"): 0.8 * FEMTO},
                  "_001_": {("_3_", "Y"): 1.0 * FEMTO, ("_4_", "A"): 2.5 * FEMTO, ("_5_", "B"): 0.5 * FEMTO}}


def test_pin_nodes_get_their_own_halves_back(tmp_path):
    with pytest.raises(SpefError, match="_000_"):
        check_whole(read_spef(HALVES))

    path = tmp_path / "whole.spef"
    whole = write_whole_spef(HALVES, path, HALVES_PRINTED)
    check_whole(whole)
    assert path.read_text().splitlines()[1].startswith("// whole SPEF written by gistwire.nets.spef")
    caps = {name: {node: value for node, _, value in net.caps} for name, net in whole.nets.items()}
    expected = {("_000_", "_1_:Y"): 1.2, ("_000_", "_2_:A"): 0.8, ("_001_", "_3_:Y"): 1.0,
                ("_001_", "_4_:A"): 2.5, ("_001_", "_5_:B"): 0.5}
    for (net, pin), femtofarads in expected.items():
        assert caps[net][pin] == pytest.approx(femtofarads * FEMTO, rel=1e-5, abs=0)
    for net in whole.nets.values():
        assert net.capacitance == pytest.approx(net.total, rel=1e-6, abs=0)


@pytest.mark.parametrize("scale, passes", [(1.0024, True), (1 / 1.0024, True), (1.0026, False), (1 / 1.0026, False)])
def test_printed_halves_must_account_for_the_missing_capacitance(scale, passes):
    # _001_ lacks 4 fF of a 10 fF total, so 0.1% of the total is 0.01 fF, or 0.25% of what it lacks
    printed = {net: dict(pins) for net, pins in HALVES_PRINTED.items()}
    printed["_001_"] = {pin: value * scale for pin, value in printed["_001_"].items()}
    if passes:
        shares = pin_shares(read_spef(HALVES), printed)
        assert math.fsum(shares["_001_"].values()) == pytest.approx(4 * FEMTO, rel=1e-9, abs=0)
        assert shares["_001_"]["_4_:A"] == pytest.approx(2.5 * FEMTO, rel=1e-9, abs=0)
    else:
        with pytest.raises(SpefError, match="net _001_ lacks"):
            pin_shares(read_spef(HALVES), printed)


def test_printed_halves_must_name_the_net_and_its_pins():
    spef = read_spef(HALVES)
    with pytest.raises(SpefError, match="net _001_ lacks .* printed no stub"):
        pin_shares(spef, {"_000_": HALVES_PRINTED["_000_"]})
    other = dict(HALVES_PRINTED, _000_={("_1_", "Y"): 1.2 * FEMTO, ("_9_", "A"): 0.8 * FEMTO})
    with pytest.raises(SpefError, match="net _000_ connects"):
        pin_shares(spef, other)


@pytest.mark.parametrize("difference, passes", [(0.0011, False), (0.0009, True), (-0.0011, False), (-0.0009, True)])
def test_check_whole_limit(tmp_path, difference, passes):
    path = _variant(tmp_path, THREE, " 2.5e0\n", f" {5.5 * (1 + difference) - 1.25:.6f}\n")
    spef = read_spef(path)
    if passes:
        check_whole(spef)
    else:
        with pytest.raises(SpefError, match=r"baud\\\[0\\\] total"):
            check_whole(spef)


def test_capacitance_over_the_total_fails_restoration(tmp_path):
    over = _variant(tmp_path, THREE, " 2.5e0\n", f" {5.5 * 1.0011 - 1.25:.6f}\n")
    with pytest.raises(SpefError, match=r"net baud\\\[0\\\] has"):
        pin_shares(read_spef(over), {})
    under = _variant(tmp_path, THREE, " 2.5e0\n", f" {5.5 * 1.0009 - 1.25:.6f}\n")
    assert pin_shares(read_spef(under), {}) == {}


# NETLIST NAMES

def test_match_nets_names_the_odd_ones():
    spef = read_spef(HALVES)
    assert list(match_nets(["_000_", "\\_001_ "], spef)) == ["_000_", "_001_"]
    with pytest.raises(SpefError, match="netlist nets missing from the SPEF: _002_"):
        match_nets(["_000_", "_001_", "_002_"], spef)
    with pytest.raises(SpefError, match="SPEF nets not in the netlist: _001_"):
        match_nets(["_000_"], spef)


def test_match_nets_refuses_two_netlist_spellings_of_one_net():
    with pytest.raises(SpefError, match="netlist nets _000_ and \\\\_000_  both read as _000_"):
        match_nets(["_000_", "\\_000_ ", "_001_"], read_spef(HALVES))
