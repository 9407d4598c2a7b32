# Adds the EXTBlock layer (111/0) over every rppd in a GDS that Magic wrote.
# Magic's cifout puts it only around the resistor heads, and the kit's deck
# and LVS need it over the whole body, grown by 0.18 um (Rppd.d).
import sys

import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if body.is_empty():
    sys.exit(f"{source}: no rppd body (128/0) found")
block = (body + poly.interacting(body)).merged().sized(int(round(0.18 / layout.dbu))).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(target)
print(f"extblock: {block.count()} EXTBlock shapes over {body.count()} resistor bodies")
