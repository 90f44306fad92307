# Layout picture

# Run as: klayout -zz -rd gds=IN.gds -rd png=OUT.png [-rd width=PIXELS] -r tools/layout_png.py

import os
import sys

import pya

source = globals().get("gds")
target = globals().get("png")
pixels = int(globals().get("width", "900"))
if not source or not target:
    print("layout_png: give -rd gds=IN.gds -rd png=OUT.png", file=sys.stderr)
    sys.exit(2)
if not os.path.isfile(source):
    print(f"layout_png: no such GDS {source}", file=sys.stderr)
    sys.exit(1)

# Load the layout with the kit's layer colours when they are there
view = pya.LayoutView()
view.load_layout(source, False)
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.isfile(colours):
    view.load_layer_props(colours)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# Frame the cell with a small margin, keeping its aspect ratio
box = view.active_cellview().cell.dbbox()
box = box.enlarged(0.03 * box.width(), 0.03 * box.width())
view.zoom_box(box)
height = max(1, int(pixels * box.height() / box.width()))
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
view.save_image(target, pixels, height)
print(f"layout_png: wrote {target} ({pixels} x {height} pixels) from {source}")
