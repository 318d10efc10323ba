# Kit rule figures of a layout

import argparse
import sys
import time
from pathlib import Path

import klayout.db as kdb
import numpy as np

# GDS layer and datatype of the drawn layers
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

# LU.b, SG13G2 Layout Rules, section 7.2.2
LUB_LIMIT = 20.0

# Wide-line spacing as (width above, parallel run above, space at least), all in um.
# Metal1 holds M1.e and M1.f (section 5.16), Metal2 to Metal5 hold Mn.e and Mn.f
# (section 5.17), and TopMetal2 holds TM2.bR (section 5.25).
MINOR_METAL = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]
WIDE_RULES = [
    ("Metal1", (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("Metal2", (10, 0), MINOR_METAL),
    ("Metal3", (30, 0), MINOR_METAL),
    ("Metal4", (50, 0), MINOR_METAL),
    ("Metal5", (67, 0), MINOR_METAL),
    ("TopMetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]

# Largest error of the LU.b distance, in um
TOLERANCE = 0.0001


class KitRuleError(ValueError):
    pass


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitRuleError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    if top is not None:
        if not layout.has_cell(top):
            raise KitRuleError(f"{path}: no cell {top}")
        return layout, layout.cell(top)
    tops = layout.top_cells()
    if not tops:
        raise KitRuleError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise KitRuleError(f"{path}: several top cells ({names}), choose one with --top")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def latchup_layers(layout, cell):
    """N+ Activ in PWell and the substrate ties, as derived in section 4.2 of the layout rules."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    pwell_drawn = shapes(layout, cell, PWELL)
    no_pwell = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)

    # Keep N+ where pSD and nSD:block are absent, or where nSD is drawn
    nplus = (activ - (psd + shapes(layout, cell, NSD_BLOCK))) + (activ & shapes(layout, cell, NSD))
    pplus = activ & psd

    # Keep the parts in PWell, which is everything outside NWell and PWell:block plus PWell:drawing
    nplus = (nplus - no_pwell) + (nplus & pwell_drawn)
    ties = ((pplus - no_pwell) + (pplus & pwell_drawn)).merged()
    return (nplus - ties).merged(), ties


def rectangles(region, what):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise KitRuleError(f"{what} has a slanted edge near {polygon.bbox()}, Manhattan shapes only")
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return np.array(boxes, dtype=float).reshape(-1, 4)


def box_distance(x, y, boxes):
    dx = np.maximum(np.maximum(boxes[:, 0] - x[..., None], x[..., None] - boxes[:, 2]), 0.0)
    dy = np.maximum(np.maximum(boxes[:, 1] - y[..., None], y[..., None] - boxes[:, 3]), 0.0)
    return np.hypot(dx, dy)


def farthest_distance(nplus, ties, tolerance):
    """Largest distance from any point of nplus to the nearest tie, in database units.

    The distance to one tie rectangle is convex, so over a cell it peaks at a corner.
    The smallest such corner peak over all ties bounds the cell from above, and the
    nearest-tie distance of every corner bounds the figure from below. Cells are
    halved until no cell can exceed the best corner by more than the tolerance.
    """
    cells = rectangles(nplus, "N+ Activ")
    tie_boxes = rectangles(ties, "the substrate tie")
    best = 0.0
    step = max(1, 500_000 // len(tie_boxes))
    while len(cells):
        kept = []
        for start in range(0, len(cells), step):
            chunk = cells[start:start + step]
            corner_x = chunk[:, [0, 2, 0, 2]]
            corner_y = chunk[:, [1, 1, 3, 3]]
            distance = box_distance(corner_x, corner_y, tie_boxes)
            best = max(best, distance.min(axis=2).max())
            upper = distance.max(axis=1).min(axis=1)
            kept.append(chunk[upper > best + tolerance])
        cells = np.concatenate(kept)

        # Halve every open cell across its longer side
        wide = (cells[:, 2] - cells[:, 0]) >= (cells[:, 3] - cells[:, 1])
        middle_x = (cells[:, 0] + cells[:, 2]) / 2
        middle_y = (cells[:, 1] + cells[:, 3]) / 2
        low, high = cells.copy(), cells.copy()
        low[:, 2] = np.where(wide, middle_x, cells[:, 2])
        low[:, 3] = np.where(wide, cells[:, 3], middle_y)
        high[:, 0] = np.where(wide, middle_x, cells[:, 0])
        high[:, 1] = np.where(wide, cells[:, 1], middle_y)
        cells = np.concatenate([low, high])
    return best


def lub_distance(layout, cell):
    nplus, ties = latchup_layers(layout, cell)
    print(f"LU.b: {nplus.count()} N+ areas in PWell, {ties.count()} substrate ties")
    if nplus.is_empty():
        raise KitRuleError("no N+ Activ in PWell, LU.b cannot be measured")
    if ties.is_empty():
        raise KitRuleError("no substrate tie, LU.b cannot be measured")
    return farthest_distance(nplus, ties, TOLERANCE / layout.dbu) * layout.dbu


def owner_finder(metal):
    polygons = list(metal.each())
    bounds = np.array([(box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in polygons)])

    def owner(point):
        near = np.nonzero((bounds[:, 0] <= point.x) & (point.x <= bounds[:, 2])
                          & (bounds[:, 1] <= point.y) & (point.y <= bounds[:, 3]))[0]
        for index in near:
            if polygons[index].inside(point):
                return int(index)
        raise KitRuleError(f"no shape holds the edge at {point}")

    return owner


def close_pairs(layout, cell, name, layer, rules):
    """Pairs of merged shapes closer than a wide-line rule allows, as index pairs."""
    to_um = layout.dbu
    metal = shapes(layout, cell, layer)
    if metal.is_empty():
        return set()

    # Leave inductors out of the wide TopMetal2 lines, as the note to TM2.bR says
    source = metal - shapes(layout, cell, IND) if name == "TopMetal2" else metal
    owner = owner_finder(metal)
    pairs = set()
    for width, run, space in rules:
        # Open the layer by half the width, so only parts wider than the width stay
        half = round(width / 2 / to_um)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Check without shielding, because each wide part lies on its own line and would
        # shield every pair of wide lines. Add 1 dbu to the run, as the rule asks for more.
        pairs_found = metal.separation_check(wide, round(space / to_um), True, kdb.Region.Projection,
                                             None, round(run / to_um) + 1, None, False)
        for pair in pairs_found.each():
            pairs.add(tuple(sorted((owner(pair.first.p1), owner(pair.second.p1)))))
    return pairs


def wide_spacing_violations(layout, cell):
    total = 0
    for name, layer, rules in WIDE_RULES:
        pairs = close_pairs(layout, cell, name, layer, rules)
        print(f"wide-line spacing on {name}: {len(pairs)} pairs too close")
        total += len(pairs)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kitrules",
                                     description="LU.b distance and wide-line spacing of a GDS layout")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure, by default the only top cell")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        layout, cell = load(args.gds, args.top)
        print(f"measuring {cell.name} in {args.gds}")
        distance = lub_distance(layout, cell)
        violations = wide_spacing_violations(layout, cell)
    except KitRuleError as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 1
    print(f"done in {time.monotonic() - started:.1f} s, LU.b allows {LUB_LIMIT:.0f} um")
    print(f"lub_distance_um = {distance:.3f}")
    print(f"wide_spacing_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
