import pytest

from gistwire.cells import FunctionError, cell_spec, evaluate, side_states, timing_sense
from gistwire.kits import KitError


def test_evaluate_follows_liberty_precedence():
    function = "!((A1&A2)|B1)"
    assert evaluate(function, {"A1": 1, "A2": 1, "B1": 0}) == 0
    assert evaluate(function, {"A1": 1, "A2": 0, "B1": 0}) == 1
    assert evaluate("A B + C'", {"A": 1, "B": 0, "C": 0}) == 1
    assert evaluate("A B + C'", {"A": 0, "B": 1, "C": 1}) == 0


def test_evaluate_rejects_garbled_functions():
    with pytest.raises(FunctionError):
        evaluate("!(A&B", {"A": 1, "B": 1})
    with pytest.raises(FunctionError):
        evaluate("A&Z", {"A": 1})


def test_a21oi_b1_has_three_side_states():
    states = side_states(cell_spec("a21oi_2"), "B1")
    assert [state for state, _ in states] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert {sense for _, sense in states} == {"negative_unate"}


def test_senses_of_the_built_cells():
    assert timing_sense(cell_spec("buf_8"), "A") == "positive_unate"
    assert timing_sense(cell_spec("nand3_1"), "C") == "negative_unate"
    assert timing_sense(cell_spec("mux2_1"), "S") == "non_unate"
    assert [state for state, _ in side_states(cell_spec("nand3_1"), "A")] == [{"B": 1, "C": 1}]


def test_unknown_cell_fails():
    with pytest.raises(KitError, match="inv_2"):
        cell_spec("nokit_inv_2")
