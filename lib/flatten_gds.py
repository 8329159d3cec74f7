# Flatten one cell of a GDS

import sys

import klayout.db as db

if len(sys.argv) != 4:
    sys.exit("usage: flatten_gds.py SOURCE CELL TARGET")
source, cell, target = sys.argv[1:]

layout = db.Layout()
layout.read(source)
top = layout.cell(cell)
if top is None:
    sys.exit(f"cell {cell} is not in {source}")

# Flatten every level, so that each shape is read in the context of all layers
top.flatten(-1, True)
top.write(target)
print(f"flattened {cell} into {target}")
