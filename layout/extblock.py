"""Add EXTBlock (111/0) over every rppd body of a GDS written by Magic, which leaves that layer
out (signoff help drawn, Traps). Usage: $PYTHON_EXE layout/extblock.py FILE.gds CELL"""
import sys

import klayout.db as db

path, top = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
cell = layout.cell(top)
body = db.Region(cell.begin_shapes_rec(layout.layer(128, 0)))  # the resistor body marker (RES)
poly = db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
block = layout.layer(111, 0)
for one in body.each():
    # the body with its poly heads, and 0.18 um beyond (Rppd.d)
    box = one.bbox()
    for head in poly.interacting(db.Region(one)).each():
        box += head.bbox()
    cell.shapes(block).insert(box.enlarged(180, 180))
layout.write(path)
print(f"extblock: {body.count()} rppd bodies marked in {path}")
