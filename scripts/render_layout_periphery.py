# ==============================================================================
# render_layout_periphery.py  PNG views of the drawn periphery blocks
# ==============================================================================
"""Render a GDS to a small PNG with the kit's layer colours.

Usage: $PYTHON_EXE scripts/render_layout_periphery.py GDS PNG [WIDTH]
"""

import os
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 480
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()

    # Height follows the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(120, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
