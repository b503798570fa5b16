#!/usr/bin/env python3
"""Copy the decoder's routed GDS for sign-off, with each pin shape drawn on its metal too.

The flow draws a port's last 0.34 um only as a pin shape (datatype 16) and puts the label there, and
a flattened read that keeps drawing layers alone would leave the label off metal. Run with
$PYTHON_EXE, which has the klayout module.
"""
import argparse

import klayout.db as db

PIN, DRAWING = 16, 20
METALS = (67, 68, 69, 70, 71, 72)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.source)
    top = layout.top_cell()
    added = 0
    for metal in METALS:
        pins = layout.find_layer(metal, PIN)
        if pins is None:
            continue
        drawing = layout.layer(metal, DRAWING)
        for shape in top.shapes(pins).each():
            top.shapes(drawing).insert(shape.polygon)
            added += 1
    if added == 0:
        raise SystemExit(f"{args.source}: no pin shapes on any metal")
    layout.write(args.target)
    print(f"{args.target}: {added} pin shapes drawn on their metal")


if __name__ == "__main__":
    main()
