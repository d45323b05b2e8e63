from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
MACRO_GDS = ROOT / "build" / "gds" / "lufmuxbuf.gds"
METALS = {2: 10, 3: 30, 4: 50}
LABELLED = (8, 10, 30, 50, 67, 126, 134)

# edge and metal of every pin, as doc/layout.md gives them
PINS = {f"in{index}": ("east", 2) for index in range(4)}
PINS |= {f"sel{index}": ("north", 3) for index in range(4)}
PINS |= {"en": ("north", 3), "lp": ("north", 4), "out": ("west", 3), "ibias": ("west", 4),
         "vdd": ("south", 4), "vss": ("south", 4)}


def macro():
    assert MACRO_GDS.is_file(), f"{MACRO_GDS} missing: run make layout"
    layout = db.Layout()
    layout.read(str(MACRO_GDS))
    assert layout.has_cell("lufmuxbuf"), "no cell lufmuxbuf"
    return layout, layout.cell("lufmuxbuf")


def labelled_pins(layout, top):
    pins = {}
    for level, number in METALS.items():
        boxes = db.Region(top.shapes(layout.layer(number, 2)))
        drawn = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        for text in top.shapes(layout.layer(number, 25)).each():
            point = db.Point(text.text.x, text.text.y)
            [pin] = [box for box in boxes.each() if box.inside(point)]
            assert (db.Region(pin) - drawn).is_empty(), f"{text.text.string}: pin box off its metal"
            assert text.text.string not in pins, f"{text.text.string} labelled twice"
            pins[text.text.string] = (level, pin.bbox())
    return pins


def test_every_pin_on_its_edge_and_metal():
    layout, top = macro()
    outline = top.bbox()
    assert (outline.left, outline.bottom) == (0, 0)
    pins = labelled_pins(layout, top)
    assert sorted(pins) == sorted(PINS)
    sides = {"east": lambda box: box.right == outline.right, "west": lambda box: box.left == outline.left,
             "north": lambda box: box.top == outline.top, "south": lambda box: box.bottom == outline.bottom}
    for name, (edge, level) in PINS.items():
        found, box = pins[name]
        assert found == level, f"{name} on Metal{found}, not Metal{level}"
        assert sides[edge](box), f"{name} at {box} is not on the {edge} edge"


def test_no_inner_net_labelled():
    layout, top = macro()
    texts = []
    for number in LABELLED:
        index = layout.find_layer(number, 25)
        if index is not None:
            texts += [shape.text.string for shape in top.shapes(index).each(db.Shapes.STexts)]
        for datatype in (0, 2):
            index = layout.find_layer(number, datatype)
            if index is not None:
                assert not list(top.shapes(index).each(db.Shapes.STexts)), f"text on {number}/{datatype}"
    assert sorted(texts) == sorted(PINS)
