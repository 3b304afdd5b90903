# Layout plot of a GDS file

import os

import pya

# Show the layers that carry the design, in the kit's colours
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (68, 20), (69, 20), (70, 20),
         (68, 44), (69, 44), (95, 20), (64, 5), (66, 13)}
WIDTH = 900

# Read the layout, given as -rd gds=FILE -rd png=FILE
print(f"layout_plot: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# Hide the rest, so that the plot stays readable and small
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(png, WIDTH, height)
print(f"layout_plot: wrote {png}, {WIDTH} by {height} pixels, {os.path.getsize(png)} bytes")
