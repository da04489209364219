# ---------------------------------------------------------------------------
# test_logic.py : sum-of-products writer and expression parser
# ---------------------------------------------------------------------------
from itertools import product

import pytest

from olarcfinder.discover import logic
from olarcfinder.discover.logic import UNDETERMINED, ExpressionError


def table(names, function):
    return {levels: str(int(function(*(level == "1" for level in levels))))
            for levels in product("01", repeat=len(names))}


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("names, function, written", [
    (("A", "B"),      lambda a, b: False,                       "0"),
    (("A", "B"),      lambda a, b: True,                        "1"),
    (("A",),          lambda a: not a,                          "A'"),
    (("A", "B"),      lambda a, b: a != b,                      "A*!B + !A*B"),
    (("A", "B", "C"), lambda a, b, c: (a and b) or (b and c) or (a and c), "A*B + B*C + C*A"),
])
def test_expression_round_trip(names, function, written):
    text = logic.expression(list(names), table(names, function))
    parsed, _ = logic.parse(text)
    for levels in product((False, True), repeat=len(names)):
        assert parsed(dict(zip(names, levels))) == function(*levels)
    assert logic.equivalent(text, written, names)


def test_undetermined_table():
    assert logic.expression(["A"], {("0",): "1", ("1",): "X"}) == UNDETERMINED


# ---------------------------------------------------------------------------
# Equivalence
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("first, second, same", [
    ("!(A*B)", "!A+!B", True),
    ("A'",     "!A",    True),
    ("A*B",    "A+B",   False),
    ("A",      UNDETERMINED, False),
    (UNDETERMINED, UNDETERMINED, False),
])
def test_equivalent_both_orders(first, second, same):
    assert logic.equivalent(first, second) is same
    assert logic.equivalent(second, first) is same


@pytest.mark.parametrize("text", ["A*", "(A+B", "A $ B", ""])
def test_garbled_expression(text):
    with pytest.raises(ExpressionError):
        logic.parse(text)
    with pytest.raises(ExpressionError):
        logic.equivalent(text, "A")
