#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rules_cases.py    writes latch-up and wide metal test layouts
# ---------------------------------------------------------------------------

import math
import os
import random
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

from rings_cases import ACTIV, CONT, METAL1, NWELL, PSD, Drawing, write_kit

# ---------------------------------------------------------------------------
# Layers and geometry (um)
# ---------------------------------------------------------------------------

# Layer numbers as the kit's sg13g2.lyp gives them
NSD_BLOCK   = (7, 21)
PWELL_BLOCK = (46, 21)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)
IND         = (27, 0)

# layers of the small kit, by their names in the layer properties
KIT_LAYERS = {
    "Activ.drawing":     "1/0",
    "pSD.drawing":       "14/0",
    "nSD.block":         "7/21",
    "NWell.drawing":     "31/0",
    "PWell.block":       "46/21",
    "DigiSub.drawing":   "60/0",
    "Metal1.drawing":    "8/0",
    "Metal2.drawing":    "10/0",
    "Metal3.drawing":    "30/0",
    "Metal4.drawing":    "50/0",
    "Metal5.drawing":    "67/0",
    "TopMetal2.drawing": "134/0",
    "IND.drawing":       "27/0",
}

# substrate tie and N+ square
TIE     = (0.0, 0.0, 1.0, 1.0)
SQUARE  = 1.0
CONTACT = (0.42, 0.42, 0.58, 0.58)

# narrow neighbours of a wide line, and of a line of 10 um
NARROW = {METAL1: 0.16, METAL2: 0.2, METAL3: 0.2, METAL4: 0.2, METAL5: 0.2,
          TOPMETAL2: 2.0}
STRAP  = 0.3


def label(value):
    return f"{value:.3f}".replace(".", "p")


# ---------------------------------------------------------------------------
# Latch-up cases
# ---------------------------------------------------------------------------

def draw_tie(drawing, cell, contact=True):
    drawing.put(cell, ACTIV, TIE)
    drawing.put(cell, PSD, TIE)
    if contact:
        drawing.put(cell, CONT, CONTACT)
        drawing.put(cell, METAL1, TIE)


def draw_nplus(drawing, cell, x, y=0.0, length=SQUARE):
    rect = (x, y, x + length, y + SQUARE)
    drawing.put(cell, ACTIV, rect)
    return rect


# N+ square whose far edge lies gap um right of the tie
def tie_and_nplus(directory, name, gap, contact=True, cover=None):
    drawing = Drawing("latchup")
    draw_tie(drawing, drawing.top, contact=contact)
    rect = draw_nplus(drawing, drawing.top, TIE[2] + gap - SQUARE)
    if cover is not None:
        x0, y0, x1, y1 = rect
        drawing.put(drawing.top, cover, (x0 - 1, y0 - 1, x1 + 1, y1 + 1))
    drawing.write(os.path.join(directory, name + ".gds"))


def latchup_cases(directory):
    # farthest N+ from the tie along x
    for gap in (19.99, 20.0, 20.01):
        tie_and_nplus(directory, f"lu_gap_{label(gap)}", gap)

    # farthest N+ corner from the tie corner along the diagonal
    for gap in (19.99, 20.01, 20.05):
        drawing = Drawing("latchup")
        draw_tie(drawing, drawing.top)
        step = round(gap / math.sqrt(2), 3)
        draw_nplus(drawing, drawing.top, TIE[2] + step - SQUARE,
                   TIE[3] + step - SQUARE)
        drawing.write(os.path.join(directory, f"lu_diagonal_{label(gap)}.gds"))

    # N+ strip from inside the reach to past it
    drawing = Drawing("latchup")
    draw_tie(drawing, drawing.top)
    draw_nplus(drawing, drawing.top, 16.0, length=10.0)
    drawing.write(os.path.join(directory, "lu_strip.gds"))

    # N+ that is no N+ in PWell
    tie_and_nplus(directory, "lu_in_nwell", 30.0, cover=NWELL)
    tie_and_nplus(directory, "lu_pwell_block", 30.0, cover=PWELL_BLOCK)
    tie_and_nplus(directory, "lu_nsd_block", 30.0, cover=NSD_BLOCK)

    # ties that are no ties, and one without a contact
    drawing = Drawing("latchup")
    draw_tie(drawing, drawing.top)
    drawing.put(drawing.top, NWELL, (-1.0, -1.0, 2.0, 2.0))
    draw_nplus(drawing, drawing.top, 6.0)
    drawing.write(os.path.join(directory, "lu_tie_in_nwell.gds"))
    drawing = Drawing("latchup")
    draw_tie(drawing, drawing.top)
    drawing.put(drawing.top, PWELL_BLOCK, (-1.0, -1.0, 2.0, 2.0))
    draw_nplus(drawing, drawing.top, 6.0)
    drawing.write(os.path.join(directory, "lu_tie_pwell_block.gds"))
    tie_and_nplus(directory, "lu_tie_bare", 5.0, contact=False)

    # no tie at all, and a tie alone
    drawing = Drawing("latchup")
    draw_nplus(drawing, drawing.top, 0.0)
    drawing.write(os.path.join(directory, "lu_no_tie.gds"))
    drawing = Drawing("latchup")
    draw_tie(drawing, drawing.top)
    drawing.write(os.path.join(directory, "lu_tie_only.gds"))

    # two far N+ squares, the nearer one left and then right
    for name, left, right in (("lu_two_ab", 25.0, 30.0), ("lu_two_ba", 30.0, 25.0)):
        drawing = Drawing("latchup")
        draw_tie(drawing, drawing.top)
        draw_nplus(drawing, drawing.top, TIE[0] - left)
        draw_nplus(drawing, drawing.top, TIE[2] + right - SQUARE)
        drawing.write(os.path.join(directory, name + ".gds"))

    # N+ in subcells placed inside and past the reach of the top cell's tie
    drawing = Drawing("latchup_top")
    child = drawing.cell("nmos_cell")
    draw_nplus(drawing, child, 0.0)
    draw_tie(drawing, drawing.top)
    drawing.top.insert(db.CellInstArray(child.cell_index(),
                                        db.Trans(db.Vector(21500, 0))))
    drawing.top.insert(db.CellInstArray(child.cell_index(),
                                        db.Trans(db.Vector(15000, 0))))
    drawing.write(os.path.join(directory, "lu_hierarchy.gds"))

    # two top cells
    drawing = Drawing("latchup")
    draw_tie(drawing, drawing.top)
    draw_nplus(drawing, drawing.top, 5.0)
    spare = drawing.cell("spare")
    draw_nplus(drawing, spare, 0.0)
    drawing.write(os.path.join(directory, "lu_two_tops.gds"))


# ---------------------------------------------------------------------------
# Wide metal cases
# ---------------------------------------------------------------------------

def draw_pair(drawing, cell, layer, width, gap, run, neighbour=None, x=0.0):
    """A wide line run + 1 um long with a neighbour over the first run um."""
    neighbour = NARROW[layer] if neighbour is None else neighbour
    drawing.put(cell, layer, (x, 0.0, x + width, run + 1.0))
    left = x + width + gap
    drawing.put(cell, layer, (left, 0.0, left + neighbour, run))


def pair(directory, name, layer, width, gap, run, neighbour=None):
    drawing = Drawing("metal")
    draw_pair(drawing, drawing.top, layer, width, gap, run, neighbour)
    drawing.write(os.path.join(directory, name + ".gds"))


def wide_metal_cases(directory):
    # Metal2 spacing, width and run beside a 0.40 um line
    for gap in (0.24, 0.23):
        pair(directory, f"m2_gap_{label(gap)}", METAL2, 0.4, gap, 2.0)
    for width in (0.39, 0.4):
        pair(directory, f"m2_width_{label(width)}", METAL2, width, 0.23, 2.0)
    for run in (1.0, 1.01):
        pair(directory, f"m2_run_{label(run)}", METAL2, 0.4, 0.23, run)

    # Metal1 spacing, width and run beside a 0.31 um line
    for gap in (0.22, 0.21):
        pair(directory, f"m1_gap_{label(gap)}", METAL1, 0.31, gap, 2.0)
    for width in (0.3, 0.31):
        pair(directory, f"m1_width_{label(width)}", METAL1, width, 0.21, 2.0)
    for run in (1.0, 1.01):
        pair(directory, f"m1_run_{label(run)}", METAL1, 0.31, 0.21, run)

    # one violation on each of Metal1 to Metal5
    drawing = Drawing("metal")
    for number, (layer, width, gap) in enumerate(
            ((METAL1, 0.31, 0.21), (METAL2, 0.4, 0.23), (METAL3, 0.4, 0.23),
             (METAL4, 0.4, 0.23), (METAL5, 0.4, 0.23))):
        draw_pair(drawing, drawing.top, layer, width, gap, 2.0, x=10.0 * number)
    drawing.write(os.path.join(directory, "each_metal.gds"))

    # 0.6 um beside lines and runs of 10 um
    for gap in (0.6, 0.59):
        pair(directory, f"m2_wide_gap_{label(gap)}", METAL2, 10.01, gap, 10.01, STRAP)
    pair(directory, "m2_wide_width_10p000", METAL2, 10.0, 0.59, 10.01, STRAP)
    pair(directory, "m2_wide_run_10p000", METAL2, 10.01, 0.59, 10.0, STRAP)
    pair(directory, "m1_wide_gap_0p590", METAL1, 10.01, 0.59, 10.01, STRAP)
    pair(directory, "m5_wide_gap_0p590", METAL5, 10.01, 0.59, 10.01, STRAP)

    # TopMetal2 beside a 5 um line over a 50 um run
    for gap in (5.0, 4.99):
        pair(directory, f"tm2_gap_{label(gap)}", TOPMETAL2, 5.01, gap, 50.01)
    pair(directory, "tm2_width_5p000", TOPMETAL2, 5.0, 4.99, 50.01)
    pair(directory, "tm2_run_50p000", TOPMETAL2, 5.01, 4.99, 50.0)
    drawing = Drawing("metal")
    draw_pair(drawing, drawing.top, TOPMETAL2, 5.01, 4.99, 50.01)
    drawing.put(drawing.top, IND, (-1.0, -1.0, 6.0, 52.0))
    drawing.write(os.path.join(directory, "tm2_inductor.gds"))

    # two wide lines, and a notch of one line
    pair(directory, "m2_two_wide", METAL2, 0.4, 0.23, 2.0, 0.4)
    drawing = Drawing("metal")
    draw_pair(drawing, drawing.top, METAL2, 0.4, 0.23, 2.0)
    drawing.put(drawing.top, METAL2, (0.0, 2.0, 0.83, 2.3))
    drawing.write(os.path.join(directory, "m2_notch.gds"))

    # two violations, the closer one left and then right
    for name, left, right in (("wm_two_ab", 0.22, 0.23), ("wm_two_ba", 0.23, 0.22)):
        drawing = Drawing("metal")
        draw_pair(drawing, drawing.top, METAL2, 0.4, left, 2.0)
        draw_pair(drawing, drawing.top, METAL2, 0.4, right, 2.0, x=10.0)
        drawing.write(os.path.join(directory, name + ".gds"))

    # violation in a placed subcell
    drawing = Drawing("metal_top")
    child = drawing.cell("strap_cell")
    draw_pair(drawing, child, METAL2, 0.4, 0.23, 2.0)
    drawing.top.insert(db.CellInstArray(child.cell_index(),
                                        db.Trans(db.Vector(100000, 50000))))
    drawing.put(drawing.top, METAL2, (0.0, 0.0, 0.2, 2.0))
    drawing.write(os.path.join(directory, "wm_hierarchy.gds"))

    # two top cells
    drawing = Drawing("metal")
    draw_pair(drawing, drawing.top, METAL2, 0.4, 0.24, 2.0)
    spare = drawing.cell("spare")
    draw_pair(drawing, spare, METAL2, 0.4, 0.23, 2.0)
    drawing.write(os.path.join(directory, "wm_two_tops.gds"))


# ---------------------------------------------------------------------------
# Shared cases and layer properties
# ---------------------------------------------------------------------------

def small_kit(skip=None):
    root = ElementTree.Element("layer-properties")
    for name, source in KIT_LAYERS.items():
        if name == skip:
            continue
        entry = ElementTree.SubElement(root, "properties")
        ElementTree.SubElement(entry, "source").text = source
        ElementTree.SubElement(entry, "name").text = name
    return ElementTree.tostring(root, encoding="unicode")


def shared_cases(directory):
    # empty top cell
    Drawing("empty").write(os.path.join(directory, "empty.gds"))

    # unreadable GDS
    generator = random.Random(11)
    with open(os.path.join(directory, "garbage.gds"), "wb") as handle:
        handle.write(bytes(generator.randrange(256) for _ in range(4096)))

    text = small_kit()
    write_kit(directory, "kit_small", text)
    write_kit(directory, "kit_no_psd", small_kit("pSD.drawing"))
    write_kit(directory, "kit_no_metal3", small_kit("Metal3.drawing"))
    write_kit(directory, "kit_garbled", text[:len(text) // 2])
    os.makedirs(os.path.join(directory, "nokit"), exist_ok=True)


def main(directory):
    os.makedirs(directory, exist_ok=True)
    latchup_cases(directory)
    wide_metal_cases(directory)
    shared_cases(directory)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rules_cases.py DIRECTORY")
    main(sys.argv[1])
