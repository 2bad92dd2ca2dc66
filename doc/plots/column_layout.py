# Generates doc/plots/column_layout.png from build/layout/glert_column.gds, after `make layout`:
#   klayout -zz -r doc/plots/column_layout.py [-rd gds=FILE] [-rd out=FILE]
# The column is drawn at its own scale on the left, and one cell six times larger on the right.
import os
import pya

gds = globals().get("gds", "build/layout/glert_column.gds")
out = globals().get("out", "doc/plots/column_layout.png")

layout = pya.Layout()
layout.read(gds)
column = layout.cell("glert_column")
cell = layout.cell("glert_bitcell")
plot = layout.create_cell("plot")
plot.insert(pya.DCellInstArray(column.cell_index(), pya.DTrans()))
zoom = 6.0
height = column.dbbox().height()
plot.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(zoom, 0, False, 11.0, height / 2 - zoom * 1.2)))

view = pya.LayoutView()
index = view.show_layout(layout, False)
view.active_cellview().cell = plot
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# hide the implant and marker layers, so the wells, diffusion, poly and metals stay readable
shown = {"nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3"}
for layer in view.each_layer():
    layer.visible = any(layer.name.lower().startswith(prefix) for prefix in shown)

view.zoom_fit()
view.save_image(out, 1000, 1400)
