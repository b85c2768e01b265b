"""Routed receive logic from the flow's final GDS: the signal wiring of M2 to M4 over the placed cells' outlines."""

import sys

import klayout.lay as lay

SIZE = 640
# asap7 GDS layer, colour; M1 and M5 upward carry mostly the power grid, so they are left out
WIRING = ((20, "#3f7fff"), (30, "#ff5f3f"), (40, "#3fdf5f"))


def main():
    if len(sys.argv) != 4:
        print("usage: plot_flow.py LAYOUT.gds LAYERS.lyp OUT.png")
        return 2
    layout, _, out = sys.argv[1:]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("inst-color", "#c0c0c0")
    view.load_layout(layout, False)
    for layer, colour in WIRING:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/0@1"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 0
        properties.width = 0
        view.insert_layer(view.end_layers(), properties)
    # top level only, since the cells' own shapes would hide the routing at this size
    view.max_hier_levels = 1
    view.zoom_fit()
    view.save_image(out, SIZE, SIZE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
