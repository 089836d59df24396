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
