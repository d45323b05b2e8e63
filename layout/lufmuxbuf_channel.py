import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

OUTPUT = os.environ.get("CHANNEL_GDS", "build/gds/lufmuxbuf_channel.gds")

POLY, CONT, PSD, NWELL, TGO = (kit.LAYERS[name] for name in ("poly", "cont", "psd", "nwell", "thickox"))
METAL = kit.METAL
PORT_LAYERS = {"bus": 3, "in": 2, "sel": 2, "en": 2, "vdd": 1, "vss": 1}   # metal level of each port
TRACK = 0.30                               # Metal2 tracks, under the wide-line width

# FLOORPLAN IN UM
# vss rail, NMOS band, gate joins and tracks, PMOS row in the n-well, vdd rail
WIDTH = 8.4
RAIL_VSS = 1.3                             # top of the vss rail
TIE_VSS = 0.19                             # ptap Activ bottom
ROW_N = 2.2                                # Activ bottom of XMN
ROW_LOGIC = 6.2                            # Activ bottom of the logic NMOS, level with the top of XMN
ROW_P = 9.6                                # Activ bottom of the PMOS row
TIE_VDD = 12.5                             # ntap Activ bottom
HEIGHT = TIE_VDD + 1.24                    # the ntap's well and buried layer end at the top edge
WELL = ROW_P - 0.62
BUS = 0.8                                  # Metal3 bus bar along the west edge
X_SWITCH, X_INV, X_NAND = 1.2, 3.8, 5.4   # Activ left edges

# TRACKS
Y_IN, Y_BUS_N, Y_BUS_P = 3.5, 5.0, ROW_P + 0.5
Y_GATE_N = ROW_LOGIC + 1.18 + kit.BAR / 2  # XMN gate bar, just over the NMOS band
Y_SEL, Y_EN = 7.7, 8.4
Y_GATE_P = ROW_P - 0.18 - kit.BAR / 2      # XMP gate bar, just under the PMOS row
Y_NAND_P = ROW_P + 0.3                     # jumper over the NAND pull-ups' vdd strip


class LayoutError(Exception):
    pass


def gate_contact(s, x, y):
    """Poly pad and contact on a gate join, with a via up to Metal2."""
    s.rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    s.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    s.via(x, y, 1, 2)


def draw(layout):
    s = kit.Sheet(layout, "channel")
    nmos, pmos = "nmosHV", "pmosHV"

    # RAILS AND TIES
    # Cells mirrored about x share a rail. The ptap keeps its pSD 0.16 um inside the bottom edge, so two of
    # them end 0.32 um apart (pSD.b), and the ntap's well merges with the neighbour's at the top edge.
    s.put("ptap1", 0.3, TIE_VSS, w=f"{WIDTH - 0.6:.2f}u", l="1u")
    s.rect(METAL[1], 0, 0, WIDTH, RAIL_VSS)
    s.put("ntap1", 0.3, TIE_VDD, w=f"{WIDTH - 0.6:.2f}u", l="1u")
    s.rect(METAL[1], 0, TIE_VDD, WIDTH, HEIGHT)
    s.rect(NWELL, 0, WELL, WIDTH, HEIGHT)
    s.rect(TGO, X_SWITCH - 0.27, ROW_N - 0.52, X_NAND + 2.53, ROW_P + 2.62)
    s.rect(PSD, X_SWITCH + 0.7, ROW_P - 0.4, X_NAND + 2.09, ROW_P + 2.4)

    # SWITCH
    # XMN's two fingers share the middle drain on bus. XMP sits over its east strip, which carries in.
    s.put(nmos, X_SWITCH, ROW_N, w="10u", l="0.45u", ng=2)
    n_in_west, n_bus, n_in_east = (X_SWITCH + 0.15 + i * 0.83 for i in range(3))
    n_gates = [X_SWITCH + 0.565, X_SWITCH + 1.395]
    x_pmos = n_in_east - 0.93
    s.put(pmos, x_pmos, ROW_P, w="1u", l="0.4u", ng=1)
    p_bus, p_gate = x_pmos + 0.15, x_pmos + 0.54
    x_gate = n_gates[0]                    # gate contacts of both switches, one above the other

    s.strip(n_in_west, ROW_N, ROW_N + 5)
    s.strip(n_bus, ROW_N, ROW_N + 5)
    s.strip(n_in_east, ROW_N, ROW_P + 1)   # in from XMN up to XMP
    s.strip(p_bus, ROW_P, ROW_P + 1)
    s.bar(n_gates[0] - 0.225, n_gates[1] + 0.225, ROW_N + 5.18, [x_gate])
    s.via(x_gate, Y_GATE_N, 1, 2)
    s.bar(x_gate - 0.3, p_gate + 0.2, ROW_P - 0.18 - kit.BAR, [x_gate])
    s.via(x_gate, Y_GATE_P, 1, 2)

    # INVERTER
    s.put(nmos, X_INV, ROW_LOGIC, w="1u", l="0.45u", ng=1)
    s.put(pmos, X_INV + 0.025, ROW_P, w="2u", l="0.4u", ng=1)
    inv_out, inv_gate = X_INV + 0.165, X_INV + 0.565
    s.strip(inv_out, ROW_LOGIC, ROW_P + 2, width=0.35)
    s.strip(X_INV + 0.98, RAIL_VSS, ROW_LOGIC + 1)
    s.strip(X_INV + 0.955, ROW_P, TIE_VDD)
    s.rect(POLY, inv_gate - 0.225, ROW_LOGIC + 1, inv_gate + 0.225, ROW_P - 0.18)
    gate_contact(s, inv_gate + 0.2, Y_GATE_P)

    # NAND
    # The pull-ups' gates lie within the pull-downs' poly, so each pair is joined by one straight line.
    strips, gates = s.fingers(nmos, X_NAND, ROW_LOGIC, 1.0, 0.45, 2)   # gate_p | sel | stack | en | vss
    p_strips, _ = s.fingers(pmos, X_NAND + 0.05, ROW_P, 0.6, 0.4, 2)   # gate_p | sel | vdd | en | gate_p
    nand_out = X_NAND + 0.175
    s.strip(nand_out, ROW_LOGIC, ROW_P + 0.6, width=0.35)
    s.strip(strips[2], RAIL_VSS, ROW_LOGIC + 1)
    s.strip(p_strips[1], ROW_P, TIE_VDD)
    s.strip(p_strips[2], ROW_P, ROW_P + 0.6)
    for x in gates:
        s.rect(POLY, x - 0.225, ROW_LOGIC + 1, x + 0.225, ROW_P - 0.18)
    gate_contact(s, gates[0] + 0.2, Y_SEL)
    gate_contact(s, gates[1] + 0.2, Y_EN)
    s.via(nand_out, Y_NAND_P, 1, 2)
    s.via(p_strips[2], Y_NAND_P, 1, 2)
    s.track(Y_NAND_P, nand_out, p_strips[2], width=TRACK)

    # GATE LINES
    s.track(Y_GATE_N, x_gate - 0.2, inv_out + 0.2, width=TRACK)
    s.via(inv_out, Y_GATE_N, 1, 2)
    s.track(Y_GATE_P, x_gate - 0.2, nand_out + 0.2, width=TRACK)
    s.via(nand_out, Y_GATE_P, 1, 2)

    # BUS
    s.rect(METAL[3], 0, 0, BUS, HEIGHT)
    for x, y in ((n_bus, Y_BUS_N), (p_bus, Y_BUS_P)):
        s.via(x, y, 1, 2)
        s.track(y, BUS / 2, x, width=TRACK)
        s.via(BUS / 2, y, 2, 3)

    # PORTS
    s.via(n_in_west, Y_IN, 1, 2)
    s.via(n_in_east, Y_IN, 1, 2)
    tracks = {"in": (Y_IN, n_in_west - 0.2), "sel": (Y_SEL, gates[0]), "en": (Y_EN, gates[1])}
    ports = {net: pya.DBox(x, y - TRACK / 2, WIDTH, y + TRACK / 2) for net, (y, x) in tracks.items()}
    ports["bus"] = pya.DBox(0, 0, BUS, HEIGHT)
    ports["vss"] = pya.DBox(0, 0, WIDTH, RAIL_VSS)
    ports["vdd"] = pya.DBox(0, TIE_VDD, WIDTH, HEIGHT)
    for net in tracks:
        s.rect(METAL[2], ports[net].left, ports[net].bottom, ports[net].right, ports[net].top)

    box = s.cell.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6 or abs(box.width() - WIDTH) > 1e-6 \
            or abs(box.height() - HEIGHT) > 1e-6:
        raise LayoutError(f"channel: outline {box} is not 0,0 to {WIDTH},{HEIGHT}")

    # bus on Metal3, in, sel and en on Metal2, vdd and vss on Metal1 (PORT_LAYERS)
    return s.cell, {net: [box.to_itype(layout.dbu)] for net, box in ports.items()}


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout)
    top = layout.create_cell("lufmuxbuf_channel")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    for net, boxes in ports.items():
        level = PORT_LAYERS[net]
        drawing = METAL[level]
        for box in boxes:
            top.shapes(layout.layer(drawing[0], 0)).insert(box)
            top.shapes(layout.layer(drawing[0], 2)).insert(box)
            top.shapes(layout.layer(drawing[0], 25)).insert(pya.Text(net, pya.Trans(box.center().to_v())))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"lufmuxbuf_channel: {box.width():.2f} x {box.height():.2f} um, written to {OUTPUT}")
    for net, boxes in ports.items():
        for b in boxes:
            print(f"  {net:4s} Metal{PORT_LAYERS[net]} {b.to_dtype(layout.dbu)}")
