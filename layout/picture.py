"""Draws the pixel's GDS to a small PNG for the documents (needs the klayout module)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 640                  # pixels a side
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn in this order, so that the wiring stays readable over the devices
SHOWN = {
    (64, 20): "nwell", (65, 20): "diff", (66, 20): "poly", (67, 20): "li",
    (68, 20): "met1", (69, 20): "met2", (70, 20): "met3", (89, 44): "capm", (71, 20): "met4",
}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    keep = set(SHOWN)
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in keep
        view.set_layer_properties(node, props)
        node.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(db.DBox(-0.5, -0.5, 40.5, 40.5))
    view.save_image(png, SIZE, SIZE)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py PIXEL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
