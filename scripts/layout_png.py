#!/usr/bin/env python3
"""Render a GDS top cell to a PNG with KLayout (run with $PYTHON_EXE, which has the klayout module)."""
import argparse

import klayout.db as db
import klayout.lay as lay

# drawing layers of the kit (layer, datatype) and their colours, bottom up
LAYERS = [
    ((64, 20), "#80a0ff", "nwell"),
    ((65, 20), "#40c040", "diff"),
    ((65, 44), "#40c040", "tap"),
    ((66, 20), "#ff4040", "poly"),
    ((67, 20), "#c060ff", "li1"),
    ((68, 20), "#4060ff", "met1"),
    ((69, 20), "#ff60c0", "met2"),
    ((70, 20), "#40d0d0", "met3"),
    ((71, 20), "#d0a040", "met4"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
