"""radka28 inductor cell."""

import os
import sys

import pya

# Run by klayout -zz with -rd sizes=PATH -rd core=PATH -rd output=PATH, and KLAYOUT_PATH on the
# kit's klayout folder; core is the drawn core's GDS, whose shapes no marker may cover
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import inductor_floorplan as plan

CELL = "radka28_inductors"
LAYERS = {"TopMetal2": (134, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0)}
LABEL = (134, 25)
PIN = (134, 2)
IND = (27, 0)


# KLayout ends with status 0 on SystemExit whatever its message, so a check must print its
# reason and leave through sys.exit(1) to stop make
def fail(message):
    sys.stderr.write(f"radka28_inductors: {message}\n")
    sys.stderr.flush()
    sys.exit(1)


def region(cell, layer):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def dbox(box):
    return pya.DBox(*box)


def piece(shape):
    """A feed's box, or its polygon when given as points, in database units."""
    if isinstance(shape[0], tuple):
        return pya.DPolygon([pya.DPoint(x, y) for x, y in shape]).to_itype(layout.dbu)
    return dbox(shape).to_itype(layout.dbu)


layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(CELL)
sizes = plan.load(sizes)
conductors = plan.conductors(sizes)

# Place each PCell as a plain cell of its own name
transforms = {"south": 0, "east": 1, "north": 2, "west": 3}
markers = {}
for name in plan.NAMES:
    spec = sizes[name]
    params = {"w": f"{spec['w']}u", "s": f"{spec['s']}u", "d": f"{spec['d']}u", "nr_r": spec["nr_r"]}
    variant = layout.create_cell("inductor2", "SG13_dev", params)
    if variant is None:
        fail("library SG13_dev not found, check KLAYOUT_PATH")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    layout.delete_cell(variant.cell_index())
    static.name = f"inductor2_{name.lower()}"

    # Refuse a d under the PCell's least, which the PCell would silently enlarge
    drawn = region(static, IND).bbox().to_dtype(layout.dbu)
    if abs(drawn.width() - plan.marker_size(spec)) > 0.02:
        fail(f"{name}: the PCell drew a marker of {drawn.width():.3f} um, not {plan.marker_size(spec):.3f} um; "
             f"d = {spec['d']} is under its least for w = {spec['w']}, s = {spec['s']}, nr_r = {spec['nr_r']}")
    placed = pya.DCplxTrans(1.0, 90.0 * transforms[spec["facing"]], False, spec["x"], spec["y"])
    top.insert(pya.DCellInstArray(static.cell_index(), placed))
    markers[name] = region(static, IND).transformed(placed.to_itrans(layout.dbu))

# Draw the feeds and label the ports on them
drawn = {layer: pya.Region() for layer in LAYERS}
for conductor in conductors.values():
    for layer, box in conductor.shapes:
        shape = pya.Region(piece(box))
        top.shapes(layout.layer(*LAYERS[layer])).insert(shape)
        drawn[layer] += shape
    for text, x, y in conductor.labels:
        top.shapes(layout.layer(*LABEL)).insert(pya.DText(text, x, y))
        top.shapes(layout.layer(*PIN)).insert(pya.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5))
        spot = pya.Region(pya.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5).to_itype(layout.dbu))
        if not (spot - drawn["TopMetal2"]).is_empty():
            fail(f"label {text} at ({x}, {y}) is not on TopMetal2 of its feed")

# Read every shape of the core, on every layer
drawn_core = pya.Layout()
try:
    drawn_core.read(core)
except RuntimeError as error:
    fail(f"cannot read the core's GDS {core} ({error})")
tops = drawn_core.top_cells()
if len(tops) != 1 or tops[0].name != "radka28_core":
    fail(f"{core} has top cells {', '.join(c.name for c in tops) or 'none'}, not radka28_core alone")
core_shapes = pya.Region()
for index in drawn_core.layer_indexes():
    core_shapes += pya.Region(tops[0].begin_shapes_rec(index))
if core_shapes.is_empty():
    fail(f"{core} holds no shapes")
core_shapes = core_shapes.transformed(pya.CplxTrans(drawn_core.dbu / layout.dbu)).merged()

# Check the floor plan's own geometry before writing it
names = list(markers)
for at, name in enumerate(names):
    overlap = markers[name] & core_shapes
    if not overlap.is_empty():
        box = overlap.bbox().to_dtype(layout.dbu)
        fail(f"{name}'s marker covers shapes of the core from ({box.left:.2f}, {box.bottom:.2f}) "
             f"to ({box.right:.2f}, {box.top:.2f})")
    for other in names[at + 1:]:
        if not (markers[name] & markers[other]).is_empty():
            fail(f"the markers of {name} and {other} overlap")
    for layer in LAYERS:
        if not (drawn[layer] & markers[name]).is_empty():
            fail(f"a feed's {layer} enters {name}'s marker")

layout.write(output)
box = top.dbbox()
print(f"radka28_inductors: {box.left:.2f} {box.bottom:.2f} to {box.right:.2f} {box.top:.2f} um, in {output}")
for name in plan.NAMES:
    spec = sizes[name]
    print(f"  {name}: w {spec['w']} s {spec['s']} d {spec['d']} nr_r {spec['nr_r']}, marker "
          f"{plan.marker_size(spec):.2f} um, terminals facing {spec['facing']} at ({spec['x']}, {spec['y']})")

    # Report each feed by the centrelines of its runs and the long sides of its other pieces
    conductor = conductors[name]
    for (port, _, _), feed, length, bends in zip(conductor.labels, conductor.feeds, conductor.lengths, conductor.bends):
        pieces = [box for layer, box in feed if layer != "TopVia2" and not isinstance(box[0], tuple)]
        widths = sorted({round(min(x2 - x1, y2 - y1), 2) for x1, y1, x2, y2 in pieces
                         if max(x2 - x1, y2 - y1) > 10} | {round(width, 2) for width in bends} or {0.0})
        span = f"{widths[0]:g}" if widths[0] == widths[-1] else f"{widths[0]:g} to {widths[-1]:g}"
        print(f"    feed from {port}: about {length:.0f} um, its runs {span} um wide")
