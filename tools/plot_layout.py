#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py -- picture of one drawn cell for the datasheet
# ==============================================================================
"""Write a PNG of one drawn cell from the GDS that `signoff extract` leaves.

    python3 tools/plot_layout.py CELL OUTPUT.png [WIDTH]

CELL is read from build/extracted/CELL.gds, so run
`signoff extract signoff/timing_core.toml CELL` first. WIDTH is in pixels.
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS_FOLDER = Path(__file__).resolve().parent.parent / "build" / "extracted"

# ------------------------------------------------------------------------------
# Layers, bottom to top
# ------------------------------------------------------------------------------
# Only the layers that show the devices and their wiring are drawn.

LAYERS = [
    # name    layer datatype  colour    dither
    ("nwell",  64, 20, 0xb0b0b0, 1),
    ("diff",   65, 20, 0x2e8b2e, 0),
    ("tap",    65, 44, 0x6b8e23, 0),
    ("poly",   66, 20, 0xd02020, 0),
    ("licon",  66, 44, 0x000000, 0),
    ("li1",    67, 20, 0x8a2be2, 5),
    ("met1",   68, 20, 0x1e6fd0, 5),
    ("via1",   68, 44, 0x202020, 0),
    ("met2",   69, 20, 0xe08a00, 9),
    ("met3",   70, 20, 0x00a0a0, 9),
]


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    cell, output = argv[0], Path(argv[1])
    width = int(argv[2]) if len(argv) > 2 else 640
    gds = GDS_FOLDER / f"{cell}.gds"
    if not gds.exists():
        sys.exit(f"plot_layout: {gds} is missing; run signoff extract first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.3")
    index = view.load_layout(str(gds), False)
    view.max_hier()

    layout = view.cellview(index).layout()
    top = layout.cell(cell) or layout.top_cell()
    view.select_cell(top.cell_index(), index)

    view.clear_layers()
    for name, number, datatype, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(0.2, 0.2))
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(output), width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {output} ({output.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv[1:])
