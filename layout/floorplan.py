"""Picture of the macro's floor plan."""

import pya

# Run by klayout -zz with -rd core=, dac=, inductors=, png= and lyp= paths. The DAC sits under
# the core with its top pins on the core's own, which end at x = 251.4 um on its lower edge.
DAC_AT = (124.8, -64.25)

layout = pya.Layout()
top = layout.create_cell("radka28_floorplan")
for path, offset in ((core, (0.0, 0.0)), (dac, DAC_AT), (inductors, (0.0, 0.0))):
    part = pya.Layout()
    part.read(path)
    cell = layout.create_cell(part.top_cell().name)
    cell.copy_tree(part.top_cell())
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(*offset)))

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(lyp)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = top.dbbox()
view.save_image(png, 800, int(800 * box.height() / box.width()))
print(f"floorplan: {box.width():.0f} x {box.height():.0f} um, {png}")
