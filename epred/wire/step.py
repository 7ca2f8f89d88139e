import hashlib
import json
import time
from pathlib import Path

from epred import kit, pending
from epred.flow import LIBRARY_CELLS, FlowError, read_current
from epred.stage import step as stage_step
from epred.wire import reduce, spef, tree

ROOT = Path(__file__).resolve().parent.parent.parent
EDGES = ("rise", "fall")

# SPEF, Verilog and net class of each test design; a class of None is the net name's first word
DESIGNS = {
    "nets": (ROOT / "tests/cases/nets/nets.spef", ROOT / "tests/cases/nets/nets.v", None),
    "comparator": (ROOT / "tests/fixtures/routed/routed.spef", ROOT / "tests/fixtures/routed/routed.v", "routed"),
}
CLASSES = ("short", "medium", "shielded", "fanout", "degenerate", "routed")


def wire_path(corner_name, design, build="build"):
    return Path(build) / "wire" / corner_name / f"{design}.json"


def net_class(design, net_name):
    fixed = DESIGNS[design][2]
    found = fixed or net_name.split("_")[0]
    if found not in CLASSES:
        raise FlowError(f"net {net_name} of {design} is of no known class ({', '.join(CLASSES)})")
    return found


def pin_capacitance(corner_name, parsed, net, build, rows, cache):
    """Rise and fall pin capacitance (F) of every receiver on the net, by sink node.

    A port takes none. A receiver must name its cell (*D), and that cell must have its pins
    measured at the corner.
    """
    result = {}
    for pin in net.sinks:
        if pin.port:
            continue
        if not pin.cell:
            raise FlowError(f"{parsed.path}: net {net.name}, sink {pin.node} names no cell (*D)")
        if pin.cell not in cache:
            cache[pin.cell] = stage_step.read_pins(corner_name, pin.cell, build, rows)
        name = pin.node.rsplit(parsed.delimiter, 1)[-1]
        if name not in cache[pin.cell]:
            raise FlowError(f"{parsed.path}: net {net.name}, sink {pin.node}: {pin.cell} has no pin {name} in "
                            "the pin step's file")
        result[pin.node] = cache[pin.cell][name]
    return result


def inputs_digest(corner_name, design, build, rows):
    """The SPEF file and the corner's pin capacitances that a design's wire results are made from,
    and the record's form."""
    path = DESIGNS[design][0]
    pins = [stage_step.pin_entry(corner_name, cell, build) for cell in sorted(LIBRARY_CELLS)]
    inputs = {"corner": corner_name, "spef": stage_step.file_digest(path), "pins": pins,
              "record": ["moments y1 to y5", "pi", "driving point of two branches", "sink responses"]}
    return hashlib.sha256(json.dumps(inputs, sort_keys=True, default=str).encode()).hexdigest()


def as_record(response):
    return {"order": response.order, "poles": list(response.poles), "residues": list(response.residues)}


def as_response(record):
    return reduce.Response(record["order"], tuple(record["poles"]), tuple(record["residues"]))


def reduce_net(parsed, net, capacitance):
    """Moments, pi model and sink responses of one net for each edge.

    A net or sink with no model gets the reason in place of its figures.
    """
    ground = spef.ground_capacitance(parsed, net)
    record = {"driver": net.driver.node, "sinks": [pin.node for pin in net.sinks], "edges": {},
              "receivers": {pin.node: [pin.cell, pin.node.rsplit(parsed.delimiter, 1)[-1]]
                            for pin in net.sinks if pin.node in capacitance}}
    for number, edge in enumerate(EDGES):
        pins = {node: values[number] for node, values in capacitance.items()}
        found = tree.moments(net, ground, pins)
        entry = {"y": found.y.tolist(), "loops": found.loops, "total_capacitance": float(found.capacitance.sum()),
                 "sinks": {}}
        try:
            model = reduce.pi_model(*found.y[:3], net=net.name)
            entry["pi"] = [model.near, model.resistance, model.far]
            driving = reduce.driving_point(found.y, net=net.name)
            entry["driving"] = {"order": driving.order, "direct": driving.direct,
                                "branches": [list(b) for b in driving.branches]}
        except reduce.ReduceError as error:
            entry["pi_failed"] = str(error)
        try:
            poles, residues = reduce.projection(found, net.name)
        except reduce.ReduceError as error:
            poles, entry["failed"] = None, str(error)
        for pin in net.sinks:
            index = found.index(pin.node)
            moments = [float(value) for value in found.m[1:, index]]
            sink = {"m": moments, "elmore": -moments[0]}
            if moments[0] == 0.0:
                sink["response"] = as_record(reduce.Response("driver"))
            elif poles is not None:
                sink["response"] = as_record(reduce.Response("projection", tuple(poles), tuple(residues[index])))
            else:
                sink["failed"] = f"net {net.name}, sink {pin.node}: no projection of the net"
            try:
                sink["two_pole"] = as_record(reduce.sink_response(moments, net.name, pin.node, reduce.TWO_POLE))
            except reduce.ReduceError as error:
                sink["two_pole_failed"] = str(error)
            entry["sinks"][pin.node] = sink
        record["edges"][edge] = entry
    return record


def wire_step(corner_name, build="build", rows=None, nets=None, designs=None):
    """Reduce every net of the test designs at a corner, into build/wire/CORNER/DESIGN.json.

    With `nets`, only those nets are reduced again and the rest of each file is kept, which
    needs a file made from the current inputs. Returns report rows and the failures of nets
    and sinks that have no model.
    """
    rows = pending.read() if rows is None else rows
    kit.corner(corner_name)
    report, failures = [], []
    wanted = set(nets or [])
    found_nets = set()
    for design in designs or DESIGNS:
        parsed = spef.read(DESIGNS[design][0])
        path = wire_path(corner_name, design, build)
        digest = inputs_digest(corner_name, design, build, rows)
        results = {}
        if nets:
            if not path.is_file() or json.loads(path.read_text()).get("inputs") != digest:
                raise FlowError(f"{path}: missing or made from other inputs; run the wire step on every net first")
            results = json.loads(path.read_text())["nets"]
        cache = {}
        for net in parsed.nets.values():
            if nets and net.name not in wanted:
                continue
            found_nets.add(net.name)
            started = time.process_time()
            record = reduce_net(parsed, net, pin_capacitance(corner_name, parsed, net, build, rows, cache))
            record["class"] = net_class(design, net.name)
            record["cpu_seconds"] = time.process_time() - started
            results[net.name] = record
            for edge, entry in record["edges"].items():
                failures += [f"{design} net {net.name} ({edge}): {entry[key]}" for key in ("pi_failed", "failed")
                             if key in entry]
                failures += [f"{design} net {net.name} ({edge}): {sink['failed']}"
                             for sink in entry["sinks"].values() if "failed" in sink]
            orders = sorted({sink["response"]["order"] for entry in record["edges"].values()
                             for sink in entry["sinks"].values() if "response" in sink})
            rise = record["edges"]["rise"]
            report.append([design, net.name, record["class"], len(record["sinks"]),
                           f"{rise['total_capacitance'] * 1e15:.2f}",
                           " ".join(f"{x:.4g}" for x in rise.get("pi", [])) or "none",
                           f"{max(s['elmore'] for s in rise['sinks'].values()) * 1e12:.3f}",
                           "/".join(orders), "loops" if rise["loops"] else "tree"])
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"corner": corner_name, "design": design, "inputs": digest,
                                    "nets": results}, indent=1))
    unknown = wanted - found_nets
    if unknown:
        raise FlowError(f"no such net in the test designs: {', '.join(sorted(unknown))}")
    return report, failures


def read_results(corner_name, design, build="build", rows=None):
    """A design's wire results, which must be made from the current inputs."""
    rows = pending.read() if rows is None else rows
    data = read_current(wire_path(corner_name, design, build), inputs_digest(corner_name, design, build, rows),
                        "wire results", f"the wire step (epred wire --corner {corner_name})")
    return data["nets"]
