"""Render a drawn cell's GDS to a small PNG with the kit's KLayout layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LIMIT_BYTES = 150_000


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("render_layout: PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        sys.exit(f"render_layout: no layer properties at {path}")
    return path


def render(gds, cell, png, width):
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        sys.exit(f"render_layout: {gds} has no cell {cell}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.8")
    view.max_hier()
    view.active_cellview().cell_name = cell
    view.zoom_fit()

    box = layout.cell(cell).dbbox()
    height = max(1, round(width * box.height() / box.width()))

    # Fewer pixels until the file is small enough for the repository.
    while True:
        view.save_image(str(png), width, height)
        if png.stat().st_size <= LIMIT_BYTES or width <= 200:
            break
        width, height = int(width * 0.8), max(1, int(height * 0.8))
    if png.stat().st_size > LIMIT_BYTES:
        sys.exit(f"render_layout: {png} is {png.stat().st_size} bytes, over {LIMIT_BYTES}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="top cell, the file's stem unless given")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"render_layout: no GDS at {args.gds}")
    render(args.gds, args.cell or args.gds.stem, args.png, args.width)


if __name__ == "__main__":
    main()
