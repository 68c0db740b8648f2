# Layout picture for the documents

import os
import sys

import klayout.lay as lay


def main(gds, png):
    layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                    "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"plot: no layout at {gds}")
    if not os.path.isfile(layer_properties):
        sys.exit(f"plot: no layer properties at {layer_properties}")

    # show every level of the hierarchy on a white background
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    print(f"plot: writing {png}")
    view.save_image(png, 1200, 900)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/plot.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
