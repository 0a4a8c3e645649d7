#!/usr/bin/env python3
"""Picture of the drawn core"""

# Writes doc/core_layout.png from build/layout/cuasdac_core.gds unless told otherwise.

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Metal 3 to 5 cover the whole core, so they are left out and the MIM plates drawn as outlines
HIDDEN = {(70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (97, 44), (235, 4), (81, 4)}
OUTLINED = {(89, 44)}


def draw(layout, picture, width):
    view = lay.LayoutView()
    view.load_layout(str(layout), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current()
        layer = (props.source_layer, props.source_datatype)
        if layer in HIDDEN or props.source_datatype in (5, 16):
            props.visible = False
            view.set_layer_properties(entry, props)
        elif layer in OUTLINED:
            props.dither_pattern = 1
            props.frame_color = 0x404040
            props.width = 1
            view.set_layer_properties(entry, props)
        entry.next()
    view.zoom_fit()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(picture), width, height)
    return picture


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", nargs="?", default=ROOT / "build/layout/cuasdac_core.gds")
    parser.add_argument("picture", nargs="?", default=ROOT / "doc/core_layout.png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args(argv)
    if not Path(args.layout).is_file():
        print(f"error: {args.layout}: no such layout", file=sys.stderr)
        return 1
    print(f"drawing {args.layout}", file=sys.stderr)
    picture = draw(args.layout, args.picture, args.width)
    print(f"wrote {picture} ({Path(picture).stat().st_size // 1024} kB)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
