import re
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from .. import kits
from ..errors import GistwireError
from .netlist import _bin_range, _covers, _kit_relative, _micrometres, _write_if_changed


class ModelError(GistwireError):
    pass


BIN_SUFFIX = re.compile(r"\.\d+$")
LIMIT = re.compile(r"\b([lw]m(?:in|ax))\s*=\s*(\S+)", re.IGNORECASE)
LIMITS = ("lmin", "lmax", "wmin", "wmax")
PLAIN_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?", re.IGNORECASE)
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")
INLINE_COMMENT = re.compile(r"(\s\$|;).*")
FILE_STATEMENTS = (".include", ".inc", ".lib")
NESTED_FILE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+(\S+)([ \t]+\S+)?", re.IGNORECASE | re.MULTILINE)
NESTED_SUBCIRCUIT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)


def deck_models(corner, netlists, build_dir):
    """Parameter lines and model files of the corner, trimmed to the devices of the netlists.

    Same shape as kits.model_section(corner); trimmed copies go to build_dir/models/<corner>/.
    """
    params, includes = kits.model_section(corner)
    return params, trim_includes(includes, netlists, Path(build_dir).resolve() / "models" / corner)


def trim_includes(includes, netlists, out_dir):
    """The model files, each one that holds subcircuits or bins no netlist device uses replaced by a trimmed copy.

    A copy keeps every line outside the subcircuit blocks, every block that a netlist
    instantiates directly or through another kept block, and inside a block every bin
    card that a device of the netlists falls into.
    """
    includes = [Path(path) for path in includes]
    netlists = [Path(path).resolve() for path in netlists]
    out_dir = Path(out_dir)

    # netlist devices and model definitions
    cells, devices = set(), []
    for netlist in netlists:
        found_cells, found_devices = _netlist_devices(netlist)
        cells |= found_cells
        devices += found_devices
    files = [_read(path) for path in includes]
    defined = {}
    for model_file in files:
        for block in model_file.blocks:
            other = defined.setdefault(block.key, block)
            if other is not block:
                raise ModelError(f"{block.where} defines {block.name} again, after {other.where}")
    nested = _nested_subcircuits(files)

    # devices of the netlists; an M line may name a model rather than a subcircuit
    devices = [device for device in devices if device.model not in cells]
    for device in devices:
        _check_nf(device, defined.get(device.model))
        if device.instantiates and device.model not in defined and device.model not in nested:
            raise ModelError(f"{device.where}: no model file defines {device.model_name}")
    devices = [device for device in devices if device.model in defined or device.model in nested]

    # blocks the netlists use, and those reached from a kept block
    kept, inner = set(), set()
    pending = [device.model for device in devices]
    for model_file in files:
        pending += _reached(model_file.top, model_file.path, defined, nested, inner)
    while pending:
        name = pending.pop()
        if name in kept or name not in defined:
            continue
        kept.add(name)
        block = defined[name]
        pending += _reached(block.statements, block.path, defined, nested, inner)

    # bins, one block at a time
    dropped_cards = {}
    for name in kept - inner:
        block = defined[name]
        users = [device for device in devices if device.model == name]
        dropped_cards[name] = _unused_bins(block, users)

    # copies of the files that lose a block or a bin
    paths, written = [], {}
    for model_file in files:
        dropped = [range(block.first, block.last + 1) for block in model_file.blocks if block.key not in kept]
        for block in model_file.blocks:
            dropped += [range(card.first, card.last + 1) for card in dropped_cards.get(block.key, ())]
        if not dropped:
            paths.append(model_file.path)
            continue
        out_path = out_dir / model_file.path.name
        if out_path in written:
            raise ModelError(f"{model_file.path} and {written[out_path]} would both be trimmed into {out_path}")
        written[out_path] = model_file.path
        _check_files_found(model_file, kept)
        _write_if_changed(out_path, _trimmed_text(model_file, dropped, netlists))
        paths.append(out_path)
    return paths


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (650000u, 1e+06u, 0.65, 2meg)."""
    found = SPICE_NUMBER.fullmatch(text.strip())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    number, suffix = found.groups()
    return float(number) * SCALES.get((suffix or "").lower(), 1.0)


# SPICE FILES

@dataclass
class Statement:
    first: int      # index of its first line
    last: int       # index of its last continuation line
    text: str       # continuations joined on, comments left out

    @property
    def words(self):
        return self.text.split()

    @cached_property
    def keyword(self):
        return self.text.split(None, 1)[0].lower()


@dataclass
class Block:
    name: str
    path: Path
    first: int
    last: int = None
    statements: list = field(default_factory=list)

    @property
    def key(self):
        # ngspice matches names in any case
        return self.name.lower()

    @property
    def where(self):
        return f"{self.path} line {self.first + 1}"

    @cached_property
    def defaults(self):
        """Parameters of the .subckt and .param lines, lower-case names."""
        values = {}
        for statement in self.statements:
            if statement.keyword in (".subckt", ".param"):
                values.update((key.lower(), value) for key, value in PARAMETER.findall(statement.text))
        return values


@dataclass
class SpiceFile:
    path: Path
    lines: list
    blocks: list
    top: list       # statements outside the blocks


@dataclass
class Device:
    netlist: Path
    cell: str
    name: str
    model_name: str
    parameters: dict    # lower-case name -> text

    @property
    def model(self):
        return self.model_name.lower()

    @property
    def instantiates(self):
        return self.name[:1].lower() == "x"

    @property
    def where(self):
        return f"{self.netlist}: {self.name} in {self.cell}"


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"model file {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    blocks, top, block = [], [], None
    for statement in _statements(lines, path):
        keyword = statement.keyword
        if keyword in (".subckt", ".ends"):
            words = statement.words
            where = f"{path} line {statement.first + 1}"
        if keyword == ".subckt":
            if block is not None:
                raise ModelError(f"{where}: .subckt inside {block.name}, whose block from line "
                                 f"{block.first + 1} has no .ends")
            if len(words) < 2:
                raise ModelError(f"{where}: .subckt without a name")
            block = Block(words[1], path, statement.first, statements=[statement])
        elif keyword == ".ends":
            if block is None:
                raise ModelError(f"{where}: .ends outside any subcircuit")
            if len(words) > 1 and words[1].lower() != block.key:
                raise ModelError(f"{where}: .ends {words[1]} closes {block.name}")
            block.last = statement.last
            block.statements.append(statement)
            blocks.append(block)
            block = None
        elif block is not None:
            block.statements.append(statement)
        else:
            top.append(statement)
    if block is not None:
        raise ModelError(f"{block.where}: {block.name} has no .ends")
    return SpiceFile(path, lines, blocks, top)


def _statements(lines, path):
    """Statements with their '+' lines joined on.

    The model files put comment lines between a .model line and its continuations,
    so a comment line is passed over rather than taken as the end of a statement.
    """
    statements, current = [], None
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if "$" in stripped or ";" in stripped:
            stripped = INLINE_COMMENT.sub("", stripped).strip()
        if stripped.startswith("+"):
            if current is None:
                raise ModelError(f"{path} line {index + 1}: continuation with no line to continue")
            current.last = index
            current.text += " " + stripped[1:].strip()
            continue
        current = Statement(index, index, stripped)
        statements.append(current)
    return statements


def _instance(statement):
    """(name, subcircuit or model it names, parameters) of an X or M line, else None."""
    if statement.keyword[:1] not in ("x", "m"):
        return None
    parameters = {key.lower(): value for key, value in PARAMETER.findall(statement.text)}
    words = [word for word in PARAMETER.sub(" ", statement.text).split() if word.lower() != "params:"]

    # X name nodes... subcircuit; M name drain gate source bulk model
    if statement.keyword.startswith("x"):
        named = words[-1] if len(words) > 1 else None
    else:
        named = words[5] if len(words) > 5 else None
    return words[0], named, parameters


def _netlist_devices(path):
    """Cells of a deck netlist and the instances inside them."""
    netlist = _read(path)
    for statement in netlist.top:
        if statement.keyword in FILE_STATEMENTS:
            raise ModelError(f"{path} line {statement.first + 1}: cannot follow {statement.keyword} "
                             f"when choosing the models of its devices")
    devices = []
    for block in netlist.blocks:
        for statement in block.statements:
            instance = _instance(statement)
            if instance is None:
                continue
            name, named, parameters = instance
            if named is None:
                raise ModelError(f"{path} line {statement.first + 1}: {name} in {block.name} names no "
                                 f"subcircuit or model")
            devices.append(Device(path, block.name, name, named, parameters))
    return {block.key for block in netlist.blocks}, devices


def _nested_subcircuits(files):
    """Lower-case names of the subcircuits of the files that the model files include."""
    names, read = set(), {model_file.path.resolve() for model_file in files}
    pending = [(model_file.path, model_file.lines) for model_file in files]
    while pending:
        path, lines = pending.pop()
        text = "\n".join(lines)
        names |= {name.lower() for name in NESTED_SUBCIRCUIT.findall(text)}
        for keyword, name, section in NESTED_FILE.findall(text):
            # .lib with one word opens a section of this file rather than naming another
            if keyword.lower() == "lib" and not section:
                continue
            nested = path.parent / name.strip("\"'")
            if nested.resolve() in read:
                continue
            if not nested.is_file():
                raise ModelError(f"{nested}, included by {path}, is missing")
            read.add(nested.resolve())
            pending.append((nested, nested.read_text(errors="replace").splitlines()))
    return names


def _reached(statements, path, defined, nested, inner):
    """Subcircuits named by the X and M lines of kept statements; the named ones join inner."""
    reached = []
    for statement in statements:
        instance = _instance(statement)
        if instance is None:
            continue
        name, named, _ = instance
        if named is None:
            raise ModelError(f"{path} line {statement.first + 1}: {name} names no subcircuit or model")
        named = named.lower()
        if named in defined:
            inner.add(named)
            reached.append(named)

        # An M line may name a model instead of a subcircuit, an X line may not.
        elif statement.keyword.startswith("x") and named not in nested:
            raise ModelError(f"{path} line {statement.first + 1}: no model file defines {named}, "
                             f"which {name} instantiates")
    return reached


def _check_files_found(model_file, kept):
    # ngspice reads a relative path from the including file's folder, which is not the kit's
    # folder for a trimmed copy, so such a line stops the trimming rather than being copied.
    statements = model_file.top + [statement for block in model_file.blocks if block.key in kept
                                   for statement in block.statements]
    for statement in statements:
        words = statement.words
        if statement.keyword not in FILE_STATEMENTS or len(words) < 2:
            continue
        if statement.keyword == ".lib" and len(words) < 3:
            continue
        if not Path(words[1].strip("\"'")).is_absolute():
            raise ModelError(f"{model_file.path} line {statement.first + 1}: {words[0]} of the relative path "
                             f"{words[1]} would not be found from a trimmed copy")


def _trimmed_text(model_file, dropped, netlists):
    left_out = {index for lines in dropped for index in lines}
    names = " ".join(str(path) for path in netlists)
    text = [f"* generated by gistwire.spice.models from the kit file {_kit_relative(model_file.path)}, "
            f"for the netlists {names}"]
    text += [line for index, line in enumerate(model_file.lines) if index not in left_out]
    return "\n".join(text) + "\n"


# BINS

def _unused_bins(block, devices):
    """Bin cards of a block that no device falls into; raises when a device falls into none."""
    cards = {}
    for statement in block.statements:
        if statement.keyword != ".model":
            continue
        words = statement.words
        if len(words) < 2 or not BIN_SUFFIX.search(words[1]):
            continue
        limits = _card_limits(statement, block.path)
        if limits is not None:
            cards.setdefault(BIN_SUFFIX.sub("", words[1].lower()), []).append((statement, limits))
    if not cards:
        return []
    sized = [(device, _size(device, block)) for device in devices]

    # every binned model that an M line names must hold every device
    for statement in block.statements:
        instance = _instance(statement)
        if instance is None or statement.keyword.startswith("x") or instance[1].lower() not in cards:
            continue
        name, model, parameters = instance
        _check_passed(block, statement, name, parameters)
        for device, (l, w) in sized:
            if not any(_covers([limits], w, l) for _, limits in cards[model.lower()]):
                raise ModelError(f"{device.where}: l={l:g} w={w:g} um of {device.model_name} lies in no bin "
                                 f"of {model} ({block.where})")

    unused = [statement for found in cards.values() for statement, limits in found
              if not any(_covers([limits], w, l) for _, (l, w) in sized)]
    if len(unused) == sum(len(found) for found in cards.values()):
        raise ModelError(f"{block.where}: no device of the netlists falls into a bin of {block.name}")
    return unused


def _card_limits(statement, path):
    """(lmin, lmax, wmin, wmax) in um of a .model card, or None unless it has all four."""
    found = {}
    for key, value in LIMIT.findall(statement.text):
        key = key.lower()
        if not PLAIN_NUMBER.fullmatch(value):
            raise ModelError(f"{path} line {statement.first + 1}: {key}={value} of {statement.words[1]} "
                             f"is not a number")
        if key in found:
            raise ModelError(f"{path} line {statement.first + 1}: {statement.words[1]} gives {key} twice")
        found[key] = value
    if set(found) != set(LIMITS):
        return None
    return _bin_range(statement.text)


def _size(device, block):
    """(l, w) of a device in um.

    The models set `.option scale=1.0u`, so a bare 0.15 and the hd netlist's 150000u both mean 0.15 um.
    """
    size = []
    for key in ("l", "w"):
        text = device.parameters.get(key, block.defaults.get(key))
        if text is None:
            raise ModelError(f"{device.where}: {device.model_name} is given no {key}")
        try:
            size.append(_micrometres(spice_number(text)))
        except ValueError:
            raise ModelError(f"{device.where}: {key}={text} is not a number") from None
    return tuple(size)


def _check_nf(device, block):
    # ngspice bins a device of several fingers by w/nf, which the bins chosen here do not follow.
    text = device.parameters.get("nf")
    if text is None and block is not None:
        text = block.defaults.get("nf")
    if text is None:
        return
    try:
        fingers = spice_number(text)
    except ValueError:
        raise ModelError(f"{device.where}: nf={text} is not a number") from None
    if fingers != 1:
        raise ModelError(f"{device.where}: nf={text}; only devices of one finger can have their bins chosen")


def _check_passed(block, statement, name, parameters):
    """Raise unless the M line hands the subcircuit's own l, w and nf to its binned model."""
    for key in ("l", "w", "nf"):
        value = parameters.get(key)
        if value is None and key == "nf":
            continue
        passed = (value or "").strip("{}'\" ").lower()
        if passed == key or (key == "nf" and passed == "1"):
            continue
        raise ModelError(f"{block.path} line {statement.first + 1}: {name} in {block.name} gives "
                         f"{key}={value}, so the bins of its devices cannot be chosen from their own {key}")
