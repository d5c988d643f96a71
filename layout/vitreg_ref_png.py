# ------------------------------------------------------------------------------
# vitreg_ref_png.py                 layout picture of the reference core
# ------------------------------------------------------------------------------
"""Render a GDS written by Magic into a PNG with the kit's layer colours.

Run with KLayout's Python ($PYTHON_EXE), for example
    $PYTHON_EXE layout/vitreg_ref_png.py build/layout/vitreg_ref.gds doc/img/vitreg_ref_layout.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH  = 900
HEIGHT = 700


def render(gds, png, width=WIDTH, height=HEIGHT, cell=None):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(layers):
        view.load_layer_props(layers)
    if cell:
        view.active_cellview().cell_name = cell
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(0.03 * box.width(), 0.08 * box.height()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: vitreg_ref_png.py LAYOUT.gds OUT.png [WIDTH HEIGHT [CELL]]")
    size = [int(value) for value in sys.argv[3:5]] or [WIDTH, HEIGHT]
    render(sys.argv[1], sys.argv[2], *size, *sys.argv[5:6])
