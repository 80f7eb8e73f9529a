"""Layout picture of a drawn cell."""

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
    # take the PDK's layer colours
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.exists(lyp):
        sys.exit(f"render: no layer properties at {lyp}")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: render.py CELL.gds OUT.png [WIDTH_PX]")
    print(f"render: {sys.argv[1]} -> {sys.argv[2]}", flush=True)
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 1000)
