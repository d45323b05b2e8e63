import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import lufmuxbuf_channel as channel  # noqa: E402
import lufmuxbuf_core as core  # noqa: E402

OUTPUT = os.environ.get("TOP_GDS", "build/gds/lufmuxbuf.gds")
METAL = kit.METAL
PIN, TEXT = 2, 25

# FLOORPLAN IN UM
# core at the origin, then eastwards the supply lane, the channel column and the select tracks
GAP = 1.0                                  # between blocks, straps and tracks
STRAP = 4.0                                # vdd and vss straps on Metal4, down to the south edge
COLUMN_Y = 34.19                           # ch0's bottom, so that the bus tap meets ch1 between its rails
BUS_TAP = 1.0                              # Metal3 from the column's bus bar to inp
SELECT = 0.6                               # Metal3 select and enable tracks
SELECT_PITCH = 1.6
ORDER = ("en", "sel0", "sel1", "sel2", "sel3")   # tracks from the column eastwards
PIN_LENGTH = 1.0                           # pin box along a track at the edge
TIE_BOTTOM, TIE_TOP = 2.0, 30.0            # tie rows under the straps, below the column
TIE_VIA_PITCH = 4.0


class LayoutError(Exception):
    pass


def box_um(box, dbu):
    return box.to_dtype(dbu)


def joined(boxes):
    """Rails of neighbouring cells that touch, as one box each."""
    rails = []
    for box in sorted(boxes, key=lambda box: box.bottom):
        if rails and box.bottom <= rails[-1].top + 1e-6:
            rails[-1] = rails[-1] + box
        else:
            rails.append(box)
    return rails


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    dbu = layout.dbu
    top = kit.Sheet(layout, "lufmuxbuf")

    # BLOCKS
    core_cell, core_ports = core.draw(layout)
    channel_cell, channel_ports = channel.draw(layout)
    core_box = core_cell.dbbox()
    if abs(core_box.left) > 1e-6 or abs(core_box.bottom) > 1e-6:
        raise LayoutError(f"core: origin is not at its lower left corner ({core_box})")
    ports = {net: box_um(boxes[0], dbu) for net, boxes in core_ports.items()}
    cell_box = channel_cell.dbbox()
    width, height = cell_box.width(), cell_box.height()
    top.cell.insert(pya.CellInstArray(core_cell.cell_index(), pya.Trans()))

    x_vdd = core_box.right + GAP                         # vdd strap, west edge
    x_vss = x_vdd + STRAP + GAP                          # vss strap, west edge
    x_column = x_vss + STRAP + GAP
    x_tracks = x_column + width + GAP + SELECT / 2       # first select track, centre
    track_x = {net: x_tracks + index * SELECT_PITCH for index, net in enumerate(ORDER)}
    east = track_x[ORDER[-1]] + SELECT / 2 + GAP
    north = core_box.top

    # CHANNEL COLUMN
    # every other cell mirrored about x, so that neighbours share their vdd or vss rail
    placed = []
    for index in range(4):
        if index % 2 == 0:
            trans = pya.DTrans(x_column, COLUMN_Y + index * height)
        else:
            trans = pya.DTrans(pya.DTrans.M0, pya.DVector(x_column, COLUMN_Y + (index + 1) * height))
        top.cell.insert(pya.DCellInstArray(channel_cell.cell_index(), trans))
        placed.append({net: trans * box_um(boxes[0], dbu) for net, boxes in channel_ports.items()})
    column_bottom, column_top = COLUMN_Y, COLUMN_Y + 4 * height
    rails = {net: joined(cell_ports[net] for cell_ports in placed) for net in ("vdd", "vss")}

    # BUS
    # The cells' Metal3 bars form the bus down the column's west side; one tap runs west into inp.
    inp = ports["inp"]
    tap_y = inp.top - 0.9                  # clear of the Via2 where the core's inp trunk lands
    if not column_bottom + channel.RAIL_VSS < tap_y - BUS_TAP / 2 and tap_y + BUS_TAP / 2 < column_top:
        raise LayoutError("bus: the tap misses the column's bus bar")
    top.rect(METAL[3], inp.left, tap_y - BUS_TAP / 2, x_column + channel.BUS, tap_y + BUS_TAP / 2)
    top.via((inp.left + inp.right) / 2, tap_y, 2, 3, 2, 2)

    # FOLLOWER CLOSED AT THE CORE'S EAST EDGE
    # inn rises on Metal2 to the out track, which runs on to the east edge
    inn, out = ports["inn"], ports["out"]
    top.rect(METAL[2], inn.left, inn.top, inn.right, out.top)
    top.rect(METAL[3], out.right, out.bottom, core_box.right, out.top)
    top.via((inn.left + inn.right) / 2, (out.bottom + out.top) / 2, 2, 3, 2, 2)

    # SUPPLY STRAPS
    # vdd on the west, so that no vss rail of the column passes under it
    vdd, vss = ports["vdd"], ports["vss"]
    top.rect(METAL[3], vdd.right, vdd.bottom, x_vdd + STRAP, vdd.top)
    top.rect(METAL[3], vss.right, vss.bottom, x_vss + STRAP, vss.top)
    core.via_array(top.cell, layout, pya.DBox(x_vdd, vdd.bottom, x_vdd + STRAP, vdd.top).to_itype(dbu), core.VIA3)
    core.via_array(top.cell, layout, pya.DBox(x_vss, vss.bottom, x_vss + STRAP, vss.top).to_itype(dbu), core.VIA3)
    vdd_top = max(box.top for box in rails["vdd"])
    vss_top = max(box.top for box in rails["vss"])
    top.rect(METAL[4], x_vdd, 0, x_vdd + STRAP, max(vdd_top, vdd.top))
    top.rect(METAL[4], x_vss, 0, x_vss + STRAP, max(vss_top, vss.top))
    for net, x in (("vdd", x_vdd), ("vss", x_vss)):
        for rail in rails[net]:
            top.rect(METAL[1], x, rail.bottom, x_column, rail.top)
            top.via(x + STRAP / 2, (rail.bottom + rail.top) / 2, 1, 4, 8, 2)

    # ties under the straps, below the column
    length = TIE_TOP - TIE_BOTTOM
    top.put("ptap1", x_vss + STRAP / 2 - 0.5, TIE_BOTTOM, w="1u", l=f"{length:g}u")
    top.put("ntap1", x_vdd + STRAP / 2 - 0.5, TIE_BOTTOM, w="1u", l=f"{length:g}u")
    count = int(length // TIE_VIA_PITCH)
    for step in range(count):
        y = TIE_BOTTOM + (step + 0.5) * length / count
        for x in (x_vdd, x_vss):
            top.via(x + STRAP / 2, y, 1, 4, 1, 4)

    # SELECT AND ENABLE
    # Metal2 stubs run east from the cells under the Metal3 tracks, which rise to the north edge
    lowest = {net: north for net in ORDER}
    for index, cell_ports in enumerate(placed):
        for net, track in ((f"sel{index}", f"sel{index}"), ("en", "en")):
            box = cell_ports["sel" if net.startswith("sel") else "en"]
            x = track_x[track]
            y = (box.bottom + box.top) / 2
            top.rect(METAL[2], box.right, box.bottom, x + 0.35, box.top)
            top.via(x, y, 2, 3, 2, 1)
            lowest[track] = min(lowest[track], y - 0.2)
    for net, x in track_x.items():
        top.rect(METAL[3], x - SELECT / 2, lowest[net], x + SELECT / 2, north)

    # the core's en joins the column's en track on Metal5
    en = ports["en"]
    en_y = (en.bottom + en.top) / 2
    top.via((en.left + en.right) / 2, en_y, 2, 5, 2, 2)
    top.via(track_x["en"], en_y, 3, 5, 1, 2)
    top.rect(METAL[5], (en.left + en.right) / 2 - 0.35, en_y - 0.5, track_x["en"] + 0.35, en_y + 0.5)
    if en_y - 0.5 < lowest["en"]:
        raise LayoutError("en: the core's join lies below the column's en track")

    # INPUTS
    for index, cell_ports in enumerate(placed):
        box = cell_ports["in"]
        top.rect(METAL[2], box.right, box.bottom, east, box.top)

    # LP AND IBIAS FROM THE CORE'S STUBS
    # lp rises on Metal4 over the bias region to the north edge; ibias runs west on Metal4
    lp, ibias = ports["lp"], ports["ibias"]
    lp_x, lp_y = (lp.left + lp.right) / 2, (lp.bottom + lp.top) / 2
    top.via(lp_x, lp_y, 2, 4, 1, 2)
    top.rect(METAL[4], lp_x - 0.35, lp_y - 0.35, lp_x + 0.35, north)
    ibias_x, ibias_y = (ibias.left + ibias.right) / 2, (ibias.bottom + ibias.top) / 2
    top.via(ibias_x, ibias_y, 2, 4, 2, 2)
    top.rect(METAL[4], 0, ibias_y - 0.5, ibias_x + 0.35, ibias_y + 0.5)

    # out runs on to the west edge
    top.rect(METAL[3], 0, out.bottom, out.left, out.top)

    # PINS
    pins = {"out": (3, pya.DBox(0, out.bottom, PIN_LENGTH, out.top)),
            "ibias": (4, pya.DBox(0, ibias_y - 0.5, PIN_LENGTH, ibias_y + 0.5)),
            "vdd": (4, pya.DBox(x_vdd, 0, x_vdd + STRAP, PIN_LENGTH)),
            "vss": (4, pya.DBox(x_vss, 0, x_vss + STRAP, PIN_LENGTH)),
            "lp": (4, pya.DBox(lp_x - 0.35, north - PIN_LENGTH, lp_x + 0.35, north))}
    for net, x in track_x.items():
        pins[net] = (3, pya.DBox(x - SELECT / 2, north - PIN_LENGTH, x + SELECT / 2, north))
    for index, cell_ports in enumerate(placed):
        box = cell_ports["in"]
        pins[f"in{index}"] = (2, pya.DBox(east - PIN_LENGTH, box.bottom, east, box.top))
    for net, (level, box) in pins.items():
        number = METAL[level][0]
        top.rect(METAL[level], box.left, box.bottom, box.right, box.top)
        top.rect((number, PIN), box.left, box.bottom, box.right, box.top)
        top.cell.shapes(layout.layer(number, TEXT)).insert(pya.DText(net, pya.DTrans(box.center().x, box.center().y)))

    outline = top.cell.dbbox()
    if abs(outline.left) > 1e-6 or abs(outline.bottom) > 1e-6 or abs(outline.right - east) > 1e-6 \
            or abs(outline.top - north) > 1e-6:
        raise LayoutError(f"lufmuxbuf: outline {outline} is not 0,0 to {east:.3f},{north:.3f}")
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"lufmuxbuf: {outline.width():.2f} x {outline.height():.2f} um, written to {OUTPUT}")


if __name__ == "__main__":
    main()
