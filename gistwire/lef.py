import re

from .errors import GistwireError


class LefError(GistwireError):
    pass


_SIZE = re.compile(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", re.MULTILINE)


def cell_areas(path, names):
    """Area in um2 of each named MACRO, from its SIZE line."""
    if not path.is_file():
        raise LefError(f"cell LEF {path} is missing")
    text = path.read_text()
    areas = {}
    for name in names:
        match = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text,
                          re.MULTILINE | re.DOTALL)
        if match is None:
            raise LefError(f"MACRO {name} is missing from {path}")
        size = _SIZE.search(match.group(1))
        if size is None:
            raise LefError(f"MACRO {name} in {path} has no SIZE line")
        areas[name] = float(size.group(1)) * float(size.group(2))
    return areas


_MACRO = re.compile(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", re.MULTILINE | re.DOTALL)


def macro_areas(path):
    """Area in um2 of every MACRO with a SIZE line, in one pass over the file."""
    if not path.is_file():
        raise LefError(f"cell LEF {path} is missing")
    areas = {}
    for match in _MACRO.finditer(path.read_text()):
        size = _SIZE.search(match.group(2))
        if size is not None:
            areas[match.group(1)] = float(size.group(1)) * float(size.group(2))
    if not areas:
        raise LefError(f"cell LEF {path} has no MACRO with a SIZE line")
    return areas
