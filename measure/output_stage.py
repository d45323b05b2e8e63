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


# OUTPUT SINK

def sink_fingers(text, cell=CELL, out="out", vss="vss", device=DEVICE):
    """Instance paths, below cell, of the widest group of devices that join out to vss under one gate."""
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasureError(f"the netlist has no .subckt {cell}")
    for port in (out, vss):
        if port not in cells[cell]["ports"]:
            raise MeasureError(f".subckt {cell} has no port {port}")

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
            if kind == device:
                if len(nodes) != 4:
                    raise MeasureError(f"{here} has {len(nodes)} nodes, a {device} has 4")
                settings = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                if "w" not in settings:
                    raise MeasureError(f"{here} has no width")
                if {nodes[0], nodes[2]} == {out, vss}:
                    found.append((here, nodes[1], number(settings["w"])))
            elif kind in cells:
                ports = cells[kind]["ports"]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{here} has {len(nodes)} nodes, .subckt {kind} has {len(ports)}")
                walk(kind, dict(zip(ports, nodes)), here + ".")

    walk(cell, {port: port for port in cells[cell]["ports"]}, "")
    if not found:
        raise MeasureError(f"no {device} joins {out} to {vss} in .subckt {cell}")
    widths = {}
    for _, gate, width in found:
        widths[gate] = widths.get(gate, 0.0) + width
    widest = max(widths, key=widths.get)
    return [path for path, gate, _ in found if gate == widest]


def current_vectors(prefix, fingers, device=DEVICE):
    """ngspice vectors of the drain current of each finger, below the instance path prefix."""
    if not fingers:
        raise MeasureError("no fingers to probe")
    base = f"{prefix}." if prefix else ""
    return [f"@n.{base}{path}.n{device}[ids]" for path in fingers]
