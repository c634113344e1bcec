"""Add EXTBlock over the rppd resistors that Magic writes without it."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# The kit's own rppd cell draws EXTBlock over its pSD, 0.18 um beyond the poly
ENCLOSURE_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    enclosure = round(ENCLOSURE_UM / layout.dbu)
    added = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty() or not cell.shapes(extblock).is_empty():
            continue
        resistor = (db.Region(cell.shapes(gatpoly)) + bodies).merged().interacting(bodies)
        cell.shapes(extblock).insert(resistor.sized(enclosure))
        added += 1
    layout.write(path)
    print(f"{path}: EXTBlock added to {added} resistor cells")


if __name__ == "__main__":
    for name in sys.argv[1:]:
        add_extblock(name)
