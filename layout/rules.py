#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

# LAYERS OF THE KIT
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LATCH-UP
# The kit's deck grows the ties by 20 um in 0.5 um octagon steps and flags an
# N+ area only when no part of it touches the grown ties, so it measures the
# nearest edge. Here the farthest point of every N+ area is found instead, by
# bisection on ties grown with a 256-sided circle, which reads up to 3 nm
# high at 20 um. The deck's 1 nm rim along DigiSub is left out.
LU_B_UM = 20.0
CIRCLE_SIDES = 256

# WIDE-METAL SPACING
# Wide parts are found as in the deck, by shrinking and regrowing the metal by
# half the width, and the parallel run is the projection of one edge on the
# other, above the limit as in the deck. The deck's check is shielded, and the
# wide copy of a wide neighbour then shields that neighbour's own edge, so two
# wide lines facing each other are not flagged (tried with KLayout 0.30.12).
# The check here is unshielded. The deck runs TM2.bR only as a recommended
# rule and leaves out TopMetal2 under IND, which is kept here.
WIDE_SPACE = [
    # layer, GDS layer, wider than, run above, space (um)
    ("Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.60),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

RULES = {"lu_b": "LU.b", "wide_space": "wide-metal spacing"}


class Failure(Exception):
    pass


def load(path):
    if not os.path.exists(path):
        raise Failure(f"{path}: no such file")
    if not os.path.isfile(path):
        raise Failure(f"{path}: not a file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"{path}: not a readable layout ({error})")
    tops = layout.top_cells()
    if not tops:
        raise Failure(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise Failure(f"{path}: {len(tops)} top cells ({names}), one expected")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    points = []
    for side in range(CIRCLE_SIDES):
        angle = 2 * math.pi * side / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def where(layout, box):
    center = box.center()
    return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f})"


def lu_b(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise Failure(f"{cell.name}: no shapes on Activ {ACTIV[0]}/{ACTIV[1]}, LU.b cannot be measured")

    # N+ AND TIES
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)
    psd = shapes(layout, cell, PSD)
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell
    tie = activ & psd & pwell
    if nplus.is_empty():
        raise Failure(f"{cell.name}: no N+ Activ outside NWell, LU.b cannot be measured")
    if tie.is_empty():
        raise Failure(f"{cell.name}: N+ Activ outside NWell but no substrate tie (P+ Activ outside NWell)")

    # FARTHEST POINT
    # A tie sized the plain way holds the circle of the same radius and lies
    # inside the circle of radius times sqrt(2), so a cheap bisection on it
    # brackets the slow one on circles.
    def uncovered(radius, grow):
        if radius == 0:
            return nplus
        return nplus - grow(radius)

    def bisect(grow, low, high):
        while high - low > 1:
            middle = (low + high) // 2
            if uncovered(middle, grow).is_empty():
                high = middle
            else:
                low = middle
        return low, high

    # Sizing with cut corners and a disk on every vertex gives the Minkowski
    # sum with the disk, far faster than minkowski_sum on a guard ring.
    def round_tie(radius):
        disk = circle(radius)
        grown = tie.sized(radius, 0)
        for polygon in tie.each():
            corners = list(polygon.each_point_hull())
            for hole in range(polygon.holes()):
                corners += polygon.each_point_hole(hole)
            for corner in corners:
                grown.insert(disk.moved(corner.x, corner.y))
        return grown

    box = (nplus + tie).bbox()
    square = bisect(tie.sized, 0, box.width() + box.height())[1]
    reach = math.ceil(square * math.sqrt(2) / math.cos(math.pi / CIRCLE_SIDES)) + 1
    low, high = bisect(round_tie, square - 1, reach)
    worst = high * layout.dbu
    print(f"{cell.name}.lu_b_worst_um = {worst:.3f}")
    print(f"{cell.name}: farthest N+ point near {where(layout, uncovered(low, round_tie).bbox())}"
          f" lies {worst:.3f} um from a substrate tie, {LU_B_UM:g} um allowed")
    return worst <= LU_B_UM


def wide_space(layout, cell):
    drawn = False
    worst = None
    for name, layer, width, run, space in WIDE_SPACE:
        metal = shapes(layout, cell, layer)
        if metal.is_empty():
            continue
        drawn = True
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half)
        required = round(space / layout.dbu)

        # Spaces up to twice the required value are searched, so that a
        # passing figure shows how much room is left.
        pairs = metal.separation_check(wide, 2 * required, min_projection=round(run / layout.dbu) + 1,
                                       shielded=False)
        for pair in pairs.each():
            margin = pair.distance() - required
            if worst is None or margin < worst[0]:
                worst = (margin, pair.distance(), name, width, space, pair.bbox())

    if not drawn:
        names = ", ".join(dict.fromkeys(f"{row[0]} {row[1][0]}/{row[1][1]}" for row in WIDE_SPACE))
        raise Failure(f"{cell.name}: no shapes on {names}, wide-metal spacing cannot be measured")
    if worst is None:
        print(f"{cell.name}.wide_space_margin_um = none")
        print(f"{cell.name}: no wide line has a neighbour within twice its required space")
        return True
    margin, distance, name, width, space, box = worst
    print(f"{cell.name}.wide_space_margin_um = {margin * layout.dbu:.3f}")
    print(f"{cell.name}: worst space beside a wide line is {distance * layout.dbu:.3f} um on {name}"
          f" near {where(layout, box)} (wider than {width:g} um, {space:g} um required)")
    return margin >= 0


def main():
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules on the top cell of each GDS file.")
    parser.add_argument("--rule", choices=sorted(RULES), action="append",
                        help="measure only this rule (may be repeated)")
    parser.add_argument("gds", nargs="+", help="GDS file")
    arguments = parser.parse_args()
    rules = [rule for rule in RULES if rule in (arguments.rule or RULES)]

    passed = {rule: True for rule in rules}
    cells = {}
    for path in arguments.gds:
        try:
            layout, cell = load(path)
            if cell.name in cells:
                raise Failure(f"{path}: top cell {cell.name} is also the top cell of {cells[cell.name]}")
            cells[cell.name] = path
        except Failure as failure:
            print(f"error: {failure}")
            passed = {rule: False for rule in rules}
            continue

        for rule in rules:
            measure = lu_b if rule == "lu_b" else wide_space
            try:
                passed[rule] = measure(layout, cell) and passed[rule]
            except Failure as failure:
                print(f"error: {failure}")
                passed[rule] = False

    # VERDICTS
    for rule in rules:
        print(f"{RULES[rule]}: {'pass' if passed[rule] else 'FAIL'}")
    return 0 if all(passed.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
