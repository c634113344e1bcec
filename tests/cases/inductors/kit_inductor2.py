"""Default inductor2 PCell with ports at its ring"""

import pya

# Run by klayout -zz with -rd output=PATH, and KLAYOUT_PATH on the kit's klayout folder.
# The ports are labelled on the two leads just below the ring, so that the leads to the
# PCell's pins are left out.
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("kit_inductor2")
variant = layout.create_cell("inductor2", "SG13_dev", {"nr_r": 1, "w": "2u", "s": "2.1u"})
if variant is None:
    raise SystemExit("kit_inductor2: library SG13_dev not found, check KLAYOUT_PATH")
top.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans()))
top.flatten(True)

# Find the leads, which start at the pins (y = -1), and the ring's lowest edge above them
metal = layout.layer(134, 0)
region = pya.Region(top.begin_shapes_rec(metal))
leads = [box for box in (p.bbox().to_dtype(layout.dbu) for p in region.each()) if box.bottom < 0]
ring = min(p.bbox().to_dtype(layout.dbu).bottom for p in region.each()
           if p.bbox().to_dtype(layout.dbu).bottom > 0)
text = layout.layer(134, 25)
for name, lead in zip(("a", "b"), sorted(leads, key=lambda box: box.left)):
    top.shapes(text).insert(pya.DText(name, pya.DTrans(pya.DVector(lead.center().x, ring - 1.0))))
layout.write(output)
print(f"kit_inductor2: default inductor2, ports at y = {ring - 1.0:.2f} um, in {output}")
