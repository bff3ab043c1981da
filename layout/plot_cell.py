"""Writes a PNG of a built cell for the documents: plot_cell.py build/gds/CELL.gds doc/layout/CELL.png"""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def plot(gds, png, size=800):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    if box.width() >= box.height():
        width, height = size, max(100, int(size * box.height() / box.width()))
    else:
        width, height = max(100, int(size * box.width() / box.height())), size
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_cell.py CELL.gds CELL.png")
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"no layout at {sys.argv[1]}")
    plot(sys.argv[1], sys.argv[2])
