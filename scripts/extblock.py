# Magic writes rppd and rhigh without EXTBlock (111/0), which the DRC deck
# (Rppd.d) and the extraction both need, and rhigh without its nSD (7/0), so
# that it reads back as rppd. Both are added in place as copies of the
# resistor's own pSD, which already encloses the poly by 0.18 um. The two
# kinds look alike in the GDS: the cells named after it hold rhigh.
import sys

import klayout.db as db

path = sys.argv[1]
rhigh_cells = set(sys.argv[2:])
layout = db.Layout()
layout.read(path)
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
added = 0
high = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    blocks = db.Region(cell.shapes(psd)).interacting(bodies)
    if blocks.is_empty():
        sys.exit(f"{path}: resistor in {cell.name} has no pSD to copy")
    cell.shapes(extblock).insert(blocks)
    added += bodies.count()
    if cell.name in rhigh_cells:
        cell.shapes(nsd).insert(blocks)
        high += bodies.count()
        rhigh_cells.discard(cell.name)
if rhigh_cells:
    sys.exit(f"{path}: no resistor in {', '.join(sorted(rhigh_cells))}")
layout.write(path)
print(f"{path}: EXTBlock over {added} resistor(s), nSD over {high} of them as rhigh")
