import math
import os
import re
import sys
from numbers import Real

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError  # noqa: E402

PORTS = ("in0", "in1", "in2", "in3", "sel0", "sel1", "sel2", "sel3", "en", "lp", "ibias", "out", "vdd", "vss")
MODEL_NAME = "lufmuxbuf_model"
INSTANCE_NAME = "N1"

# ngspice keeps running, with exit code 0, after several of these
LOG_PHRASES = ("unrecognized", "out of bounds", "unknown model type", "singular matrix",
               "timestep too small", "no such vector")


# VERILOG-A SOURCE

def read_source(va_path):
    if not os.path.isfile(va_path):
        raise MeasureError(f"{va_path}: file is missing")
    with open(va_path) as handle:
        text = handle.read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def declared_parameters(va_path):
    names = re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", read_source(va_path), flags=re.M)
    if not names:
        raise MeasureError(f"{va_path}: no parameter real or parameter integer declarations")
    return names


def module_name(va_path):
    match = re.search(r"^\s*module\s+(\w+)", read_source(va_path), flags=re.M)
    if not match:
        raise MeasureError(f"{va_path}: no module declaration")
    return match.group(1)


# DECK LINES

def model_card(parameters, va_path, name=MODEL_NAME):
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise MeasureError(f"model name {name!r} is not a plain identifier")
    declared = set(declared_parameters(va_path))
    fields = [".model", name, module_name(va_path)]
    for key, value in parameters.items():
        if key not in declared:
            raise MeasureError(f"parameter {key} is not declared in {va_path}")
        if isinstance(value, bool) or not isinstance(value, Real):
            raise MeasureError(f"parameter {key} = {value!r} is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"parameter {key} = {value!r} is not finite")
        fields.append(f"{key}={float(value)!r}")
    return " ".join(fields)


def instance_line(nodes, name=INSTANCE_NAME, model=MODEL_NAME):
    nodes = list(nodes)
    if len(nodes) != len(PORTS):
        raise MeasureError(f"instance {name} has {len(nodes)} nodes, the model has {len(PORTS)} ports")
    for node in nodes:
        if not isinstance(node, str) or not re.fullmatch(r"\S+", node):
            raise MeasureError(f"instance {name}: node {node!r} is not a single word")
    if not re.fullmatch(r"[Nn]\w*", name):
        raise MeasureError(f"instance name {name!r} must start with N")
    return " ".join([name, *nodes, model])


# NGSPICE LOG

def check_log(text):
    for number, line in enumerate(text.splitlines(), start=1):
        lower = line.lower()
        found = [phrase for phrase in LOG_PHRASES if phrase in lower]
        if "Error" in line or "error:" in line:
            found.append("error")
        if found:
            raise MeasureError(f"ngspice log line {number} ({found[0]}): {line.strip()}")
