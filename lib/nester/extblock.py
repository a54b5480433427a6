# ---------------------------------------------------------------------------
# extblock.py    EXTBlock and pSD over the rppd rows of a Magic GDS
# ---------------------------------------------------------------------------
"""extblock.py IN.gds OUT.gds

Magic writes rppd without EXTBlock (111/0), and without it neither the kit
deck nor an extraction sees a resistor. The block is drawn as the kit's
PCell draws it: the resistor poly grown by 0.18 um, with gaps under
0.31 um closed (EXTB.b). A second GDS write of an rppd in one Magic
session leaves its pSD out, so pSD is restored under the same box.
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18
GAP_UM = 0.31


def merged(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"extblock: {source} has {len(tops)} top cells, not one")
    top = tops[0]
    dbu = layout.dbu

    body = merged(layout, top, POLYRES)
    if body.is_empty():
        sys.exit(f"extblock: {source} has no rppd body (PolyRes 128/0)")
    poly = (merged(layout, top, GATPOLY) + body).merged().interacting(body)
    half_gap = round(GAP_UM / 2 / dbu)
    block = poly.sized(round(GROW_UM / dbu)).sized(half_gap).sized(-half_gap)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)

    missing = block - merged(layout, top, PSD)
    if not missing.is_empty():
        top.shapes(layout.layer(*PSD)).insert(missing)
    layout.write(target)
    print(f"extblock: {top.name}: {block.count()} EXTBlock polygon(s) of "
          f"{block.area() * dbu * dbu:.1f} um2, pSD restored over "
          f"{missing.area() * dbu * dbu:.1f} um2")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
