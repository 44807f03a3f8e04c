#!/usr/bin/env python3
"""Draw a built GDS to a small PNG with the kit's layer colours.

The layout pictures in doc/ are written by this script, for example
$PYTHON_EXE scripts/plot_layout.py build/layout/trsw.gds doc/trsw_layout.png
($PYTHON_EXE has the klayout module).
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# boundary, thick oxide, implants and poly cut, which would hide the devices
HIDDEN = {(235, 4), (75, 20), (93, 44), (94, 20), (125, 20), (95, 20)}


def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise FileNotFoundError(f"no layer properties at {path}")
    return path


def plot(gds, png, width):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(layer_file()))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700, help="image width in pixels")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"plot_layout: error: no file {args.gds}", file=sys.stderr)
        return 1
    try:
        plot(args.gds, args.png, args.width)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"plot_layout: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
