"""Picture of the drawn stage for the documentation."""

import os
import sys

import klayout.lay as lay

# implants, markers and text make the picture harder to read
HIDDEN = {(93, 44), (94, 20), (81, 4), (235, 4), (65, 44), (66, 44), (67, 44)}


def main(argv):
    if len(argv) != 2:
        print("usage: picture.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 1
    source, target = argv
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype in (5, 16):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(target, 560, 1900)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
