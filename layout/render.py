"""Picture of a drawn cell."""

import pya

# Run by klayout -zz with -rd gds=PATH -rd png=PATH -rd lyp=PATH; -rd with=PATH adds a second
# layout in the same frame, and -rd height=PX sets the picture's height for its 800 px width
view = pya.LayoutView()
view.load_layout(gds, False)
if "with" in globals():
    view.load_layout(globals()["with"], True)
view.load_layer_props(lyp)

# Show only the top metals and the inductor marker, of every layout in the view, when asked
if "layers" in globals():
    shown = [tuple(int(part) for part in item.split("/")) for item in globals()["layers"].split(",")]
    view.clear_layers()
    colours = {(134, 0): 0xd04020, (126, 0): 0x2080d0, (133, 0): 0x202020, (27, 0): 0x9040a0}
    for index in range(view.cellviews()):
        for layer, datatype in shown:
            node = pya.LayerPropertiesNode()
            node.source = f"{layer}/{datatype}@{index + 1}"
            node.fill_color = node.frame_color = colours.get((layer, datatype), 0x808080)
            node.dither_pattern = 1 if (layer, datatype) == (27, 0) else 5
            view.insert_layer(view.end_layers(), node)
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, int(globals().get("height", 420)))
print(f"render: {png}")
