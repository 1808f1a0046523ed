"""Cell logic"""

import itertools
import re
from dataclasses import dataclass

MAX_INPUTS = 6
OPERATORS = "&|!()"
NAME = re.compile(r"[A-Z][A-Z0-9]*")


class LogicError(Exception):
    """A PDN expression that cannot be built as a cell."""


@dataclass(frozen=True)
class Var:
    name: str


@dataclass(frozen=True)
class Not:
    item: object


@dataclass(frozen=True)
class And:
    items: tuple

    def __post_init__(self):
        object.__setattr__(self, "items", _flatten(And, self.items))


@dataclass(frozen=True)
class Or:
    items: tuple

    def __post_init__(self):
        object.__setattr__(self, "items", _flatten(Or, self.items))


def _flatten(kind, items):
    flat = []
    for item in items:
        flat.extend(item.items if isinstance(item, kind) else [item])
    return tuple(flat)


@dataclass(frozen=True)
class _Token:
    text: str
    column: int

    @property
    def is_name(self):
        return self.text not in OPERATORS


def _check_name(word, column):
    where = f"at column {column}"
    base = word.removesuffix("_N")
    if base != word and NAME.fullmatch(base):
        raise LogicError(f"input {word} {where} is the complement rail of {base}; write !{base}")
    if "_" in word:
        raise LogicError(f"input {word} {where} contains '_', which only complement rails may use")
    if word[0].isdigit():
        raise LogicError(f"constant or number {word} {where} is not an input name")
    if not NAME.fullmatch(word):
        raise LogicError(f"input {word} {where} must be upper-case letters and digits")


def _tokens(text):
    tokens = []
    position = 0
    while position < len(text):
        character = text[position]
        column = position + 1

        # skip whitespace
        if character.isspace():
            position += 1
            continue

        # take an operator
        if character in OPERATORS:
            tokens.append(_Token(character, column))
            position += 1
            continue

        # take a name
        if character.isalnum() or character == "_":
            end = position
            while end < len(text) and (text[end].isalnum() or text[end] == "_"):
                end += 1
            word = text[position:end]
            _check_name(word, column)
            tokens.append(_Token(word, column))
            position = end
            continue

        raise LogicError(f"character {character!r} at column {column} is not an operator; use &, | and !")
    return tokens


class _Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def previous(self):
        return self.tokens[self.index - 1] if self.index > 0 else None

    def take(self, text):
        token = self.peek()
        if token is not None and token.text == text:
            self.index += 1
            return token
        return None

    def expression(self):
        items = [self.term()]
        while self.take("|"):
            items.append(self.term())
        return items[0] if len(items) == 1 else Or(items)

    def term(self):
        items = [self.factor()]
        while self.take("&"):
            items.append(self.factor())
        return items[0] if len(items) == 1 else And(items)

    def factor(self):
        token = self.peek()
        if token is not None and token.is_name:
            self.index += 1
            return Var(token.text)
        if self.take("!"):
            return Not(self.factor())
        if self.take("("):
            inner = self.expression()
            if not self.take(")"):
                self.unexpected(token)
            return inner
        self.missing_operand(token)

    def missing_operand(self, token):
        before = self.previous()
        if token is None and before.text == "(":
            raise LogicError(f"unbalanced '(' at column {before.column}")
        if token is not None and token.text == ")":
            if before is None:
                raise LogicError(f"unbalanced ')' at column {token.column}")
            if before.text == "(":
                raise LogicError(f"empty parentheses at column {before.column}")
        elif token is not None and (before is None or before.text == "("):
            raise LogicError(f"operator '{token.text}' at column {token.column} has no operand before it")
        raise LogicError(f"operator '{before.text}' at column {before.column} has no operand after it")

    def unexpected(self, opener=None):
        token = self.peek()
        if token is None:
            raise LogicError(f"unbalanced '(' at column {opener.column}")
        if token.text == ")":
            raise LogicError(f"unbalanced ')' at column {token.column}")
        before = self.previous()
        raise LogicError(f"missing operator between {before.text} and {token.text} at column {token.column}")


def parse(text):
    """Return the expression tree of a PDN expression such as A&!B|!A&B."""
    if not isinstance(text, str):
        raise LogicError(f"expression must be text, not {type(text).__name__}")
    if not text.strip():
        raise LogicError("empty expression")

    # read the tree
    parser = _Parser(_tokens(text))
    try:
        expr = parser.expression()
    except RecursionError:
        raise LogicError("expression is nested too deeply") from None
    if parser.peek() is not None:
        parser.unexpected()

    # check the inputs and the function
    names = inputs(expr)
    if len(names) > MAX_INPUTS:
        raise LogicError(f"{len(names)} inputs ({', '.join(names)}) exceed the limit of {MAX_INPUTS}")
    outputs = {output for _, output in truth_table(expr)}
    if len(outputs) == 1:
        raise LogicError(f"expression {format(expr)} is constant {int(outputs.pop())}")
    return expr


def inputs(expr):
    """Return the input names in order of first appearance."""
    names = []

    def visit(node):
        if isinstance(node, Var):
            if node.name not in names:
                names.append(node.name)
        elif isinstance(node, Not):
            visit(node.item)
        else:
            for item in node.items:
                visit(item)

    visit(expr)
    return names


def evaluate(expr, values):
    """Return the value of an expression for a dict of input values."""
    if isinstance(expr, Var):
        if expr.name not in values:
            raise LogicError(f"no value for input {expr.name}")
        return bool(values[expr.name])
    if isinstance(expr, Not):
        return not evaluate(expr.item, values)
    if isinstance(expr, And):
        return all(evaluate(item, values) for item in expr.items)
    return any(evaluate(item, values) for item in expr.items)


def truth_table(expr):
    """Return (input values, output) rows counting up, first input most significant."""
    names = inputs(expr)
    rows = []
    for vector in itertools.product((False, True), repeat=len(names)):
        rows.append((vector, evaluate(expr, dict(zip(names, vector)))))
    return rows


def _normal(expr, negate):
    if isinstance(expr, Var):
        return Not(expr) if negate else expr
    if isinstance(expr, Not):
        return _normal(expr.item, not negate)

    # swap And and Or under a negation
    items = [_normal(item, negate) for item in expr.items]
    if isinstance(expr, And):
        return Or(items) if negate else And(items)
    return And(items) if negate else Or(items)


def literals(expr):
    """Return the expression with Not only directly on a Var."""
    return _normal(expr, False)


def dual(expr):
    """Return the complement of an expression in negation normal form."""
    return _normal(expr, True)


def gate_net(literal):
    """Return the rail that a literal gates: A for A, A_N for !A."""
    if isinstance(literal, Var):
        return literal.name
    if isinstance(literal, Not) and isinstance(literal.item, Var):
        return literal.item.name + "_N"
    raise LogicError(f"{format(literal)} is not a literal")


_RANK = {Or: 0, And: 1, Not: 2, Var: 3}


def _write(expr, symbols):
    negation, conjunction, disjunction = symbols
    if isinstance(expr, Var):
        return expr.name
    if isinstance(expr, Not):
        inner = _write(expr.item, symbols)
        return negation + (inner if _RANK[type(expr.item)] >= _RANK[Not] else f"({inner})")

    # bracket children that bind looser than their parent
    joiner = conjunction if isinstance(expr, And) else disjunction
    parts = []
    for item in expr.items:
        text = _write(item, symbols)
        parts.append(text if _RANK[type(item)] > _RANK[type(expr)] else f"({text})")
    return joiner.join(parts)


def format(expr):
    """Return the canonical text of an expression, as parse reads it back."""
    return _write(expr, ("!", "&", "|"))


def verilog_expression(expr):
    """Return the expression in Verilog over the true input rails."""
    return _write(expr, ("~", " & ", " | "))


def verilog(expr, true="Y", complement="Y_N"):
    """Return the assign lines of both output rails."""
    text = verilog_expression(expr)
    return (f"assign {true} = {text};", f"assign {complement} = ~({text});")
