#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# floorplan.py    SVG floorplan of a top cell for the datasheet
# ---------------------------------------------------------------------------
"""floorplan.py IN.gds OUT.svg [PIN ...]

Draws the outline of the top cell, one box per child instance and the
texts of the top cell as pins, or only the texts named PIN when given. Coordinates in the SVG are um with y
negated, so the layout's y axis points up on the page.
"""

import math
import os
import sys
from xml.sax.saxutils import escape

import klayout.db as db

# ---------------------------------------------------------------------------
# Drawing constants (px at about 1000 px width)
# ---------------------------------------------------------------------------

PAGE_PX         = 1000
OUTLINE_PX      = 820
MARGIN_PX       = 24
GAP_PX          = 10
PIN_FONT_PX     = 10
PIN_DOT_PX      = 1.5
BOX_FONT_PX     = 15
BOX_FONT_MIN_PX = 6
BOX_PAD_PX      = 3
SIZE_FONT_PX    = 11
TICK_PX         = 4
CHAR_EM         = 0.55
LINE_EM         = 1.25
ROTATE_GAIN     = 1.25
EDGE_FRACTION   = 0.05
PIN_TRIES       = 12
GRID_UM         = 0.001

FILLS = (
    "#dbe9f6", "#fde2c8", "#d9f0d3", "#f3d9ec",
    "#fff2b3", "#e0dcf2", "#d4eeee", "#f6d6d6",
)

INK    = "#202020"
STROKE = "#505050"
LEADER = "#909090"
PIN    = "#c0392b"


def number(value):
    text = f"{value:.2f}"
    return "0.00" if text == "-0.00" else text


def text_width(text, size):
    return CHAR_EM * size * len(text)


def grid_box(corners):
    return db.Box(*(round(value / GRID_UM) for value in corners))


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


# ---------------------------------------------------------------------------
# Reading the layout
# ---------------------------------------------------------------------------

def top_cell(source):
    if not os.path.isfile(source):
        sys.exit(f"floorplan: {source} is missing")
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        sys.exit(f"floorplan: cannot read {source}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"floorplan: {source} has {len(tops)} top cells, not one")
    return layout, tops[0]


def short_name(name, top_name):
    """Child name without the design prefix."""
    # Children of hnmc_opamp are named hnmc_*, not hnmc_opamp_*, so the
    # shorter leading parts of the top cell's name are tried as well.
    words = top_name.split("_")
    for count in range(len(words), 0, -1):
        prefix = "_".join(words[:count]) + "_"
        if name.startswith(prefix) and len(name) > len(prefix):
            return name[len(prefix):]
    return name


def instances(top):
    found = []
    for instance in top.each_inst():
        box = instance.dbbox()
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            continue
        name = short_name(instance.cell.name, top.name)
        found.append((name, box.left, box.bottom, box.right, box.top))
    return sorted(found)


def pins(layout, top):
    found = set()
    layers = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            found.add((text.string, round(text.x, 3), round(text.y, 3)))
            info = layout.get_info(index)
            layers.add((info.layer, info.datatype))
    ordered = sorted(found, key=lambda pin: (pin[1], pin[2], pin[0]))
    return ordered, sorted(layers)


# ---------------------------------------------------------------------------
# Placing labels
# ---------------------------------------------------------------------------

def label_fit(name, width, height, unit):
    """Largest font for a name in a width x height box, and whether it turns."""
    pad = 2 * BOX_PAD_PX * unit
    size = min(BOX_FONT_PX * unit,
               (width - pad) / (CHAR_EM * len(name)), (height - pad) / LINE_EM)
    turned = min(BOX_FONT_PX * unit,
                 (height - pad) / (CHAR_EM * len(name)), (width - pad) / LINE_EM)
    if turned > ROTATE_GAIN * size:
        return turned, True
    return size, False


def label_spot(name, own, covering, unit):
    """Centre, font and turn of a name in the part of its box left in view."""
    free = db.Region(grid_box(own))
    for box in covering:
        free -= db.Region(grid_box(box))

    best = None
    for piece in free.decompose_trapezoids_to_region().each():
        part = piece.bbox()
        left, bottom = part.left * GRID_UM, part.bottom * GRID_UM
        right, top = part.right * GRID_UM, part.top * GRID_UM
        size, turned = label_fit(name, right - left, top - bottom, unit)
        rank = (round(size, 6), round((right - left) * (top - bottom), 6))
        if best is None or rank > best[0]:
            best = (rank, (left + right) / 2, (bottom + top) / 2, size, turned)

    # A box hidden whole under others keeps its name in the middle.
    if best is None:
        left, bottom, right, top = own
        size, turned = label_fit(name, right - left, top - bottom, unit)
        best = (None, (left + right) / 2, (bottom + top) / 2, size, turned)
    _, x, y, size, turned = best
    return x, y, max(size, BOX_FONT_MIN_PX * unit), turned


def spread(wanted, pitch):
    """Positions near the wanted ones, sorted and at least pitch apart."""
    blocks = []
    for y in wanted:
        blocks.append([y, [y]])
        while len(blocks) > 1:
            low, high = blocks[-2], blocks[-1]
            if low[0] + (len(low[1]) - 1) * pitch + pitch <= high[0]:
                break
            members = low[1] + high[1]
            middle = sum(members) / len(members)
            blocks[-2:] = [[middle - (len(members) - 1) * pitch / 2, members]]
    placed = []
    for start, members in blocks:
        placed += [start + i * pitch for i in range(len(members))]
    return placed


def pin_labels(found, outline, obstacles, unit):
    """Text spot per pin: edge pins in columns beside the outline, the rest greedily."""
    left, bottom, right, top = outline
    size = PIN_FONT_PX * unit
    pitch = LINE_EM * size
    edge = EDGE_FRACTION * (right - left)
    gap = GAP_PX * unit
    placed = {}
    taken = list(obstacles)

    # edge columns
    for side, near in (("left", lambda pin: pin[1] - left <= edge),
                       ("right", lambda pin: right - pin[1] <= edge)):
        column = sorted((pin for pin in found if near(pin) and pin not in placed),
                        key=lambda pin: (pin[2], pin[1], pin[0]))
        heights = spread([pin[2] for pin in column], pitch)
        for pin, y in zip(column, heights):
            if side == "left":
                x, anchor = left - gap, "end"
                box = (x - text_width(pin[0], size), y - pitch / 2, x, y + pitch / 2)
            else:
                x, anchor = right + gap, "start"
                box = (x, y - pitch / 2, x + text_width(pin[0], size), y + pitch / 2)
            placed[pin] = (x, y, anchor, box)
            taken.append(box)

    # inner pins
    for pin in found:
        if pin in placed:
            continue
        name, px, py = pin
        width = text_width(name, size)
        choice = None
        for step in range(PIN_TRIES):
            shift = (step + 1) // 2 * (1 if step % 2 else -1) * pitch
            y = py + shift
            for anchor in ("start", "end"):
                if anchor == "start":
                    x = px + gap / 2
                    box = (x, y - pitch / 2, x + width, y + pitch / 2)
                else:
                    x = px - gap / 2
                    box = (x - width, y - pitch / 2, x, y + pitch / 2)
                if not any(overlaps(box, other) for other in taken):
                    choice = (x, y, anchor, box)
                    break
            if choice:
                break
        if choice is None:
            x = px + gap / 2
            choice = (x, py, "start", (x, py - pitch / 2, x + width, py + pitch / 2))
        placed[pin] = choice
        taken.append(choice[3])
    return placed


def scale_length(width):
    """Round bar length, 1, 2 or 5 times a power of ten, under a fifth of the width."""
    limit = width / 5
    power = 10 ** math.floor(math.log10(limit))
    for step in (5, 2, 1):
        if step * power <= limit:
            return step * power
    return power


# ---------------------------------------------------------------------------
# Writing the SVG
# ---------------------------------------------------------------------------

def drawing(top, boxes, found):
    bound = top.dbbox()
    outline = (bound.left, bound.bottom, bound.right, bound.top)
    left, bottom, right, top_edge = outline
    width, height = right - left, top_edge - bottom
    unit = width / OUTLINE_PX
    gap = GAP_PX * unit
    tick = TICK_PX * unit
    size_font = SIZE_FONT_PX * unit
    extents = [outline]
    body = []

    # instance fills, large ones first
    order = sorted(range(len(boxes)),
                   key=lambda i: (-(boxes[i][3] - boxes[i][1]) * (boxes[i][4] - boxes[i][2]), i))
    for i in order:
        _, x0, y0, x1, y1 = boxes[i]
        body.append(f'<rect class="instance" x="{number(x0)}" y="{number(-y1)}" '
                    f'width="{number(x1 - x0)}" height="{number(y1 - y0)}" '
                    f'fill="{FILLS[i % len(FILLS)]}" stroke="none"/>')

    # outlines over every fill
    for i in order:
        _, x0, y0, x1, y1 = boxes[i]
        body.append(f'<rect x="{number(x0)}" y="{number(-y1)}" '
                    f'width="{number(x1 - x0)}" height="{number(y1 - y0)}" '
                    f'fill="none" stroke="{STROKE}" stroke-width="{number(unit)}"/>')
    body.append(f'<rect class="outline" x="{number(left)}" y="{number(-top_edge)}" '
                f'width="{number(width)}" height="{number(height)}" '
                f'fill="none" stroke="{INK}" stroke-width="{number(2 * unit)}"/>')

    # instance names
    obstacles = []
    for position, i in enumerate(order):
        name = boxes[i][0]
        covering = [boxes[j][1:] for j in order[position + 1:]]
        x, y, size, turned = label_spot(name, boxes[i][1:], covering, unit)
        half = text_width(name, size) / 2
        if turned:
            obstacles.append((x - size / 2, y - half, x + size / 2, y + half))
            body.append(f'<text class="instance" x="{number(x)}" y="{number(-y + 0.35 * size)}" '
                        f'transform="rotate(-90 {number(x)} {number(-y)})" '
                        f'font-size="{number(size)}" text-anchor="middle">{escape(name)}</text>')
        else:
            obstacles.append((x - half, y - size / 2, x + half, y + size / 2))
            body.append(f'<text class="instance" x="{number(x)}" y="{number(-y + 0.35 * size)}" '
                        f'font-size="{number(size)}" text-anchor="middle">{escape(name)}</text>')

    # pins
    pin_font = PIN_FONT_PX * unit
    dots = [(x - PIN_DOT_PX * unit, y - PIN_DOT_PX * unit, x + PIN_DOT_PX * unit, y + PIN_DOT_PX * unit)
            for _, x, y in found]
    spots = pin_labels(found, outline, obstacles + dots, unit)
    for pin in found:
        name, px, py = pin
        x, y, anchor, box = spots[pin]
        extents.append(box)
        if abs(y - py) > 1e-9 or abs(x - px) > gap:
            end = x + (unit if anchor == "end" else -unit)
            body.append(f'<polyline points="{number(px)},{number(-py)} {number(end)},{number(-y)}" '
                        f'fill="none" stroke="{LEADER}" stroke-width="{number(0.75 * unit)}"/>')
        body.append(f'<circle class="pin" cx="{number(px)}" cy="{number(-py)}" '
                    f'r="{number(PIN_DOT_PX * unit)}" fill="{PIN}"/>')
        body.append(f'<text class="pin" x="{number(x)}" y="{number(-y + 0.35 * pin_font)}" '
                    f'font-size="{number(pin_font)}" text-anchor="{anchor}" '
                    f'fill="{PIN}">{escape(name)}</text>')

    # width above the outline
    row = max([top_edge] + [box[3] for box in extents[1:]]) + gap
    body.append(f'<polyline points="{number(left)},{number(-row + tick)} {number(left)},{number(-row)} '
                f'{number(right)},{number(-row)} {number(right)},{number(-row + tick)}" '
                f'fill="none" stroke="{INK}" stroke-width="{number(unit)}"/>')
    label = f"{number(width)} um"
    body.append(f'<text class="size" x="{number((left + right) / 2)}" y="{number(-row - gap / 2)}" '
                f'font-size="{number(size_font)}" text-anchor="middle">{label}</text>')
    extents.append((left, row, right, row + gap / 2 + size_font))

    # height beside the outline
    column = max([right] + [box[2] for box in extents[1:]]) + gap
    body.append(f'<polyline points="{number(column - tick)},{number(-bottom)} {number(column)},{number(-bottom)} '
                f'{number(column)},{number(-top_edge)} {number(column - tick)},{number(-top_edge)}" '
                f'fill="none" stroke="{INK}" stroke-width="{number(unit)}"/>')
    label = f"{number(height)} um"
    middle = (bottom + top_edge) / 2
    text_x = column + gap / 2 + 0.8 * size_font
    body.append(f'<text class="size" x="{number(text_x)}" y="{number(-middle)}" '
                f'transform="rotate(-90 {number(text_x)} {number(-middle)})" '
                f'font-size="{number(size_font)}" text-anchor="middle">{label}</text>')
    extents.append((column, bottom, text_x + 0.3 * size_font, top_edge))

    # scale bar and cell name below
    floor = min([bottom] + [box[1] for box in extents[1:]]) - gap - size_font
    length = scale_length(width)
    body.append(f'<polyline points="{number(left)},{number(-floor - tick)} {number(left)},{number(-floor)} '
                f'{number(left + length)},{number(-floor)} {number(left + length)},{number(-floor - tick)}" '
                f'fill="none" stroke="{INK}" stroke-width="{number(1.5 * unit)}"/>')
    body.append(f'<text x="{number(left + length + gap / 2)}" y="{number(-floor + 0.35 * size_font)}" '
                f'font-size="{number(size_font)}">{length:g} um</text>')
    body.append(f'<text x="{number(right)}" y="{number(-floor + 0.35 * size_font)}" '
                f'font-size="{number(size_font)}" text-anchor="end">{escape(top.name)}</text>')
    extents.append((left, floor - size_font, right, floor))

    # page
    margin = MARGIN_PX * unit
    view_left = min(box[0] for box in extents) - margin
    view_bottom = min(box[1] for box in extents) - margin
    view_right = max(box[2] for box in extents) + margin
    view_top = max(box[3] for box in extents) + margin
    view_width, view_height = view_right - view_left, view_top - view_bottom
    page_height = round(PAGE_PX * view_height / view_width)
    head = [
        '<?xml version="1.0" encoding="UTF-8"?>',
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{PAGE_PX}" height="{page_height}" '
        f'viewBox="{number(view_left)} {number(-view_top)} {number(view_width)} {number(view_height)}" '
        f'font-family="Helvetica, Arial, sans-serif" fill="{INK}">',
        f'<desc>Floorplan of {escape(top.name)}, written by floorplan.py of laz-nester</desc>',
        f'<rect x="{number(view_left)}" y="{number(-view_top)}" width="{number(view_width)}" '
        f'height="{number(view_height)}" fill="#ffffff"/>',
    ]
    return "\n".join(head + body + ["</svg>", ""])


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    source, target, *named = argv

    layout, top = top_cell(source)
    boxes = instances(top)
    if not boxes:
        sys.exit(f"floorplan: top cell {top.name} of {source} has no child instance")
    found, layers = pins(layout, top)
    if named:
        missing = sorted(set(named) - {pin[0] for pin in found})
        if missing:
            sys.exit(f"floorplan: top cell {top.name} of {source} has no text {', '.join(missing)}")
        found = [pin for pin in found if pin[0] in named]

    text = drawing(top, boxes, found)
    partial = target + ".part"
    try:
        with open(partial, "w", encoding="utf-8", newline="\n") as handle:
            handle.write(text)
        os.replace(partial, target)
    except OSError as error:
        if os.path.exists(partial):
            os.remove(partial)
        sys.exit(f"floorplan: cannot write {target}: {error}")

    listed = ", ".join(f"{layer}/{datatype}" for layer, datatype in layers) or "none"
    print(f"floorplan: {target}, {len(boxes)} instances, {len(found)} pins, text layers {listed}")


if __name__ == "__main__":
    main(sys.argv[1:])
