import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# drawn layers only, each in its own colour
colours = {
    (1, 0): 0x40a040, (5, 0): 0xd02020, (8, 0): 0x2040d0, (10, 0): 0xa040c0,
    (30, 0): 0x20a0a0, (50, 0): 0xc08020, (67, 0): 0x806040, (126, 0): 0x808080,
    (36, 0): 0xe0a0a0, (31, 0): 0xe0e080,
}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    key = (node.source_layer, node.source_datatype)
    if key in colours:
        node.visible = True
        node.fill_color = colours[key]
        node.frame_color = colours[key]
        node.dither_pattern = 5 if key in ((31, 0), (36, 0), (126, 0)) else 1
    else:
        node.visible = False
    view.set_layer_properties(layers, node)
    layers.next()

view.zoom_fit()
view.save_image(png, 800, 1000)
