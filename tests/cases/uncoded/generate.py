import pathlib
import sys

import klayout.db as db

DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
PSDM = (94, 20)


class Sketch:
    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def polygon(self, layer, hull, hole):
        polygon = db.DPolygon([db.DPoint(x, y) for x, y in hull])
        polygon.insert_hole([db.DPoint(x, y) for x, y in hole])
        self.cell.shapes(self.layout.layer(*layer)).insert(polygon)

    def poly_contact(self, x, y):
        self.box(POLY, x - 0.135, y - 0.135, x + 0.135, y + 0.135)
        self.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def write(self, folder, name):
        self.layout.write(str(folder / f"{name}.gds"))


# contact top at 1.0 um, PSDM from 1.0 + gap upward
def straight(gap):
    sketch = Sketch()
    sketch.poly_contact(0.5, 0.915)
    sketch.box(PSDM, 0, 1.0 + gap, 2, 2)
    return sketch


# dx and dy from the contact's upper right corner (0.585, 1.0) to PSDM's lower left
def diagonal(dx, dy):
    sketch = Sketch()
    sketch.poly_contact(0.5, 0.915)
    sketch.box(PSDM, 0.585 + dx, 1.0 + dy, 2, 2)
    return sketch


# a contact inside a hole of PSDM, margin on every side
def hole(margin):
    sketch = Sketch()
    sketch.poly_contact(1.0, 1.0)
    low, high = 0.915 - margin, 1.085 + margin
    sketch.polygon(PSDM, [(0, 0), (0, 2), (2, 2), (2, 0)], [(low, low), (low, high), (high, high), (high, low)])
    return sketch


# two contacts, one 0.2 um and one 0.15 um below PSDM, drawn in the given order
def two(first, second):
    sketch = Sketch()
    for x, gap in ((0.5, first), (1.5, second)):
        sketch.poly_contact(x, 1.0 - 0.085 - gap)
    sketch.box(PSDM, 0, 1.0, 2, 2)
    return sketch


def gate_only():
    sketch = Sketch()
    sketch.box(DIFF, 0, 0, 1, 0.5)
    sketch.box(POLY, 0.4, -0.2, 0.6, 0.7)
    return sketch


def gate_without_psdm():
    sketch = gate_only()
    sketch.poly_contact(0.5, 1.0)
    return sketch


def no_gate():
    sketch = Sketch()
    sketch.box(DIFF, 0, 0, 1, 0.5)
    sketch.box(PSDM, -0.125, -0.125, 1.125, 0.625)
    return sketch


# a diffusion contact under PSDM is no poly contact and is not measured
def diffusion_contact():
    sketch = straight(0.11)
    sketch.box(DIFF, 0, 1.5, 1, 1.9)
    sketch.box(LICON, 0.2, 1.6, 0.37, 1.77)
    return sketch


def two_tops():
    sketch = straight(0.11)
    sketch.layout.create_cell("other")
    return sketch


def main():
    folder = pathlib.Path(sys.argv[1])
    cases = {
        "at_limit": straight(0.11),
        "short": straight(0.105),
        "touching": straight(0),
        "overlap": straight(-0.005),
        "diagonal_at_limit": diagonal(0.066, 0.088),
        "diagonal_short": diagonal(0.063, 0.084),
        "hole_at_limit": hole(0.11),
        "hole_short": hole(0.105),
        "far_first": two(0.2, 0.15),
        "near_first": two(0.15, 0.2),
        "gate_only": gate_only(),
        "gate_without_psdm": gate_without_psdm(),
        "no_gate": no_gate(),
        "diffusion_contact": diffusion_contact(),
        "two_tops": two_tops(),
    }
    for name, sketch in cases.items():
        sketch.write(folder, name)
    (folder / "empty.gds").write_bytes(b"")
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)


if __name__ == "__main__":
    main()
