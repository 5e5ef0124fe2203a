#!/usr/bin/env python3
"""Draw a GDS file to a PNG picture with KLayout."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer/datatype, colour, KLayout stipple (0 solid, 1 hollow) and name, bottom first
LAYERS = [
    ((31, 0), 0xc6dbef, 0, "NWell"),
    ((14, 0), 0xcd853f, 1, "pSD"),
    ((1, 0), 0x3cb371, 0, "Activ"),
    ((5, 0), 0xd62728, 0, "GatPoly"),
    ((8, 0), 0x1f77b4, 9, "Metal1"),
    ((10, 0), 0x9467bd, 5, "Metal2"),
    ((30, 0), 0xe377c2, 9, "Metal3"),
    ((50, 0), 0xd4a017, 1, "Metal4"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600, help="picture width in pixels")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no such file: {args.gds}")
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except Exception as error:
        sys.exit(f"layout_png: cannot read {args.gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout_png: {args.gds} has {len(tops)} top cells, expected one")
    top = tops[0]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = 0xFF000000 | colour
        props.frame_color = 0xFF000000 | colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    if not os.path.isfile(args.png):
        sys.exit(f"layout_png: KLayout wrote no {args.png}")
    print(f"{args.png}: {top.name}, {box.width():.1f} x {box.height():.1f} um, {os.path.getsize(args.png)} bytes")


if __name__ == "__main__":
    main()
