import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0), and the kit's decks then see no resistor.
# The block covers the resistor body and its poly heads, 0.18 um around, as the kit's
# own cells draw it.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly, marker, block = (layout.layer(number, 0) for number in (5, 128, 111))
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = db.Region(cell.begin_shapes_rec(marker)) + db.Region(cell.begin_shapes_rec(poly))
    cell.shapes(block).insert(db.Region(body.bbox()).sized(round(0.18 / layout.dbu)))
layout.write(path)
