#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# guard_rings.py    guard ring check for matched device groups
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers and limits
# ---------------------------------------------------------------------------

# kit layer properties, under PDK_ROOT
LAYER_FILE = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers the check reads, by their names in the layer properties
LAYER_NAMES = {
    "Activ":       "Activ.drawing",
    "GatPoly":     "GatPoly.drawing",
    "Cont":        "Cont.drawing",
    "nSD:block":   "nSD.block",
    "Metal1":      "Metal1.drawing",
    "pSD":         "pSD.drawing",
    "NWell":       "NWell.drawing",
    "PWell:block": "PWell.block",
}

# layers a ring of each type cannot do without
NEEDED = {
    "ntap": ("Activ", "NWell", "Cont", "Metal1"),
    "ptap": ("Activ", "pSD", "Cont", "Metal1"),
}

# Pieces of tap are joined only where they touch or overlap. Rings are drawn
# closed, and two Activ shapes of a DRC-clean layout are either merged or at
# least Act.b (0.21 um) apart, so every gap is a real break in the ring.
DEFAULT_MAX_GAP = 0.0
MAX_GAP_CEILING = 1.0

# Every part of a ring must lie within this distance (um) of a Cont that sits
# on the ring's tap under Metal1, so that no stretch is tied to its rail
# through the silicided Activ alone.
CONTACT_REACH = 5.0

# widest gap searched when naming the break of an open ring (um)
GAP_SEARCH = 10.0

RING_TYPES = ("ntap", "ptap")
OTHER = {"ntap": "ptap", "ptap": "ntap"}
IMPLANT = {"ntap": "n+", "ptap": "p+"}


class InputError(Exception):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="guard_rings.py", allow_abbrev=False,
        description="Check that every matched group has a closed guard ring.")
    parser.add_argument("gds")
    parser.add_argument("groups")
    parser.add_argument("--cell")
    parser.add_argument("--max-gap", default=str(DEFAULT_MAX_GAP))
    arguments = parser.parse_args(argv)

    try:
        gap = float(arguments.max_gap)
    except ValueError:
        raise InputError(f"--max-gap {arguments.max_gap!r} is not a number")
    if not math.isfinite(gap) or gap < 0 or gap > MAX_GAP_CEILING:
        raise InputError(f"--max-gap {arguments.max_gap} is outside "
                         f"0 to {MAX_GAP_CEILING} um")
    arguments.max_gap = gap
    return arguments


def read_layers(names=None):
    names = LAYER_NAMES if names is None else names
    kit = os.environ.get("PDK_ROOT", "")
    if not kit:
        raise InputError("PDK_ROOT is not set, so the kit's layer properties "
                         "cannot be found")
    path = os.path.join(kit, LAYER_FILE)
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise InputError(f"cannot read layer properties file {path}: "
                         f"{error.strerror}")
    except ElementTree.ParseError as error:
        raise InputError(f"layer properties file {path} is not well-formed "
                         f"XML: {error}")
    if tree.getroot().tag != "layer-properties":
        raise InputError(f"layer properties file {path} does not begin "
                         f"with layer-properties")

    sources = {}
    for entry in tree.getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        sources.setdefault(name, set()).add(source)

    # A layer named twice with two sources is an error rather than a choice.
    layers = {}
    for name, kit_name in names.items():
        found = sources.get(kit_name)
        if not found:
            raise InputError(f"layer {kit_name} is missing from layer "
                             f"properties file {path}")
        if len(found) > 1:
            raise InputError(f"layer {kit_name} has {len(found)} sources in "
                             f"layer properties file {path}")
        source = next(iter(found))
        match = re.fullmatch(r"(\d+)/(\d+)", source)
        if match is None:
            raise InputError(f"layer {kit_name} has source {source!r}, not "
                             f"LAYER/DATATYPE, in layer properties file {path}")
        layers[name] = (int(match[1]), int(match[2]))
    return layers


def read_groups(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise InputError(f"cannot read groups file {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise InputError(f"groups file {path} is not text")

    groups = []
    names = set()
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        where = f"{path} line {number}"
        fields = body.split()
        if len(fields) != 6:
            raise InputError(f"{where}: expected NAME RING XMIN YMIN XMAX YMAX, "
                             f"got {len(fields)} fields")
        name, ring = fields[0], fields[1]
        if ring not in RING_TYPES:
            raise InputError(f"{where}: ring type {ring!r} is neither ntap nor ptap")
        try:
            xmin, ymin, xmax, ymax = (float(field) for field in fields[2:])
        except ValueError:
            raise InputError(f"{where}: box {' '.join(fields[2:])} is not four numbers")
        if not all(math.isfinite(value) for value in (xmin, ymin, xmax, ymax)):
            raise InputError(f"{where}: box holds a value that is not finite")
        if xmax <= xmin or ymax <= ymin:
            raise InputError(f"{where}: box has XMAX <= XMIN or YMAX <= YMIN")
        if name in names:
            raise InputError(f"{where}: group {name} is named twice")
        names.add(name)
        groups.append((name, ring, db.DBox(xmin, ymin, xmax, ymax)))

    if not groups:
        raise InputError(f"groups file {path} names no group")
    return groups


def read_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read GDS {path}: {error}")

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise InputError(f"GDS {path} has no cell {name}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"GDS {path} has {len(tops)} top cells, give --cell")
    return layout, tops[0]


def has_shapes(layout, cell):
    for index in layout.layer_indexes():
        if not cell.begin_shapes_rec(index).at_end():
            return True
    return False


def cell_count(cell):
    return len(cell.called_cells()) + 1


# The arguments GDS and --cell of a layout check, its layers and its cell,
# which must hold shapes
def read_layout(argv, prog, description, names):
    parser = argparse.ArgumentParser(prog=prog, allow_abbrev=False,
                                     description=description)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    layers = read_layers(names)
    layout, cell = read_cell(arguments.gds, arguments.cell)
    if not has_shapes(layout, cell):
        raise InputError(f"cell {cell.name} of GDS {arguments.gds} has no shapes")
    return layers, layout, cell


# ---------------------------------------------------------------------------
# Layer regions
# ---------------------------------------------------------------------------

def load_layers(layout, cell, layers):
    regions = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(index))
            regions[name].merge()
    return regions


def derive(regions):
    # Tap follows the kit's DRC and LVS derivations: n-Activ is Activ outside
    # pSD and nSD:block, p-Activ is Activ under pSD, and gates are no tap.
    activ = regions["Activ"] - regions["GatPoly"]
    nactiv = activ - (regions["pSD"] + regions["nSD:block"])
    pactiv = activ & regions["pSD"]
    nwell = regions["NWell"]
    pwell_outside = nwell + regions["PWell:block"]

    derived = {
        "ntap":              nactiv & nwell,
        "ptap":              pactiv - pwell_outside,
        "n+":                nactiv,
        "p+":                pactiv,
        "NWell":             nwell,
        "NWell+PWell:block": pwell_outside,
        "Cont":              regions["Cont"],
        "Metal1":            regions["Metal1"],
    }
    for region in derived.values():
        region.merge()
    return derived


# ---------------------------------------------------------------------------
# Ring geometry
# ---------------------------------------------------------------------------

def bridged(tap, gap):
    if gap <= 0:
        return tap.merged()
    # space_check reports distances below its limit, so gap + 1 joins gaps
    # of exactly gap. The box around each pair spans the gap edge to edge.
    pairs = tap.space_check(gap + 1)
    return (tap + pairs.extents()).merged()


def hole_around(loop, box):
    """Return the hole of the loop that holds the box, or None."""
    target = db.Region(box)
    for polygon in loop.each():
        for number in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
            if (target - hole).is_empty():
                return hole
    return None


def enclosure(tap, box, gap):
    """Return the innermost joined tap, less the box, that closes around the box."""
    # Joined pieces inside the box are cut away first, so that a fill drawn
    # across the box at a wide search gap cannot hide a closed ring. Of
    # nested rings the one with the smallest hole is the group's own.
    target = db.Region(box)
    found, smallest = None, None
    for polygon in (bridged(tap, gap) - target).each():
        loop = db.Region(polygon)
        hole = hole_around(loop, box)
        if hole is not None and (smallest is None or hole.area() < smallest):
            found, smallest = loop, hole.area()
    return found


def widest_gap(tap, box, gap, search):
    """Smallest joining distance above gap that closes a ring, or None."""
    if search <= gap or enclosure(tap, box, search) is None:
        return None
    low, high = gap, search
    while high - low > 1:
        middle = (low + high) // 2
        if enclosure(tap, box, middle) is not None:
            high = middle
        else:
            low = middle
    return high


def gap_location(tap, box, width):
    loop = enclosure(tap, box, width)
    for pair in tap.space_check(width + 1).each():
        if pair.distance() == width and not (db.Region(pair.bbox()) & loop).is_empty():
            return pair.bbox().center()
    return None


# ---------------------------------------------------------------------------
# Group check
# ---------------------------------------------------------------------------

def check_group(layout, cell, layers, regions, derived, ring_type, dbox,
                others, gap):
    um = layout.dbu
    to_grid = db.CplxTrans(um).inverted()
    box = to_grid * dbox
    if box.width() <= 0 or box.height() <= 0:
        return f"box is narrower than one database unit ({um} um)"

    # needed layers
    for name in NEEDED[ring_type]:
        if regions[name].is_empty():
            layer, datatype = layers[name]
            return f"layer {name} ({layer}/{datatype}) has no shapes in {cell.name}"

    # ring of the asked type
    tap = derived[ring_type]
    loop = enclosure(tap, box, gap)
    if loop is None:
        return missing_ring(derived, ring_type, box, gap, um)
    ring_tap = tap & loop
    if not (tap.interacting(ring_tap) & db.Region(box)).is_empty():
        return f"box overlaps its own {ring_type} ring"

    # ring around this group alone
    hole = hole_around(loop, box)
    shared = sorted(name for name, other in others
                    if not (db.Region(to_grid * other) & hole).is_empty())
    if shared:
        label = "group" if len(shared) == 1 else "groups"
        return f"ring is shared with {label} {', '.join(shared)}"

    # ring inside its own well
    if ring_type == "ntap":
        stray = derived["n+"].interacting(ring_tap) - derived["NWell"]
        place = "reaches outside NWell"
    else:
        stray = derived["p+"].interacting(ring_tap) & derived["NWell+PWell:block"]
        place = "reaches into NWell or PWell:block"
    if not stray.is_empty():
        where = stray.bbox().center()
        return (f"{ring_type} ring {place} near "
                f"({where.x * um:.3f}, {where.y * um:.3f})")

    # contacts along the ring
    contacts = derived["Cont"].inside(tap).inside(derived["Metal1"])
    contacts = contacts.interacting(ring_tap)
    if contacts.is_empty():
        return f"{ring_type} ring has no Cont under Metal1"
    reach = round(CONTACT_REACH / um)
    bare = ring_tap - contacts.sized(reach)
    if not bare.is_empty():
        where = bare.bbox().center()
        return (f"{ring_type} ring has tap farther than {CONTACT_REACH:g} um "
                f"from a contact near ({where.x * um:.3f}, {where.y * um:.3f})")
    return None


def missing_ring(derived, ring_type, box, gap, um):
    # ring drawn in the wrong well
    implant = IMPLANT[ring_type]
    if enclosure(derived[implant], box, gap) is not None:
        if ring_type == "ntap":
            return f"{implant} ring around the box is not inside NWell"
        return f"{implant} ring around the box lies in NWell or PWell:block"

    # ring with a break
    tap = derived[ring_type]
    width = widest_gap(tap, box, gap, round(GAP_SEARCH / um))
    if width is not None:
        text = (f"{ring_type} ring open, widest gap {width * um:.3f} um, "
                f"allowed {gap * um:.3f} um")
        where = gap_location(tap, box, width)
        if where is not None:
            text += f", near ({where.x * um:.3f}, {where.y * um:.3f})"
        return text

    # ring of the other type
    other = OTHER[ring_type]
    if enclosure(derived[other], box, gap) is not None:
        return f"ring around the box is {other}, {ring_type} required"

    # box reaching out of a closed ring
    target = db.Region(box)
    hulls = bridged(tap, gap).hulls()
    if not (hulls & target).is_empty():
        return f"box reaches outside the {ring_type} ring"
    return f"no closed {ring_type} ring around the box"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv):
    try:
        arguments = parse_arguments(argv)
        layers = read_layers()
        groups = read_groups(arguments.groups)
        layout, cell = read_cell(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"guard rings: error: {error}")
        return 2

    gap = round(arguments.max_gap / layout.dbu)
    regions = load_layers(layout, cell, layers)
    derived = derive(regions)

    failed = 0
    for name, ring_type, dbox in groups:
        others = [(other, other_box) for other, _, other_box in groups
                  if other != name]
        reason = check_group(layout, cell, layers, regions, derived, ring_type,
                             dbox, others, gap)
        if reason is None:
            print(f"{name} ok")
        else:
            print(f"{name} FAIL {reason}")
            failed += 1

    print(f"guard rings: {len(groups)} groups, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
