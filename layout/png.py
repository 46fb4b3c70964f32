"""Draw a built GDS to a PNG with the kit's KLayout layer colours.

Usage: $PYTHON_EXE layout/png.py CELL.gds OUT.png [WIDTH_PX]
"""

import os
import sys

from klayout import lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__.strip())
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 800
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"no layer properties at {layers}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # keep the cell's aspect ratio, the width as asked
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
