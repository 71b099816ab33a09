#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/flow/results/asap7/gopar_dig/base/6_final.gds")
LAYERS = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/asap7/KLayout/asap7.lyp")
PNG = os.path.join(ROOT, "doc/plots/flow_layout.png")
METALS = {19, 20, 30, 40, 50, 60, 70}  # M1 to M7 drawing, the layers that the router uses


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    for path in (gds, LAYERS):
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: missing {path}")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = node.source_layer in METALS and node.source_datatype == 0
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 640)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
