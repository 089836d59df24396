import itertools
import re
from dataclasses import dataclass

from .errors import GistwireError
from .kits import KitError


class FunctionError(GistwireError):
    pass


@dataclass(frozen=True)
class CellSpec:
    twin: str
    inputs: tuple
    output: str
    function: str       # Liberty syntax


# Ports in the subcircuit order of both sky130 netlists. Supplies follow the inputs.
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

COMBINATIONAL = {
    "inv_2": CellSpec("inv_2", ("A",), "Y", "!A"),
    "buf_8": CellSpec("buf_8", ("A",), "X", "A"),
    "nand2_1": CellSpec("nand2_1", ("A", "B"), "Y", "!(A&B)"),
    "nand3_1": CellSpec("nand3_1", ("A", "B", "C"), "Y", "!(A&B&C)"),
    "a21oi_2": CellSpec("a21oi_2", ("A1", "A2", "B1"), "Y", "!((A1&A2)|B1)"),
    "mux2_1": CellSpec("mux2_1", ("A0", "A1", "S"), "X", "(A0&!S)|(A1&S)"),
}


def cell_spec(twin):
    if twin not in COMBINATIONAL:
        raise KitError(f"no combinational description of {twin!r}; known: {', '.join(COMBINATIONAL)}")
    return COMBINATIONAL[twin]


def subcircuit_ports(spec):
    return tuple(spec.inputs) + SUPPLIES + (spec.output,)


# BOOLEAN FUNCTIONS
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


def _tokens(text):
    tokens = []
    for name, symbol in _TOKEN.findall(text):
        if name:
            tokens.append(name)
        elif symbol.strip():
            tokens.append(symbol)
    return tokens


def evaluate(function, values):
    """Evaluate a Liberty function (! ' & * | + ^ and parentheses) for a dict of 0/1 values."""
    tokens = _tokens(function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def expression():
        value = term()
        while peek() in ("|", "+", "^"):
            operator = take()
            right = term()
            value = value ^ right if operator == "^" else value | right
        return value

    def term():
        value = factor()
        while peek() in ("&", "*") or (peek() is not None and (peek() == "(" or peek() == "!" or peek()[0].isalpha())):
            if peek() in ("&", "*"):
                take()
            value = value & factor()
        return value

    def factor():
        token = peek()
        if token is None:
            raise FunctionError(f"unexpected end of {function!r}")
        if token == "!":
            take()
            return 1 - factor()
        if token == "(":
            take()
            value = expression()
            if peek() != ")":
                raise FunctionError(f"missing ) in {function!r}")
            take()
            return postfix(value)
        if token[0].isalpha() or token[0] == "_":
            take()
            if token not in values:
                raise FunctionError(f"{token} of {function!r} has no value")
            return postfix(int(values[token]))
        if token in ("0", "1"):
            take()
            return postfix(int(token))
        raise FunctionError(f"unexpected {token!r} in {function!r}")

    def postfix(value):
        while peek() == "'":
            take()
            value = 1 - value
        return value

    result = expression()
    if position != len(tokens):
        raise FunctionError(f"trailing {tokens[position]!r} in {function!r}")
    return result


def side_states(spec, pin):
    """Every state of the other inputs that lets `pin` switch the output, as dicts."""
    others = [name for name in spec.inputs if name != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        low = evaluate(spec.function, {**state, pin: 0})
        high = evaluate(spec.function, {**state, pin: 1})
        if low != high:
            states.append((state, "positive_unate" if high > low else "negative_unate"))
    return states


def timing_sense(spec, pin):
    senses = {sense for _, sense in side_states(spec, pin)}
    if not senses:
        raise FunctionError(f"{pin} never switches {spec.output} of {spec.twin}")
    return senses.pop() if len(senses) == 1 else "non_unate"
