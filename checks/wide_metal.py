#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wide_metal.py    metal spacing beside wide lines
# ---------------------------------------------------------------------------

import sys

import klayout.db as db

from guard_rings import InputError, cell_count, load_layers, read_layout

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

LAYER_NAMES = {metal: f"{metal}.drawing" for metal in METALS}
LAYER_NAMES["IND"] = "IND.drawing"

# rule, metal, least space, line width exceeded, run exceeded (um)
RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0),
         ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in (2, 3, 4, 5):
    RULES.append((f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0))
    RULES.append((f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0))
RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# layer left out of the wide lines of each metal
EXCLUDED = {"TopMetal2": "IND"}

# The kit counts a run only from 1 nm above its figure.
RUN_MARGIN = 0.001


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

# A wide line is what survives shrinking the metal by half the width and
# growing it back, so a line exactly at the width is not wide. The space is
# measured between any metal edge and an edge of a wide line, the run as
# the projection of one edge on the other.
def wide_lines(metal, width, grid):
    half = round(width / 2 / grid)
    return metal.sized(-half).sized(half)


# The kit's deck measures with shielding on. A wide line's edges are the
# edges of its wide part too and shield it, so the deck misses two wide lines
# too close to each other. The check runs unshielded and so also measures
# across a line in the gap; at the least widths and spaces of M1.a, M1.b,
# Mn.a, Mn.b, TM2.a and TM2.b only the gap of M1.f has room for one.
def rule_pairs(metal, wide, space, run, grid):
    least = round(run / grid) + round(RUN_MARGIN / grid)
    pairs = metal.separation_check(wide, round(space / grid), False,
                                   db.Metrics.Euclidian, None, least, None,
                                   False)
    unique = {}
    for pair in pairs.each():
        key = frozenset((str(pair.first), str(pair.second)))
        unique.setdefault(key, pair)
    return list(unique.values())


def overlap(edge, onto):
    """Interval of edge projected on onto, as distances along onto."""
    direction = onto.d()
    length = onto.length()
    if length == 0:
        return 0.0, 0.0
    along = [((point - onto.p1).x * direction.x +
              (point - onto.p1).y * direction.y) / length
             for point in (edge.p1, edge.p2)]
    return max(min(along), 0.0), min(max(along), length)


def run_length(pair):
    runs = [overlap(pair.first, pair.second), overlap(pair.second, pair.first)]
    return max(max(high - low, 0.0) for low, high in runs)


# middle of the gap over the run, in database units
def gap_centre(pair):
    first, second = pair.first, pair.second
    low, high = overlap(first, second)
    length = second.length()
    if high < low or length == 0:
        centre = pair.bbox().center()
        return centre.x, centre.y
    direction = second.d()
    middle = (low + high) / 2 / length
    x = second.p1.x + direction.x * middle
    y = second.p1.y + direction.y * middle
    # foot of that point on the first edge's line
    along = first.d()
    scale = ((x - first.p1.x) * along.x + (y - first.p1.y) * along.y) / \
        max(first.sq_length(), 1)
    foot_x = first.p1.x + along.x * scale
    foot_y = first.p1.y + along.y * scale
    return (x + foot_x) / 2, (y + foot_y) / 2


def violations(regions, grid):
    found = []
    for order, (rule, metal, space, width, run) in enumerate(RULES):
        drawn = regions[metal]
        if drawn.is_empty():
            continue
        source = drawn
        if metal in EXCLUDED:
            source = drawn - regions[EXCLUDED[metal]]
        wide = wide_lines(source, width, grid)
        if wide.is_empty():
            continue
        for pair in rule_pairs(drawn, wide, space, run, grid):
            x, y = gap_centre(pair)
            found.append((order, x, y, rule, metal, space,
                          width, pair.distance() * grid,
                          run_length(pair) * grid))
    return sorted(found)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv):
    try:
        layers, layout, cell = read_layout(
            argv, "wide_metal.py",
            "Check the spacing of metal beside wide lines.", LAYER_NAMES)
    except InputError as error:
        print(f"wide metal: error: {error}")
        return 2

    um = layout.dbu
    regions = load_layers(layout, cell, layers)
    found = violations(regions, um)
    for _, x, y, rule, metal, space, width, distance, run in found:
        print(f"{rule} {metal} space {distance:.3f} um at ({x * um:.3f}, "
              f"{y * um:.3f}), least {space:g} um beside a line wider than "
              f"{width:g} um over a run of {run:.3f} um")

    print(f"wide metal: {cell_count(cell)} cells, {len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
