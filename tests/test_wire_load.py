import math

import pytest

from gistwire.__main__ import main
from gistwire.nets.table import NetRow, TableError, read_rows, write_rows
from gistwire.wire_load import evaluate, fit, gate, run
from gistwire.wire_load.model import SelectionRow, WireLoad, WireLoadError, WireLoads
from gistwire.wire_load.select import check_rows, rows_for, select

TRAINING = [fit.BlockArea("mac", 8, 3000.0), fit.BlockArea("uart_fifo", 8, 5000.0),
            fit.BlockArea("mac", 16, 10000.0), fit.BlockArea("uart_fifo", 16, 12000.0),
            fit.BlockArea("mac", 24, 30000.0), fit.BlockArea("uart_fifo", 32, 33000.0)]


def net(fanout, capacitance_fF, length_um=10.0, resistance_ohm=50.0, kind="signal", name="n", design="crc_alu",
        size=16, area=3500.0):
    return NetRow(design, size, "hd", "held out", kind, name, "sky130_fd_sc_hd__inv_2", fanout, length_um,
                  capacitance_fF, resistance_ohm, 2.0, area)


def group(entries=((1, 10.0), (2, 15.0), (4, 30.0)), slope=5.0, capacitance=0.2e-15, name="g"):
    return WireLoad(name, capacitance, 2.0, slope, 0.15, tuple(entries))


# AREA CLASSES
def test_classes_pool_both_designs_with_geometric_bounds():
    classes, bounds = fit.area_classes(TRAINING)
    assert [[block.label for block in members] for members in classes] == [
        ["mac 8", "uart_fifo 8"], ["mac 16", "uart_fifo 16"], ["mac 24", "uart_fifo 32"]]
    assert bounds[0] == 0 and bounds[-1] == 330000.0
    assert bounds[1] == pytest.approx((5000 * 10000) ** 0.5)
    assert bounds[2] == pytest.approx((12000 * 30000) ** 0.5)


def test_a_wide_lower_class_keeps_its_largest_block_below_the_bound():
    # a mean over all four blocks would put the bound at 5477, below uart_fifo 8
    blocks = [fit.BlockArea("mac", 8, 1000.0), fit.BlockArea("uart_fifo", 8, 9000.0),
              fit.BlockArea("mac", 16, 10000.0), fit.BlockArea("uart_fifo", 16, 12000.0)]
    classes, bounds = fit.area_classes(blocks, count=2)
    assert [[block.label for block in members] for members in classes] == [["mac 8", "uart_fifo 8"],
                                                                           ["mac 16", "uart_fifo 16"]]
    assert bounds[1] == pytest.approx((9000 * 10000) ** 0.5)
    assert 9000 < bounds[1] < 10000


def test_class_of_one_design_stops_the_fit():
    blocks = [fit.BlockArea("mac", size, area) for size, area in ((8, 3000), (16, 4000))]
    blocks += [fit.BlockArea("uart_fifo", size, area) for size, area in ((8, 20000), (16, 25000))]
    with pytest.raises(WireLoadError, match="does not pool every training design"):
        fit.area_classes(blocks, count=2)


def test_block_outside_its_row_stops_the_fit():
    # two blocks of one area on either side of a class bound put the bound on both
    blocks = [fit.BlockArea("mac", 8, 100.0), fit.BlockArea("uart_fifo", 8, 10000.0),
              fit.BlockArea("uart_fifo", 16, 10000.0), fit.BlockArea("mac", 16, 10002.0)]
    with pytest.raises(WireLoadError, match="uart_fifo 8 .* lies outside its class row"):
        fit.area_classes(blocks, count=2)


@pytest.mark.parametrize("count", [1, 4])
def test_class_count_is_two_or_three(count):
    with pytest.raises(WireLoadError, match="area classes"):
        fit.area_classes(TRAINING, count=count)


def test_held_out_just_under_and_over_each_bound():
    _, bounds = fit.area_classes(TRAINING)
    for index, bound in enumerate(bounds[1:-1], 1):
        held_out = [fit.BlockArea("crc_alu", 1, 1000.0), fit.BlockArea("crc_alu", 2, bound * (1 - 1e-9)),
                    fit.BlockArea("crc_alu", 3, bound), fit.BlockArea("crc_alu", 4, 100000.0)]
        selected = fit.held_out_map(bounds, held_out)
        assert held_out[1] in selected[index - 1]
        assert held_out[2] in selected[index]


def test_class_that_no_held_out_block_selects_stops_the_fit():
    _, bounds = fit.area_classes(TRAINING)
    held_out = [fit.BlockArea("crc_alu", 16, 4000.0), fit.BlockArea("crc_alu", 64, 40000.0)]
    with pytest.raises(WireLoadError, match=r"no held-out block selects class 2 .*crc_alu 16 4000 um2"):
        fit.held_out_map(bounds, held_out)


def test_held_out_block_past_the_last_row_stops_the_fit():
    _, bounds = fit.area_classes(TRAINING)
    with pytest.raises(WireLoadError, match="past the last row"):
        fit.held_out_map(bounds, [fit.BlockArea("crc_alu", 16, bounds[-1])])


# SELECTION ROWS AND THE SELECTOR
ROWS = rows_for([0.0, 100.0, 1000.0, 5000.0], ["small", "medium", "large"])


def test_rows_with_min_equal_to_max_fail():
    with pytest.raises(WireLoadError, match="minimum 100 not below maximum 100"):
        check_rows((SelectionRow(0, 100, "a"), SelectionRow(100, 100, "b"), SelectionRow(100, 200, "c")))


@pytest.mark.parametrize("rows, message", [
    ((SelectionRow(0, 100, "a"), SelectionRow(150, 200, "b")), "starts at 150 um2 where row 1 ends at 100"),
    ((SelectionRow(10, 100, "a"),), "starts at 10 um2, not 0"),
    ((SelectionRow(0, 100, "a"), SelectionRow(200, 100, "b")), "minimum 200 not below maximum 100"),
    ((), "no row"),
])
def test_rows_not_contiguous_fail(rows, message):
    with pytest.raises(WireLoadError, match=message):
        check_rows(rows)


@pytest.mark.parametrize("areas", [(60.0, 600.0), (600.0, 60.0)])
def test_selector_picks_by_area_in_either_order(areas):
    picked = {area: select(ROWS, area) for area in areas}
    assert picked == {60.0: "small", 600.0: "medium"}


def test_area_on_a_bound_takes_the_upper_row():
    assert select(ROWS, 100.0) == "medium"
    assert select(ROWS, math.nextafter(100.0, 0)) == "small"
    assert select(ROWS, 0.0) == "small"


@pytest.mark.parametrize("area", [5000.0, 1e9, -1.0, float("nan")])
def test_area_outside_the_rows_fails(area):
    with pytest.raises(WireLoadError, match="past the last selection row|not a non-negative number"):
        select(ROWS, area)


# FANOUT_LENGTH, SLOPE, CAPACITANCE AND RESISTANCE
def training_net(fanout, capacitance_fF, length_um=10.0, resistance_ohm=50.0, name="n", design="mac", size=8):
    return NetRow(design, size, "hd", "training", "signal", name, "sky130_fd_sc_hd__inv_2", fanout, length_um,
                  capacitance_fF, resistance_ohm, 2.0, 3500.0)


def rows_at(counts, capacitance=lambda fanout, index: 2.0 + fanout + 0.01 * index):
    return [training_net(fanout, capacitance(fanout, index), name=f"n{fanout}_{index}")
            for fanout, number in counts.items() for index in range(number)]


def test_entry_needs_ten_nets():
    fitted = fit.fit_group("g", rows_at({1: 10, 2: 9, 3: 10, 6: 12}), 0.15)
    assert [entry.fanout for entry in fitted.entries] == [1, 3, 6]
    assert fitted.counts == {1: 10, 2: 9, 3: 10, 6: 12}


def test_gap_in_fanout_gives_no_entry():
    fitted = fit.fit_group("g", rows_at({1: 10, 2: 10, 5: 10, 6: 4}), 0.15)
    assert [fanout for fanout, _ in fitted.group.fanout_length] == [1, 2, 5]


def test_ratio_of_sums_and_median_entry_by_hand():
    rows = [training_net(1, 3.0, length_um=0.0, resistance_ohm=30.0)] * 5 + [training_net(1, 5.0, length_um=20.0,
                                                                         resistance_ohm=90.0)] * 6
    rows += [training_net(2, 8.0, length_um=30.0, resistance_ohm=70.0)] * 10
    fitted = fit.fit_group("g", rows, 0.15)
    capacitance = (5 * 3.0 + 6 * 5.0 + 10 * 8.0) * 1e-15 / (6 * 20.0 + 10 * 30.0)
    assert fitted.group.capacitance * 1e15 == pytest.approx(capacitance * 1e15, rel=1e-12)
    assert fitted.group.resistance == pytest.approx((5 * 30 + 6 * 90 + 10 * 70) / 420.0, rel=1e-12)
    assert dict(fitted.group.fanout_length)[1] == pytest.approx(5.0e-15 / capacitance, rel=1e-12)
    assert dict(fitted.group.fanout_length)[1] != pytest.approx(4.0e-15 / capacitance)


def test_slope_is_least_squares_over_the_upper_half():
    # lengths rise by 3 um per fanout from fanout 2 on, and the fanout-1 nets would pull it down
    capacitance = 0.2e-15
    rows = []
    for fanout in (1, 2, 3, 4):
        for index in range(10):
            length = 30.0 if fanout == 1 else 3.0 * fanout + (index - 4.5) * 0.1
            rows.append(training_net(fanout, length * capacitance * 1e15, length_um=length))
    fitted = fit.fit_group("g", rows, 0.15)
    assert fitted.slope_nets == 30
    assert fitted.group.slope == pytest.approx(3.0, rel=1e-9)


def test_slope_from_one_fanout_is_not_written():
    # the last entry's own nets always make up ten, so a tail at a single fanout is what fails
    fitted = fit.fit_group("g", rows_at({1: 20, 6: 10}), 0.15)
    assert fitted.group is None and "two fanouts" in fitted.reason
    assert fitted.slope_nets == 10
    fitted = fit.fit_group("g", rows_at({1: 20, 6: 10, 4: 1}), 0.15)
    assert fitted.group is not None and fitted.slope_nets == 11


@pytest.mark.parametrize("change", [{"wire_capacitance_fF": 0.0}, {"resistance_ohm": 0.0}])
def test_class_without_wire_capacitance_or_resistance_stops_the_fit(change):
    rows = [training_net(fanout, 0.0 if "wire_capacitance_fF" in change else 3.0,
                resistance_ohm=change.get("resistance_ohm", 50.0), name=f"n{fanout}_{index}")
            for fanout in (1, 2) for index in range(12)]
    with pytest.raises(WireLoadError, match="every net needs a wire capacitance"):
        fit.fit_group("g", rows, 0.15)


def test_net_with_no_load_stops_the_fit():
    with pytest.raises(WireLoadError, match="nets with no load cannot be fitted: lonely"):
        fit.fit_group("g", rows_at({1: 10}) + [training_net(0, 2.0, name="lonely")], 0.15)


def test_class_with_no_entry_is_listed_with_its_counts():
    fitted = fit.fit_group("g", rows_at({1: 9, 3: 4}), 0.15)
    assert fitted.group is None
    assert fitted.reason == "no fanout has 10 nets (counts 1: 9, 3: 4)"


# LOOKUP BY OPENSTA'S RULES
LOOKUP = group(entries=((2, 10.0), (3, 14.0), (6, 29.0), (10, 41.0)), slope=4.0)


@pytest.mark.parametrize("fanout, length", [
    (2, 10.0), (3, 14.0), (4, 14.0 + 15.0 / 3), (5, 14.0 + 30.0 / 3), (8, 29.0 + 12.0 / 2), (10, 41.0),
    (12, 41.0 + 2 * 4.0), (1, 10.0 - 4.0), (0, 2.0),
])
def test_lookup_on_entries_between_past_and_below(fanout, length):
    assert evaluate.length(LOOKUP, fanout) == pytest.approx(length, rel=1e-12)


def test_lookup_below_the_first_entry_clips_at_zero():
    steep = group(entries=((3, 10.0), (5, 20.0)), slope=8.0)
    assert evaluate.length(steep, 2) == pytest.approx(2.0)
    assert evaluate.length(steep, 1) == 0.0


def test_one_net_by_hand():
    # fanout 5 lies two thirds of the way from entry 3 to entry 6: 24 um at 0.2 fF/um is 4.8 fF and 24 * 2 ohm
    assert evaluate.capacitance(LOOKUP, 5) * 1e15 == pytest.approx(4.8, rel=1e-9)
    assert evaluate.resistance(LOOKUP, 5) == pytest.approx(48.0, rel=1e-9)


def test_group_entries_must_ascend():
    with pytest.raises(WireLoadError, match="not ascending"):
        group(entries=((2, 10.0), (2, 12.0)))
    with pytest.raises(WireLoadError, match="no fanout_length entry"):
        group(entries=())


# THE GATE
def block_rows(fanout_errors, group_=None, kind="signal"):
    """Nets whose prediction by group_ is off by each given signed error."""
    group_ = group_ or group()
    rows = []
    for index, (fanout, error) in enumerate(fanout_errors):
        actual = evaluate.capacitance(group_, fanout) / (1 + error)
        rows.append(net(fanout, actual * 1e15, kind=kind, name=f"n{index}"))
    return rows


@pytest.mark.parametrize("error, passed", [(0.2499, True), (0.2501, False), (-0.2499, True), (-0.2501, False)])
def test_class_median_just_inside_and_outside_in_both_signs(error, passed):
    rows = block_rows([(1, error)] * 11 + [(1, 0.0)] * 10 + [(1, 2 * error)] * 10)
    result = gate.gate_block("b", 100.0, group(), rows)
    assert result.classes[0].median == pytest.approx(error, abs=1e-9)
    assert result.passed is passed


def test_class_of_nine_merges_into_the_class_below():
    rows = block_rows([(1, 0.0)] * 10 + [(2, 0.0)] * 10 + [(3, 0.1)] * 10 + [(4, 0.0)] * 12 + [(6, 0.5)] * 9)
    result = gate.gate_block("b", 100.0, group(), rows)
    assert [fanout_class.label for fanout_class in result.classes] == ["1", "2", "3", "4+"]
    assert len(result.classes[-1].errors) == 21


def test_merging_cascades_and_the_lowest_class_merges_up():
    assert gate.merged_classes([1] * 3 + [2] * 20 + [9] * 5 + [20] * 4) == [(1, None)]
    assert gate.merged_classes([1] * 3 + [2] * 20 + [5] * 5 + [9] * 5 + [20] * 4) == [(1, 4), (5, None)]
    assert gate.merged_classes([1] * 10 + [2] * 10 + [3] * 10 + [4] * 10 + [6] * 10 + [9] * 10 + [20] * 10) == [
        (1, 1), (2, 2), (3, 3), (4, 4), (5, 7), (8, 15), (16, None)]
    assert gate.merged_classes([1] * 9 + [2] * 10) == [(1, None)]
    with pytest.raises(WireLoadError, match="9 gated nets"):
        gate.merged_classes([1] * 5 + [16] * 4)


def test_port_nets_are_gated_and_reported_apart():
    rows = block_rows([(1, 0.1)] * 10) + block_rows([(1, -0.6)] * 11, kind="port")
    result = gate.gate_block("b", 100.0, group(), rows)
    assert result.classes[0].median == pytest.approx(-0.6) and not result.passed
    assert result.classes[0].signal_median == pytest.approx(0.1)


def test_clock_and_reset_nets_stay_out_of_the_gate():
    rows = block_rows([(1, 0.0)] * 10) + block_rows([(1, 5.0)] * 20, kind="clock")
    assert gate.gate_block("b", 100.0, group(), rows).passed


@pytest.mark.parametrize("capacitance", [0.0, float("nan")])
def test_net_without_wire_capacitance_fails(capacitance):
    rows = block_rows([(1, 0.0)] * 10)
    rows[3].wire_capacitance_fF = capacitance
    with pytest.raises(WireLoadError, match="n3 has wire capacitance"):
        gate.gate_block("b", 100.0, group(), rows)


def test_garbled_or_short_net_table_fails(tmp_path):
    path = tmp_path / "nets.csv"
    write_rows(path, block_rows([(1, 0.0)] * 3))
    assert len(read_rows(path)) == 3
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [lines[2].replace(",1,", ",one,", 1)] + lines[3:]) + "\n")
    with pytest.raises(TableError, match="unreadable row"):
        read_rows(path)
    path.write_text("\n".join(lines[:2] + [",".join(lines[2].split(",")[:-1])]) + "\n")
    with pytest.raises(TableError, match="unreadable row"):
        read_rows(path)
    with pytest.raises(TableError, match="no net table"):
        read_rows(tmp_path / "missing.csv")


# PASSING GROUPS, RE-POINTED ROWS AND THE DEFAULT
CLASS_AREAS = {"small": 50.0, "medium": 300.0, "large": 2000.0}
GROUPS = {"small": group(name="small", capacitance=0.2e-15), "medium": group(name="medium", capacitance=0.3e-15),
          "large": group(name="large", capacitance=0.36e-15)}


def three_groups():
    return WireLoads(tuple(GROUPS.values()), "sel", ROWS, "small")


def held_out(truths):
    """One block per row, whose nets read exactly what the group named by truths (or given) predicts."""
    return [(f"crc_{row}", area, block_rows([(1, 0.0)] * 10, GROUPS.get(truth, truth)))
            for (area, row), truth in zip(((60.0, "small"), (600.0, "medium"), (3000.0, "large")), truths)]


def test_all_pass_keeps_every_row():
    passing, rows, default, _ = gate.decide(three_groups(), CLASS_AREAS, held_out(["small", "medium", "large"]))
    assert passing == ["small", "medium", "large"] and rows == ROWS and default == "small"


def test_miss_in_the_middle_repoints_its_row_contiguously():
    # the middle block reads what small predicts, so medium is 50% high there and small is gated on it
    passing, rows, default, gates = gate.decide(three_groups(), CLASS_AREAS, held_out(["small", "small", "large"]))
    assert passing == ["small", "large"] and default == "small"
    assert not gates["crc_medium", "medium"].passed and gates["crc_medium", "small"].passed
    assert [row.group for row in rows] == ["small", "small", "large"]
    check_rows(rows)


def test_miss_of_the_default_group_moves_the_default():
    passing, rows, default, gates = gate.decide(three_groups(), CLASS_AREAS, held_out(["medium", "medium", "large"]))
    assert passing == ["medium", "large"] and default == "medium"
    assert [row.group for row in rows] == ["medium", "medium", "large"]
    assert gates["crc_small", "medium"].passed
    check_rows(rows)


def test_repointed_group_that_misses_is_dropped_too():
    # the small block reads 0.45 fF/um: small is 56% low there, medium 33% low and large 20% low
    truth = group(name="truth", capacitance=0.45e-15)
    passing, rows, default, _ = gate.decide(three_groups(), CLASS_AREAS, held_out([truth, "medium", "large"]))
    assert passing == ["large"] and default == "large"
    assert [row.group for row in rows] == ["large", "large", "large"]


def test_nearest_group_in_both_orders():
    assert gate.nearest("medium", ["small", "large"], CLASS_AREAS) == "small"
    assert gate.nearest("medium", ["large", "small"], CLASS_AREAS) == "small"
    even = {"small": 100.0, "medium": 1000.0, "large": 10000.0}
    assert gate.nearest("medium", ["large", "small"], even) == "small"
    assert gate.nearest("small", [], CLASS_AREAS) is None


def test_group_that_no_held_out_block_selects_stops_the_gate():
    with pytest.raises(WireLoadError, match="no held-out block selects group large"):
        gate.decide(three_groups(), CLASS_AREAS, held_out(["small", "medium"]))


def test_median_without_ports_needs_ten_nets():
    rows = block_rows([(1, 0.0)] * 10) + block_rows([(8, 0.9)] * 9) + block_rows([(8, 0.0)] * 9, kind="port")
    upper = gate.gate_block("b", 100.0, group(), rows).classes[-1]
    assert upper.label == "8+" and len(upper.errors) == 18 and upper.signal_median is None
    rows += block_rows([(8, 0.9)])
    assert gate.gate_block("b", 100.0, group(), rows).classes[-1].signal_median == pytest.approx(0.9)


def test_every_group_missing_leaves_no_selection():
    blocks = [(name, area, block_rows([(1, -0.9)] * 10, GROUPS["large"])) for name, area, _ in
              held_out(["small"] * 3)]
    passing, rows, default, _ = gate.decide(three_groups(), CLASS_AREAS, blocks)
    assert passing == [] and rows == () and default is None


# LAYER MIX
LOG = """[DEBUG EST-est_rc] net _000_
[DEBUG EST-est_rc] _000_:1 -> _000_:2 via 1-2 r=0.009
[DEBUG EST-est_rc] _000_:3 -> _000_:4 6.90u layer=3 r=0.006 c=0.002
[DEBUG EST-est_rc] _000_:4 -> _000_:5 13.80u layer=2 r=0.006 c=0.002
[DEBUG EST-est_rc] net \\a\\[0\\]
[DEBUG EST-est_rc] x:1 -> x:2 3.00u layer=3 r=0.006 c=0.002
"""


def test_layer_mix_by_hand():
    lengths = fit.segment_lengths(LOG)
    assert lengths["_000_"] == {3: 6.9, 2: 13.8}
    totals = {3: 6.9 + 3.0, 2: 13.8}
    assert fit.area_per_um(totals, {2: 0.14, 3: 0.30}) == pytest.approx((9.9 * 0.30 + 13.8 * 0.14) / 23.7)


def test_layer_mix_without_widths_or_lines_fails():
    with pytest.raises(WireLoadError, match="no width"):
        fit.area_per_um({7: 1.0}, {2: 0.14})
    with pytest.raises(WireLoadError, match="no estimator debug line"):
        fit.segment_lengths("nothing here\n")


# COMMAND
def test_nokit_twin_fails_and_lists_the_known_names(capsys):
    assert main(["wire-load", "--library", "nokit", "--build", "build/none"]) == 1
    error = capsys.readouterr().err
    assert "nokit" in error and "hd" in error and "hdll" in error


# PENDING LIST
def record_with(written):
    classes = [{"fanouts": "1", "nets": 20, "median": 0.1, "passed": True},
               {"fanouts": "2+", "nets": 12, "median": 0.4, "passed": False}]
    return {"twins": {"hd": {
        "bounds_um2": [0.0, 100.0, 1000.0],
        "groups": [{"name": "gistwire_small", "blocks": ["mac 8", "uart_fifo 8"]},
                   {"name": "gistwire_large", "blocks": ["mac 24", "uart_fifo 32"],
                    "reason": "no fanout has 10 nets (counts 1: 9)"}],
        "written": {"groups": written},
        "gates": [{"block": "crc_alu_16_hd", "group": "gistwire_small", "passed": False, "classes": classes}]}}}


def test_pending_rows_name_each_group_left_out_with_its_errors():
    rows = dict(run.pending_rows(record_with([])))
    assert rows["gistwire:wire_load:hd/gistwire_small"] == (
        "hd class of mac 8 and uart_fifo 8, 0 to 100 um2: median wire-capacitance error past 25% on crc_alu 16 "
        "fanout 2+ +40.0% (12 nets); left out of the library")
    assert rows["gistwire:wire_load:hd/gistwire_large"].endswith("not fitted, no fanout has 10 nets (counts 1: 9)")
    assert list(dict(run.pending_rows(record_with(["gistwire_small"])))) == ["gistwire:wire_load:hd/gistwire_large"]


@pytest.mark.parametrize("listed, missed, written, message", [
    (["hd/gistwire_small"], ["hd/gistwire_small", "hd/gistwire_large"], [], "hd/gistwire_large is missing"),
    (["hd/gistwire_small", "hd/gistwire_large"], ["hd/gistwire_large"], ["hd/gistwire_small"],
     "hd/gistwire_small stands there, but the group is written"),
    (["hd/gistwire_small", "hd/gistwire_tiny"], ["hd/gistwire_small"], [], "hd/gistwire_tiny names no fitted"),
])
def test_pending_list_must_match_the_gate(tmp_path, listed, missed, written, message):
    path = tmp_path / "pending"
    key = "gistwire:wire_load:"
    path.write_text("gistwire:other   a row of another part\n" + "".join(f"{key}{name}  reason\n" for name in listed))
    with pytest.raises(WireLoadError, match=message):
        run.check_pending([key + name for name in missed], [key + name for name in written], ["hd"],
                          record_with([]), path)


def test_pending_list_that_matches_passes_and_other_twins_are_left_alone(tmp_path):
    path = tmp_path / "pending"
    rows = dict(run.pending_rows(record_with(["gistwire_small"])))
    large = "gistwire:wire_load:hd/gistwire_large"
    path.write_text(f"{large}    {rows[large]}\ngistwire:wire_load:hdll/gistwire_small  reason\n")
    run.check_pending([large], ["gistwire:wire_load:hd/gistwire_small"], ["hd"], record_with(["gistwire_small"]),
                      path)


def test_pending_row_with_stale_figures_fails(tmp_path):
    path = tmp_path / "pending"
    rows = dict(run.pending_rows(record_with([])))
    small = "gistwire:wire_load:hd/gistwire_small"
    large = "gistwire:wire_load:hd/gistwire_large"
    path.write_text(f"{small}  {rows[small].replace('+40.0%', '+1.0%')}\n{large}  {rows[large]}\n")
    with pytest.raises(WireLoadError, match="hd/gistwire_small gives other figures than the gate"):
        run.check_pending([small, large], [], ["hd"], record_with([]), path)
    path.write_text(f"{small}  {rows[small]}\n{large}  {rows[large]}\n")
    run.check_pending([small, large], [], ["hd"], record_with([]), path)
    with pytest.raises(WireLoadError, match="pending list is missing"):
        run.check_pending([], [], ["hd"], record_with([]), tmp_path / "none")


@pytest.mark.parametrize("truths", [["small", "small", "large"], ["medium", "medium", "large"]])
def test_selection_left_by_a_miss_reads_in_opensta_without_warning(tmp_path, truths):
    from test_liberty_wire_load import opensta_complaints, written

    passing, rows, default, _ = gate.decide(three_groups(), CLASS_AREAS, held_out(truths))
    product = WireLoads(tuple(GROUPS[name] for name in passing), "sel", rows, default)
    assert len(passing) == 2
    assert opensta_complaints(tmp_path, written(tmp_path, product), passing) == []


def test_classes_do_not_depend_on_the_order_of_the_blocks():
    assert fit.area_classes(TRAINING) == fit.area_classes(list(reversed(TRAINING)))
    assert fit.area_classes(TRAINING) == fit.area_classes(TRAINING[3:] + TRAINING[:3])


def test_held_out_net_without_its_spef_capacitance_fails(tmp_path):
    path = tmp_path / "nets.csv"
    write_rows(path, block_rows([(1, 0.0)] * 3))
    lines = path.read_text().splitlines()
    fields = lines[2].split(",")
    fields[9] = ""
    path.write_text("\n".join(lines[:2] + [",".join(fields)] + lines[3:]) + "\n")
    with pytest.raises(TableError, match=":3: unreadable row"):
        read_rows(path)
    fields[9] = "inf"
    path.write_text("\n".join(lines[:2] + [",".join(fields)] + lines[3:]) + "\n")
    with pytest.raises(TableError, match=":3: unreadable row"):
        read_rows(path)
