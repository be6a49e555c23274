"""Generates docs/img/giasdc_ota_layout.png: a plot of the drawn core giasdc_ota.

Reads the GDS that layout/giasdc_ota.tcl writes (build/layout/giasdc_ota.gds, `make layout`)
and draws it with KLayout's Python module (run with $PYTHON_EXE, `make layout-png`): the
flat layout in a few layers (n-well, active, poly, the poly resistor bodies, nSD, which
marks the rhigh ones, Metal1 to Metal5, MIM and TopMetal1), each in its own colour and
fill, at 8 pixels per um (port labels are left out: they crowd the middle, where the Metal3
columns run).
usage: $PYTHON_EXE tools/layout_png.py [GDS [PNG]]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
GDS = os.path.join(ROOT, "build", "layout", "giasdc_ota.gds")
PNG = os.path.join(ROOT, "docs", "img", "giasdc_ota_layout.png")

# (layer, datatype, name, fill colour, frame colour, dither pattern index)
LAYERS = [
    (31, 0, "NWell", 0xE0E0A0, 0xA0A060, 1),
    (1, 0, "Activ", 0x00C000, 0x008000, 0),
    (5, 0, "GatPoly", 0xD02020, 0x901010, 0),
    (128, 0, "PolyRes", 0xFF8000, 0xC06000, 0),
    (7, 0, "nSD", 0x2060FF, 0x2040C0, 5),
    (8, 0, "Metal1", 0x4060FF, 0x2040C0, 5),
    (10, 0, "Metal2", 0xA040C0, 0x803090, 9),
    (30, 0, "Metal3", 0x00B0B0, 0x008080, 13),
    (50, 0, "Metal4", 0xC0A000, 0x907000, 17),
    (67, 0, "Metal5", 0x808080, 0x505050, 21),
    (36, 0, "MIM", 0xFF60A0, 0xC04070, 1),
    (126, 0, "TopMetal1", 0xFFC080, 0xC08040, 25),
]


def main(gds, png):
    if not os.path.exists(gds):
        sys.stderr.write("layout_png.py: no %s (run make layout)\n" % gds)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, dt, name, fill, frame, dither in LAYERS:
        lp = lay.LayerPropertiesNode()
        lp.source = "%d/%d@%d" % (layer, dt, idx + 1)
        lp.name = name
        lp.fill_color = fill
        lp.frame_color = frame
        lp.dither_pattern = dither
        lp.transparent = True
        view.insert_layer(view.end_layers(), lp)
    cv = view.cellview(idx)
    box = cv.layout().top_cell().dbbox().enlarged(1.0, 1.0)
    scale = 8.0  # pixels per um
    width = int(box.width() * scale)
    height = int(box.height() * scale)
    view.resize(width, height)
    view.zoom_box(box)
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, width, height)
    print("layout_png.py: wrote %s (%d x %d px)" % (png, width, height))
    return 0


if __name__ == "__main__":
    args = sys.argv[1:]
    sys.exit(main(args[0] if args else GDS, args[1] if len(args) > 1 else PNG))
