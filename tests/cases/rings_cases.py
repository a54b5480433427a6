#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rings_cases.py    writes guard ring test layouts and groups files
# ---------------------------------------------------------------------------

import os
import random
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers and geometry (um)
# ---------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
NWELL   = (31, 0)

OUTER   = (0.0, 0.0, 20.0, 14.0)
WIDTH   = 0.3
BOX     = (2.0, 2.0, 18.0, 12.0)

CONTACT   = 0.16
PITCH     = 0.36
ENCLOSURE = 0.07
SD_OVER   = 0.1
NW_OVER   = 0.5

LAYER_FILE = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def box(x0, y0, x1, y1):
    return db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


def shifted(rect, dx, dy):
    x0, y0, x1, y1 = rect
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self, name="rings"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def cell(self, name):
        return self.layout.create_cell(name)

    def put(self, cell, layer, shape):
        index = self.layout.layer(*layer)
        if isinstance(shape, db.Region):
            cell.shapes(index).insert(shape)
        else:
            cell.shapes(index).insert(box(*shape))

    def write(self, path):
        self.layout.write(path)


def ring_activ(outer, width, gaps):
    x0, y0, x1, y1 = outer
    region = db.Region(box(*outer)) - db.Region(box(x0 + width, y0 + width,
                                                    x1 - width, y1 - width))
    for cut in gaps:
        region -= db.Region(box(*cut))
    return region


def bottom_gap(x, size):
    return (x, OUTER[1] - 1, x + size, OUTER[1] + WIDTH + 1)


def left_gap(y, size):
    return (OUTER[0] - 1, y, OUTER[0] + WIDTH + 1, y + size)


def contact_row(start, stop):
    edges = []
    edge = start
    while edge + CONTACT <= stop + 1e-9:
        edges.append(edge)
        edge = round(edge + PITCH, 3)
    return edges


def ring_contacts(outer, width, bare):
    x0, y0, x1, y1 = outer
    middle = (width - CONTACT) / 2
    rects = []

    # bottom row, optionally bare from start for length
    bottom = contact_row(x0 + ENCLOSURE, x1 - ENCLOSURE)
    if bare is not None:
        start, length = bare
        bottom = [x for x in bottom if x + CONTACT <= start + 1e-9]
        bottom += contact_row(round(start + length, 3), x1 - ENCLOSURE)
    rects += [(x, y0 + middle, x + CONTACT, y0 + middle + CONTACT) for x in bottom]

    # top row
    rects += [(x, y1 - middle - CONTACT, x + CONTACT, y1 - middle)
              for x in contact_row(x0 + ENCLOSURE, x1 - ENCLOSURE)]

    # side columns, clear of the rows
    low = y0 + middle + CONTACT + 0.18
    high = y1 - middle - CONTACT - 0.18
    for y in contact_row(low, high):
        rects.append((x0 + middle, y, x0 + middle + CONTACT, y + CONTACT))
        rects.append((x1 - middle - CONTACT, y, x1 - middle, y + CONTACT))
    return rects


def draw_ring(drawing, cell, kind, outer=OUTER, width=WIDTH, gaps=(),
              pieces=None, contacts=True, metal=True, bare=None,
              implant=True, well=True):
    if pieces is None:
        activ = ring_activ(outer, width, gaps)
    else:
        activ = db.Region()
        for piece in pieces:
            activ.insert(box(*piece))
    drawing.put(cell, ACTIV, activ)

    if kind == "ptap" and implant:
        drawing.put(cell, PSD, activ.sized(round(SD_OVER * 1000)))
    if kind == "ntap" and well:
        x0, y0, x1, y1 = outer
        drawing.put(cell, NWELL, (x0 - NW_OVER, y0 - NW_OVER, x1 + NW_OVER, y1 + NW_OVER))

    if contacts:
        # keep contacts clear of gaps by the Activ enclosure
        allowed = activ.sized(-round(ENCLOSURE * 1000))
        for rect in ring_contacts(outer, width, bare):
            if not db.Region(box(*rect)).inside(allowed).is_empty():
                drawing.put(cell, CONT, rect)
    if metal:
        drawing.put(cell, METAL1, activ)


def draw_device(drawing, cell, kind, group=BOX):
    x0, y0, x1, y1 = group
    activ = (x0 + 1, y0 + 2, x1 - 1, y1 - 2)
    middle = (x0 + x1) / 2
    drawing.put(cell, ACTIV, activ)
    drawing.put(cell, GATPOLY, (middle - 0.1, y0 + 1.5, middle + 0.1, y1 - 1.5))
    for x in (x0 + 3, x1 - 3):
        drawing.put(cell, CONT, (x, y0 + 4.92, x + CONTACT, y0 + 4.92 + CONTACT))
        drawing.put(cell, METAL1, (x - 0.1, y0 + 4.82, x + CONTACT + 0.1, y0 + 5.18))
    if kind == "pmos":
        drawing.put(cell, PSD, (x0 + 0.9, y0 + 1.9, x1 - 0.9, y1 - 1.9))
        drawing.put(cell, NWELL, (x0 + 0.5, y0 + 1.5, x1 - 0.5, y1 - 1.5))


# ---------------------------------------------------------------------------
# Layer properties
# ---------------------------------------------------------------------------

def write_kit(directory, name, text):
    path = os.path.join(directory, name, LAYER_FILE)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)


def with_psd(text, source):
    """Return the layer properties with pSD.drawing moved to source, or dropped."""
    root = ElementTree.fromstring(text)
    entries = [entry for entry in root.findall("properties")
               if entry.findtext("name") == "pSD.drawing"]
    if len(entries) != 1:
        sys.exit(f"rings_cases.py: kit layer properties hold "
                 f"{len(entries)} pSD.drawing entries, expected 1")
    if source is None:
        root.remove(entries[0])
    else:
        entries[0].find("source").text = source
    return ElementTree.tostring(root, encoding="unicode")


def write_kits(directory):
    kit = os.environ.get("PDK_ROOT", "")
    if not kit:
        sys.exit("rings_cases.py: PDK_ROOT is not set")
    with open(os.path.join(kit, LAYER_FILE), encoding="utf-8") as handle:
        text = handle.read()

    write_kit(directory, "kit_no_psd",    with_psd(text, None))
    write_kit(directory, "kit_psd_moved", with_psd(text, "15/0"))
    write_kit(directory, "kit_psd_word",  with_psd(text, "14-0"))
    write_kit(directory, "kit_garbled",   text[:len(text) // 2])
    os.makedirs(os.path.join(directory, "nokit"), exist_ok=True)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def single(directory, name, ring, device, **options):
    drawing = Drawing()
    draw_device(drawing, drawing.top, device)
    if ring is not None:
        draw_ring(drawing, drawing.top, ring, **options)
    drawing.write(os.path.join(directory, name + ".gds"))


def write_groups(directory, name, lines):
    with open(os.path.join(directory, name + ".groups"), "w") as handle:
        handle.write("".join(line + "\n" for line in lines))


def group_line(name, ring, rect):
    return f"{name} {ring} " + " ".join(f"{value:g}" for value in rect)


def main(directory):
    os.makedirs(directory, exist_ok=True)

    # closed rings
    single(directory, "ptap_closed", "ptap", "nmos")
    single(directory, "ntap_closed", "ntap", "pmos")
    x0, y0, x1, y1 = OUTER
    single(directory, "ptap_abutted", "ptap", "nmos", pieces=[
        (x0, y0, x1, y0 + WIDTH), (x0, y1 - WIDTH, x1, y1),
        (x0, y0 + WIDTH, x0 + WIDTH, y1 - WIDTH), (x1 - WIDTH, y0 + WIDTH, x1, y1 - WIDTH)])

    # gaps
    for size in (0.005, 0.295, 0.3, 0.305):
        label = f"{size:.3f}".replace(".", "p")
        single(directory, f"ptap_gap_{label}", "ptap", "nmos", gaps=[bottom_gap(10.0, size)])
        single(directory, f"ptap_side_gap_{label}", "ptap", "nmos", gaps=[left_gap(7.0, size)])
    single(directory, "ptap_gaps_narrow_first", "ptap", "nmos",
           gaps=[bottom_gap(6.0, 0.4), bottom_gap(14.0, 0.6)])
    single(directory, "ptap_gaps_wide_first", "ptap", "nmos",
           gaps=[bottom_gap(6.0, 0.6), bottom_gap(14.0, 0.4)])

    # wrong type and wrong well
    single(directory, "ptap_around_pmos", "ptap", "pmos")
    single(directory, "nplus_no_well", "ntap", "pmos", well=False)
    drawing = Drawing()
    draw_device(drawing, drawing.top, "pmos")
    draw_ring(drawing, drawing.top, "ntap", well=False)
    drawing.put(drawing.top, NWELL, (-0.5, -0.5, 19.8, 14.5))
    drawing.write(os.path.join(directory, "ntap_partly_out.gds"))
    drawing = Drawing()
    draw_device(drawing, drawing.top, "nmos")
    draw_ring(drawing, drawing.top, "ptap")
    drawing.put(drawing.top, NWELL, (19.8, -0.5, 25.0, 14.5))
    drawing.write(os.path.join(directory, "ptap_partly_in_nwell.gds"))

    # contacts
    single(directory, "ptap_no_contacts", "ptap", "nmos", contacts=False)
    single(directory, "ptap_no_metal", "ptap", "nmos", metal=False)
    single(directory, "ptap_bare_9p990", "ptap", "nmos", bare=(2.03, 9.99))
    single(directory, "ptap_bare_10p010", "ptap", "nmos", bare=(2.03, 10.01))

    # missing layers
    single(directory, "ring_no_psd", "ptap", "nmos", implant=False)
    single(directory, "ring_no_nwell", "ntap", "nmos", well=False)

    # two groups side by side, only the first ringed
    drawing = Drawing()
    draw_device(drawing, drawing.top, "nmos")
    draw_ring(drawing, drawing.top, "ptap")
    draw_device(drawing, drawing.top, "nmos", group=shifted(BOX, 30, 0))
    drawing.write(os.path.join(directory, "two_groups.gds"))

    # two groups side by side inside one shared ring
    drawing = Drawing()
    draw_device(drawing, drawing.top, "nmos")
    draw_device(drawing, drawing.top, "nmos", group=shifted(BOX, 30, 0))
    draw_ring(drawing, drawing.top, "ptap", outer=(0.0, 0.0, 50.0, 14.0))
    drawing.write(os.path.join(directory, "shared_ring.gds"))

    # three groups inside one shared ring
    drawing = Drawing()
    for dx in (0, 30, 60):
        draw_device(drawing, drawing.top, "nmos", group=shifted(BOX, dx, 0))
    draw_ring(drawing, drawing.top, "ptap", outer=(0.0, 0.0, 80.0, 14.0))
    drawing.write(os.path.join(directory, "shared_three.gds"))

    # two rings abutted along one side
    drawing = Drawing()
    draw_device(drawing, drawing.top, "nmos")
    draw_device(drawing, drawing.top, "nmos", group=shifted(BOX, 30, 0))
    draw_ring(drawing, drawing.top, "ptap")
    draw_ring(drawing, drawing.top, "ptap", outer=(19.7, 0.0, 50.0, 14.0))
    drawing.write(os.path.join(directory, "abutted_rings.gds"))

    # second group ringed inside an outer ring around both
    drawing = Drawing()
    draw_device(drawing, drawing.top, "nmos")
    draw_device(drawing, drawing.top, "nmos", group=shifted(BOX, 30, 0))
    draw_ring(drawing, drawing.top, "ptap", outer=shifted(OUTER, 30, 0))
    draw_ring(drawing, drawing.top, "ptap", outer=(-2.0, -2.0, 52.0, 16.0))
    drawing.write(os.path.join(directory, "nested_ring.gds"))

    # hierarchy, ring and device in a placed subcell
    drawing = Drawing("rings_top")
    child = drawing.cell("ring_cell")
    draw_device(drawing, child, "nmos")
    draw_ring(drawing, child, "ptap")
    drawing.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(100000, 50000))))
    drawing.write(os.path.join(directory, "hierarchy.gds"))

    # two top cells
    drawing = Drawing()
    draw_device(drawing, drawing.top, "nmos")
    draw_ring(drawing, drawing.top, "ptap")
    spare = drawing.cell("spare")
    drawing.put(spare, METAL1, (0, 0, 1, 1))
    drawing.write(os.path.join(directory, "two_tops.gds"))

    # unreadable GDS
    generator = random.Random(7)
    with open(os.path.join(directory, "garbage.gds"), "wb") as handle:
        handle.write(bytes(generator.randrange(256) for _ in range(4096)))

    # groups files
    write_groups(directory, "ptap", [group_line("pair", "ptap", BOX)])
    write_groups(directory, "ntap", [group_line("pair", "ntap", BOX)])
    write_groups(directory, "commented", [
        "# matched groups", "", group_line("pair", "ptap", BOX) + "   # input pair", "   "])
    for label, right in (("inner_edge", 19.7), ("into_ring", 19.705),
                         ("past_ring", 20.005)):
        write_groups(directory, f"box_{label}", [group_line("pair", "ptap", (2, 2, right, 12))])
    write_groups(directory, "two_ab", [group_line("a", "ptap", BOX),
                                       group_line("b", "ptap", shifted(BOX, 30, 0))])
    write_groups(directory, "two_ba", [group_line("b", "ptap", shifted(BOX, 30, 0)),
                                       group_line("a", "ptap", BOX)])
    write_groups(directory, "three_bca", [group_line("b", "ptap", shifted(BOX, 30, 0)),
                                          group_line("c", "ptap", shifted(BOX, 60, 0)),
                                          group_line("a", "ptap", BOX)])
    write_groups(directory, "hierarchy", [group_line("pair", "ptap", shifted(BOX, 100, 50))])
    write_groups(directory, "sub_grid", ["pair ptap 2 2 2.0004 12"])
    write_groups(directory, "one_grid", ["pair ptap 2 2 2.0006 12"])
    write_groups(directory, "empty", ["# no groups", ""])
    write_groups(directory, "five_fields", ["pair ptap 2 2 18"])
    write_groups(directory, "seven_fields", ["pair ptap 2 2 18 12 3"])
    write_groups(directory, "word_box", ["pair ptap 2 2 x18 12"])
    write_groups(directory, "nan_box", ["pair ptap 2 2 nan 12"])
    write_groups(directory, "bad_ring", ["pair nwell 2 2 18 12"])
    write_groups(directory, "flat_x", ["pair ptap 2 2 2 12"])
    write_groups(directory, "flat_y", ["pair ptap 2 12 18 2"])
    write_groups(directory, "twice", [group_line("pair", "ptap", BOX)] * 2)
    with open(os.path.join(directory, "binary.groups"), "wb") as handle:
        handle.write(b"pair ptap \xff\xfe 2 18 12\n")

    write_kits(directory)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rings_cases.py DIRECTORY")
    main(sys.argv[1])
