import os
import sys

import pya

LIBRARY = "SG13_dev"
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "nwell": (31, 0), "thickox": (44, 0),
}
PORTS = ["ibias", "en", "tail", "out", "rzg", "enb", "vdd", "vss"]

# FLOORPLAN, IN UM
RAIL_LOW, RAIL_MID, RAIL_TOP = 3.1, 12.5, 26.8   # tap rows, 1 um of Activ each
BAND_C = 10.5                                    # top of the cascode band Activ
ROW_A, ROW_B = 14.5, 20.7                        # bottom of the mirror rows
GATE_UP = 0.6                                    # gate contact line above an Activ top
STUB_TOP = 3.0
X_NMOS, X_PMOS = 35.0, 63.5
X_ARRAY = X_PMOS + 1.0
BUS = {"na": 21.0, "nb": 22.4, "en": 23.8, "enb": 25.2, "pcas": 26.6, "pb": 28.0}


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.spines = []

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def device(self, pcell, params, x, y):
        variant = self.layout.create_cell(pcell, LIBRARY, params)
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))

    def via(self, level, x, y):
        """2 x 2 cuts, since one cut leaves its pads under the minimum metal area."""
        lower, upper = f"metal{level}", f"metal{level + 1}"
        self.rect(lower, x - 0.35, y - 0.35, x + 0.35, y + 0.35)
        self.rect(upper, x - 0.35, y - 0.35, x + 0.35, y + 0.35)
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                self.rect(f"via{level}", x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)

    def join(self, net, pins):
        """Metal3 spine from every Metal2 pin, joined on the net's Metal4 bus."""
        columns = {}
        for x, y in pins:
            self.via(2, x, y)
            columns.setdefault(x, []).append(y)
        bus = BUS.get(net) if len(columns) > 1 else None
        for x, ys in columns.items():
            ends = ys + ([bus] if bus is not None else [])
            self.rect("metal3", x - 0.35, min(ends) - 0.35, x + 0.35, max(ends) + 0.35)
            self.spines.append((net, x, min(ends), max(ends)))
            if bus is not None:
                self.via(3, x, bus)
        if bus is not None:
            self.rect("metal4", min(columns) - 0.35, bus - 0.4, max(columns) + 0.35, bus + 0.4)


def fingers(x, length, count):
    """Strip centres and gate spans of a finger row that starts at x."""
    pitch = length + 0.38
    strips = [x + 0.15 + pitch * i for i in range(count + 1)]
    gates = [(x + 0.34 + pitch * k, x + 0.34 + pitch * k + length) for k in range(count)]
    return strips, gates


def gate_line(canvas, gates, activ_top, up=True):
    """Poly bar over the gate ends with one contact a gate, strapped on Metal1."""
    y = activ_top + GATE_UP if up else activ_top - GATE_UP
    canvas.rect("poly", gates[0][0], y - 0.5, gates[-1][1], y + 0.5)
    for left, right in gates:
        middle = (left + right) / 2
        canvas.rect("cont", middle - 0.08, y - 0.08, middle + 0.08, y + 0.08)
    first, last = (gates[0][0] + gates[0][1]) / 2, (gates[-1][0] + gates[-1][1]) / 2
    canvas.rect("metal1", first - 0.13, y - 0.13, last + 0.13, y + 0.13)
    return y


def track(canvas, strips, x1, x2, y, height=1.0):
    canvas.rect("metal2", x1, y - height / 2, x2, y + height / 2)
    for x in strips:
        canvas.via(1, x, y)


def to_rail(canvas, strips, y_from, y_rail):
    for x in strips:
        canvas.rect("metal1", x - 0.08, y_from, x + 0.08, y_rail)


def tap_rail(canvas, pcell, x1, x2, y):
    canvas.device(pcell, {"w": f"{x2 - x1:.3f}u", "l": "1u"}, x1, y)
    canvas.rect("metal1", x1 - 0.5, y - 0.1, x2, y + 1.1)


def draw(layout):
    cell = layout.create_cell("core_bias")
    canvas = Canvas(layout, cell)
    ports = {}

    def stub(net, x1, x2, y2):
        canvas.rect("metal2", x1, 0, x2, y2)
        ports.setdefault(net, []).append(pya.Box(round(x1 * 1000), 0, round(x2 * 1000), round(y2 * 1000)))

    # RESISTORS
    # XRB and XRP are 8 series segments of 21.625 um each, 173 um in all.
    segment = 21.625
    res_y = 5.0
    heads = (res_y - 0.28, res_y + segment + 0.28)
    for i in range(16):
        canvas.device("rppd", {"w": "1u", "l": f"{segment}u", "b": 0}, 0.2 + 2.0 * i, res_y)
    for first in (0, 8):
        for k in range(7):
            left = 0.2 + 2.0 * (first + k)
            y = heads[0] if k % 2 == 0 else heads[1]
            canvas.rect("metal1", left + 0.02, y - 0.15, left + 2.98, y + 0.15)
    res_end = {net: 0.7 + 2.0 * i for net, i in (("na", 0), ("nb", 7), ("pb", 8), ("pcas", 15))}
    for x in res_end.values():
        canvas.via(1, x, heads[1])

    # NMOS CASCODES, SWITCH AND ENABLE LOGIC
    xn = X_NMOS
    tall = BAND_C - 4.0
    canvas.device("nmosHV", {"w": "8u", "l": "1u", "ng": 2}, xn, tall)
    canvas.device("nmosHV", {"w": "8u", "l": "1u", "ng": 2}, xn + 6.0, tall)
    canvas.device("nmosHV", {"w": "4u", "l": "0.45u", "ng": 1}, xn + 12.0, tall)
    for dx in (15.5, 18.5, 21.5):
        canvas.device("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1}, xn + dx, BAND_C - 0.5)
    nc_strips, nc_gates = fingers(xn, 1.0, 2)
    nd_strips, nd_gates = fingers(xn + 6.0, 1.0, 2)
    sw_strips, sw_gates = fingers(xn + 12.0, 0.45, 1)
    inv_strips, inv_gates = fingers(xn + 15.5, 0.45, 1)
    pd1_strips, pd1_gates = fingers(xn + 18.5, 0.45, 1)
    pd2_strips, pd2_gates = fingers(xn + 21.5, 0.45, 1)
    low, high = tall + 1.0, tall + 3.0
    track(canvas, nc_strips[1:2], xn, xn + 3.06, low, 1.2)                # nb
    track(canvas, nc_strips[0::2], xn, xn + 3.06, high, 1.2)              # nc
    track(canvas, nd_strips[1:2], xn + 6.0, xn + 9.06, low, 1.2)          # pcas
    track(canvas, nd_strips[0::2], xn + 6.0, xn + 9.06, high, 1.2)        # nd
    track(canvas, sw_strips[1:2], xn + 12.0, xn + 13.13, low, 1.2)        # ibias
    track(canvas, sw_strips[0:1], xn + 11.25, xn + 13.13, high, 1.2)      # na
    to_rail(canvas, [inv_strips[0], pd1_strips[0], pd2_strips[0]], BAND_C - 0.5, RAIL_LOW + 1.1)
    to_rail(canvas, [inv_strips[1], pd1_strips[1], pd2_strips[1]], BAND_C - 0.5, low)
    for x in (inv_strips[1], pd1_strips[1], pd2_strips[1]):
        canvas.via(1, x, low)
    y_gate = gate_line(canvas, nc_gates + nd_gates, BAND_C)
    gate_line(canvas, sw_gates + inv_gates, BAND_C)
    gate_line(canvas, pd1_gates + pd2_gates, BAND_C)
    for x in (xn + 4.5, xn + 14.3, xn + 20.8):
        canvas.via(1, x, y_gate)
    stub("ibias", sw_strips[1] - 0.5, sw_strips[1] + 0.5, low + 0.6)

    # NMOS REFERENCE MIRROR
    # XMN1 and XMN2 as ABBA halves of two fingers each, a one-finger dummy at both ends.
    groups = [1, 2, 2, 2, 2, 1]
    at = 0
    for ng in groups:
        canvas.device("nmosHV", {"w": f"{4 * ng}u", "l": "2u", "ng": ng}, xn + 2.38 * at, ROW_A)
        at += ng
    strips, gates = fingers(xn, 2.0, 10)
    mirror_top = ROW_A + 4.0
    to_rail(canvas, [strips[i] for i in (0, 1, 3, 5, 7, 9, 10)], ROW_A, RAIL_MID + 1.1)
    track(canvas, [strips[2], strips[8]], xn, xn + 24.1, ROW_A + 1.0, 1.2)    # nc
    track(canvas, [strips[4], strips[6]], xn, xn + 24.1, ROW_A + 3.0, 1.2)    # nd
    y_nb = gate_line(canvas, gates[1:9], mirror_top)
    for k, strip in ((0, 0), (9, 10)):
        gate_line(canvas, gates[k:k + 1], mirror_top)
        canvas.rect("metal1", strips[strip] - 0.08, mirror_top, strips[strip] + 0.08, y_nb + 0.13)
        canvas.rect("metal1", min(strips[strip], sum(gates[k]) / 2) - 0.08, y_nb - 0.13,
                    max(strips[strip], sum(gates[k]) / 2) + 0.08, y_nb + 0.13)
    canvas.via(1, xn + 6.1, y_nb)

    # NMOS TIES
    tap_rail(canvas, "ptap1", xn - 1.0, xn + 24.5, RAIL_LOW)
    tap_rail(canvas, "ptap1", xn - 1.0, xn + 24.5, RAIL_MID)
    canvas.rect("metal1", xn - 1.5, RAIL_LOW - 0.1, xn - 0.5, RAIL_MID + 1.1)
    canvas.rect("thickox", xn - 2.5, RAIL_LOW - 0.5, xn + 26.0, y_nb + 1.0)
    stub("vss", xn + 0.5, xn + 4.5, RAIL_LOW + 1.1)
    for x in (xn + 1.0, xn + 2.0, xn + 3.0, xn + 4.0):
        canvas.via(1, x, RAIL_LOW + 0.5)

    # PMOS CASCODES AND POWER DOWN
    xp = X_PMOS
    canvas.device("pmosHV", {"w": "1u", "l": "0.4u", "ng": 1}, xp + 1.0, BAND_C - 1.0)
    canvas.device("pmosHV", {"w": "0.5u", "l": "0.4u", "ng": 1}, xp + 4.0, BAND_C - 0.5)
    canvas.device("pmosHV", {"w": "0.5u", "l": "0.4u", "ng": 1}, xp + 7.0, BAND_C - 0.5)
    for dx, ng, w in ((11.0, 4, "20u"), (19.0, 4, "20u"), (27.0, 24, "120u")):
        canvas.device("pmosHV", {"w": w, "l": "1u", "ng": ng}, xp + dx, BAND_C - 5.0)
    ip_strips, ip_gates = fingers(xp + 1.0, 0.4, 1)
    pd4_strips, pd4_gates = fingers(xp + 4.0, 0.4, 1)
    pd3_strips, pd3_gates = fingers(xp + 7.0, 0.4, 1)
    pc_strips, pc_gates = fingers(xp + 11.0, 1.0, 4)
    c8_strips, c8_gates = fingers(xp + 19.0, 1.0, 4)
    c7_strips, c7_gates = fingers(xp + 27.0, 1.0, 24)
    low, high = BAND_C - 3.5, BAND_C - 1.5
    track(canvas, pc_strips[1::2], xp + 11.0, xp + 16.82, low, 1.2)         # pb
    track(canvas, pc_strips[0::2], xp + 11.0, xp + 16.82, high, 1.2)        # np
    track(canvas, c8_strips[1::2], xp + 19.0, xp + 24.82, low, 1.2)         # rzg
    track(canvas, c8_strips[0::2], xp + 19.0, xp + 24.82, high, 1.2)        # n8
    track(canvas, c7_strips[1::2], xp + 27.0, xp + 60.42, low, 1.2)         # out
    track(canvas, c7_strips[0::2], xp + 27.0, xp + 60.42, high, 1.2)        # n7
    to_rail(canvas, [ip_strips[0], pd4_strips[0], pd3_strips[0]], BAND_C - 0.5, RAIL_LOW + 1.1)
    to_rail(canvas, [ip_strips[1], pd4_strips[1], pd3_strips[1]], BAND_C - 0.5, BAND_C - 3.0)
    for x in (ip_strips[1], pd4_strips[1], pd3_strips[1]):
        canvas.via(1, x, BAND_C - 3.0)
    gate_line(canvas, ip_gates + pd4_gates + pd3_gates, BAND_C)
    gate_line(canvas, pc_gates + c8_gates + c7_gates, BAND_C)
    for x in (xp + 3.05, xp + 17.9):
        canvas.via(1, x, y_gate)
    stub("rzg", xp + 21.4, xp + 22.4, low + 0.6)
    stub("out", xp + 43.25, xp + 44.75, low + 0.6)

    # PMOS CURRENT SOURCE ARRAY
    # Units of 30u/2u in two rows, XM7 and XMT common-centroid about the middle column.
    rows = {ROW_A: ["dummy", "n7", "tail", "n8", "n7", "n7", "dummy"],
            ROW_B: ["dummy", "n7", "n7", "np", "tail", "n7", "dummy"]}
    lanes = {ROW_A: {"n7": 0.9, "tail": 2.5, "n8": 4.1}, ROW_B: {"n7": 0.9, "np": 2.5, "tail": 4.1}}
    reach = {"n7": xp + 40.0, "tail": xp + 66.0, "n8": xp + 21.9, "np": xp + 13.9}
    strips, gates = fingers(X_ARRAY, 2.0, 42)
    for row, units in rows.items():
        for u in range(len(units)):
            canvas.device("pmosHV", {"w": "30u", "l": "2u", "ng": 6}, X_ARRAY + 14.28 * u, row)
        rail_side = (row, RAIL_MID + 1.1) if row == ROW_A else (row + 5.0, RAIL_TOP - 0.1)
        sources = [strips[i] for i in range(0, 43, 2)] + strips[1:6] + strips[37:42]
        to_rail(canvas, sources, *rail_side)
        for net, lane in lanes[row].items():
            drains = [strips[6 * u + i] for u, name in enumerate(units) if name == net for i in (1, 3, 5)]
            span = [X_ARRAY + 14.28 * u for u, name in enumerate(units) if name == net]
            track(canvas, drains, min(span + [reach[net] - 0.5]), max([s + 14.58 for s in span] + [reach[net] + 0.5]),
                  row + lane)
    y_pb = gate_line(canvas, gates[6:36], ROW_A + 5.0)
    for k, strip in ((0, 0), (36, 42)):
        gate_line(canvas, gates[k:k + 6], ROW_A + 5.0)
        middle = sum(gates[k if strip == 0 else k + 5]) / 2
        canvas.rect("metal1", min(strips[strip], middle) - 0.08, y_pb - 0.13, max(strips[strip], middle) + 0.08, y_pb + 0.13)
        canvas.rect("metal1", strips[strip] - 0.08, RAIL_MID + 1.1, strips[strip] + 0.08, RAIL_TOP - 0.1)
    canvas.via(1, xp + 16.62, y_pb)

    # N-WELL AND ITS TIES
    right = X_ARRAY + 14.28 * 7 + 2.0
    for y in (RAIL_LOW, RAIL_MID, RAIL_TOP):
        tap_rail(canvas, "ntap1", xp, right, y)
    canvas.rect("metal1", right - 1.0, RAIL_LOW - 0.1, right, RAIL_TOP + 1.1)
    canvas.rect("nwell", xp - 1.5, RAIL_LOW - 0.8, right + 1.0, RAIL_TOP + 1.8)
    canvas.rect("thickox", xp - 1.5, RAIL_LOW - 0.8, right + 1.0, RAIL_TOP + 1.8)
    stub("vdd", xp + 70.0, xp + 74.0, RAIL_LOW + 1.1)
    for x in (xp + 70.5, xp + 71.5, xp + 72.5, xp + 73.5):
        canvas.via(1, x, RAIL_LOW + 0.5)

    # SIGNAL ROUTING
    for net, x in (("en", xn + 9.5), ("enb", inv_strips[1]), ("tail", reach["tail"])):
        stub(net, x - 0.5, x + 0.5, STUB_TOP)
    pin = STUB_TOP - 0.35
    canvas.join("nc", [(xn + 1.0, BAND_C - 1.0), (xn + 1.0, ROW_A + 1.0)])
    canvas.join("nd", [(xn + 7.0, BAND_C - 1.0), (xn + 7.0, ROW_A + 3.0)])
    canvas.join("na", [(res_end["na"], heads[1]), (xn + 4.5, y_gate), (xn + 11.6, BAND_C - 1.0),
                       (pd1_strips[1], BAND_C - 3.0)])
    canvas.join("nb", [(res_end["nb"], heads[1]), (xn + 2.5, BAND_C - 3.0), (xn + 6.1, y_nb),
                       (pd2_strips[1], BAND_C - 3.0)])
    canvas.join("en", [(xn + 9.5, pin), (xn + 14.3, y_gate), (xp + 3.05, y_gate)])
    canvas.join("enb", [(inv_strips[1], pin), (inv_strips[1], BAND_C - 3.0), (xn + 20.8, y_gate),
                        (ip_strips[1], BAND_C - 3.0)])
    canvas.join("pcas", [(res_end["pcas"], heads[1]), (xn + 8.3, BAND_C - 3.0), (pd4_strips[1], BAND_C - 3.0),
                         (xp + 17.9, y_gate)])
    canvas.join("pb", [(res_end["pb"], heads[1]), (pd3_strips[1], BAND_C - 3.0), (xp + 12.3, low),
                       (xp + 16.62, y_pb)])
    canvas.join("np", [(reach["np"], high), (reach["np"], ROW_B + 2.5)])
    canvas.join("n8", [(reach["n8"], high), (reach["n8"], ROW_A + 4.1)])
    canvas.join("n7", [(reach["n7"], high), (reach["n7"], ROW_A + 0.9), (reach["n7"], ROW_B + 0.9)])
    canvas.join("tail", [(reach["tail"], pin), (reach["tail"], ROW_A + 2.5), (reach["tail"], ROW_B + 4.1)])

    clashes = [(a, b) for a in canvas.spines for b in canvas.spines
               if a[0] < b[0] and abs(a[1] - b[1]) < 1.1 and a[2] < b[3] + 0.7 and b[2] < a[3] + 0.7]
    if clashes:
        raise RuntimeError(f"Metal3 spines of different nets overlap: {clashes}")
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise RuntimeError(f"core_bias does not start at the origin: {cell.dbbox()}")
    return cell, ports


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    layout = pya.Layout()
    layout.dbu = 0.001
    region, ports = draw(layout)
    top = layout.create_cell("core_bias_top")
    top.insert(pya.CellInstArray(region.cell_index(), pya.Trans()))
    for net in PORTS:
        for box in ports[net]:
            for datatype in (0, 2):
                top.shapes(layout.layer(10, datatype)).insert(box)
            top.shapes(layout.layer(10, 25)).insert(pya.Text(net, box.center().x, box.bottom + 200))
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    path = os.path.join(root, "build", "gds", "core_bias_top.gds")
    layout.write(path)
    print(f"{path}: {region.dbbox().width():.2f} x {region.dbbox().height():.2f} um")
    sys.stdout.flush()
