"""Stand-in for the drawn inductor cell"""

import pya

# Run by klayout -zz with -rd output=PATH, and KLAYOUT_PATH on the kit's klayout folder.
# Six inductor2 PCells stand in a row above the core's edge (y = 0), each fed from its
# two pins straight down, by its feed length, to a labelled end on TopMetal2.
CELL = "radka28_inductors"
INDUCTORS = (
    ("Lb", "lbin1", "base1", 10.0, {"nr_r": 2, "w": "4u", "s": "2.1u", "d": "46u"}),
    ("Le", "emitter1", "VSS", 5.0, {"nr_r": 1, "w": "4u", "s": "2.1u", "d": "22u"}),
    ("Lc1", "supply1", "collector1", 15.0, {"nr_r": 2, "w": "4u", "s": "2.1u", "d": "42u"}),
    ("Lb2", "feed2", "base2", 15.0, {"nr_r": 1, "w": "5u", "s": "2.1u", "d": "58u"}),
    ("Lc2", "supply2", "collector2", 15.0, {"nr_r": 2, "w": "4u", "s": "2.1u", "d": "42u"}),
    ("Lo", "output2", "RFOUT", 5.0, {"nr_r": 1, "w": "3u", "s": "2.1u", "d": "18u"}),
)
GAP_UM = 10.0
VIA_UM, VIA_PITCH_UM = 0.9, 1.96

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(CELL)
metal2 = layout.layer(134, 0)
metal1 = layout.layer(126, 0)
via2 = layout.layer(133, 0)
text = layout.layer(134, 25)


def microns(value):
    return float(value.rstrip("u"))


# Place each PCell beside the last by its marker's extent, its pins a feed above the edge
x = 0.0
for name, first, second, feed, parameters in INDUCTORS:
    variant = layout.create_cell("inductor2", "SG13_dev", parameters)
    if variant is None:
        raise SystemExit("standin: library SG13_dev not found, check KLAYOUT_PATH")
    box = variant.dbbox()
    origin = x - box.left
    top.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(pya.DVector(origin, feed))))
    width, space = microns(parameters["w"]), microns(parameters["s"])
    pin = (width + space) / 2

    # Feed each pin down to the edge; two-turn coils have their pins on TopMetal1
    for side, label in ((-1, first), (1, second)):
        centre = origin + side * pin
        top.shapes(metal2).insert(pya.DBox(centre - width / 2, 0.0, centre + width / 2,
                                           feed + (width if parameters["nr_r"] == 2 else 0.0)))
        if parameters["nr_r"] == 2:
            count = max(1, int((width - 2 * 0.5 + VIA_PITCH_UM - VIA_UM) // VIA_PITCH_UM))
            span = (count - 1) * VIA_PITCH_UM + VIA_UM
            for i in range(count):
                for j in range(count):
                    left = centre - span / 2 + i * VIA_PITCH_UM
                    bottom = feed + (width - span) / 2 + j * VIA_PITCH_UM
                    top.shapes(via2).insert(pya.DBox(left, bottom, left + VIA_UM, bottom + VIA_UM))
        top.shapes(text).insert(pya.DText(label, pya.DTrans(pya.DVector(centre, 1.0))))
    print(f"standin: {name} ({first}, {second}) at x = {origin:.1f} um, {parameters}")
    x += box.width() + GAP_UM

top.flatten(True)
layout.write(output)
print(f"standin: {CELL}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, in {output}")
