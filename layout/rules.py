import argparse
import math
import os
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (60, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
LATCHUP_REACH = 20.0
CIRCLE_POINTS = 256

# name, layer, space, width over, parallel run over (um)
SPACING = [("m1_e", "Metal1", 0.22, 0.3, 1.0), ("m1_f", "Metal1", 0.6, 10.0, 10.0)]
for number in (2, 3, 4, 5):
    SPACING += [(f"m{number}_e", f"Metal{number}", 0.24, 0.39, 1.0),
                (f"m{number}_f", f"Metal{number}", 0.6, 10.0, 10.0)]
SPACING.append(("tm2_br", "TopMetal2", 5.0, 5.0, 50.0))


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}") from error
    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def grown(region, distance):
    """Region grown by a round brush, a polygon inscribed in the circle."""
    if distance <= 0:
        return region.dup()
    points = [db.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(distance * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return region.minkowski_sum(db.Polygon(points))


def latchup(layout, cell):
    """LU.b: N+ Activ outside n-wells against substrate ties, with the kit deck's layers."""
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError(f"{cell.name}: no Activ {ACTIV[0]}/{ACTIV[1]}, so LU.b can't be measured")
    psd = shapes(layout, cell, PSD)
    digisub = shapes(layout, cell, DIGISUB)
    pwell = (db.Region(cell.bbox()) - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL)
             - (digisub - digisub.sized(-1)))
    nplus = ((activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell).merged()
    ties = activ & psd & pwell
    if nplus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return nplus.count(), math.inf

    # every part of the N+ must be reached, where the kit's deck passes an area that the tie only touches
    reach = round(LATCHUP_REACH / layout.dbu)
    violations = nplus.interacting(nplus - grown(ties, reach)).count()

    # worst distance by bisection, to one database unit
    low, high = 0, int(math.hypot(cell.bbox().width(), cell.bbox().height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return violations, high * layout.dbu


def wide_spacing(layout, cell, layer, space, width, run):
    """Gaps beside lines wider than width, counted where the parallel run passes run."""
    metal = shapes(layout, cell, METALS[layer]).merged()
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    bar = round(space / layout.dbu)
    # unshielded, because a wide line's own edge would otherwise hide its wide neighbour
    pairs = metal.separation_check(wide, 2 * bar, False, db.Metrics.Euclidian, None,
                                   round(run / layout.dbu) + 1, None, False)
    # metal against wide finds each pair of wide lines twice, once from either side
    gaps = {}
    for pair in pairs.each():
        key = frozenset(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
                        for edge in (pair.first, pair.second))
        gaps[key] = min(gaps.get(key, math.inf), pair.distance())
    violations = sum(1 for gap in gaps.values() if gap < bar)

    # only gaps under twice the bar are searched, so that is the figure when none is found
    smallest = min(gaps.values(), default=2 * bar)
    return violations, smallest * layout.dbu


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    violations, worst = latchup(layout, cell)
    if all(shapes(layout, cell, spec).is_empty() for spec in METALS.values()):
        raise RuleError(f"{cell.name}: no shapes on Metal1 to Metal5 or TopMetal2")
    figures, broken = [], []
    figures += [("lu_b_violations", violations), ("lu_b_worst_um", worst)]
    if violations:
        broken.append("lu_b")
    for name, layer, space, width, run in SPACING:
        violations, smallest = wide_spacing(layout, cell, layer, space, width, run)
        figures += [(f"{name}_violations", violations), (f"{name}_min_gap_um", smallest)]
        if violations:
            broken.append(name)
    return figures, broken


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b and wide-metal spacing on a GDS. Exits 1 when a rule is broken and 2 when the check can't run.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        figures, broken = measure(args.gds, args.cell)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    if broken:
        print(f"broken: {' '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
