import sys

import klayout.db as db

# magic leaves EXTBlock off its rppd bodies, so it is drawn here around each resistor's poly
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
resistors = (poly.interacting(body) + body).merged()
if resistors.is_empty():
    sys.exit(f"{path}: no rppd body found")
block = resistors.sized(int(0.18 / layout.dbu))
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"{path}: EXTBlock on {resistors.count()} resistors")
