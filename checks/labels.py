#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# labels.py    net labels on metal in a top cell
# ---------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db

from guard_rings import InputError, read_cell, read_layers

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def layer_names():
    names = {}
    for metal in METALS:
        names[f"{metal}:drawing"] = f"{metal}.drawing"
        names[f"{metal}:text"] = f"{metal}.text"
        names[f"{metal}:pin"] = f"{metal}.pin"
    return names


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

# Labels of the top cell itself, as {text: [(metal, point)]}. A label in a
# subcell names a net of that cell only, so it does not count.
def top_labels(layout, cell, layers):
    found = {}
    for metal in METALS:
        for kind in ("text", "pin"):
            index = layout.find_layer(*layers[f"{metal}:{kind}"])
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    found.setdefault(shape.text.string, []).append(
                        (metal, shape.text.trans.disp))
    return found


def drawn(layout, cell, layers, metal):
    index = layout.find_layer(*layers[f"{metal}:drawing"])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# A label on the edge of the metal counts, one a database unit off does not
def on_metal(region, point):
    near = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
    for polygon in region.interacting(db.Region(near)).each():
        if polygon.inside(point):
            return True
    return False


def main(argv):
    parser = argparse.ArgumentParser(
        prog="labels.py", allow_abbrev=False,
        description="Check that each net is labelled on metal in the top cell.")
    parser.add_argument("gds")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    try:
        layers = read_layers(layer_names())
        layout, cell = read_cell(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"labels: error: {error}")
        return 2

    um = layout.dbu
    labels = top_labels(layout, cell, layers)
    metals = {}
    failed = 0
    for net in arguments.nets:
        placed = None
        for metal, point in labels.get(net, []):
            if metal not in metals:
                metals[metal] = drawn(layout, cell, layers, metal)
            if on_metal(metals[metal], point):
                placed = (metal, point)
                break
        if placed is not None:
            metal, point = placed
            print(f"{net} ok on {metal} at ({point.x * um:.3f}, {point.y * um:.3f})")
        elif net in labels:
            print(f"{net} FAIL labelled in {cell.name} on no drawn metal")
            failed += 1
        else:
            print(f"{net} FAIL no label in {cell.name}")
            failed += 1
    print(f"labels: {len(arguments.nets)} nets, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
