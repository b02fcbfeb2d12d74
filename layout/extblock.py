# EXTBlock for rppd units
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

# Magic writes the kit's rppd without its EXTBlock (111/0). The kit's PCell draws it over the
# area of the unit's pSD, so every rppd cell gets a copy of its pSD on 111/0.
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    cell.shapes(extblock).insert(db.Region(cell.shapes(psd)))
    count += 1

layout.write(path)
print(f"extblock: {count} rppd cells in {path}")
