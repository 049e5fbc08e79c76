import sys

import klayout.lay as lay

gds, layer_properties, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()

box = view.active_cellview().layout().top_cell().dbbox()
width = 1000
view.save_image(png, width, round(width * box.height() / box.width()))
