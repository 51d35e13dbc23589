"""Draws doc/plots/bank_layout.png from the bank's GDS, which make bank-gds builds.

usage: klayout -zz -r scripts/bank_plot.py [-rd gds=build/gds/bank.gds] [-rd png=doc/plots/bank_layout.png]
"""
import os

import pya

gds = globals().get("gds", "build/gds/bank.gds")
png = globals().get("png", "doc/plots/bank_layout.png")
if not os.path.exists(gds):
    raise SystemExit(f"{gds} is missing: run make bank-gds")

# Layers shown: wells, diffusion, poly, the poly resistors, metal 1 to 4 and the MIM top plate
SHOWN = {
    (64, 20): "#f0e0a0", (65, 20): "#40a040", (66, 20): "#d03030", (66, 13): "#e07070",
    (68, 20): "#3050d0", (69, 20): "#d040d0", (70, 20): "#30b0b0", (71, 20): "#e08020",
    (89, 44): "#606060",
}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
layout = view.cellview(0).layout()
for (layer, datatype), colour in SHOWN.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)

box = view.cellview(0).cell.dbbox()
view.zoom_box(box.enlarged(2.0, 2.0))
width = 520
height = int(width * (box.height() + 4.0) / (box.width() + 4.0))
view.save_image(png, width, height)
print(f"wrote {png}, {width} x {height}")
