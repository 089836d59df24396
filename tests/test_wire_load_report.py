import copy
import math
from statistics import median

import pytest

from gistwire.wire_load import report
from gistwire.wire_load.model import WireLoadError

PNG = b"\x89PNG\r\n\x1a\n"


def fanout_class(label, errors, resistance=None, limit=0.25):
    resistance = list(errors) if resistance is None else resistance
    middle = median(errors)
    return {"fanouts": label, "nets": len(errors), "median": middle, "passed": abs(middle) <= limit,
            "signal_nets": len(errors), "signal_median": middle, "resistance_median": median(resistance),
            "errors": list(errors), "resistance_errors": list(resistance)}


def gate(block, area, group, classes):
    return {"block": block, "area_um2": area, "group": group,
            "passed": all(entry["passed"] for entry in classes), "classes": classes}


def fitted(name, capacitance, blocks):
    return {"name": name, "capacitance_F_per_um": capacitance, "resistance_ohm_per_um": 2.5, "slope_um": 10.0,
            "area_um2_per_um": 0.15, "fanout_length_um": [[1, 15.0], [2, 23.0]], "blocks": blocks, "nets": 40,
            "fanout_counts": {"1": 20, "2": 12, "3": 8}, "slope_nets": 12, "reason": None,
            "entries": [{"fanout": 1, "nets": 20, "designs": 3, "weight": 3.0, "capacitance_F": 15.0 * capacitance},
                        {"fanout": 2, "nets": 12, "designs": 3, "weight": 2.6, "capacitance_F": 23.0 * capacitance}]}


def fold(block, group, classes, reason=None):
    return {"block": block, "group": group, "reason": reason,
            "classes": [{"fanouts": label, "nets": nets, "median": value} for label, nets, value in classes]}


def score(form, passed, error, folds):
    return {"form": form, "passed": passed, "scored": sum(len(item["classes"]) for items in folds.values()
                                                          for item in items),
            "median_absolute_error": error, "folds": folds}


def small_record():
    """Two classes on hd: crc_alu 16 passes on the small group, crc_alu 32 misses on the large group at
    fanout 1 and is gated again on the small group, which passes there and is the only group written."""
    small = gate("crc_alu_16_hd", 2500.0, "gistwire_small",
                 [fanout_class("1", [0.05, 0.1, 0.15]), fanout_class("2-3", [-0.2, -0.1, 0.0])])
    large = gate("crc_alu_32_hd", 8000.0, "gistwire_large",
                 [fanout_class("1", [0.3, 0.4, 0.5]), fanout_class("2+", [0.0, 0.1, 0.2])])
    repointed = gate("crc_alu_32_hd", 8000.0, "gistwire_small",
                     [fanout_class("1", [0.1, 0.2, 0.25]), fanout_class("2+", [-0.1, 0.0, 0.1])])
    kit = [gate("crc_alu_16_hd", 2500.0, "Small", [fanout_class("1", [-0.9] * 3), fanout_class("2-3", [-0.9] * 3)]),
           gate("crc_alu_32_hd", 8000.0, "Small", [fanout_class("1", [-0.9] * 3), fanout_class("2+", [-0.9] * 3)])]
    forms = {"a": "pooled median per fanout", "b": "design-weighted median per fanout"}
    cross_validation = [
        score("a", 1, 0.3, {"mac": [fold("mac 8", "gistwire_small", [("1", 12, 0.3), ("2+", 10, -0.1)])],
                            "uart_fifo": [fold("uart_fifo 8", None, [("1+", None, None)], "no fanout has 10 nets")]}),
        score("b", 2, 0.12, {"mac": [fold("mac 8", "gistwire_small", [("1", 12, 0.12), ("2+", 10, -0.2)])],
                             "uart_fifo": [fold("uart_fifo 8", "gistwire_small", [("1+", 25, 0.31)])]}),
    ]
    hd = {
        "library": "gistwire_sky130_fd_sc_hd__tt_025C_1v80",
        "form": "b",
        "forms": forms,
        "cross_validation": cross_validation,
        "surface": None,
        "designs": {"crc_alu": {"role": "held out", "classes": {"1": {"nets": 40, "median_fF": 3.25}}},
                    "mac": {"role": "training", "classes": {"1": {"nets": 30, "median_fF": 3.5},
                                                            "8-15": {"nets": 4, "median_fF": 40.0}}},
                    "sort_net": {"role": "held out", "classes": {"2": {"nets": 12, "median_fF": 5.0}}}},
        "classes": [[{"design": "mac", "size": 8, "area_um2": 1000.0}, {"design": "uart_fifo", "size": 8,
                                                                      "area_um2": 2000.0}],
                    [{"design": "mac", "size": 16, "area_um2": 5000.0}, {"design": "uart_fifo", "size": 16,
                                                                       "area_um2": 6000.0}]],
        "bounds_um2": [0.0, 3464.1, 60000.0],
        "held_out_by_class": [["crc_alu 16"], ["crc_alu 32"]],
        "class_area_um2": {"gistwire_small": 1414.2, "gistwire_large": 5477.2},
        "groups": [fitted("gistwire_small", 0.2e-15, ["mac 8", "uart_fifo 8"]),
                   fitted("gistwire_large", 0.22e-15, ["mac 16", "uart_fifo 16"])],
        "candidates": {"groups": ["gistwire_small", "gistwire_large"],
                       "rows": [[0.0, 3464.1, "gistwire_small"], [3464.1, 60000.0, "gistwire_large"]],
                       "default": "gistwire_small"},
        "written": {"groups": ["gistwire_small"],
                    "rows": [[0.0, 3464.1, "gistwire_small"], [3464.1, 60000.0, "gistwire_small"]],
                    "default": "gistwire_small"},
        "gates": [small, large, repointed],
        "baseline": {"group": "Small", "library": "sky130_fd_sc_hd", "gates": kit},
        "other_kinds": [{"block": "crc_alu 16", "kind": "clock", "nets": 1, "median_fF": 50.0, "fanout_median": 17,
                         "group": "gistwire_small", "median_error": 0.1}],
        "mode": "top",
    }
    return {"commit": "abc1234", "date": "2026-12-21 10:00 UTC", "nets": "build/nets/full/nets.csv", "limit": 0.25,
            "twins": {"hd": hd}, "step_s": 1.0}


def histogram_row(text, title, label):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(title))
    for line in lines[start + 2:]:
        if not line.strip():
            break
        fields = line.split()
        if fields[0] == label:
            return [int(field) for field in fields[3:3 + len(report.BIN_LABELS)]]
    raise AssertionError(f"no row {label} under {title}")


def report_line(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


# BINS
def test_each_edge_opens_the_bin_above_and_the_value_just_below_stays_in_the_bin_below():
    for index, edge in enumerate(report.EDGES):
        below = math.nextafter(edge, -math.inf)
        assert report.bin_counts([edge]).index(1) == index + 1
        assert report.bin_counts([below]).index(1) == index


def test_text_histogram_counts_errors_either_side_of_the_edges():
    record = small_record()
    errors = [-0.7500001, -0.75, -0.2500001, -0.25, 0.2499999, 0.25, 1.9999999, 2.0, 5.0]
    record["twins"]["hd"]["gates"][0]["classes"][0] = fanout_class("1", errors)
    text = report.text_histogram(record)
    # crc_alu 32 adds +30%, +40% and +50% at fanout 1
    assert histogram_row(text, "hd wire capacitance", "1") == [1, 1, 1, 1, 1, 3, 1, 1, 2]
    assert histogram_row(text, "hd wire resistance", "1") == [1, 1, 1, 1, 1, 3, 1, 1, 2]


def test_the_histogram_pools_each_block_once_against_its_candidate_group():
    text = report.text_histogram(small_record())
    # crc_alu 32 against gistwire_large (+30%, +40%, +50%), not its repointed gate on gistwire_small
    assert histogram_row(text, "hd wire capacitance", "1") == [0, 0, 0, 0, 3, 2, 1, 0, 0]
    assert report.bar([0, 1, 8]) == " .@"


def test_an_error_that_is_not_a_number_fails():
    record = small_record()
    record["twins"]["hd"]["gates"][0]["classes"][0]["errors"][1] = math.nan
    with pytest.raises(WireLoadError, match="not a number"):
        report.text_histogram(record)


def test_a_block_without_its_candidate_gate_fails():
    record = small_record()
    del record["twins"]["hd"]["gates"][1]
    with pytest.raises(WireLoadError, match="crc_alu_32_hd"):
        report.text_histogram(record)


# REPORT
def test_report_holds_the_group_and_gate_tables_with_a_miss_and_a_pass(tmp_path):
    path = report.write_report(tmp_path / "wire_load.md", small_record(), "The run read a hand-made record.")
    text = path.read_text()
    assert text.splitlines()[0].startswith(
        "<!-- Generated by python3 -m gistwire wire-load at commit abc1234 on 2026-12-21 10:00 UTC")
    assert "| gistwire_small | 0.2000 | 2.500 | 10.00 | 0.1500 | 40 | 12 | fitted |" in text
    assert "| gistwire_large | 2 | 12 | 3 | 2.60 | 5.060 | 23.00 |" in text
    assert "The groups are fitted in form (b), design-weighted median per fanout." in text
    miss = report_line(text, "| crc_alu_32_hd | 8000.0 | gistwire_large | 1 |")
    assert miss == "| crc_alu_32_hd | 8000.0 | gistwire_large | 1 | 3 | +40.0% | +40.0% | 3 | -90.0% | miss |"
    assert report_line(text, "| crc_alu_16_hd | 2500.0 | gistwire_small | 1 |").endswith("| pass |")
    assert report_line(text, "| gistwire_large | `gistwire:wire_load:hd/gistwire_large` |").endswith(
        "| crc_alu_32_hd | 1 +40.0% (miss), 2+ +10.0% |")
    assert "| crc_alu 16 | clock | 1 | 17 | 50.00 | gistwire_small | +10.0% |" in text


def test_a_median_on_the_limit_passes_and_one_just_past_it_misses():
    for value, result in ((0.25, "pass"), (0.2500001, "miss"), (-0.25, "pass"), (-0.2500001, "miss")):
        record = small_record()
        record["twins"]["hd"]["gates"][0]["classes"][0] = fanout_class("1", [value])
        text = report.report_text(record, "run")
        assert report_line(text, "| crc_alu_16_hd | 2500.0 | gistwire_small | 1 |").endswith(f"| {result} |")


def test_a_pass_flag_that_disagrees_with_the_median_fails():
    record = small_record()
    record["twins"]["hd"]["gates"][1]["classes"][0]["passed"] = True
    with pytest.raises(WireLoadError, match="passed is True"):
        report.report_text(record, "run")


def test_the_figure_text_names_the_extreme_classes_in_both_orders():
    record = small_record()
    classes = record["twins"]["hd"]["gates"][0]["classes"]
    for order in (classes, classes[::-1]):
        record["twins"]["hd"]["gates"][0]["classes"] = order
        text = report.report_text(record, "run")
        # pooled fanout 1 errors: 0.05, 0.1, 0.15, 0.3, 0.4, 0.5; fanout 2-3 all lie within 25%
        assert "capacitance error runs from -10.0% (fanout 2-3) to +22.5% (fanout 1)" in text
        assert "Fanout 1 has the fewest nets within 25% of their wire capacitance, 50% of 6." in text
        assert "the rows 2-3 and 2+ overlap" in text


@pytest.mark.parametrize("section", ["gates", "baseline", "written", "other_kinds", "cross_validation", "designs",
                                     "form"])
def test_a_record_without_a_twin_section_fails(section):
    record = small_record()
    del record["twins"]["hd"][section]
    with pytest.raises(WireLoadError, match=f"twins.hd.{section}"):
        report.report_text(record, "run")


def test_a_record_without_limit_or_twins_fails():
    for key in ("limit", "twins"):
        record = small_record()
        del record[key]
        with pytest.raises(WireLoadError, match=key):
            report.report_text(record, "run")
    with pytest.raises(WireLoadError, match="no twin"):
        report.report_text({**small_record(), "twins": {}}, "run")


def test_a_garbled_record_fails():
    garbles = [lambda hd: hd["gates"][0]["classes"][0].update(median="n/a"),
               lambda hd: hd["gates"][0]["classes"][1].update(fanouts="2 to 3"),
               lambda hd: hd["groups"][0].pop("slope_um"),
               lambda hd: hd["baseline"]["gates"][0]["classes"].pop(),
               lambda hd: hd["groups"][0]["entries"].pop()]
    for garble in garbles:
        record = copy.deepcopy(small_record())
        garble(record["twins"]["hd"])
        with pytest.raises(WireLoadError):
            report.report_text(record, "run")


# FIGURES
def test_the_figures_are_png_and_the_same_on_a_second_run(tmp_path):
    first = report.save_histograms(small_record(), tmp_path / "first")
    second = report.save_histograms(small_record(), tmp_path / "second")
    assert [path.name for path in first] == ["wire_load_errors_hd.png"]
    assert first[0].read_bytes().startswith(PNG)
    assert first[0].read_bytes() == second[0].read_bytes()


def test_a_garbled_record_writes_no_figure(tmp_path):
    record = small_record()
    del record["twins"]["hd"]["candidates"]
    with pytest.raises(WireLoadError, match="candidates"):
        report.save_histograms(record, tmp_path)
    assert not list(tmp_path.glob("*.png"))


def test_report_holds_the_design_medians_and_the_cross_validation():
    text = report.report_text(small_record(), "run")
    assert report_line(text, "| mac | training |").startswith("| mac | training | 3.50 (30) | none | none | none "
                                                               "| none | 40.00 (4) | none |")
    assert "| (a) pooled median per fanout | 1 | 3 | 30.0% |  |" in text
    assert "| (b) design-weighted median per fanout | 2 | 3 | 12.0% | yes |" in text
    assert "| (a) | uart_fifo | uart_fifo 8 | none | not fitted: no fanout has 10 nets |" in text
    assert "| (b) | mac | mac 8 | gistwire_small | 1 +12.0%, 2+ -20.0% |" in text


def test_report_names_the_run_that_first_read_each_held_out_design(monkeypatch):
    text = report.report_text(small_record(), "run")
    assert "The gate errors of `crc_alu` were first read by the run at 55cf4a5" in text
    assert "The gate errors of `sort_net` were first read by the run at 5214efc, the first run of this fit." in text
    monkeypatch.setitem(report.FIRST_READ, "sort_net", (None, ""))
    assert "The gate errors of `sort_net` were first read by this run, at commit abc1234." in report.report_text(
        small_record(), "run")
    monkeypatch.delitem(report.FIRST_READ, "sort_net")
    with pytest.raises(WireLoadError, match="sort_net has no first-read run"):
        report.report_text(small_record(), "run")
