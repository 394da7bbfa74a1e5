"""Render the drawn core to a PNG for the documents."""

import os
import sys

import klayout.lay as lay

# wells, diffusion and taps, poly, metals 1 to 4 with their vias, and the MIM plate
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (68, 44),
    (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44),
}


def render(gds, picture, width):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(picture, width, height, 0, 2, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"no layout at {sys.argv[1]}")
    render(sys.argv[1], sys.argv[2], 900)
