import argparse
import math
import sys
from fractions import Fraction

import klayout.db as db

from layout_file import CheckError, read_layout

PROGRAM = "checks/uncoded.py"

DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
PSDM = (94, 20)

# licon.9: a poly contact keeps this far from PSDM and never overlaps it
LICON9_UM = Fraction("0.11")

# Distances are measured this far past the rule, so that the summary can
# give the least one even where every contact passes.
WINDOW_UM = Fraction("1.0")


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()


def squared_to_box(x, y, box):
    horizontal = max(box.left - x, 0, x - box.right)
    vertical = max(box.bottom - y, 0, y - box.top)
    return horizontal * horizontal + vertical * vertical


def squared_to_segment(x, y, edge):
    start_x, start_y, end_x, end_y = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    length_squared = (end_x - start_x) ** 2 + (end_y - start_y) ** 2
    if length_squared == 0:
        return (x - start_x) ** 2 + (y - start_y) ** 2
    along = Fraction((x - start_x) * (end_x - start_x) + (y - start_y) * (end_y - start_y), length_squared)
    along = min(max(along, 0), 1)
    return (x - start_x - along * (end_x - start_x)) ** 2 + (y - start_y - along * (end_y - start_y)) ** 2


# Two polygons that do not meet are closest at a vertex of one and an edge
# of the other, so vertices and edges alone give the exact distance.
def squared_distance(box, polygon):
    corners = [(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top)]
    least = None
    for edge in polygon.each_edge():
        for point in (edge.p1, edge.p2):
            candidate = squared_to_box(point.x, point.y, box)
            least = candidate if least is None else min(least, candidate)
        for x, y in corners:
            least = min(least, squared_to_segment(x, y, edge))
    return least


def thousandths(distance2, units):
    # round down, so that a failing distance never prints equal to its limit
    value = math.isqrt(math.floor(distance2 * 10**6 / units**2))
    return f"{value // 1000}.{value % 1000:03d}"


def measure(layout, cell):
    units = 1 / Fraction(repr(layout.dbu))
    window = int((LICON9_UM + WINDOW_UM) * units)

    poly = region(layout, cell, POLY)
    gates = poly & region(layout, cell, DIFF)
    contacts = region(layout, cell, LICON).overlapping(poly)
    psdm = region(layout, cell, PSDM)

    # an overlap is a distance of -1, below every real one
    results = []
    for contact in contacts.each():
        box = contact.bbox()
        where = box.center().to_dtype(layout.dbu)
        overlap = db.Region(contact) & psdm
        if not overlap.is_empty():
            results.append((where, -1, overlap.bbox().to_dtype(layout.dbu)))
            continue

        near = psdm & db.Region(box.enlarged(window, window))
        distances = [squared_distance(box, polygon) for polygon in near.each()]
        results.append((where, min(distances) if distances else None, None))

    results.sort(key=lambda result: (result[0].x, result[0].y))
    return units, not gates.is_empty(), not psdm.is_empty(), results


def main():
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Measure licon.9, poly contact to PSDM, which the kit's decks do not code.")
    parser.add_argument("layout", help="GDS written by Magic with sky130A")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args()

    try:
        layout, cell = read_layout(arguments.layout, arguments.cell)
    except CheckError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 2

    units, has_gate, has_psdm, results = measure(layout, cell)
    name = cell.name
    if has_gate and not results:
        print(f"{PROGRAM}: {arguments.layout}: {name} has gates but no poly contact", file=sys.stderr)
        return 2
    if has_gate and not has_psdm:
        print(f"{PROGRAM}: {arguments.layout}: {name} has gates but no psdm (94/20)", file=sys.stderr)
        return 2
    if not results:
        print(f"{name}: licon.9: no gate and no poly contact")
        return 0

    limit2 = (LICON9_UM * units) ** 2
    failing = 0
    for where, distance2, overlap in results:
        place = f"({where.x:.3f}, {where.y:.3f}) um"
        if overlap is not None:
            print(f"{name}: licon.9: poly contact at {place} overlaps psdm over {overlap} um")
        elif distance2 is not None and distance2 < limit2:
            kind = "touches psdm" if distance2 == 0 else f"lies {thousandths(distance2, units)} um from psdm"
            print(f"{name}: licon.9: poly contact at {place} {kind}, limit {float(LICON9_UM):.3f} um")
        else:
            continue
        failing += 1

    measured = [result for result in results if result[1] is not None]
    if not measured:
        closest = f"none within {float(LICON9_UM + WINDOW_UM):.3f} um of psdm"
    else:
        where, distance2, _ = min(measured, key=lambda result: result[1])
        place = f"({where.x:.3f}, {where.y:.3f}) um"
        closest = f"closest overlapping at {place}" if distance2 < 0 else f"closest {thousandths(distance2, units)} um at {place}"
    print(f"{name}: licon.9: {failing} of {len(results)} poly contacts fail, {closest}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
