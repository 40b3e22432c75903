# ==============================================================================
# render_layout.py  PNG picture of a drawn layout
# ==============================================================================
"""Render a GDS to a PNG with the kit's layer colours.

    $PYTHON_EXE scripts/render_layout.py GDS PNG [--tile COLS ROWS --pitch W H]

With --tile, the top cell is repeated as an array mirrored about every shared
edge, at a pitch of W by H um, as cells are placed in a column and a row.
"""

import argparse
import os
import tempfile

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def tile(gds, cols, rows, pitch_x, pitch_y):
    """Write a mirrored COLS x ROWS array of the top cell; return its path."""
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    top = layout.create_cell("%s_%dx%d" % (cell.name, cols, rows))
    dbu = layout.dbu
    for col in range(cols):
        for row in range(rows):
            flip_x, flip_y = col % 2 == 1, row % 2 == 1
            x = (col + (1 if flip_x else 0)) * pitch_x
            y = (row + (1 if flip_y else 0)) * pitch_y
            # mirror about x then rotate: (M0) flips y, (R180 M0) flips x
            if flip_x and flip_y:
                trans = db.Trans(2, False, round(x / dbu), round(y / dbu))
            elif flip_x:
                trans = db.Trans(2, True, round(x / dbu), round(y / dbu))
            elif flip_y:
                trans = db.Trans(0, True, round(x / dbu), round(y / dbu))
            else:
                trans = db.Trans(0, False, round(x / dbu), round(y / dbu))
            top.insert(db.CellInstArray(cell.cell_index(), trans))
    handle, path = tempfile.mkstemp(suffix=".gds")
    os.close(handle)
    layout.write(path, db.SaveLayoutOptions())
    return path, top.name


def render(gds, png, cell_name=None, size=480):
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    cellview = view.cellview(index)
    if cell_name:
        cellview.cell = cellview.layout().cell(cell_name)
    bbox = cellview.cell.dbbox()
    height = max(1, round(size * bbox.height() / bbox.width()))
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--tile", nargs=2, type=int, metavar=("COLS", "ROWS"))
    parser.add_argument("--pitch", nargs=2, type=float, metavar=("W", "H"))
    parser.add_argument("--size", type=int, default=480, help="width in pixels")
    args = parser.parse_args()

    if args.tile:
        if not args.pitch:
            parser.error("--tile needs --pitch")
        path, name = tile(args.gds, *args.tile, *args.pitch)
        try:
            render(path, args.png, name, args.size)
        finally:
            os.remove(path)
    else:
        render(args.gds, args.png, size=args.size)


if __name__ == "__main__":
    main()
