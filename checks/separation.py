import argparse
import math
import re
import sys
from fractions import Fraction

import klayout.db as db

from layout_file import CheckError, read_layout

PROGRAM = "checks/separation.py"

DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LABELS = {"li1": (67, 5), "met1": (68, 5)}

NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse_table(path):
    try:
        with open(path, encoding="utf-8") as table:
            lines = table.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the hardening table: {error}")

    rows = []
    garbled = []
    for number, line in enumerate(lines, 1):
        # a reason beside a row is a Tcl comment after ';'
        text = line.split(";#", 1)[0].strip()
        if not text or text.startswith("#"):
            continue

        words = text.split()
        problem = None
        if words[0] != "pair":
            problem = f"expected 'pair', found '{words[0]}'"
        elif len(words) == 5:
            problem = "one diffusion type given; give both or none"
        elif len(words) not in (4, 6):
            problem = f"{len(words)} words, expected 'pair NODE NODE SEPARATION_UM' and optionally two types"
        elif not NUMBER.match(words[3]) or Fraction(words[3]) <= 0:
            problem = f"separation '{words[3]}' is not a positive number"
        elif any(kind not in ("p", "n") for kind in words[4:]):
            problem = f"diffusion types must be p or n, not '{' '.join(words[4:])}'"
        if problem:
            garbled.append(f"{path}:{number}: garbled row: {problem}: {line.strip()}")
            continue
        types = tuple(words[4:]) or (None, None)
        rows.append((number, words[1], words[2], words[3], types))

    if garbled:
        raise CheckError("\n".join(garbled))
    if not rows:
        raise CheckError(f"{path}: the hardening table has no rows")
    return rows


class Traced:
    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        layer = lambda pair, name: self.netlist.make_polygon_layer(layout.layer(*pair), name)

        # a gate must not join its source to its drain
        self.diffusion = layer(DIFF, "diff") - layer(POLY, "poly")
        self.netlist.register(self.diffusion, "source_drain")
        conductors = [self.diffusion, layer(LICON, "licon"), layer(LI1, "li1"), layer(MCON, "mcon"), layer(MET1, "met1")]
        for conductor in conductors:
            self.netlist.connect(conductor)
        for lower, upper in zip(conductors, conductors[1:]):
            self.netlist.connect(lower, upper)
        self.netlist.extract_netlist()
        self.probes = {"li1": conductors[2], "met1": conductors[4]}

        self.psdm = db.Region(cell.begin_shapes_rec(layout.layer(*PSDM)))
        self.nsdm = db.Region(cell.begin_shapes_rec(layout.layer(*NSDM)))
        self.labels = {}
        for layer_name, pair in LABELS.items():
            for text in db.Texts(cell.begin_shapes_rec(layout.layer(*pair))).each():
                self.labels.setdefault(text.string, []).append((layer_name, text.position()))

    def nets(self, node):
        if node not in self.labels:
            raise CheckError(f"label {node} is not in the layout on li1 (67/5) or met1 (68/5)")
        nets = {}
        for layer_name, point in self.labels[node]:
            net = self.netlist.probe_net(self.probes[layer_name], point)
            if net is None:
                raise CheckError(f"label {node} at {point.to_dtype(self.dbu)} um lies on no {layer_name} shape")
            nets[net.cluster_id] = net
        return nets

    def implant(self, node, polygon):
        piece = db.Region(polygon)
        under_p = not piece.overlapping(self.psdm).is_empty()
        under_n = not piece.overlapping(self.nsdm).is_empty()
        if under_p == under_n:
            where = "both psdm and nsdm" if under_p else "neither psdm nor nsdm"
            box = polygon.bbox().to_dtype(self.dbu)
            raise CheckError(f"node {node}: diffusion {box} um lies under {where}, so its type is unknown")
        return "p" if under_p else "n"

    def boxes(self, node, nets, kind):
        boxes = []
        for net in nets.values():
            for polygon in self.netlist.shapes_of_net(net, self.diffusion, True).merged().each():
                if self.implant(node, polygon) not in (kind or "pn"):
                    continue
                for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
                    if not piece.is_box():
                        box = polygon.bbox().to_dtype(self.dbu)
                        raise CheckError(f"node {node}: diffusion {box} um is not Manhattan")
                    boxes.append(piece.bbox())
        if not boxes:
            raise CheckError(f"node {node} has no source or drain diffusion{f' of type {kind}' if kind else ''}")
        return boxes


def gap(low, high, other_low, other_high):
    return max(0, other_low - high, low - other_high)


def least_distance_squared(first, second):
    return min(
        gap(a.left, a.right, b.left, b.right) ** 2 + gap(a.bottom, a.top, b.bottom, b.top) ** 2
        for a in first
        for b in second
    )


def main():
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Check the storage-node separation of a hardened cell.")
    parser.add_argument("layout", help="GDS written by Magic with sky130A")
    parser.add_argument("table", help="hardening table, rows 'pair NODE NODE SEPARATION_UM [p|n p|n]'")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args()

    try:
        rows = parse_table(arguments.table)
        layout, cell = read_layout(arguments.layout, arguments.cell)
        cell.flatten(-1, True)
    except CheckError as error:
        print(f"{PROGRAM}: {error}".replace("\n", f"\n{PROGRAM}: "), file=sys.stderr)
        return 2

    traced = Traced(layout, cell)
    units = 1 / Fraction(repr(layout.dbu))

    # measure every row before printing any, so that an error prints no ok
    results = []
    errors = []
    for number, first, second, limit, types in rows:
        try:
            first_nets = traced.nets(first)
            second_nets = traced.nets(second)
            if first_nets.keys() & second_nets.keys():
                raise CheckError(f"nodes {first} and {second} are on the same net")
            first_boxes = traced.boxes(first, first_nets, types[0])
            second_boxes = traced.boxes(second, second_nets, types[1])
        except CheckError as error:
            errors.append(f"{PROGRAM}: {arguments.table}:{number}: {error}")
            continue

        distance2 = least_distance_squared(first_boxes, second_boxes)
        passed = distance2 >= (Fraction(limit) * units) ** 2
        # round down, so that a failing distance never prints equal to its limit
        thousandths = math.isqrt(math.floor(distance2 * 10**6 / units**2))
        results.append((first, second, types, f"{thousandths // 1000}.{thousandths % 1000:03d}", limit, passed))

    if errors:
        print("\n".join(errors), file=sys.stderr)
        return 2

    for first, second, types, distance, limit, passed in results:
        kinds = " ".join(kind or "any" for kind in types)
        print(f"{first} {second} {kinds} distance {distance} um limit {limit} um {'ok' if passed else 'FAIL'}")
    failing = sum(not result[-1] for result in results)
    print(f"{failing} of {len(results)} rows fail")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
