import pya

LIBRARY = "SG13_dev"
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "thickox": (44, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topmetal1": (126, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0),
}
METAL = {level: LAYERS[f"metal{level}"] for level in range(1, 6)} | {6: LAYERS["topmetal1"]}

STRIP = 0.30                               # widened source and drain strips
BAR = 0.50                                 # poly gate bar

# VIA STACKS, VIA1 TO VIA4
CUT, CUT_PITCH, PAD = 0.19, 0.41, 0.40


def rect(cell, layer, x1, y1, x2, y2):
    """Box in um on a (layer, datatype) pair."""
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(cell.layout().layer(*layer)).insert(box)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """Cut array centred on x, y from Metal<bottom> to Metal<top>, with a pad on every metal between."""
    wide = max(PAD, (columns - 1) * CUT_PITCH + CUT + 0.1)
    tall = max(PAD, (rows - 1) * CUT_PITCH + CUT + 0.1)
    for level in range(bottom, top + 1):
        rect(cell, LAYERS[f"metal{level}"], x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)
    for level in range(bottom, top):
        for column in range(columns):
            for row in range(rows):
                cx = x + (column - (columns - 1) / 2) * CUT_PITCH
                cy = y + (row - (rows - 1) / 2) * CUT_PITCH
                rect(cell, LAYERS[f"via{level}"], cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)


# CELL DRAWING IN UM
class Sheet:
    """Shapes and PCell instances of one cell, placed in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pcells = {}

    def rect(self, layer, x1, y1, x2, y2):
        rect(self.cell, layer, x1, y1, x2, y2)

    def put(self, pcell, x, y, **params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(pcell, LIBRARY, params)
        self.cell.insert(pya.DCellInstArray(self.pcells[key].cell_index(), pya.DTrans(x, y)))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        via(self.cell, x, y, bottom, top, columns, rows)

    def strip(self, x, y1, y2, layer=1, width=STRIP):
        self.rect(METAL[layer], x - width / 2, y1, x + width / 2, y2)

    def track(self, y, x1, x2, layer=2, width=0.6):
        self.rect(METAL[layer], x1, y - width / 2, x2, y + width / 2)

    def fingers(self, pcell, x, y, w, l, count):
        """Single-finger PCells that share their inner strips; returns the strip and gate x."""
        pitch = l + 0.38
        for i in range(count):
            self.put(pcell, x + i * pitch, y, w=f"{w}u", l=f"{l}u", ng=1)
        strips = [x + 0.15 + i * pitch for i in range(count + 1)]
        gates = [x + 0.34 + l / 2 + i * pitch for i in range(count)]
        return strips, gates

    def bar(self, x1, x2, y, contacts, m1=None):
        """Poly bar from y up with contacts; Metal1 over each contact, or over the spans in m1."""
        yc = y + BAR / 2
        self.rect(LAYERS["poly"], x1, y, x2, y + BAR)
        for x in contacts:
            self.rect(LAYERS["cont"], x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
        for left, right in m1 if m1 is not None else [(x, x) for x in contacts]:
            self.rect(METAL[1], left - 0.15, yc - 0.15, right + 0.15, yc + 0.15)
        return yc
