#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# labels_cases.py    writes net label test layouts and kits
# ---------------------------------------------------------------------------

import os
import random
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

from rings_cases import LAYER_FILE, Drawing as RingDrawing, shifted

# ---------------------------------------------------------------------------
# Layers and geometry (um)
# ---------------------------------------------------------------------------

# Layer numbers as the kit's sg13g2.lyp gives them for Metal2.drawing,
# Metal2.text, Metal3.drawing, Metal4.drawing and Metal4.text.
METAL2      = (10, 0)
METAL2_TEXT = (10, 25)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL4_TEXT = (50, 25)

# layers the small kit holds, with Metal4.text left out
KIT_LAYERS = {
    "Metal1":    8,
    "Metal2":    10,
    "Metal3":    30,
    "Metal4":    50,
    "Metal5":    67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
KIT_PURPOSES = {"drawing": 0, "pin": 2, "text": 25}

STRIP  = (0.0, 0.0, 10.0, 0.5)
LABEL  = (5.0, 0.25)

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Drawing(RingDrawing):
    def __init__(self, name="labels"):
        super().__init__(name)

    def label(self, cell, layer, text, x, y):
        where = db.Trans(db.Vector(round(x * 1000), round(y * 1000)))
        cell.shapes(self.layout.layer(*layer)).insert(db.Text(text, where))


def single(directory, name, x, y, metal=METAL2, text=METAL2_TEXT):
    drawing = Drawing()
    drawing.put(drawing.top, metal, STRIP)
    drawing.label(drawing.top, text, "n1", x, y)
    drawing.write(os.path.join(directory, name + ".gds"))


# ---------------------------------------------------------------------------
# Layer properties
# ---------------------------------------------------------------------------

def write_kit(directory, name, skip):
    root = ElementTree.Element("layer-properties")
    for metal, layer in KIT_LAYERS.items():
        for purpose, datatype in KIT_PURPOSES.items():
            if f"{metal}.{purpose}" == skip:
                continue
            entry = ElementTree.SubElement(root, "properties")
            ElementTree.SubElement(entry, "source").text = f"{layer}/{datatype}"
            ElementTree.SubElement(entry, "name").text = f"{metal}.{purpose}"
    path = os.path.join(directory, name, LAYER_FILE)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ElementTree.ElementTree(root).write(path, encoding="unicode")


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def main(directory):
    os.makedirs(directory, exist_ok=True)

    # top cell labels beside a labelled subcell
    drawing = Drawing()
    child = drawing.cell("buffer")
    drawing.put(child, METAL2, STRIP)
    drawing.label(child, METAL2_TEXT, "inner", *LABEL)
    drawing.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(0, 10000))))
    drawing.put(drawing.top, METAL2, STRIP)
    drawing.label(drawing.top, METAL2_TEXT, "n1", *LABEL)
    drawing.put(drawing.top, METAL2, shifted(STRIP, 0, 2))
    drawing.label(drawing.top, METAL2_TEXT, "n2", LABEL[0], LABEL[1] + 2)
    drawing.write(os.path.join(directory, "hierarchy.gds"))

    # Metal2 label over Metal3 only, beside a good one
    drawing = Drawing()
    drawing.put(drawing.top, METAL2, STRIP)
    drawing.label(drawing.top, METAL2_TEXT, "n1", *LABEL)
    drawing.put(drawing.top, METAL3, shifted(STRIP, 0, 2))
    drawing.label(drawing.top, METAL2_TEXT, "n3", LABEL[0], LABEL[1] + 2)
    drawing.write(os.path.join(directory, "stray.gds"))

    # label on the strip's right edge and past it
    single(directory, "edge_0p000", 10.0, 0.25)
    single(directory, "edge_0p001", 10.001, 0.25)
    single(directory, "edge_0p010", 10.01, 0.25)

    # Metal4
    single(directory, "metal4", *LABEL, metal=METAL4, text=METAL4_TEXT)

    # two top cells
    drawing = Drawing()
    drawing.put(drawing.top, METAL2, STRIP)
    drawing.label(drawing.top, METAL2_TEXT, "n1", *LABEL)
    spare = drawing.cell("spare")
    drawing.put(spare, METAL2, STRIP)
    drawing.write(os.path.join(directory, "two_tops.gds"))

    # unreadable GDS
    generator = random.Random(7)
    with open(os.path.join(directory, "garbage.gds"), "wb") as handle:
        handle.write(bytes(generator.randrange(256) for _ in range(4096)))

    write_kit(directory, "kit_no_metal4_text", "Metal4.text")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: labels_cases.py DIRECTORY")
    main(sys.argv[1])
