#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402
from gmid_sweep import SweepError, kit_paths  # noqa: E402

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
CIRCUIT_FILES = ["lufmuxbuf_amp.spice", "lufmuxbuf_rzbias.spice", "lufmuxbuf_bias.spice"]


@dataclass(frozen=True)
class Corner:
    process: str
    temp: int
    vdd: float

    @property
    def name(self):
        return f"{self.process} {self.temp}"


TYPICAL = Corner("tt", 27, 3.3)
SS_COLD = Corner("ss", -40, 2.7)
SS_HOT = Corner("ss", 125, 2.7)
FF_HOT = Corner("ff", 125, 3.6)
CORNERS = [TYPICAL, SS_COLD, SS_HOT, FF_HOT]
HEADROOM_CORNERS = [SS_COLD, SS_HOT, TYPICAL, FF_HOT]

BUDGETS = {
    "XM1": (PMOS, 10e-6), "XM2": (PMOS, 10e-6),
    "XM3": (NMOS, 10e-6), "XM4": (NMOS, 10e-6),
    "XM6": (NMOS, 60e-6), "XM6R": (NMOS, 10e-6),
    "XMT": (PMOS, 20e-6),
    "XM7": (PMOS, 60e-6), "XM7C": (PMOS, 60e-6),
    "XM8": (PMOS, 10e-6), "XM8C": (PMOS, 10e-6),
    "XMP1": (PMOS, 10e-6), "XMPC": (PMOS, 10e-6),
    "XMN1": (NMOS, 10e-6), "XMN2": (NMOS, 10e-6), "XMNC": (NMOS, 10e-6), "XMN2C": (NMOS, 10e-6),
    "XMN1A": (NMOS, 0.0), "XMN1B": (NMOS, 0.0), "XMN1C": (NMOS, 0.0),
    "XMR": (NMOS, 10e-6),
    "XMZ": (NMOS, 0.0),
    "XMLP": (NMOS, 0.0), "XMRS": (PMOS, 0.0),
}
TRIODE = {"XMZ", "XMLP", "XMRS"}

# LOW-POWER MODE
# lp high puts XMN1A to XMN1C beside XMN1, so the reference splits four ways and every mirror copies
# a quarter. XMNC still carries the whole reference. XRPL keeps the cascode drop at 0.45 V.
MODES = ("nominal", "low power")
LP_DIVIDE = 4
LP_UNITS = ("XMN1A", "XMN1B", "XMN1C")
WHOLE_REFERENCE = ("XMNC",)

CASCODE_DROP_V = 0.45        # 45 kOhm rppd at 10 uA, nominal
MARGIN_V = 0.1
RZBIAS_LIMIT_V = 2.5
VIN_MID_V = 0.8
VIN_LOW_V = 0.3
VIN_HIGH_V = 1.3
M6_VDSAT_V = 0.2
PAIR_GM_ID = 15.0
UNIT_GM_ID = {"XMP1": 8.5, "XMN1": 10.0}  # PMOS units trade gm/ID for width
DIODE_GM_ID = 8.0
RZ_WIDTH_UM = 14.0  # make rz-sweep picks 13 um, but the model row fails there (doc/design_notes.md)
RZBIAS_RATIO = 6
DIFFERS = 0.15
RZ_PROBE_V = 0.005
PASSES = 40
SETTLED_V = 1e-6


class CircuitError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    w_um: float
    l_um: float
    ng: int
    current_a: float
    where: str

    @property
    def density(self):
        return self.current_a / self.w_um


def in_mode(devices, mode):
    """Copies of the devices with the currents of one mode."""
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}")
    if mode == "nominal":
        return dict(devices)
    scaled = {}
    for name, device in devices.items():
        current = device.current_a
        if name in LP_UNITS:
            current = devices["XMN1"].current_a / LP_DIVIDE
        elif name not in WHOLE_REFERENCE:
            current = current / LP_DIVIDE
        scaled[name] = Device(device.name, device.model, device.w_um, device.l_um, device.ng, current, device.where)
    return scaled


# CIRCUIT PARSER
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise CircuitError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise CircuitError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
        else:
            lines.append((number, text))
    return lines


def read_instances(folder):
    found = {}
    for file_name in CIRCUIT_FILES:
        path = Path(folder) / file_name
        if not path.is_file():
            raise FileNotFoundError(f"circuit file not found: {path}")
        for number, line in logical_lines(path):
            tokens = re.sub(r"\s*=\s*", "=", line).split()
            if tokens[0][0] not in "xX":
                continue
            nodes = [token for token in tokens[1:] if "=" not in token]
            parameters = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
            if not nodes or nodes[-1] not in (NMOS, PMOS):
                continue
            where = f"{path.name}:{number}"
            if len(nodes) != 5:
                raise CircuitError(f"{where}: {tokens[0]} has {len(nodes) - 1} nodes, expected 4")
            for key in ("w", "l"):
                if key not in parameters:
                    raise CircuitError(f"{where}: {tokens[0]} has no {key}=")
            device = Device(
                name=tokens[0].upper(), model=nodes[-1],
                w_um=spice_number(parameters["w"]) * 1e6, l_um=spice_number(parameters["l"]) * 1e6,
                ng=int(spice_number(parameters.get("ng", "1"))), current_a=0.0, where=where,
            )
            if device.w_um <= 0 or device.l_um <= 0:
                raise CircuitError(f"{where}: {tokens[0]} has a width or length that is not positive")
            found.setdefault(device.name, []).append(device)
    return found


def read_devices(folder, names=BUDGETS):
    found = read_instances(folder)
    devices = {}
    for name in names:
        model, current = BUDGETS[name]
        copies = found.get(name, [])
        if not copies:
            raise CircuitError(f"device {name} not found in {', '.join(CIRCUIT_FILES)} under {folder}")
        if len(copies) > 1:
            places = ", ".join(copy.where for copy in copies)
            raise CircuitError(f"device {name} is defined more than once ({places})")
        device = copies[0]
        if device.model != model:
            raise CircuitError(f"{device.where}: {name} is {device.model}, expected {model}")
        device.current_a = current
        devices[name] = device
    return devices


# TABLE ACCESS
def neighbours(swept, value, extend):
    if len(swept) == 1:
        return [(float(swept[0]), 1.0)], abs(value - swept[0]) > gmid.BIAS_TOLERANCE
    if not extend and value <= swept[0]:
        return [(float(swept[0]), 1.0)], False
    if not extend and value >= swept[-1]:
        return [(float(swept[-1]), 1.0)], False
    index = int(np.clip(np.searchsorted(swept, value), 1, len(swept) - 1))
    low, high = float(swept[index - 1]), float(swept[index])
    fraction = (value - low) / (high - low)
    outside = fraction < -1e-9 or fraction > 1 + 1e-9
    return [(low, 1.0 - fraction), (high, fraction)], outside


class Kit:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.tables = {}
        self.curves = {}
        self.swept = {}
        self.extrapolated = False
        self.below_sweep = False

    def table(self, model, corner):
        key = (model, corner.process, corner.temp)
        if key not in self.tables:
            table = gmid.load(self.folder, model, corner.process, corner.temp)
            self.tables[key] = table
            self.swept[str(table.path)] = (np.unique(table["vds_v"]), np.unique(table["vsb_v"]))
        return self.tables[key]

    def curve_table(self, table, l_um, vds, vsb):
        # gmid.curve filters the whole table on every lookup, so each swept curve is
        # cut out once and handed to gmid as a table of its own.
        key = (str(table.path), l_um, vds, vsb)
        if key not in self.curves:
            points = gmid.curve(table, l_um, vds, vsb)
            self.curves[key] = gmid.Table(table.path, points)
        return self.curves[key]

    def points(self, table, vds, vsb):
        # Bias between swept values is interpolated linearly from the two neighbours.
        # vds is held at the ends of its sweep beyond them, since saturated devices barely
        # move with it, while vsb past the sweep is extrapolated. Rows that needed either
        # a vds below the sweep or an extrapolated vsb are marked in the report.
        swept_vds, swept_vsb = self.swept[str(table.path)]
        table_vds, _ = neighbours(swept_vds, vds, extend=False)
        self.below_sweep |= vds < swept_vds[0] - gmid.BIAS_TOLERANCE
        table_vsb, outside = neighbours(swept_vsb, vsb, extend=True)
        self.extrapolated |= outside
        return [(d, s, dw * sw) for d, dw in table_vds for s, sw in table_vsb if dw * sw != 0]

    def value(self, model, corner, quantity, l_um, vds, vsb, **target):
        table = self.table(model, corner)
        name = gmid.column(table, quantity)
        logarithmic = name in gmid.LOGARITHMIC
        total = 0.0
        for vds_point, vsb_point, weight in self.points(table, vds, vsb):
            curve = self.curve_table(table, l_um, vds_point, vsb_point)
            value = gmid.lookup(curve, name, l_um, vds_point, vsb_point, **target)
            if logarithmic:
                if value <= 0:
                    raise ValueError(f"{name} not positive at vds {vds_point:g}, vsb {vsb_point:g}")
                value = math.log(value)
            total += weight * value
        return math.exp(total) if logarithmic else total

    def density_range(self, model, corner, l_um, vds, vsb):
        table = self.table(model, corner)
        low, high = 0.0, math.inf
        for vds_point, vsb_point, _ in self.points(table, vds, vsb):
            points = self.curve_table(table, l_um, vds_point, vsb_point).columns
            current = points["id_per_um_a"][gmid.branch(points)]
            low, high = max(low, current[0]), min(high, current[-1])
        return low, high


def density_for(kit, model, corner, quantity, target, l_um, vds, vsb):
    low, high = kit.density_range(model, corner, l_um, vds, vsb)
    low, high = low * 1.001, high / 1.001

    def at(density):
        return kit.value(model, corner, quantity, l_um, vds, vsb, id_per_um=density)

    if not at(low) <= target <= at(high):
        raise ValueError(f"{quantity} {target:g} outside the {model} {corner.name} table range")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if at(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def settle(step, start, what):
    value = start
    for _ in range(PASSES):
        following = step(value)
        if abs(following - value) < SETTLED_V:
            return following
        value = following
    raise ValueError(f"{what} did not settle in {PASSES} passes")


def gate(kit, device, corner, vds, vsb):
    return kit.value(device.model, corner, "vgs_v", device.l_um, vds, vsb, id_per_um=device.density)


def diode_gate(kit, device, corner, vsb):
    return settle(lambda vgs: gate(kit, device, corner, vgs, vsb), 0.8, f"{device.name} diode")


# OPERATING POINT
def pair_source(kit, devices, corner, vin):
    # The pair's drains rest at the mirror's V_GS, and its n-well is at vdd.
    drain = diode_gate(kit, devices["XM3"], corner, 0.0)
    pair = devices["XM1"]
    source = settle(lambda v: vin + gate(kit, pair, corner, v - drain, corner.vdd - v),
                    vin + 1.0, f"XM1 source at {corner.name}")
    return source, drain


def rz_gates(kit, devices, corner):
    gate6r = diode_gate(kit, devices["XM6R"], corner, 0.0)
    return gate6r, diode_gate(kit, devices["XMR"], corner, gate6r)


def unit_drain(kit, devices, corner, unit, cascode):
    # cascoded diode: V_DS(unit) = V_GS(unit) + I*R - V_GS(cascode)
    def step(vds):
        vgs_unit = gate(kit, devices[unit], corner, vds, 0.0)
        vgs_cascode = gate(kit, devices[cascode], corner, vgs_unit - vds, vds)
        return vgs_unit + CASCODE_DROP_V - vgs_cascode
    vds = settle(step, 0.3, f"{unit} drain")
    return vds, gate(kit, devices[unit], corner, vds, 0.0)


def load_drain(kit, devices, corner, cascode, drain_v):
    # load cascodes share pcas, so V_SD(source) = V_SG(XMP1) + I*R - V_SG(cascode)
    _, sg_p1 = unit_drain(kit, devices, corner, "XMP1", "XMPC")
    device = devices[cascode]

    def step(sd):
        return sg_p1 + CASCODE_DROP_V - gate(kit, device, corner, corner.vdd - sd - drain_v, sd)

    return settle(step, 0.3, f"{cascode} source")


def operating_point(kit, devices, corner, vin):
    vdd = corner.vdd
    out = vin
    source, drain = pair_source(kit, devices, corner, vin)
    gate6 = gate(kit, devices["XM6"], corner, out, 0.0)
    gate6r, gate_r = rz_gates(kit, devices, corner)
    rzg = gate6r + gate_r
    sd_p1, sg_p1 = unit_drain(kit, devices, corner, "XMP1", "XMPC")
    ds_n1, gs_n1 = unit_drain(kit, devices, corner, "XMN1", "XMNC")
    pcas = vdd - sg_p1 - CASCODE_DROP_V
    sd_7 = load_drain(kit, devices, corner, "XM7C", out)
    sd_8 = load_drain(kit, devices, corner, "XM8C", rzg)

    bias = {
        "XM1": (source - drain, vdd - source), "XM2": (source - drain, vdd - source),
        "XM3": (drain, 0.0), "XM4": (drain, 0.0),
        "XM6": (out, 0.0), "XM6R": (gate6r, 0.0),
        "XMT": (vdd - source, 0.0),
        "XM7": (sd_7, 0.0), "XM7C": (vdd - sd_7 - out, sd_7),
        "XM8": (sd_8, 0.0), "XM8C": (vdd - sd_8 - rzg, sd_8),
        "XMP1": (sd_p1, 0.0), "XMPC": (sg_p1 - sd_p1, sd_p1),
        "XMN1": (ds_n1, 0.0), "XMNC": (gs_n1 - ds_n1, ds_n1),
        "XMN2": (ds_n1, 0.0), "XMN2C": (pcas - ds_n1, ds_n1),
        "XMR": (gate_r, gate6r),
        "XMZ": (0.0, gate6),
    }
    return bias, {"gate6": gate6, "rzg": rzg}


# SIZING
def size(kit, devices):
    corner = TYPICAL
    widths = {}

    six = devices["XM6"]
    density6 = density_for(kit, NMOS, SS_HOT, "vdsat_v", M6_VDSAT_V, six.l_um, 0.3, 0.0)
    for name in ("XM6", "XM3", "XM4", "XM6R"):
        widths[name] = devices[name].current_a / density6

    def diode_at_density(device, vsb):
        return settle(lambda vgs: kit.value(NMOS, corner, "vgs_v", device.l_um, vgs, vsb,
                                            id_per_um=density6), 0.8, f"{device.name} diode")

    def at_gm_id(name, gm_id, vds, vsb, quantity="id_per_um_a"):
        device = devices[name]
        return kit.value(device.model, corner, quantity, device.l_um, vds, vsb, gm_id=gm_id)

    # bias units and their cascodes
    for unit, cascode in (("XMP1", "XMPC"), ("XMN1", "XMNC")):
        gm_id = UNIT_GM_ID[unit]

        def step(vds):
            vgs_unit = at_gm_id(unit, gm_id, vds, 0.0, "vgs_v")
            vgs_cascode = at_gm_id(cascode, gm_id, vgs_unit - vds, vds, "vgs_v")
            return vgs_unit + CASCODE_DROP_V - vgs_cascode
        vds = settle(step, 0.3, f"{unit} drain")
        vgs_unit = at_gm_id(unit, gm_id, vds, 0.0, "vgs_v")
        widths[unit] = devices[unit].current_a / at_gm_id(unit, gm_id, vds, 0.0)
        widths[cascode] = devices[cascode].current_a / at_gm_id(cascode, gm_id, vgs_unit - vds, vds)
    for name, units in (("XMT", 2), ("XM7", 6), ("XM8", 1)):
        widths[name] = units * widths["XMP1"]
    for name, units in (("XM7C", 6), ("XM8C", 1)):
        widths[name] = units * widths["XMPC"]
    widths["XMN2"] = widths["XMN1"]
    widths["XMN2C"] = widths["XMNC"]
    for name in LP_UNITS:
        widths[name] = widths["XMN1"]
    widths["XMLP"] = devices["XMLP"].w_um
    widths["XMRS"] = devices["XMRS"].w_um

    # input pair at vin 0.8 V, body at vdd
    drain = diode_at_density(devices["XM3"], 0.0)
    source = settle(lambda v: VIN_MID_V + at_gm_id("XM1", PAIR_GM_ID, v - drain, corner.vdd - v, "vgs_v"),
                    VIN_MID_V + 1.0, "XM1 source")
    for name in ("XM1", "XM2"):
        widths[name] = devices[name].current_a / at_gm_id(name, PAIR_GM_ID, source - drain,
                                                         corner.vdd - source)

    # Rz gate diode on the replica
    gate6r = diode_at_density(devices["XM6R"], 0.0)
    gate_r = settle(lambda vgs: at_gm_id("XMR", DIODE_GM_ID, vgs, gate6r, "vgs_v"), 1.0, "XMR diode")
    widths["XMR"] = devices["XMR"].current_a / at_gm_id("XMR", DIODE_GM_ID, gate_r, gate6r)

    # Rz device from the width sweep
    widths["XMZ"] = RZ_WIDTH_UM
    return widths


# HEADROOM
def tail_headroom(kit, devices, corner, vin=VIN_HIGH_V):
    source, _ = pair_source(kit, devices, corner, vin)
    tail = devices["XMT"]
    sd_tail = corner.vdd - source
    vdsat = kit.value(PMOS, corner, "vdsat_v", tail.l_um, sd_tail, 0.0, id_per_um=tail.density)
    return sd_tail - (vdsat + MARGIN_V), f"V_SD {sd_tail:.3f}, vdsat {vdsat:.3f}, V_S {source:.3f}"


def pair_headroom(kit, devices, corner, vin=VIN_LOW_V):
    source, drain = pair_source(kit, devices, corner, vin)
    pair = devices["XM1"]
    sd_pair = source - drain
    vdsat = kit.value(PMOS, corner, "vdsat_v", pair.l_um, sd_pair, corner.vdd - source,
                      id_per_um=pair.density)
    return sd_pair - (vdsat + MARGIN_V), f"V_SD {sd_pair:.3f}, vdsat {vdsat:.3f}, V_S {source:.3f}"


def m6_headroom(kit, devices, corner, out=VIN_LOW_V):
    six = devices["XM6"]
    vdsat = kit.value(NMOS, corner, "vdsat_v", six.l_um, out, 0.0, id_per_um=six.density)
    return out - (vdsat + MARGIN_V), f"V_DS {out:.3f}, vdsat {vdsat:.3f}"


def reference_headroom(kit, devices, corner):
    """The tighter of the two cascoded reference units, XMP1 and XMN1."""
    margins = []
    for unit, cascode, model in (("XMP1", "XMPC", PMOS), ("XMN1", "XMNC", NMOS)):
        vds, _ = unit_drain(kit, devices, corner, unit, cascode)
        device = devices[unit]
        vdsat = kit.value(model, corner, "vdsat_v", device.l_um, vds, 0.0, id_per_um=device.density)
        margins.append((vds - (vdsat + MARGIN_V), f"{unit} V_DS {vds:.3f}, vdsat {vdsat:.3f}"))
    return min(margins)


def rzbias_headroom(kit, devices, corner):
    gate6r, gate_r = rz_gates(kit, devices, corner)
    sd_8 = load_drain(kit, devices, corner, "XM8C", gate6r + gate_r)
    vdsat = 0.0
    for name, vds, vsb in (("XM8", sd_8, 0.0), ("XM8C", corner.vdd - sd_8 - gate6r - gate_r, sd_8)):
        device = devices[name]
        vdsat += kit.value(PMOS, corner, "vdsat_v", device.l_um, vds, vsb, id_per_um=device.density)
    stack = gate6r + gate_r + vdsat
    return RZBIAS_LIMIT_V - stack, (f"V_GS(M6R) {gate6r:.3f}, V_GS(MR) {gate_r:.3f}, "
                                    f"vdsat M8+M8C {vdsat:.3f}")


# RZ CHECK IN NGSPICE
def rz_ohms(device, corner, gate_v, source_v, work):
    library, osdi = kit_paths()
    folder = Path(work) / f"rz_{corner.process}_{corner.temp}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "\n".join(["set num_threads=1"] + [f"osdi '{path}'" for path in osdi]) + "\n")
    drain_v = source_v + RZ_PROBE_V
    deck = [
        f"* {device.name} triode resistance {corner.name}",
        f".lib {library} mos_{corner.process}",
        f".temp {corner.temp}",
        f"vg g 0 dc {gate_v:.6f}",
        f"vs s 0 dc {source_v:.6f}",
        f"vd d 0 dc {drain_v:.6f}",
        f"xz d g s 0 {device.model} w={device.w_um:g}u l={device.l_um:g}u ng={device.ng}",
        ".control", "set num_threads=1", "set numdgt=10", "op", "print v(g) v(s) v(d) i(vd)",
        ".endc", ".end", "",
    ]
    (folder / "rz.cir").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "rz.cir"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode}, see {folder}/ngspice.log")
    printed = dict(re.findall(r"^\s*(v\(\w\)|i\(vd\))\s*=\s*(\S+)", result.stdout, re.M))
    try:
        values = {name: float(printed[name]) for name in ("v(g)", "v(s)", "v(d)", "i(vd)")}
    except (KeyError, ValueError) as error:
        raise SweepError(f"no operating point in {folder}/ngspice.log") from error
    for name, expected in (("v(g)", gate_v), ("v(s)", source_v), ("v(d)", drain_v)):
        if abs(values[name] - expected) > 1e-5:
            raise SweepError(f"{folder}: {name} is {values[name]:g}, expected {expected:g}")
    current = -values["i(vd)"]
    if current <= 0:
        raise SweepError(f"{folder}: no current into the drain of {device.name}")
    return RZ_PROBE_V / current


# REPORT
def notes(kit):
    marks = []
    if kit.below_sweep:
        marks.append("vds held at 0.3")
    if kit.extrapolated:
        marks.append("vsb extrapolated")
    return "  " + ", ".join(marks) if marks else ""


def print_sizing(devices, widths):
    print("SIZING (tt 27 C, M6 at ss 125 C)")
    print(f"{'device':7} {'model':13} {'I uA':>6} {'L um':>5} {'W sized':>8} {'W circuit':>9} {'ratio':>6}")
    for name, device in devices.items():
        ratio = device.w_um / widths[name]
        flag = "  differs" if abs(ratio - 1) > DIFFERS else ""
        print(f"{name:7} {device.model:13} {device.current_a * 1e6:6.0f} {device.l_um:5.2f} "
              f"{widths[name]:8.2f} {device.w_um:9.2f} {ratio:6.2f}{flag}")
    print()


def print_devices(kit, devices):
    print(f"DEVICES (circuit W and L, vin = out = {VIN_MID_V} V)")
    print(f"{'device':7} {'corner':8} {'I/W A/um':>9} {'vds':>6} {'vsb':>6} {'gm/ID':>6} {'vdsat':>6} "
          f"{'|vgs|':>6} {'gm/gds':>7} {'ft MHz':>8}")
    for corner in CORNERS:
        bias, nodes = operating_point(kit, devices, corner, VIN_MID_V)
        for name, device in devices.items():
            if name not in bias:                # the low-power units and switches
                continue
            vds, vsb = bias[name]
            if name in TRIODE:
                vgs = nodes["rzg"] - nodes["gate6"]
                print(f"{name:7} {corner.name:8} {'triode':>9} {vds:6.3f} {vsb:6.3f} {'':>6} {'':>6} "
                      f"{vgs:6.3f}")
                continue
            kit.extrapolated = kit.below_sweep = False
            figures = [kit.value(device.model, corner, quantity, device.l_um, vds, vsb,
                                 id_per_um=device.density)
                       for quantity in ("gm_id_per_v", "vdsat_v", "vgs_v", "gm_gds", "ft_hz")]
            note = notes(kit)
            if vds < figures[1]:
                note += "  vds below vdsat"
            print(f"{name:7} {corner.name:8} {device.density:9.3g} {vds:6.3f} {vsb:6.3f} "
                  f"{figures[0]:6.2f} {figures[1]:6.3f} {figures[2]:6.3f} {figures[3]:7.1f} "
                  f"{figures[4] / 1e6:8.1f}{note}")
    print()


HEADROOM_ROWS = (
    ("tail, vin 1.3 V", tail_headroom),
    ("pair, vin 0.3 V", pair_headroom),
    ("M6, out 0.3 V", m6_headroom),
    ("rzbias stack", rzbias_headroom),
    ("reference units", reference_headroom),
)


def print_headroom(kit, devices, mode="nominal"):
    print(f"HEADROOM, {mode} mode (margin in V, {MARGIN_V} V above vdsat; ss corners at 2.7 V are the budget)")
    biased = in_mode(devices, mode)
    missed = []
    for label, check in HEADROOM_ROWS:
        for corner in HEADROOM_CORNERS:
            kit.extrapolated = kit.below_sweep = False
            margin, detail = check(kit, biased, corner)
            budget = corner.vdd == 2.7 and corner.process == "ss"
            state = "met" if margin >= 0 else "missed"
            if not budget:
                state += " (information)"
            elif margin < 0:
                missed.append(f"{label} at {corner.name}, {mode} mode")
            note = notes(kit)
            print(f"{label:16} {corner.name:7} vdd {corner.vdd:.1f}  margin {margin:+.3f}  {state:20} "
                  f"{detail}{note}")
    print()
    return missed


def print_rz(kit, devices, work):
    print("RZ*GM6 (gm6 from the tables at out 0.8 V, Rz of XMZ from an ngspice operating point "
          f"at V_DS {RZ_PROBE_V * 1e3:g} mV)")
    six = devices["XM6"]
    beta = {name: devices[name].w_um / devices[name].l_um for name in ("XM6", "XMR", "XMZ")}
    law = math.sqrt(RZBIAS_RATIO * beta["XM6"] * beta["XMR"]) / beta["XMZ"]
    print(f"strong-inversion law with the circuit's W/L: Rz*gm6 {law:.2f}")
    print(f"XMZ is sized at W {RZ_WIDTH_UM:g} um: make rz-sweep measures the margin, spread and settling at "
          "every width, corner and mode, and the model row sets the width among those it allows")
    for corner in CORNERS:
        _, nodes = operating_point(kit, devices, corner, VIN_MID_V)
        gm6 = kit.value(NMOS, corner, "gm_per_um_s", six.l_um, VIN_MID_V, 0.0,
                        id_per_um=six.density) * six.w_um
        rz = rz_ohms(devices["XMZ"], corner, nodes["rzg"], nodes["gate6"], work)
        print(f"{corner.name:7} vdd {corner.vdd:.1f}  gm6 {gm6 * 1e6:7.1f} uS  Rz {rz / 1e3:7.2f} kOhm  "
              f"V_GS(Z) {nodes['rzg'] - nodes['gate6']:.3f}  Rz*gm6 {rz * gm6:.2f}")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--tables", default="build/gmid", type=Path)
    parser.add_argument("--circuits", default="circuits", type=Path)
    parser.add_argument("--work", default="build/sizing", type=Path)
    args = parser.parse_args(argv)

    try:
        devices = read_devices(args.circuits)
        kit = Kit(args.tables)
        widths = size(kit, devices)
        print_sizing(devices, widths)
        print_devices(kit, devices)
        missed = [row for mode in MODES for row in print_headroom(kit, devices, mode)]
        print_rz(kit, devices, args.work)
    except (OSError, ValueError, KeyError, SweepError) as error:
        print(f"size_lufmuxbuf: {error}", file=sys.stderr)
        return 1

    if missed:
        print("missed: " + "; ".join(missed))
    else:
        print("every headroom budget met at ss -40 and ss 125 in both modes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
