import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from epred import kit

RAILS = ("VDD", "VSS")
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Geometry:
    kind: str        # "n" or "p"
    w: float         # m, all fingers
    l: float
    ng: int = 1
    ad: float = 0.0
    as_: float = 0.0
    pd: float = 0.0
    ps: float = 0.0

    @property
    def model(self):
        return {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}[self.kind]

    @property
    def key(self):
        return f"{self.kind}_w{self.w * 1e6:.3f}_l{self.l * 1e6:.3f}_ng{self.ng}".replace(".", "p")

    @property
    def instance_key(self):
        """Key that also tells junction areas apart, for charge tables."""
        junction = f"_ad{self.ad * 1e12:.4f}_as{self.as_ * 1e12:.4f}_pd{self.pd * 1e6:.3f}_ps{self.ps * 1e6:.3f}"
        return (self.key + junction).replace(".", "p")

    def instance(self, name, drain, gate, source, bulk):
        text = (f"{name} {drain} {gate} {source} {bulk} {self.model} "
                f"w={self.w:.6g} l={self.l:.6g} ng={self.ng}")
        if self.ad > 0:
            text += f" ad={self.ad:.6g} as={self.as_:.6g} pd={self.pd:.6g} ps={self.ps:.6g}"
        return text


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    geometry: Geometry


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    @property
    def inputs(self):
        channel = {n for d in self.devices for n in (d.drain, d.source)}
        return [p for p in self.ports if p not in RAILS and p not in channel]

    @property
    def outputs(self):
        channel = {n for d in self.devices for n in (d.drain, d.source)}
        return [p for p in self.ports if p not in RAILS and p in channel]


def value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: unreadable value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_cell(name, path=None):
    path = Path(path) if path else kit.stdcell_spice()
    lines = path.read_text().splitlines()
    cell = None
    for number, raw in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = raw.split()
        if not words or raw.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            cell = Cell(name, words[2:])
            continue
        if cell is None:
            continue
        if words[0].lower() == ".ends":
            if not cell.devices:
                raise NetlistError(f"{where}: {name} has no transistors")
            return cell
        if words[0].startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read")
        if not words[0].upper().startswith("X") or len(words) < 6:
            raise NetlistError(f"{where}: unreadable instance line")
        model = words[5]
        if model not in MODELS:
            raise NetlistError(f"{where}: model {model} is not a low-voltage MOSFET")
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise NetlistError(f"{where}: unreadable parameter {word!r}")
            key, text = word.split("=", 1)
            params[key.lower()] = value(text, where)
        if params.get("m", 1.0) != 1.0:
            raise NetlistError(f"{where}: m= other than 1 is not modelled")
        try:
            geometry = Geometry(MODELS[model], params["w"], params["l"], int(params.get("ng", 1)),
                                params.get("ad", 0.0), params.get("as", 0.0),
                                params.get("pd", 0.0), params.get("ps", 0.0))
        except KeyError as missing:
            raise NetlistError(f"{where}: no {missing} given") from None
        cell.devices.append(Device(words[0], words[1], words[2], words[3], words[4], geometry))
    raise NetlistError(f"{path}: no subcircuit {name}")


# CHANNEL-CONNECTED COMPONENTS

def components(cell):
    """Groups of devices joined through drain and source, with their inner nodes."""
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for device in cell.devices:
        ends = [n for n in (device.drain, device.source) if n not in RAILS]
        for node in ends[1:]:
            parent[find(node)] = find(ends[0])
    groups = {}
    for device in cell.devices:
        ends = [n for n in (device.drain, device.source) if n not in RAILS]
        if not ends:
            raise NetlistError(f"{cell.name}: {device.name} joins only rails")
        groups.setdefault(find(ends[0]), []).append(device)
    result = []
    for devices in groups.values():
        nodes = sorted({n for d in devices for n in (d.drain, d.source) if n not in RAILS})
        result.append((nodes, devices))
    return result


# SWITCH-LEVEL LOGIC

def conducts(devices, start, goal, state):
    reach, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for device in devices:
            on = state[device.gate] == (1 if device.geometry.kind == "n" else 0)
            if not on:
                continue
            for a, b in ((device.drain, device.source), (device.source, device.drain)):
                if a == node and b not in reach:
                    reach.add(b)
                    frontier.append(b)
    return goal in reach


def evaluate(cell, inputs):
    """Settle every node for one input vector; None where a node floats or fights."""
    state = dict(inputs, VDD=1, VSS=0)
    driven = {d.gate for d in cell.devices} | set(cell.outputs)
    for nodes, devices in order(cell):
        for node in nodes:
            up = conducts(devices, node, "VDD", state)
            down = conducts(devices, node, "VSS", state)
            if up == down and node not in driven:
                state[node] = None
                continue
            if up == down:
                raise NetlistError(f"{cell.name}: node {node} {'fights' if up else 'floats'} at {inputs}")
            state[node] = 1 if up else 0
    return state


def order(cell):
    """Components in the order their gates are driven; a loop is refused."""
    pending = components(cell)
    done = set(cell.inputs) | set(RAILS)
    result = []
    while pending:
        ready = [c for c in pending if all(d.gate in done for d in c[1])]
        if not ready:
            names = ", ".join(n for c in pending for n in c[0])
            raise NetlistError(f"{cell.name}: gate loop through {names} is not modelled yet")
        for component in ready:
            pending.remove(component)
            result.append(component)
            done.update(component[0])
    return result


def truth_table(cell):
    table = {}
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        vector = dict(zip(cell.inputs, bits))
        state = evaluate(cell, vector)
        table[bits] = {out: state[out] for out in cell.outputs}
    return table


# LIBERTY FUNCTION

def pull_down_expression(devices, node, names):
    """Series-parallel reduction of the NMOS network from node to VSS."""
    edges = [[d.drain, d.source, names[d.gate]] for d in devices if d.geometry.kind == "n"]
    changed = True
    while changed:
        changed = False
        for i, j in itertools.combinations(range(len(edges)), 2):
            if {edges[i][0], edges[i][1]} == {edges[j][0], edges[j][1]}:
                edges[i][2] = f"({edges[i][2]}|{edges[j][2]})"
                del edges[j]
                changed = True
                break
        if changed:
            continue
        counts = {}
        for a, b, _ in edges:
            counts[a] = counts.get(a, 0) + 1
            counts[b] = counts.get(b, 0) + 1
        for middle, count in counts.items():
            if count != 2 or middle in (node, "VSS"):
                continue
            pair = [e for e in edges if middle in e[:2]]
            ends = [e[0] if e[1] == middle else e[1] for e in pair]
            edges = [e for e in edges if e not in pair]
            edges.append([ends[0], ends[1], f"({pair[0][2]}&{pair[1][2]})"])
            changed = True
            break
    if len(edges) != 1 or {edges[0][0], edges[0][1]} != {node, "VSS"}:
        raise NetlistError(f"pull-down network of {node} is not series-parallel")
    text = edges[0][2]
    return text[1:-1] if text.startswith("(") and text.endswith(")") else text


def function(cell, output):
    names = {pin: pin for pin in cell.inputs}
    driven = {d.gate for d in cell.devices} | set(cell.outputs)
    for nodes, devices in order(cell):
        for node in (n for n in nodes if n in driven):
            names[node] = f"(!({pull_down_expression(devices, node, names)}))"
    text = names[output]
    text = text[1:-1] if text.startswith("(") else text
    check = truth_table(cell)
    for bits, outs in check.items():
        if logic_value(text, dict(zip(cell.inputs, bits))) != outs[output]:
            raise NetlistError(f"{cell.name}: function {text} disagrees with the transistors at {bits}")
    return text


def logic_value(expression, values):
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(python, {"__builtins__": {}}, dict(values))))


def sensitizing_states(cell, pin, output):
    """Side-input vectors under which the output follows the pin."""
    sides = [p for p in cell.inputs if p != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(sides)):
        side = dict(zip(sides, bits))
        low = evaluate(cell, dict(side, **{pin: 0}))[output]
        high = evaluate(cell, dict(side, **{pin: 1}))[output]
        if low != high:
            states.append((side, "positive_unate" if high else "negative_unate"))
    return states
