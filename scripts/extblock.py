# Magic writes rppd without EXTBlock (111/0), which the DRC deck (Rppd.d) and
# the extraction both need. It is added in place as a copy of the resistor's
# own pSD, which already encloses the poly by 0.18 um.
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
added = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    blocks = db.Region(cell.shapes(psd)).interacting(bodies)
    if blocks.is_empty():
        sys.exit(f"{path}: rppd in {cell.name} has no pSD to copy")
    cell.shapes(extblock).insert(blocks)
    added += blocks.count()
layout.write(path)
print(f"{path}: EXTBlock over {added} resistor(s)")
