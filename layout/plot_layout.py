# Picture of a drawn block for the documents (KLayout Python)
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.load_layout(source)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

colours = {(1, 0): "#2e8b57", (5, 0): "#d62728", (8, 0): "#1f77b4", (10, 0): "#9467bd",
           (30, 0): "#17becf", (50, 0): "#bcbd22", (67, 0): "#8c564b", (36, 0): "#ff7f0e",
           (126, 0): "#e377c2", (31, 0): "#c7c7c7", (128, 0): "#7f7f7f"}
view.clear_layers()
for (layer, datatype), colour in colours.items():
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 0 if layer in (31, 36, 126) else 1
    node.transparent = True
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 560
view.save_image(target, width, int(width * box.height() / box.width()))
