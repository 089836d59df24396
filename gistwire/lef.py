import re

from .errors import GistwireError


class LefError(GistwireError):
    pass


_SIZE = re.compile(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", re.MULTILINE)
_MACRO = re.compile(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", re.MULTILINE | re.DOTALL)


def _macro_sizes(path):
    """Area in um2 of every MACRO of the file, None where it has no SIZE line."""
    if not path.is_file():
        raise LefError(f"cell LEF {path} is missing")
    areas = {}
    for match in _MACRO.finditer(path.read_text()):
        size = _SIZE.search(match.group(2))
        areas[match.group(1)] = float(size.group(1)) * float(size.group(2)) if size else None
    return areas


def cell_areas(path, names):
    """Area in um2 of each named MACRO, from its SIZE line."""
    sizes = _macro_sizes(path)
    areas = {}
    for name in names:
        if name not in sizes:
            raise LefError(f"MACRO {name} is missing from {path}")
        if sizes[name] is None:
            raise LefError(f"MACRO {name} in {path} has no SIZE line")
        areas[name] = sizes[name]
    return areas


def macro_areas(path):
    """Area in um2 of every MACRO with a SIZE line."""
    areas = {name: area for name, area in _macro_sizes(path).items() if area is not None}
    if not areas:
        raise LefError(f"cell LEF {path} has no MACRO with a SIZE line")
    return areas
