from pathlib import Path

import pytest

from gistwire.report import ReportError, _worst, arc_limits, kit_medians, worst_arc_items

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
    with pytest.raises(ReportError, match="empty.csv"):
        kit_medians(empty)


def test_a_garbled_reference_fails(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text((CASES / "reference_small.csv").read_text().replace(",33,", ",3x3,"))
    with pytest.raises(ReportError, match="garbled.csv line 4"):
        kit_medians(garbled)


def test_worst_arc_is_the_largest_share_of_the_bound_in_both_orders():
    small = {"pin": "A", "worst_centre": {"ratio": 0.4}}
    large = {"pin": "B", "worst_centre": {"ratio": 0.9}}
    assert _worst({"arcs": [small, large]})["pin"] == "B"
    assert _worst({"arcs": [large, small]})["pin"] == "B"


# SIGNOFF ARCS ITEMS
def item(name, table, low, high):
    return {"name": name, "status": "pass", "text": "reading", "table_ps": table, "ngspice_ps": [low, high]}


def test_the_worst_grid_item_is_taken_against_the_slowest_state_in_both_orders():
    # 3 ps on 100 ps is 0.6 of the 5% bound; 1.5 ps on 10 ps is 0.75 of the 2 ps bound
    large = item("c/tt/delay/A-Y/fall", 103.0, 50.0, 100.0)
    small = item("c/tt/delay/B-Y/fall", 8.5, 10.0, 10.0)
    between = item("c/tt/delay/A-Y/fall/between", 120.0, 100.0, 100.0)
    for items in ([large, small, between], [between, small, large]):
        worst = worst_arc_items(items, 5.0, 2.0)
        assert worst["grid"]["name"] == "c/tt/delay/B-Y/fall"
        assert worst["grid"]["error_ps"] == pytest.approx(-1.5)
        assert worst["grid"]["error_pct"] == pytest.approx(-15.0)
        assert worst["between"]["error_pct"] == pytest.approx(20.0)


def test_arcs_items_without_a_grid_point_or_a_figure_fail():
    with pytest.raises(ReportError, match="grid point"):
        worst_arc_items([item("c/tt/delay/A-Y/fall/between", 1.0, 1.0, 1.0)])
    broken = item("c/tt/delay/A-Y/fall", 1.0, 1.0, 1.0)
    broken["ngspice_ps"] = []
    with pytest.raises(ReportError, match="A-Y/fall"):
        worst_arc_items([broken])


def test_the_arcs_bound_is_read_from_the_limits_file(tmp_path):
    assert arc_limits(Path(__file__).parents[1] / "signoff/hd.limits.toml") == (5.0, 2.0)
    garbled = tmp_path / "garbled.limits.toml"
    garbled.write_text("[limits]\narc_error_pct = 5\n")
    with pytest.raises(ReportError, match="arc_error_ps"):
        arc_limits(garbled)


REFINED = {"rounds": 2, "size": [5, 4], "centres": 21, "first_round": {"missed": 3, "cells": 4}}


def lookup_entry(group, pin, table, error_ps, passing_ps, passed=True, related=25.0, constrained=400.0):
    return {"library": "gistwire_sky130_fd_sc_hd__tt_025C_1v80", "cell": "sky130_fd_sc_hd__dfrtp_1",
            "group": group, "pin": pin, "table": table, "related_ps": related, "constrained_ps": constrained,
            "table_ps": passing_ps + error_ps, "passing_ps": passing_ps, "failing_ps": passing_ps - 0.4,
            "error_ps": error_ps, "error_pct": 100 * error_ps / passing_ps, "passed": passed, "problems": []}


def test_constraint_rows_give_the_size_rounds_and_first_middle_and_last_entry():
    from gistwire.report import _constraint_lines
    cell = {"library": "sky130_fd_sc_hd", "cell": "sky130_fd_sc_hd__dfrtp_1", "retried_decks": 2,
            "constraints": [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "tables_s": {
                "rise_constraint": [[1e-12, 2e-12, 3e-12], [4e-12, 5e-12, 6e-12], [7e-12, 8e-12, 9e-12]]},
                "refinement": {"rise_constraint": REFINED}},
                {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
                 "tables_s": {"fall_constraint": [10e-12, 20e-12, 30e-12]},
                 "refinement": {"fall_constraint": {**REFINED, "size": [3, 1]}}}],
            "constraint_misses": [{"group": "hold_rising_D_rise_constraint", "errors": ["did not close"]}]}
    entries = [lookup_entry("setup_rising", "D", "rise_constraint", 1.0, 100.0),
               lookup_entry("min_pulse_width", "CLK", "fall_constraint", -1.0, 100.0, related=30.0, constrained=30.0)]
    text = "\n".join(_constraint_lines({"cells": [cell]}, entries))
    assert "| setup_rising (related CLK) | rise_constraint | 5 x 4 | 2 | 3 of 4 | 21 | 1, 5, 9 |" in text
    assert "| fall_constraint | 3 | 2 | 3 of 4 | 21 | 10, 20, 30 |" in text
    assert "| hold_rising_D_rise_constraint | left out | | | | | did not close |" in text
    assert "2 in sky130_fd_sc_hd" in text
    assert "| min_pulse_width on CLK, fall_constraint | 1 of 1 | 30 | 99.00 | 100.00 | -1.00 ps (-1.0%) |" in text
    assert _constraint_lines({"cells": [{"cell": "x__inv_2"}]}, []) == []


@pytest.mark.parametrize("first, second", [(1.5, -3.0), (-3.0, 1.5)])
def test_the_worst_lookup_point_of_a_table_is_the_largest_share_of_the_bound_in_both_orders(first, second):
    from gistwire.report import _lookup_lines
    # -3 ps at 20 ps is past its 2 ps bound; 1.5 ps at 300 ps is a tenth of its 15 ps
    entries = [lookup_entry("setup_rising", "D", "rise_constraint", first, 20.0 if first < 0 else 300.0,
                            passed=first > 0, related=25.0),
               lookup_entry("setup_rising", "D", "rise_constraint", second, 20.0 if second < 0 else 300.0,
                            passed=second > 0, related=400.0, constrained=25.0)]
    [row] = [line for line in _lookup_lines(entries) if line.startswith("| sky130")]
    assert "| 1 of 2 |" in row and "| -3.00 ps (-15.0%) |" in row


def test_a_flop_without_a_lookup_record_or_with_an_unresolved_table_fails():
    from gistwire.report import _lookup_lines
    with pytest.raises(ReportError, match="constraint lookup record"):
        _lookup_lines([])
    unresolved = {**lookup_entry("setup_rising", "D", "rise_constraint", 1.0, 100.0), "error_ps": None}
    with pytest.raises(ReportError, match="no resolved point"):
        _lookup_lines([unresolved])


def test_constraint_entries_stay_out_of_the_delay_and_slew_median(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                    "x__inv_2,A-Y,combinational,cell_rise,0 0,110,100\n"
                    "x__inv_2,A-Y,combinational,cell_fall,0 0,105,100\n"
                    "x__dfrtp_1,CLK-D,setup_rising,rise_constraint,0 0,300,100\n")
    per_cell, overall, count = kit_medians(path)
    assert count == 2 and overall == pytest.approx(7.5)
    assert "x__dfrtp_1" not in per_cell
