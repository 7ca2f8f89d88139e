#!/usr/bin/env python3
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "receiver"))
from make_case import CaseError, layer_rc, platform_file, spef_header  # noqa: E402

GENERATOR = "tests/cases/nets/make_nets.py"
DESIGN = "nets"
DRIVER = "sg13g2_inv_1"
STEP = {"short": 2.0, "medium": 10.0, "shielded": 20.0, "fanout": 10.0, "degenerate": 10.0}    # um a segment

# receivers by letter: cell and pin
RECEIVERS = {"i": ("sg13g2_inv_1", "A"), "n": ("sg13g2_nand2_1", "B"), "t": ("sg13g2_nand3_1", "C"),
             "b": ("sg13g2_buf_8", "A")}

# Each net is a tree of wires from the driver pin. A branch is (layer, length in um, receiver letter
# or None, branches beyond its end); a receiver sits at the branch's end.
NETS = {
    "short_m2_5": [("Metal2", 5, "i", [])],
    "short_m3_12": [("Metal3", 12, "n", [])],
    "short_m2_18_two": [("Metal2", 6, None, [("Metal2", 12, "i", []), ("Metal2", 4, "t", [])])],
    "medium_m2_50": [("Metal2", 50, "i", [])],
    "medium_m3_120": [("Metal3", 120, "b", [])],
    "medium_m2_300": [("Metal2", 300, "n", [])],
    "medium_m3_200_victim": [("Metal3", 200, "i", [])],
    "medium_m3_200_aggressor": [("Metal3", 200, "t", [])],
    "shielded_m2_500": [("Metal2", 500, "i", [])],
    "shielded_m2_1000": [("Metal2", 1000, "n", [])],
    "shielded_m2_2000": [("Metal2", 2000, "i", [])],
    "fanout_3_near": [("Metal2", 10, None, [("Metal2", 40, "i", []), ("Metal2", 600, "i", []),
                                             ("Metal3", 80, "n", [])])],
    "fanout_5": [("Metal3", 30, None, [("Metal2", 20, "i", []), ("Metal2", 150, None,
                                        [("Metal2", 40, "t", []), ("Metal3", 250, "b", [])]),
                                       ("Metal2", 8, "n", []), ("Metal3", 90, "i", [])])],
    "fanout_8": [("Metal2", 40, None, [("Metal2", 60, None, [("Metal2", 15, "i", []), ("Metal2", 35, "n", []),
                                                             ("Metal3", 110, "t", [])]),
                                       ("Metal3", 300, None, [("Metal2", 25, "i", []), ("Metal2", 5, "b", []),
                                                              ("Metal3", 400, "i", [])]),
                                       ("Metal2", 3, "n", []), ("Metal2", 70, "i", [])])],
    # a sink whose [2/3] Pade poles are complex and whose [1/2] response misses the slew bound
    "fanout_3_chain": [("Metal2", 57.3, None, [("Metal2", 179.9, "i", [("Metal2", 520.6, "i", [])]),
                                               ("Metal3", 204.3, "i", [])])],
    # a sink with m2 just over m1^2, where no two-pole Pade approximant has real negative poles
    "fanout_7_shallow": [("Metal2", 22.3, None, [("Metal3", 83.6, "i", [("Metal3", 93.1, "i", []),
                                                                         ("Metal2", 65.9, "i", []),
                                                                         ("Metal3", 45.9, "i", [("Metal2", 88.7, "i", [])])]),
                                                 ("Metal3", 44.4, "i", [("Metal2", 80.4, "i", [])])])],
    "degenerate_single_rc": "single_rc",
    "degenerate_sink_on_driver": "sink_on_driver",
}
COUPLED = ("medium_m3_200_victim", "medium_m3_200_aggressor")
COUPLING_SHARE = 0.3             # of each segment's wire capacitance, to the neighbour's node beside it
SINGLE_RC = (100.0, 2e-3)        # ohm, pF at the receiver


# NETS

class Builder:
    def __init__(self, name, layers, step):
        self.name = name
        self.layers = layers
        self.step = step
        self.caps = {}               # node: pF
        self.resistors = []          # (node, node, ohm)
        self.sinks = []              # (instance, cell, pin, node)
        self.count = 0
        self.driver = f"d_{name}:Y"
        self.caps[self.driver] = 0.0

    def node(self):
        self.count += 1
        return f"{self.name}:{self.count}"

    def wire(self, start, layer, length, end=None):
        """A line of pi segments from `start`; returns its end node and its segment nodes."""
        ohms_per_um, pf_per_um = self.layers[layer]
        segments = max(1, round(length / self.step))
        piece = length / segments
        nodes = [start]
        for k in range(segments):
            nodes.append(end if k == segments - 1 and end else self.node())
        for first, second in zip(nodes, nodes[1:]):
            self.resistors.append((first, second, ohms_per_um * 1e3 * piece))
            for node in (first, second):
                self.caps[node] = self.caps.get(node, 0.0) + 0.5 * pf_per_um * piece
        return nodes[-1], nodes

    def branch(self, start, layer, length, receiver, beyond):
        end = None
        if receiver:
            cell, pin = RECEIVERS[receiver]
            instance = f"r{len(self.sinks) + 1}_{self.name}"
            end = f"{instance}:{pin}"
            self.sinks.append((instance, cell, pin, end))
        last, nodes = self.wire(start, layer, length, end)
        for item in beyond:
            self.branch(last, *item)
        return nodes


def build(name, shape, layers):
    builder = Builder(name, layers, STEP[name.split("_")[0]])
    if shape == "single_rc":
        ohms, pf = SINGLE_RC
        instance = f"r1_{name}"
        sink = f"{instance}:A"
        builder.sinks.append((instance, "sg13g2_inv_1", "A", sink))
        builder.resistors.append((builder.driver, sink, ohms))
        builder.caps[sink] = pf
        return builder, []
    if shape == "sink_on_driver":
        # the net is an output port, reached through a resistor with no capacitance past it, so
        # its m1 is exactly 0
        builder.branch(builder.driver, "Metal2", 40, "i", [])
        builder.sinks.append(("port", None, None, name))
        builder.resistors.append((builder.driver, name, 1.0))
        return builder, []
    segment_nodes = []
    for item in shape:
        segment_nodes += builder.branch(builder.driver, *item)
    return builder, segment_nodes


def spef_text(built, coupling, layers):
    note = "Wire capacitance only; " + ", ".join(f"{layer} {r * 1e3:.6g} ohm/um and {c * 1e3:.6g} fF/um"
                                                 for layer, (r, c) in layers.items()) + "."
    lines = spef_header(GENERATOR, DESIGN, note) + ["*PORTS"]
    lines += [f"in_{name} I" for name in built]
    lines += [f"{sink[3]} O" for builder in built.values() for sink in builder.sinks if sink[0] == "port"]
    lines += ["side I", ""]
    for name, builder in built.items():
        pairs = coupling.get(name, [])
        total = sum(builder.caps.values()) + sum(value for _, _, value in pairs)
        lines += [f"*D_NET {name} {1e3 * total:.9g}", "", "*CONN", f"*I {builder.driver} O *D {DRIVER}"]
        for instance, cell, pin, node in builder.sinks:
            lines.append(f"*P {node} O" if instance == "port" else f"*I {node} I *D {cell}")
        lines += ["", "*CAP"]
        entries = [f"{node} {1e3 * value:.9g}" for node, value in builder.caps.items()]
        entries += [f"{own} {other} {1e3 * value:.9g}" for own, other, value in pairs]
        lines += [f"{k} {entry}" for k, entry in enumerate(entries, 1)]
        lines += ["", "*RES"]
        lines += [f"{k} {first} {second} {ohms:.9g}" for k, (first, second, ohms) in enumerate(builder.resistors, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


def couple(built, segments):
    """Coupling between the victim and aggressor lines, node beside node, listed by both nets.

    The share moves from each node's ground capacitance to the coupling capacitor, so each
    net's total stays that of its wire.
    """
    victim, aggressor = COUPLED
    result = {victim: [], aggressor: []}
    for first, second in zip(segments[victim][1:], segments[aggressor][1:]):
        value = COUPLING_SHARE * min(built[victim].caps[first], built[aggressor].caps[second])
        built[victim].caps[first] -= value
        built[aggressor].caps[second] -= value
        result[victim].append((first, second, value))
        result[aggressor].append((second, first, value))
    return result


def verilog_text(built):
    lines = [f"// Generated by {GENERATOR}; do not edit.",
             "// Each net is driven by its own sg13g2_inv_1 from a port; every other input is tied to port side.",
             f"module {DESIGN} ("]
    ports = [f"  input  in_{name}" for name in built] + ["  input  side"]
    ports += [f"  output {sink[3]}" for builder in built.values() for sink in builder.sinks if sink[0] == "port"]
    lines += [",\n".join(ports), ");"]
    for name, builder in built.items():
        if not any(sink[0] == "port" for sink in builder.sinks):
            lines.append(f"  wire {name};")
        lines.append(f"  {DRIVER} d_{name} (.A(in_{name}), .Y({name}));")
        for instance, cell, pin, node in builder.sinks:
            if instance == "port":
                continue
            pins = {"sg13g2_inv_1": ["A"], "sg13g2_buf_8": ["A"], "sg13g2_nand2_1": ["A", "B"],
                    "sg13g2_nand3_1": ["A", "B", "C"]}[cell]
            output = "X" if cell == "sg13g2_buf_8" else "Y"
            connections = [f".{p}({name if p == pin else 'side'})" for p in pins]
            lines.append(f"  wire {instance}_out;")
            lines.append(f"  {cell} {instance} ({', '.join(connections)}, .{output}({instance}_out));")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(folder=HERE):
    path = platform_file()
    if not path.is_file():
        raise CaseError(f"{path}: ORFS platform file missing (set FLOW_HOME)")
    text = path.read_text()
    layers = {layer: layer_rc(text, layer, path) for layer in ("Metal2", "Metal3")}
    built, segments = {}, {}
    for name, shape in NETS.items():
        built[name], segments[name] = build(name, shape, layers)
    coupling = couple(built, segments)
    folder = Path(folder)
    (folder / f"{DESIGN}.spef").write_text(spef_text(built, coupling, layers))
    (folder / f"{DESIGN}.v").write_text(verilog_text(built))


if __name__ == "__main__":
    main(*sys.argv[1:])
