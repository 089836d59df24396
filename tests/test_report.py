from pathlib import Path

import pytest

from gistwire.report import _worst, kit_medians

CASES = Path(__file__).parent / "cases"


def test_kit_medians_per_cell_and_over_all():
    per_cell, overall, count = kit_medians(CASES / "reference_small.csv")
    # inv_2 errors are 10%, 10% and 10%; buf_8's is 25%
    assert per_cell["sky130_fd_sc_hd__inv_2"] == pytest.approx(10.0)
    assert per_cell["sky130_fd_sc_hd__buf_8"] == pytest.approx(25.0)
    assert overall == pytest.approx(10.0) and count == 4


def test_a_missing_or_empty_reference_fails(tmp_path):
    with pytest.raises(OSError):
        kit_medians(tmp_path / "absent.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n")
    with pytest.raises(ValueError):
        kit_medians(empty)


def test_a_garbled_reference_fails(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text((CASES / "reference_small.csv").read_text().replace(",33,", ",3x3,"))
    with pytest.raises(ValueError):
        kit_medians(garbled)


def test_worst_arc_is_the_largest_share_of_the_bound_in_both_orders():
    small = {"pin": "A", "worst_centre": {"ratio": 0.4}}
    large = {"pin": "B", "worst_centre": {"ratio": 0.9}}
    assert _worst({"arcs": [small, large]})["pin"] == "B"
    assert _worst({"arcs": [large, small]})["pin"] == "B"
