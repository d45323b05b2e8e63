import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

PSD, NWELL, TGO = (kit.LAYERS[name] for name in ("psd", "nwell", "thickox"))
METAL = kit.METAL
BAR = kit.BAR
TRUNK = 0.50                               # Metal3 signal trunk


def draw(layout):
    s = kit.Sheet(layout, "core_amp")
    nmos, pmos = "nmosHV", "pmosHV"

    # FLOORPLAN
    row_y, row_w, row_l = 2.0, 12.0, 2.0       # NMOS row, bottom
    row_top = row_y + row_w
    row_bar = row_top + 0.18
    tie_low, tie_high = 0.0, 15.3              # substrate ties under and over the row
    cap_x, cap_y = 0.6, 17.6                   # Cc over M6
    x_n1, x_enb, x_rzg = 47.0, 46.0, 42.25     # Metal3 trunks
    x_nm = x_n1 + 1.66
    x_tail, x_inp, x_inn = 67.0, 70.0, 73.0
    pair_x, pair_low, pair_high = 52.3, 31.3, 42.5
    edge, via_edge = 55.5, 53.6                # join edge, Via2 under the stubs

    # NMOS ROW
    # dummy, M6, M6R, dummy as one array, so M6R is cut from M6's fingers
    s.put("ptap1", 2.6, tie_low, w="54.7u", l="1u")
    s.put("ptap1", 2.6, tie_high, w="54.7u", l="1u")
    s.rect(METAL[1], 2.6, tie_low + 0.03, 57.3, tie_low + 0.97)
    s.rect(METAL[1], 2.6, tie_high + 0.03, 57.3, tie_high + 0.97)
    s.rect(TGO, 2.7, 1.45, 57.2, 14.9)

    strips, gates = s.fingers(nmos, 3.0, row_y, row_w, row_l, 16)
    sources = [strips[i] for i in range(17) if i in (0, 16) or i % 2 == 1]
    drains = [strips[i] for i in range(2, 13, 2)]
    replica = strips[14]
    for x in sources:
        s.strip(x, 0.5, row_top)
    for x in drains + [replica]:
        s.strip(x, row_y, row_top)
    s.strip(strips[0], row_top, 15.8)                                     # dummy gates to the upper tie
    s.strip(strips[16], row_top, 15.8)
    s.bar(strips[0] - 0.2, gates[0] + 1.0, row_bar, [strips[0]])
    yn1 = s.bar(gates[1] - 1.0, gates[12] + 1.0, row_bar, gates[1:13], m1=[(gates[1], gates[12])])
    s.bar(gates[13] - 1.0, gates[14] + 1.0, row_bar, gates[13:15] + [replica],
          m1=[(gates[13], gates[14])])
    s.strip(replica, row_top, yn1)                                        # M6R diode
    s.bar(gates[15] - 1.0, strips[16] + 0.2, row_bar, [strips[16]])

    # mirror ABBA between two dummies on one active: dummy, XM3, XM4, XM4, XM3, dummy
    # Each dummy shares its inner strip with an XM3 drain, so the schematic lists it (nm to vss, gate off).
    mirror_x = 42.08
    dummy, dgates = s.fingers(nmos, mirror_x, row_y, row_w, row_l, 6)  # vss nm vss n1 vss nm vss
    mirror, mgates = dummy[1:6], dgates[1:5]
    for x in mirror[1::2]:
        s.strip(x, 0.5, row_top)
    for x in mirror[0::2]:
        s.strip(x, row_y, row_top)
    s.bar(mgates[0] - 1.0, mgates[3] + 1.0, row_bar, mgates,
          m1=[(mirror[0], mgates[1]), (mgates[2], mirror[4])])
    s.strip(mirror[0], row_top, yn1)                                      # XM3 diode
    s.strip(mirror[4], row_top, yn1)
    s.strip(mirror[2], row_top, 14.7)                                     # n1 crosses the bar uncontacted

    for outer, gate in ((dummy[0], dgates[0]), (dummy[6], dgates[5])):  # dummy gates to both ties
        s.strip(outer, 0.5, 15.8)
        s.bar(min(outer - 0.2, gate - 1.0), max(outer + 0.2, gate + 1.0), row_bar, [outer])

    # n1 over the M6 gate bar to the XM4 drain
    s.track(yn1, gates[1] - 0.2, mirror[2] + 0.2, width=0.5)
    for x in drains:
        s.via(x, yn1, 1, 2)
    s.via(mirror[2], yn1, 1, 2)
    s.via(x_n1, yn1, 2, 3)

    s.track(3.3, drains[0] - 0.2, drains[-1] + 0.2)                      # M6 drains
    for x in drains:
        s.via(x, 3.3, 1, 2)
    s.via(strips[7], 3.3, 2, 5, 2, 2)
    s.rect(METAL[5], strips[7] - 1.0, 2.9, strips[7] + 1.0, 17.5)        # straight up to Cc

    s.track(12.0, mirror[0] - 0.2, mirror[4] + 0.2)                      # XM3 drains
    s.via(mirror[0], 12.0, 1, 2)
    s.via(mirror[4], 12.0, 1, 2)
    s.via(x_nm, 12.0, 2, 3)
    s.via(replica, 8.0, 1, 3)

    # COMPENSATION CAP
    # bottom plate out faces M6, top plate x leaves on the right towards XMZ
    s.put("cmim", cap_x, cap_y, w="34.6u", l="34.6u")
    s.rect(METAL[5], 35.5, 17.5, 44.5, 18.5)                              # out to XMPD3
    s.rect(METAL[5], 1.5, 52.5, 2.5, 53.76)                               # out to its stub
    s.via(2.0, 53.45, 2, 5, 2, 2)
    s.rect(METAL[6], 34.0, 23.95, 38.9, 26.05)
    s.put("via_stack", 37.85, 25.0, b_layer="Metal2", t_layer="TopMetal1",
          vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)

    # RZ DEVICE AND REPLICA
    # XMZ right beside Cc for a short x, XMR next to it in the same orientation
    s.put("ptap1", 36.3, 17.3, w="1u", l="35.5u")                         # tie and vss spine
    s.rect(METAL[1], 36.33, 16.0, 37.27, 53.0)
    zs, zg = s.fingers(nmos, 39.4, 18.5, 14.0, 1.0, 1)                    # x | XMZ | n1
    rs, rg = s.fingers(nmos, 42.1, 28.5, 4.0, 1.0, 1)                     # rzg | XMR | nr
    s.rect(TGO, 39.1, 17.98, 44.1, 33.4)
    s.strip(zs[0], 18.5, 32.5)
    s.strip(zs[1], 18.5, 32.5)
    s.strip(rs[0], 28.5, 33.0)
    s.strip(rs[1], 28.5, 32.5)
    yrz = s.bar(zg[0] - 0.5, rg[0] + 0.5, 32.68, [zg[0], rs[0], rg[0]], m1=[(zg[0], rg[0])])
    s.via(rs[0], yrz, 1, 3)

    s.via(zs[0], 25.0, 1, 2)                                              # x
    s.track(25.0, 37.5, zs[0] + 0.2, width=0.4)
    s.via(zs[1], 20.0, 1, 2)                                              # n1
    s.track(20.0, zs[1] - 0.2, x_n1 + 0.2, width=0.4)
    s.via(x_n1, 20.0, 2, 3)
    s.via(rs[1], 30.5, 1, 2)                                              # nr from M6R
    s.track(30.5, replica - 0.25, rs[1] + 0.2, width=0.4)
    s.via(replica, 30.5, 2, 3)
    s.strip(replica, 8.0, 30.7, layer=3, width=TRUNK)

    # POWER-DOWN SWITCHES
    # on the upper tie, right under the n1 and nm trunks
    ps3, pg3 = s.fingers(nmos, 44.0, 17.5, 1.0, 0.45, 1)                  # out | XMPD3 | vss
    ps, pg = s.fingers(nmos, x_n1 - 0.15, 18.0, 0.5, 0.45, 2)             # n1 | XMPD1 | vss | XMPD2 | nm
    s.rect(TGO, 43.7, 16.98, 49.1, 19.4)
    s.strip(ps3[0], 17.5, 18.5)
    s.strip(ps3[1], 16.0, 18.5)
    s.strip(ps[1], 16.0, 18.5)
    s.strip(ps[0], 18.0, 18.5)
    s.strip(ps[2], 18.0, 18.5)
    yenb = s.bar(pg3[0] - 0.225, pg[1] + 0.225, 18.68, [x_enb])
    s.via(x_enb, yenb, 1, 3)
    s.via(ps3[0], 18.0, 1, 5, 2, 2)
    s.via(ps[0], 18.25, 1, 3)
    s.via(ps[2], 18.25, 1, 3)

    # INPUT PAIR
    # AABBBBAA over BBAAAABB gives both halves one centroid; gate bars face the channel between the rows
    order = {pair_low: "BBAAAABB", pair_high: "AABBBBAA"}
    drain = {"A": "n1", "B": "nm"}
    straps = {pair_low: {"tail": 32.4, "n1": 35.3, "nm": 38.2},
              pair_high: {"tail": 43.6, "n1": 46.5, "nm": 49.4}}
    line = {"A": 40.4, "B": 41.4}                                         # inp and inn in the channel
    trunk = {"tail": x_tail, "n1": x_n1, "nm": x_nm, "A": x_inp, "B": x_inn}
    for y in (pair_low, pair_high):
        pstrips, pgates = s.fingers(pmos, pair_x, y, 8.0, 1.0, 8)
        s.rect(PSD, 49.82, y - 0.4, 66.12, y + 8.4)                       # one implant with the dummies
        nets = ["tail" if i % 2 == 0 else drain[order[y][i - 1]] for i in range(9)]
        for x, net in zip(pstrips, nets):
            s.strip(x, y, y + 8.0)
            s.via(x, straps[y][net], 1, 2)
        for net, ys in straps[y].items():
            xs = [x for x, n in zip(pstrips, nets) if n == net] + [trunk[net]]
            s.track(ys, min(xs) - 0.25, max(xs) + 0.25)
            s.via(trunk[net], ys, 2, 3)

        # each bar drops a Metal1 stub to its own line, the two rows at different x
        ybar = y + 8.18 if y == pair_low else y - 0.18 - BAR
        for first, last in ((0, 1), (2, 5), (6, 7)):
            group = pgates[first:last + 1]
            yc = s.bar(group[0] - 0.5, group[-1] + 0.5, ybar, group, m1=[(group[0], group[-1])])
            if first == 0:
                xs = group[0] if y == pair_high else group[-1]
            elif last == 7:
                xs = group[-1] if y == pair_high else group[0]
            else:
                xs = group[1] if y == pair_high else group[2]
            yl = line[order[y][first]]
            s.strip(xs, min(yc, yl) - 0.25, max(yc, yl) + 0.25)
            s.via(xs, yl, 1, 2)

        # dummies abutted at the finger pitch, each sharing the end tail strip, gate and far strip on vdd
        for x0 in (pair_x - 1.38, pair_x + 8 * 1.38):
            ds, dg = s.fingers(pmos, x0, y, 8.0, 1.0, 1)
            outer = ds[0] if x0 < pair_x else ds[1]
            s.bar(min(outer - 0.2, dg[0] - 0.5), max(outer + 0.2, dg[0] + 0.5), ybar, [outer])
            s.strip(outer, 30.0, 52.5)

    for net, yl in line.items():
        s.track(yl, pair_x, trunk[net] + 0.25, width=0.4)
        s.via(trunk[net], yl, 2, 3)
    s.strip(x_n1, 14.2, 46.75, layer=3, width=TRUNK)
    s.strip(x_nm, 11.75, 49.65, layer=3, width=TRUNK)

    s.put("ntap1", 49.7, 29.4, w="16.9u", l="1u")                         # well ties on both sides
    s.put("ntap1", 49.7, 52.0, w="16.9u", l="1u")
    s.rect(METAL[1], 49.7, 29.43, 66.6, 30.37)
    s.rect(METAL[1], 49.7, 52.03, 66.6, 52.97)
    s.rect(NWELL, 49.0, 28.7, 67.3, 53.7)
    s.rect(TGO, 49.0, 28.7, 67.3, 53.7)

    # JOIN EDGE
    stubs = {"out": (2.0, 1.0, 53.1), "vss": (37.5, 4.0, 53.0), "rzg": (x_rzg, 1.0, 53.3),
             "enb": (x_enb, 1.0, 53.3), "vdd": (57.5, 4.0, 52.2), "tail": (x_tail, 1.0, 53.3),
             "inp": (x_inp, 1.0, 53.3), "inn": (x_inn, 1.0, 53.3)}
    reach = {"rzg": yrz, "enb": yenb, "tail": straps[pair_low]["tail"], "inp": line["A"],
             "inn": line["B"]}
    for net, bottom in reach.items():
        s.strip(stubs[net][0], bottom - 0.2, via_edge + 0.2, layer=3, width=TRUNK)
        s.via(stubs[net][0], via_edge, 2, 3)
    s.rect(METAL[1], 35.5, 53.0, 39.5, 54.2)
    for column in range(8):
        s.via(35.8 + column * 0.49, 53.6, 1, 2)                           # vss from its spine
        s.via(55.8 + column * 0.49, 52.5, 1, 2)                           # vdd from the well tie
    ports = {}
    for net, (x, width, bottom) in stubs.items():
        s.rect(METAL[2], x - width / 2, bottom, x + width / 2, edge)
        ports[net] = [pya.DBox(x - width / 2, bottom, x + width / 2, edge).to_itype(layout.dbu)]

    # origin at the lower left corner
    corner = s.cell.bbox().p1
    s.cell.transform(pya.Trans(-corner.x, -corner.y))
    ports = {net: [box.moved(-corner.x, -corner.y) for box in boxes] for net, boxes in ports.items()}
    return s.cell, ports


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout)
    top = layout.create_cell("core_amp_top")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    for net, boxes in ports.items():
        for box in boxes:
            top.shapes(layout.layer(10, 0)).insert(box)
            top.shapes(layout.layer(10, 2)).insert(box)
            top.shapes(layout.layer(10, 25)).insert(pya.Text(net, pya.Trans(box.center().to_v())))
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    layout.write(os.path.join(root, "build", "gds", "core_amp_top.gds"))
    box = cell.bbox()
    print(f"core_amp {box.width() * layout.dbu:.2f} x {box.height() * layout.dbu:.2f} um")
    for net, boxes in ports.items():
        print(net, " ".join(f"{b.left * layout.dbu:.2f} to {b.right * layout.dbu:.2f}" for b in boxes))
