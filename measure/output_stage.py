import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError  # noqa: E402

CELL = "lufmuxbuf_core"
DEVICE = "sg13_hv_nmos"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


# NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    cells = {}
    current = None
    for line in logical_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt {fields[1]} opens inside .subckt {current}")
            if len(fields) < 2:
                raise MeasureError("a .subckt line has no name")
            current = fields[1]
            cells[current] = {"ports": [field for field in fields[2:] if "=" not in field], "lines": []}
        elif fields[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif current is not None:
            cells[current]["lines"].append(fields)
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return cells


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum]?)", text)
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    scale = 1e6 if match.group(2) == "meg" else SCALE[match.group(2)]
    return float(match.group(1)) * scale


# DEVICES OF THE CORE

def flat_devices(text, cell=CELL):
    """Every device below cell as (instance path, kind, nodes, width), its nets named from the cell's ports."""
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasureError(f"the netlist has no .subckt {cell}")
    found = []

    def walk(name, nets, path):
        for fields in cells[name]["lines"]:
            if not fields[0].startswith("x"):
                continue
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 2:
                raise MeasureError(f"instance {fields[0]} in .subckt {name} has no nodes")
            kind, nodes = positional[-1], [nets.get(node, f"{path}{node}") for node in positional[:-1]]
            here = f"{path}{fields[0]}"
            if kind in cells:
                ports = cells[kind]["ports"]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{here} has {len(nodes)} nodes, .subckt {kind} has {len(ports)}")
                walk(kind, dict(zip(ports, nodes)), here + ".")
            elif kind.startswith("sg13_hv_"):
                if len(nodes) != 4:
                    raise MeasureError(f"{here} has {len(nodes)} nodes, a {kind} has 4")
                settings = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                if "w" not in settings:
                    raise MeasureError(f"{here} has no width")
                found.append((here, kind, nodes, number(settings["w"])))

    walk(cell, {port: port for port in cells[cell]["ports"]}, "")
    return cells[cell]["ports"], found


def widest_gate(devices):
    """The devices of (path, gate, width) under the gate with the largest total width."""
    widths = {}
    for _, gate, width in devices:
        widths[gate] = widths.get(gate, 0.0) + width
    widest = max(widths, key=widths.get)
    return widest, [path for path, gate, _ in devices if gate == widest]


# OUTPUT SINK

def sink_fingers(text, cell=CELL, out="out", vss="vss", device=DEVICE):
    """Instance paths, below cell, of the widest group of devices that join out to vss under one gate."""
    return sink_group(text, cell, out, vss, device)[1]


def sink_group(text, cell=CELL, out="out", vss="vss", device=DEVICE):
    ports, devices = flat_devices(text, cell)
    for port in (out, vss):
        if port not in ports:
            raise MeasureError(f".subckt {cell} has no port {port}")
    found = [(path, nodes[1], width) for path, kind, nodes, width in devices
             if kind == device and {nodes[0], nodes[2]} == {out, vss}]
    if not found:
        raise MeasureError(f"no {device} joins {out} to {vss} in .subckt {cell}")
    return widest_gate(found)


# FIRST-STAGE MIRROR

def mirror_fingers(text, cell=CELL, out="out", vss="vss"):
    """The pair half that feeds the mirror's diode, as its device and instance paths, and the mirror's output side.

    The output side joins the M6 gate to vss under the gate of a diode-connected device, and the pair
    half is the other device type on that diode's node."""
    ports, devices = flat_devices(text, cell)
    gate, _ = sink_group(text, cell, out, vss)
    diodes = {nodes[1] for _, kind, nodes, _ in devices
              if kind == DEVICE and nodes[1] != vss and nodes[1] in (nodes[0], nodes[2]) and vss in (nodes[0], nodes[2])}
    output = [(path, nodes[1], width) for path, kind, nodes, width in devices
              if kind == DEVICE and nodes[1] in diodes and {nodes[0], nodes[2]} == {gate, vss}]
    if not output:
        raise MeasureError(f"no {DEVICE} under a diode's gate joins the M6 gate {gate} to {vss}")
    diode, mirror = widest_gate(output)
    feed = [(path, nodes[1], width) for path, kind, nodes, width in devices
            if kind != DEVICE and diode in (nodes[0], nodes[2]) and nodes[1] != diode]
    if not feed:
        raise MeasureError(f"no device of the pair feeds the mirror's diode {diode}")
    _, pair = widest_gate(feed)
    kinds = {kind for path, kind, _, _ in devices if path in pair}
    return kinds.pop(), pair, mirror


def current_vectors(prefix, fingers, device=DEVICE):
    """ngspice vectors of the drain current of each finger, below the instance path prefix."""
    if not fingers:
        raise MeasureError("no fingers to probe")
    base = f"{prefix}." if prefix else ""
    return [f"@n.{base}{path}.n{device}[ids]" for path in fingers]


# MILLER CAPACITOR AND NULLING RESISTOR

def leaf_devices(text, cell=CELL):
    """Every instance below cell that is not one of the netlist's own subcircuits, as (path, kind, nets)."""
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasureError(f"the netlist has no .subckt {cell}")
    leaves = []

    def walk(name, nets, path):
        for fields in cells[name]["lines"]:
            if not fields[0].startswith("x"):
                continue
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 2:
                raise MeasureError(f"instance {fields[0]} in .subckt {name} has no nodes")
            kind, nodes = positional[-1], [nets.get(node, f"{path}{node}") for node in positional[:-1]]
            here = f"{path}{fields[0]}"
            if kind in cells:
                ports = cells[kind]["ports"]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{here} has {len(nodes)} nodes, .subckt {kind} has {len(ports)}")
                walk(kind, dict(zip(ports, nodes)), here + ".")
            else:
                leaves.append((here, kind, nodes))

    walk(cell, {port: port for port in cells[cell]["ports"]}, "")
    return leaves


def nulling_parts(text, cell=CELL, out="out", vss="vss", device=DEVICE, capacitor="cap_cmim"):
    """Instance paths of M6's fingers, of the Miller capacitor from out and of the device between its
    other plate and M6's gate, which is the nulling resistor."""
    fingers = sink_fingers(text, cell, out, vss, device)
    leaves = leaf_devices(text, cell)
    nets = {path: nodes for path, _, nodes in leaves}
    gates = {nets[path][1] for path in fingers}
    if len(gates) != 1:
        raise MeasureError(f"M6's fingers have {len(gates)} gates")
    gate = gates.pop()

    miller = [(path, nodes) for path, kind, nodes in leaves if kind == capacitor and out in nodes]
    for path, nodes in miller:
        if len(nodes) != 2:
            raise MeasureError(f"{path} has {len(nodes)} nodes, a {capacitor} has 2")
    plates = {nodes[1] if nodes[0] == out else nodes[0] for _, nodes in miller} - {out, vss}
    if len(plates) != 1:
        raise MeasureError(f"{capacitor} from {out} reaches {len(plates)} nets other than {vss}, expected one")
    plate = plates.pop()
    capacitors = [path for path, nodes in miller if plate in nodes]

    resistor = []
    for path, kind, nodes in leaves:
        if kind == device and len(nodes) == 4 and {nodes[0], nodes[2]} == {gate, plate}:
            resistor.append(path)
    if not resistor:
        raise MeasureError(f"no {device} joins the Miller capacitor's plate {plate} to M6's gate {gate}")
    return {"sink": fingers, "capacitor": capacitors, "resistor": resistor}


def operating_vectors(prefix, paths, quantity, device=DEVICE):
    """ngspice vectors of one operating-point quantity of each device, below the instance path prefix."""
    if not paths:
        raise MeasureError(f"no devices to read {quantity} from")
    base = f"{prefix}." if prefix else ""
    return [f"@n.{base}{path}.n{device}[{quantity}]" for path in paths]


def capacitance_vectors(prefix, paths):
    """ngspice vectors of the capacitance of each cap_cmim, whose core is its C1."""
    if not paths:
        raise MeasureError("no capacitors to read")
    base = f"{prefix}." if prefix else ""
    return [f"@c.{base}{path}.c1[capacitance]" for path in paths]


# FIRST-STAGE MIRROR

def mirror_nets(text, cell=CELL, out="out", inn="inn", vss="vss", device=DEVICE, pair="sg13_hv_pmos"):
    """Nets, below cell, of the mirror's diode node that drives M6's gate and of the pair's tail."""
    fingers = sink_fingers(text, cell, out, vss, device)
    leaves = leaf_devices(text, cell)
    nets = {path: nodes for path, _, nodes in leaves}
    gate = nets[fingers[0]][1]
    transistors = [(kind, nodes) for _, kind, nodes in leaves if kind in (device, pair) and len(nodes) == 4]

    # the mirror's output device joins M6's gate to vss under a gate that a diode device holds
    diodes = {nodes[1] for kind, nodes in transistors
              if kind == device and nodes[1] in (nodes[0], nodes[2]) and vss in (nodes[0], nodes[2])}
    mirrors = {nodes[1] for kind, nodes in transistors
               if kind == device and {nodes[0], nodes[2]} == {gate, vss} and nodes[1] in diodes}
    if len(mirrors) != 1:
        raise MeasureError(f"{len(mirrors)} diode nodes mirror into M6's gate {gate}, expected one")
    mirror = mirrors.pop()

    tails = {nodes[2] if nodes[0] == mirror else nodes[0] for kind, nodes in transistors
             if kind == pair and nodes[1] == inn and mirror in (nodes[0], nodes[2])}
    if len(tails) != 1:
        raise MeasureError(f"the {pair} devices under {inn} on the mirror node reach {len(tails)} tails, expected one")
    return {"mirror": mirror, "tail": tails.pop()}
