import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import GistwireError
from . import names


class SpefError(GistwireError):
    pass


CAPACITANCE_UNITS = {"PF": 1e-12, "FF": 1e-15, "F": 1.0}
RESISTANCE_UNITS = {"OHM": 1.0, "KOHM": 1e3}
DIRECTIONS = {"I", "O", "B"}

# restoration limits
SETTLED = 1e-6
SMALLEST = 1e-21
OVER_TOTAL = 0.001

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_KEYWORD = re.compile(r"\*[A-Z_]+")
_INDEX = re.compile(r"\*(\d+)(.*)")
_NET_SECTIONS = {"*CONN", "*CAP", "*RES", "*END", "*P", "*I", "*N"}
_LIST_SECTIONS = {"*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"}


@dataclass
class NetPlace:
    cap_section: bool = False
    cap_lines: list = field(default_factory=list)
    cap_ids: list = field(default_factory=list)
    cap_insert: int = 0


@dataclass
class SpefNet:
    name: str
    total: float
    connections: list = field(default_factory=list)
    caps: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    place: NetPlace = field(default_factory=NetPlace, repr=False, compare=False)

    @property
    def capacitance(self):
        return math.fsum(value for _, _, value in self.caps)

    @property
    def resistance(self):
        return math.fsum(value for _, _, value in self.resistors)


@dataclass
class Spef:
    path: Path
    design: str
    c_unit: float
    r_unit: float
    delimiter: str
    ports: dict
    name_map: dict
    nets: dict


# READER

class _Reader:
    def __init__(self, path):
        self.path = path
        self.number = 0
        self.design = ""
        self.c_unit = None
        self.r_unit = None
        self.delimiter = ":"
        self.ports = {}
        self.name_map = {}
        self.nets = {}
        self.net = None
        self.state = "start"

    def fail(self, problem):
        raise SpefError(f"{self.path}:{self.number}: {problem}")

    def read(self):
        try:
            lines = self.path.read_text().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise SpefError(f"{self.path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None

        for self.number, line in enumerate(lines, 1):
            words = line.split()
            if not words or words[0].startswith("//"):
                continue
            if self.state == "start":
                if words[0] != "*SPEF":
                    self.fail(f"not a SPEF file: {words[0]!r} where *SPEF should come first")
                self.state = "header"
            elif self.net is not None:
                self.net_line(words)
            else:
                self.outer_line(words)

        self.number = max(len(lines), 1)
        if self.state == "start":
            self.fail("empty file")
        if self.net is not None:
            self.fail(f"end of file inside net {self.net.name}, before its *END")
        self.check_units()
        return Spef(self.path, self.design, self.c_unit, self.r_unit, self.delimiter, self.ports, self.name_map,
                    self.nets)

    def check_units(self):
        if self.c_unit is None:
            self.fail("no *C_UNIT before the first net")
        if self.r_unit is None:
            self.fail("no *R_UNIT before the first net")

    # header, name map, ports and the gaps between nets
    def outer_line(self, words):
        keyword = words[0] if _KEYWORD.fullmatch(words[0]) else None
        if keyword == "*D_NET":
            self.start_net(words)
        elif keyword == "*R_NET":
            self.fail("reduced nets (*R_NET) are not supported")
        elif keyword is None:
            self.list_entry(words)
        elif self.state == "nets" or keyword in _NET_SECTIONS or keyword == "*SPEF":
            self.fail(f"{keyword} out of place")
        elif keyword in _LIST_SECTIONS:
            self.state = keyword
        else:
            self.state = "header"
            self.header_line(keyword, words)

    def header_line(self, keyword, words):
        if keyword == "*DESIGN":
            self.design = " ".join(words[1:]).strip('"')
        elif keyword == "*DELIMITER":
            if len(words) != 2:
                self.fail("*DELIMITER needs one character")
            self.delimiter = words[1]
        elif keyword == "*C_UNIT":
            self.c_unit = self.unit(words, CAPACITANCE_UNITS)
        elif keyword == "*R_UNIT":
            self.r_unit = self.unit(words, RESISTANCE_UNITS)

    def unit(self, words, units):
        if len(words) != 3:
            self.fail(f"{words[0]} needs a multiplier and a unit")
        multiplier = self.value(words[1])
        if multiplier == 0:
            self.fail(f"{words[0]} multiplier is zero")
        if words[2].upper() not in units:
            self.fail(f"unknown unit {words[2]!r} in {words[0]}; known: {', '.join(units)}")
        return multiplier * units[words[2].upper()]

    def list_entry(self, words):
        if self.state == "*NAME_MAP":
            if len(words) != 2 or not re.fullmatch(r"\*\d+", words[0]):
                self.fail(f"name map entry {' '.join(words)!r} is not '*index name'")
            if words[0] in self.name_map:
                self.fail(f"name index {words[0]} is mapped twice")
            self.name_map[words[0]] = words[1]
        elif self.state == "*PORTS":
            name = self.resolve(words[0])
            if len(words) < 2 or words[1] not in DIRECTIONS:
                self.fail(f"port {name} has no direction I, O or B")
            self.ports[name] = words[1]
        elif self.state not in ("*POWER_NETS", "*GROUND_NETS"):
            self.fail(f"unexpected line {' '.join(words)!r}")

    def start_net(self, words):
        self.check_units()
        if len(words) != 3:
            self.fail("*D_NET needs a net name and a total capacitance")
        name = self.resolve(words[1])
        if name in self.nets:
            self.fail(f"net {name} appears twice")
        self.net = SpefNet(name, self.value(words[2]) * self.c_unit)
        self.nets[name] = self.net
        self.state = "net"

    # inside a net
    def net_line(self, words):
        keyword = words[0] if _KEYWORD.fullmatch(words[0]) else None
        order = ["net", "*CONN", "*CAP", "*RES"]
        place = self.net.place
        if keyword in ("*CONN", "*CAP", "*RES"):
            if order.index(keyword) <= order.index(self.state):
                self.fail(f"{keyword} out of place in net {self.net.name}")
            if keyword == "*CAP":
                place.cap_section = True
            if keyword == "*RES":
                place.cap_insert = self.number - 1
            self.state = keyword
        elif keyword == "*END":
            if self.state != "*RES":
                place.cap_insert = self.number - 1
            self.net = None
            self.state = "nets"
        elif keyword in ("*P", "*I", "*N") and self.state == "*CONN":
            self.connection(keyword, words)
        elif keyword is not None:
            self.fail(f"{keyword} out of place in net {self.net.name}, before its *END")
        elif self.state == "*CAP":
            self.cap(words)
        elif self.state == "*RES":
            self.resistor(words)
        else:
            self.fail(f"unexpected line {' '.join(words)!r} in net {self.net.name}")

    def connection(self, keyword, words):
        if keyword == "*N":
            return
        if len(words) < 3 or words[2] not in DIRECTIONS:
            self.fail(f"connection {' '.join(words)!r} needs a pin name and a direction I, O or B")
        self.net.connections.append((keyword[1], self.resolve(words[1]), words[2]))

    def cap(self, words):
        if len(words) not in (3, 4):
            self.fail(f"capacitor {' '.join(words)!r} is not 'id node [node] value'")
        other = self.resolve(words[2]) if len(words) == 4 else None
        self.net.caps.append((self.resolve(words[1]), other, self.value(words[-1]) * self.c_unit))
        self.net.place.cap_lines.append(self.number - 1)
        self.net.place.cap_ids.append(self.identifier(words[0]))

    def resistor(self, words):
        if len(words) != 4:
            self.fail(f"resistor {' '.join(words)!r} is not 'id node node value'")
        self.identifier(words[0])
        self.net.resistors.append((self.resolve(words[1]), self.resolve(words[2]), self.value(words[3]) * self.r_unit))

    # words
    def value(self, word):
        if not _NUMBER.fullmatch(word):
            self.fail(f"{word!r} is not a number")
        value = float(word)
        if value < 0:
            self.fail(f"negative value {word}")
        return value

    def identifier(self, word):
        if not word.isdigit():
            self.fail(f"{word!r} is not an entry number")
        return int(word)

    def resolve(self, word):
        match = _INDEX.fullmatch(word)
        if match is None:
            return word
        index = f"*{match.group(1)}"
        if index not in self.name_map:
            self.fail(f"name index {index} is not in the *NAME_MAP")
        return self.name_map[index] + match.group(2)


def read_spef(path):
    return _Reader(Path(path)).read()


# RESTORATION

# The estimator puts half of each pin stub's capacitance on the pin node, and the SPEF writer leaves pin nodes out
# of *CAP while the *D_NET total keeps them. Each pin node gets back the half of its own stub that the estimator
# printed (halves), scaled so that the net's shares add up to exactly what its *CAP lacks. Before that scaling the
# printed halves must account for the missing capacitance within STUB_LIMIT of the net's total, plus the printing
# resolution of each stub's length (resolution, F per pin).
STUB_LIMIT = 0.001


def pin_shares(spef, halves, resolution=0.0):
    """Capacitance in F to add per net and pin node; halves maps normalised net names to {pin key: F}."""
    shares = {}
    for net in spef.nets.values():
        missing = net.total - net.capacitance
        if -missing > OVER_TOTAL * net.total:
            raise SpefError(f"{spef.path}: net {net.name} has {net.capacitance:.6g} F in *CAP, more than its "
                            f"*D_NET total of {net.total:.6g} F")
        stubs = halves.get(names.normalise(net.name))
        pins = list(dict.fromkeys(pin for _, pin, _ in net.connections))
        if stubs is None:
            if missing > SETTLED * net.total and missing >= SMALLEST:
                raise SpefError(f"{spef.path}: net {net.name} lacks {missing:.6g} F and the estimator printed no "
                                f"stub of it")
            continue
        keys = {pin: names.pin_name(pin, spef.delimiter) for pin in pins}
        if set(keys.values()) != set(stubs):
            raise SpefError(f"{spef.path}: net {net.name} connects {sorted(map(str, keys.values()))} but the "
                            f"estimator printed stubs to {sorted(map(str, stubs))}")
        printed = math.fsum(stubs.values())
        if abs(printed - max(missing, 0.0)) > STUB_LIMIT * net.total + resolution * len(pins):
            raise SpefError(f"{spef.path}: net {net.name} lacks {missing:.6g} F but its stubs' pin halves add up to "
                            f"{printed:.6g} F")
        if printed <= 0 or missing <= SETTLED * net.total or missing < SMALLEST:
            continue
        shares[net.name] = {pin: missing * stubs[keys[pin]] / printed for pin in pins}
    return shares


# WHOLE SPEF

def _number_text(value, c_unit):
    return f"{value / c_unit:.6g}"


def write_whole_spef(raw_path, whole_path, halves, resolution=0.0):
    raw_path, whole_path = Path(raw_path), Path(whole_path)
    spef = read_spef(raw_path)
    shares = pin_shares(spef, halves, resolution)
    lines = raw_path.read_text().splitlines(keepends=True)
    lines = [line if line.endswith("\n") else line + "\n" for line in lines]
    replaced = {}
    inserted = {}

    # SPEF allows nothing before *SPEF, so the note follows it
    first = next(k for k, line in enumerate(lines) if line.split() and line.split()[0] == "*SPEF")
    note = f"// whole SPEF written by gistwire.nets.spef from {raw_path.name}: pin-node capacitance restored\n"
    inserted.setdefault(first + 1, []).append(note)

    # pin-node entries
    for name, pins in shares.items():
        net = spef.nets[name]
        place = net.place
        next_id = max(place.cap_ids, default=0) + 1
        entries = []
        for pin, amount in pins.items():
            if amount <= 0:
                continue
            grounded = [k for k, (node, other, _) in enumerate(net.caps) if node == pin and other is None]
            if grounded:
                number = place.cap_lines[grounded[0]]
                words = lines[number].split()
                words[-1] = _number_text(net.caps[grounded[0]][2] + amount, spef.c_unit)
                replaced[number] = " ".join(words) + "\n"
            else:
                entries.append(f"{next_id} {pin} {_number_text(amount, spef.c_unit)}\n")
                next_id += 1
        if entries and not place.cap_section:
            entries.insert(0, "*CAP\n")
        inserted.setdefault(place.cap_insert, []).extend(entries)

    # file
    text = []
    for k, line in enumerate(lines):
        text.extend(inserted.get(k, []))
        text.append(replaced.get(k, line))
    text.extend(inserted.get(len(lines), []))
    try:
        whole_path.write_text("".join(text))
    except OSError as error:
        raise SpefError(f"{whole_path}: cannot be written ({error.strerror or error})") from None

    whole = read_spef(whole_path)
    check_whole(whole)
    return whole


def check_whole(spef, limit=0.001):
    failing = []
    for net in spef.nets.values():
        found = net.capacitance
        if net.total == 0:
            difference = math.inf if found else 0.0
        else:
            difference = (found - net.total) / net.total
        if abs(difference) > limit:
            failing.append((abs(difference), net.name, net.total, found, difference))
    if not failing:
        return

    # the worst ten, so that a whole raw file still gives a readable line
    failing.sort(reverse=True)
    listed = "; ".join(f"{name} total {total:.6g} F sum {found:.6g} F ({difference:+.4%})"
                       for _, name, total, found, difference in failing[:10])
    more = f"; and {len(failing) - 10} more" if len(failing) > 10 else ""
    raise SpefError(f"{spef.path}: {len(failing)} nets have a *CAP sum off their *D_NET total by more than "
                    f"{limit:g}: {listed}{more}")


# NETLIST NAMES

def match_nets(netlist_names, spef):
    wanted = {}
    for name in netlist_names:
        key = names.normalise(name)
        if key in wanted:
            raise SpefError(f"{spef.path}: netlist nets {wanted[key]} and {name} both read as {key}")
        wanted[key] = name
    found = {}
    for net in spef.nets.values():
        key = names.normalise(net.name)
        if key in found:
            raise SpefError(f"{spef.path}: nets {found[key].name} and {net.name} both read as {key}")
        found[key] = net

    missing = [name for name in wanted if name not in found]
    extra = [name for name in found if name not in wanted]
    problems = []
    if missing:
        problems.append(f"{len(missing)} netlist nets missing from the SPEF: {', '.join(missing[:10])}")
    if extra:
        problems.append(f"{len(extra)} SPEF nets not in the netlist: {', '.join(extra[:10])}")
    if problems:
        raise SpefError(f"{spef.path}: {'; '.join(problems)}")
    return found
