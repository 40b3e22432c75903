# ==============================================================================
# render_layout_sense.py  Small PNG of the sense amplifier layout
# ==============================================================================
# Run with the Python that carries the klayout module:
#   $PYTHON_EXE scripts/render_layout_sense.py build/gds/sense_amp.gds doc/layout_sense_amp.png

import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sense_amp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout_sense_amp.png"

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# The cell is about 14 um by 37 um, so the picture is tall.
view.save_image(png, 280, 640)
