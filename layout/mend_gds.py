# ------------------------------------------------------------------------------
# mend_gds.py : resistor implant layers that Magic leaves out
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

PSD      = (14, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)

# Each rppd and rhigh cell gets EXTBlock over its pSD, and an rhigh also nSD,
# as the kit's own cells draw them.
for cell in layout.each_cell():
    if cell.shapes(layout.layer(*POLYRES)).is_empty():
        continue
    implant = db.Region(cell.shapes(layout.layer(*PSD)))
    if cell.name.startswith("rhigh"):
        cell.shapes(layout.layer(*NSD)).insert(implant)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(implant)
    elif cell.name.startswith("rppd"):
        cell.shapes(layout.layer(*EXTBLOCK)).insert(implant)
    else:
        sys.exit(f"mend_gds.py: {cell.name} holds a resistor body but is neither rhigh nor rppd")

layout.write(path)
