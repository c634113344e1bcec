"""Picture of a drawn cell."""

import pya

# Run by klayout -zz with -rd gds=PATH -rd png=PATH -rd lyp=PATH
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 420)
print(f"render: {png}")
