"""Renders the core's GDS to the PNG in doc/, with the kit's layer colours."""
import argparse
import os

import klayout.lay as lay

# layers shown: devices, then the metals and vias of the wiring
SHOWN = {"Activ", "pSD", "GatPoly", "PolyRes", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "Via1", "Via2", "Via3", "Via4"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")

    # drawing layers only, no pins, labels or markers
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        name = node.name.split(".")[0] if node.name else ""
        node.visible = name in SHOWN and node.source_datatype == 0
        layer.next()

    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = round(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 0, 2, 0, box, False)


if __name__ == "__main__":
    main()
