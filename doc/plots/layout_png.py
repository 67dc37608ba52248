"""Draws the comparator core's layout as a small PNG for the documents."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN
# GDS layer, datatype, fill colour; the rest of the stack stays hidden.
SHOWN = [
    ((64, 20), 0x2080FF),  # nwell
    ((65, 20), 0x30C030),  # diffusion
    ((66, 20), 0xE03030),  # poly
    ((67, 20), 0x8040C0),  # local interconnect
    ((68, 20), 0x20A0E0),  # metal 1
    ((69, 20), 0xE0A020),  # metal 2
    ((70, 20), 0x40C0A0),  # metal 3
    ((71, 20), 0xC04080),  # metal 4
    ((89, 44), 0x606060),  # MIM
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS of the drawn core, for example build/layout/comparator_core.gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"layout_png: {args.gds}: no such file; run make layout first", file=sys.stderr)
        return 1

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"layout_png: {args.gds}: not a readable GDS ({error})", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"layout_png: {args.gds}: {len(tops)} top cells, expected one", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    for (number, datatype), colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = tops[0].dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"layout_png: {args.png}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
