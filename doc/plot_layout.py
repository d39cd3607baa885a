import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description="Render a cell of a GDS file to a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="vco")
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    if not Path(arguments.gds).is_file():
        raise SystemExit(f"no layout at {arguments.gds}: run make gds first")
    if not LAYERS.is_file():
        raise SystemExit(f"no layer properties at {LAYERS}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(arguments.gds, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(arguments.cell)
    if cell is None:
        raise SystemExit(f"{arguments.gds} has no cell {arguments.cell}")
    view.select_cell(cell.cell_index(), index)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.save_image_with_options(arguments.output, arguments.width, height, 0, 0, 0, db.DBox(), False)
    print(f"{arguments.output}: {arguments.cell}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
