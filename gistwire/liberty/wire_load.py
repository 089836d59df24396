import gzip
import zlib
from pathlib import Path

from ..wire_load.model import SelectionRow, WireLoad, WireLoadError, WireLoads
from .header import (_CAPACITANCE_UNITS, _capacitive_load_unit, _float_token, _open_text, _Parser, _string_token,
                     _tokens, _unit_scale)
from .numbers import number

MODES = ("top", "enclosed", "segmented")


# WRITER

def check_wire_loads(wire_loads):
    """Refuse wire loads that OpenSTA would read with a warning or that would not read back the same."""
    names = wire_loads.names
    problems = []
    for name in dict.fromkeys(names):
        if not name or '"' in name:
            problems.append(f"group name {name!r} cannot be written")
        if names.count(name) > 1:
            problems.append(f"group {name} is given {names.count(name)} times")
    for group in wire_loads.groups:
        for fanout, _ in group.fanout_length:
            if fanout != int(fanout) or fanout < 0:
                problems.append(f"group {group.name} has fanout {fanout}, which is not a count")
    if wire_loads.selection is None and wire_loads.rows:
        problems.append("selection rows are given without a selection name")
    if wire_loads.selection is not None and not wire_loads.rows:
        problems.append(f"selection {wire_loads.selection} has no row")
    for index, row in enumerate(wire_loads.rows, 1):
        if row.group not in names:
            problems.append(f"selection row {index} names {row.group!r}, which is not a group")
    if wire_loads.default is not None and wire_loads.default not in names:
        problems.append(f"default_wire_load names {wire_loads.default!r}, which is not a group")
    if wire_loads.mode not in MODES:
        problems.append(f"mode {wire_loads.mode!r} is not one of {', '.join(MODES)}")
    if problems:
        groups = ", ".join(names) or "none"
        raise WireLoadError(f"wire loads not written (groups: {groups}): " + "; ".join(problems))


def wire_load_lines(wire_loads, header):
    """Library-level lines of the groups, the selection and the defaults, in the units of header."""
    check_wire_loads(wire_loads)
    lines = []
    for group in wire_loads.groups:
        lines += _group_lines(group, header)

    if wire_loads.selection is not None:
        lines.append(f'  wire_load_selection ("{wire_loads.selection}") {{')
        for row in wire_loads.rows:
            lines.append(_row_line(row))
        lines.append("  }")
        lines.append(f'  default_wire_load_selection : "{wire_loads.selection}";')
    if wire_loads.default is not None:
        lines.append(f'  default_wire_load : "{wire_loads.default}";')
    lines.append(f"  default_wire_load_mode : {wire_loads.mode};")
    return lines


def _group_lines(group, header):
    capacitance = group.capacitance / header.capacitance_scale
    resistance = group.resistance / header.resistance_scale
    lines = [
        f'  wire_load ("{group.name}") {{',
        f"    capacitance : {number(capacitance)};",
        f"    resistance : {number(resistance)};",
        f"    slope : {number(group.slope)};",
        f"    area : {number(group.area)};",
    ]
    for fanout, length in group.fanout_length:
        lines.append(f"    fanout_length ({int(fanout)}, {number(length)});")
    lines.append("  }")
    return lines


def _row_line(row):
    return f'    wire_load_from_area ({number(row.minimum)}, {number(row.maximum)}, "{row.group}");'


# READER

def read_wire_loads(path):
    """Wire-load groups, the rows of the default selection and the defaults of a Liberty file, in SI units.

    Only the library header is read, up to the first cell, so a group placed after a cell is not seen.
    """
    path = Path(path)
    if not path.is_file():
        raise WireLoadError(f"{path}: Liberty file is missing")
    statements = _library(path).body
    capacitance_scale, resistance_scale = _scales(statements, path)

    # GROUPS
    groups, lines = [], {}
    for statement in statements:
        if statement.name != "wire_load":
            continue
        group = _group(statement, capacitance_scale, resistance_scale, path)
        if group.name in lines:
            raise _error(path, statement.line, f"wire_load({group.name})",
                         f"a group of this name opens on line {lines[group.name]} already")
        lines[group.name] = statement.line
        groups.append(group)
    names = list(lines)

    # DEFAULTS
    default = _name(statements, "default_wire_load", path)
    if default is not None and default not in names:
        raise _error(path, _line(statements, "default_wire_load"), "default_wire_load",
                     f"names {default!r}, which is not a group; the file has {', '.join(names) or 'none'}")
    mode = _name(statements, "default_wire_load_mode", path)
    if mode is None:
        raise _error(path, None, "default_wire_load_mode", "missing from the library header")
    if mode not in MODES:
        raise _error(path, _line(statements, "default_wire_load_mode"), "default_wire_load_mode",
                     f"{mode!r} is not one of {', '.join(MODES)}")

    # SELECTION
    selection = _name(statements, "default_wire_load_selection", path)
    rows = () if selection is None else _rows(statements, selection, names, path)
    return WireLoads(tuple(groups), selection, rows, default, mode)


def _error(path, line, subject, problem):
    where = f"{path}:{line}" if line is not None else f"{path}"
    return WireLoadError(f"{where}: {subject}: {problem}")


def _library(path):
    with _open_text(path) as stream:
        try:
            return _Parser(_tokens(stream, path), path).library()
        except UnicodeDecodeError as error:
            raise WireLoadError(f"{path}: not a text file ({error.reason})") from None
        except (gzip.BadGzipFile, EOFError, zlib.error) as error:
            raise WireLoadError(f"{path}: broken gzip stream ({error})") from None


def _only(statements, name, path):
    found = [statement for statement in statements if statement.name == name]
    if len(found) > 1:
        raise _error(path, found[1].line, name, f"given again after line {found[0].line}")
    return found[0] if found else None


def _line(statements, name):
    return next(statement.line for statement in statements if statement.name == name)


def _name(statements, attribute, path):
    statement = _only(statements, attribute, path)
    if statement is None:
        return None
    try:
        if statement.kind != "simple" or len(statement.values) != 1:
            raise ValueError("expected one name after ':'")
        return _string_token(statement.values[0])
    except ValueError as error:
        raise _error(path, statement.line, attribute, str(error)) from None


def _scales(statements, path):
    """F and ohm per unit of the file's capacitive_load_unit and pulling_resistance_unit."""
    scales = []
    for attribute, kind in (("capacitive_load_unit", "complex"), ("pulling_resistance_unit", "simple")):
        statement = _only(statements, attribute, path)
        if statement is None:
            raise _error(path, None, attribute, "missing from the library header")
        try:
            if statement.kind != kind:
                raise ValueError(f"expected a {kind} attribute, found a {statement.kind} one")
            if attribute == "capacitive_load_unit":
                value, unit = _capacitive_load_unit(statement.values)
                scales.append(value * _CAPACITANCE_UNITS[unit.lower()])
            else:
                if len(statement.values) != 1:
                    raise ValueError("expected one unit")
                scales.append(_unit_scale(_string_token(statement.values[0]), "ohm"))
        except ValueError as error:
            raise _error(path, statement.line, attribute, str(error)) from None
    return scales


def _number(statement):
    if statement.kind != "simple" or len(statement.values) != 1:
        raise ValueError(f"{statement.name}: expected one number after ':'")
    return _float_token(statement.values[0])


def _fanout_length(statement):
    if statement.kind != "complex" or len(statement.values) != 2:
        found = ", ".join(token.text for token in statement.values)
        raise ValueError(f"fanout_length ({found}) is not a fanout and a length")
    fanout, length = (_float_token(token) for token in statement.values)
    if fanout != int(fanout) or fanout < 0:
        raise ValueError(f"fanout_length fanout {statement.values[0].text} is not a count")
    return int(fanout), length


def _group(statement, capacitance_scale, resistance_scale, path):
    try:
        if statement.kind != "group" or len(statement.values) != 1:
            raise ValueError("expected a group with one name")
        name = _string_token(statement.values[0])
    except ValueError as error:
        raise _error(path, statement.line, "wire_load", str(error)) from None
    subject = f"wire_load({name})"

    values, entries = {}, {}
    for inside in statement.body:
        try:
            if inside.name in ("capacitance", "resistance", "slope", "area"):
                if inside.name in values:
                    raise ValueError(f"{inside.name} is given twice")
                values[inside.name] = _number(inside)
            elif inside.name == "fanout_length":
                fanout, length = _fanout_length(inside)
                if fanout in entries:
                    raise ValueError(f"fanout {fanout} is given twice")
                entries[fanout] = length
            else:
                raise ValueError(f"{inside.name} is not a wire_load attribute")
        except ValueError as error:
            raise _error(path, inside.line, subject, str(error)) from None
    for attribute in ("capacitance", "resistance", "slope"):
        if attribute not in values:
            raise _error(path, statement.line, subject, f"{attribute} is missing")

    # The kit groups leave area out, so a missing area reads as 0.0 rather than failing.
    area = values.get("area", 0.0)

    # OpenSTA sorts the entries by fanout as it reads them, so file order does not matter here.
    try:
        return WireLoad(name, values["capacitance"] * capacitance_scale, values["resistance"] * resistance_scale,
                        values["slope"], area, tuple(sorted(entries.items())))
    except WireLoadError as error:
        raise _error(path, statement.line, subject, str(error)) from None


def _names(statement, name):
    try:
        return statement.kind == "group" and [_string_token(token) for token in statement.values] == [name]
    except ValueError:
        return False


def _rows(statements, selection, names, path):
    found = [statement for statement in statements
             if statement.name == "wire_load_selection" and _names(statement, selection)]
    if not found:
        raise _error(path, _line(statements, "default_wire_load_selection"), "default_wire_load_selection",
                     f"names {selection!r}, which no wire_load_selection group defines")
    if len(found) > 1:
        raise _error(path, found[1].line, f"wire_load_selection({selection})",
                     f"given again after line {found[0].line}")
    subject = f"wire_load_selection({selection})"

    # Rows stay in file order, because the selection check must see a row written out of order.
    rows = []
    for inside in found[0].body:
        try:
            if inside.name != "wire_load_from_area":
                raise ValueError(f"{inside.name} is not a wire_load_selection attribute")
            if inside.kind != "complex" or len(inside.values) != 3:
                raise ValueError("wire_load_from_area needs a minimum, a maximum and a group")
            minimum, maximum = _float_token(inside.values[0]), _float_token(inside.values[1])
            group = _string_token(inside.values[2])
        except ValueError as error:
            raise _error(path, inside.line, subject, str(error)) from None
        if group not in names:
            raise _error(path, inside.line, subject,
                         f"row names {group!r}, which is not a group; the file has {', '.join(names) or 'none'}")
        rows.append(SelectionRow(minimum, maximum, group))
    if not rows:
        raise _error(path, found[0].line, subject, "no wire_load_from_area row")
    return tuple(rows)
