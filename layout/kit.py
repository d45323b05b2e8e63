import pya

LIBRARY = "SG13_dev"
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "thickox": (44, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topmetal1": (126, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0),
}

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
