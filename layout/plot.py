"""Draw a GDS into a small PNG (make plot, make flow-plot), with $PYTHON_EXE, which has klayout."""
import os
import sys

import klayout.lay as lay

# metal 1 to 4 drawing: inside the routed sequencer the cells' own shapes hide the wires at this size
ROUTING = {(68, 20), (69, 20), (70, 20), (71, 20)}


def main(gds, png, width=900, shown=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    if shown is not None:
        layers = view.begin_layers()
        while not layers.at_end():
            props = layers.current()
            props.visible = (props.source_layer, props.source_datatype) in shown
            layers.next()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[3] == "--routing":
        main(sys.argv[1], sys.argv[2], width=560, shown=ROUTING)
    elif len(sys.argv) == 3:
        main(sys.argv[1], sys.argv[2])
    else:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png [--routing]")
