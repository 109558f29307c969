"""PNG of a layout: layout/plot.py GDS PNG [WIDTH_PX]. Runs in a Python with the klayout module."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 1000
    if not os.path.exists(gds):
        sys.exit(f"layout/plot.py: {gds} is missing")
    layers = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    bbox = top.dbbox()
    height = max(100, int(width * bbox.height() / bbox.width()))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_box(bbox.enlarged(0.5, 0.5))
    view.save_image(png, width, height)
    print(f"{top.name}: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.1f} um2")


if __name__ == "__main__":
    main()
