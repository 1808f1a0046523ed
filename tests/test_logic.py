"""Cell logic"""

import itertools
import re

import pytest

from icdualrail.logic import (
    And,
    LogicError,
    Not,
    Or,
    Var,
    dual,
    evaluate,
    format,
    gate_net,
    inputs,
    literals,
    parse,
    truth_table,
    verilog,
)

# expression, inputs, outputs in counting order with the first input most significant
EXAMPLES = {
    "A": ("A", "01"),
    "!A": ("A", "10"),
    "A&B": ("AB", "0001"),
    "A|B": ("AB", "0111"),
    "A&!B|!A&B": ("AB", "0110"),
    "A&B|A&C|B&C": ("ABC", "00010111"),
    "(A|B)&C": ("ABC", "00010101"),
    "!(A&B)": ("AB", "1110"),
    "!!A|B": ("AB", "0111"),
}

REFUSALS = {
    "": "empty expression",
    "   ": "empty expression",
    "A&": "operator '&' at column 2 has no operand after it",
    "|A": "operator '|' at column 1 has no operand before it",
    "!": "operator '!' at column 1 has no operand after it",
    "A&(|B)": "operator '|' at column 4 has no operand before it",
    "(A&B": "unbalanced '(' at column 1",
    "A&B)": "unbalanced ')' at column 4",
    "()": "empty parentheses at column 1",
    "A B": "missing operator between A and B at column 3",
    "A^B": "character '^' at column 2 is not an operator",
    "A+B": "character '+' at column 2 is not an operator",
    "~A": "character '~' at column 1 is not an operator",
    "A*B": "character '*' at column 2 is not an operator",
    "0": "constant or number 0 at column 1 is not an input name",
    "A|1": "constant or number 1 at column 3 is not an input name",
    "a&B": "input a at column 1 must be upper-case letters and digits",
    "A&Bx": "input Bx at column 3 must be upper-case letters and digits",
    "A_N": "input A_N at column 1 is the complement rail of A; write !A",
    "B&A_N": "input A_N at column 3 is the complement rail of A; write !A",
    "A_B|C": "input A_B at column 1 contains '_', which only complement rails may use",
    "A&!A": "expression A&!A is constant 0",
    "A|!A": "expression A|!A is constant 1",
    "A&B&C&D&E&F&G": "7 inputs (A, B, C, D, E, F, G) exceed the limit of 6",
}


def vectors(expr):
    """Return every input vector of an expression as a dict."""
    names = inputs(expr)
    for values in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, values))


def run_verilog(text, values):
    """Return the value of a Verilog expression, read as Python."""
    python = text.replace("~", " not ").replace("&", " and ").replace("|", " or ")
    return eval(python, {}, dict(values))


@pytest.mark.parametrize("text", EXAMPLES)
def test_truth_table(text):
    print(f"logic: {text} against its hand truth table")
    names, outputs = EXAMPLES[text]
    expr = parse(text)
    assert inputs(expr) == list(names)
    rows = truth_table(expr)
    assert [output for _, output in rows] == [digit == "1" for digit in outputs]

    # check the counting order and evaluate on its own
    assert [values for values, _ in rows] == list(itertools.product((False, True), repeat=len(names)))
    for values, output in rows:
        assert evaluate(expr, dict(zip(names, values))) == output


def test_tree():
    print("logic: trees of precedence, grouping and flattening")
    a, b, c = Var("A"), Var("B"), Var("C")
    assert parse("A|B&C") == parse("A|(B&C)") == Or((a, And((b, c))))
    assert parse("!A&B") == And((Not(a), b))
    assert parse(" ( A | B ) & C ") == And((Or((a, b)), c))
    assert parse("(A&B)&C") == parse("A&(B&C)") == And((a, b, c))
    assert And((And((a, b)), c)).items == (a, b, c)
    assert parse("!(A|B)") == Not(Or((a, b)))
    assert inputs(parse("C&A|B&C")) == ["C", "A", "B"]


@pytest.mark.parametrize("text", EXAMPLES)
def test_dual(text):
    print(f"logic: dual of {text} is its complement")
    expr = parse(text)
    for values in vectors(expr):
        assert evaluate(dual(expr), values) == (not evaluate(expr, values))
        assert evaluate(literals(expr), values) == evaluate(expr, values)


def test_normal_form():
    print("logic: literals and dual leave Not only on names")

    def negations(expr):
        if isinstance(expr, Not):
            return [expr.item]
        if isinstance(expr, Var):
            return []
        return [node for item in expr.items for node in negations(item)]

    for text in [*EXAMPLES, "!(A&!(B|!C))", "!!!A|B"]:
        for expr in (literals(parse(text)), dual(parse(text))):
            assert all(isinstance(item, Var) for item in negations(expr)), text
    assert format(dual(parse("A&B|C"))) == "(!A|!B)&!C"
    assert format(dual(parse("A&!B"))) == "!A|B"
    assert format(literals(parse("!(A&!(B|!C))"))) == "!A|B|!C"


def test_gate_net():
    print("logic: literals gate the true and complement rails")
    assert gate_net(Var("A")) == "A"
    assert gate_net(Not(Var("A"))) == "A_N"
    with pytest.raises(LogicError, match=r"^A&B is not a literal$"):
        gate_net(parse("A&B"))


def test_verilog_text():
    print("logic: Verilog assign lines")
    assert verilog(parse("A&B|C")) == ("assign Y = A & B | C;", "assign Y_N = ~(A & B | C);")
    assert verilog(parse("A&!B|!A&B"), "X", "X_N") == (
        "assign X = A & ~B | ~A & B;", "assign X_N = ~(A & ~B | ~A & B);")
    assert verilog(parse("(A|B)&C")) == ("assign Y = (A | B) & C;", "assign Y_N = ~((A | B) & C);")
    assert verilog(parse("!(A&B)"))[0] == "assign Y = ~(A & B);"


@pytest.mark.parametrize("text", EXAMPLES)
def test_verilog_function(text):
    print(f"logic: Verilog of {text} agrees with the truth table")
    expr = parse(text)
    true_line, complement_line = verilog(expr)
    true_text = re.fullmatch(r"assign Y = (.*);", true_line).group(1)
    complement_text = re.fullmatch(r"assign Y_N = (.*);", complement_line).group(1)
    assert "_N" not in true_text + complement_text
    for values, output in truth_table(expr):
        named = dict(zip(inputs(expr), values))
        assert run_verilog(true_text, named) == output
        assert run_verilog(complement_text, named) == (not output)


@pytest.mark.parametrize("text", REFUSALS)
def test_refusal(text):
    print(f"logic: {text!r} is refused with one line")
    with pytest.raises(LogicError) as caught:
        parse(text)
    message = str(caught.value)
    print(f"logic:   {message}")
    assert message.startswith(REFUSALS[text])
    assert "\n" not in message and "Traceback" not in message


@pytest.mark.parametrize("text", [*EXAMPLES, "A & (B | !C) & !(D | E)", "A|B|C|D|E|F", "!!(A&B)|C"])
def test_round_trip(text):
    print(f"logic: {text} reads back from its own text")
    expr = parse(text)
    assert parse(format(expr)) == expr
    assert format(parse(format(expr))) == format(expr)


def test_input_limit():
    print("logic: six inputs are accepted and seven are refused")
    six = parse("A&B&C|D&E&F")
    assert inputs(six) == ["A", "B", "C", "D", "E", "F"]
    assert len(truth_table(six)) == 64
    assert inputs(parse("A1&B22|C9&D&E&Z")) == ["A1", "B22", "C9", "D", "E", "Z"]
    with pytest.raises(LogicError, match=r"^7 inputs"):
        parse("A&B&C|D&E&F|G")
