# ---------------------------------------------------------------------------
# layout_geometry.py    top cell, box and labels of a GDS for the tests
# ---------------------------------------------------------------------------
# Prints "top NAME", "box X1 Y1 X2 Y2" in um and one "label TEXT LAYER"
# line for each text of the top cell.

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"{sys.argv[1]}: {len(tops)} top cells")
top = tops[0]
box = top.dbbox()
print(f"top {top.name}")
print(f"box {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each(db.Shapes.STexts):
        print(f"label {shape.text.string} {info.layer}/{info.datatype}")
