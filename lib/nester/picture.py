#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# picture.py    PNG of a layout with the kit's layer colours
# ---------------------------------------------------------------------------
"""picture.py IN.gds OUT.png [WIDTH HEIGHT]

Draws the whole of the top cell, every level of the hierarchy shown, with
the kit's layer properties from PDK_ROOT.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_FILE = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(argv):
    if len(argv) not in (2, 4):
        sys.exit(__doc__)
    source, target = argv[:2]
    width, height = (int(value) for value in argv[2:]) if len(argv) == 4 else (1600, 1000)
    kit = os.environ.get("PDK_ROOT", "")
    if not kit:
        sys.exit("picture: PDK_ROOT is not set, so the kit's layer colours cannot be found")
    properties = os.path.join(kit, LAYER_FILE)
    for path in (source, properties):
        if not os.path.isfile(path):
            sys.exit(f"picture: {path} is missing")

    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        sys.exit(f"picture: cannot read {source}: {error}")
    if len(layout.top_cells()) != 1:
        sys.exit(f"picture: {source} has {len(layout.top_cells())} top cells, not one")

    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, width, height)
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        sys.exit(f"picture: KLayout wrote no {target}")
    box = layout.top_cells()[0].dbbox()
    print(f"picture: {target}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
