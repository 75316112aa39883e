"""Picture of the drawn fine_interp for the docs, in the kit's layer colours."""

import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

SHOWN = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1", "NWell"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/fine_interp.gds")
    parser.add_argument("--out", default="doc/plots/fine_interp_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                              / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        layer, _, purpose = node.name.partition(".")
        node.visible = layer in SHOWN and purpose == "drawing"
        view.set_layer_properties(layers, node)
        layers.next()
    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box.enlarged(1.0))
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.save_image(args.out, args.width, height)
    return 0


if __name__ == "__main__":
    main()
