"""Routed receive logic from the flow's final GDS: the wires and vias of the top cell over the placed cells' outlines."""

import sys

import klayout.lay as lay

SIZE = 512


def main():
    if len(sys.argv) != 4:
        print("usage: plot_flow.py LAYOUT.gds LAYERS.lyp OUT.png")
        return 2
    layout, layers, out = sys.argv[1:]
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("inst-color", "#303030")
    view.load_layout(layout, False)
    view.load_layer_props(layers)
    # top level only, since the cells' own shapes would hide the routing at this size
    view.max_hier_levels = 1
    view.zoom_fit()
    view.save_image(out, SIZE, SIZE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
