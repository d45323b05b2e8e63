import argparse
import os
import sys

import klayout.db as db

# LEF name, drawing, pin and text layers, and the spacing that closes gaps in the obstruction
METALS = [
    ("Metal1", (8, 0), (8, 2), (8, 25), 0.18),
    ("Metal2", (10, 0), (10, 2), (10, 25), 0.21),
    ("Metal3", (30, 0), (30, 2), (30, 25), 0.21),
    ("Metal4", (50, 0), (50, 2), (50, 25), 0.21),
    ("Metal5", (67, 0), (67, 2), (67, 25), 0.21),
    ("TopMetal1", (126, 0), (126, 2), (126, 25), 1.64),
    ("TopMetal2", (134, 0), (134, 2), (134, 25), 2.0),
]

# direction and use of every pin, in the order of the schematic's ports
PINS = {
    "in0": ("INPUT", "ANALOG"), "in1": ("INPUT", "ANALOG"), "in2": ("INPUT", "ANALOG"), "in3": ("INPUT", "ANALOG"),
    "sel0": ("INPUT", "SIGNAL"), "sel1": ("INPUT", "SIGNAL"), "sel2": ("INPUT", "SIGNAL"), "sel3": ("INPUT", "SIGNAL"),
    "en": ("INPUT", "SIGNAL"), "lp": ("INPUT", "SIGNAL"), "ibias": ("INPUT", "ANALOG"), "out": ("OUTPUT", "ANALOG"),
    "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
}
HEADER = "# Written by make lef (layout/lef.py on build/gds/lufmuxbuf.gds); do not edit."


class AbstractError(Exception):
    pass


def um(value, dbu):
    return f"{value * dbu:.3f}"


def rect(box, dbu):
    return f"RECT {um(box.left, dbu)} {um(box.bottom, dbu)} {um(box.right, dbu)} {um(box.top, dbu)} ;"


def load(path, cell_name):
    if not os.path.isfile(path):
        raise AbstractError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise AbstractError(f"{path}: unreadable: {error}") from error
    if not layout.has_cell(cell_name):
        raise AbstractError(f"{path}: no cell {cell_name}")
    return layout, layout.cell(cell_name)


def region(layout, cell, pair, deep=True):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)) if deep else db.Region(cell.shapes(index))


def pins(layout, cell):
    """{pin: [(LEF layer, box)]} from the pin boxes of the top cell and the texts inside them."""
    found = {}
    for name, drawing, pin, text, _ in METALS:
        boxes = list(region(layout, cell, pin, deep=False).each())
        index = layout.find_layer(*text)
        texts = [] if index is None else list(cell.shapes(index).each(db.Shapes.STexts))
        for shape in texts:
            label, point = shape.text_string, db.Point(shape.text_pos.x, shape.text_pos.y)
            inside = [box for box in boxes if box.bbox().contains(point)]
            if len(inside) != 1:
                raise AbstractError(f"text {label} on {name} lies in {len(inside)} pin boxes")
            if label not in PINS:
                raise AbstractError(f"text {label} on {name} names no pin of the macro")
            box = inside[0].bbox()
            if not (region(layout, cell, drawing) & db.Region(box)).area() == box.area():
                raise AbstractError(f"pin {label} on {name} is not wholly on drawn metal")
            found.setdefault(label, []).append((name, box))
        labelled = {box.bbox().to_s() for box in boxes if any(box.bbox().contains(
            db.Point(shape.text_pos.x, shape.text_pos.y)) for shape in texts)}
        if bare := [box for box in boxes if box.bbox().to_s() not in labelled]:
            raise AbstractError(f"{len(bare)} pin boxes on {name} have no text, the first at {bare[0].bbox()}")
    if missing := [name for name in PINS if name not in found]:
        raise AbstractError(f"no pin box for {', '.join(missing)}")
    return found


def obstructions(layout, cell, found):
    """{LEF layer: rectangles} over all metal but the pin boxes, gaps under the spacing closed."""
    blocked = {}
    for name, drawing, _, _, space in METALS:
        metal = region(layout, cell, drawing).merged()
        half = round(space / 2 / layout.dbu)
        closed = metal.sized(half).sized(-half) | metal
        closed -= db.Region([box for pins_of in found.values() for layer, box in pins_of if layer == name])
        closed = closed.merged()
        if closed.is_empty():
            continue
        pieces = list(closed.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())
        if any(not piece.is_box() for piece in pieces):
            raise AbstractError(f"{name}: metal that is not Manhattan")
        blocked[name] = sorted((piece.bbox() for piece in pieces), key=lambda box: (box.bottom, box.left, box.top, box.right))
    return blocked


def write(layout, cell, path):
    found = pins(layout, cell)
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise AbstractError(f"{cell.name}: origin is not at the lower left corner ({box.p1})")
    dbu = layout.dbu
    lines = [HEADER, "VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {um(box.width(), dbu)} BY {um(box.height(), dbu)} ;"]
    for name, (direction, use) in PINS.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, pin_box in sorted(found[name], key=lambda item: (item[0], item[1].bottom, item[1].left)):
            lines += [f"      LAYER {layer} ;", f"        {rect(pin_box, dbu)}"]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for layer, boxes in obstructions(layout, cell, found).items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {rect(one, dbu)}" for one in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return len(found), box.width() * dbu, box.height() * dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEF abstract of the drawn macro: pins from its labelled pin boxes, OBS over all other metal.")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--cell", default="lufmuxbuf")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
        count, width, height = write(layout, cell, args.lef)
    except AbstractError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{args.lef}: MACRO {args.cell}, {width:.3f} x {height:.3f} um, {count} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
