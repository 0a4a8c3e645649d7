#!/usr/bin/env python3
"""Reference rail resistance from drawn metal"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# Sheet resistance in milliohm a square and cut resistance in milliohm, as the extract
# section of the kit's Magic technology description gives them
METALS = {1: (68, 125), 2: (69, 125), 3: (70, 47), 4: (71, 47), 5: (72, 29)}
CUTS = {1: (68, 44, 4500), 2: (69, 44, 3410), 3: (70, 44, 3410), 4: (71, 44, 380)}
DRAWING = 20
DIFFUSION = (65, 20)
TAP = (65, 44)
MIM_PLATES = {3: (89, 44), 4: (97, 44)}


class RailError(ValueError):
    pass


class Drawing:
    """The flattened top cell of a GDS file, one merged region a layer."""

    def __init__(self, path, cell=None):
        path = Path(path)
        if not path.is_file():
            raise RailError(f"{path}: no such layout")
        self.layout = db.Layout()
        self.layout.read(str(path))
        if cell:
            if not self.layout.has_cell(cell):
                raise RailError(f"{path}: no cell {cell}")
            self.top = self.layout.cell(cell)
        else:
            self.top = self.layout.top_cell()
        self.scale = self.layout.dbu
        self.cache = {}

    def region(self, layer, datatype):
        key = (layer, datatype)
        if key not in self.cache:
            index = self.layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.cache[key] = region.merged()
        return self.cache[key]

    def label(self, text):
        """The metal level and position of a net label in the top cell."""
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            level = next((level for level, (number, _) in METALS.items() if number == info.layer), None)
            if level is None:
                continue
            for shape in self.top.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == text:
                    return level, shape.text.position()
        raise RailError(f"no label {text} on metal in the top cell")

    def um(self, value):
        return value * self.scale


def centre_y(drawing, region):
    boxes = [polygon.bbox() for polygon in region.each()]
    return drawing.um(sum(box.center().y for box in boxes) / len(boxes))


def branch(drawing, level, polygon, entry_y):
    """Milliohm from the cuts entering polygon at entry_y to the transistor sources below it."""
    shape = db.Region(polygon)
    if level == 1:
        overlap = shape & drawing.region(*DIFFUSION)
        return 0.0 if not overlap.is_empty() else None

    layer, datatype, per_cut = CUTS[level - 1]
    cuts = drawing.region(layer, datatype).interacting(shape)
    if level - 1 in MIM_PLATES:
        cuts = cuts.not_interacting(drawing.region(*MIM_PLATES[level - 1]))
    below = drawing.region(METALS[level - 1][0], DRAWING).interacting(cuts)

    conductance, used = 0.0, db.Region()
    for lower in below.each():
        landing = cuts.interacting(db.Region(lower))
        deeper = branch(drawing, level - 1, lower, centre_y(drawing, landing))
        if deeper is None:
            continue
        conductance += 1.0 / (per_cut / landing.count() + deeper)
        used += landing
    if conductance == 0.0:
        return None

    lateral = 0.0
    if entry_y is not None:
        width = drawing.um(polygon.bbox().width())
        lateral = METALS[level][1] * abs(entry_y - centre_y(drawing, used)) / width
    return lateral + 1.0 / conductance


def rail(drawing, name):
    """Milliohm from the labelled pin of a rail, held at one potential, to every driver source on it."""
    level, position = drawing.label(name)
    probe = db.Region(db.Box(position, position).enlarged(1))
    pins = drawing.region(METALS[level][0], DRAWING).interacting(probe)
    if pins.is_empty():
        raise RailError(f"label {name} is on no metal {level} shape")
    value = branch(drawing, level, next(pins.each()), None)
    if value is None:
        raise RailError(f"rail {name} reaches no transistor source")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", help="top cell (default: the file's only top cell)")
    parser.add_argument("--rails", nargs="+", default=["vrefp", "vrefn"])
    args = parser.parse_args(argv)
    try:
        print(f"reading {args.layout}", file=sys.stderr)
        drawing = Drawing(args.layout, args.cell)
        figures = {}
        for name in args.rails:
            print(f"tracing {name}", file=sys.stderr)
            figures[name] = rail(drawing, name)
    except RailError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"rail_{name}_mohm = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
