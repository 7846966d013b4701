# ------------------------------------------------------------------------------
# png.py: PNG of a GDS top cell in the kit's colours
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/png.py build/layout/CELL.gds docs/plots/CELL.png
# Draws the whole hierarchy of the top cell with the kit's KLayout layer
# properties, about 800 px wide, for the datasheet.
import os
import sys

import klayout.lay as lay

WIDTH_PX = 800
MARGIN = 1.05   # border around the cell, as a share of its size


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    box = top.dbbox()
    height_px = max(1, round(WIDTH_PX * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * (MARGIN - 1) / 2, box.height() * (MARGIN - 1) / 2))
    view.save_image(png, WIDTH_PX, height_px)
    print(f"png.py: {top.name} {box.width():.1f} x {box.height():.1f} um -> {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py CELL.gds CELL.png")
    render(sys.argv[1], sys.argv[2])
