import gzip
import math
import re
import zlib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from ..errors import GistwireError


class HeaderError(GistwireError):
    def __init__(self, path, attribute, problem, line=None):
        where = f"{path}:{line}" if line is not None else f"{path}"
        subject = f"{attribute}: " if attribute else ""
        super().__init__(f"{where}: {subject}{problem}")
        self.path = path
        self.attribute = attribute
        self.line = line


@dataclass(frozen=True)
class OperatingConditions:
    process: float
    voltage: float
    temperature: float
    tree_type: str


@dataclass(frozen=True)
class Header:
    library: str
    time_unit: str
    capacitive_load_unit: tuple[float, str]
    pulling_resistance_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    default_max_transition: float
    default_operating_conditions: str
    operating_conditions: dict[str, OperatingConditions]
    voltage_map: dict[str, float]

    @property
    def time_scale(self):
        return _unit_scale(self.time_unit, "s")

    @property
    def capacitance_scale(self):
        value, unit = self.capacitive_load_unit
        return value * _CAPACITANCE_UNITS[unit.lower()]

    @property
    def resistance_scale(self):
        return _unit_scale(self.pulling_resistance_unit, "ohm")

    @property
    def voltage_scale(self):
        return _unit_scale(self.voltage_unit, "v")

    @property
    def current_scale(self):
        return _unit_scale(self.current_unit, "a")

    @property
    def leakage_power_scale(self):
        return _unit_scale(self.leakage_power_unit, "w")

    @property
    def default_max_transition_s(self):
        return self.default_max_transition * self.time_scale


def read_statements(path):
    """Every statement of a Liberty file, cells included, as the parser gives them."""
    path = Path(path)
    with _open_text(path) as stream:
        return _Parser(_tokens(stream, path), path).statement()


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise HeaderError(path, None, "kit Liberty file is missing")
    with _open_text(path) as stream:
        try:
            statements = _Parser(_tokens(stream, path), path).library()
        except UnicodeDecodeError as error:
            raise HeaderError(path, None, f"not a text file ({error.reason})") from None
        except (gzip.BadGzipFile, EOFError, zlib.error) as error:
            raise HeaderError(path, None, f"broken gzip stream ({error})") from None
    return _build(statements, path)


# Units

_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
_CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}


def _unit_scale(text, base):
    # The prefix stays case sensitive so that m (milli) and M (mega) remain apart.
    match = re.fullmatch(rf"\s*(\d+(?:\.\d*)?|\.\d+)\s*([fpnumkM]?)(?i:{base})\s*", text)
    if not match or float(match[1]) <= 0:
        raise ValueError(f"{text!r} is not a unit of {base}")
    return float(match[1]) * _PREFIXES[match[2]]


# Tokens

class _Token(NamedTuple):
    kind: str
    text: str
    line: int


_TOKEN = re.compile(
    r"""
      (?P<space>\s+ | \\[ \t\r]*\n)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"(?:[^"\\\n]|\\.)*")
    | (?P<punct>[(){}:;,])
    | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
    """,
    re.S | re.X,
)


def _open_text(path):
    with open(path, "rb") as raw:
        magic = raw.read(2)
    if magic == b"\x1f\x8b" or path.suffix == ".gz":
        return gzip.open(path, "rt", encoding="utf-8")
    return open(path, encoding="utf-8")


def _tokens(stream, path):
    # Read a line at a time so that parsing stops at the first cell without
    # reading or inflating the rest of a kit file, which runs to 12 MB.
    buffer, position, line, closer = "", 0, 1, None
    for text in stream:
        buffer = buffer[position:] + text
        position = 0

        # Wait for a line that could close an open comment or string, since
        # rescanning the buffer on every line goes quadratic on a large file.
        if closer and closer not in text:
            continue
        closer = None

        while position < len(buffer):
            match = _TOKEN.match(buffer, position)
            if match is None:
                closer = _closer(buffer[position:], path, line)
                break
            if match.end() == len(buffer) and match.lastgroup == "word":
                break
            if match.lastgroup in ("string", "punct", "word"):
                yield _Token(match.lastgroup, match.group(), line)
            line += match.group().count("\n")
            position = match.end()

    rest = buffer[position:].rstrip()
    if rest.endswith("\\"):
        rest = rest[:-1].rstrip()
    if not rest:
        return
    match = _TOKEN.fullmatch(rest)
    if match is None or match.lastgroup != "word":
        raise HeaderError(path, None, f"file ends inside {rest[:20]!r}", line)
    yield _Token("word", rest, line)


def _closer(rest, path, line):
    if rest.startswith("/*"):
        return "*/"
    if rest.startswith('"') and rest.split("\n")[0].rstrip().endswith("\\"):
        return '"'
    raise HeaderError(path, None, f"cannot read {rest.split()[0][:20]!r}", line)


# Statements

@dataclass
class _Statement:
    name: str
    kind: str
    values: list
    line: int
    body: list = None


class _Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.lookahead = []

    def peek(self, offset=0):
        while len(self.lookahead) <= offset:
            self.lookahead.append(next(self.tokens, None))
        return self.lookahead[offset]

    def take(self, context):
        token = self.peek()
        if token is None:
            raise HeaderError(self.path, context, "file ends inside the statement")
        self.lookahead.pop(0)
        return token

    def at(self, text, offset=0):
        token = self.peek(offset)
        return token is not None and token.kind == "punct" and token.text == text

    def library(self):
        first = self.peek()
        if first is None or first.kind != "word" or first.text != "library" or not self.at("(", 1):
            raise HeaderError(self.path, "library", "the file does not open with a library group")
        statement = self.statement(library=True)
        if statement.kind != "group" or len(statement.values) != 1:
            raise HeaderError(self.path, "library", "expected a group with one name", statement.line)
        return statement

    def statement(self, library=False):
        name = self.take(None)
        if name.kind != "word":
            raise HeaderError(self.path, None, f"expected an attribute name, found {name.text!r}", name.line)

        if self.at(":"):
            self.take(name.text)
            values = []
            while not self.at(";"):
                token = self.take(name.text)
                if token.kind == "punct":
                    raise HeaderError(self.path, name.text, f"unexpected {token.text!r}", token.line)
                values.append(token)
            self.take(name.text)
            return _Statement(name.text, "simple", values, name.line)

        if self.at("("):
            self.take(name.text)
            values = self.arguments(name.text)
            if self.at("{"):
                self.take(name.text)
                return _Statement(name.text, "group", values, name.line, self.body(name.text, library))
            if self.at(";"):
                self.take(name.text)
            return _Statement(name.text, "complex", values, name.line)

        found = self.peek()
        raise HeaderError(self.path, name.text, f"expected ':' or '(', found {found.text if found else 'the end'!r}", name.line)

    def arguments(self, context):
        values, pending = [], None
        while True:
            token = self.take(context)
            if token.kind == "punct" and token.text in (",", ")"):
                if pending is None and (values or token.text == ","):
                    raise HeaderError(self.path, context, "empty argument", token.line)
                if pending is not None:
                    values.append(pending)
                if token.text == ")":
                    return values
                pending = None
            elif token.kind == "punct" or pending is not None:
                raise HeaderError(self.path, context, f"unexpected {token.text!r} in arguments", token.line)
            else:
                pending = token

    def body(self, context, library):
        statements = []
        while True:
            token = self.peek()
            if token is None:
                if library:
                    return statements
                raise HeaderError(self.path, context, "file ends inside the group")
            if self.at("}"):
                self.take(context)
                return statements
            if self.at(";"):
                self.take(context)
                continue

            # The header ends where the first cell group opens.
            if library and token.text == "cell" and self.at("(", 1):
                return statements

            statements.append(self.statement())


# Header

def _build(library, path):
    statements = library.body
    try:
        library_name = _string_token(library.values[0])
    except ValueError as error:
        raise HeaderError(path, "library", str(error), library.line) from None

    def single(name, kind, convert):
        found = [s for s in statements if s.name == name]
        if not found:
            raise HeaderError(path, name, "missing from the library header")
        return _agreed(found, kind, convert, name, path)

    def unit(base):
        def convert(values):
            text = _string(values)
            _unit_scale(text, base)
            return text
        return convert

    fields = dict(
        library=library_name,
        time_unit=single("time_unit", "simple", unit("s")),
        capacitive_load_unit=single("capacitive_load_unit", "complex", _capacitive_load_unit),
        pulling_resistance_unit=single("pulling_resistance_unit", "simple", unit("ohm")),
        voltage_unit=single("voltage_unit", "simple", unit("v")),
        current_unit=single("current_unit", "simple", unit("a")),
        leakage_power_unit=single("leakage_power_unit", "simple", unit("w")),
    )
    for name in _FLOAT_FIELDS:
        fields[name] = single(name, "simple", _float)
    fields["default_operating_conditions"] = single("default_operating_conditions", "simple", _string)
    fields["operating_conditions"] = _operating_conditions(statements, path)
    fields["voltage_map"] = _voltage_map(statements, path)

    default = fields["default_operating_conditions"]
    if default not in fields["operating_conditions"]:
        raise HeaderError(path, "default_operating_conditions", f"names {default!r}, which no operating_conditions group defines")

    # THRESHOLDS
    for name in _THRESHOLDS:
        if not 0 <= fields[name] <= 100:
            raise HeaderError(path, name, f"{fields[name]:.10g} lies outside 0 to 100")
    for edge in ("rise", "fall"):
        lower = fields[f"slew_lower_threshold_pct_{edge}"]
        upper = fields[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise HeaderError(path, f"slew_lower_threshold_pct_{edge}",
                              f"{lower:.10g} is not below slew_upper_threshold_pct_{edge} ({upper:.10g})")
    derate = fields["slew_derate_from_library"]
    if not 0 < derate <= 1:
        raise HeaderError(path, "slew_derate_from_library", f"{derate:.10g} must be above 0 and at most 1")
    return Header(**fields)


_THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)


_FLOAT_FIELDS = _THRESHOLDS + (
    "slew_derate_from_library",
    "nom_process",
    "nom_voltage",
    "nom_temperature",
    "default_max_transition",
)


def _agreed(found, kind, convert, name, path):
    values = []
    for statement in found:
        try:
            if statement.kind != kind:
                raise ValueError(f"expected a {kind} attribute, found a {statement.kind} one")
            values.append(convert(statement.values))
        except ValueError as error:
            raise HeaderError(path, name, str(error), statement.line) from None
    if any(value != values[0] for value in values):
        lines = ", ".join(str(statement.line) for statement in found)
        raise HeaderError(path, name, f"given with different values on lines {lines}")
    return values[0]


def _one(values):
    if len(values) != 1:
        found = " ".join(token.text for token in values) or "nothing"
        raise ValueError(f"expected one value, found {found}")
    return values[0]


def _float(values):
    return _float_token(_one(values))


def _float_token(token):
    try:
        number = float(token.text) if token.kind == "word" else math.nan
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise ValueError(f"{token.text!r} is not a number")
    return number


def _string(values):
    return _string_token(_one(values))


def _string_token(token):
    text = token.text
    if token.kind == "string":
        text = re.sub(r"\\\r?\n", "", text[1:-1])
    if not text.strip():
        raise ValueError("empty value")
    return text


def _capacitive_load_unit(values):
    if len(values) != 2:
        raise ValueError("expected a value and a unit")
    value, unit = _float_token(values[0]), _string_token(values[1])
    if value <= 0 or unit.lower() not in _CAPACITANCE_UNITS:
        raise ValueError(f"({values[0].text}, {values[1].text}) is not a capacitance unit")
    return (value, unit)


def _operating_conditions(statements, path):
    found = {}
    for group in (s for s in statements if s.name == "operating_conditions"):
        try:
            if group.kind != "group" or len(group.values) != 1:
                raise ValueError("expected a group with one name")
            name = _string_token(group.values[0])
        except ValueError as error:
            raise HeaderError(path, "operating_conditions", str(error), group.line) from None

        values = {}
        for attribute in ("process", "voltage", "temperature", "tree_type"):
            label = f"operating_conditions({name}).{attribute}"
            inside = [s for s in group.body if s.name == attribute]
            if not inside:
                raise HeaderError(path, label, "missing from the group", group.line)
            convert = _string if attribute == "tree_type" else _float
            values[attribute] = _agreed(inside, "simple", convert, label, path)

        conditions = OperatingConditions(**values)
        if found.get(name, conditions) != conditions:
            raise HeaderError(path, f"operating_conditions({name})", "defined twice with different values", group.line)
        found[name] = conditions

    if not found:
        raise HeaderError(path, "operating_conditions", "missing from the library header")
    return found


def _voltage_map(statements, path):
    found = {}
    for entry in (s for s in statements if s.name == "voltage_map"):
        try:
            if entry.kind != "complex" or len(entry.values) != 2:
                raise ValueError("expected a supply name and a voltage")
            name, voltage = _string_token(entry.values[0]), _float_token(entry.values[1])
        except ValueError as error:
            raise HeaderError(path, "voltage_map", str(error), entry.line) from None
        if found.get(name, voltage) != voltage:
            raise HeaderError(path, f"voltage_map({name})", "given with different voltages", entry.line)
        found[name] = voltage

    if not found:
        raise HeaderError(path, "voltage_map", "missing from the library header")
    return found


# Corner

CORNER_TOLERANCE = 1e-6


def check_corner(header, corner, path):
    """Raise unless the header describes the corner that the decks simulate.

    Liberty's process is a derating factor, so the process corner is checked through
    the name of the default operating conditions, which carries tt, ss or ff.
    """
    def agree(attribute, found, expected, source):
        if abs(found - expected) > CORNER_TOLERANCE:
            raise HeaderError(path, attribute, f"found {found:.10g}, expected {expected:.10g} from {source}")

    default = header.default_operating_conditions
    if default != corner.name:
        raise HeaderError(path, "default_operating_conditions", f"found {default!r}, expected {corner.name!r}")
    conditions = header.operating_conditions[default]
    group = f"operating_conditions({default})"
    source = f"corner {corner.name}"

    # OPERATING POINT
    agree(f"{group}.voltage", conditions.voltage, corner.vdd, source)
    agree(f"{group}.temperature", conditions.temperature, corner.temperature, source)
    agree("nom_voltage", header.nom_voltage, corner.vdd, source)
    agree("nom_temperature", header.nom_temperature, corner.temperature, source)
    agree("nom_process", header.nom_process, conditions.process, f"{group}.process")

    # SUPPLIES
    for supply, level in (("VPWR", corner.vdd), ("VPB", corner.vdd), ("VGND", 0.0), ("VNB", 0.0)):
        if supply not in header.voltage_map:
            raise HeaderError(path, f"voltage_map({supply})", "missing from the library header")
        agree(f"voltage_map({supply})", header.voltage_map[supply], level, source)
    for supply, found in header.voltage_map.items():
        if min(abs(found), abs(found - corner.vdd)) > CORNER_TOLERANCE:
            raise HeaderError(path, f"voltage_map({supply})",
                              f"found {found:.10g}, expected 0 or {corner.vdd:.10g} from {source}")
