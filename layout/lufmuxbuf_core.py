import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core_amp  # noqa: E402
import core_bias  # noqa: E402

OUTPUT = os.environ.get("CORE_GDS", "build/gds/lufmuxbuf_core.gds")
UM = 1000

METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
METAL4 = (50, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)

# CHANNEL GEOMETRY
# Amplifier stubs rise on Metal2 and bias stubs fall on Metal4 to one Metal3 track a net, so stubs of
# the two regions never meet whatever their x. A bias stub lands on Metal3 in the channel's top gap.
GAP = 2 * UM
LANDING = 1 * UM
TRACK_SPACE = 1 * UM
SIGNAL_TRACK = 1 * UM
POWER_TRACK = 4 * UM
POWER_NETS = ("vdd", "vss")
SHARED_NETS = ("tail", "out", "rzg", "enb", "vdd", "vss")
PINS_ON_TRACKS = ("out", "vdd", "vss")
PINS_ON_STUBS = ("inp", "inn", "ibias", "en", "lp")

# Via2 arrays keep 0.29 um between cuts, the space that arrays of over 3 x 3 need.
CUT = 190
CUT_SPACE = 290
CUT_MARGIN = 100


class LayoutError(Exception):
    pass


def layer(layout, pair):
    return layout.layer(*pair)


def via_array(cell, layout, box, cut_layer):
    columns = max(1, (box.width() - 2 * CUT_MARGIN + CUT_SPACE) // (CUT + CUT_SPACE))
    rows = max(1, (box.height() - 2 * CUT_MARGIN + CUT_SPACE) // (CUT + CUT_SPACE))
    span_x = columns * CUT + (columns - 1) * CUT_SPACE
    span_y = rows * CUT + (rows - 1) * CUT_SPACE
    left = box.center().x - span_x // 2
    bottom = box.center().y - span_y // 2
    shapes = cell.shapes(layer(layout, cut_layer))
    for column in range(columns):
        for row in range(rows):
            x = left + column * (CUT + CUT_SPACE)
            y = bottom + row * (CUT + CUT_SPACE)
            shapes.insert(pya.Box(x, y, x + CUT, y + CUT))


def pin(cell, layout, box, name, drawing, pin_layer, text_layer):
    cell.shapes(layer(layout, drawing)).insert(box)
    cell.shapes(layer(layout, pin_layer)).insert(box)
    cell.shapes(layer(layout, text_layer)).insert(pya.Text(name, pya.Trans(box.center().x, box.center().y)))


def moved(boxes, dx, dy):
    return [box.moved(dx, dy) for box in boxes]


def track_width(net):
    return POWER_TRACK if net in POWER_NETS else SIGNAL_TRACK


def port_layers(net):
    """Drawing, pin and text layers of a port of the core."""
    if net in PINS_ON_TRACKS:
        return METAL3, METAL3_PIN, METAL3_TEXT
    return METAL2, METAL2_PIN, METAL2_TEXT


def draw(layout):
    top = layout.create_cell("lufmuxbuf_core")

    # REGIONS
    amp, amp_ports = core_amp.draw(layout)
    bias, bias_ports = core_bias.draw(layout)
    for net in SHARED_NETS:
        if not amp_ports.get(net) or not bias_ports.get(net):
            raise LayoutError(f"channel: net {net} has no stub in one region")

    amp_top = amp.bbox().top
    bias_shift = (amp.bbox().width() - bias.bbox().width()) // 2
    channel = GAP * 2 + sum(track_width(net) for net in SHARED_NETS) + TRACK_SPACE * (len(SHARED_NETS) - 1)
    bias_bottom = amp_top + channel
    bias_ports = {net: moved(boxes, bias_shift, bias_bottom) for net, boxes in bias_ports.items()}

    top.insert(pya.CellInstArray(amp.cell_index(), pya.Trans(0, 0)))
    top.insert(pya.CellInstArray(bias.cell_index(), pya.Trans(bias_shift, bias_bottom)))

    # CHANNEL
    metal2 = top.shapes(layer(layout, METAL2))
    metal3 = top.shapes(layer(layout, METAL3))
    metal4 = top.shapes(layer(layout, METAL4))
    ports = {}
    y = amp_top + GAP
    for net in SHARED_NETS:
        width = track_width(net)
        stubs = amp_ports[net] + bias_ports[net]
        track = pya.Box(min(box.left for box in stubs), y, max(box.right for box in stubs), y + width)
        metal3.insert(track)
        for box in amp_ports[net]:
            metal2.insert(pya.Box(box.left, amp_top, box.right, y + width))
            via_array(top, layout, pya.Box(box.left, y, box.right, y + width), VIA2)
        for box in bias_ports[net]:
            landing = pya.Box(box.left, bias_bottom - LANDING, box.right, bias_bottom)
            metal2.insert(landing)
            metal3.insert(landing)
            via_array(top, layout, landing, VIA2)
            via_array(top, layout, landing, VIA3)
            metal4.insert(pya.Box(box.left, y, box.right, bias_bottom))
            via_array(top, layout, pya.Box(box.left, y, box.right, y + width), VIA3)
        if net in PINS_ON_TRACKS:
            ports[net] = [track]
        y += width + TRACK_SPACE

    # PORTS
    for net in PINS_ON_STUBS:
        boxes = amp_ports.get(net) or bias_ports.get(net)
        if not boxes:
            raise LayoutError(f"ports: net {net} has no stub")
        ports[net] = [boxes[0]]
    return top, ports


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    top, ports = draw(layout)

    # PINS
    # labelled here and not in draw, so that the macro holds the core without labels
    for net, boxes in ports.items():
        pin(top, layout, boxes[0], net, *port_layers(net))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"lufmuxbuf_core: {box.width():.2f} x {box.height():.2f} um, written to {OUTPUT}")


if __name__ == "__main__":
    main()
