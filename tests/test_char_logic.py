import pytest

from zidra.char import logic


# evaluate

@pytest.mark.parametrize("function, values, expected", [
    ("!A", {"A": 0}, 1),
    ("!A", {"A": 1}, 0),
    ("A'", {"A": 1}, 0),
    ("A''", {"A": 1}, 1),
    ("A*B", {"A": 1, "B": 1}, 1),
    ("A*B", {"A": 1, "B": 0}, 0),
    ("A+B", {"A": 0, "B": 0}, 0),
    ("A+B", {"A": 0, "B": 1}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("A^B", {"A": 0, "B": 1}, 1),
    ("A B", {"A": 1, "B": 1}, 1),
    ("A B", {"A": 0, "B": 1}, 0),
    ("A'B", {"A": 0, "B": 1}, 1),
    ("!(A+B)", {"A": 0, "B": 0}, 1),
    ("!(A+B)", {"A": 1, "B": 0}, 0),
    ("(A+B)*C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A+B*C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A+B*C", {"A": 1, "B": 0, "C": 0}, 1),
    ("1", {}, 1),
    ("0", {}, 0),
    ("A*1", {"A": 1}, 1),
    ("A+0", {"A": 0}, 0),
])
def test_evaluate(function, values, expected):
    assert logic.evaluate(function, values) == expected


@pytest.mark.parametrize("function, values, expected", [
    ("A*B^C", {"A": 0, "B": 0, "C": 1}, 0),
    ("A+B^C", {"A": 1, "B": 1, "C": 1}, 1),
])
def test_evaluate_ranks_xor_above_and_and_or(function, values, expected):
    assert logic.evaluate(function, values) == expected


def test_evaluate_refuses_an_unknown_pin():
    with pytest.raises(logic.LogicError, match="reads C, which is not an input"):
        logic.evaluate("A*C", {"A": 1, "B": 1})


@pytest.mark.parametrize("function", ["(A+B", "!(A*(B+A)"])
def test_evaluate_refuses_an_unclosed_parenthesis(function):
    with pytest.raises(logic.LogicError, match="ends early|unclosed"):
        logic.evaluate(function, {"A": 1, "B": 1})


def test_evaluate_refuses_a_stray_closing_parenthesis():
    with pytest.raises(logic.LogicError, match="left over"):
        logic.evaluate("A+B)", {"A": 1, "B": 1})


@pytest.mark.parametrize("function", ["A=B", "A$B", "A%B"])
def test_evaluate_refuses_a_stray_character(function):
    with pytest.raises(logic.LogicError, match="unknown character"):
        logic.evaluate(function, {"A": 1, "B": 1})


@pytest.mark.parametrize("function", ["", "A+", "A*"])
def test_evaluate_refuses_a_missing_operand(function):
    with pytest.raises(logic.LogicError, match="ends early"):
        logic.evaluate(function, {"A": 1})


# arcs

def test_arcs_of_an_inverter():
    found = logic.arcs({"Y": "!A"}, ["A"])

    assert found == {("A", "Y"): [logic.Arc("A", "Y", (), "negative_unate")]}
    assert logic.timing_sense(found[("A", "Y")]) == "negative_unate"


def test_arcs_of_a_nand_hold_the_other_input_high():
    found = logic.arcs({"Y": "!(A*B)"}, ["A", "B"])

    assert found[("A", "Y")] == [logic.Arc("A", "Y", (("B", 1),), "negative_unate")]
    assert found[("B", "Y")] == [logic.Arc("B", "Y", (("A", 1),), "negative_unate")]
    assert found[("A", "Y")][0].when() == "B"


def test_arcs_of_a_xor_have_both_senses():
    states = logic.arcs({"Y": "A^B"}, ["A", "B"])[("A", "Y")]

    assert [(arc.side, arc.sense) for arc in states] == [
        ((("B", 0),), "positive_unate"), ((("B", 1),), "negative_unate")]
    assert logic.timing_sense(states) == "non_unate"


@pytest.mark.parametrize("function, inputs", [({"HI": "1", "LO": "0"}, []), ({"Y": "1"}, ["A"])])
def test_arcs_of_a_constant_are_none(function, inputs):
    assert logic.arcs(function, inputs) == {}


def test_timing_sense_refuses_no_side_state():
    with pytest.raises(logic.LogicError, match="no side state"):
        logic.timing_sense([])


def test_when_writes_low_pins_inverted():
    assert logic.Arc("C", "Y", (("A", 0), ("B", 1)), "negative_unate").when() == "!A*B"


def test_input_states_cover_every_level():
    assert logic.input_states(["A", "B"]) == [
        {"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
