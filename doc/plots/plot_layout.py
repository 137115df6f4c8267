# Generates doc/plots/layout_CELL.png, a picture of a drawn cell's GDS in the kit's layer colours.
#
#   klayout -zz -r doc/plots/plot_layout.py -rd gds=build/layout/CELL.gds -rd output=doc/plots/layout_CELL.png
#
# Optional: -rd width=800 (pixels). The colours come from the kit's sg13g2.lyp
# under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech.

import os

import pya

WIDTH = int(globals().get("width", 800))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

try:
    source, target = gds, output  # noqa: F821 (from -rd)
except NameError:
    raise SystemExit("plot_layout: give -rd gds=CELL.gds -rd output=CELL.png")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(LYP)
view.max_hier()

# fit the top cell with a small margin; the longer side gets WIDTH pixels
box = view.active_cellview().cell.dbbox()
box = box.enlarged(0.03 * max(box.width(), box.height()))
scale = WIDTH / max(box.width(), box.height())
pixels = (max(1, round(box.width() * scale)), max(1, round(box.height() * scale)))
view.zoom_box(box)

os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
view.save_image_with_options(target, pixels[0], pixels[1], 0, 1, 0, box, False)
print(f"plot_layout: {source} ({box.width():.1f} x {box.height():.1f} um with margin) -> {target}, "
      f"{pixels[0]} x {pixels[1]} px")
