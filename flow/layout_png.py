import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 480
HEIGHT = 480

# Boundary and area-ID layers cover the cells and wires under them.
HIDDEN = {"prBoundary", "areaid"}


def main(argv):
    if len(argv) != 2:
        print("usage: layout_png.py FINAL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = Path(argv[0]), Path(argv[1])
    if not gds.is_file():
        print(f"missing {gds}", file=sys.stderr)
        return 1
    colours = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "sky130hd.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()

    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if any(word in properties.name for word in HIDDEN):
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()

    view.save_image(str(png), WIDTH, HEIGHT)
    if not png.is_file():
        print(f"no image written to {png}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
