"""Nx = 8 npn13G2 from IHP's PCell."""

import pya

EMITTERS = 8
CELL = "npn13G2_nx8"

# Run by klayout with -rd output=PATH, and KLAYOUT_PATH on the kit's klayout folder
layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": str(EMITTERS)})
if variant is None:
    raise SystemExit("npn13g2: library SG13_dev not found, check KLAYOUT_PATH")

# Keep a plain copy under its own name, since the kit's Nx = 1 cell is also called npn13G2
static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
layout.delete_cell(variant.cell_index())
static.name = CELL
layout.write(output)
print(f"npn13g2: {CELL} with {EMITTERS} emitters, {static.dbbox()} um, in {output}")
