import pathlib
import sys

import klayout.db as db

DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI1_LABEL = (67, 5)
MET1_LABEL = (68, 5)


class Sketch:
    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, x, y))

    def source(self, name, left, bottom, right, top):
        self.box(DIFF, left, bottom, right, top)
        self.contact(left, bottom, right, top)
        if name:
            self.label(LI1_LABEL, name, (left + right) / 2, (bottom + top) / 2)

    def contact(self, left, bottom, right, top):
        x, y = (left + right) / 2, (bottom + top) / 2
        self.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(LI1, left, bottom, right, top)

    def write(self, folder, name):
        self.layout.write(str(folder / f"{name}.gds"))


def distance():
    sketch = Sketch()
    sketch.box(NSDM, -1, -1, 10, 20)

    # straight: 2.000 apart, then 1.995
    sketch.source("A", 0, 0, 0.5, 0.5)
    sketch.source("B", 2.5, 0, 3.0, 0.5)
    sketch.source("C", 0, 3, 0.5, 3.5)
    sketch.source("D", 2.495, 3, 2.995, 3.5)

    # diagonal: E to F has dx = 1.7 - 0.5 = 1.2 and dy = 10.1 - 8.5 = 1.6, so hypot 2.000;
    # G to H has dx = 1.697 - 0.5 = 1.197 and dy = 16.096 - 14.5 = 1.596, 0.399 times 3-4-5, so 1.995
    sketch.source("E", 0, 8, 0.5, 8.5)
    sketch.source("F", 1.7, 10.1, 2.2, 10.6)
    sketch.source("G", 0, 14, 0.5, 14.5)
    sketch.source("H", 1.697, 16.096, 2.197, 16.596)
    return sketch


def several(near_first):
    sketch = Sketch()
    sketch.box(NSDM, -1, -1, 5, 8)

    # three diffusions a node on li1 strips; only the two at y = 3 are 1.7 apart
    a_shapes = [(0, 3, 0.5, 3.5), (0, 0, 0.5, 0.5), (0, 6, 0.5, 6.5)]
    b_shapes = [(2.2, 3, 2.7, 3.5), (3.0, 0, 3.5, 0.5), (3.0, 6, 3.5, 6.5)]
    if not near_first:
        a_shapes.reverse()
        b_shapes.reverse()
    for shapes, strip, name in ((a_shapes, (0, 0, 0.5, 6.5), "A"), (b_shapes, (2.2, 0, 3.5, 6.5), "B")):
        for left, bottom, right, top in shapes:
            sketch.box(DIFF, left, bottom, right, top)
            sketch.contact(left, bottom, right, top)
        sketch.box(LI1, *strip)
        sketch.label(LI1_LABEL, name, strip[0] + 0.25, 1.5)
    return sketch


def gate():
    sketch = Sketch()
    sketch.box(NSDM, -1, -1, 3, 2)

    # one diffusion, a 0.15 gate across it, and a poly contact labeled G
    sketch.box(DIFF, 0, 0, 1.5, 0.5)
    sketch.box(POLY, 0.675, -0.2, 0.825, 0.7)
    sketch.box(POLY, 0.6, 0.7, 0.9, 1.0)
    sketch.box(LICON, 0.665, 0.765, 0.835, 0.935)
    sketch.box(LI1, 0.6, 0.7, 0.9, 1.0)
    sketch.label(LI1_LABEL, "G", 0.75, 0.85)
    sketch.contact(0, 0, 0.5, 0.5)
    sketch.label(LI1_LABEL, "S", 0.25, 0.25)
    sketch.contact(1.0, 0, 1.5, 0.5)
    sketch.label(LI1_LABEL, "D", 1.25, 0.25)
    return sketch


def typed():
    sketch = Sketch()
    sketch.box(PSDM, -1, 1.0, 6, 4)
    sketch.box(NSDM, -1, -1, 6, 1.0)

    # X p (0, 1.5; 0.5, 2) and X n (0, -0.5; 0.5, 0) on one li1 strip
    sketch.box(DIFF, 0, 1.5, 0.5, 2.0)
    sketch.box(DIFF, 0, -0.5, 0.5, 0)
    sketch.contact(0, 1.5, 0.5, 2.0)
    sketch.contact(0, -0.5, 0.5, 0)
    sketch.box(LI1, 0, -0.5, 0.5, 2.0)
    sketch.label(LI1_LABEL, "X", 0.25, 0.75)

    # Z n (1, 0.3; 1.5, 0.8) and Z p (3, 1.5; 3.5, 2) on an L of li1
    sketch.box(DIFF, 1.0, 0.3, 1.5, 0.8)
    sketch.box(DIFF, 3.0, 1.5, 3.5, 2.0)
    sketch.contact(1.0, 0.3, 1.5, 0.8)
    sketch.contact(3.0, 1.5, 3.5, 2.0)
    sketch.box(LI1, 1.0, 0.3, 3.5, 0.8)
    sketch.box(LI1, 3.0, 0.3, 3.5, 2.0)
    sketch.label(LI1_LABEL, "Z", 2.0, 0.55)

    # P has p diffusion only; U lies under no implant, V under both
    sketch.source("P", 5.0, 3.0, 5.5, 3.5)
    sketch.source("U", 0, 6.0, 0.5, 6.5)
    sketch.box(NSDM, 2.8, 2.8, 3.7, 3.7)
    sketch.source("V", 3.0, 3.0, 3.5, 3.5)
    return sketch


def metal():
    sketch = Sketch()
    sketch.box(NSDM, -1, -1, 6, 6)

    # M reaches its diffusion from a met1 label through mcon and li1
    sketch.source(None, 0, 0, 0.5, 0.5)
    sketch.box(MCON, 0.165, 0.165, 0.335, 0.335)
    sketch.box(MET1, 0, 0, 0.5, 5)
    sketch.label(MET1_LABEL, "M", 0.25, 4.5)
    sketch.label(LI1_LABEL, "M_LI", 0.25, 0.25)

    # Q has the same stack with no mcon
    sketch.source(None, 4.0, 0, 4.5, 0.5)
    sketch.box(MET1, 4.0, 0, 4.5, 5)
    sketch.label(MET1_LABEL, "Q", 4.25, 4.5)

    sketch.source("N", 2.5, 0, 3.0, 0.5)
    return sketch


def two_tops():
    sketch = distance()
    sketch.layout.create_cell("other")
    return sketch


TABLES = {
    "distance_pass": "# both exactly at the limit\npair A B 2.0\npair E F 2.000\n",
    "distance_short": "pair C D 2.0\n",
    "diagonal_short": "pair G H 2.0\n",
    "several": "pair A B 1.7\npair B A 1.7\n",
    "gate": "pair S D 0.15\n",
    "gate_poly": "pair G S 0.1\n",
    "typed": "pair X Z 2.0 p p\npair X Z 2.0 n p\npair X Z 2.0 p n\npair Z X 2.0 n p\npair X Z 0.5\n",
    "typed_none": "pair P Z 2.0 n n\n",
    "typed_no_implant": "pair U Z 2.0\n",
    "typed_both_implants": "pair V Z 2.0 p p\n",
    "metal": "pair M N 2.0\n",
    "metal_no_mcon": "pair Q N 2.0\n",
    "same_net": "pair M M_LI 2.0\n",
    "missing_label": "pair A NOWHERE 2.0\n",
    "empty": "",
    "comments": "# no rows\n\n   # indented comment\n",
    "reason": "pair A B 2.0 ;# wider than the starting figure\n",
    "garbled": "\n".join([
        "pair A B 2.0",
        "pair A B",
        "pair A B two",
        "pair A B 0",
        "pair A B -2.0",
        "pair A B 2.0 p x",
        "pair A B 2.0 p",
        "pairs A B 2.0",
        "pair A B 2.0 ; pair C D 2.0",
    ]) + "\n",
}


def main():
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    distance().write(folder, "distance")
    several(True).write(folder, "several_near_first")
    several(False).write(folder, "several_near_last")
    gate().write(folder, "gate")
    typed().write(folder, "typed")
    metal().write(folder, "metal")
    two_tops().write(folder, "two_tops")
    (folder / "empty.gds").write_bytes(b"")

    for name, text in TABLES.items():
        (folder / f"{name}.hardening.tcl").write_text(text)


if __name__ == "__main__":
    main()
