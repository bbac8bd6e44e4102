# Layout plot of the drawn ring
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, size=900):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # hide the implant and well layers, which cover the devices in flat colour
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if (props.source_layer, props.source_datatype) in ((93, 44), (94, 20), (95, 20), (64, 20)):
            props.visible = False
            view.set_layer_properties(layers, props)
        layers.next()
    print("layout_plot: %s -> %s" % (gds, png))
    view.save_image(png, size, size)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
