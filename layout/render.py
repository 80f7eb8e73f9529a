"""Render a drawn cell's GDS to a PNG with the kit's layer colours.

usage: python render.py CELL.gds OUT.png [WIDTH_PX]

The top cell is drawn flat with all hierarchy levels shown. Run it with $PYTHON_EXE (the Python that has the
klayout module). The layer properties come from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp when
that file exists.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "2")
    index = view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 1000)
