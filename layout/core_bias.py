import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

PORTS = ["ibias", "en", "lp", "tail", "out", "rzg", "enb", "vdd", "vss"]

# FLOORPLAN IN UM
# NMOS and resistors below, the PMOS well above, spines to the channel on the right
RAIL_LOW, RAIL_MID = 3.1, 12.5                     # bottom of the substrate tie rows, 1 um of Activ
BAND_N = 10.5                                      # Activ top of the NMOS cascode band
ROW_N = 14.5                                       # Activ bottom of the NMOS mirror
GATE_UP = 0.6                                      # gate strap above its Activ top
LOW, HIGH = BAND_N - 3.0, BAND_N - 1.0             # Metal2 lanes over 4 um NMOS
STUB_TOP = 3.0
X_NMOS = 35.0
BUS = {"nc": 19.6, "na": 21.0, "nb": 22.4, "en": 23.8, "enb": 25.2, "pcas": 26.6, "pb": 28.0, "lp": 29.6}
RAIL_LP = 20.3                                     # substrate tie under the low-power units
ROW_LP = 22.0                                      # Activ bottom of the low-power units
X_SWITCH = X_NMOS + 25.0                           # XMLP, right of the enable devices

RAIL_BAND = 30.0                                   # n-well tie under the PMOS band
BAND_P = 37.4                                      # Activ top of the PMOS band
DRAIN, PASS, SOURCE = BAND_P - 4.1, BAND_P - 2.5, BAND_P - 0.9   # Metal2 lanes over 5 um PMOS
LOW_P = BAND_P - 3.0                               # drain pads of the small PMOS
RAILS = (39.4, 48.0, 56.6)                         # n-well tie under each array row
ROW_UP = 2.0                                       # array row Activ above its tie
WELL_TOP = 71.8                                    # over XMRS above the array
ROW_RS = 66.0                                      # Activ bottom of XMRS
RES_LP = 74.0                                      # bottom of the XRPL segments
X_PMOS = 1.5
X_ARRAY = X_PMOS + 0.5
FINGER = 2.38                                      # pitch of the 2 um array fingers
X_OUT, X_RZG, X_TAIL = 63.2, 64.8, 66.4            # spines down to the channel
X_VDD, EDGE = 69.5, 73.5                           # vdd strap along the right edge


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.spines = []

    def rect(self, layer, x1, y1, x2, y2):
        kit.rect(self.cell, kit.LAYERS[layer], x1, y1, x2, y2)

    def device(self, pcell, params, x, y):
        variant = self.layout.create_cell(pcell, kit.LIBRARY, params)
        if variant is None:
            raise RuntimeError(f"no PCell {pcell} in {kit.LIBRARY}: run under klayout with KLAYOUT_PATH set to the kit")
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))

    def via(self, level, x, y):
        # two by two cuts, because the pads of one cut stay under the minimum metal area
        kit.via(self.cell, x, y, level, level + 1, 2, 2)

    def join(self, net, pins):
        """Metal3 spine up from every Metal2 pin, the spines joined on the net's Metal4 bus."""
        columns = {}
        for x, y in pins:
            self.via(2, x, y)
            columns.setdefault(x, []).append(y)
        bus = BUS[net] if len(columns) > 1 else None
        for x, ys in columns.items():
            ends = ys + ([bus] if bus is not None else [])
            self.rect("metal3", x - 0.35, min(ends) - 0.35, x + 0.35, max(ends) + 0.35)
            self.spines.append((net, x, min(ends), max(ends)))
            if bus is not None:
                self.via(3, x, bus)
        if bus is not None:
            self.rect("metal4", min(columns) - 0.35, bus - 0.4, max(columns) + 0.35, bus + 0.4)

    def check_spines(self):
        clashes = [(a, b) for a in self.spines for b in self.spines
                   if a[0] < b[0] and abs(a[1] - b[1]) < 1.1 and a[2] < b[3] + 0.7 and b[2] < a[3] + 0.7]
        if clashes:
            raise RuntimeError(f"Metal3 spines of different nets overlap: {clashes}")


def fingers(x, length, count):
    """Centres of the source and drain strips, and gate spans, of a finger row starting at x."""
    pitch = length + 0.38
    strips = [x + 0.15 + pitch * i for i in range(count + 1)]
    gates = [(x + 0.34 + pitch * k, x + 0.34 + pitch * k + length) for k in range(count)]
    return strips, gates


def middle(gate):
    return (gate[0] + gate[1]) / 2


def gate_strap(canvas, gates, activ_top):
    """Poly bar over the gate ends, one contact a gate, and a Metal1 line over the contacts."""
    y = activ_top + GATE_UP
    canvas.rect("poly", gates[0][0], y - 0.5, gates[-1][1], y + 0.5)
    for gate in gates:
        canvas.rect("cont", middle(gate) - 0.08, y - 0.08, middle(gate) + 0.08, y + 0.08)
    canvas.rect("metal1", middle(gates[0]) - 0.13, y - 0.13, middle(gates[-1]) + 0.13, y + 0.13)
    return y


def lane(canvas, strips, x1, x2, y, height=1.2):
    canvas.rect("metal2", x1, y - height / 2, x2, y + height / 2)
    for x in strips:
        canvas.via(1, x, y)


def strap(canvas, strips, y1, y2):
    for x in strips:
        canvas.rect("metal1", x - 0.08, y1, x + 0.08, y2)


def tap_row(canvas, pcell, x1, x2, y, reach=None):
    canvas.device(pcell, {"w": f"{x2 - x1:.3f}u", "l": "1u"}, x1, y)
    canvas.rect("metal1", x1 - 0.5, y - 0.1, reach or x2, y + 1.1)


def segments(kinds):
    """Runs of equal kind as (kind, first, last) finger indices."""
    runs = []
    for index, kind in enumerate(kinds):
        if runs and runs[-1][0] == kind:
            runs[-1][2] = index
        else:
            runs.append([kind, index, index])
    return runs


def dummy_gates(canvas, strips, gates, top, y_bar):
    """End fingers' gates strapped on their own and tied to the outer source strips, at vss."""
    for k, i in ((0, 0), (len(gates) - 1, len(strips) - 1)):
        gate_strap(canvas, gates[k:k + 1], top)
        strap(canvas, [strips[i]], top, y_bar + 0.13)
        end = middle(gates[k])
        canvas.rect("metal1", min(strips[i], end) - 0.08, y_bar - 0.13, max(strips[i], end) + 0.08, y_bar + 0.13)


def draw(layout):
    cell = layout.create_cell("core_bias")
    canvas = Canvas(layout, cell)
    ports = {}

    def stub(net, x1, x2, y2):
        canvas.rect("metal2", x1, 0, x2, y2)
        ports.setdefault(net, []).append(pya.Box(round(x1 * 1000), 0, round(x2 * 1000), round(y2 * 1000)))

    # RESISTORS
    # XRB and XRP are 8 series segments of 21.625 um each (173 um), snaking with Metal1 jumpers.
    segment, bottom = 21.625, 5.0
    heads = (bottom - 0.28, bottom + segment + 0.28)
    for i in range(16):
        canvas.device("rppd", {"w": "1u", "l": f"{segment}u", "b": 0}, 0.2 + 2.0 * i, bottom)
    for first in (0, 8):
        for k in range(7):
            x, y = 0.2 + 2.0 * (first + k), heads[k % 2]
            canvas.rect("metal1", x + 0.02, y - 0.15, x + 2.98, y + 0.15)
    ends = {"na": 0.7, "nb": 14.7, "pm": 16.7, "pcas": 30.7}    # XRB from segment 0 to 7, XRP 8 to 15
    for x in ends.values():
        canvas.via(1, x, heads[1])

    # NMOS CASCODES, SWITCH AND ENABLE
    xn = X_NMOS
    canvas.device("nmosHV", {"w": "8u", "l": "0.45u", "ng": 2}, xn, BAND_N - 4.0)        # XMNC
    canvas.device("nmosHV", {"w": "8u", "l": "0.45u", "ng": 2}, xn + 6.0, BAND_N - 4.0)  # XMN2C
    canvas.device("nmosHV", {"w": "4u", "l": "0.45u", "ng": 1}, xn + 12.0, BAND_N - 4.0)  # XMSW
    for dx in (15.5, 18.5, 21.5):                                                        # XMIN, XMPD1, XMPD2
        canvas.device("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1}, xn + dx, BAND_N - 0.5)
    mnc, mnc_gates = fingers(xn, 0.45, 2)
    mn2c, mn2c_gates = fingers(xn + 6.0, 0.45, 2)
    msw, msw_gates = fingers(xn + 12.0, 0.45, 1)
    min_, min_gates = fingers(xn + 15.5, 0.45, 1)
    mpd1, mpd1_gates = fingers(xn + 18.5, 0.45, 1)
    mpd2, mpd2_gates = fingers(xn + 21.5, 0.45, 1)
    mpd5, mpd5_gates = fingers(X_SWITCH - 1.8, 0.45, 1)
    lane(canvas, mnc[1:2], xn, xn + 3.06, LOW)                  # nb
    lane(canvas, mnc[0::2], xn, xn + 3.06, HIGH)                # nc
    lane(canvas, mn2c[1:2], xn + 6.0, xn + 9.06, LOW)           # pcas
    lane(canvas, mn2c[0::2], xn + 6.0, xn + 9.06, HIGH)         # nd
    lane(canvas, msw[1:2], xn + 12.0, xn + 13.13, LOW)          # ibias
    lane(canvas, msw[0:1], xn + 11.25, xn + 13.13, HIGH)        # na
    strap(canvas, [min_[0], mpd1[0], mpd2[0]], BAND_N - 0.5, RAIL_LOW + 1.1)
    strap(canvas, [min_[1], mpd1[1], mpd2[1]], BAND_N - 0.5, LOW)
    for x in (min_[1], mpd1[1], mpd2[1]):
        canvas.via(1, x, LOW)
    y_gate = gate_strap(canvas, mnc_gates + mn2c_gates, BAND_N)  # na
    gate_strap(canvas, msw_gates + min_gates, BAND_N)            # en
    gate_strap(canvas, mpd1_gates + mpd2_gates + mpd5_gates, BAND_N)  # enb
    for x in (xn + 4.5, xn + 14.3, xn + 20.8):
        canvas.via(1, x, y_gate)
    stub("ibias", msw[1] - 0.5, msw[1] + 0.5, LOW + 0.6)

    # NMOS REFERENCE MIRROR
    # XMN1 and XMN2 interdigitated ABBA in halves of 2 fingers, a 1-finger dummy at each end.
    at = 0
    for ng in (1, 2, 2, 2, 2, 1):
        canvas.device("nmosHV", {"w": f"{4 * ng}u", "l": "2u", "ng": ng}, xn + 2.38 * at, ROW_N)
        at += ng
    strips, gates = fingers(xn, 2.0, 10)
    top = ROW_N + 4.0
    strap(canvas, [strips[i] for i in (0, 1, 3, 5, 7, 9, 10)], ROW_N, RAIL_MID + 1.1)
    lane(canvas, [strips[2], strips[8]], xn, xn + 24.1, ROW_N + 1.0)    # nc
    lane(canvas, [strips[4], strips[6]], xn, xn + 24.1, ROW_N + 3.0)    # nd
    y_nb = gate_strap(canvas, gates[1:9], top)
    dummy_gates(canvas, strips, gates, top, y_nb)
    canvas.via(1, xn + 6.1, y_nb)

    # LOW-POWER REFERENCE UNITS
    # XMN1A to XMN1C in one row of 12 fingers on their own tie, a 1-finger dummy at each end.
    at = 0
    for ng in (1, 4, 4, 4, 1):
        canvas.device("nmosHV", {"w": f"{4 * ng}u", "l": "2u", "ng": ng}, xn + 2.38 * at, ROW_LP)
        at += ng
    lp_strips, lp_gates = fingers(xn, 2.0, 14)
    lp_top = ROW_LP + 4.0
    strap(canvas, [lp_strips[i] for i in range(15) if i % 2 or i in (0, 14)], ROW_LP, RAIL_LP + 1.1)
    lane(canvas, lp_strips[2:13:2], xn, xn + 33.62, ROW_LP + 1.0)     # nl
    y_lp = gate_strap(canvas, lp_gates[1:13], lp_top)
    dummy_gates(canvas, lp_strips, lp_gates, lp_top, y_lp)
    canvas.via(1, xn + 6.1, y_lp)

    # LOW-POWER SWITCH AND ITS POWER DOWN
    xs = X_SWITCH
    canvas.device("nmosHV", {"w": "2u", "l": "0.45u", "ng": 1}, xs, BAND_N - 2.0)            # XMLP
    canvas.device("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1}, xs - 1.8, BAND_N - 0.5)    # XMPD5
    mlp, mlp_gates = fingers(xs, 0.45, 1)
    strap(canvas, mpd5[0:1], BAND_N - 0.5, RAIL_LOW + 1.1)
    canvas.rect("metal1", mpd5[1] - 0.08, BAND_N - 0.4, mlp[0] + 0.08, BAND_N - 0.1)   # nl
    strap(canvas, mlp[1:2], BAND_N - 2.0, LOW)
    canvas.via(1, mlp[1], LOW)
    lane(canvas, [], xn + 23.25, mlp[1] + 0.35, LOW)                   # nc
    canvas.via(1, mlp[0], HIGH)                                        # nl
    y_switch = gate_strap(canvas, mlp_gates, BAND_N)                   # lp
    x_lp = xs + 2.0
    canvas.rect("metal1", middle(mlp_gates[0]), y_switch - 0.13, x_lp, y_switch + 0.13)
    canvas.via(1, x_lp, y_switch)

    # SUBSTRATE TIES
    tap_row(canvas, "ptap1", xn - 1.0, xn + 24.5, RAIL_LOW)
    tap_row(canvas, "ptap1", xn - 1.0, xn + 24.5, RAIL_MID)
    tap_row(canvas, "ptap1", xn - 1.0, xn + 33.8, RAIL_LP)
    canvas.rect("metal1", xn - 1.5, RAIL_LOW - 0.1, xn - 0.5, RAIL_LP + 1.1)
    canvas.rect("thickox", xn - 2.5, RAIL_LOW - 0.5, xn + 34.5, y_lp + 1.0)
    stub("vss", xn + 0.5, xn + 4.5, RAIL_LOW + 1.1)
    for x in (xn + 1.0, xn + 2.0, xn + 3.0, xn + 4.0):
        canvas.via(1, x, RAIL_LOW + 0.5)

    # PMOS CASCODES AND POWER DOWN
    xp = X_PMOS
    canvas.device("pmosHV", {"w": "1u", "l": "0.4u", "ng": 1}, xp + 1.0, BAND_P - 1.0)     # XMIP
    canvas.device("pmosHV", {"w": "0.5u", "l": "0.4u", "ng": 1}, xp + 4.0, BAND_P - 0.5)   # XMPD4
    canvas.device("pmosHV", {"w": "0.5u", "l": "0.4u", "ng": 1}, xp + 7.0, BAND_P - 0.5)   # XMPD3
    canvas.device("pmosHV", {"w": "20u", "l": "1u", "ng": 4}, xp + 11.0, BAND_P - 5.0)     # XMPC
    canvas.device("pmosHV", {"w": "20u", "l": "1u", "ng": 4}, xp + 19.0, BAND_P - 5.0)     # XM8C
    canvas.device("pmosHV", {"w": "120u", "l": "1u", "ng": 24}, xp + 27.0, BAND_P - 5.0)   # XM7C
    mip, mip_gates = fingers(xp + 1.0, 0.4, 1)
    mpd4, mpd4_gates = fingers(xp + 4.0, 0.4, 1)
    mpd3, mpd3_gates = fingers(xp + 7.0, 0.4, 1)
    mpc, mpc_gates = fingers(xp + 11.0, 1.0, 4)
    m8c, m8c_gates = fingers(xp + 19.0, 1.0, 4)
    m7c, m7c_gates = fingers(xp + 27.0, 1.0, 24)
    x_pb = xp + 25.9                                            # pb spine, over active gates in every row
    spine = {"np": xp + 13.9, "n8": xp + 21.9, "n7": xp + 40.0, "tail": X_TAIL}
    lane(canvas, mpc[1::2], xp + 11.0, x_pb + 0.5, DRAIN, 1.0)           # pb
    lane(canvas, mpc[0::2], xp + 11.0, xp + 16.82, SOURCE, 1.0)          # np
    lane(canvas, m8c[1::2], xp + 19.0, X_RZG + 0.5, PASS, 1.0)           # rzg, under XM7C
    lane(canvas, m8c[0::2], xp + 19.0, xp + 24.82, SOURCE, 1.0)          # n8
    lane(canvas, m7c[1::2], xp + 27.0, X_OUT + 0.5, DRAIN, 1.0)          # out
    lane(canvas, m7c[0::2], xp + 27.0, xp + 60.42, SOURCE, 1.0)          # n7
    strap(canvas, [mip[0], mpd4[0], mpd3[0]], BAND_P - 0.5, RAIL_BAND + 1.1)
    strap(canvas, [mip[1], mpd4[1], mpd3[1]], BAND_P - 0.5, LOW_P)
    for x in (mip[1], mpd4[1], mpd3[1]):
        canvas.via(1, x, LOW_P)
    y_band = gate_strap(canvas, mip_gates + mpd4_gates + mpd3_gates, BAND_P)   # en
    gate_strap(canvas, mpc_gates + m8c_gates + m7c_gates, BAND_P)              # pcas
    for x in (xp + 3.05, xp + 17.9):
        canvas.via(1, x, y_band)

    # PMOS CURRENT SOURCE ARRAY
    # Three rows of four 30u/2u units with 6 fingers. XM7 and XMT share one centroid at the middle of
    # the array, XMP1 and XM8 sit in the middle row between two dummy units, and a dummy finger ends
    # every row. Each row has its own tie below and its own gate bar above, because the dummy units
    # of the middle row need bars of their own.
    rows = (("n7", "n7", "tail", "n7"), ("dummy", "np", "n8", "dummy"), ("n7", "tail", "n7", "n7"))
    heights = ({"n7": 1.5, "tail": 3.5}, {"np": 1.5, "n8": 3.5}, {"n7": 1.5, "tail": 3.5})
    strips, gates = fingers(X_ARRAY, 2.0, 26)
    pins = {net: [] for net in spine}
    bars = []
    for rail, units, lanes in zip(RAILS, rows, heights):
        row = rail + ROW_UP
        for x in (X_ARRAY, X_ARRAY + FINGER * 25):
            canvas.device("pmosHV", {"w": "5u", "l": "2u", "ng": 1}, x, row)
        for slot in range(4):
            canvas.device("pmosHV", {"w": "30u", "l": "2u", "ng": 6}, X_ARRAY + FINGER * (1 + 6 * slot), row)
        kinds = ["dummy"] + ["dummy" if name == "dummy" else "unit" for name in units for _ in range(6)]
        kinds.append("dummy")
        tied = [strips[i] for i in range(27) if i % 2 or i in (0, 26) or units[(i - 2) // 6] == "dummy"]
        strap(canvas, tied, row, rail + 1.1)
        for net, height in lanes.items():
            columns = [slot for slot, name in enumerate(units) if name == net]
            drains = [strips[2 + 6 * slot + 2 * k] for slot in columns for k in range(3)]
            left = min(X_ARRAY + FINGER * (1 + 6 * columns[0]), spine[net] - 0.5)
            right = max(X_ARRAY + FINGER * (1 + 6 * columns[-1]) + 14.58, spine[net] + 0.5)
            lane(canvas, drains, left, right, row + height, 1.0)
            pins[net].append((spine[net], row + height))
        for kind, first, last in segments(kinds):
            y = gate_strap(canvas, gates[first:last + 1], row + 5.0)
            if kind == "unit":
                canvas.via(1, x_pb, y)
                bars.append((x_pb, y))
                continue
            outer, end = (0, first) if first == 0 else (26, last)                # dummy gates to vdd
            strap(canvas, [strips[outer]], row + 5.0, y + 0.13)
            x = middle(gates[end])
            canvas.rect("metal1", min(strips[outer], x) - 0.08, y - 0.13, max(strips[outer], x) + 0.08, y + 0.13)

    # LOW-POWER CASCODE RESISTOR
    # XRPL is 12 series segments of 21.625 um, both ends at the bottom, the pb end under the pb spine.
    # XMRS shorts it with lp low from the top of the well.
    pitch_lp = 1.5
    x_res = x_pb - 0.25 - pitch_lp * 11
    foot, head = RES_LP - 0.28, RES_LP + segment + 0.28
    for i in range(12):
        canvas.device("rppd", {"w": "0.5u", "l": f"{segment}u", "b": 0}, x_res + pitch_lp * i, RES_LP)
    for k in range(11):
        x, y = x_res + pitch_lp * k, (head, foot)[k % 2]
        canvas.rect("metal1", x + 0.02, y - 0.15, x + pitch_lp + 0.48, y + 0.15)
    x_pm = ends["pm"]
    canvas.via(1, x_res + 0.25, foot)
    canvas.via(1, x_pb, foot)
    lane(canvas, [], x_res + 0.25 - 0.35, x_pm + 0.35, foot, 0.7)       # pm
    x_rs = x_pm - 0.93
    canvas.device("pmosHV", {"w": "4u", "l": "0.4u", "ng": 1}, x_rs, ROW_RS)                  # XMRS
    mrs, mrs_gates = fingers(x_rs, 0.4, 1)
    canvas.via(1, mrs[0], ROW_RS + 1.0)
    lane(canvas, [], mrs[0] - 0.35, x_pb + 0.35, ROW_RS + 1.0, 1.0)   # pb
    canvas.via(1, mrs[1], ROW_RS + 2.5)
    y_rs = gate_strap(canvas, mrs_gates, ROW_RS + 4.0)                # lp
    x_lp_top = x_rs - 3.3
    canvas.rect("metal1", x_lp_top, y_rs - 0.13, middle(mrs_gates[0]), y_rs + 0.13)
    canvas.via(1, x_lp_top, y_rs)

    # N-WELL TIES
    right = X_ARRAY + FINGER * 26 + 0.3
    for y in (RAIL_BAND,) + RAILS:
        tap_row(canvas, "ntap1", xp, right, y, EDGE)
    for layer in ("nwell", "thickox"):
        canvas.rect(layer, xp - 1.5, RAIL_BAND - 0.8, right + 1.1, WELL_TOP)
    canvas.rect("metal1", X_VDD, 0.5, EDGE, RAILS[-1] + 1.1)
    stub("vdd", X_VDD, EDGE, STUB_TOP)
    for x in (X_VDD + 0.5, X_VDD + 1.5, X_VDD + 2.5, X_VDD + 3.5):
        canvas.via(1, x, 1.5)

    # SIGNAL ROUTING
    # Metal2 lanes reach Metal3 spines, and Metal4 buses join spines. Below STUB_TOP only the port stubs
    # are drawn in Metal2 and above, as the channel under the region needs.
    for net, x in (("en", xn + 9.5), ("enb", min_[1]), ("out", X_OUT), ("rzg", X_RZG), ("tail", X_TAIL)):
        stub(net, x - 0.5, x + 0.5, STUB_TOP)
    stub("lp", x_lp - 0.4, x_lp + 0.4, STUB_TOP)
    pin = STUB_TOP - 0.35
    canvas.join("nc", [(xn + 1.0, HIGH), (xn + 1.0, ROW_N + 1.0), (xn + 23.6, LOW)])
    canvas.join("nl", [(mlp[0], HIGH), (mlp[0], ROW_LP + 1.0)])
    canvas.join("lp", [(x_lp, pin), (x_lp, y_switch), (x_lp_top, y_rs)])
    canvas.join("pm", [(ends["pm"], heads[1]), (x_pm, foot), (mrs[1], ROW_RS + 2.5)])
    canvas.join("nd", [(xn + 7.0, HIGH), (xn + 7.0, ROW_N + 3.0)])
    canvas.join("na", [(ends["na"], heads[1]), (xn + 4.5, y_gate), (xn + 11.6, HIGH), (mpd1[1], LOW)])
    canvas.join("nb", [(ends["nb"], heads[1]), (xn + 2.5, LOW), (xn + 6.1, y_nb), (xn + 6.1, y_lp), (mpd2[1], LOW)])
    canvas.join("en", [(xn + 9.5, pin), (xn + 14.3, y_gate), (xp + 3.05, y_band)])
    canvas.join("enb", [(min_[1], pin), (min_[1], LOW), (xn + 20.8, y_gate), (mip[1], LOW_P)])
    canvas.join("pcas", [(ends["pcas"], heads[1]), (xn + 8.3, LOW), (mpd4[1], LOW_P), (xp + 17.9, y_band)])
    canvas.join("pb", [(mpd3[1], LOW_P), (x_pb, DRAIN), (x_pb, ROW_RS + 1.0), (x_pb, foot)] + bars)
    canvas.join("out", [(X_OUT, pin), (X_OUT, DRAIN)])
    canvas.join("rzg", [(X_RZG, pin), (X_RZG, PASS)])
    canvas.join("np", [(spine["np"], SOURCE)] + pins["np"])
    canvas.join("n8", [(spine["n8"], SOURCE)] + pins["n8"])
    canvas.join("n7", [(spine["n7"], SOURCE)] + pins["n7"])
    canvas.join("tail", [(X_TAIL, pin)] + pins["tail"])
    canvas.check_spines()

    if cell.bbox().left != 0 or cell.bbox().bottom != 0:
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
    print(f"{path}: core_bias {region.dbbox().width():.2f} x {region.dbbox().height():.2f} um")
