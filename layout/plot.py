# Layout plot of one drawn block

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("KLAYOUT_PATH") or sys.exit("plot.py: set KLAYOUT_PATH to the kit's klayout folder"), "tech", "sg13g2.lyp")
TITLE_LAYER = (255, 0)

if len(sys.argv) != 3:
    raise SystemExit("usage: plot.py IN.gds OUT.png")
gds, png = sys.argv[1:]

# load the drawn block with the kit's layer colours
print("plot.py: reading", gds)
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# write the size as a title above the block, on a layer of its own
layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.dbbox()
title = f"{top.name}  {box.width():.1f} x {box.height():.1f} um  ({box.width() * box.height():.0f} um2)"
text = db.TextGenerator.default_generator().text(title, layout.dbu, 4.0)
text.move(round(box.left / layout.dbu) - text.bbox().left, round((box.top + 2.0) / layout.dbu) - text.bbox().bottom)
top.shapes(layout.layer(*TITLE_LAYER)).insert(text)
node = lay.LayerPropertiesNode()
node.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@1"
node.fill_color = node.frame_color = 0x000000
node.dither_pattern = 0
view.insert_layer(view.end_layers(), node)

# render and save
frame = top.dbbox().enlarged(2.0, 2.0)
view.zoom_box(frame)
width = 1100
height = int(width * frame.height() / frame.width())
view.save_image(png, width, height)
print("plot.py:", title)
print("plot.py: wrote", png, os.path.getsize(png), "bytes")
