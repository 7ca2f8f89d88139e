import re
from dataclasses import dataclass, field
from pathlib import Path

UNITS = {
    "*T_UNIT": {"S": 1.0, "NS": 1e-9, "PS": 1e-12},
    "*C_UNIT": {"F": 1.0, "PF": 1e-12, "FF": 1e-15},
    "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "*L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
HEADER_TEXT = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW"}
HEADER_CHARACTERS = {"*DIVIDER": "divider", "*DELIMITER": "delimiter", "*BUS_DELIMITER": "bus"}
DIRECTIONS = {"I", "O", "B"}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SpefError(RuntimeError):
    pass


@dataclass
class Pin:
    node: str                        # u1:Y for a cell pin, the port name for a port
    direction: str                   # I, O or B, as SPEF gives it
    port: bool
    cell: str = ""
    coordinates: tuple = ()
    load: float = 0.0                # F, from *L; not used for the moments

    @property
    def drives(self):
        """A cell output, or an input port, drives its net."""
        return self.direction == ("I" if self.port else "O")


@dataclass
class Net:
    name: str
    line: int
    total: float                     # F, as the *D_NET line gives it
    pins: list = field(default_factory=list)
    internal: set = field(default_factory=set)       # nodes declared by *N
    grounded: list = field(default_factory=list)     # (node, F, line)
    coupling: list = field(default_factory=list)     # (node, other node, F, line)
    resistors: list = field(default_factory=list)    # (node, node, ohm, line)

    @property
    def driver(self):
        return next(pin for pin in self.pins if pin.drives)

    @property
    def sinks(self):
        return [pin for pin in self.pins if not pin.drives]


@dataclass
class Spef:
    path: Path
    design: str
    divider: str
    delimiter: str
    units: dict                      # seconds, farads, ohms and henries of one unit
    ports: dict                      # name: direction
    nets: dict                       # name: Net
    coupling: dict = field(default_factory=dict)     # node: [(node pair, listing net, F, line)]


def _number(word, where):
    if not NUMBER.match(word):
        raise SpefError(f"{where}: {word!r} is not a number")
    return float(word)


class _Reader:
    def __init__(self, path):
        self.path = Path(path)
        self.name_map = {}
        self.units = {}
        self.characters = {}
        self.design = ""
        self.ports = {}
        self.nets = {}
        self.net = None
        self.section = None
        self.ids = set()

    def where(self, number):
        return f"{self.path}:{number}"

    def name(self, word):
        """A name with its *N index mapped, also where it leads a node name (*12:3)."""
        if not word.startswith("*"):
            return word
        index, _, rest = word.partition(self.characters.get("delimiter", ":"))
        if index not in self.name_map:
            raise SpefError(f"no *NAME_MAP entry for {index}")
        return self.name_map[index] + (self.characters.get("delimiter", ":") + rest if rest else "")

    def read(self):
        if not self.path.is_file():
            raise SpefError(f"{self.path}: SPEF missing")
        for number, raw in enumerate(self.path.read_text().splitlines(), 1):
            words = raw.split("//")[0].split()
            if not words:
                continue
            try:
                self.line(words, number)
            except SpefError as error:
                text = str(error)
                raise SpefError(text if text.startswith(str(self.path)) else f"{self.where(number)}: {text}") \
                    from None
        if self.net is not None:
            raise SpefError(f"{self.where(self.net.line)}: net {self.net.name} has no *END (truncated file)")
        missing = [unit for unit in UNITS if unit not in self.units]
        if missing:
            raise SpefError(f"{self.path}: no {', '.join(missing)} line in the header")
        if not self.nets:
            raise SpefError(f"{self.path}: no *D_NET")
        coupling = {}
        for net in self.nets.values():
            for first, second, value, number in net.coupling:
                for node in {first, second}:
                    coupling.setdefault(node, []).append((frozenset((first, second)), net.name, value, number))
        return Spef(self.path, self.design, self.characters.get("divider", "/"),
                    self.characters.get("delimiter", ":"),
                    {unit[1:].split("_")[0].lower(): value for unit, value in self.units.items()},
                    self.ports, self.nets, coupling)

    # LINES

    def line(self, words, number):
        head = words[0]
        if head in HEADER_TEXT:
            if head == "*DESIGN" and len(words) > 1:
                self.design = words[1].strip('"')
        elif head in HEADER_CHARACTERS:
            if len(words) != 2 and not (head == "*BUS_DELIMITER" and len(words) == 3):
                raise SpefError(f"{head} takes {'one or two characters' if head == '*BUS_DELIMITER' else 'one character'}")
            self.characters[HEADER_CHARACTERS[head]] = "".join(words[1:])
        elif head in UNITS:
            self.unit(words)
        elif head in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            self.section = head
        elif head == "*D_NET":
            self.open_net(words, number)
        elif head == "*R_NET":
            raise SpefError("reduced nets (*R_NET) are not read")
        elif head in ("*CONN", "*CAP", "*RES"):
            if self.net is None:
                raise SpefError(f"{head} outside a *D_NET")
            if head == "*CONN" and self.section is not None and self.section != "*D_NET":
                raise SpefError("*CONN after the net's *CAP or *RES")
            self.section = head
        elif head == "*INDUC":
            raise SpefError("inductances (*INDUC) are not read")
        elif head == "*END":
            if self.net is None:
                raise SpefError("*END outside a *D_NET")
            self.close_net()
        elif self.section == "*NAME_MAP":
            self.map_entry(words)
        elif self.section == "*PORTS":
            self.port(words)
        elif self.section in ("*POWER_NETS", "*GROUND_NETS"):
            pass
        elif self.section == "*CONN":
            self.connection(words, number)
        elif self.section == "*CAP":
            self.capacitor(words, number)
        elif self.section == "*RES":
            self.resistor(words, number)
        else:
            raise SpefError(f"line not read: {' '.join(words)[:80]}")

    def unit(self, words):
        if len(words) != 3 or words[2].upper() not in UNITS[words[0]]:
            raise SpefError(f"unknown unit: {' '.join(words)}; known: {', '.join(UNITS[words[0]])}")
        self.units[words[0]] = _number(words[1], "unit") * UNITS[words[0]][words[2].upper()]

    def map_entry(self, words):
        if len(words) != 2 or not words[0].startswith("*"):
            raise SpefError(f"a *NAME_MAP entry is '*INDEX NAME': {' '.join(words)[:80]}")
        if words[0] in self.name_map:
            raise SpefError(f"duplicated name map index {words[0]}")
        self.name_map[words[0]] = words[1]

    def port(self, words):
        if len(words) < 2 or words[1] not in DIRECTIONS:
            raise SpefError(f"a port is 'NAME DIRECTION': {' '.join(words)[:80]}")
        self.ports[self.name(words[0])] = words[1]

    # NETS

    def open_net(self, words, number):
        if self.net is not None:
            raise SpefError(f"{self.where(self.net.line)}: net {self.net.name} has no *END before the next *D_NET "
                            "(truncated net)")
        if len(words) != 3:
            raise SpefError("*D_NET takes a net name and its total capacitance")
        name = self.name(words[1])
        if name in self.nets:
            raise SpefError(f"duplicated net {name} (first at line {self.nets[name].line})")
        self.net = Net(name, number, _number(words[2], "total") * self.units_or_fail("*C_UNIT"))
        self.section = "*D_NET"
        self.ids = set()

    def units_or_fail(self, unit):
        if unit not in self.units:
            raise SpefError(f"{unit} must come before the first net")
        return self.units[unit]

    def connection(self, words, number):
        kind = words[0]
        if kind == "*N":
            if len(words) < 2:
                raise SpefError("*N takes a node name")
            self.net.internal.add(self.name(words[1]))
            return
        if kind not in ("*P", "*I") or len(words) < 3 or words[2] not in DIRECTIONS:
            raise SpefError(f"a connection is '*P|*I NAME DIRECTION ...': {' '.join(words)[:80]}")
        pin = Pin(self.name(words[1]), words[2], kind == "*P")
        rest = words[3:]
        while rest:
            attribute = rest[0]
            if attribute == "*C" and len(rest) >= 3:
                pin.coordinates = (_number(rest[1], "x"), _number(rest[2], "y"))
                rest = rest[3:]
            elif attribute == "*L" and len(rest) >= 2:
                pin.load = _number(rest[1], "load") * self.units_or_fail("*C_UNIT")
                rest = rest[2:]
            elif attribute == "*D" and len(rest) >= 2:
                pin.cell = rest[1]
                rest = rest[2:]
            elif attribute == "*S" and len(rest) >= 3:
                rest = rest[3:]
            else:
                raise SpefError(f"unreadable connection attribute {attribute!r}")
        if any(other.node == pin.node for other in self.net.pins):
            raise SpefError(f"pin {pin.node} connected twice to net {self.net.name}")
        self.net.pins.append(pin)

    def new_id(self, kind, word):
        if (kind, word) in self.ids:
            raise SpefError(f"duplicated {kind} id {word} in net {self.net.name}")
        self.ids.add((kind, word))

    def capacitor(self, words, number):
        if len(words) not in (3, 4):
            raise SpefError(f"a capacitor is 'ID NODE [NODE] VALUE': {' '.join(words)[:80]}")
        self.new_id("capacitor", words[0])
        value = _number(words[-1], "capacitance") * self.units_or_fail("*C_UNIT")
        if value < 0:
            raise SpefError(f"negative capacitance {words[-1]}")
        if len(words) == 3:
            self.net.grounded.append((self.name(words[1]), value, number))
        else:
            self.net.coupling.append((self.name(words[1]), self.name(words[2]), value, number))

    def resistor(self, words, number):
        if len(words) != 4:
            raise SpefError(f"a resistor is 'ID NODE NODE VALUE': {' '.join(words)[:80]}")
        self.new_id("resistor", words[0])
        value = _number(words[3], "resistance") * self.units_or_fail("*R_UNIT")
        if not value > 0:
            raise SpefError(f"resistance {words[3]} is not positive")
        self.net.resistors.append((self.name(words[1]), self.name(words[2]), value, number))

    def close_net(self):
        net, where = self.net, self.where
        drivers = [pin.node for pin in net.pins if pin.drives]
        if not drivers:
            raise SpefError(f"{where(net.line)}: net {net.name} has no driver (no output pin or input port)")
        if len(drivers) > 1:
            raise SpefError(f"{where(net.line)}: net {net.name} has several drivers ({', '.join(drivers)})")
        declared = {pin.node for pin in net.pins} | net.internal
        prefix = net.name + self.characters.get("delimiter", ":")

        def own(node):
            return node in declared or node.startswith(prefix)

        for first, second, _, number in net.resistors:
            for node in (first, second):
                if not own(node):
                    raise SpefError(f"{where(number)}: resistor to {node}, which net {net.name} does not declare")
        for node, _, number in net.grounded:
            if not own(node):
                raise SpefError(f"{where(number)}: capacitor at {node}, which net {net.name} does not declare")
        for first, second, _, number in net.coupling:
            if not own(first) and not own(second):
                raise SpefError(f"{where(number)}: coupling capacitor between {first} and {second}, neither of which "
                                f"net {net.name} declares")
        _connected(net, own, where)
        self.nets[net.name] = net
        self.net = None
        self.section = None


def _connected(net, own, where):
    """Every pin and every node with capacitance must reach the driver through resistors."""
    neighbours = {}
    for first, second, _, _ in net.resistors:
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)
    reached, frontier = {net.driver.node}, [net.driver.node]
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, []):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    nodes = [(pin.node, where(net.line)) for pin in net.pins]
    nodes += [(node, where(number)) for node, _, number in net.grounded]
    nodes += [(node, where(number)) for first, second, _, number in net.coupling for node in (first, second)
              if own(node)]
    nodes += [(node, where(number)) for first, second, _, number in net.resistors for node in (first, second)]
    for node, place in nodes:
        if node not in reached:
            raise SpefError(f"{place}: {node} of net {net.name} has no resistive path to the driver "
                            f"{net.driver.node}")


def read(path):
    """Every *D_NET of a SPEF file, in SI units; a garbled line stops with file and line."""
    return _Reader(path).read()


def ground_capacitance(spef, net):
    """Each node's capacitance to ground in F, with every coupling capacitor taken to ground at
    this net's end with a factor of 1.

    A coupling capacitor that both of its nets list (the same node pair and value) counts once.
    """
    result = {}
    for node, value, _ in net.grounded:
        result[node] = result.get(node, 0.0) + value
    listings = {}
    for node in _nodes(net):
        for pair, listed_by, value, number in spef.coupling.get(node, []):
            entry = listings.setdefault((pair, node), {}).setdefault(listed_by, [0.0, number])
            entry[0] += value
    for (pair, node), by_net in listings.items():
        values = [value for value, _ in by_net.values()]
        if max(values) - min(values) > 1e-9 * max(values):
            lines = ", ".join(str(number) for _, number in by_net.values())
            raise SpefError(f"{spef.path}: coupling capacitor {' - '.join(sorted(pair))} is listed with different "
                            f"values (lines {lines})")
        result[node] = result.get(node, 0.0) + values[0]
    return result


def _nodes(net):
    nodes = {pin.node for pin in net.pins} | net.internal
    for node, _, _ in net.grounded:
        nodes.add(node)
    for first, second, _, _ in net.resistors:
        nodes.update((first, second))
    return nodes
