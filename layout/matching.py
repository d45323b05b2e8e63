import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV, POLY = (1, 0), (5, 0)
TOLERANCE = 0.005                          # um


@dataclass(frozen=True)
class Group:
    name: str
    cell: str
    box: tuple                             # x1, y1, x2, y2 in um, in the cell's own frame
    fingers: int                           # every finger of the group, dummies included
    width: float
    length: float


# MATCHED GROUPS
# Each group's end fingers are its dummies. The bias entries follow layout/core_bias.py and must be
# redrawn here whenever that region moves.
GROUPS = [
    Group("M6 row: dummy, M6, M6R, dummy", "core_amp", (2.5, 1.5, 41.7, 14.5), 16, 12.0, 2.0),
    Group("mirror XM3 and XM4 between dummies", "core_amp", (41.7, 1.5, 57.5, 14.5), 6, 12.0, 2.0),
    Group("input pair, lower row", "core_amp", (49.5, 30.5, 67.0, 40.0), 10, 8.0, 1.0),
    Group("input pair, upper row", "core_amp", (49.5, 42.0, 67.0, 51.0), 10, 8.0, 1.0),
    Group("NMOS reference mirror XMN1 and XMN2", "core_bias", (34.5, 14.0, 60.0, 19.0), 10, 4.0, 2.0),
    Group("low-power reference units XMN1A to XMN1C", "core_bias", (34.5, 21.5, 72.0, 26.5), 14, 4.0, 2.0),
    Group("PMOS current-source array, row A", "core_bias", (1.5, 41.0, 65.0, 46.7), 26, 5.0, 2.0),
    Group("PMOS current-source array, row B", "core_bias", (1.5, 49.6, 65.0, 55.3), 26, 5.0, 2.0),
    Group("PMOS current-source array, row C", "core_bias", (1.5, 58.2, 65.0, 63.9), 26, 5.0, 2.0),
]


class MatchingError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise MatchingError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MatchingError(f"{path}: unreadable: {error}") from error
    return layout


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()


def check_group(layout, group):
    """Problems of one group, an empty list when its fingers and dummies share one active at one pitch."""
    if not layout.has_cell(group.cell):
        raise MatchingError(f"no cell {group.cell} for {group.name}")
    cell = layout.cell(group.cell)
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    channels = activ & region(layout, cell, POLY)
    window = db.Region(db.DBox(*group.box).to_itype(dbu))
    found = sorted((polygon.bbox().to_dtype(dbu) for polygon in (channels & window).each()),
                   key=lambda box: box.left)
    inside = list(channels.inside(window).each())

    problems = []
    if len(found) != group.fingers:
        return [f"{len(found)} fingers in the window, expected {group.fingers}"]
    if len(inside) != len(found):
        problems.append("a finger crosses the window's edge")
    for box in found:
        if abs(box.height() - group.width) > TOLERANCE or abs(box.width() - group.length) > TOLERANCE:
            problems.append(f"finger at x {box.left:.3f} is {box.height():.3f} x {box.width():.3f} um, "
                            f"expected W {group.width} L {group.length}")
    pitches = [b.left - a.left for a, b in zip(found, found[1:])]
    if pitches and max(pitches) - min(pitches) > TOLERANCE:
        problems.append(f"fingers not at one pitch ({min(pitches):.3f} to {max(pitches):.3f} um)")

    centres = [box.to_itype(dbu).center() for box in found]
    islands = [polygon for polygon in activ.each() if any(polygon.inside(point) for point in centres)]
    if len(islands) != 1:
        problems.append(f"fingers on {len(islands)} separate active shapes")
    else:
        holds = [polygon for polygon in channels.each() if islands[0].inside(polygon.bbox().center())]
        if len(holds) != group.fingers:
            problems.append(f"the group's active holds {len(holds)} fingers, expected {group.fingers}")
        spans = islands[0].bbox().to_dtype(dbu)
        reach = pitches[0] - group.length if pitches else 1.0
        if found[0].left - spans.left > reach + TOLERANCE or spans.right - found[-1].right > reach + TOLERANCE:
            problems.append("the active runs on past an end finger, so the end is not a dummy")
    return problems


def check(path, groups=GROUPS):
    layout = load(path)
    return [(group, check_group(layout, group)) for group in groups]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fingers and dummies of each matched group on one continuous active. Exits 1 on a "
                    "broken group and 2 when the check can't run.")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds)
    except MatchingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    broken = 0
    for group, problems in results:
        print(f"{group.name}: {'ok' if not problems else '; '.join(problems)}")
        broken += bool(problems)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
