# Bounding boxes in um of the merged shapes of one layer of one cell:
#   $PYTHON_EXE tests/gds_boxes.py FILE CELL LAYER DATATYPE

import sys

import klayout.db as db

path, name, layer, datatype = sys.argv[1:]
layout = db.Layout()
layout.read(path)
cell = layout.cell(name)
if cell is None:
    sys.exit(f"{path} has no cell {name}")
index = layout.find_layer(int(layer), int(datatype))
region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
shapes = list(region.merged().each())
for shape in shapes:
    box = shape.bbox().to_dtype(layout.dbu)
    print(f"box {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
print(f"count {len(shapes)}")
