#!/usr/bin/env python3
"""Our own check of latch-up rule LU.b and the wide-metal spacing rules on SG13G2 layouts."""

import argparse
import math
import sys

import klayout.db as db

# Layers as in the kit's DRC deck
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# Rule values as in the same deck, sections 7.2, 5.16, 5.17 and 5.25
LU_B_DISTANCE = 20.0

# Name: (layer, spacing, wider than, parallel run above), all in um
SPACING_RULES = {
    "M1.e": ((8, 0), 0.22, 0.3, 1.0),
    "M1.f": ((8, 0), 0.6, 10.0, 10.0),
    "M2.e": ((10, 0), 0.24, 0.39, 1.0),
    "M2.f": ((10, 0), 0.6, 10.0, 10.0),
    "M3.e": ((30, 0), 0.24, 0.39, 1.0),
    "M3.f": ((30, 0), 0.6, 10.0, 10.0),
    "M4.e": ((50, 0), 0.24, 0.39, 1.0),
    "M4.f": ((50, 0), 0.6, 10.0, 10.0),
    "M5.e": ((67, 0), 0.24, 0.39, 1.0),
    "M5.f": ((67, 0), 0.6, 10.0, 10.0),
    "TM2.bR": ((134, 0), 5.0, 5.0, 50.0),
}

RULES = ["LU.b"] + list(SPACING_RULES)

# LU.b works on a 0.1 nm grid, so snapping the disk vertices stays well
# below the 0.001 um we print.
GRID = 0.0001


def region(layout, cell, layer, scale=1.0):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).transformed(db.ICplxTrans(scale))


def circle(radius, count=None):
    # Vertices lie on the circle, so the disk is never larger than the true
    # one. By default there are enough of them to keep the chord within one
    # grid step of the arc.
    radius = max(radius, 1.0)
    if count is None:
        count = math.ceil(math.pi / math.acos(1.0 - 1.0 / radius) / 8) * 8
        count = min(max(count, 64), 4096)
    return [(round(radius * math.cos(2.0 * math.pi * index / count)),
             round(radius * math.sin(2.0 * math.pi * index / count))) for index in range(count)]


def grow(region, radius, count=None):
    # We build the Minkowski sum ourselves because KLayout takes about 20 ms
    # a shape with a fine disk. On a convex piece each vertex simply takes the
    # arc of the disk between the normals of its two edges.
    points = circle(radius, count)
    step = 2.0 * math.pi / len(points)
    shapes = []
    for polygon in region.each():
        for piece in polygon.decompose_convex():
            hull = [(point.x, point.y) for point in piece.each_point()]
            area = sum(hull[index - 1][0] * hull[index][1] - hull[index][0] * hull[index - 1][1]
                       for index in range(len(hull)))
            if area < 0:
                hull.reverse()
            outline = []
            for index, (x, y) in enumerate(hull):
                before = hull[index - 1]
                after = hull[(index + 1) % len(hull)]
                start = math.atan2(before[0] - x, y - before[1])
                end = math.atan2(x - after[0], after[1] - y)
                if end < start:
                    end += 2.0 * math.pi
                for arc in range(math.ceil(start / step - 1e-9), math.floor(end / step + 1e-9) + 1):
                    dx, dy = points[arc % len(points)]
                    outline.append(db.Point(x + dx, y + dy))
            shapes.append(db.Polygon(outline))
    return db.Region(shapes)


def latchup(layout, cell):
    scale = layout.dbu / GRID

    def get(layer):
        return region(layout, cell, layer, scale)

    # N+ diffusion and substrate ties in the p-well
    activ = get(ACTIV)
    psd = get(PSD)
    digisub = get(DIGISUB)
    digisub_gap = digisub - digisub.sized(-round(0.001 / GRID))
    no_pwell = get(NWELL) + get(PWELL_BLOCK) + digisub_gap
    nplus = activ - psd - get(NSD_BLOCK) - no_pwell
    ties = (activ & psd) - no_pwell

    if nplus.is_empty():
        return None, 0
    if ties.is_empty():
        return None, nplus.count()

    # Each step keeps only the N+ left uncovered and the ties near it, and a
    # coarse disk clears most of it first because merging fine disks is slow.
    def beyond(part, distance):
        size = round(distance / GRID)
        for count in (64, None):
            near = ties.interacting(part.extents(size))
            part = part - grow(near, size, count)
            if part.is_empty():
                break
        return part

    # N+ shapes reaching beyond the rule distance
    outside = beyond(nplus, LU_B_DISTANCE)
    violations = nplus.interacting(outside).count()

    # Largest N+ to tie distance by bisection
    low, high = 0.0, LU_B_DISTANCE
    part = nplus
    while not outside.is_empty():
        low, high, part = high, 2.0 * high, outside
        outside = beyond(part, high)
    while high - low > 0.0002:
        middle = (low + high) / 2.0
        outside = beyond(part, middle)
        if outside.is_empty():
            high = middle
        else:
            low, part = middle, outside
    return high, violations


def spacing(layout, cell, rule):
    layer, limit, width, run = SPACING_RULES[rule]
    unit = layout.dbu
    metal = region(layout, cell, layer)
    lines = metal
    if rule == "TM2.bR":
        lines = metal - region(layout, cell, IND)

    # Wide lines as the kit derives them
    half = round(width / 2.0 / unit)
    wide = lines.sized(-half).sized(half)

    # We measure out to twice the rule value. Wider gaps are of no interest
    # and would only slow the check down. Shielding is off because KLayout's
    # shielding drops every pair between two wide lines and every notch.
    pairs = metal.separation_check(wide, round(2.0 * limit / unit), False, db.Metrics.Euclidian,
                                   None, round(run / unit) + 1, None, False)
    if pairs.is_empty():
        return None, 0

    worst = min(pair.distance() for pair in pairs.each()) * unit

    # Two wide lines give two edge pairs for one gap, and a line seen through
    # a nearer one adds a pair over the same gap. We count merged gaps.
    close = pairs.with_distance(0, round(limit / unit), False)
    violations = close.polygons().merged().count()
    return worst, violations


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules.")
    parser.add_argument("--rule", action="append", choices=RULES, metavar="NAME",
                        help="rule to check, repeat for more (default: all of " + ", ".join(RULES) + ")")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()
    rules = arguments.rule or RULES

    status = 0
    for path in arguments.gds:
        # Layout and its top cell
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            print(f"rules.py: cannot read {path}: {error}", file=sys.stderr)
            status = 2
            continue
        tops = layout.top_cells()
        if len(tops) != 1:
            print(f"rules.py: {path} has {len(tops)} top cells, expected one", file=sys.stderr)
            status = 2
            continue
        cell = tops[0]

        # One line a rule
        for rule in rules:
            if rule == "LU.b":
                worst, violations = latchup(layout, cell)
            else:
                worst, violations = spacing(layout, cell, rule)
            figure = "none" if worst is None else f"{worst:.3f} um"
            print(f"{cell.name} {rule} worst {figure} violations {violations}")
            if violations and not status:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
