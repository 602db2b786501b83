"""Render the drawn core to a PNG for the documents, with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="ldo_core")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()
    for path in (Path(args.gds), LAYER_PROPERTIES):
        if not path.is_file():
            sys.exit(f"layout_plot: {path} is missing")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"layout_plot: {args.gds} has no cell {args.cell}")
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
