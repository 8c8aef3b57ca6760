"""Draws a routed GDS as a PNG with KLayout's layer colours."""

import re
import sys

import klayout.lay as lay

# Routing metal from M2 up, and the boundary; the cell layers below would cover the routes.
SHOWN = re.compile(r"\d+\s*/\s*0\s+(M[2-9]|V[2-8]|BOUNDARY|prBoundary)\b", re.IGNORECASE)


def main():
    gds, layers, image, pixels = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    layers_shown = view.begin_layers()
    while not layers_shown.at_end():
        properties = layers_shown.current().dup()
        properties.visible = bool(SHOWN.match(properties.name or ""))
        view.set_layer_properties(layers_shown, properties)
        layers_shown.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, pixels, pixels)


if __name__ == "__main__":
    main()
