"""Routed logic as a PNG"""
import argparse
import os
import sys

import klayout.lay as lay

# GDS layers of the routing metals M2 to M7
METALS = (20, 30, 40, 50, 60, 70)


def main():
    parser = argparse.ArgumentParser(description="Draw the routed logic from the flow's GDS")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=640, help="image width and height in pixels")
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.gds):
        print(f"flow-plot: no GDS at {arguments.gds}; run flow/run.sh first", file=sys.stderr)
        return 1

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.load_layout(arguments.gds, True)
    layer_properties = os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "KLayout", "asap7.lyp")
    view.load_layer_props(layer_properties)

    # Show only the drawn metals
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        node.visible = node.source_layer in METALS and node.source_datatype == 0
        view.set_layer_properties(layers, node)
        layers.next()
    view.max_hier()
    view.zoom_fit()

    # Write the image
    print(f"flow-plot: writing {arguments.png}")
    view.save_image(arguments.png, arguments.size, arguments.size)
    return 0


if __name__ == "__main__":
    sys.exit(main())
