from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
CHANNEL_GDS = ROOT / "build" / "gds" / "lufmuxbuf_channel.gds"
METALS = {1: 8, 2: 10, 3: 30}
PORTS = {"in": 2, "sel": 2, "en": 2, "bus": 3, "vdd": 1, "vss": 1}


def labelled_ports():
    """Port boxes of the top cell, found under their texts on the pin datatype."""
    assert CHANNEL_GDS.is_file(), f"{CHANNEL_GDS} missing: run make layout"
    layout = db.Layout()
    layout.read(str(CHANNEL_GDS))
    top = layout.cell("lufmuxbuf_channel")
    assert top is not None, "no top cell lufmuxbuf_channel"
    ports = {}
    for level, number in METALS.items():
        pins = db.Region(top.shapes(layout.layer(number, 2)))
        drawn = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        for text in top.shapes(layout.layer(number, 25)).each():
            point = db.Point(text.text.x, text.text.y)
            [pin] = [p for p in pins.each() if p.inside(point)]
            assert (db.Region(pin) - drawn).is_empty(), f"{text.text.string}: pin box off its metal"
            ports[text.text.string] = (level, pin.bbox().to_dtype(layout.dbu))
    return top.dbbox(), ports


def test_every_port_on_its_metal():
    _, ports = labelled_ports()
    assert {net: level for net, (level, _) in ports.items()} == PORTS


def test_ports_on_the_edges_the_column_needs():
    outline, ports = labelled_ports()
    box = {net: found for net, (_, found) in ports.items()}
    assert box["bus"].left == outline.left
    assert box["vss"].bottom == outline.bottom and box["vss"].width() == outline.width()
    assert box["vdd"].top == outline.top and box["vdd"].width() == outline.width()
    heights = [box[net].center().y for net in ("in", "sel", "en")]
    assert all(box[net].right == outline.right for net in ("in", "sel", "en"))
    assert len(set(heights)) == 3
