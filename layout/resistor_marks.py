import sys

import klayout.db as db

# Magic leaves out EXTBlock on rppd and rhigh, and nSD on rhigh. Both are drawn over the resistor's
# poly, grown by the 0.18 um that its pSD has, as in the kit's PCells. The resistor's pSD is drawn
# again too, because Magic leaves it out of the cells of a GDS written from the mirrored pair.
POLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
GROWTH = 0.18

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
poly = layout.layer(*POLY)
marks = {"rppd": [EXTBLOCK, PSD], "rhigh": [EXTBLOCK, PSD, NSD]}
growth = round(GROWTH / layout.dbu)

count = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in marks:
        continue
    body = cell.bbox_per_layer(poly)
    if body.empty():
        sys.exit(f"{cell.name} has no poly")
    for layer in marks[kind]:
        cell.shapes(layout.layer(*layer)).insert(body.enlarged(growth, growth))
    count += 1

layout.write(target)
print(f"{target}: marks added to {count} resistor cells")
