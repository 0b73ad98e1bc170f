"""Layout picture"""
import sys

import klayout.db as db
import klayout.lay as lay

# Read the arguments
if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
gds, png = sys.argv[1], sys.argv[2]

# Load the layout
print(f"layout_png: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()

# Draw every layer as a filled outline
# The kit's layer properties are not loaded, so each layer takes a colour of its own.
colours = [0x1f77b4, 0xd62728, 0x2ca02c, 0x9467bd, 0xff7f0e, 0x8c564b, 0xe377c2,
           0x7f7f7f, 0xbcbd22, 0x17becf]
iterator = view.begin_layers()
index = 0
while not iterator.at_end():
    node = iterator.current().dup()
    node.fill_color = colours[index % len(colours)]
    node.frame_color = colours[index % len(colours)]
    node.dither_pattern = 5
    view.set_layer_properties(iterator, node)
    index += 1
    iterator.next()

# Write the picture
view.save_image(png, 900, 900)
print(f"layout_png: wrote {png}")
