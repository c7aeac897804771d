#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot.py  renders the drawn ota to a PNG
# ----------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    # layer, datatype, fill, frame
    (64, 20, "#c8e6c9", "#81c784"),   # nwell
    (65, 20, "#a5d6a7", "#2e7d32"),   # diffusion
    (65, 44, "#ffe082", "#ff8f00"),   # tap
    (66, 20, "#ef9a9a", "#c62828"),   # poly
    (67, 20, "#ce93d8", "#6a1b9a"),   # local interconnect
    (68, 20, "#90caf9", "#1565c0"),   # metal1
    (69, 20, "#f48fb1", "#ad1457"),   # metal2
    (70, 20, "#80deea", "#00838f"),   # metal3
    (89, 44, "#bcaaa4", "#4e342e"),   # MIM top plate
    (71, 20, "#b0bec5", "#37474f"),   # metal4
]

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.clear_layers()
for layer, datatype, fill, frame in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = int(fill[1:], 16)
    properties.frame_color = int(frame[1:], 16)
    properties.dither_pattern = 0
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()

# keep the aspect of the cell so the image stays small
box = view.active_cellview().cell.dbbox()
width = 900
height = max(200, int(width * box.height() / box.width()))
view.save_image(target, width, height)
