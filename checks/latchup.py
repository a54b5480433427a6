#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# latchup.py    substrate tie reach of N+ outside NWell
# ---------------------------------------------------------------------------

import sys

from guard_rings import InputError, cell_count, load_layers, read_layout

# ---------------------------------------------------------------------------
# Layers and limits
# ---------------------------------------------------------------------------

LAYER_NAMES = {
    "Activ":       "Activ.drawing",
    "pSD":         "pSD.drawing",
    "nSD:block":   "nSD.block",
    "NWell":       "NWell.drawing",
    "PWell:block": "PWell.block",
    "DigiSub":     "DigiSub.drawing",
}

# LU.b, greatest distance (um) from N+ in PWell to a substrate tie
TIE_REACH = 20.0

# The kit grows the ties in steps of 0.5 um with octagon corners, so the
# reach is exact along the axes, about 20.02 um along the diagonals by the rounding
# of each step, and up to about 8 % longer between them. The check grows
# them the same way.
REACH_STEP = 0.5
OCTAGON = 1

# width of the DigiSub seam (um)
SEAM = 0.001


# ---------------------------------------------------------------------------
# Derivation
# ---------------------------------------------------------------------------

# The kit's LU.b takes PWell as everything outside NWell, PWell:block and a
# 1 nm seam along the edge of DigiSub. N+ is Activ outside pSD and
# nSD:block, gates included. A tie is pSD Activ in PWell: the kit asks for
# no Cont or Metal1 on it, so neither does this check.
def derive(regions, grid):
    digisub = regions["DigiSub"]
    seam = digisub - digisub.sized(-max(1, round(SEAM / grid)))
    outside = regions["NWell"] + regions["PWell:block"] + seam
    activ = regions["Activ"]
    nactiv = activ - (regions["pSD"] + regions["nSD:block"])
    pactiv = activ & regions["pSD"]
    nplus = (nactiv - outside).merged()
    ties = (pactiv - outside).merged()
    return nplus, ties


def tie_zone(ties, grid):
    zone = ties.dup()
    step = round(REACH_STEP / grid)
    grown = 0.0
    while grown < TIE_REACH:
        zone = zone.sized(step, step, OCTAGON)
        grown += REACH_STEP
    return zone


# The kit's rule text asks that any portion of N+ lie within reach, but its
# deck flags only an N+ shape that no grown tie touches. The check follows
# the text and reports each part of N+ beyond the reach.
def far_parts(nplus, ties, grid):
    if nplus.is_empty():
        return []
    far = (nplus - tie_zone(ties, grid)).merged()
    places = [polygon.bbox() for polygon in far.each()]
    return sorted(places, key=lambda place: (place.left, place.bottom,
                                             place.right, place.top))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv):
    try:
        layers, layout, cell = read_layout(
            argv, "latchup.py",
            "Check LU.b, the reach of substrate ties to N+ in PWell.", LAYER_NAMES)
    except InputError as error:
        print(f"latchup: error: {error}")
        return 2

    um = layout.dbu
    regions = load_layers(layout, cell, layers)
    nplus, ties = derive(regions, um)
    places = far_parts(nplus, ties, um)
    for place in places:
        print(f"LU.b N+ from ({place.left * um:.3f}, {place.bottom * um:.3f}) "
              f"to ({place.right * um:.3f}, {place.top * um:.3f}) is farther "
              f"than {TIE_REACH:g} um from a substrate tie")

    print(f"latchup: {cell_count(cell)} cells, {len(places)} violations")
    return 1 if places else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
