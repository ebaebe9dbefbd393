"""The layout pictures of the datasheet: docs/layout_CELL.png from build/gds/CELL.gds.

    klayout -zz -r docs/plot_layout.py -rd cells="lna_match lna_cancel"

Run from the project's root after `make gds`; each GDS is drawn with the kit's layer colours
(sky130A.lyp), every level of the hierarchy shown, fitted to a picture 900 pixels wide.
A GDS that is missing stops the script with an error; no picture is left half made."""

import os
import sys

import pya

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
lyp = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
names = globals().get("cells", "lna_match lna_cancel").split()
for cell in names:
    gds = os.path.join("build", "gds", f"{cell}.gds")
    png = os.path.join("docs", f"layout_{cell}.png")
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: {gds} is missing (make gds)")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    width = 900
    height = max(200, min(1400, int(width * box.height() / max(box.width(), 1e-9))))
    view.save_image(png, width, height)
    print(f"plot_layout: {png} ({box.width():.1f} x {box.height():.1f} um)")
