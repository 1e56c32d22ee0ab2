#!/usr/bin/env python3
"""Renders a GDS to a small PNG with the sky130 layers that show the floorplan."""
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# LAYERS
# GDS layer, datatype, fill colour; drawn in this order, the lowest first
LAYERS = [
    (64, 20, 0xC8C8A0, "nwell"),
    (65, 20, 0x40B040, "diff"),
    (65, 44, 0x80C080, "tap"),
    (66, 20, 0xD04040, "poly"),
    (67, 20, 0xA080E0, "li"),
    (68, 20, 0x4070E0, "met1"),
    (69, 20, 0xE080E0, "met2"),
    (70, 20, 0x40C0C0, "met3"),
    (89, 44, 0xE0A040, "capm"),
    (71, 20, 0xA0A0A0, "met4"),
]


def render(gds, output, width):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{gds}: expected one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    if box.empty():
        raise SystemExit(f"{gds}: the top cell is empty")
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.max_hier()
    for number, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = 0xFF000000 | colour
        props.frame_color = 0xFF000000 | colour
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)
    view.zoom_box(box.enlarged(box.width() * 0.005, box.height() * 0.02))
    view.save_image_with_options(str(output), width, height, 0, 2, 0, db.DBox(), False)
    return box


def place(spec):
    """CELL=X,Y: build/gds/CELL.gds with its origin at (X, Y) um."""
    try:
        name, origin = spec.split("=")
        x, y = (float(value) for value in origin.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{spec}: expected CELL=X,Y")
    return name, x, y


def assemble(placements, gds_root, output):
    """One GDS that holds every placed block as an instance, for the picture only."""
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("drawn_blocks")
    for name, x, y in placements:
        path = gds_root / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"{path}: no such GDS")
        block = db.Layout()
        block.read(str(path))
        if len(block.top_cells()) != 1:
            raise SystemExit(f"{path}: expected one top cell")
        cell = combined.create_cell(name)
        cell.copy_tree(block.top_cells()[0])
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    combined.write(str(output))


def main(argv=None):
    parser = argparse.ArgumentParser()
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--gds", type=Path)
    source.add_argument("--place", type=place, action="append",
                        help="CELL=X,Y, repeated: build/gds/CELL.gds placed at (X, Y) um")
    parser.add_argument("--gds-root", type=Path, default=Path("build/gds"))
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)
    gds = args.gds
    if args.place:
        gds = args.gds_root / f"{args.output.stem}_picture.gds"
        assemble(args.place, args.gds_root, gds)
    if not gds.is_file():
        raise SystemExit(f"{gds}: no such GDS")
    try:
        box = render(gds, args.output, args.width)
    finally:
        if args.place:
            gds.unlink()
    size = args.output.stat().st_size
    print(f"{args.output}: {box.width():.2f} x {box.height():.2f} um, {size / 1000:.0f} kB")
    if size > 200_000:
        raise SystemExit(f"{args.output}: {size} bytes, over the 200 kB limit")


if __name__ == "__main__":
    sys.exit(main())
