"""Draw a GDS cell to a PNG with the kit's layer colours, turned so that its long side runs across.

Usage: plot_layout.py GDS PNG [LONG_SIDE_PX]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

HIDDEN = {"81/4", "235/4"}  # outline and prBoundary hide the drawing under them


def main():
    gds, png = sys.argv[1], sys.argv[2]
    long_side = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make layout first")

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top.bbox().height() > top.bbox().width():
        top.flatten(True)
        top.transform(db.Trans(db.Trans.R90))
    box = top.dbbox().enlarged(0.5, 0.5)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        if layer.source.split("@")[0] in HIDDEN:
            layer.visible = False

    width = long_side
    height = max(1, round(long_side * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main()
