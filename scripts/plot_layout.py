"""PNG of drawn leaves, one GDS each, with the kit's layer colours (run by make layout-plot)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def draw(gds, layer_properties, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main():
    if len(sys.argv) < 4 or len(sys.argv) % 2:
        sys.exit("usage: plot_layout.py LAYER_PROPERTIES GDS PNG [GDS PNG ...]")
    layer_properties = sys.argv[1]
    for gds, png in zip(sys.argv[2::2], sys.argv[3::2]):
        if not os.path.isfile(gds):
            sys.exit(f"missing layout: {gds}")
        draw(gds, layer_properties, png, 640)
        print(f"wrote {png}")


main()
