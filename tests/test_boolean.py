import pytest

from unfloat_audit.boolean import BooleanError, equivalent, evaluate, parse, truth_table, variables


@pytest.mark.parametrize(
    "forms",
    [
        ("TE'", "!TE", "(TE')", "!(TE)", '"!TE"'),
        ("A B", "A&B", "A*B", "(A)(B)", "A(B)"),
        ("A+B", "A|B", "!(!A&!B)"),
        ("A^B", "A&!B|!A&B"),
        ("TE_B", "(TE_B)"),
        ("A''", "A", "!!A", "(A')'"),
    ],
)
def test_equal_functions_in_different_syntaxes(forms):
    for other in forms[1:]:
        assert equivalent(forms[0], other), (forms[0], other)


@pytest.mark.parametrize(
    "a, b",
    [
        ("TE", "TE'"),
        ("A&B", "A|B"),
        ("!A", "A"),
        ("A|B&C", "(A|B)&C"),
        ("A^B&C", "A^(B&C)"),
        ("!A&B", "!(A&B)"),
        ("A B+C", "A(B+C)"),
    ],
)
def test_unequal_functions(a, b):
    assert not equivalent(a, b)


@pytest.mark.parametrize(
    "a, b",
    [("A|B&C", "A|(B&C)"), ("A^B&C", "(A^B)&C"), ("!A&B", "(!A)&B"), ("A B+C", "(A&B)|C")],
)
def test_precedence(a, b):
    assert equivalent(a, b)


def test_variables_truth_table_and_evaluate():
    expression = parse("!(A & B)")
    assert variables(expression) == ("A", "B")
    assert truth_table(expression, ("A", "B")) == (1, 1, 1, 0)
    assert truth_table("A", ("A", "B")) == (0, 0, 1, 1)
    assert evaluate(expression, {"A": 1, "B": 1}) == 0
    with pytest.raises(BooleanError, match="'B'"):
        evaluate(expression, {"A": 1})


def test_pin_set_lacking_a_pin_raises():
    with pytest.raises(BooleanError, match="TE"):
        truth_table("A & !TE", ("A",))
    with pytest.raises(BooleanError):
        equivalent("A & !TE", "A", pins=("A",))


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A # B", "A && B", "!", "A + + B", "2"])
def test_garbled_text_raises(text):
    with pytest.raises(BooleanError, match="position"):
        parse(text)
