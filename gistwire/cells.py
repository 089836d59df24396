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


@dataclass(frozen=True)
class FlopSpec:
    twin: str
    inputs: tuple       # subcircuit order
    output: str
    clock: str          # rising edge
    data: str
    clear: str          # active low
    function: str = "IQ"

    @property
    def ff(self):
        return {"clocked_on": self.clock, "next_state": self.data, "clear": f"!{self.clear}"}


SEQUENTIAL = {
    "dfrtp_1": FlopSpec("dfrtp_1", ("CLK", "D", "RESET_B"), "Q", "CLK", "D", "RESET_B"),
}

# Latch nodes of dfrtp_1 in each kit's netlist, as (node holding the stored value, its complement).
# The master follows D while CLK is low and the slave follows the master while CLK is high.
LATCH_NODES = {
    "hd": {"master": ("a_761_289#", "a_543_47#"), "slave": ("a_1108_47#", "a_1283_21#")},
    "hdll": {"master": ("m1", "m0"), "slave": ("s0", "net82")},
}


def cell_spec(twin):
    if twin in COMBINATIONAL:
        return COMBINATIONAL[twin]
    if twin in SEQUENTIAL:
        return SEQUENTIAL[twin]
    raise KitError(f"no description of {twin!r}; known: {', '.join([*COMBINATIONAL, *SEQUENTIAL])}")


def is_sequential(spec):
    return isinstance(spec, FlopSpec)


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


# STORED STATE
@dataclass(frozen=True)
class FlopState:
    """One input edge of a flop: the other inputs held, and the value stored before the edge."""
    pin: str
    edge: str           # rise or fall
    levels: tuple       # ((pin, 0 or 1), ...) of the other inputs
    stored: int         # Q before the edge
    switches: bool      # whether Q moves to the other rail

    @property
    def held(self):
        return dict(self.levels)

    @property
    def label(self):
        side = "".join(f"_{name}{value}" for name, value in self.levels)
        return f"{self.pin}_{self.edge}{side}_Q{self.stored}"


def _state(spec, pin, edge, stored, switches, **levels):
    return FlopState(pin, edge, tuple(sorted(levels.items())), stored, switches)


def flop_states(spec):
    """Every input edge the characterisation simulates, by pin: timing arcs and pin capacitance.

    The clock arc captures D into an opposite Q, the clear arc resets a stored one in every
    state of CLK and D, and the other edges leave Q where it is.
    """
    clock, data, clear = spec.clock, spec.data, spec.clear
    states = [
        _state(spec, clock, "rise", 0, True, **{data: 1, clear: 1}),
        _state(spec, clock, "rise", 1, True, **{data: 0, clear: 1}),
    ]
    for value in (0, 1):
        states.append(_state(spec, clock, "fall", value, False, **{data: value, clear: 1}))
    for clock_level in (0, 1):
        for stored in (0, 1):
            for edge in ("rise", "fall"):
                states.append(_state(spec, data, edge, stored, False, **{clock: clock_level, clear: 1}))
    for clock_level in (0, 1):
        for data_level in (0, 1):
            states.append(_state(spec, clear, "fall", 1, True, **{clock: clock_level, data: data_level}))
            states.append(_state(spec, clear, "rise", 0, False, **{clock: clock_level, data: data_level}))
    return states


def levels_before(spec, state):
    """Every input's level just before the edge."""
    levels = state.held
    levels[state.pin] = 0 if state.edge == "rise" else 1
    return levels


def latch_levels(spec, kit_key, state, vdd):
    """Node voltages inside the cell that hold the stored value before the edge.

    The slave holds Q while CLK is low and the master holds it while CLK is high. In reset
    both are cleared by the circuit itself, and a transparent master is set by D, so
    neither takes a preset.
    """
    levels = levels_before(spec, state)
    if not levels[spec.clear]:
        return {}
    nodes = LATCH_NODES[kit_key]
    latch = "master" if levels[spec.clock] else "slave"
    held = {latch: state.stored}
    if latch == "master":
        held["slave"] = state.stored
    voltages = {}
    for name, value in held.items():
        true_node, complement = nodes[name]
        voltages[true_node] = vdd if value else 0.0
        voltages[complement] = 0.0 if value else vdd
    return voltages
