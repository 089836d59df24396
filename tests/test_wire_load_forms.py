import random
import re
from fractions import Fraction
from pathlib import Path

import pytest

from gistwire.nets import designs
from gistwire.nets.table import NetRow
from gistwire.wire_load import checks, crossval, evaluate, fit, forms, gate
from gistwire.wire_load.model import WireLoadError
from gistwire.wire_load.select import select

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "wire_load_checks_good.lib"


def row(design, fanout, capacitance_fF, size=8, length_um=10.0, resistance_ohm=40.0, name=None, role="training",
        area=1000.0, kind="signal"):
    return NetRow(design, size, "hd", role, kind, name or f"{design}_{size}_{fanout}_{capacitance_fF}",
                  "sky130_fd_sc_hd__inv_2", fanout, length_um, capacitance_fF, resistance_ohm, 2.0, area)


def spread(design, fanout, count, low, step=0.01, **keywords):
    return [row(design, fanout, low + step * index, name=f"{design}_{fanout}_{index}", **keywords)
            for index in range(count)]


# DESIGN WEIGHTS
def test_three_designs_of_100_40_and_10_nets_give_one_entry_in_any_order():
    # weights 1/100, 1/40 and 1/10 per net, 3 in all: design a fills 1, and b's 20th net reaches 1.5 exactly,
    # so the entry is the midpoint of b's 20th and 21st nets, 3.19 and 3.20 fF
    rows = spread("a", 1, 100, 1.0) + spread("b", 1, 40, 3.0) + spread("c", 1, 10, 5.0)
    for seed in range(4):
        random.Random(seed).shuffle(rows)
        entry, = forms.weighted_entries(rows)
        assert entry.capacitance * 1e15 == pytest.approx(3.195, abs=1e-12)
        assert (entry.nets, entry.designs, entry.weight) == (150, 3, 3.0)
    assert forms.pooled_entries(rows)[0].capacitance * 1e15 == pytest.approx(1.745, abs=1e-12)


def test_a_design_without_nets_at_a_fanout_gives_no_weight_there():
    rows = spread("a", 2, 10, 1.0) + spread("b", 2, 10, 3.0) + spread("c", 2, 10, 5.0) + spread("d", 1, 30, 9.0)
    entry, = forms.weighted_entries(rows)
    assert entry.fanout == 2 and entry.designs == 3 and entry.weight == 3.0
    assert entry.capacitance * 1e15 == pytest.approx(3.045, abs=1e-12)
    assert forms.net_weights(spread("a", 2, 4, 1.0)) == [Fraction(1, 10)] * 4


def test_one_net_far_above_weighs_a_tenth_by_hand():
    # a 9 nets (0.9), b 10 nets (1.0), c one net at 100 fF (0.1): b's first net reaches half of 2.0 exactly,
    # so the entry is (5.0 + 5.1) / 2; weighing each design by one over its count would give 5.45
    rows = spread("a", 3, 9, 4.0, step=0.1) + spread("b", 3, 10, 5.0, step=0.1) + [row("c", 3, 100.0)]
    entry, = forms.weighted_entries(rows)
    assert entry.capacitance * 1e15 == pytest.approx(5.05, abs=1e-12)


def test_two_designs_with_disjoint_ranges_meet_at_the_midpoint_by_hand():
    values = [1.0 + 0.1 * index for index in range(10)] + [3.0 + 0.1 * index for index in range(10)]
    weights = [Fraction(1, 10)] * 20
    assert forms.weighted_median(values, weights) == pytest.approx(2.45)
    assert forms.weighted_median(values[::-1], weights) == pytest.approx(2.45)
    rows = spread("a", 1, 10, 1.0, step=0.1) + spread("b", 1, 10, 3.0, step=0.1) + spread("c", 1, 10, 5.0, step=0.1)
    assert forms.weighted_entries(rows)[0].capacitance * 1e15 == pytest.approx(3.45, abs=1e-12)


def test_weighted_entry_needs_ten_nets_from_three_designs():
    assert forms.weighted_entries(spread("a", 1, 30, 1.0) + spread("b", 1, 30, 2.0)) == []
    assert forms.weighted_entries(spread("a", 1, 4, 1.0) + spread("b", 1, 3, 2.0) + spread("c", 1, 2, 3.0)) == []
    assert len(forms.weighted_entries(spread("a", 1, 5, 1.0) + spread("b", 1, 3, 2.0) + spread("c", 1, 2, 3.0))) == 1


def test_weighted_median_with_no_value_or_a_bad_weight_fails():
    with pytest.raises(WireLoadError, match="0 values"):
        forms.weighted_median([], [])
    with pytest.raises(WireLoadError, match="not positive"):
        forms.weighted_median([1.0, 2.0], [Fraction(1), Fraction(0)])


def test_design_weighted_capacitance_per_um_by_hand():
    # a: 30 fF over 100 um, b: 10 fF over 10 um, so 0.65 fF/um where the plain ratio of sums gives 0.36
    rows = [row("a", 1, 10.0, length_um=50.0), row("a", 1, 20.0, length_um=50.0), row("b", 1, 10.0, length_um=10.0)]
    assert forms.design_ratio(rows, lambda item: item.wire_capacitance_fF) == pytest.approx(0.65)
    with pytest.raises(WireLoadError, match="design b has 1 nets with 0 um"):
        forms.design_ratio(rows[:2] + [row("b", 1, 1.0, length_um=0.0)], lambda item: item.wire_capacitance_fF)


# FORM (C)
def entries(values, fanouts=None, weight=1.0):
    return [forms.Entry(fanout, 30, 3, weight, value) for fanout, value in zip(fanouts or range(1, 99), values)]


def test_a_spike_is_pooled_into_a_non_decreasing_table_by_hand():
    pooled = forms.pooled_violators(entries([2.0, 3.0, 9.0, 4.0, 5.0]))
    assert [entry.capacitance for entry in pooled] == pytest.approx([2.0, 3.0, 6.0, 6.0, 6.0])
    assert [entry.fanout for entry in pooled] == [1, 2, 3, 4, 5]
    heavy = entries([2.0, 3.0, 9.0, 4.0, 5.0])
    heavy[2].weight = 3.0
    # 9 at weight 3 pools with 4 to 31 / 4 = 7.75, and then with 5 to 36 / 5 = 7.2
    assert [entry.capacitance for entry in forms.pooled_violators(heavy)] == pytest.approx([2.0, 3.0, 7.2, 7.2, 7.2])


def test_a_gap_and_a_violator_give_no_entry_in_the_gap():
    rows = []
    for fanout, value in ((1, 2.0), (2, 5.0), (5, 4.0), (6, 7.0)):
        for design in "abc":
            rows += spread(design, fanout, 10, value, step=0.0)
    rows += spread("a", 3, 4, 9.0)
    fitted = fit.fit_group("g", rows, 0.15, form="c")
    assert [entry.fanout for entry in fitted.entries] == [1, 2, 5, 6]
    assert [entry.capacitance * 1e15 for entry in fitted.entries] == pytest.approx([2.0, 4.5, 4.5, 7.0])
    assert fitted.group is not None


def written_copy(tmp_path, group):
    """The good case library with its small group replaced by group, in pF and kohm."""
    text = GOOD.read_text()
    lines = [f"    capacitance : {group.capacitance * 1e12:.6g};", f"    resistance : {group.resistance / 1e3:.6g};",
             f"    slope : {group.slope:.6g};", "    area : 0.2;"]
    lines += [f"    fanout_length ({fanout}, {length:.6g});" for fanout, length in group.fanout_length]
    body = "\n".join(lines)
    text, count = re.subn(r'(wire_load \("gistwire_small"\) \{\n).*?(\n  \})', rf"\g<1>{body}\g<2>", text, flags=re.S)
    assert count == 1
    path = tmp_path / "pooled.lib"
    path.write_text(text)
    return path


def test_opensta_between_entries_and_past_the_last_equals_our_evaluator(tmp_path):
    rows = []
    for fanout, value in ((1, 2.0), (2, 5.0), (5, 4.0), (8, 9.0)):
        for design in "abc":
            rows += spread(design, fanout, 10, value, step=0.05)
    fitted = fit.fit_group("gistwire_small", rows, 0.2, form="c")
    assert [fanout for fanout, _ in fitted.group.fanout_length] == [1, 2, 5, 8]
    library = checks.read_library(written_copy(tmp_path, fitted.group))
    group = library.wire_loads.group("gistwire_small")
    fanouts = [3, 4, 6, 7, 9, 12]
    measured = checks.measure(library, tmp_path / "run", {"gistwire_small": fanouts})
    for fanout in fanouts:
        found = measured.nets["gistwire_small", fanout].capacitance
        assert found > 0
        assert checks.within(found, evaluate.capacitance(group, fanout)), fanout


# FORMS (D) AND (E)
def power_rows(scale_fF, exponent, area=1000.0, area_exponent=0.0, fanouts=range(1, 7), size=8):
    rows = []
    for fanout in fanouts:
        value = scale_fF * fanout ** exponent * area ** area_exponent
        for design in "abc":
            rows += [row(design, fanout, value, size=size, area=area, name=f"{design}_{size}_{fanout}_{index}")
                     for index in range(10)]
    return rows


def test_power_law_gives_back_a_and_b():
    surface = forms.power_law(forms.weighted_entries(power_rows(2.5, 0.8)))
    assert surface.scale * 1e15 == pytest.approx(2.5, rel=0.01)
    assert surface.fanout_exponent == pytest.approx(0.8, rel=0.01)
    fitted = fit.fit_group("g", power_rows(2.5, 0.8), 0.15, form="d")
    assert [fanout for fanout, _ in fitted.group.fanout_length] == [1, 2, 3, 4, 5, 6]
    capacitance = fitted.group.capacitance
    assert fitted.group.slope == pytest.approx(2.5e-15 * 0.8 * 6 ** -0.2 / capacitance, rel=0.01)


def test_power_surface_gives_back_a_b_and_c():
    points = {}
    for design, area in (("a", 2000.0), ("b", 6000.0), ("c", 20000.0)):
        rows = [item for item in power_rows(0.3, 0.7, area, 0.25) if item.design == design]
        points[design] = forms.block_points(rows, area)
    surface = forms.power_surface(points)
    assert surface.scale * 1e15 == pytest.approx(0.3, rel=0.01)
    assert surface.fanout_exponent == pytest.approx(0.7, rel=0.01)
    assert surface.area_exponent == pytest.approx(0.25, rel=0.01)


def test_power_law_with_a_falling_table_or_two_fanouts_fails():
    with pytest.raises(WireLoadError, match="fanout exponent -0.5 is not positive"):
        forms.power_law(forms.weighted_entries(power_rows(2.5, -0.5)))
    with pytest.raises(WireLoadError, match="needs entries at 3 fanouts, found \\[1, 2\\]"):
        forms.power_law(forms.weighted_entries(power_rows(2.5, 0.8, fanouts=(1, 2))))
    fitted = fit.fit_group("g", power_rows(2.5, -0.5), 0.15, form="d")
    assert fitted.group is None and "not positive" in fitted.reason
    with pytest.raises(WireLoadError, match="fanout exponent"):
        forms.power_surface({"a": forms.block_points(power_rows(2.5, -0.3, 2000.0), 2000.0),
                             "b": forms.block_points(power_rows(2.0, -0.3, 9000.0), 9000.0)})
    with pytest.raises(WireLoadError, match="needs points at 3 fanouts"):
        forms.power_surface({"a": forms.block_points(power_rows(2.5, 0.8, fanouts=(1, 2)), 2000.0)})


# CROSS-VALIDATION
AREAS = {"a": (1000.0, 5000.0, 20000.0), "b": (1100.0, 5500.0, 21000.0), "c": (1200.0, 6000.0, 22000.0),
         "d": (1300.0, 6500.0, 23000.0)}
SIZES = (8, 16, 32)


def training_set(scale=None, counts=None):
    """Four designs of three sizes, wire capacitance 2 + 1.5 f fF times the design's scale."""
    scale = scale or {}
    counts = counts or {}
    blocks, by_block, layers = [], {}, {}
    for design, areas in AREAS.items():
        for size, area in zip(SIZES, areas):
            blocks.append(fit.BlockArea(design, size, area))
            by_block[design, size] = [
                row(design, fanout, (2.0 + 1.5 * fanout + 0.01 * index) * scale.get(design, 1.0), size=size,
                    area=area, name=f"{design}_{size}_{fanout}_{index}")
                for fanout in (1, 2, 3, 4) for index in range(counts.get(design, 12))]
            layers[design, size] = {1: 10.0 * len(by_block[design, size])}
    return blocks, by_block, layers


def test_a_design_that_would_score_perfectly_if_it_leaked_does_not():
    # d reads ten times the others and has 200 nets per fanout, so a fit that saw it would be its own
    blocks, by_block, layers = training_set(scale={"d": 10.0}, counts={"d": 200})
    leaked = fit.candidate_loads(fit.fit_classes(blocks, by_block, "a", layers, {1: 0.14}), "sel")
    for size, area in zip(SIZES, AREAS["d"]):
        group = leaked.group(select(leaked.rows, area))
        result = gate.gate_block("d", area, group, by_block["d", size])
        assert result.passed and all(abs(item.median) < 0.05 for item in result.classes)

    scores = {score.form: score for score in crossval.cross_validate(blocks, by_block, layers, {1: 0.14})}
    for fold in scores["a"].folds["d"]:
        assert fold.passed == 0 and all(median < -0.8 for _, _, median in fold.classes)
    assert all(fold.passed == len(fold.classes) for fold in scores["b"].folds["a"])


def test_forms_with_unequal_scores_are_chosen_alike_in_both_orders():
    scores = [crossval.FormScore("a", passed=10, absolute=[0.1]), crossval.FormScore("d", passed=12, absolute=[0.3]),
              crossval.FormScore("b", passed=12, absolute=[0.2])]
    assert crossval.choose(scores).form == "b"
    assert crossval.choose(scores[::-1]).form == "b"
    scores[1].absolute = [0.1]
    assert crossval.choose(scores).form == "d" and crossval.choose(scores[::-1]).form == "d"


def test_a_tie_goes_to_the_earlier_form():
    scores = [crossval.FormScore(form, passed=5, absolute=[0.2, math_inf()]) for form in "edcba"]
    assert crossval.choose(scores).form == "a"
    assert crossval.choose(scores[:2]).form == "d"
    with pytest.raises(WireLoadError, match="not in the list"):
        crossval.choose([crossval.FormScore("z")])
    with pytest.raises(WireLoadError, match="no form was scored"):
        crossval.choose([])


def math_inf():
    return float("inf")


def test_a_fold_that_cannot_be_fitted_scores_its_classes_as_misses():
    blocks, by_block, layers = training_set()
    results = crossval.fold_blocks("b", blocks[:6], by_block, layers, {1: 0.14}, "a")
    # only b is left, one design per entry: form (b) has no entry, and each block of a is a miss
    assert [result.passed for result in results] == [0, 0, 0]
    assert all(result.reason and result.group is None for result in results)


# HELD-OUT DESIGN
def test_a_block_of_the_held_out_design_in_the_fit_stops_it_naming_the_block(monkeypatch):
    blocks, by_block, layers = training_set()
    by_block["b", 16] = by_block["b", 16] + [row("sort_net", 1, 3.0, size=16, role="held out")]
    with pytest.raises(WireLoadError, match="held-out block sort_net 16 hd in the fit's input"):
        fit.fit_classes(blocks, by_block, "b", layers, {1: 0.14})
    with pytest.raises(WireLoadError, match="held-out block sort_net 16 hd"):
        crossval.cross_validate(blocks, by_block, layers, {1: 0.14})

    # named held out in the design table, a mislabelled net still stops the fit
    monkeypatch.setitem(designs.DESIGNS, "sort_net", ("held out", "COUNT", (4, 8, 16)))
    by_block["b", 16][-1] = row("sort_net", 1, 3.0, size=16)
    with pytest.raises(WireLoadError, match="held-out block sort_net 16 hd"):
        fit.fit_group("g", by_block["b", 16], 0.15, form="a")


def test_a_training_design_missing_from_a_class_stops_the_fit():
    blocks, by_block, layers = training_set()
    blocks = [block for block in blocks if (block.design, block.size) != ("c", 32)] + [fit.BlockArea("c", 64, 1250.0)]
    with pytest.raises(WireLoadError, match="does not pool every training design"):
        fit.fit_classes(blocks, {**by_block, ("c", 64): by_block["c", 32]}, "b", {**layers, ("c", 64): {1: 1.0}},
                        {1: 0.14})
